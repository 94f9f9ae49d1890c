* lna_input: input device M1 with its DC block and gate bias feed

.subckt lna_input rfin vb1 ls x vss

* input device
XM1 x g ls vss sg13_lv_nmos w=180u l=0.13u ng=90
* gm/ID 9.6, 24.5 uA/um at L 0.13 (nmos_l0p13), 90 unit fingers at 50 uA give gm1 near 41 mS

* DC block
XCin rfin g cap_cmim w=36u l=36u
* about 2 pF, the smallest that leaves Lg near 14 nH (13.5 nH on the drawn core) while the gate time constant stays under 30 ns

* gate bias feed
XRB vb1 g vss rppd w=1u l=38u b=0
* about 10 kohm, a balance between its noise (F - 1 near 0.06) and the wake-up time constant

.ends lna_input
