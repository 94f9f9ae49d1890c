* lna_bias and lna_mirror with stand-in loads
.include bias_corner.inc
.include ../../spice/lna_bias.spice
.include ../../spice/lna_mirror.spice

* Supply and enable
.if (mode == 2)
Vdd vdd 0 pwl(0 0 10m {vsup} 11m {vsup})
Ven enpin 0 pwl(0 0 10m {vsup} 11m {vsup})
.elseif (mode == 1)
Vdd vdd 0 {vsup}
Ven enpin 0 pwl(0 0 100n 0 100.1n {vsup})
.else
Vdd vdd 0 {vsup}
Ven enpin 0 {vsup}
.endif
Ren enpin en 1k

* reference and mirror
XB enb ibias pbias vdd 0 lna_bias
Vsense ibias iref 0
XM en iref pbias vb1 vb2 vb3 enb vdd 0 lna_mirror

* forced zero state
* nbias is reached by its flattened name (xb.nbias), while pbias, a port of
* lna_bias, sits on this deck's own pbias net.
.if (mode == 3)
Vhold hold 0 pwl(0 1 100n 1 100.1n 0)
Snbias xb.nbias 0 hold 0 sw_hold
Spbias pbias vdd hold 0 sw_hold
.model sw_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.endif

* M1 and M2 stand-ins
* M1 sits behind R_B and Cin plus Cg with its source on vss, so the ratio error is
* the mirror's own. M2 has the 3.4 pF gate bypass and its drain behind Ld's 5 ohm.
XRB vb1 g 0 rppd w=1u l=38u b=0
Cg g 0 2.3p
XM1 m1d g 0 0 sg13_lv_nmos w=180u l=0.13u ng=90
Vm1 x m1d 0
XM2 ld vb2 x 0 sg13_lv_nmos w=180u l=0.13u ng=90
XCB vb2 0 cap_cmim w=48u l=48u
Rld vdd ld 5

* Buffer stand-in
XM3 vdd ld src 0 sg13_lv_nmos w=120u l=0.13u ng=60
XM4 m4d vb3 0 0 sg13_lv_nmos w=128u l=0.26u ng=64
Vm4 src m4d 0
.end
