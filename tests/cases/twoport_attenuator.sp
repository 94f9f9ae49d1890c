* 10 dB matched pi attenuator as a two-port, at 290 K
.temp 16.85
.include ../../fixture/twoport.spice
.include no_package.spice
Rshunt1 in 0 96.248
Rseries in out 71.151
Rshunt2 out 0 96.248

.control
.include ../../benches/touchstone.ctl
.endc
.end
