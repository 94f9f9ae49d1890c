* tsuga-lna small signal: S21, S11 and NF across the band
.include ../fixture/coil.spice
.include ../fixture/ports.spice
* gmin 1e-10: of the 84 operating points of the sparams rows, two (ss, -40 C, sample 9)
* find no solution at 1e-11, and on an earlier drawing one (slow, -40 C, sample 1) found
* none at 1e-12
.options gmin=1e-10

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* source, board and load
Vsource emf board_gnd dc 0 ac 1
Xsource emf in_pin rf_source
.include ../fixture/lna_board.spice
Xload out_pin board_gnd rf_load

.control
* no save list, because .noise drops its per-device vectors under one
set wr_singlescale
set wr_vecnames
* operating point
op
.include op_report.ctl
* reference voltage
let vref_mv = v(xcore.xbias.ksource) * 1000
print vref_mv

* S-parameters, port 2 loaded
ac lin 3 2.11e9 2.17e9
let s21_db = db(2 * v(out))
let s11_db = db(2 * v(in) - 1)
let s21_2p11_db = s21_db[0]
let s21_2p14_db = s21_db[1]
let s21_2p17_db = s21_db[2]
let s11_2p11_db = s11_db[0]
let s11_2p14_db = s11_db[1]
let s11_2p17_db = s11_db[2]
let s21_min_db = vecmin(s21_db)
let s11_max_db = vecmax(s11_db)
* input network gain
let a_in = mag(v(xcore.xinput.g) - v(ls))
let a_in_2p14 = a_in[1]
print s21_2p11_db s21_2p14_db s21_2p17_db s21_min_db
print s11_2p11_db s11_2p14_db s11_2p17_db s11_max_db
print a_in_2p14
wrdata gain.dat v(out) v(in)

* amplifier's own output noise
noise v(out) Vsource lin 3 2.11e9 2.17e9 1
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum

* noise shares at 2.14 GHz
* the board's coil losses, and the core as the rest, since its devices are renumbered
* once extracted
let total = onoise_spectrum[1]^2
let noise_share_lg = onoise_r.xlg.r1[1]^2 / total
let noise_share_ls = onoise_r.xls.r1[1]^2 / total
let noise_share_ld = onoise_r.xld.r1[1]^2 / total
let noise_share_core = 1 - noise_share_lg - noise_share_ls - noise_share_ld
print noise_share_lg noise_share_ls noise_share_ld noise_share_core
rusage time
.endc
.end
