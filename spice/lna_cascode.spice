* lna_cascode: common-gate cascode M2 and the on-chip part of the LD tank

.subckt lna_cascode x vb2 ld vdd vss

* cascode
XM2 ld g2 x vss sg13_lv_nmos w=180u l=0.13u ng=90
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), same fingers as M1 because the replica MB2 copies this density

* cascode gate bypass
* about 3.4 pF, 22 ohm at 2.14 GHz; a larger plate adds under 0.1 dB and slows VB2 at wake-up
XCB vb2 vss cap_cmim w=48u l=48u

* gate stopper
* About 25 ohm, drawn at M2's gate. With 0.3 nH of route to XCB and no stopper,
* the cascode oscillates near 25 GHz in the plain MOS model; with it the gate stays
* damped up to 1 nH of route.
XRG g2 vb2 vss rppd w=8u l=0.5u b=0

* tank capacitor
* About 1.0 pF. With Ld 4.0 nH, the M2 drain and the buffer gate the tank peaks
* at 2.14 GHz, so the MIM corner costs about the same either way.
XCT ld vdd cap_cmim w=26u l=26u

* tank load
XRT1 ld vdd vss rppd w=2u l=4u b=0
XRT2 ld vdd vss rppd w=2u l=4u b=0
XRT3 ld vdd vss rppd w=2u l=4u b=0
XRT4 ld vdd vss rppd w=2u l=4u b=0
XRT5 ld vdd vss rppd w=2u l=4u b=0
* six R_ref unit strips in parallel (92 ohm) give R_eff near 74 ohm and a loaded Q near 1.4
* A dummy strip at each end of the group has its heads and its body on vss (a
* substrate tie under its foot) and is not entered, like R_ref's: netgen drops a
* shorted dummy, and the kit's KLayout LVS keeps every end dummy of the core.

.ends lna_cascode
