* S-parameters and noise of the two-port between in and out

* Each sweep runs in decades for the file and on a 30 MHz grid on 2.11, 2.14 and 2.17 GHz.
* No save list, because .noise drops inoise_spectrum under one.
set wr_singlescale
set wr_vecnames

* noise run terminations
setplot const
compose term_r values 50 15 150 50 20 150
compose term_l values 0 0 0 3e-9 15e-9 30e-9
let step = 0
let r = 50
let l = 0

* port 1 driven
ac dec 20 0.1e9 10e9
wrdata forward_wide.dat v(in) v(out) v(emf1) v(emf2)
ac lin 52 1.48e9 3.01e9
wrdata forward_band.dat v(in) v(out) v(emf1) v(emf2)
* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 20 0.1e9 10e9
wrdata reverse_wide.dat v(in) v(out) v(emf1) v(emf2)
ac lin 52 1.48e9 3.01e9
wrdata reverse_band.dat v(in) v(out) v(emf1) v(emf2)
* back to port 1
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0

* noise at each termination
foreach file 1.dat 2.dat 3.dat 4.dat 5.dat 6.dat
  let r = term_r[step]
  let l = term_l[step]
  alter rport1 = $&r
  alter lport1 = $&l
  noise v(out) vport1 dec 20 0.1e9 10e9
  setplot previous
  let zsource = r + j(2 * pi * frequency * l)
  wrdata noise_wide_$file onoise_spectrum inoise_spectrum zsource
  noise v(out) vport1 lin 52 1.48e9 3.01e9
  setplot previous
  let zsource = r + j(2 * pi * frequency * l)
  wrdata noise_band_$file onoise_spectrum inoise_spectrum zsource
  let step = step + 1
end
