* tsuga-lna S21 across the band with ideal ground returns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
.options gmin=1e-10

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* source, board and load
Vsource emf board_gnd dc 0 ac 1
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

* ideal ground returns
* vss and vss_out downbonds at 2 fH each. This line follows the board's, so it wins.
.param lvss=1f

.control
* operating point
op
.include op_report.ctl
* S21 across the band
save v(out)
ac lin 3 2.11e9 2.17e9
let s21_db = db(2 * v(out))
let ideal_s21_2p14_db = s21_db[1]
let ideal_s21_min_db = vecmin(s21_db)
print ideal_s21_2p14_db ideal_s21_min_db
.endc
.end
