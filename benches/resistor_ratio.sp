* R_T over R_ref, from the strips of lna_cascode and lna_bias
.include ../spice/lna_cascode.spice
.include ../spice/lna_bias.spice
* tank supply
Vdd vdd 0 {vdd}

* R_T with x floating
Vtank ld vdd dc 0.1
Xcascode x vdd ld vdd 0 lna_cascode

* R_ref strips
* The reference's own supply is held at 0 V, so that only its strips conduct.
Vbias_supply bias_supply 0 0
Venb enb 0 0
Xbias enb iref pbias bias_supply 0 lna_bias
Vref xbias.ksource 0 dc 0.1
Viref iref 0 dc 0

.control
* resistances and their ratio
op
let r_t = 0.1 / -i(vtank)
let r_ref = 0.1 / -i(vref)
let ratio_rt_rref = r_t / r_ref
print r_t r_ref ratio_rt_rref
.endc
.end
