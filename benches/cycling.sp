* tsuga-lna enable cycling: -40 dBm tone, EN high for 400 ns ten times from 100 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* options as in the wake-up bench
.options method=gear klu gmin=1e-11

* supply and enable pulses
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd pulse(0 {vdd} 100n 100p 100p 399.9n 800n)
Ren en_drive en 1k

* tone, board and load
Vsource emf board_gnd dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
* operating point
op
.include op_report.ctl
save v(out) vdd#branch

* ten cycles at 25 ps
* At 40 ps the wake-up read 8 ns late and the first cycle at fast had not settled
* for the reader. About 80 minutes a corner.
tran 25p 8.1u 0 25p
wrdata cycling.dat v(out) i(vdd)
.endc
.end
