* 10 dB matched pi attenuator between the bench ports
.include ../../fixture/ports.spice

Vsource emf 0 dc 0 ac 1
Xsource emf in rf_source
Rshunt1 in 0 96.248
Rseries in out 71.151
Rshunt2 out 0 96.248
Xload out 0 rf_load

.control
set wr_singlescale
set wr_vecnames
ac lin 3 2.11e9 2.17e9
wrdata gain.dat v(out) v(in)
noise v(out) Vsource lin 3 2.11e9 2.17e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
noise v(in) Vsource lin 3 2.11e9 2.17e9
setplot noise3
wrdata swapped.dat onoise_spectrum inoise_spectrum
.endc
