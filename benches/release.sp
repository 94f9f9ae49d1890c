* tsuga-lna start-up from a forced dead state: the reference's gate lines held off, then let go
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol: at 1e-4 the operating points at slow_cold found no solution
* gmin at 1e-11: with the die's vss as node 0 the run at tt took 106 s at the
* default 1e-12 and 25 s at 1e-11, the other corners 20 to 35 s either way, and
* every current is the same to six digits
.options method=gear gmin=1e-11

* static supply, EN high, gate lines held off until 1 us
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

* bench switches that hold the reference's gate lines off, then let go
.param hold=1
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vhold hold_control 0 pwl(0 {hold} 1u {hold} 1.001u 0)
Shold_p xcore.pbias vdd_die hold_control 0 hold_switch
Shold_n xcore.xbias.nbias 0 hold_control 0 hold_switch

.control
save vdd#branch
op
let idd_held_ua = -i(vdd) * 1e6
set held = $curplot
* the figure is an average over 4 to 6 us: at fast a 10 ns cap reads it as a
* 2 ns cap does to seven digits, in half the time
tran 10n 6u 0 10n
rusage time
meas tran idd_release avg i(vdd) from=4u to=6u
set release = $curplot

* operating point with nothing held
alterparam hold=0
reset
op
.include op_report.ctl

let idd_held_ua = {$held}.idd_held_ua
let idd_release_ma = -{$release}.idd_release * 1000
print idd_held_ua idd_release_ma
.endc
.end
