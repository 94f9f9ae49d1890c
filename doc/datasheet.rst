tsuga-lna datasheet
===================

tsuga-lna is a low-noise amplifier for the WCDMA receive band (2.11 to 2.17 GHz) in IHP SG13G2, built from sg13_lv MOS for a 1.2 V supply. It is an inductively degenerated cascode (M1 under M2) with a parallel LC tank at LD and a source-follower output (M3 over the sink M4). Its bias comes from a constant-gm reference, so M1's gm, and with it the gain and the input match, follows one rppd resistor rather than the process. A gated mirror powers the IP down when EN is low and wakes it within 300 ns.

The three coils are off the die. The core ``lna_core`` holds every other part (transistors, cap_cmim and rppd only), among them a 20.5 pF supply decap whose plates return on a pin of their own, and is drawn, extracted and simulated again in its package, with a pad ring of the kit's ESD diodes. Every figure below comes from ngspice with the kit's models, on the extracted core (capacitance only) in its board model unless marked schematic or model. No silicon has been measured.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Kind
     - Use
   * - rfin
     - RF input
     - M1's gate through the on-chip DC block Cin (1.95 pF at tt, from the model bench's block run in run AZ). The board's Lg (12 nH, with the pin's bondwire) runs from the 50 ohm input to this pad. The pad (100 fF) lies over a Metal1 shield tied to ls, so its capacitance sits inside the input loop, and it carries the kit's diodevdd_2kv and diodevss_2kv.
   * - ls
     - RF
     - M1's source. Ls (0.7 nH in all, two downbonds of 0.6 nH together and 0.1 nH of board) runs from here to ground, and sets Re(Zin) = wT Ls near 50 ohm. The shield under rfin's pad puts about 240 fF from ls to the substrate, 310 ohm beside Ls at 2.14 GHz.
   * - ld
     - RF
     - The tank node (M2's drain, M3's gate, C_T and R_T). The board's Ld (4.0 nH, with the pin's bondwire) runs from here to the board's VDD pin and carries M1's DC current (3.06 to 4.57 mA over the corners in run AZ, extracted).
   * - rfout
     - RF output
     - The follower through Cout (10.8 pF at tt, same block run), for a 50 ohm next stage with up to 0.2 pF beside it, through a 1 nH bondwire. The pad carries 100 fF and the two ESD diodes. No DC path.
   * - en
     - input
     - Enable, 1.2 V CMOS, high to run. Buffered by two inverters on the die, with an off NMOS's drain on the net for the antenna rules. The pad carries 100 fF and the two ESD diodes behind a 1 nH bondwire. The benches drive it through 1 kohm with 100 ps edges.
   * - vdd
     - supply
     - 1.08 to 1.32 V, through one bondwire (1 nH nominal, 0.1 ohm) from a board pin decoupled by 100 nF. The die's own 20.5 pF decap (lna_decap) keeps the tank's return off the bondwire.
   * - vss
     - ground
     - Substrate and the ground of every block, through three downbonds (0.5 nH nominal and 0.05 ohm together).
   * - vss_out
     - ground
     - Return of the decap's plates, through three downbonds of its own (0.5 nH nominal and 0.05 ohm together, as vss). The follower's load current comes back through it and the decap to M3's drain rather than across vss. Bond it to the same ground as vss, on wires of its own.

The board model (``fixture/lna_board.spice``) is the reference application, with the package and the pad ring in it. Its coils are a lumped L with the series loss that gives Q 10 (Lg, Ls) and Q 8 (Ld) at 2.14 GHz, and the bondwires on rfin, ld and ls are part of them. A board or package whose parts differ must retune Lg for the input match and Ld for the band, and the figures below then no longer hold as they stand.

The package is set by two parameters of the board model, lvss for each ground return (vss and vss_out, 0.5 nH nominal) and lvdd for the vdd bond (1 nH nominal). Over each ground return from 0.25 to 1 nH and the vdd bond from 0.5 to 2 nH, the project's own rows ask for K above 1 and \|Delta\| below 1 from 0.1 to 10 GHz, S21 at least 11 dB and S11 at most -8 dB over the band, and at the nominal package S12 at most -30 dB over the band. A package outside that range moves the decap's series resonance (near 0.8 GHz at the nominal package) and the ground returns, and must be checked for K. Run AV gives the worst of each over the four corners:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Over the package range
     - Limit
     - Worst
     - Where
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - 2.00
     - slow_cold, lvss 1 nH, lvdd 2 nH
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - 0.927
     - fast
   * - S21, 2.11 to 2.17 GHz
     - at least 11 dB
     - 11.77 dB
     - slow_cold, lvss 1 nH, lvdd 2 nH
   * - S11, 2.11 to 2.17 GHz
     - at most -8 dB
     - -14.9 dB
     - fast, lvss 1 nH, lvdd 0.5 nH
   * - S12, 2.11 to 2.17 GHz, nominal package
     - at most -30 dB
     - -43.5 dB
     - slow
   * - S12, 2.11 to 2.17 GHz, lvss 1 nH
     -
     - -32.9 dB
     - slow, lvdd 2 nH

