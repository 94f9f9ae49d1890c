* tsuga-lna model: the reference and the mirror at their bias, as an admittance across the die's supply
.include header.spice
.include blocks.spice
.include bias.spice

* the bias lines and EN held where the whole circuit puts them, so that none carries current
Vsupply vdd 0 dc {bias_vdd_die} ac 1
Ven en 0 {bias_en_pad}
Vb1 vb1 0 {bias_vb1}
Vb2 vb2 0 {bias_vb2}
Vb3 vb3 0 {bias_vb3}
Xbias enb iref pbias vdd 0 lna_bias
Xmirror en iref pbias vb1 vb2 vb3 enb vdd 0 lna_mirror

.control
op
let supply_idd = -i(vsupply)
let supply_held_ua = 1e6 * (abs(i(vb1)) + abs(i(vb2)) + abs(i(vb3)) + abs(i(ven)))
print supply_idd supply_held_ua
ac lin 1 2.14e9 2.14e9
let supply_y_re = real(-i(vsupply))
let supply_y_im = imag(-i(vsupply))
print supply_y_re supply_y_im
.endc
.end
