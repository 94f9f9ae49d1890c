* a small board in the fixture's form: supply and ground bonds, coils, a pad ring, the core,
* the die's vss as node 0, the board's ground as board_gnd and the probes on the RF pins
Ltrace vdd vdd_pin 2n
Lbond_vdd vdd_pin vdd_die 1n
Lbond_vss1 0 bond_vss1 1n
Lbond_vss2 0 bond_vss2 1n
Lbond_vss3 0 bond_vss3 1n
Kbond_vss12 Lbond_vss1 Lbond_vss2 0.25
Kbond_vss13 Lbond_vss1 Lbond_vss3 0.25
Kbond_vss23 Lbond_vss2 Lbond_vss3 0.25
Rbond_vss1 bond_vss1 board_gnd 0.15
Rbond_vss2 bond_vss2 board_gnd 0.15
Rbond_vss3 bond_vss3 board_gnd 0.15
Xlg in_pin rfin coil l=13.5n q=10
Xls ls board_gnd coil l=0.7n r=0.5
Xld vdd_pin ld coil l=4n q=8
Lbond_out rfout out_pin 1n
Cpad_in rfin 0 100f
Cpad_out rfout 0 120f
Xesd_in_up vdd_die rfin 0 diodevdd_2kv
Xcore rfin ls ld rfout en_pad vdd_die 0 lna_core
Cpad_en en_pad 0 100f
Eprobe_in in 0 in_pin board_gnd 1
Eprobe_out out 0 out_pin board_gnd 1