In the benches the die's vss is the simulator's node 0 and the board's ground a net of its own (board_gnd); the sources, the source port and the load return to it, and every RF figure is read at the pins against it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - Supply VDD
     - 1.08 to 1.32 V
     - 1.2 V (tt), 1.08 V (slow, slow_cold), 1.32 V (fast)
   * - Junction temperature
     - -40 to 85 C
     - 27 C (tt), 85 C (slow), -40 C (slow_cold, fast)
   * - Process
     - tt, ss, ff MOS with typical, worst and best passives
     - tt, ss with wcs passives, ff with bcs passives
   * - Input level
     - up to -25 dBm for under 1 dB of gain loss
     - -25 dBm
   * - Source and load
     - 50 ohm, load with up to 0.2 pF beside it
     - 50 ohm and 0.2 pF
   * - Package
     - each ground return 0.25 to 1 nH, vdd bond 0.5 to 2 nH
     - 0.5 nH and 1 nH, the range for the package-range rows

Beyond the four corners, the crossings of process, passives, supply and temperature were each run once outside sign-off (run I of the design review), and no row was missed there.

Results
-------

The sign-off rows are from ``signoff run signoff/tsuga_lna.toml`` in the CI run of commit 61cc4b4 (run AZ of the design review, 2026-12-25), which ends SIGNOFF PASS, on the extracted core in its package and pad ring. The package-range rows take the worst over each ground return from 0.25 to 1 nH and the vdd bond from 0.5 to 2 nH as well. The enable-cycling, compression-point, two-tone and S22 lines come from runs outside CI and name them. "tt" is typical process at 1.2 V and 27 C, and "worst" is the worst of tt, slow, slow_cold and fast.

.. list-table::
   :header-rows: 1
   :widths: 34 17 11 11 13 14

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - From
   * - S21, 2.11 to 2.17 GHz
     - at least 11 dB
     - 13.37 dB
     - 12.34 dB
     - slow_cold
     - extracted
   * - S11, 2.11 to 2.17 GHz
     - at most -8 dB (stretch -10 dB)
     - -21.8 dB
     - -20.7 dB
     - fast
     - extracted
   * - NF, 2.11 to 2.17 GHz
     - at most 4.5 dB
     - 2.26 dB
     - 2.68 dB
     - slow
     - extracted
   * - S21 at 2.14 GHz, ten mismatch samples at each corner at -40 C and 85 C
     - at least 11 dB, spread at most 3 dB
     -
     - 12.28 to 14.08 dB, spread 1.80 dB
     - slow at -40 C, fast at -40 C
     - extracted
   * - Wake-up to within 1 dB, -40 dBm tone
     - at most 300 ns
     - 103.3 ns
     - 138.7 ns
     - slow_cold
     - extracted
   * - Longest wake-up of ten enable cycles
     - at most 300 ns (own row)
     -
     - 138.7 ns
     - slow_cold (81.2 ns at fast)
     - extracted (run AR)
   * - Gain loss at -25 dBm
     - at most 1 dB
     - 0.19 dB
     - 0.32 dB
     - slow_cold
     - extracted
   * - Input 1 dB compression point
     -
     - -18.9 dBm
     -
     -
     - extracted (run AX)
   * - Power, EN high, no signal
     - at most 14 mW
     - 11.62 mW
     -
     - tt only
     - extracted
   * - Supply current over the last 100 ns of each EN-low window of ten cycles
     - at most 10 uA (own row)
     -
     - 4.17 uA
     - fast (3.10 uA at slow_cold)
     - extracted (run AR)
   * - Transient gain, -40 dBm tone
     - at least 11 dB
     - 13.47 dB
     - 12.47 dB
     - slow_cold
     - extracted
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - 3.64
     - 3.51
     - slow_cold
     - extracted
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - 0.908
     - 0.927
     - fast
     - extracted
   * - Rollett K over the package range
     - above 1 (own row)
     - 2.04
     - 2.00
     - slow_cold
     - extracted
   * - abs(Delta) over the package range
     - below 1 (own row)
     - 0.908
     - 0.927
     - fast
     - extracted
   * - S21 over the band and the package range
     - at least 11 dB (own row)
     - 13.11 dB
     - 11.77 dB
     - slow_cold
     - extracted
   * - S11 over the band and the package range
     - at most -8 dB (own row)
     - -15.1 dB
     - -14.9 dB
     - fast
     - extracted
   * - S12 over the band, nominal package
     - at most -30 dB (own row)
     - -44.0 dB
     - -43.5 dB
     - slow
     - extracted
   * - Supply current after a 10 ms supply ramp
     - at least 1 mA
     - 9.68 mA
     - 6.83 mA
     - slow_cold
     - extracted
   * - Ramp current over enable-step current
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - every corner
     - extracted
   * - Supply current after release from a forced dead state
     - at least 1 mA (own row)
     - 9.68 mA
     - 6.83 mA
     - slow_cold
     - extracted
   * - Supply current with the reference's gate lines held off
     - at most 3 mA (own row)
     - 0.86 mA
     - 1.42 mA
     - fast
     - extracted
   * - S22 at 2.14 GHz, 50 ohm load
     -
     - -9.20 dB
     - -8.24 dB
     - fast
     - extracted (run AW)
   * - Model against transistors, S21 at 2.14 GHz
     - within 0.5 dB
     - 0.008 dB
     - 0.019 dB
     - slow
     - model
   * - IIP3
     - at least -10 dBm at slow (stretch)
     - -8.30 dBm
     - -8.55 dBm at slow, met
     - slow
     - model
   * - IIP3, two tones at 2.13 and 2.14 GHz, -35 dBm a tone
     -
     -
     - -8.77 dBm at slow (-10.65 dBm at slow_cold)
     - slow
     - extracted (run AQ)

