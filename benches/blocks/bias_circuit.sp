* lna_bias and lna_mirror with stand-in loads
.include bias_corner.inc
.include ../../spice/lna_bias.spice
.include ../../spice/lna_mirror.spice

* Supply and enable
.if (mode == 2)
Vdd vdd 0 pwl(0 0 10m {vsup} 11m {vsup})
Vpr vprobe 0 pwl(0 0 10m {vsup} 11m {vsup})
Ven enpin 0 pwl(0 0 10m {vsup} 11m {vsup})
.elseif (mode == 1)
Vdd vdd 0 {vsup}
Vpr vprobe 0 {vsup}
Ven enpin 0 pwl(0 0 100n 0 100.1n {vsup})
.else
Vdd vdd 0 {vsup}
Vpr vprobe 0 {vsup}
Ven enpin 0 {vsup}
.endif
Ren enpin en 1k

* Blocks
XB enb ibias vdd 0 lna_bias
Vsense ibias iref 0
XM en iref vb1 vb3 enb vdd 0 lna_mirror

* Forced zero state, released at 100 ns
* The switches reach into lna_bias by its flattened node names (xb.nbias, xb.pbias),
* so they follow any rename there.
.if (mode == 3)
Vhold hold 0 pwl(0 1 100n 1 100.1n 0)
Snbias xb.nbias 0 hold 0 sw_hold
Spbias xb.pbias vdd hold 0 sw_hold
.model sw_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.endif

* M1 stand-in behind R_B and Cin plus Cg
XRB vb1 g 0 rppd w=1u l=38u b=0
Cg g 0 2.3p
XM1 xd g 0 0 sg13_lv_nmos w=200u l=0.13u ng=100
Ex xd 0 xexp 0 1

* Expected x, a 4-finger M2 at the mirror current
XPR vprobe vdd xexp 0 sg13_lv_nmos w=8u l=0.13u ng=4
Fpr xexp 0 Vsense 1

* M4 stand-in, its gate is the vb3 load
XM4 m4d vb3 0 0 sg13_lv_nmos w=128u l=0.26u ng=64
Vm4 m4d 0 0.55
.end
