* tsuga-lna power: enabled, no signal, from a transient
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options method=gear reltol=1e-4

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
op
.include op_report.ctl
save v(vdd) v(board_gnd) vdd#branch
tran 1n 2u 0 1n
rusage time
meas tran idd_avg avg i(vdd) from=1u to=2u
* the regulator's voltage, on the board's ground
let vdd_board = v(vdd) - v(board_gnd)
meas tran vdd_avg avg vdd_board from=1u to=2u
let power_mw = -idd_avg * vdd_avg * 1000
print power_mw
.endc
.end
