* attenuator noise at 358.15 K
.temp 85
.include attenuator.spice
.end
