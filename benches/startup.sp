* tsuga-lna start-up: slow supply ramp, enable step and release from a forced dead state
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol: at 1e-4 the operating points at slow_cold found no solution
* (startup) or only through the transient fallback (wake)
.options method=gear

* run 1, 10 ms supply ramp with EN rising beside it (the defaults below);
* supply_start and en_start are fractions of vdd
.param supply_start=0 ramp_end=10m
.param en_start=0 en_from=1n en_to=10m
.param hold=0 hold_end=1n

Vdd vdd 0 pwl(0 {supply_start * vdd} {ramp_end} {vdd})
Ven en_drive 0 pwl(0 {en_start * vdd} {en_from} {en_start * vdd} {en_to} {vdd})
Ren en_drive en 1k

Vsource emf 0 dc 0
Xsource emf in rf_source
.include ../fixture/lna_board.spice
Xload out rf_load

* bench switches that hold the reference's gate lines off, then let go
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vhold hold_control 0 pwl(0 {hold} {hold_end} {hold} {hold_end + 1n} 0)
Shold_p xcore.pbias vdd hold_control 0 hold_switch
Shold_n xcore.xbias.nbias 0 hold_control 0 hold_switch

.control
save vdd#branch
tran 1u 11m 0 1u
meas tran idd_ramp avg i(vdd) from=10.5m to=11m
set ramp = $curplot

* run 2, static supply, EN steps at 10 us
alterparam supply_start=1
alterparam ramp_end=1n
alterparam en_from=10u
alterparam en_to=10.0001u
reset
tran 1n 20u 0 1n
meas tran idd_off avg i(vdd) from=5u to=9.9u
meas tran idd_step avg i(vdd) from=15u to=20u
set step = $curplot

* run 3, static supply, EN high, gate lines held off until 1 us
alterparam en_start=1
alterparam en_from=1n
alterparam en_to=2n
alterparam hold=1
alterparam hold_end=1u
reset
op
let idd_held_ua = -i(vdd) * 1e6
set held = $curplot
tran 1n 10u 0 1n
meas tran idd_release avg i(vdd) from=5u to=10u
set release = $curplot

* operating point, static supply, EN high, nothing held
alterparam hold=0
reset
op
.include op_report.ctl

* meas results stay in the plot of their own run
let idd_ma = -{$ramp}.idd_ramp * 1000
let idd_ratio = {$ramp}.idd_ramp / {$step}.idd_step
let idd_step_ma = -{$step}.idd_step * 1000
let idd_off_ua = -{$step}.idd_off * 1e6
let idd_held_ua = {$held}.idd_held_ua
let idd_release_ma = -{$release}.idd_release * 1000
print idd_ma idd_step_ma idd_ratio idd_off_ua idd_held_ua idd_release_ma
.endc
.end
