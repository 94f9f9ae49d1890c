* operating point beside every figure; run right after op
let idd_op_ma = -i(vdd) * 1000
print idd_op_ma
let m1_vds = @n.xboard.xcore.xinput.xm1.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xboard.xcore.xinput.xm1.nsg13_lv_nmos[vdss]
let m2_vds = @n.xboard.xcore.xcascode.xm2.nsg13_lv_nmos[vds]
let m2_vdsat = @n.xboard.xcore.xcascode.xm2.nsg13_lv_nmos[vdss]
let m4_vds = @n.xboard.xcore.xbuffer.xm4.nsg13_lv_nmos[vds]
let m4_vdsat = @n.xboard.xcore.xbuffer.xm4.nsg13_lv_nmos[vdss]
let mb1_vds = @n.xboard.xcore.xmirror.xmb1_1.nsg13_lv_nmos[vds]
let mb1_vdsat = @n.xboard.xcore.xmirror.xmb1_1.nsg13_lv_nmos[vdss]
print m1_vds m1_vdsat m2_vds m2_vdsat m4_vds m4_vdsat mb1_vds mb1_vdsat
