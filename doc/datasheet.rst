tsuga-lna datasheet
===================

tsuga-lna is a low-noise amplifier for the WCDMA receive band (2.11 to 2.17 GHz) in IHP SG13G2, built from sg13_lv MOS for a 1.2 V supply. It is an inductively degenerated cascode (M1 under M2) with a parallel LC tank at LD and a source-follower output (M3 over the sink M4). Its bias comes from a constant-gm reference, so M1's gm, and with it the gain and the input match, follows one rppd resistor rather than the process. A gated mirror powers the IP down when EN is low and wakes it within 300 ns.

The three coils are off the die. The core ``lna_core`` holds every other part (transistors, cap_cmim and rppd only), among them a 20.5 pF supply decap, and is drawn, extracted and simulated again in its package, with a pad ring of the kit's ESD diodes. Every figure below comes from ngspice with the kit's models, on the extracted core (capacitance only) in its board model unless marked schematic or model. No silicon has been measured.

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
     - M1's gate through the on-chip DC block Cin (1.95 pF at tt, from the model bench's block run in run R). The board's Lg (13 nH, with the pin's bondwire) runs from the 50 ohm input to this pad, which carries 100 fF and the kit's diodevdd_2kv and diodevss_2kv.
   * - ls
     - RF
     - M1's source. Ls (0.7 nH in all, two downbonds of 0.6 nH together and 0.1 nH of board) runs from here to ground, and sets Re(Zin) = wT Ls near 50 ohm.
   * - ld
     - RF
     - The tank node (M2's drain, M3's gate, C_T and R_T). The board's Ld (4.0 nH, with the pin's bondwire) runs from here to the board's VDD pin and carries M1's DC current (3.1 to 4.6 mA over the corners in run R, extracted).
   * - rfout
     - RF output
     - The follower through Cout (10.8 pF at tt, same block run), for a 50 ohm next stage with up to 0.2 pF beside it, through a 1 nH bondwire. The pad carries 100 fF and the two ESD diodes. No DC path.
   * - en
     - input
     - Enable, 1.2 V CMOS, high to run. Buffered by two inverters on the die, with an off NMOS's drain on the net for the antenna rules. The pad carries 100 fF and the two ESD diodes behind a 1 nH bondwire. The benches drive it through 1 kohm with 100 ps edges.
   * - vdd
     - supply
     - 1.08 to 1.32 V, through one 1 nH, 0.1 ohm bondwire from a board pin decoupled by 100 nF. The die's own 20.5 pF decap (lna_decap) keeps the tank's return off the bondwire.
   * - vss
     - ground
     - Substrate and RF ground, through three downbonds (0.5 nH and 0.05 ohm together).

The board model (``fixture/lna_board.spice``) is the reference application, with the package and the pad ring in it. Its coils are a lumped L with the series loss that gives Q 10 (Lg, Ls) and Q 8 (Ld) at 2.14 GHz, and the bondwires on rfin, ld and ls are part of them. A board or package whose parts differ must retune Lg for the input match and Ld for the band, and the figures below then no longer hold as they stand. A package with more inductance on vdd and vss moves the decap's series resonance (near 0.8 GHz here) and must be checked for K.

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

Beyond the four corners, the crossings of process, passives, supply and temperature were each run once outside sign-off (run I of the design review), and no row was missed there.

Results
-------

The sign-off rows are from ``signoff run signoff/tsuga_lna.toml`` in the CI run of commit 20899ea (run R of the design review, 2026-12-25), which ends SIGNOFF PASS. The enable-cycling, compression-point and S22 lines come from runs outside CI and name them. "tt" is typical process at 1.2 V and 27 C, and "worst" is the worst of tt, slow, slow_cold and fast.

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
     - 13.10 dB
     - 12.43 dB
     - slow_cold
     - extracted
   * - S11, 2.11 to 2.17 GHz
     - at most -8 dB (stretch -10 dB)
     - -24.3 dB
     - -21.1 dB
     - slow_cold
     - extracted
   * - NF, 2.11 to 2.17 GHz
     - at most 4.5 dB
     - 2.30 dB
     - 2.69 dB
     - slow
     - extracted
   * - S21 at 2.14 GHz, ten mismatch samples at each corner at -40 C and 85 C
     - at least 11 dB, spread at most 3 dB
     -
     - 12.18 to 13.59 dB, spread 1.40 dB
     - slow at -40 C, fast at -40 C
     - extracted
   * - Wake-up to within 1 dB, -40 dBm tone
     - at most 300 ns
     - 102.5 ns
     - 137.5 ns
     - slow_cold
     - extracted
   * - Longest wake-up of ten enable cycles
     - at most 300 ns (own row)
     -
     - 139.0 ns
     - slow_cold
     - extracted (run T)
   * - Gain loss at -25 dBm
     - at most 1 dB
     - 0.19 dB
     - 0.33 dB
     - slow_cold
     - extracted
   * - Input 1 dB compression point
     -
     - -18.5 dBm
     -
     -
     - extracted (run V)
   * - Power, EN high, no signal
     - at most 14 mW
     - 11.61 mW
     -
     - tt only
     - extracted
   * - Supply current 300 to 400 ns after EN falls
     - at most 10 uA (own row)
     -
     - 0.92 uA
     - slow_cold
     - extracted (run T)
   * - Transient gain, -40 dBm tone
     - at least 11 dB
     - 13.15 dB
     - 12.50 dB
     - slow_cold
     - extracted
   * - Rollett K, 0.1 to 10 GHz
     - above 1
     - 96.8
     - 92.7
     - slow
     - extracted
   * - abs(Delta), 0.1 to 10 GHz
     - below 1
     - 0.910
     - 0.928
     - fast
     - extracted
   * - Supply current after a 10 ms supply ramp
     - at least 1 mA
     - 9.67 mA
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
     - 9.67 mA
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
     - -7.75 dB
     - -6.93 dB
     - fast
     - extracted (run U)
   * - Model against transistors, S21 at 2.14 GHz
     - within 0.5 dB
     - 0.022 dB
     - 0.030 dB
     - slow_cold
     - model
   * - IIP3
     - at least -10 dBm at slow (stretch)
     - -7.3 dBm
     - -7.7 dBm at slow
     - slow
     - model

