* tsuga-lna enable cycling: -40 dBm tone, EN high for 400 ns ten times from 100 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol, as in the wake-up bench, whose slow_cold operating point fails at 1e-4
* KLU, for the reason given in the wake-up bench
.options method=gear klu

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

* 25 ps step, as in the wake-up bench. In its package the core read the wake-up
* 8 ns late at 40 ps (152.22 against 144.48 ns at slow_cold), and at 40 ps the
* first cycle at fast still moved by 0.13 dB over its last 200 ns, which the
* reader refuses. At 25 ps the 8.1 us should take about two hours a corner; that
* run has not been made yet.
tran 25p 8.1u 0 25p
wrdata cycling.dat v(out) i(vdd)
.endc
.end
