* rf_path_tb: lna_input and lna_cascode from the source EMF to LD

* corner, tt as written
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply = 1.2

.include ../../spice/lna_input.spice
.include ../../spice/lna_cascode.spice
.include ../../fixture/coil.spice
.options num_threads=1

* supply and mirror stand-in
Vdd vdd 0 {vsupply}
Iref vdd vb1 dc 200u ac 0
XMB1a vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMB1b vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMB1c vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMB1d vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* source, board coils and pad
Vs emf 0 dc 0 ac 1
Rs emf src 50 noisy=0
Xlg src rfin coil l=14.5n q=10
Cpad rfin 0 100f
Xls ls 0 coil l=0.7n q=10
Xld vdd ld coil l=4.0n q=8

* RF path under test
Xin rfin vb1 ls x 0 lna_input
Xcas x vb2 ld vdd 0 lna_cascode

* VB2 stand-in
* Holds x at vx_hold where the supply allows and stops at VDD below that. The
* 1 Mohm feed leaves the cascode bypass alone at RF.
.param vx_hold = 0.42
Bhold vb2_set 0 V = min(v(vdd), max(0, 0.9 + 200*(vx_hold - v(x))))
Rhold vb2_set vb2 1meg

* buffer gate and wiring stand-ins
* 0.32 pF at ld puts the tank peak where the whole circuit has it, 2.14 GHz at tt
Cbuf ld vdd 0.32p
Cwire_g xin.g 0 50f
Cwire_x x 0 50f

* kick into x
Ikick 0 x dc 0 ac 0 pulse(0 1m 0.1n 5p 5p 10p 1)

* tank copy
* Driven by a test current, with M2 on an ideal sink of N x 50 uA. Its gate sits on
* VDD, because on vb2 its test current would reach the main cascode through the
* shared bypass.
Itest vdd ld_t dc 0 ac 1
Isink x_t 0 4.5m
Xcas_t x_t vdd ld_t vdd 0 lna_cascode
Xld_t vdd ld_t coil l=4.0n q=8
Cbuf_t ld_t vdd 0.32p
Cwire_t x_t 0 50f

.control
* corner from the command line
* The .lib lines can't be swapped once the deck is read, so the circuit is written
* again into corner_tb.sp with the lines given and loaded from there.
shell sh -c "sed -e '/^.control/Q' ../../benches/blocks/rf_path_tb.sp \> corner_tb.sp"
if $?process
  shell sed -i "s/^.lib cornerMOSlv.lib .*/.lib cornerMOSlv.lib mos_$process/" corner_tb.sp
end
if $?passives
  shell sed -i -e "s/^.lib cornerRES.lib .*/.lib cornerRES.lib res_$passives/" -e "s/^.lib cornerCAP.lib .*/.lib cornerCAP.lib cap_$passives/" corner_tb.sp
end
if $?supply
  shell sed -i "s/^.param vsupply *= *.*/.param vsupply = $supply/" corner_tb.sp
end
if $?temperature
  shell sed -i "s/^.temp .*/.temp $temperature/" corner_tb.sp
end
echo .end >> corner_tb.sp
source corner_tb.sp

* saved vectors
save v(src) v(xin.g) v(ls) v(x) v(ld) v(ld_t) i(vdd)
save @n.xin.xm1.nsg13_lv_nmos[ids] @n.xin.xm1.nsg13_lv_nmos[gm] @n.xin.xm1.nsg13_lv_nmos[vdss]
save @n.xcas.xm2.nsg13_lv_nmos[vdss] v(vb2)

* bias point
op
let id1 = @n.xin.xm1.nsg13_lv_nmos[ids]
let gm1 = @n.xin.xm1.nsg13_lv_nmos[gm]
let vds1 = v(x) - v(ls)
let vds2 = v(ld) - v(x)
let vdsat1 = @n.xin.xm1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xcas.xm2.nsg13_lv_nmos[vdss]
let idd_ma = -i(vdd)*1e3 - 4.5
let id1_ma = id1*1e3
let gm1_ms = gm1*1e3
let gm_id1 = gm1/id1
let vx = v(x)
let vb2 = v(vb2)
print idd_ma id1_ma gm1_ms gm_id1 vx vb2 vds1 vdsat1 vds2 vdsat2

* gains and match
ac lin 401 1g 4g
let s11_db = db(2*v(src) - 1)
let a_in = mag(v(xin.g) - v(ls))
let av_ld = mag(v(ld))
let z_tank = mag(v(ld_t))
meas ac a_in_2p14 find a_in at=2.14g
meas ac av_ld_2p14 find av_ld at=2.14g
meas ac av_ld_min min av_ld from=2.11g to=2.17g
meas ac s11_max_db max s11_db from=2.11g to=2.17g
meas ac s11_2p14_db find s11_db at=2.14g
meas ac av_peak max av_ld
meas ac r_eff max z_tank
let z_edge = r_eff/sqrt(2)
meas ac f_low when z_tank=z_edge rise=1
meas ac f_high when z_tank=z_edge fall=1
let tank_q = sqrt(f_low*f_high)/(f_high - f_low)
let f_tank_ghz = sqrt(f_low*f_high)/1e9
print r_eff tank_q f_tank_ghz

* noise figure to LD
* The source term is added at 290 K. The saves are dropped first, because with
* them in place .noise writes no spectra.
delete all
noise v(ld) vs lin 7 2.11g 2.17g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_db)
let nf_2p14_db = nf_db[3]
print nf_max_db nf_2p14_db

* gate bias time constant
alter @vs[acmag] = 0
alter @iref[acmag] = 1
save v(xin.g)
ac dec 50 100k 1g
let z_gate = mag(v(xin.g))
meas ac z_gate_dc find z_gate at=100k
let z_gate_edge = z_gate_dc/sqrt(2)
meas ac f_gate when z_gate=z_gate_edge fall=1
let tau_gate_ns = 1e9/(2*pi*f_gate)
print tau_gate_ns

* cascode node ringing
alter @iref[acmag] = 0
alter @ikick[acmag] = 1
save v(x)
ac dec 50 100meg 60g
let re_zx = real(v(x))
let re_zx_min = vecmin(re_zx)
print re_zx_min
alter @ikick[acmag] = 0
option method=gear reltol=1e-4
tran 0.5p 3n 0 0.5p
meas tran ring_early pp v(x) from=0.1n to=0.6n
meas tran ring_late pp v(x) from=2.5n to=3n
let ring_decay = ring_late/ring_early
print ring_decay

* route from XCB to the gate stopper
* The cell has no route, so a copy of this corner's circuit is written with 0.5 nH
* between XCB and the stopper, and the same checks are run on it.
shell sh -c "sed -e 's/^XCB vb2 /XCB vb2_route /' -e '/^.ends lna_cascode/i Lroute vb2 vb2_route 0.5n' ../../spice/lna_cascode.spice \> cascode_route.spice"
shell sh -c "sed -e 's:../../spice/lna_cascode.spice:cascode_route.spice:' corner_tb.sp \> route_tb.sp"
source route_tb.sp
save v(x)
op
alter @vs[acmag] = 0
alter @ikick[acmag] = 1
ac dec 50 100meg 60g
let re_zx = real(v(x))
let re_zx_route_min = vecmin(re_zx)
print re_zx_route_min
alter @ikick[acmag] = 0
option method=gear reltol=1e-4
tran 0.5p 3n 0 0.5p
meas tran ring_early pp v(x) from=0.1n to=0.6n
meas tran ring_late pp v(x) from=2.5n to=3n
let ring_decay_route = ring_late/ring_early
print ring_decay_route
.endc
.end
