* tsuga-lna power: enabled, no signal, from a transient
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options method=gear reltol=1e-4

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* quiet source, board and load
Vsource emf board_gnd dc 0
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
* operating point
op
.include op_report.ctl
* supply current over 1 us
save v(vdd) v(board_gnd) vdd#branch
tran 1n 2u 0 1n
rusage time
meas tran idd_avg avg i(vdd) from=1u to=2u
* regulator voltage on board_gnd
let vdd_board = v(vdd) - v(board_gnd)
meas tran vdd_avg avg vdd_board from=1u to=2u
let power_mw = -idd_avg * vdd_avg * 1000
print power_mw
.endc
.end
