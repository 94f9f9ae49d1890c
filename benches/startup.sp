* tsuga-lna start-up: slow supply ramp against an enable step
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol: at 1e-4 the operating points at slow_cold found no solution
* (startup) or only through the transient fallback (wake)
* A 1 Tohm shunt on every node, because the packaged core's 10 ms ramp stopped
* at 3.4 ms on rfin's ESD diode (timestep too small) at slow_cold without it.
* gmin at 1e-11, because with the die's vss as node 0 it stopped there again,
* shunt or not, until each junction had that much beside it; the currents after
* the ramp and the step are unchanged at all four corners.
.options method=gear rshunt=1e12 gmin=1e-11

* run 1, 10 ms supply ramp with EN rising beside it (the defaults below);
* supply_start and en_start are fractions of vdd
.param supply_start=0 ramp_end=10m
.param en_start=0 en_from=1n en_to=10m

Vdd vdd board_gnd pwl(0 {supply_start * vdd} {ramp_end} {vdd})
Ven en_drive board_gnd pwl(0 {en_start * vdd} {en_from} {en_start * vdd} {en_to} {vdd})
Ren en_drive en 1k

Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
save vdd#branch
* a 50 us cap is about 5.5 mV of ramp a step; at tt it reads the current of the
* 10 us cap (1 mV a step) to seven digits in a quarter of the time
tran 50u 11m 0 50u
rusage time
meas tran idd_ramp avg i(vdd) from=10.5m to=11m
set ramp = $curplot

* run 2, static supply, EN steps at 1 us; the wake-up takes under 300 ns
alterparam supply_start=1
alterparam ramp_end=1n
alterparam en_from=1u
alterparam en_to=1.0001u
reset
* both figures are averages over settled windows: at tt a 10 ns cap reads them
* within 0.002% of a 2 ns cap in half the time
tran 10n 5u 0 10n
rusage time
meas tran idd_off avg i(vdd) from=0.5u to=0.95u
meas tran idd_step avg i(vdd) from=3u to=5u
set step = $curplot

* operating point, static supply, EN high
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
