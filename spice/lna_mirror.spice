* Gated bias mirror for M1 and M4
.subckt lna_mirror en iref vb1 vb3 enb vdd vss

* Enable buffer
* logic sizes at L 0.13, a few fF behind the 1 kohm pin resistor and tens of
* ps into the switch gates
XI1P enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI1N enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI2P enbuf enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N enbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* MB2, replica of the M2 cascode at the same density
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), 4 of the N fingers of M2
XMB2 iref vdd xrep vss sg13_lv_nmos w=8u l=0.13u ng=4

* MB1, gate on the MB2 drain
* MB2 leaves saturation at tt and fast, where x is above vb1, so there MB1 sits
* 50 to 100 mV below x. Tying MB1 as a diode under MB2 is worse, because MB2 then
* gets too little VGS to carry iref and the reference output collapses.
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), four M1 units at 200 uA
XMB1_1 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_2 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_3 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_4 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Tie to vb1
* iref and vb1 are one node in DC. The short strip (about 300 ohm) keeps them
* separate ports and adds 3% to R_B in the wake-up time constant.
XRV iref vb1 vss rppd w=2u l=2u b=0

* M4 replica chain
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), two M1 units copy 100 uA
XNC_1 pcopy iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XNC_2 pcopy iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* gm/ID 10.3, 2.5 uA/um at L 0.5 (pmos_l0p5)
* The ratio is 1:1.75, not 1:2, because the copy sits at a higher VDS than MB1 and
* runs about 15% high.
XPC1 pcopy pcopy vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XPC2 m4gate pcopy vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14
* gm/ID 9.5, 25 uA/um at L 0.26 (nmos_l0p26), four M4 units at the M4 density
XN4_1 m4gate m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_2 m4gate m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_3 m4gate m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_4 m4gate m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1

* VB3 filter
* About 5.3 kohm and 0.43 pF plus the 0.35 pF of M4, a 4 ns time constant
* (corner near 40 MHz).
XRF m4gate vb3 vss rppd w=1u l=20u b=0
XCF vb3 vss cap_cmim w=17u l=17u

* Off switches
* triode switches, about 1 kohm, well under a ns against 1 pF
XSW1 vb1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSW2 vb3 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSW3 m4gate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSW4 pcopy enbuf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends lna_mirror
