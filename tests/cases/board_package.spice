* a small board in the fixture's form: supply and ground bonds, coils, a pad ring, the core
Ltrace vdd vdd_pin 2n
Lbond_vdd vdd_pin vdd_die 1n
Lbond_vss1 vss_die bond_vss1 1n
Lbond_vss2 vss_die bond_vss2 1n
Lbond_vss3 vss_die bond_vss3 1n
Kbond_vss12 Lbond_vss1 Lbond_vss2 0.25
Kbond_vss13 Lbond_vss1 Lbond_vss3 0.25
Kbond_vss23 Lbond_vss2 Lbond_vss3 0.25
Rbond_vss1 bond_vss1 0 0.15
Rbond_vss2 bond_vss2 0 0.15
Rbond_vss3 bond_vss3 0 0.15
Xlg in rfin coil l=13.5n q=10
Xls ls 0 coil l=0.7n r=0.5
Xld vdd_pin ld coil l=4n q=8
Lbond_out rfout out 1n
Cpad_in rfin vss_die 100f
Cpad_out rfout vss_die 120f
Xesd_in_up vdd_die rfin vss_die diodevdd_2kv
Xcore rfin ls ld rfout en_pad vdd_die vss_die lna_core
Cpad_en en_pad vss_die 100f
