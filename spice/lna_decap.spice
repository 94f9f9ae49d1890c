* Supply decoupling on the die, from vdd to vss
.subckt lna_decap vdd ret vss

* MIM plates
* About 20.5 pF, so that the tank and the follower's drain return to vss on the
* die rather than through the vdd bondwire. More buys little: with an ideal
* capacitor behind 4 ohm, 30 pF moved S21 by under 0.1 dB and K by under 0.08
* against 20 pF. The top plates sit on vss and join the buffer's return strap on
* TopMetal1, and each bottom plate reaches vdd through its own strip. The sizes
* fill the free space beside that strap.
XC1 ret n1 cap_cmim w=46u l=70u
XC2 ret n2 cap_cmim w=46u l=70u
XC3 ret n3 cap_cmim w=60u l=60u
XC4 ret n4 cap_cmim w=60u l=60u

* series loss
* About 5 ohm in all, each strip scaled to its plate so the four branches share
* one time constant near 100 ps. The plates and the supply bonds (1.9 nH with the
* board capacitor's ESL) resonate near 0.8 GHz, where K fell to 1.04 at fast with
* no loss. At 5 ohm that resonance has a Q near 2 and no longer sets K. The lowest
* K then sits just above the band (2.3 to 2.65 GHz), where the output current on
* the die supply reaches rfin through its pad and diodes. There each ohm buys
* about 0.035 of K at fast for 0.08 dB of S21.
XR1 n1 vdd vss rppd w=15.5u l=1u b=0
XR2 n2 vdd vss rppd w=15.5u l=1u b=0
XR3 n3 vdd vss rppd w=17.5u l=1u b=0
XR4 n4 vdd vss rppd w=17.5u l=1u b=0

.ends lna_decap
