* tsuga-lna model: lna_input at its bias, source and drain held
.include header.spice
.include lna_input.spice
.include bias.spice

Vb1 vb1 0 {bias_vb1}
Vls ls 0 {bias_ls}
Vx x 0 {bias_x}
Vrfin rfin 0 dc 0 ac 1
Xinput rfin vb1 ls x 0 lna_input

.control
op
let m1_id = -i(vx)
let m1_gm = @n.xinput.xm1.nsg13_lv_nmos[gm]
let m1_gmb = @n.xinput.xm1.nsg13_lv_nmos[gmb]
let m1_gds = @n.xinput.xm1.nsg13_lv_nmos[gds]
let m1_cgg = @n.xinput.xm1.nsg13_lv_nmos[cgg]
let m1_cgs = @n.xinput.xm1.nsg13_lv_nmos[cgs]
let m1_cgd = @n.xinput.xm1.nsg13_lv_nmos[cgd]
let m1_cdg = @n.xinput.xm1.nsg13_lv_nmos[cdg]
let m1_cdd = @n.xinput.xm1.nsg13_lv_nmos[cdd]
let m1_cds = @n.xinput.xm1.nsg13_lv_nmos[cds]
let m1_csg = @n.xinput.xm1.nsg13_lv_nmos[csg]
let m1_csd = @n.xinput.xm1.nsg13_lv_nmos[csd]
let m1_css = @n.xinput.xm1.nsg13_lv_nmos[css]
let m1_cgsol = @n.xinput.xm1.nsg13_lv_nmos[cgsol]
let m1_cgdol = @n.xinput.xm1.nsg13_lv_nmos[cgdol]
let m1_cjs = @n.xinput.xm1.nsg13_lv_nmos[cjs]
let m1_cjd = @n.xinput.xm1.nsg13_lv_nmos[cjd]
let m1_rg = @n.xinput.xm1.nsg13_lv_nmos[rg]
let m1_sid = @n.xinput.xm1.nsg13_lv_nmos[sid]
let cin_c = @c.xinput.xcin.c1[capacitance]
let cin_r = @r.xinput.xcin.r1[resistance]
let rb_r = @n.xinput.xrb.nr1[r_dc]
print m1_id m1_gm m1_gmb m1_gds m1_cgg m1_cgs m1_cgd m1_cdg m1_cdd m1_cds m1_csg m1_csd m1_css
print m1_cgsol m1_cgdol m1_cjs m1_cjd m1_rg m1_sid cin_c cin_r rb_r

* block check, drain current for 1 V at rfin with source and drain held
ac lin 1 2.14e9 2.14e9
let input_gm_re = real(-i(vx))
let input_gm_im = imag(-i(vx))
print input_gm_re input_gm_im

.endc
.end
