* Block bench for lna_bias and lna_mirror, one corner a run (ngspice -D corner=slow_cold)
* Each step writes bias_corner.inc into the working folder and loads bias_circuit.sp
* with it, so run from a scratch folder, one corner a folder.
.control
set num_threads = 1
set noinit
if $?corner
else
  set corner = tt
end

* Corner table
set mos = mos_tt
set res = res_typ
set cap = cap_typ
set vsup = 1.2
set tempc = 27
strcmp match $corner slow
if $match = 0
  set mos = mos_ss
  set res = res_wcs
  set cap = cap_wcs
  set vsup = 1.08
  set tempc = 85
end
strcmp match $corner slow_cold
if $match = 0
  set mos = mos_ss
  set res = res_wcs
  set cap = cap_wcs
  set vsup = 1.08
  set tempc = -40
end
strcmp match $corner fast
if $match = 0
  set mos = mos_ff
  set res = res_bcs
  set cap = cap_bcs
  set vsup = 1.32
  set tempc = -40
end
echo corner = $corner, $mos, $res, $cap, $vsup V, $tempc C

* Operating point, EN high, no nodeset
echo ".lib cornerMOSlv.lib $mos" > bias_corner.inc
echo ".lib cornerRES.lib $res" >> bias_corner.inc
echo ".lib cornerCAP.lib $cap" >> bias_corner.inc
echo ".temp $tempc" >> bias_corner.inc
echo ".param vsup=$vsup mode=0" >> bias_corner.inc
source bias_circuit.sp
op
let unit_id = @n.xb.xn1_1.nsg13_lv_nmos[ids]
let unit_gm = @n.xb.xn1_1.nsg13_lv_nmos[gm]
let iref_op = i(vsense)
let m1_id = @n.xm1.nsg13_lv_nmos[ids]
let mb1_id = @n.xm.xmb1_1.nsg13_lv_nmos[ids]
let ratio_error = 100 * ((m1_id / 100) / mb1_id - 1)
let mb2_vds = v(iref) - v(xm.xrep)
let mb2_vdsat = @n.xm.xmb2.nsg13_lv_nmos[vdss]
let idd_op = -i(vdd)
let kick_id = @n.xb.xs1.nsg13_lv_nmos[ids]
let pullup_id = -@n.xb.xs3.nsg13_lv_pmos[ids]
let replica_id = @n.xm.xn4_1.nsg13_lv_nmos[ids] * 4
let m4_id = @n.xm4.nsg13_lv_nmos[ids]
let rref_v = v(xb.ksource)
echo "op figures"
print unit_id unit_gm iref_op rref_v
print v(vb1) v(vb3) m1_id mb1_id ratio_error
print v(xm.xrep) v(xexp) mb2_vds mb2_vdsat
print replica_id m4_id idd_op kick_id pullup_id

* EN step at 100 ns
echo ".lib cornerMOSlv.lib $mos" > bias_corner.inc
echo ".lib cornerRES.lib $res" >> bias_corner.inc
echo ".lib cornerCAP.lib $cap" >> bias_corner.inc
echo ".temp $tempc" >> bias_corner.inc
echo ".param vsup=$vsup mode=1" >> bias_corner.inc
source bias_circuit.sp
save i(vsense) i(vdd) vb1 vb3 enb @n.xm1.nsg13_lv_nmos[ids]
option method=gear reltol=1e-4
tran 10p 600n 0 20p
meas tran idd_off avg i(vdd) from=50n to=95n
let half = $vsup / 2
meas tran t_enb when v(enb)=$&half fall=1
meas tran iref_500 find i(vsense) at=500n
meas tran iref_600 find i(vsense) at=599n
let drift = 100 * (iref_600 / iref_500 - 1)
let m1_now = @n.xm1.nsg13_lv_nmos[ids]
let final = i(vsense)[length(time) - 1]
let late = (abs(i(vsense) / final - 1) gt 0.01) * time
let settle_iref = vecmax(late) - 100n
let final = v(vb1)[length(time) - 1]
let late = (abs(v(vb1) / final - 1) gt 0.01) * time
let settle_vb1 = vecmax(late) - 100n
let final = v(vb3)[length(time) - 1]
let late = (abs(v(vb3) / final - 1) gt 0.01) * time
let settle_vb3 = vecmax(late) - 100n
let final = m1_now[length(time) - 1]
let late = (abs(m1_now / final - 1) gt 0.01) * time
let settle_m1 = vecmax(late) - 100n
let idd_off = -idd_off
let enb_delay = t_enb - 100n
echo "step figures, times from the EN pin edge"
print idd_off enb_delay settle_iref settle_vb1 settle_vb3 settle_m1 drift

* Release from forced zero at 100 ns, EN high
echo ".lib cornerMOSlv.lib $mos" > bias_corner.inc
echo ".lib cornerRES.lib $res" >> bias_corner.inc
echo ".lib cornerCAP.lib $cap" >> bias_corner.inc
echo ".temp $tempc" >> bias_corner.inc
echo ".param vsup=$vsup mode=3" >> bias_corner.inc
source bias_circuit.sp
save i(vsense) i(vdd)
option method=gear reltol=1e-4
tran 10p 400n 0 20p
meas tran idd_held avg i(vdd) from=50n to=95n
meas tran iref_zero find i(vsense) at=399n
let final = i(vsense)[length(time) - 1]
let late = (abs(i(vsense) / final - 1) gt 0.01) * time
let settle_zero = vecmax(late) - 100n
let idd_held = -idd_held
let zero_vs_op = 100 * (iref_zero / op1.iref_op - 1)
echo "forced-zero figures"
print idd_held iref_zero zero_vs_op settle_zero

* 10 ms supply ramp, EN tied to the supply
echo ".lib cornerMOSlv.lib $mos" > bias_corner.inc
echo ".lib cornerRES.lib $res" >> bias_corner.inc
echo ".lib cornerCAP.lib $cap" >> bias_corner.inc
echo ".temp $tempc" >> bias_corner.inc
echo ".param vsup=$vsup mode=2" >> bias_corner.inc
source bias_circuit.sp
save i(vsense) v(vdd)
option method=gear reltol=1e-4
tran 1u 11m 0 1u
meas tran iref_ramp find i(vsense) at=10.99m
let half_iref = op1.iref_op / 2
meas tran vdd_start find v(vdd) when i(vsense)=$&half_iref rise=1
let ramp_vs_op = 100 * (iref_ramp / op1.iref_op - 1)
echo "ramp figures"
print iref_ramp ramp_vs_op vdd_start
.endc
.end
