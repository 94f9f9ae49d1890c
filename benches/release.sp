* tsuga-lna start-up from a forced dead state: the reference's gate lines held off, then let go
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol, since at 1e-4 the operating points at slow_cold found no solution
* gmin 1e-11, which took the run at tt from 106 s to 25 s with the same currents
.options method=gear gmin=1e-11

* static supply, EN high
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* quiet source, board and load
Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

* hold switches until 1 us
.param hold=1
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vhold hold_control 0 pwl(0 {hold} 1u {hold} 1.001u 0)
Shold_p xcore.pbias vdd_die hold_control 0 hold_switch
Shold_n xcore.xbias.nbias 0 hold_control 0 hold_switch

.control
save vdd#branch
* held operating point
op
let idd_held_ua = -i(vdd) * 1e6
set held = $curplot
* release after 1 us
* The figure averages 4 to 6 us, where a 10 ns cap reads as a 2 ns cap does.
tran 10n 6u 0 10n
rusage time
meas tran idd_release avg i(vdd) from=4u to=6u
set release = $curplot

* operating point, nothing held
alterparam hold=0
reset
op
.include op_report.ctl

* figures from both plots
let idd_held_ua = {$held}.idd_held_ua
let idd_release_ma = -{$release}.idd_release * 1000
print idd_held_ua idd_release_ma
.endc
.end
