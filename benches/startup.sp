* tsuga-lna start-up: slow supply ramp against an enable step
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol, since at 1e-4 the operating points at slow_cold found no solution
* A 1 Tohm shunt on every node and gmin 1e-11, because without them the 10 ms ramp
* stops at rfin's ESD diode (timestep too small) at slow_cold.
.options method=gear rshunt=1e12 gmin=1e-11

* ramp and step settings
* supply_start and en_start are fractions of vdd, and the defaults are run 1's
.param supply_start=0 ramp_end=10m
.param en_start=0 en_from=1n en_to=10m

* supply and enable
Vdd vdd board_gnd pwl(0 {supply_start * vdd} {ramp_end} {vdd})
Ven en_drive board_gnd pwl(0 {en_start * vdd} {en_from} {en_start * vdd} {en_to} {vdd})
Ren en_drive en 1k

* quiet source, board and load
Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
save vdd#branch
* run 1, 10 ms ramp
* A 50 us cap (5.5 mV of ramp a step) reads the current of a 10 us cap to seven digits at tt.
tran 50u 11m 0 50u
rusage time
meas tran idd_ramp avg i(vdd) from=10.5m to=11m
set ramp = $curplot

* run 2, EN step
alterparam supply_start=1
alterparam ramp_end=1n
alterparam en_from=1u
alterparam en_to=1.0001u
reset
* Both figures average settled windows, where a 10 ns cap reads a 2 ns cap's within 0.002 %.
tran 10n 5u 0 10n
rusage time
meas tran idd_off avg i(vdd) from=0.5u to=0.95u
meas tran idd_step avg i(vdd) from=3u to=5u
set step = $curplot

* operating point, EN high
alterparam en_start=1
reset
op
.include op_report.ctl

* meas results stay in the plot of their own run
let idd_ma = -{$ramp}.idd_ramp * 1000
let idd_ratio = {$ramp}.idd_ramp / {$step}.idd_step
let idd_step_ma = -{$step}.idd_step * 1000
let idd_off_ua = -{$step}.idd_off * 1e6
print idd_ma idd_step_ma idd_ratio idd_off_ua
.endc
.end
