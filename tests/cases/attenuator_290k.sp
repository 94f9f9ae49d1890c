* attenuator noise at 290 K
.temp 16.85
.include attenuator.spice
.end
