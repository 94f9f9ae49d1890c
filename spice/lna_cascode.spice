* Common-gate cascode M2 and the on-chip part of the LD tank

.subckt lna_cascode x vb2 ld vdd vss

* cascode M2
* M1's fingers and density (gm/ID 9.6, nmos_l0p13), which the replica MB2 copies
XM2 ld g2 x vss sg13_lv_nmos w=180u l=0.13u ng=90

* cascode gate bypass
* about 3.4 pF, 22 ohm at 2.14 GHz. A larger plate adds under 0.1 dB and slows VB2 at wake-up.
XCB vb2 vss cap_cmim w=48u l=48u

* gate stopper
* about 25 ohm at M2's gate, which damps the cascode up to 1 nH of route to XCB
XRG g2 vb2 vss rppd w=8u l=0.5u b=0

* tank capacitor
* about 1.0 pF, for the tank's peak at 2.14 GHz with Ld, M2's drain and the buffer's gate
XCT ld vdd cap_cmim w=26u l=26u

* tank load
* five R_ref unit strips in parallel, about 110 ohm at tt
XRT1 ld vdd vss rppd w=2u l=4u b=0
XRT2 ld vdd vss rppd w=2u l=4u b=0
XRT3 ld vdd vss rppd w=2u l=4u b=0
XRT4 ld vdd vss rppd w=2u l=4u b=0
XRT5 ld vdd vss rppd w=2u l=4u b=0
* end dummies
* On vss through a substrate tie under each foot and not entered, like R_ref's.
* netgen drops a shorted dummy, but the kit's KLayout LVS keeps it.

.ends lna_cascode
