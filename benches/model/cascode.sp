* tsuga-lna model: lna_cascode at its bias, fed by M1's current
.include header.spice
.include coil.spice
.include lna_cascode.spice
.include bias.spice
.include board.spice

Vdd vdd 0 {vdd}
Xld vdd ld coil l={tank_l} r={tank_r}

* M1's current as a sink, with the test current on top
Isink x 0 dc {bias_id1} ac 1

* the mirror's VB2 line is slow beside the bypass, so it feeds through 1 Mohm
Vb2 vb2_set 0 {bias_vb2}
Rb2 vb2_set vb2 1meg
Xcascode x vb2 ld vdd 0 lna_cascode

.control
op
let m2_gm = @n.xcascode.xm2.nsg13_lv_nmos[gm]
let m2_gmb = @n.xcascode.xm2.nsg13_lv_nmos[gmb]
let m2_gds = @n.xcascode.xm2.nsg13_lv_nmos[gds]
let m2_cgg = @n.xcascode.xm2.nsg13_lv_nmos[cgg]
let m2_cgs = @n.xcascode.xm2.nsg13_lv_nmos[cgs]
let m2_cgd = @n.xcascode.xm2.nsg13_lv_nmos[cgd]
let m2_cdg = @n.xcascode.xm2.nsg13_lv_nmos[cdg]
let m2_cdd = @n.xcascode.xm2.nsg13_lv_nmos[cdd]
let m2_cds = @n.xcascode.xm2.nsg13_lv_nmos[cds]
let m2_csg = @n.xcascode.xm2.nsg13_lv_nmos[csg]
let m2_csd = @n.xcascode.xm2.nsg13_lv_nmos[csd]
let m2_css = @n.xcascode.xm2.nsg13_lv_nmos[css]
let m2_cgsol = @n.xcascode.xm2.nsg13_lv_nmos[cgsol]
let m2_cgdol = @n.xcascode.xm2.nsg13_lv_nmos[cgdol]
let m2_cjs = @n.xcascode.xm2.nsg13_lv_nmos[cjs]
let m2_cjd = @n.xcascode.xm2.nsg13_lv_nmos[cjd]
let m2_rg = @n.xcascode.xm2.nsg13_lv_nmos[rg]
let m2_sid = @n.xcascode.xm2.nsg13_lv_nmos[sid]
let cb_c = @c.xcascode.xcb.c1[capacitance]
let cb_r = @r.xcascode.xcb.r1[resistance]
let rg_r = @n.xcascode.xrg.nr1[r_dc]
let ct_c = @c.xcascode.xct.c1[capacitance]
let ct_r = @r.xcascode.xct.r1[resistance]
let rt_r = 1 / (1 / @n.xcascode.xrt1.nr1[r_dc] + 1 / @n.xcascode.xrt2.nr1[r_dc] + 1 / @n.xcascode.xrt3.nr1[r_dc] + 1 / @n.xcascode.xrt4.nr1[r_dc] + 1 / @n.xcascode.xrt5.nr1[r_dc])
print m2_gm m2_gmb m2_gds m2_cgg m2_cgs m2_cgd m2_cdg m2_cdd m2_cds m2_csg m2_csd m2_css
print m2_cgsol m2_cgdol m2_cjs m2_cjd m2_rg m2_sid cb_c cb_r rg_r ct_c ct_r rt_r

* block check, LD voltage for 1 A drawn from x
ac lin 1 2.14e9 2.14e9
let cascode_z_re = real(v(ld))
let cascode_z_im = imag(v(ld))
print cascode_z_re cascode_z_im
.endc
.end
