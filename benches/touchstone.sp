* tsuga-lna two-port for a Touchstone file: S-parameters and noise parameters, 0.1 to 10 GHz
.include ../fixture/coil.spice

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* Reference planes at the board's in and out, 50 ohm at both. The next stage's
* 0.2 pF is left out of the two-port, so a user adds it on the load side.
.include ../fixture/twoport.spice
.include ../fixture/lna_board.spice

.control
op
.include op_report.ctl
.include touchstone.ctl
.endc
.end
