* tsuga-lna model: the whole circuit's S21 at 2.14 GHz, the figure the model is held to
.include header.spice
.include coil.spice
.include ports.spice
.include cells.spice

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

Vsource emf board_gnd dc 0 ac 1
Xsource emf in_pin rf_source
.include lna_board.spice
Xload out_pin board_gnd rf_load

.control
* no save list, because .noise drops inoise_spectrum under one
op
ac lin 3 2.11e9 2.17e9
let transistor_s21_db = db(2 * v(out))
let transistor_s11 = 2 * v(in) - 1
let transistor_s21_2p14_db = transistor_s21_db[1]
let transistor_s11_2p14_re = real(transistor_s11[1])
let transistor_s11_2p14_im = imag(transistor_s11[1])
print transistor_s21_2p14_db transistor_s11_2p14_re transistor_s11_2p14_im
noise v(out) Vsource lin 3 2.11e9 2.17e9 1
setplot noise1
let transistor_inoise_2p14 = inoise_spectrum[1]
print transistor_inoise_2p14
.endc
.end
