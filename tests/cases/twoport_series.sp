* 20 ohm series resistor as a two-port, at 290 K
.temp 16.85
.include ../../fixture/twoport.spice
.include no_package.spice
Rseries in out 20

.control
.include ../../benches/touchstone.ctl
.endc
.end
