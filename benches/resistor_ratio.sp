* R_T over R_ref, from the strips of lna_cascode and lna_bias
.include ../spice/lna_cascode.spice
.include ../spice/lna_bias.spice
Vdd vdd 0 {vdd}

* R_T, between ld and vdd; x floats so M2 carries nothing
Vtank ld vdd dc 0.1
Xcascode x vdd ld vdd 0 lna_cascode

* R_ref, with the reference's own supply held at 0 V so that only its strips conduct
Vbias_supply bias_supply 0 0
Venb enb 0 0
Xbias enb iref pbias bias_supply 0 lna_bias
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
