* Gated bias mirror for M1, M2 and M4
.subckt lna_mirror en iref pbias vb1 vb2 vb3 enb vdd vss

* Enable buffer
* logic sizes at L 0.13, a few fF behind the 1 kohm pin resistor and tens of
* ps into the switch gates
XI1P enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI1N enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI2P enbuf enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N enbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Antenna device: en reaches only XI1P's and XI1N's gates and the pin's metal,
* which the kit's antenna rule Ant.b (metal over gate area at most 200 with no
* diode) refuses. The drain of this NMOS, held off and drawn beside XI1N at its
* size, is the diode. With the kit's dantenna, tried first, the bias block bench
* and the wake bench stopped at the enable edge (timestep too small).
XANT en vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* MB2, replica of the M2 cascode
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13). MB2 sits at 0.25 V of VDS and
* M2 at 0.8 V, and DIBL (about 60 mV/V here) would put MB1's drain 34 mV below
* X at M2's own density. 22 fingers for the current of fifteen take that
* back, and what is left moves with VDD by under 10 mV.
XMB2 iref vb2 xrep vss sg13_lv_nmos w=44u l=0.13u ng=22

* MB1, gate on the MB2 drain
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), fifteen M1 units at 750 uA.
* With eleven, MB1 against M1 was a third of the S21 variance at -40 C. The
* 200 uA of the old unit copy pays for the four extra units.
XMB1_1 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_2 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_3 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_4 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_5 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_6 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_7 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_8 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_9 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_10 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_11 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_12 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_13 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_14 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1_15 xrep iref vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Tie to vb1
* iref and vb1 are one node in DC. The short strip (about 300 ohm) keeps them
* separate ports and adds 3% to R_B in the wake-up time constant.
XRV iref vb1 vss rppd w=2u l=2u b=0

* VB2 stack
* An M2 replica (one finger at 50 uA) stands on a level diode, so M2's
* source sits at the level diode's VGS, near 0.38 V at tt. At 1.08 V and slow
* corners the stack asks for more than VDD, XPB runs into triode and VB2 rises
* to within 20 mV of VDD.
* gm/ID 12, 1.7 uA/um at L 0.5 (pmos_l0p5), one reference mirror unit at 50 uA
XPB vb2 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMB3 vb2 vb2 xlevel vss sg13_lv_nmos w=2u l=0.13u ng=1
* gm/ID 25, 0.6 uA/um at L 0.13 (nmos_l0p13), about 0.25 V below vb1, which
* leaves MB2 and M1 each 50 to 180 mV above VDSAT
XNL xlevel xlevel levelfoot vss sg13_lv_nmos w=86u l=0.13u ng=43
* opens the stack while EN is low, a few ohm
XSL levelfoot enbuf vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* parks VB2 at VDD while EN is low
XPP vb2 enbuf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* Backup for a dead state with VB2 low, MB2 off and iref at VDD. XPB now takes
* its gate from pbias and lifts VB2 whenever the reference runs, and this
* follower is kept for a reference that comes up before XPB does. In operation
* iref sits 0.3 V or more below VB2, so it is off.
XVU vdd iref vb2 vss sg13_lv_nmos w=4u l=0.13u ng=2

* M4 replica
* Four M4 fingers (1:16) under an M3 replica follower with its gate on VDD, so
* the replica drain sits at VDD - VGS3 like M4's. The loop sets m4gate so that
* the follower carries eight times the 25 uA from XPT.
* M3 density, 13.3 uA/um at L 0.13 (nmos_l0p13), as the 240 um follower runs
XM3R m3top vdd m4drain vss sg13_lv_nmos w=15u l=0.13u ng=8
* gm/ID 8.3, 25.6 uA/um at L 0.26 (nmos_l0p26)
XN4_1 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_2 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_3 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_4 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
* sense diode, gm/ID 17.5, 0.6 uA/um at L 0.5 (pmos_l0p5); its VSG of 0.42 V
* keeps the M3 replica 60 mV above VDSAT
XPS m3top m3top vdd vdd sg13_lv_pmos w=320u l=0.5u ng=64
* an eighth of the sense current
XPSM sense m3top vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* Long, so that the pair's mismatch stays near 1 %; with 1 um by 0.26 um it was
* 9 % of M4 current. Sized so that sense sits near the m4gate level.
XNS sense sense vss vss sg13_lv_nmos w=3u l=2u ng=1
XNSM m4gate sense vss vss sg13_lv_nmos w=3u l=2u ng=1
* Half a reference mirror unit, 25 uA at 1.7 uA/um (pmos_l0p5). It was an eighth
* of a four-unit NMOS copy of vb1, whose 3.7 % of mismatch was a sixth of the S21
* variance at -40 C.
XPT m4gate pbias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
* dominant pole of the loop, about 1 pF
XCC m4gate vss cap_cmim w=26u l=26u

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

.ends lna_mirror
