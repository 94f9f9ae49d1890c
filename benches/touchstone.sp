* tsuga-lna two-port for a Touchstone file: S-parameters and noise parameters, 0.1 to 10 GHz
.include ../fixture/coil.spice

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* 50 ohm reference planes
.include ../fixture/twoport.spice
.include ../fixture/lna_board.spice

.control
* operating point
op
.include op_report.ctl
* two-port sweeps
.include touchstone.ctl
.endc
.end