The IP has no output-match row, and S22 at 50 ohm is only -8.2 to -11.1 dB over the corners (run AW). A next stage that needs better than that must add its own match. Before the return pin S12 was about -25 dB at every corner (finding R5-1 of the design review), because the output's return crossed the die's vss, on which rfin's pad ring and M1 stand. With the decap's plates on vss_out and rfin's pad over its shield, S12 over the band is -43.5 to -44.3 dB at the nominal package and at most -32.9 dB with each ground return at 1 nH (run AV). In the band, S21 falls by 0.22 to 0.49 dB from 2.11 to 2.17 GHz over the corners, because the gain peaks below the band.

Curves
------

The curves are drawn by ``doc/curves.py`` from the runs named under each.

.. image:: sparams_curves.png
   :width: 100%

S21, S11 and NF of the board two-port at the four corners, from ``make touchstone`` on the extracted core in its package (run AW, tree of commit 12d7e14). The two-port leaves out the next stage's 0.2 pF, so S21 here is about 0.05 dB above the sign-off bench's. The grey bar is the band and the dashed lines are the limits.

.. image:: wake_curve.png
   :width: 100%

The output at slow_cold after EN rises at 50 ns, from the wake bench on the tree of commit c103137 (run AS, 25 ps step), which reads 138.7 ns to within 1 dB of the settled level, as the CI run AZ does. The output reaches half its settled swing 103 ns after the edge, once the reference and the mirror have charged the bias lines, and its last approach follows VB3, M4's filtered gate, which settles to 1 % 136 ns after the edge.

.. image:: gain_curve.png
   :width: 100%

Gain against input power at tt, from ``make gain_sweep`` on the extracted core in its package (run AX). The input 1 dB compression point is -18.9 dBm (output -6.5 dBm), and the gain loss at the -25 dBm row is 0.19 dB.

.. image:: layout.png
   :width: 100%

The drawn core, rendered by ``layout/plot.py`` from the layout of commit d1c7acf, with the vss_out pin at the foot of the decap's return strap.

Model
-----

``tsuga_lna/model.py`` is a nodal model of the RF path on its board, for a quick look at a corner and for what the transistors are too slow to give (the intercept). Each device is a small-signal two-port with its drain noise and induced gate noise, each passive is its kit value, and the wiring is the extraction's own capacitance on the RF nets. The model bench takes every parameter from runs at the same corner: the operating point of each RF block at the bias of the core, each block's AC response, a DC grid of each of M1 to M4's drain current about its bias, the pad ring's admittance among the die's nets, the reference and the mirror as an admittance across the die's supply, and the decap as a series R and C. The board, the package and the pad ring's passives are read from the fixture itself. It then compares the model's S21 at 2.14 GHz with one run of the whole extracted circuit. ``make model CORNER=slow`` prints the model's gain, S11 and NF across the band and its IIP3.

