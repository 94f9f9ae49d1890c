* no package around a test two-port: the fixture's board ground and pins are the
* two-port's own ground and its nodes in and out
Vboard board_gnd 0 0
Vpin_in in_pin in 0
Vpin_out out_pin out 0
