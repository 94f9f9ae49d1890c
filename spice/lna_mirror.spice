* Gated bias mirror for M1, M2 and M4
.subckt lna_mirror en iref pbias vb1 vb2 vb3 enb vdd vss

* Enable buffer, first inverter
XI1P enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI1N enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* second inverter
XI2P enbuf enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N enbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* antenna diode on en
* Held off, its drain is the diffusion that Ant.b asks for on en. The kit's
* dantenna in its place stopped the enable-step transients at the edge.
XANT en vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* MB2, replica of M2
* 22 fingers for the current of fifteen units, which takes back the DIBL offset
* between MB2's 0.25 V of VDS and M2's 0.8 V
XMB2 iref vb2 xrep vss sg13_lv_nmos w=44u l=0.13u ng=22

* MB1, gate on MB2's drain
* fifteen M1 units, 750 uA (gm/ID 9.6, nmos_l0p13)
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

* tie to vb1
* about 300 ohm, so that iref and vb1, one node in DC, stay two ports
XRV iref vb1 vss rppd w=2u l=2u b=0

* VB2 stack
* XPB feeds an M2 replica (XMB3, 50 uA) on a level diode, which puts x near 0.38 V
* at tt. Where the supply runs out XPB goes into triode and VB2 rises to within
* 20 mV of VDD.
XPB vb2 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMB3 vb2 vb2 xlevel vss sg13_lv_nmos w=2u l=0.13u ng=1
* level diode
* about 0.25 V below vb1, which leaves MB2 and M1 50 to 180 mV above VDSAT
XNL xlevel xlevel levelfoot vss sg13_lv_nmos w=86u l=0.13u ng=43
* stack off while EN low
XSL levelfoot enbuf vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* VB2 park while EN low
XPP vb2 enbuf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* dead-state follower
* Lifts VB2 out of the mirror's dead state (VB2 low, MB2 off, iref at VDD). In
* operation iref sits 0.3 V or more below VB2, so it is off.
XVU vdd iref vb2 vss sg13_lv_nmos w=4u l=0.13u ng=2

* M4 replica loop
* Four M4 fingers (1:16) under an M3 replica at M3's density, so that their drain sits
* at VDD - VGS3 as M4's does. The loop sets m4gate for eight times XPT's 25 uA.
XM3R m3top vdd m4drain vss sg13_lv_nmos w=15u l=0.13u ng=8
* four M4 fingers
XN4_1 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_2 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_3 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XN4_4 m4drain m4gate vss vss sg13_lv_nmos w=2u l=0.26u ng=1
* sense diode
* its VSG of 0.42 V keeps the M3 replica 60 mV above VDSAT (gm/ID 17.5, pmos_l0p5)
XPS m3top m3top vdd vdd sg13_lv_pmos w=320u l=0.5u ng=64
* sense mirror, one eighth
XPSM sense m3top vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* sense pair
* long, for about 1 % of mismatch, and sized so that sense sits near m4gate
XNS sense sense vss vss sg13_lv_nmos w=3u l=2u ng=1
XNSM m4gate sense vss vss sg13_lv_nmos w=3u l=2u ng=1
* loop reference, 25 uA
* half a reference mirror unit (pmos_l0p5), on pbias like the other mirror sources
XPT m4gate pbias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
* loop pole, about 1 pF
XCC m4gate vss cap_cmim w=26u l=26u

* VB3 filter
* about 5.3 kohm against 0.43 pF and M4's 0.35 pF, a 4 ns time constant
XRF m4gate vb3 vss rppd w=1u l=20u b=0
XCF vb3 vss cap_cmim w=17u l=17u

* Off switches
XSW1 vb1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSW2 vb3 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSW3 m4gate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends lna_mirror
