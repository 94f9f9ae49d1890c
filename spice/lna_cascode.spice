* lna_cascode: common-gate cascode M2 and the on-chip part of the LD tank

.subckt lna_cascode x ld vdd vss

* cascode
XM2 ld vdd x vss sg13_lv_nmos w=180u l=0.13u ng=90
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), same fingers as M1 because the replica MB2 copies this density

* tank capacitor
XCT ld vdd cap_cmim w=33u l=33u
* about 1.65 pF, resonates at 2.15 GHz with Ld 3.0 nH, the M2 drain and 0.15 pF of buffer gate

* tank load
XRT1 ld vdd vss rppd w=2u l=4u b=0
XRT2 ld vdd vss rppd w=2u l=4u b=0
XRT3 ld vdd vss rppd w=2u l=4u b=0
XRT4 ld vdd vss rppd w=2u l=4u b=0
XRT5 ld vdd vss rppd w=2u l=4u b=0
* five R_ref unit strips in parallel (111 ohm) give R_eff near 82 ohm and a loaded Q near 2.1

.ends lna_cascode
