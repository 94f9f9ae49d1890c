* lna_buffer testbench

* corner, tt as written
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/lna_buffer.spice
.include ../../fixture/coil.spice
.param vsupply=1.2
.temp 27
.csparam tkelvin=300.15
.options num_threads=1

Vdd vdd 0 {vsupply}

* mirror stand-in
Iref vdd rep 200u
XR1 rep rep 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XR2 rep rep 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XR3 rep rep 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XR4 rep rep 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XRF rep vb3 0 rppd w=2u l=20u b=0
XCF vb3 0 cap_cmim w=35u l=35u

* tank stand-in
Xld vdd ldt coil l=4n q=8
CT ldt vdd 0.95p
RT ldt vdd 92
Iin 0 ldt dc 0 ac 1
Vprobe ldt ld 0

Xbuf ld vb3 rfout vdd 0 lna_buffer

* pad and next stage
Cpad rfout 0 100f
Cnext rfout 0 0.2p
Rload rfout 0 50 noisy=0

* test currents
Iout 0 rfout dc 0 ac 0
Isrc 0 xbuf.src dc 0 ac 0

.control
* corner from the command line
* The .lib lines can't be swapped once the deck is read, so the circuit is written
* again into corner_tb.sp with the lines given and loaded from there.
shell sh -c "sed -e '/^.control/Q' ../../benches/blocks/buffer_tb.sp \> corner_tb.sp"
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
  let kelvin = $temperature + 273.15
  shell sed -i "s/^.csparam tkelvin *= *.*/.csparam tkelvin=$&kelvin/" corner_tb.sp
  shell sed -i "s/^.temp .*/.temp $temperature/" corner_tb.sp
end
echo .end >> corner_tb.sp
source corner_tb.sp

* saved vectors
save v(ld) v(ldt) v(rfout) v(xbuf.src) v(vb3) i(vprobe) i(vdd)
save @n.xbuf.xm3.nsg13_lv_nmos[ids] @n.xbuf.xm3.nsg13_lv_nmos[gm] @n.xbuf.xm3.nsg13_lv_nmos[gmb] @n.xbuf.xm3.nsg13_lv_nmos[vdss]
save @n.xbuf.xm4.nsg13_lv_nmos[ids] @n.xbuf.xm4.nsg13_lv_nmos[gm] @n.xbuf.xm4.nsg13_lv_nmos[vdss]

* operating point
op
let idd = -i(vdd)
let id3 = @n.xbuf.xm3.nsg13_lv_nmos[ids]
let gm3 = @n.xbuf.xm3.nsg13_lv_nmos[gm]
let gmb3 = @n.xbuf.xm3.nsg13_lv_nmos[gmb]
let id4 = @n.xbuf.xm4.nsg13_lv_nmos[ids]
let gm4 = @n.xbuf.xm4.nsg13_lv_nmos[gm]
let vds3 = v(ld) - v(xbuf.src)
let vdsat3 = @n.xbuf.xm3.nsg13_lv_nmos[vdss]
let vds4 = v(xbuf.src)
let vdsat4 = @n.xbuf.xm4.nsg13_lv_nmos[vdss]
let vb3 = v(vb3)
print idd id3 gm3 gmb3 id4 gm4 vb3
print vds3 vdsat3 vds4 vdsat4
set op_plot = $curplot

* gain, input admittance, tank loop
ac dec 100 100meg 10g
let omega = 2*pi*frequency
let abuf = mag(v(rfout)/v(ld))
let asrc = mag(v(xbuf.src)/v(ld))
let ybuf = i(vprobe)/v(ld)
let re_ybuf = real(ybuf)
let cin = imag(ybuf)/omega
let re_ytot = real(1/v(ldt))
meas ac a_buf find abuf at=2.14e9
meas ac a_src find asrc at=2.14e9
meas ac c_in find cin at=2.14e9
meas ac g_in find re_ybuf at=2.14e9
meas ac re_ybuf_min min re_ybuf
meas ac re_ytot_min min re_ytot
set gain_plot = $curplot

* swing margins on ld
let vds4_trough = {$op_plot}.vds4 - a_src*0.2
let vds3_crest = {$op_plot}.vds3 - a_src*0.2
let margin4 = vds4_trough - {$op_plot}.vdsat4
print vds4_trough margin4 vds3_crest

* output impedance, pad included
alter @iin[acmag]=0
alter @iout[acmag]=1
ac dec 100 100meg 10g
let omega = 2*pi*frequency
let zout = 1/(1/v(rfout) - 1/50 - j(omega*0.2e-12))
let re_zout = real(zout)
let im_zout = imag(zout)
meas ac re_zout_2p14 find re_zout at=2.14e9
meas ac im_zout_2p14 find im_zout at=2.14e9
meas ac re_zout_min min re_zout

* follower node to rfout
alter @iout[acmag]=0
alter @isrc[acmag]=1
ac lin 1 2.14e9 2.14e9
let zt = mag(v(rfout))
set zt_plot = $curplot

* noise referred to ld
alter @isrc[acmag]=0
alter @iin[acmag]=1
save onoise_spectrum onoise_rt onoise_n.xrf.nr1
save onoise_n.xbuf.xm3.nsg13_lv_nmos onoise_n.xbuf.xm4.nsg13_lv_nmos
save onoise_n.xr1.nsg13_lv_nmos onoise_n.xr2.nsg13_lv_nmos onoise_n.xr3.nsg13_lv_nmos onoise_n.xr4.nsg13_lv_nmos
noise v(rfout) iin lin 1 2.14e9 2.14e9 1
let vn_out = onoise_spectrum
let vn_m3 = onoise_n.xbuf.xm3.nsg13_lv_nmos/{$gain_plot}.a_buf
let vn_m4 = onoise_n.xbuf.xm4.nsg13_lv_nmos/{$gain_plot}.a_buf
let vn_vb3 = sqrt(onoise_n.xr1.nsg13_lv_nmos^2 + onoise_n.xr2.nsg13_lv_nmos^2 + onoise_n.xr3.nsg13_lv_nmos^2 + onoise_n.xr4.nsg13_lv_nmos^2 + onoise_n.xrf.nr1^2)/{$gain_plot}.a_buf
let vn_rt = onoise_rt/{$gain_plot}.a_buf
print vn_out vn_m3 vn_m4 vn_vb3 vn_rt

* M4 drain noise check
let in4 = onoise_n.xbuf.xm4.nsg13_lv_nmos/{$zt_plot}.zt
let gamma4 = in4^2/(4*1.380649e-23*tkelvin*{$op_plot}.gm4)
print in4 gamma4
.endc
.end
