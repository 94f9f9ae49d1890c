* Input device M1 with its DC block and gate bias feed

.subckt lna_input rfin vb1 ls x vss

* input device
* 90 unit fingers at 50 uA, gm1 near 41 mS (gm/ID 9.6, nmos_l0p13)
XM1 x g ls vss sg13_lv_nmos w=180u l=0.13u ng=90

* DC block
* about 2 pF, which keeps Lg between 12 and 14 nH and the gate's bias time constant under 30 ns
XCin rfin g cap_cmim w=36u l=36u

* gate bias feed
* about 10 kohm, between its noise (F - 1 near 0.06) and the wake-up time constant
XRB vb1 g vss rppd w=1u l=38u b=0

.ends lna_input
