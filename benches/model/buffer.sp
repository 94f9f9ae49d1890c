* tsuga-lna model: lna_buffer at its bias, into the board's pad and the 50 ohm load
.include header.spice
.include ports.spice
.include lna_buffer.spice
.include bias.spice
.include board.spice

Vdd vdd 0 {vdd}
Vld ld 0 dc {bias_ld} ac 1
Vb3 vb3 0 {bias_vb3}
Xbuffer ld vb3 out vdd 0 lna_buffer
Cpad_out out 0 {pad_out_c}
Xload out 0 rf_load

.control
op
let m3_gm = @n.xbuffer.xm3.nsg13_lv_nmos[gm]
let m3_gmb = @n.xbuffer.xm3.nsg13_lv_nmos[gmb]
let m3_gds = @n.xbuffer.xm3.nsg13_lv_nmos[gds]
let m3_cgg = @n.xbuffer.xm3.nsg13_lv_nmos[cgg]
let m3_cgs = @n.xbuffer.xm3.nsg13_lv_nmos[cgs]
let m3_cgd = @n.xbuffer.xm3.nsg13_lv_nmos[cgd]
let m3_cdg = @n.xbuffer.xm3.nsg13_lv_nmos[cdg]
let m3_cdd = @n.xbuffer.xm3.nsg13_lv_nmos[cdd]
let m3_cds = @n.xbuffer.xm3.nsg13_lv_nmos[cds]
let m3_csg = @n.xbuffer.xm3.nsg13_lv_nmos[csg]
let m3_csd = @n.xbuffer.xm3.nsg13_lv_nmos[csd]
let m3_css = @n.xbuffer.xm3.nsg13_lv_nmos[css]
let m3_cgsol = @n.xbuffer.xm3.nsg13_lv_nmos[cgsol]
let m3_cgdol = @n.xbuffer.xm3.nsg13_lv_nmos[cgdol]
let m3_cjs = @n.xbuffer.xm3.nsg13_lv_nmos[cjs]
let m3_cjd = @n.xbuffer.xm3.nsg13_lv_nmos[cjd]
let m3_rg = @n.xbuffer.xm3.nsg13_lv_nmos[rg]
let m3_sid = @n.xbuffer.xm3.nsg13_lv_nmos[sid]
let m4_gm = @n.xbuffer.xm4.nsg13_lv_nmos[gm]
let m4_gmb = @n.xbuffer.xm4.nsg13_lv_nmos[gmb]
let m4_gds = @n.xbuffer.xm4.nsg13_lv_nmos[gds]
let m4_cgg = @n.xbuffer.xm4.nsg13_lv_nmos[cgg]
let m4_cgs = @n.xbuffer.xm4.nsg13_lv_nmos[cgs]
let m4_cgd = @n.xbuffer.xm4.nsg13_lv_nmos[cgd]
let m4_cdg = @n.xbuffer.xm4.nsg13_lv_nmos[cdg]
let m4_cdd = @n.xbuffer.xm4.nsg13_lv_nmos[cdd]
let m4_cds = @n.xbuffer.xm4.nsg13_lv_nmos[cds]
let m4_csg = @n.xbuffer.xm4.nsg13_lv_nmos[csg]
let m4_csd = @n.xbuffer.xm4.nsg13_lv_nmos[csd]
let m4_css = @n.xbuffer.xm4.nsg13_lv_nmos[css]
let m4_cgsol = @n.xbuffer.xm4.nsg13_lv_nmos[cgsol]
let m4_cgdol = @n.xbuffer.xm4.nsg13_lv_nmos[cgdol]
let m4_cjs = @n.xbuffer.xm4.nsg13_lv_nmos[cjs]
let m4_cjd = @n.xbuffer.xm4.nsg13_lv_nmos[cjd]
let m4_rg = @n.xbuffer.xm4.nsg13_lv_nmos[rg]
let m4_sid = @n.xbuffer.xm4.nsg13_lv_nmos[sid]
let cout_c = @c.xbuffer.xc1.c1[capacitance] + @c.xbuffer.xc2.c1[capacitance]
let cout_r = 1 / (1 / @r.xbuffer.xc1.r1[resistance] + 1 / @r.xbuffer.xc2.r1[resistance])
print m3_gm m3_gmb m3_gds m3_cgg m3_cgs m3_cgd m3_cdg m3_cdd m3_cds m3_csg m3_csd m3_css
print m3_cgsol m3_cgdol m3_cjs m3_cjd m3_rg m3_sid cout_c cout_r
print m4_gm m4_gmb m4_gds m4_cgg m4_cgs m4_cgd m4_cdg m4_cdd m4_cds m4_csg m4_csd m4_css
print m4_cgsol m4_cgdol m4_cjs m4_cjd m4_rg m4_sid

* block check, output for 1 V at LD
ac lin 1 2.14e9 2.14e9
let buffer_gain_re = real(v(out))
let buffer_gain_im = imag(v(out))
let buffer_gate_re = real(-i(vld))
let buffer_gate_im = imag(-i(vld))
print buffer_gain_re buffer_gain_im buffer_gate_re buffer_gate_im

.endc
.end
