* tsuga-lna two-tone intermodulation: 2.13 and 2.14 GHz at -35 and -30 dBm a tone
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options method=gear reltol=1e-4

* tone EMF at -35 dBm
.param tone_emf=11.247m

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* two tones in series
Vtone1 source tone_mid dc 0 sin(0 {tone_emf} 2.13e9)
Vtone2 tone_mid board_gnd dc 0 sin(0 {tone_emf} 2.14e9)
Xsource source in_pin rf_source
* EMF probe for the reader
Eprobe_emf emf 0 source board_gnd 1
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
* operating point
op
.include op_report.ctl
save v(out) v(emf)

* first level, -35 dBm
* Both tones sit on multiples of 10 MHz, so the last 100 ns hold whole cycles of every
* product and the reader needs no window.
tran 5p 150n 0 5p
let drive_dbm = 0 * time - 35
let tone1 = 0 * time + 2.13e9
let tone2 = 0 * time + 2.14e9
wrdata level_1.dat v(out) v(emf) drive_dbm tone1 tone2

* second level, -30 dBm
* Reset first, because a second transient without it starts from a wrong initial
* solution and is still settling in the window.
alterparam tone_emf=20m
reset
tran 5p 150n 0 5p
let drive_dbm = 0 * time - 30
let tone1 = 0 * time + 2.13e9
let tone2 = 0 * time + 2.14e9
wrdata level_2.dat v(out) v(emf) drive_dbm tone1 tone2
.endc
.end
