* tsuga-lna gain against input power: 2.14 GHz tone from -40 to -5 dBm
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options method=gear reltol=1e-4

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* tone, board and load
.param tone_emf=6.3246m
Vsource emf board_gnd dc 0 sin(0 {tone_emf} 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames

* input powers into 50 ohm
compose input_dbm values (-40) (-30) (-25) (-22) (-20) (-18) (-16) (-14) (-12) (-10) (-8) (-5)
let step = 0
let dbm = 0
let emf = 0

* operating point
op
.include op_report.ctl
save v(out)

* one transient a power
* Each file carries its input power as a column, because ngspice cannot put a
* number in a file name ahead of the extension.
foreach file tone_01.dat tone_02.dat tone_03.dat tone_04.dat tone_05.dat tone_06.dat tone_07.dat tone_08.dat tone_09.dat tone_10.dat tone_11.dat tone_12.dat
  let dbm = input_dbm[step]
  let emf = 2 * sqrt(2 * 50 * 1e-3 * 10^(dbm / 10))
  * Reset for each power, because a transient after another starts from the
  * last one's end state, which the package's bonds and supply hold.
  alterparam tone_emf = $&emf
  reset
  * 120 ns leaves the gate's 20 ns bias feed 3.5 time constants before the 50 ns window
  tran 10p 120n 0 10p
  let drive_dbm = 0 * time + dbm
  wrdata $file v(out) drive_dbm
  let step = step + 1
end
.endc
.end
