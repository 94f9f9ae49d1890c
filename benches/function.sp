* tsuga-lna whole-circuit function: transient gain of a -40 dBm tone at 2.14 GHz
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* trapezoidal, as gear's damping at a 25 ps step reads the gain 0.3 dB low
* KLU, as the default solver's cost on the packaged core swings with the netlist's order
.options method=trap reltol=1e-4 klu

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* tone at -40 dBm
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
save v(out)
* 60 ns of tone
tran 25p 60n 0 25p
rusage time
wrdata out.dat v(out)
.endc
.end
