tsuga-lna datasheet
===================

tsuga-lna is a low-noise amplifier for the WCDMA receive band (2.11 to 2.17 GHz) in IHP SG13G2, built from sg13_lv MOS for a 1.2 V supply. It is an inductively degenerated cascode (M1 under M2) with a parallel LC tank at LD and a source-follower output (M3 over the sink M4). Its bias comes from a constant-gm reference, so M1's gm, and with it the gain and the input match, follows one rppd resistor rather than the process. A gated mirror powers the IP down when EN is low and wakes it within 300 ns.

The three coils are off the die. The core ``lna_core`` holds every other part (transistors, cap_cmim and rppd only) and is drawn, extracted and simulated again. Every figure below comes from ngspice with the kit's models, on the extracted core (capacitance only) in its board model unless marked schematic or model. No silicon has been measured.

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
     - M1's gate through the on-chip DC block Cin (about 2 pF). The board's Lg (13.5 nH) runs from the 50 ohm input to this pin.
   * - ls
     - RF
     - M1's source. The board's Ls (0.7 nH) runs from here to ground, and sets Re(Zin) = wT Ls near 50 ohm.
   * - ld
     - RF
     - The tank node (M2's drain, M3's gate, C_T and R_T). The board's Ld (4.0 nH) runs from here to VDD and carries M1's DC current (3.1 to 4.6 mA over the corners).
   * - rfout
     - RF output
     - The follower through Cout (about 11 pF), for a 50 ohm next stage with up to 0.2 pF beside it. No DC path.
   * - en
     - input
     - Enable, 1.2 V CMOS, high to run. Buffered by two inverters on the die. The benches drive it through 1 kohm with 100 ps edges.
   * - vdd
     - supply
     - 1.08 to 1.32 V.
   * - vss
     - ground
     - Substrate and RF ground.

The board model (``fixture/lna_board.spice``) is the reference application. Its coils are a lumped L with the series loss that gives Q 10 (Lg, Ls) and Q 8 (Ld) at 2.14 GHz, and the pads are 100 fF each on rfin and rfout. A board whose coils differ must retune Lg for the input match and Ld for the band, and the figures below then no longer hold as they stand.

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

RESULTS_TABLE

The tt column of the small-signal rows and the stability, start-up and power rows are at typical process, 1.2 V and 27 C. Each worst case is over the corners tt, slow, slow_cold and fast. The S21 spread also covers ten mismatch samples at each corner, at both -40 C and 85 C.

Curves
------

CURVES

Model
-----

``tsuga_lna/model.py`` is a nodal model of the RF path on its board, for a quick look at a corner and for what the transistors are too slow to give (the intercept). Each device is a small-signal two-port with its drain noise and induced gate noise, each passive is its kit value, and the wiring is the extraction's own capacitance on the RF nets. The model bench takes every parameter from block runs at the same corner (the operating point of each RF block at the bias of the core, each block's AC response, M1's drain current against its gate voltage, and the follower driven at 2.14 GHz), then compares the model's S21 at 2.14 GHz with one run of the whole extracted circuit. ``make model CORNER=slow`` prints the model's gain, S11 and NF across the band and its IIP3.

MODEL_TABLE

A Touchstone file of the board two-port (S-parameters and the four noise parameters, 0.1 to 10 GHz, transistors on the extracted core) is written by ``make touchstone CORNER=tt`` into ``build/touchstone/``. It is built, never committed.

Area
----

The drawn core is 304.3 um by 271.6 um, 82636 um2 (signoff's area figure, run AREA_RUN). The layout note (``doc/layout.rst``) gives the floorplan and the pin positions.

What was not run
----------------

- IIP3 comes from the model alone. No two-tone transient was run on the transistors, and the model's cubic is checked against them only through the gain loss at -25 dBm.
- Noise figures come from .noise, the small-signal noise at the operating point. The IP has no clocked part, so no periodic noise applies.
- The extraction is capacitance only. Wire resistance, the coils' own capacitance and any coupling between the coils are not modelled, and the pads are a 100 fF estimate.
- There is no ESD protection on the pins and none was simulated.
- The IP has no clocked or synthesised logic (the enable buffer is two transistor-level inverters), so there is no OpenROAD flow, timing or logic bench.
- Mismatch was run at tt with 50 samples (sigma) and at every corner with ten samples (spread). sigma(S21) at -40 C misses the 0.15 dB design target that the spread budget assumed (see ``signoff/pending``); the spread itself is well inside its 3 dB.
- The enable-cycling, gain-against-power and Touchstone runs are outside CI, made once on the commits named with them.
