* tsuga-lna compression: -45 dBm and -25 dBm at 2.14 GHz
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* trapezoidal, because gear's damping at a 25 ps step hides most of the gain loss
* KLU, because the default solver's cost on the packaged core swings with the
* extracted netlist's order, past 30 minutes for the wake-up at tt
.options method=trap reltol=1e-4 klu

* peak EMF: -45 dBm is 3.557 mV, -25 dBm is 35.57 mV
.param drive=3.5566m

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

Vsource emf board_gnd dc 0 sin(0 {drive} 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
op
.include op_report.ctl
save v(out)
* Each gain is read over the last 50 ns. Read from the four corners' 80 ns runs,
* windows ending at 60 ns give the gain loss of 80 ns within 0.001 dB.
tran 25p 60n 0 25p
rusage time
wrdata small.dat v(out)
alterparam drive=35.566m
reset
tran 25p 60n 0 25p
rusage time
wrdata large.dat v(out)
.endc
.end
