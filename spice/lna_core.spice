* tsuga-lna core, the six blocks wired as layout/lna_core.py draws them
.subckt lna_core rfin ls ld rfout en vdd vss vss_out
Xinput rfin vb1 ls x vss lna_input
Xcascode x vb2 ld vdd vss lna_cascode
Xbuffer ld vb3 rfout vdd vss lna_buffer
Xbias enb iref pbias vdd vss lna_bias
Xmirror en iref pbias vb1 vb2 vb3 enb vdd vss lna_mirror
Xdecap vdd vss_out vss lna_decap

.ends lna_core