.. list-table::
   :header-rows: 1
   :widths: 14 13 11 12 12 12 13 13

   * - Corner
     - Gain at 2.14 GHz
     - NF
     - IIP3
     - S21 error
     - NF error
     - S11 error (reflection)
     - IM3 shares, M1, M2, M3, M4
   * - tt
     - 13.58 dB
     - 2.24 dB
     - -8.30 dBm
     - 0.008 dB
     - 0.010 dB
     - 0.009
     - 0.080, 0.044, 0.874, 0.002
   * - slow
     - 12.82 dB
     - 2.66 dB
     - -8.55 dBm
     - 0.019 dB
     - 0.010 dB
     - 0.009
     - 0.154, 0.052, 0.794, 0.000
   * - slow_cold
     - 12.62 dB
     - 1.93 dB
     - -10.19 dBm
     - 0.018 dB
     - 0.010 dB
     - 0.009
     - 0.041, 0.013, 0.944, 0.002
   * - fast
     - 13.92 dB
     - 1.80 dB
     - -8.26 dBm
     - 0.001 dB
     - 0.009 dB
     - 0.009
     - 0.071, 0.047, 0.878, 0.004

These are from the model bench of run AZ. The errors are against the whole extracted circuit at 2.14 GHz. For the intercept each of M1 to M4 is a power series in its gate, drain and source voltages, fitted to its DC grid, and the rest of the circuit, package included, is linear. Each device's second-order current is sent through the whole network at twice the tone and at the tone spacing and mixes with the tones again in every device (the nonlinear-current method), so the feedback of the source coil and of the supply on each device's distortion is kept. A device's IM3 share is its own third-order current's part of the output product, projected on the whole, so the shares add up to 1. The follower M3 makes most of the product, so gain ahead of it costs intercept almost dB for dB. The model also prints its IIP3 with each ground return at 0.25 and 1 nH (-8.28 and -9.75 dBm at slow, run AP). Against a transistor two-tone on the extracted core (run AQ, -35 dBm a tone) the model's IIP3 lies 0.22 dB high at slow, 0.46 dB at slow_cold and 0.33 dB at fast, and 0.35, 0.80 and 0.55 dB high at -30 dBm a tone, where the IM3 slopes of 3.03 to 3.09 show higher orders setting in.

A Touchstone file of the board two-port (S-parameters and the four noise parameters, 0.1 to 10 GHz, transistors on the extracted core) is written by ``make touchstone CORNER=tt`` into ``build/touchstone/``. It is built, never committed.

Area
----

The drawn core is 304.3 um by 271.6 um, 82636 um2 (signoff's area figure in run AZ), the outline it had before the return pin. The layout note ("Layout of lna_core") gives the floorplan and the pin positions.

What was not run
----------------

- IIP3 is the model's. A transistor two-tone on the extracted core was run at slow, slow_cold and fast once, outside CI (run AQ), and the model lies 0.22 to 0.46 dB above it at -35 dBm a tone; tt's intercept is the model's alone.
- Noise figures come from .noise, the small-signal noise at the operating point. The IP has no clocked part, so no periodic noise applies.
- The extraction is capacitance only. Wire resistance, the coils' own capacitance and any coupling between the coils or the bondwires other than the ones listed under Pins are not modelled. The pads and rfin's shield are estimates (100 fF, and 240 fF from the shield to the substrate) beside the kit's ESD diode models, and no ESD event was simulated: the diodes are in every bench only as the loads and leakage they put on the pins.
- The package is a lumped model of bondwires and downbonds (values under Pins), not a measured or field-solved package. Its range (each ground return 0.25 to 1 nH, the vdd bond 0.5 to 2 nH) is covered by the package-range rows, each return modelled as three coupled downbonds.
- The IP has no clocked or synthesised logic (the enable buffer is two transistor-level inverters), so there is no OpenROAD flow, timing or logic bench.
- Mismatch was run at tt and -40 C with 50 samples (sigma, run AN) and at every corner with ten samples (spread). sigma(S21) at -40 C misses the 0.15 dB design target that the spread budget assumed (see ``signoff/pending``); the spread itself is well inside its 3 dB.
- The enable-cycling, gain-against-power, two-tone, ideal-return and Touchstone runs are outside CI, made once on the commits named with them.
- The kit's KLayout LVS was run once outside CI (run AT): it keeps the core's end dummies as devices, so it matches only with them added to its netlist (``signoff/pending``). signoff's LVS, which CI runs, passes.
