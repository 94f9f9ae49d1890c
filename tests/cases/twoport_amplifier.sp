* unilateral amplifier, 50 ohm in and out and a 100 mS transconductance: S21 -2.5, S12 0
.temp 16.85
.include ../../fixture/twoport.spice
.include no_package.spice
Rin in 0 50
Gm out 0 in 0 0.1
Rout out 0 50

.control
.include ../../benches/touchstone.ctl
.endc
.end
