* Block bench for lna_bias and lna_mirror, one corner a run (ngspice -D corner=slow_cold)
* Each step writes bias_corner.inc into the working folder, so run it from a scratch
* folder, one corner a folder. -D process (tt, ss, ff), passives (typ, wcs, bcs), supply
* and temperature override the corner's own.
.control
* threads and default corner
set num_threads = 1
set noinit
if $?corner
else
  set corner = tt
end

* corner table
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

* command-line overrides
if $?process
  set mos = mos_$process
end
if $?passives
  set res = res_$passives
  set cap = cap_$passives
end
if $?supply
  set vsup = $supply
end
if $?temperature
  set tempc = $temperature
end

echo corner = $corner, $mos, $res, $cap, $vsup V, $tempc C

* operating point, EN high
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
let rref_v = v(xb.ksource)
let kx_vds = @n.xb.xn2_001.nsg13_lv_nmos[vds]
let kx_vdsat = @n.xb.xn2_001.nsg13_lv_nmos[vdss]
let kx_cascode_vds = @n.xb.xnk.nsg13_lv_nmos[vds]
let kx_cascode_vdsat = @n.xb.xnk.nsg13_lv_nmos[vdss]
let out_vds = -@n.xb.xp3m_1.nsg13_lv_pmos[vds]
let out_vdsat = @n.xb.xp3m_1.nsg13_lv_pmos[vdss]
let out_cascode_vds = -@n.xb.xp3.nsg13_lv_pmos[vds]
let out_cascode_vdsat = @n.xb.xp3.nsg13_lv_pmos[vdss]
echo "reference figures"
print unit_id unit_gm iref_op rref_v v(xb.vcasn) v(xb.pcasp)
print kx_vds kx_vdsat kx_cascode_vds kx_cascode_vdsat
print out_vds out_vdsat out_cascode_vds out_cascode_vdsat

* cascode and M1 mirror
let m1_id = i(vm1)
let mb1_id = iref_op / 15
let ratio_error = 100 * ((m1_id / 90) / mb1_id - 1)
let xrep_error_mv = 1000 * (v(xm.xrep) - v(x))
let vb2_drop = $vsup - v(vb2)
let m1_vds = v(x)
let m1_vdsat = @n.xm1.nsg13_lv_nmos[vdss]
let m2_vds = v(ld) - v(x)
let m2_vdsat = @n.xm2.nsg13_lv_nmos[vdss]
let mb2_vds = v(iref) - v(xm.xrep)
let mb2_vdsat = @n.xm.xmb2.nsg13_lv_nmos[vdss]
echo "cascode and M1 mirror figures"
print v(vb1) v(vb2) vb2_drop v(xm.xlevel) v(x) v(xm.xrep) xrep_error_mv
print m1_id mb1_id ratio_error
print m1_vds m1_vdsat m2_vds m2_vdsat mb2_vds mb2_vdsat

* M4 replica
let m4_id = i(vm4)
let replica_id = @n.xm.xn4_1.nsg13_lv_nmos[ids]
let replica_error = 100 * (m4_id / (64 * replica_id) - 1)
let m4_vds = v(src)
let replica_vds = v(xm.m4drain)
let m3_replica_vds = v(xm.m3top) - v(xm.m4drain)
let m3_replica_vdsat = @n.xm.xm3r.nsg13_lv_nmos[vdss]
echo "M4 replica figures"
print v(vb3) m4_id replica_id replica_error m4_vds replica_vds
print m3_replica_vds m3_replica_vdsat

* supply current and start-up
let idd_op = -i(vdd)
let power_mw = idd_op * $vsup * 1000
let kick_id = @n.xb.xs1.nsg13_lv_nmos[ids]
let pullup_id = -@n.xb.xs3.nsg13_lv_pmos[ids]
print idd_op power_mw kick_id pullup_id

* supply rejection over VDD
dc vdd 1.08 1.32 0.12
let iref_dc = i(vsense)
let iref_low_pct = 100 * (iref_dc[0] / iref_dc[1] - 1)
let iref_high_pct = 100 * (iref_dc[2] / iref_dc[1] - 1)
let ratio_dc = 100 * ((i(vm1) / 90) / (iref_dc / 15) - 1)
let ratio_error_low = ratio_dc[0]
let ratio_error_high = ratio_dc[2]
let x_low = v(x)[0]
let x_high = v(x)[2]
let vb2_low = v(vb2)[0]
let vb2_high = v(vb2)[2]
echo "supply figures, 1.08 and 1.32 V against 1.2 V"
print iref_low_pct iref_high_pct ratio_error_low ratio_error_high
print x_low x_high vb2_low vb2_high

* EN step at 100 ns
echo ".lib cornerMOSlv.lib $mos" > bias_corner.inc
echo ".lib cornerRES.lib $res" >> bias_corner.inc
echo ".lib cornerCAP.lib $cap" >> bias_corner.inc
echo ".temp $tempc" >> bias_corner.inc
echo ".param vsup=$vsup mode=1" >> bias_corner.inc
source bias_circuit.sp
save i(vsense) i(vdd) i(vm1) vb1 vb2 vb3 enb
option method=gear reltol=1e-4
tran 10p 600n 0 20p
meas tran idd_off avg i(vdd) from=50n to=95n
let half = $vsup / 2
meas tran t_enb when v(enb)=$&half fall=1
meas tran iref_500 find i(vsense) at=500n
meas tran iref_600 find i(vsense) at=599n
let drift = 100 * (iref_600 / iref_500 - 1)
let final = i(vsense)[length(time) - 1]
let level90 = 0.9 * final
meas tran t_iref90 when i(vsense)=$&level90 rise=1
let iref_90 = t_iref90 - 100n
let late = (abs(i(vsense) / final - 1) gt 0.01) * time
let settle_iref = vecmax(late) - 100n
let final = v(vb1)[length(time) - 1]
let late = (abs(v(vb1) / final - 1) gt 0.01) * time
let settle_vb1 = vecmax(late) - 100n
let final = v(vb2)[length(time) - 1]
let late = (abs(v(vb2) / final - 1) gt 0.01) * time
let settle_vb2 = vecmax(late) - 100n
let final = v(vb3)[length(time) - 1]
let late = (abs(v(vb3) / final - 1) gt 0.01) * time
let settle_vb3 = vecmax(late) - 100n
let final = i(vm1)[length(time) - 1]
let late = (abs(i(vm1) / final - 1) gt 0.01) * time
let settle_m1 = vecmax(late) - 100n
let idd_off = -idd_off
let enb_delay = t_enb - 100n
echo "step figures, times from the EN pin edge"
print idd_off enb_delay iref_90 settle_iref settle_vb1 settle_vb2 settle_vb3 settle_m1 drift

* release from forced zero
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

* 10 ms supply ramp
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
