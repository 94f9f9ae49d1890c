Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand. The table keeps every finding with its failing case, the fix and the run that now covers it. Figures in the last column are schematic, from the runs named below the table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and result
   * - DR1
     - high
     - The gain chain took A_in as 1/(2 Rs w Cgs) = 2.25. Through the real input network (pad, Lg loss, Cin, R_B, Miller Cgd) A_in is near 1.5, so S21 lands near 10 dB and the S21 rows fail at tt.
     - A_in is taken through the real network and the gain is recovered in R_eff (five R_T strips, 111 ohm, beside Ld's own loss).
     - sparams prints a_in_2p14 beside S21. Run A at tt: A_in 1.49 (budget 1.3 to 1.7), S21 13.93 dB at 2.14 GHz (target 13 dB).
   * - DR2
     - high
     - Single-unit reference and MB1 devices give a reference current sigma of 9 to 12 % and S21 sigma of 0.5 to 0.85 dB, so ten samples a corner break the 3 dB spread.
     - The 1x device, MB1 and the M4 replica are four separate unit instances each, K = 8.
     - The spread rows' ten samples at each corner, run A: 11.37 to 15.00 dB, spread 3.63 dB against 3 dB, so the goal is open and listed in signoff/pending. Run B (50 samples at tt): sigma(S21) 0.256 dB, sigma(iref) 6.5 uA (3.1 %), above the planned 0.2 dB.
   * - DR3
     - medium
     - An R_T under a quarter of a square is mostly contact heads, so R_T follows 40 % of the sheet corner with the wrong temperature coefficient and adds 0.5 to 1.5 dB of spread.
     - R_T and R_ref are built of one unit strip (rppd 2 um by 4 um). R_T is five in parallel. R_ref is one in series with four in parallel, because a whole number in series gives 68 or 29 uA a unit, not 50.
     - Run C: R_T/R_ref = 0.1600 at all four corners (R_T 110.4, 121.6, 120.1 and 99.6 ohm at tt, slow, slow_cold and fast).
   * - DR4
     - medium
     - With only the source silenced, the load's noise enters the output, and a matched attenuator reads 3 dB high. A code using the circuit temperature for the source term passes a 27 C test by accident.
     - Source and load are noisy=0 in every bench (fixture/ports.spice), and the NF code adds 4 k T0 Rs at 290 K.
     - tests/test_nf.py runs a 10 dB pad through the same ports: 10.00 dB at 16.85 C and 10.83 dB at 85 C. A noise run at the input node and a missing or garbled file fail.
   * - DR5
     - medium
     - A dead or never-sleeping IP reads wake_ns = 0 and passes.
     - The wake run lasts 650 ns with the edge at 50 ns, the settled level must agree over its last two 100 ns windows within 0.1 dB, and the output before the edge must be 20 dB down. The bench prints the supply current with EN low.
     - tests/test_wake.py: a flat envelope fails, 1 - exp(-t/30 ns) reads 66.5 ns. Run A: off isolation 127 to 133 dB, EN-low current 0.9 to 55 nA, wake 67 to 139 ns.
   * - DR6
     - medium
     - At slow_cold node x sits near 0.3 V, so M1 has little room above VDSAT, and MB1 at a higher VDS no longer copies M1.
     - MB2, four fingers of M2, puts MB1's drain near x. MB1's gate sits on MB2's drain, so MB2 leaves saturation where x rises above vb1 (tt, fast).
     - Every bench prints VDS and VDSAT of M1, M2, M4 and MB1. Run A at slow_cold: M1 0.378 V over 0.162 V (0.216 V margin against 0.12 V needed), MB1 at 0.360 V. At fast MB1 sits at 0.542 V against M1's 0.637 V.
   * - DR7
     - low
     - The noise table undercounted the buffer and R_B, so NF at 85 C reached 3.7 to 4.8 dB.
     - VB3 has an RC filter (5.3 kohm, 0.43 pF), the table counts 4 A_in^2 Rs / R_B.
     - sparams prints the output-noise shares. Run A at slow: Lg 0.56, M1 0.10, R_B 0.082, R_T 0.075, M3 0.056, M4 0.043, M4 replica 0.0001. NF 2.71 dB at slow, the worst corner.
   * - DR8
     - medium
     - A 10 ps step cap on a 10 us start-up ramp costs 1 M steps a run.
     - The start-up bench has no tone and a 1 ns step cap (1 us on the 10 ms ramp).
     - Run D: wake 70 s and startup 33 s at slow_cold, one thread each. Run E, the whole CI run on 8 cores: 143 s, of which 78 s in the spec runs and 34 s in the planted fault.
   * - DR9
     - low
     - The constant-gm loop lowers M1's current at -40 C, raising gm/ID and shrinking the compression margin where the IIP3 row does not look.
     - The linearity budget is set at slow_cold and fast.
     - compress prints M1's current and gm/ID. Run A: 0.477 dB at slow_cold (2.96 mA, gm/ID 11.9) and 0.174 dB at fast (5.45 mA, 9.6).
   * - DR10
     - none
     - A signed expansion could be read as a sign error.
     - gain_loss_db is printed signed, positive for a loss, with both gains beside it.
     - tests/test_compress.py: a 0.3 dB expansion reads -0.3 and a 1.0 dB compression +1.0.
   * - R2-1
     - high
     - A 10 us supply ramp or the 100 ps enable edge can kick a reference awake whose start-up does not work, so both start-up rows pass on a part that stays dead on a slow supply.
     - The ramp is 10 ms with EN rising beside it, and the bench also lets the reference's gate lines go from a forced dead state at a static supply. The project's own row startup_release asks for the working current after that.
     - Run A: startup_release 5.4 to 10.6 mA at all corners. The planted fault tests/faults/startup_pullup_inverted_enable.patch disables the start-up. With it, both the ramp and the enable step still reach 8.65 mA at tt, while the release run stays at 0.18 uA, so the case held for our circuit too.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - A
     - ``signoff run signoff/tsuga_lna.toml``, schematic, all corners with ten mismatch samples on sparams, 2026-12-24
   * - B
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 50``, outside CI
   * - C
     - ``signoff sim signoff/tsuga_lna.toml resistor_ratio --corner C`` for each corner, outside CI
   * - D
     - ``/usr/bin/time signoff sim signoff/tsuga_lna.toml wake --corner slow_cold`` (and startup), outside CI
   * - E
     - ``bash .ci/run`` in a fresh clone with an empty HOME, 2026-12-24
