* tsuga-lna core: the five blocks wired, with estimated wire loads
.subckt lna_core rfin ls ld rfout en vdd vss
Xinput rfin vb1 ls x vss lna_input
Xcascode x ld vdd vss lna_cascode
Xbuffer ld vb3 rfout vdd vss lna_buffer
Xbias enb iref vdd vss lna_bias
Xmirror en iref vb1 vb3 enb vdd vss lna_mirror

* estimated wire loads, dropped once the core is drawn
Cw_rfin rfin vss 30f
Cw_ls ls vss 20f
Cw_x x vss 20f
Cw_ld ld vss 40f
Cw_rfout rfout vss 30f
Cw_vb1 vb1 vss 10f
Cw_vb3 vb3 vss 10f
Cw_iref iref vss 10f
.ends lna_core
