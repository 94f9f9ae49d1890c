* tsuga-lna whole-circuit function: transient gain of a -40 dBm tone at 2.14 GHz
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* trapezoidal, because gear's damping at a 25 ps step reads the gain 0.3 dB low
* KLU, because the default solver's cost on the packaged core swings with the
* extracted netlist's order, past 30 minutes for the wake-up at tt
.options method=trap reltol=1e-4 klu

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* -40 dBm into 50 ohm is 6.325 mV of EMF
Vsource emf board_gnd dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
op
.include op_report.ctl
save v(out)
* The gain is read over the last 50 ns. Read from the four corners' 100 ns runs,
* a window ending at 60 ns gives the gain of one ending at 100 ns within 0.0004 dB.
tran 25p 60n 0 25p
rusage time
wrdata out.dat v(out)
.endc
.end
