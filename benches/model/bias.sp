* tsuga-lna model: operating point of the schematic core on its board
* gives the bias lines that the block runs are held at
.include header.spice
.include coil.spice
.include ports.spice
.include blocks.spice

* There are no solver options, because with the decap on the die the operating
* point converges at the four corners as it stands. The 1 Tohm shunt and gmin of
* 1e-11 that the pad ring without the decap needed at slow_cold made it fail at
* tt and slow_cold once the antenna device was on en (failure notes, "Model
* operating point after the antenna device").

Vdd vdd board_gnd {vdd}
Ven en board_gnd {vdd}
Vsource emf board_gnd 0
Xsource emf in_pin rf_source
.include lna_board.spice
Xload out_pin board_gnd rf_load

.control
op
let bias_vb1 = v(xcore.vb1)
let bias_vb2 = v(xcore.vb2)
let bias_vb3 = v(xcore.vb3)
let bias_x = v(xcore.x)
let bias_ls = v(ls)
let bias_id1 = i(l.xls.l1)
let bias_ld = v(ld)
let bias_src = v(xcore.xbuffer.src)
print bias_vb1 bias_vb2 bias_vb3 bias_x bias_ls bias_id1 bias_ld bias_src

* the die nets that the pad ring touches, on the die's vss (node 0)
let bias_rfin = v(rfin)
let bias_rfout = v(rfout)
let bias_en_pad = v(en_pad)
let bias_vdd_die = v(vdd_die)
print bias_rfin bias_rfout bias_en_pad bias_vdd_die

* the mirror's filter on M4's gate line
let vb3_filter_c = @c.xcore.xmirror.xcf.c1[capacitance]
let vb3_filter_r = @n.xcore.xmirror.xrf.nr1[r_dc]
let vb3_hold_c = @c.xcore.xmirror.xcc.c1[capacitance]
print vb3_filter_c vb3_filter_r vb3_hold_c
.endc
.end
