* tsuga-lna wake-up: -40 dBm tone, enable rises at 50 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.include ../fixture/lna_board.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven en_drive 0 pulse(0 {vdd} 50n 100p 100p 1 2)
Ren en_drive en 1k

Vsource emf 0 dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in rf_source
Xboard in out en vdd 0 lna_board
Xload out rf_load

.control
set wr_singlescale
set wr_vecnames
op
.include op_report.ctl
save v(out) vdd#branch
tran 10p 650n 0 10p
meas tran idd_off_avg avg i(vdd) from=10n to=45n
let idd_off_ua = -idd_off_avg * 1e6
print idd_off_ua
wrdata wake.dat v(out)
.endc
.end
