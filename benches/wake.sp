* tsuga-lna wake-up: -40 dBm tone, enable rises at 50 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol: at 1e-4 the operating points at slow_cold found no solution
* (startup) or only through the transient fallback (wake)
* KLU, because the default solver's cost on the packaged core swings with the
* extracted netlist's order, past 30 minutes for the wake-up at tt
.options method=gear klu

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd pulse(0 {vdd} 50n 100p 100p 1 2)
Ren en_drive en 1k

Vsource emf board_gnd dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
op
.include op_report.ctl
save v(out) vdd#branch v(xcore.xbias.ksource)
* At 40 ps the packaged core read the wake-up 8 ns later than at 25 ps. The
* envelope is within 0.001 dB of its final level from 350 ns, so the settled
* windows end at 450 ns.
tran 25p 450n 0 25p
rusage time
meas tran idd_off_avg avg i(vdd) from=10n to=45n
let idd_off_ua = -idd_off_avg * 1e6

* reference awake: the voltage across R_ref, which carries the reference current,
* reaching 90% of its level at the end of the run
meas tran vref_end avg v(xcore.xbias.ksource) from=400n to=450n
let vref_90 = 0.9 * vref_end
meas tran t_ref_90 when v(xcore.xbias.ksource)=vref_90 rise=1
let ref_90_ns = (t_ref_90 - 50n) * 1e9
print idd_off_ua ref_90_ns
wrdata wake.dat v(out)
.endc
.end
