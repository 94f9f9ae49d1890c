* R_T over R_ref, from the strips of lna_cascode and lna_bias
.include ../spice/lna_cascode.spice
.include ../spice/lna_bias.spice
* supply off, so that no transistor conducts beside the strips
Vdd vdd 0 0

* R_T, between ld and vdd; x floats so M2 carries nothing
Vtank ld vdd dc 0.1
Xcascode x ld vdd 0 lna_cascode

* R_ref
Venb enb 0 0
Xbias enb iref vdd 0 lna_bias
Vref xbias.ksource 0 dc 0.1
Viref iref 0 dc 0

.control
op
let r_t = 0.1 / -i(vtank)
let r_ref = 0.1 / -i(vref)
let ratio_rt_rref = r_t / r_ref
print r_t r_ref ratio_rt_rref
.endc
.end
