* Supply decap on the die, from vdd to its own return pin
.subckt lna_decap vdd ret vss

* MIM plates
* About 20.5 pF, since 30 pF moved S21 by under 0.1 dB. The plates sit on ret, so that
* the follower's load current returns through ret's own downbonds and not across vss.
XC1 ret n1 cap_cmim w=46u l=70u
XC2 ret n2 cap_cmim w=46u l=70u
XC3 ret n3 cap_cmim w=60u l=60u
XC4 ret n4 cap_cmim w=60u l=60u

* series loss
* About 5 ohm in all, each strip scaled to its plate for one time constant near
* 100 ps. It holds the plates' resonance with the supply bonds (near 0.8 GHz) to a Q near 2.
XR1 n1 vdd vss rppd w=15.5u l=1u b=0
XR2 n2 vdd vss rppd w=15.5u l=1u b=0
XR3 n3 vdd vss rppd w=17.5u l=1u b=0
XR4 n4 vdd vss rppd w=17.5u l=1u b=0

.ends lna_decap
