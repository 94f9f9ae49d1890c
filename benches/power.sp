* tsuga-lna power: enabled, no signal, from a transient
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

Vsource emf 0 dc 0
Xsource emf in rf_source
.include ../fixture/lna_board.spice
Xload out rf_load

.control
op
.include op_report.ctl
save v(vdd) vdd#branch
tran 1n 2u 0 1n
rusage time
meas tran idd_avg avg i(vdd) from=1u to=2u
meas tran vdd_avg avg v(vdd) from=1u to=2u
let power_mw = -idd_avg * vdd_avg * 1000
print power_mw
.endc
.end
