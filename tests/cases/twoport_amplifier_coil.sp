* the unilateral amplifier behind a series coil of 50 ohm at 2.14 GHz, which moves Zopt by -j50 ohm
.temp 16.85
.include ../../fixture/twoport.spice
.include no_package.spice
Lseries in gate 3.71856n
Rin gate 0 50
Gm out 0 gate 0 0.1
Rout out 0 50

.control
.include ../../benches/touchstone.ctl
.endc
.end
