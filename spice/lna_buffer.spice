* Source-follower output buffer
.subckt lna_buffer ld vb3 rfout vdd vss

* follower M3
* twice the width gm3 needs, so that the gain leans less on its current and VGS3
* leaves M4 more room (gm/ID 11.6, nmos_l0p13)
XM3 vdd ld src vss sg13_lv_nmos w=240u l=0.13u ng=120

* sink, 16 times the replica
* gm/ID 8.3 at 25.6 uA/um (nmos_l0p26)
XM4 src vb3 vss vss sg13_lv_nmos w=128u l=0.26u ng=64

* output coupling
* Two plates, because one MIM may not exceed 5625 um2, together under 8 ohm at
* 2.14 GHz at cap_bcs. The bottom plate sits on the follower side, which drives it.
XC1 rfout src cap_cmim w=60u l=60u
XC2 rfout src cap_cmim w=60u l=60u

.ends lna_buffer
