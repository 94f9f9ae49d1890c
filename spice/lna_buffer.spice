* Source-follower output buffer
.subckt lna_buffer ld vb3 rfout vdd vss

* follower
* gm/ID 9.3, 26.9 uA/um at L 0.13 (nmos_l0p13); the width is set by M4 headroom at slow_cold, not by gm3
XM3 vdd ld src vss sg13_lv_nmos w=120u l=0.13u ng=60

* sink, 16 x the mirror replica
* gm/ID 8.3, 25.6 uA/um at L 0.26 (nmos_l0p26)
XM4 src vb3 vss vss sg13_lv_nmos w=128u l=0.26u ng=64

* output coupling
* Two plates because one MIM may not exceed 5625 um2. Together they keep below 8 ohm
* at 2.14 GHz at cap_bcs. The bottom plate (minus) sits on the follower side, which drives it.
XC1 rfout src cap_cmim w=60u l=60u
XC2 rfout src cap_cmim w=60u l=60u

.ends lna_buffer
