* tsuga-lna wake-up: -40 dBm tone, enable rises at 50 ns
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* default reltol, since at 1e-4 the start-up bench's slow_cold operating point found no solution
* KLU, as the default solver's cost on the packaged core swings with the netlist's order
* gmin at 1e-11, since with EN low KLU met a singular matrix in the VB3 filter
* resistor at slow_cold and the operating point failed
.options method=gear klu gmin=1e-11

* supply and enable edge
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd pulse(0 {vdd} 50n 100p 100p 1 2)
Ren en_drive en 1k

* tone, board and load
Vsource emf board_gnd dc 0 sin(0 6.3246m 2.14e9)
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
set wr_singlescale
set wr_vecnames
* starting state
* EN low, every bias line held off by its switch. At slow_cold the solver reaches it
* only through its transient fallback, and idd_off_ua shows the state.
op
.include op_report.ctl
save v(out) vdd#branch v(xcore.xbias.ksource) v(xcore.vb1) v(xcore.vb3)
* 25 ps over 450 ns
* At 40 ps the wake-up read 8 ns late. The envelope is within 0.001 dB of its end
* level from 350 ns, so the settled windows end at 450 ns.
tran 25p 450n 0 25p
rusage time
* supply current, EN low
meas tran idd_off_avg avg i(vdd) from=10n to=45n
let idd_off_ua = -idd_off_avg * 1e6

* reference current at 90 %
meas tran vref_end avg v(xcore.xbias.ksource) from=400n to=450n
let vref_90 = 0.9 * vref_end
meas tran t_ref_90 when v(xcore.xbias.ksource)=vref_90 rise=1
let ref_90_ns = (t_ref_90 - 50n) * 1e9

* bias settling to 1 %
meas tran vb1_end avg v(xcore.vb1) from=400n to=450n
meas tran vb3_end avg v(xcore.vb3) from=400n to=450n
let vref_error = abs(v(xcore.xbias.ksource) - vref_end)
let vb1_error = abs(v(xcore.vb1) - vb1_end)
let vb3_error = abs(v(xcore.vb3) - vb3_end)
let vref_band = 0.01 * vref_end
let vb1_band = 0.01 * vb1_end
let vb3_band = 0.01 * vb3_end
meas tran t_vref when vref_error=vref_band fall=last
meas tran t_vb1 when vb1_error=vb1_band fall=last
meas tran t_vb3 when vb3_error=vb3_band fall=last
let ref_settle_ns = (t_vref - 50n) * 1e9
let vb1_settle_ns = (t_vb1 - 50n) * 1e9
let vb3_settle_ns = (t_vb3 - 50n) * 1e9
* figures and envelope
print idd_off_ua ref_90_ns ref_settle_ns vb1_settle_ns vb3_settle_ns
wrdata wake.dat v(out)
.endc
.end
