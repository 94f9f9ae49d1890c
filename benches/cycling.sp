* tsuga-lna enable cycling: -40 dBm tone, EN high for 400 ns ten times from 100 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol, as in the wake-up bench, whose slow_cold operating point fails at 1e-4
.options method=gear

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd pulse(0 {vdd} 100n 100p 100p 399.9n 800n)
Ren en_drive en 1k

Vsource emf board_gnd dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
op
.include op_report.ctl
save v(out) vdd#branch

* 40 ps step: one 650 ns wake-up run at slow_cold on the extracted core read
* 138.01 ns in 408 s, against 137.67 ns in about 17 min at 10 ps. The 8.1 us
* here still takes well over an hour a corner.
tran 40p 8.1u 0 40p
wrdata cycling.dat v(out) i(vdd)
.endc
.end
