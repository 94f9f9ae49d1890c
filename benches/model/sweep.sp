* tsuga-lna model: drain currents of M1 to M4 over a grid of terminal voltages about their bias
.include header.spice
.include blocks.spice
.include bias.spice

* M1, its gate fed through R_B
Vrfin rfin 0 0
Vg1 g1 0 {bias_vb1}
Vd1 d1 0 {bias_x}
Vs1 s1 0 {bias_ls}
Xinput rfin g1 s1 d1 0 lna_input

* M2, its gate fed through the stopper
Vdd vdd 0 {bias_vdd_die}
Vg2 g2 0 {bias_vb2}
Vd2 d2 0 {bias_ld}
Vs2 s2 0 {bias_x}
Xcascode s2 g2 d2 vdd 0 lna_cascode

* M3 and M4, the follower's source held on its own net
Vg3 g3 0 {bias_ld}
Vd3 d3 0 {bias_vdd_die}
Vs3 xbuffer.src 0 {bias_src}
Vg4 g4 0 {bias_vb3}
Vss4 vss4 0 0
Rout rfout 0 50
Xbuffer g3 g4 rfout d3 vss4 lna_buffer

.control
set wr_singlescale
set wr_vecnames
* Every vector is made before the first analysis, so that it lives in the constants
* plot and each sweep's own plot still sees it. compose needs the parentheses, or it
* reads -0.1 -0.075 as one difference.
compose drain_steps values (-0.1) (-0.075) (-0.05) (-0.025) 0 0.025 0.05 0.075 0.1
let step = 0
let drain = 0
let gate_low = 0
let gate_high = 0
let source_low = 0
let source_high = 0
let bias = 0
op
save v(g1) v(s1) v(d1) vd1#branch v(g2) v(s2) v(d2) vs2#branch v(g3) v(xbuffer.src) v(d3) vd3#branch v(g4) vss4#branch

* gate and source swept 60 mV either way, one file a drain step, each current from drain to source
let gate_low = @vg1[dc] - 0.06
let gate_high = @vg1[dc] + 0.0601
let source_low = @vs1[dc] - 0.06
let source_high = @vs1[dc] + 0.0601
let bias = @vd1[dc]
let step = 0
foreach file 1 2 3 4 5 6 7 8 9
  let drain = bias + drain_steps[step]
  alter @vd1[dc] = $&drain
  dc vg1 $&gate_low $&gate_high 10m vs1 $&source_low $&source_high 20m
  let id = -i(vd1)
  wrdata m1_sweep_{$file}.dat v(g1) v(d1) v(s1) id
  let step = step + 1
end
alter @vd1[dc] = $&bias

let gate_low = @vg2[dc] - 0.06
let gate_high = @vg2[dc] + 0.0601
let source_low = @vs2[dc] - 0.06
let source_high = @vs2[dc] + 0.0601
let bias = @vd2[dc]
let step = 0
foreach file 1 2 3 4 5 6 7 8 9
  let drain = bias + drain_steps[step]
  alter @vd2[dc] = $&drain
  dc vg2 $&gate_low $&gate_high 10m vs2 $&source_low $&source_high 20m
  let id = i(vs2)
  wrdata m2_sweep_{$file}.dat v(g2) v(d2) v(s2) id
  let step = step + 1
end
alter @vd2[dc] = $&bias

let gate_low = @vg3[dc] - 0.06
let gate_high = @vg3[dc] + 0.0601
let source_low = @vs3[dc] - 0.06
let source_high = @vs3[dc] + 0.0601
let bias = @vd3[dc]
let step = 0
foreach file 1 2 3 4 5 6 7 8 9
  let drain = bias + drain_steps[step]
  alter @vd3[dc] = $&drain
  dc vg3 $&gate_low $&gate_high 10m vs3 $&source_low $&source_high 20m
  let id = -i(vd3)
  wrdata m3_sweep_{$file}.dat v(g3) v(d3) v(xbuffer.src) id
  let step = step + 1
end
alter @vd3[dc] = $&bias

* M4's source is its bulk, so its drain takes the source sweep's place
let gate_low = @vg4[dc] - 0.06
let gate_high = @vg4[dc] + 0.0601
let source_low = @vs3[dc] - 0.1
let source_high = @vs3[dc] + 0.1001
dc vg4 $&gate_low $&gate_high 10m vs3 $&source_low $&source_high 12.5m
let id = i(vss4)
let source = 0 * id
wrdata m4_sweep_1.dat v(g4) v(xbuffer.src) source id
.endc
.end
