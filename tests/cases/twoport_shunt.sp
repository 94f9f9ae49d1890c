* 100 ohm shunt resistor as a two-port, at 290 K
.temp 16.85
.include ../../fixture/twoport.spice
.include no_package.spice
Rshunt in 0 100
Vthrough in out 0

.control
.include ../../benches/touchstone.ctl
.endc
.end
