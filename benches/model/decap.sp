* tsuga-lna model: the core's supply decoupling across the band
.include header.spice
.include blocks.spice

* The strips' bodies sit on the plates' return here, so their small capacitance
* is counted in the one branch that the model keeps.
Vdecap top 0 dc {vdd} ac 1
Xdecap top 0 0 lna_decap

.control
set wr_singlescale
set wr_vecnames
op
ac lin 3 2.11e9 2.17e9
let z = v(top) / (-i(vdecap))
wrdata decap.dat z
.endc
.end
