* tsuga-lna model: the pad ring's devices at their bias, as admittances among the die nets
.include header.spice
.include bias.spice
.include pad_ring.spice

* each die net on its own source, at its bias on the die's vss (vss_die here)
Vrfin rfin 0 dc {bias_rfin} ac 0
Vrfout rfout 0 dc {bias_rfout} ac 0
Ven en_pad 0 dc {bias_en_pad} ac 0
Vvdd vdd_die 0 dc {bias_vdd_die} ac 0
Vvss vss_die 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* each die net driven in turn with the others held, so the source currents give one column of the matrix
foreach net vrfin vrfout ven vvdd vvss
  alter $net ac = 1
  ac lin 1 2.14e9 2.14e9
  wrdata pads_{$net}.dat i(vrfin) i(vrfout) i(ven) i(vvdd) i(vvss)
  alter $net ac = 0
end
.endc
.end
