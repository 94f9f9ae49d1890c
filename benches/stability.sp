* tsuga-lna stability: Rollett K and |Delta| from 0.1 to 10 GHz
.include ../fixture/coil.spice

* supply and enable
Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

* ports, board and load
Vport1 in_pin board_gnd dc 0 ac 1 portnum 1 z0 50
Vport2 out_pin board_gnd dc 0 ac 0 portnum 2 z0 50
Cnext out_pin board_gnd 0.2p
.include ../fixture/lna_board.spice

.control
* operating point
op
.include op_report.ctl

* Rollett K and Delta
sp lin 500 0.1e9 10e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
print k_min delta_max
rusage time
.endc
.end