The IP has no output-match row, and S22 at 50 ohm is only -6.9 to -9.3 dB over the corners. A next stage that needs better than that must add its own match. In the band, S21 falls by about 0.25 dB from 2.11 to 2.17 GHz at every corner, because the gain peaks near 2.0 GHz.

Curves
------

The curves are drawn by ``doc/curves.py`` from the runs named under each.

.. image:: sparams_curves.png
   :width: 100%

S21, S11 and NF of the board two-port at the four corners, from ``make touchstone`` on the extracted core (run U, commit 4656fab). The two-port leaves out the next stage's 0.2 pF, so S21 here is about 0.09 dB above the sign-off bench's. The grey bar is the band and the dashed lines are the limits.

.. image:: wake_curve.png
   :width: 100%

The output at slow_cold after EN rises at 50 ns, from the wake bench of the CI run of commit 709f560 (run P, 10 ps step), which reads 137.7 ns to within 1 dB of the settled level.

.. image:: gain_curve.png
   :width: 100%

Gain against input power at tt, from ``make gain_sweep`` on the extracted core (run V). The input 1 dB compression point is -18.5 dBm, and the gain loss at the -25 dBm row is 0.19 dB.

.. image:: layout.png
   :width: 100%

The drawn core, rendered by ``layout/plot.py`` from the layout of commit 17d9139.

Model
-----

``tsuga_lna/model.py`` is a nodal model of the RF path on its board, for a quick look at a corner and for what the transistors are too slow to give (the intercept). Each device is a small-signal two-port with its drain noise and induced gate noise, each passive is its kit value, and the wiring is the extraction's own capacitance on the RF nets. The model bench takes every parameter from block runs at the same corner (the operating point of each RF block at the bias of the core, each block's AC response, M1's drain current against its gate voltage, and the follower driven at 2.14 GHz), then compares the model's S21 at 2.14 GHz with one run of the whole extracted circuit. ``make model CORNER=slow`` prints the model's gain, S11 and NF across the band and its IIP3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain at 2.14 GHz
     - NF
     - IIP3
     - S21 error
     - NF error
     - S11 error (reflection)
   * - tt
     - 13.27 dB
     - 2.32 dB
     - -7.3 dBm
     - 0.022 dB
     - 0.03 dB
     - 0.010
   * - slow
     - 12.90 dB
     - 2.71 dB
     - -7.7 dBm
     - 0.029 dB
     - 0.04 dB
     - 0.010
   * - slow_cold
     - 12.66 dB
     - 1.97 dB
     - -10.0 dBm
     - 0.030 dB
     - 0.03 dB
     - 0.010
   * - fast
     - 13.32 dB
     - 1.88 dB
     - -7.1 dBm
     - 0.015 dB
     - 0.02 dB
     - 0.009

These are from the model bench of run R, which gave the same figures as ``make model`` at each corner on commit 4155bfe (run Q). The errors are against the whole extracted circuit at 2.14 GHz. The intercept treats M1's drain current and the follower as power series and the rest as linear networks, and sends M1's second-order current back through the network at twice the tone and at the tone spacing, so the source coil's feedback on M1's own distortion is kept. It has been held against the transistors only through the gain loss at -25 dBm (0.17 dB from the model's cubic at slow, 0.21 dB measured).

A Touchstone file of the board two-port (S-parameters and the four noise parameters, 0.1 to 10 GHz, transistors on the extracted core) is written by ``make touchstone CORNER=tt`` into ``build/touchstone/``. It is built, never committed.

Area
----

The drawn core is 304.3 um by 271.6 um, 82636 um2 (signoff's area figure in run R). The layout note (``doc/layout.rst``) gives the floorplan and the pin positions.

What was not run
----------------

- IIP3 comes from the model alone. No two-tone transient was run on the transistors, and the model's cubic is checked against them only through the gain loss at -25 dBm.
- Noise figures come from .noise, the small-signal noise at the operating point. The IP has no clocked part, so no periodic noise applies.
- The extraction is capacitance only. Wire resistance, the coils' own capacitance and any coupling between the coils are not modelled, and the pads are a 100 fF estimate.
- There is no ESD protection on the pins and none was simulated.
- The IP has no clocked or synthesised logic (the enable buffer is two transistor-level inverters), so there is no OpenROAD flow, timing or logic bench.
- Mismatch was run at tt with 50 samples (sigma) and at every corner with ten samples (spread). sigma(S21) at -40 C misses the 0.15 dB design target that the spread budget assumed (see ``signoff/pending``); the spread itself is well inside its 3 dB.
- The enable-cycling, gain-against-power and Touchstone runs are outside CI, made once on the commits named with them.
