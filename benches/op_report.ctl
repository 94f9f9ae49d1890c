* Operating point beside every figure, run right after op

* nets and board parts only
let idd_op_ma = -i(vdd) * 1000
let m1_id_ma = i(l.xls.l1) * 1000
let m1_vds = v(xcore.x) - v(ls)
let m2_vds = v(ld) - v(xcore.x)
let m4_vds = v(xcore.xbuffer.src)
let mb1_vds = v(xcore.xmirror.xrep)
let vb2_v = v(xcore.vb2)
print idd_op_ma m1_id_ma m1_vds m2_vds m4_vds mb1_vds vb2_v
