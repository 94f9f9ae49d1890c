* a small board in the fixture's form with two ground returns: the core's vss and vss_out,
* each three downbonds of 2 lvss coupled 0.25, the bonds as parameters, rfin's pad over a
* shield on ls, the die's vss as node 0 and the board's ground as board_gnd
.param lvss=0.5n lvdd = 1n
Ltrace vdd vdd_pin 2n
Lbond_vdd vdd_pin vdd_die {lvdd}
Lbond_vss1 0 bond_vss1 {2*lvss}
Lbond_vss2 0 bond_vss2 {2*lvss}
Lbond_vss3 0 bond_vss3 {2 * lvss}
Kbond_vss12 Lbond_vss1 Lbond_vss2 0.25
Kbond_vss13 Lbond_vss1 Lbond_vss3 0.25
Kbond_vss23 Lbond_vss2 Lbond_vss3 0.25
Rbond_vss1 bond_vss1 board_gnd 0.15
Rbond_vss2 bond_vss2 board_gnd 0.15
Rbond_vss3 bond_vss3 board_gnd 0.15
Lbond_out_gnd1 vss_out bond_out_gnd1 {2*lvss}
Lbond_out_gnd2 vss_out bond_out_gnd2 {2*lvss}
Lbond_out_gnd3 vss_out bond_out_gnd3 {2*lvss}
Kbond_out_gnd12 Lbond_out_gnd1 Lbond_out_gnd2 0.25
Kbond_out_gnd13 Lbond_out_gnd1 Lbond_out_gnd3 0.25
Kbond_out_gnd23 Lbond_out_gnd2 Lbond_out_gnd3 0.25
Rbond_out_gnd1 bond_out_gnd1 board_gnd 0.15
Rbond_out_gnd2 bond_out_gnd2 board_gnd 0.15
Rbond_out_gnd3 bond_out_gnd3 board_gnd 0.15
Xlg in_pin rfin coil l=12n q=10
Xls ls board_gnd coil l=0.7n r=0.5
Xld vdd_pin ld coil l=4n q=8
Lbond_out rfout out_pin 1n
Cpad_in rfin ls 100f
Cshield_in ls 0 240f
Cpad_out rfout 0 120f
Xesd_in_up vdd_die rfin 0 diodevdd_2kv
Xcore rfin ls ld rfout en_pad vdd_die 0 vss_out lna_core
Cpad_en en_pad 0 100f
Eprobe_in in 0 in_pin board_gnd 1
Eprobe_out out 0 out_pin board_gnd 1
