* tsuga-lna compression: -45 dBm and -25 dBm at 2.14 GHz
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* trapezoidal, as gear's damping at a 25 ps step hides most of the gain loss
* KLU, as the default solver's cost on the packaged core swings with the netlist's order
.options method=trap reltol=1e-4 klu

* peak EMF at -45 dBm
.param drive=3.5566m

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* tone, board and load
Vsource emf board_gnd dc 0 sin(0 {drive} 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
* operating point
op
.include op_report.ctl
save v(out)
* small signal, -45 dBm
tran 25p 60n 0 25p
rusage time
wrdata small.dat v(out)
* large signal, -25 dBm
alterparam drive=35.566m
reset
tran 25p 60n 0 25p
rusage time
wrdata large.dat v(out)
.endc
.end
