Design review
=============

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
     - A_in is taken through the real network and the gain is recovered in R_eff (R_T of five strips, 110 ohm at tt since G-4, beside Ld's own loss).
     - sparams prints a_in_2p14 beside S21. Run A at tt: A_in 1.49 (budget 1.3 to 1.7), S21 13.93 dB. Run J at tt: A_in 1.42, S21 13.24 dB at 2.14 GHz.
   * - DR2
     - high
     - Single-unit reference and MB1 devices give a reference current sigma of 9 to 12 % and S21 sigma of 0.5 to 0.85 dB, so ten samples a corner break the 3 dB spread.
     - The 1x device and MB1 are separate unit instances (8 and 15), and the reference's beta ratio B (Kx units over 1x units) is 32. The mismatch of each device group was measured on its own, and the two largest (the 1x units and MB1) were enlarged within the power budget (Design failures, "S21 mismatch above its 0.15 dB target").
     - Run A: spread 3.63 dB. Run G (50 samples at tt): sigma(S21) 0.191 dB at -40 C and 0.134 dB at 85 C, sigma(vref) 3.73 mV of about 147 mV (2.5 %) at -40 C and 3.46 mV of about 192 mV (1.8 %) at 85 C, against 0.274 and 0.191 dB for the first reference. The 0.15 dB target is missed at -40 C. A third attempt on the schematic (1.6 times the 1x units and MB1) took sigma(S21) from 0.171 to 0.159 dB for 1.24 mW, and a split of the mismatch shows a floor near 0.11 dB from the other devices, so the target would need 13.9 to 14.6 mW at tt. It stays on the pending list with its best figure. Run J, ten samples at each corner and temperature end: S21 at 2.14 GHz from 12.18 to 13.59 dB, a spread of 1.40 dB against 3 dB (goal met).
   * - DR3
     - medium
     - An R_T under a quarter of a square is mostly contact heads, so R_T follows 40 % of the sheet corner with the wrong temperature coefficient and adds 0.5 to 1.5 dB of spread.
     - R_T and R_ref are built of one unit strip (rppd 2 um by 4 um), drawn the same way with end dummies. R_T is five in parallel (six until G-4). R_ref is two in series with a parallel pair, all beside a fifth, 0.714 strips.
     - Run C2 (schematic): R_T/R_ref = 0.2333 at all four corners (R_T 92.0, 101.3, 100.1 and 83.0 ohm and R_ref 394.2, 434.3, 428.8 and 355.7 ohm at tt, slow, slow_cold and fast), with six R_T strips. Run AV2 with five strips: R_T 110.4, 121.6, 120.1 and 99.6 ohm against R_ref 394.2, 434.3, 428.8 and 355.7 ohm, R_T/R_ref = 0.2800 at all four corners.
   * - DR4
     - medium
     - With only the source silenced, the load's noise enters the output, and a matched attenuator reads 3 dB high. A code using the circuit temperature for the source term passes a 27 C test by accident.
     - Source and load are noisy=0 in every bench (fixture/ports.spice), and the NF code adds 4 k T0 Rs at 290 K.
     - tests/test_nf.py runs a 10 dB pad through the same ports: 10.00 dB at 16.85 C and 10.83 dB at 85 C. A noise run at the input node and a missing or garbled file fail.
   * - DR5
     - medium
     - A dead or never-sleeping IP reads wake_ns = 0 and passes.
     - The wake run lasts 450 ns with the edge at 50 ns (650 ns until run AB), the settled level must agree over its last two 100 ns windows within 0.1 dB, and the output before the edge must be 20 dB down. The bench prints the supply current with EN low.
     - tests/test_wake.py: a flat envelope fails, 1 - exp(-t/30 ns) reads 66.5 ns. Run L: off isolation 62.0 to 63.2 dB, EN-low current 2 to 88 nA, wake 80.0 to 137.7 ns. That EN-low current is the operating point before any power-down. After one, the current decays slowly (on the schematic 16 uA 25 ns after EN falls, 3.2 uA at 100 ns), and the enable-cycling run T reads at most 0.92 uA at slow_cold and 0.86 uA at fast over the last 100 ns of each 400 ns EN-low window, against the project's own 10 uA row, with the wake-up of all ten cycles within 139.04 ns (slow_cold) and 80.88 ns (fast). Through the package at a 40 ps step (run AK), slow_cold reads at most 3.09 uA and 151.76 ns, and at fast the reader refuses the first cycle as still settling (pending list, R5-3).
   * - DR6
     - medium
     - At slow_cold node x sits near 0.3 V, so M1 has little room above VDSAT, and MB1 at a higher VDS no longer copies M1.
     - MB2, a replica of M2 with 22 fingers for MB1's 15 units, puts MB1's drain near x, and VB2 holds x where the supply allows (R3-1).
     - Every bench prints the VDS of M1, M2, M4 and MB1 from nets, so it holds on the extracted core. VDSAT needs device names, so it comes from the block testbench (rf_path_tb). Run J at slow_cold: M1 VDS 0.361 V, MB1 VDS 0.370 V. Run I, bias_tb at ss with bcs passives, 1.08 V, -40 C: M1 at 0.340 V over a VDSAT of 0.182 V.
   * - DR7
     - low
     - The noise table undercounted the buffer and R_B, so NF at 85 C reached 3.7 to 4.8 dB.
     - VB3 has an RC filter (5.3 kohm, 0.43 pF), the table counts 4 A_in^2 Rs / R_B.
     - sparams prints the output-noise shares of the board's coils and of the whole core (device names are gone on the extracted core). Run J at slow: Lg 0.53, Ls 0.009, Ld 0.023, core 0.44. NF 2.69 dB at worst (slow).
   * - DR8
     - medium
     - A 10 ps step cap on a 10 us start-up ramp costs 1 M steps a run.
     - The start-up bench has no tone and a 1 ns step cap (1 us on the 10 ms ramp).
     - The extracted core has over a thousand finger devices and runs 6 to 8 times slower than the schematic. Run H: wake at slow_cold takes 16.8 min on one thread. Run L, the whole CI run on a clean clone: 1896 s on 8 cores, of which 1330 s in the spec runs and 518 s in the planted start-up fault. Run M, the same on a later commit of the same circuit: 2351 s, of which 1675 s in the spec runs and 610 s in the fault. Run O, the same on commit 17d9139: 2418 s, of which 1688 s in the spec runs and 667 s in the fault. The wake bench then went to a 25 ps step and the release from the dead state to a bench of its own (Design failures, "Start-up bench in one piece"), and run R, the same on commit 20899ea with the model bench and a second planted fault added, took 1272 s, of which 1052 s in the spec runs and 137 s in the two faults.
   * - DR9
     - low
     - The constant-gm loop lowers M1's current at -40 C, raising gm/ID and shrinking the compression margin where the IIP3 row does not look.
     - The linearity budget is set at slow_cold and fast.
     - compress prints the operating point beside the gain loss. Run J: gain loss 0.18 to 0.33 dB, the largest at slow_cold where M1 carries 3.06 mA.
   * - DR10
     - none
     - A signed expansion could be read as a sign error.
     - gain_loss_db is printed signed, positive for a loss, with both gains beside it.
     - tests/test_compress.py: a 0.3 dB expansion reads -0.3 and a 1.0 dB compression +1.0.
   * - R2-1
     - high
     - A 10 us supply ramp or the 100 ps enable edge can kick a reference awake whose start-up does not work, so both start-up rows pass on a part that stays dead on a slow supply.
     - The ramp is 10 ms with EN rising beside it, and a second bench (release) lets the reference's gate lines go from a forced dead state at a static supply. The project's own row startup_release asks for the working current after that.
     - Run L: startup_release 6.83 to 10.16 mA over the corners, with the forced dead state drawing 0.48 to 1.42 mA (row startup_held, at most 3 mA). The planted fault tests/faults/startup_pullup_inverted_enable.patch disables the start-up and redraws the layout. With it the release run stays at 0.03 to 0.23 uA at tt, slow and fast, so the fault is caught, while at slow_cold the reference still leaves the dead state on its own (6.82 mA).
   * - R3-1
     - high
     - VB2 cannot hold x below VDD at 1.08 V. At slow_cold M2 needs 0.7 to 0.78 V of VGS, so x at M1's VDSAT plus swing and margin asks for VB2 of 0.98 to 1.06 V, a PMOS source stops near 0.95 V, and M1 reaches triode on each cycle at -25 dBm.
     - VB2 comes from an M2 replica standing on a level diode (XNL), fed by XPB from pbias. Where the supply runs out XPB goes into triode and VB2 rises to within 20 mV of VDD, so only the high-supply half of the supply term is recovered. A 25 ohm stopper (XRG) sits between the 3.4 pF bypass and M2's gate.
     - Run F at tt: S21 at 2.14 GHz 13.09, 13.25 and 13.33 dB at 1.08, 1.2 and 1.32 V (-0.15 and +0.08 dB, within 0.3 dB), vb2 1.005, 1.043 and 1.053 V, M1 VDS 0.356, 0.393 and 0.406 V. compress at slow_cold in run J: 0.33 dB with M1 VDS at 0.361 V.
   * - R3-2
     - medium
     - The reference's Kx drain follows VDD one for one, so unit gm moves about 11 % over 1.08 to 1.32 V (measured -6 and +5 %), and the nominal spread stays near 2.3 dB against the 1.8 dB budget.
     - An NMOS cascode (XNK) on the Kx drain, its gate from a diode branch of its own (XNKD, 1.5 um by 1 um, with the foot switch XNF), PMOS cascodes on the 1x and output branches. The start-up still injects from pbias into nbias, outside the cascode, with XS5 to XS7 for the cascode gates.
     - Run F at tt: vref (Kx current times R_ref) 167.4, 168.9 and 169.9 mV at 1.08, 1.2 and 1.32 V (-0.8 and +0.6 %). startup_release at every corner in run L (see R2-1).
   * - R3-3
     - medium
     - The wake-up table summed to 232 ns against 200 ns, and a VB2 bypass of about 3.4 pF charged from one or two units adds 36 to 71 ns, 270 to 305 ns in all against the binding 300 ns.
     - XPP parks VB2 at VDD while EN is low, so it only falls by 0.1 to 0.3 V at wake-up. The drawn lines' capacitance (kick about 80 fF, pbias 290 fF, nbias 260 fF) first slowed the wake-up to 200.9 ns at slow_cold (on the first extracted core), and the start-up pull-up XS3 went from L 10 um to 4 um (about 4 uA).
     - Run H (B = 16): wake 142.2 ns at slow_cold, the reference at 90 % after 47.7 ns. Run L (B = 32): wake 80.0 to 137.7 ns, 137.7 ns at slow_cold, the reference at 90 % after 48.9 ns.
   * - R3-4
     - medium
     - An 8-unit 1x device and MB1 double three reference branches (+0.59 mA), and VB2 and the cascode add a branch each, so the plan's 11 mW becomes 11.0 to 11.6 mW.
     - The power target is 12 mW at tt, 2 mW inside the 14 mW row. The mismatch repair moved the unit copy's 200 uA into MB1 rather than adding current.
     - Run J: power 11.61 mW at tt.
   * - R3-5
     - low
     - R_T interleaved with R_ref puts the route from LD in series with R_T's 92 ohm, which the capacitance-only extraction cannot see, and a VSS shared by MB1, M4 and the reference (3.8 mA) shifts M1's current by 3.6 % per ohm.
     - R_T sits at the tank and R_ref at the reference, the same unit strip in the same orientation, each group with end dummies. MB1 returns to the VSS pin on a TopMetal1 strap of its own, M4 on another, and the LS, VSS and RF routes are wide and short. Measuring the drawn geometry also found R_ref's own wiring (about 80 ohm through the spine column) and M1's gate fed from one end (6.4 ohm), both now joined locally (Design failures, "R_ref wired through the spine column" and "M1's gate fed from one end").
     - core_s21 on the extracted core, run K: 12.43 dB at worst (slow_cold), with DRC, LVS and extraction passing. Every row of run J on the extracted core. The layout note gives the route resistances from the drawn geometry: LS 0.07 ohm, MB1 return 0.49 ohm, rfout 0.7 ohm, M1's gate feed 3.2 ohm.
   * - R4-1
     - high
     - Every bench tied the core's vdd and vss straight to the board. With one 1 nH bondwire on vdd and 0.3 nH on vss, S21 at 2.14 GHz fell from 13.24 to 11.11 dB at tt (10.82 dB over the band) and from 12.62 to 9.89 dB at slow_cold, because C_T, R_T and the follower's drain return through the vdd bond while Ld returns to the board's supply.
     - The board model now holds the package and the pad ring, and every bench, the model bench and the benches outside CI run through it (table "Package and pad ring" below). lna_core gained lna_decap, four cap_cmim plates of 20.5 pF in all, each behind its own rppd strip (about 5 ohm for the block), drawn beside the buffer's return strap, its plates on vss_out since R5-1. Lg went from 13.5 to 13 nH for the pad ring, and to 12 nH with the return pin.
     - Run Y (table "Package on the extracted core" below): S21 over the band 13.82 dB at tt and 12.95 dB at slow_cold with the decap, 10.70 and 9.14 dB without it. Every row of both configurations through the package in run AC. The planted fault tests/faults/decap_left_out_of_core.patch (the decap's instance left out of lna_core, drawing and schematic still agreeing) is caught by s21_band, whose band minimum it takes to 10.70, 9.32 and 9.14 dB at tt, slow and slow_cold in run Y.
   * - R4-2
     - medium
     - The kit's antenna rules, which signoff does not run, fail on the drawn core: Ant.b at the enable buffer's input gates, whose net en reaches only gates and the pin's metal.
     - lna_mirror has XANT, an NMOS of XI1N's size held off (gate, source and bulk on vss) with its drain on en, drawn beside XI1N, so its drain diffusion is the diode. The kit's dantenna, tried first, matched in signoff's LVS but stopped the enable-step transients just after the edge (Design failures, "Antenna diode stopping the enable step"). ``make antenna`` runs the kit's antenna deck on the core with one thread in CI and fails on any violation or on a report or log it cannot read (tsuga_lna/antenna.py).
     - Before the fix the deck found 11 Ant.b violations, on Metal2 to TopMetal2. With XANT it finds none of its 31 rules violated (run AA), signoff's LVS matches 74 devices and 37 nets, and ``make antenna`` passes in run AC.
   * - R4-3
     - medium
     - IIP3 was the model's alone (-7.74 dBm at slow), while a transistor two-tone on the extracted core read -9.01 dBm, so the model was 1.3 dB optimistic.
     - The model took M1's nonlinearity from a sweep of its gate alone and held M2 linear. The source coil swings M1's source by about 40 % of the gate swing, and at this bias the gate term alone is near a zero of its third order, so the body effect and the drain carry most of the distortion. Each of M1 to M4 now has a drain-current series in its gate, drain and source voltages from a DC grid about its bias, and the nonlinear-current method runs them through the whole network with the package. The two-tone bench (make two_tone) runs outside CI.
     - Run Z at slow, extracted, through the package: model -10.44 dBm, two-tone -10.59 dBm at -35 dBm a tone and -10.65 dBm at -30 dBm (IM3 slope 2.98), 0.15 dB apart. On the board without the package the corrected model reads -8.91 dBm against -9.01 dBm (Design failures, "Intercept without M1's source and drain"). Run AG, on the final benches: model -10.45 dBm, two-tone -10.59 dBm at -35 dBm a tone and -10.64 dBm at -30 dBm (IM3 slope 2.98), 0.14 dB apart. The IIP3 stretch row is now missed at slow (pending list, R5-2).
   * - R4-4
     - medium
     - The single-ended spec runs took about 8,300 CPU seconds, about 70 minutes on a 2-core machine, before a differential configuration adds about as much again.
     - The function bench runs 60 ns instead of 200 ns and the compress runs 60 ns each, both at a 25 ps step with trapezoidal integration. The wake bench steps at 25 ps over 450 ns, the start-up bench's ramp at a 50 us cap and its enable step at 10 ns, and the release bench at 10 ns. In every bench the die's vss is the simulator's node 0 and the board's ground a net of its own, which cut the default solver's cost several-fold on the packaged core. Each change was compared with the old setting at the same corner (tables "CI cost" below). Every analysis now logs its CPU time (ngspice's rusage), so a run's cost can be summed from its logs.
     - Runs X and AF for the comparisons, runs AE and AC for the CPU seconds of each bench in CI before and after (table "CI cost on the packaged core").
   * - R4-6
     - medium
     - Ls (0.7 nH) was shorter than the one 1 nH bondwire the package would give it, so wT Ls would go from 50 to 71 ohm and S21 would lose about 1.1 dB, and three vss downbonds with their mutual coupling are near 0.5 nH, not 0.3 nH, which moves the decap's series resonance down.
     - ls has two downbonds of 1 nH coupled 0.2 (0.6 nH, 0.05 ohm) inside Ls, and the board adds the last 0.1 nH with the rest of Ls's Q 10 loss. vss has three downbonds of 1 nH coupled 0.25 to each other (0.5 nH, 0.05 ohm), and since G-3 each ground return is named by its inductance, lvss. The decap's loss is sized at the resonance with these bonds (near 0.8 GHz), where K fell to 1.04 at fast with an ideal 20 pF and no loss.
     - Run Y: K at least 1.32 (fast, at 2.64 GHz) and \|Delta\| at most 0.927 (fast, at 0.1 GHz) from 0.1 to 10 GHz at the four corners, and the same rows in run AC.
   * - R4-9
     - low
     - The kit's KLayout LVS (run_lvs.py) on the drawn core matched every device and net but the two R_T end dummies, drawn with both ends on ld, which netgen drops as shorted dummies and KLayout's deck reports as an extra device.
     - The R_T dummies are on vss through a substrate tie under each foot, as R_ref's are, and the ld bar crosses the left one on Metal2.
     - Run AA found that the deck keeps every shorted end dummy of the core as a device, not only R_T's (R_ref's, the mirror strips', and the unit array's and MB1's NMOS dummies, all on vss). Against the block files it matches 67 devices and 36 of 37 nets, and vss does not match. With those dummies entered as vss-only devices in the netlist it reads, it matches all 71 devices and 37 nets. The block files do not enter the dummies, so the drawing passes that deck only with them added, which stays open on the pending list.
   * - R4-11
     - low
     - The function bench's cut alone left CI near 110 minutes on 2 cores once the differential configuration comes.
     - The compress runs also go to a 25 ps step. With gear integration that step hid most of the gain loss (0.04 against 0.33 dB at slow_cold), so both the compress and the function bench use trapezoidal integration, which reads within 0.03 dB of the old 10 ps gear runs.
     - Run X: compress at slow_cold 0.309 against 0.333 dB and at tt 0.171 against 0.190 dB. Run AC for the whole CI time (table "CI cost on the packaged core").
   * - R5-1
     - high
     - The output's return shared the vss downbonds with the input's reference. Through the nominal package S12 was -24.8 dB at tt and -25.3 dB at slow_cold (-45.6 and -46.1 dB with an ideal vss return), 1.3 dB of S21 came from that loop (13.83 against 12.53 dB at tt), with one of the three downbonds lost (0.625 nH) K fell to 0.98 and mu to 0.985 at fast, and with two lost (1 nH) K fell to 0.51 at tt and S11 to -7.6 dB (-6.1 dB at slow).
     - The decap's four MIM plates sit on a return pin of their own, vss_out, with three downbonds of its own, so the follower's load current returns through them and the decap to M3's drain instead of across the die's vss. lna_decap's ports are vdd ret vss, with the plates on ret and the strips' bodies on vss. rfin's pad sits over a Metal1 shield tied to ls (G-1), R_T is five strips (G-4) and Lg is 12 nH. The package is set by lvss (each ground return, 0.5 nH nominal, 0.25 to 1 nH) and lvdd (the vdd bond, 1 nH nominal, 0.5 to 2 nH). Rows of the project's own in signoff/tsuga_lna.toml ask for K above 1 and \|Delta\| below 1 from 0.1 to 10 GHz and for S21 at least 11 dB and S11 at most -8 dB over the band, each over that range, and for S12 at most -30 dB over the band at the nominal package.
     - The package-range bench (benches/package_range.sp, ``make package_range``) at every corner, and the planted fault tests/faults/pad_shield_on_vss.patch, which ties rfin's pad shield to vss. In run AV the fault takes K over the range to 0.62 at tt and 0.67 to 0.75 at the other corners, so range_stability_k catches it; the first fault, the decap's return on vss, was not caught on the extracted core (Design failures, "Decap return fault missed by the range"). Run AV, worst over the range and the four corners: K 2.00 and S21 over the band 11.77 dB (slow_cold, lvss 1 nH, lvdd 2 nH), |Delta| 0.927 (fast), S11 -14.9 dB (fast, lvss 1 nH, lvdd 0.5 nH), and S12 at the nominal package -43.5 dB (slow). Table "Package range on the final core" below.
   * - R5-2
     - medium
     - The stretch IIP3 row is missed through the package (model -10.45 dBm, two-tone -10.59 dBm at slow), and the model had been held against a two-tone at slow only.
     - The model prints each device's share of IM3 (M1 to M4) at slow, slow_cold and fast, and its IIP3 at both ends of the package range. The shares put 79 to 94 % of IM3 in the follower M3, so gain anywhere ahead of it, the tank included, costs intercept almost dB for dB, and only a stronger follower would add gain cheaply. The intercept came back with the loop's removal, since the loop's regeneration had cost about 1.5 dB of intercept for each dB of S21, and one R_T strip fewer (R5-1, G-4) gives back about 1 dB of S21 for a little less intercept.
     - ``make model`` and ``make two_tone`` at slow, slow_cold and fast. Run AP (model) and run AQ (two-tone), extracted core in its package: IIP3 from the model -8.55, -10.19 and -8.26 dBm at slow, slow_cold and fast; from the two-tone -8.77, -10.65 and -8.59 dBm at -35 dBm a tone and -8.91, -10.99 and -8.81 dBm at -30 dBm (IM3 slopes 3.03, 3.09 and 3.06). The model lies 0.22, 0.46 and 0.33 dB above the -35 dBm figures, the level nearest its cubic's small-signal limit, and 0.35, 0.80 and 0.55 dB above the -30 dBm ones. The IM3 shares of M1, M2, M3 and M4 are 0.154, 0.052, 0.794 and 0.000 at slow, 0.041, 0.013, 0.944 and 0.002 at slow_cold, and 0.071, 0.047, 0.878 and 0.004 at fast. The stretch row iip3_slow reads -8.55 dBm, met.
   * - R5-3
     - medium
     - Two pending figures were never measured through the package: enable cycling at fast (the reader refused the 40 ps run AK, and the 25 ps deck had not been run) and sigma(S21) over 50 samples (0.191 dB at -40 C without the package, run G).
     - Both run outside CI on the packaged core: ``make cycling`` at slow_cold and fast at a 25 ps step, and sparams with 50 samples at tt and -40 C.
     - Run AR: longest wake-up of the ten cycles 138.67 ns at slow_cold (cycle 1) and 81.15 ns at fast (cycle 7), settled levels within 0.001 and 0.012 dB over the cycles, at most 3.10 and 4.17 uA with EN low; both cycling rows met. Run AN: sigma(S21) at 2.14 GHz 0.171 dB over 50 samples at tt and -40 C (13.05 to 13.78 dB, mean 13.39 dB), sigma(vref) 3.37 mV of 149 mV (2.3 %); the 0.15 dB target stays missed (signoff/pending).
   * - R5-4
     - low
     - At slow_cold the wake bench's operating point fails over to a transient one (dynamic and true gmin stepping and source stepping fail). The wake-up through the package shows a 16 mV baseband dip 80 to 95 ns after the edge and an envelope tail of about 50 ns (144.3 ns to 1 dB), and the off isolation is 41 dB against 62 dB without the package.
     - The wake bench states its starting state (EN low, every bias line held off by its switch, reached at slow_cold through the transient fallback, with idd_off_ua beside it) and prints when vref, VB1 and VB3 settle to 1 % (ref_settle_ns, vb1_settle_ns, vb3_settle_ns) beside the envelope. Wake-up is a margin goal, so the tail is traced to its node rather than repaired.
     - wake at slow_cold. Run AS at slow_cold: wake-up 138.67 ns; the reference reaches 90 % at 48.5 ns and settles to 1 % at 55.1 ns, VB1 at 79.6 ns and VB3 at 136.3 ns, so the envelope's tail follows VB3, M4's gate behind its RC filter, which sets the follower's current. EN-low current 0.018 uA, off isolation 47.0 dB. The baseband dip was not looked at again.
   * - R5-5
     - low
     - The documents spoke of history outside the repository (commits that do not resolve in it), about a quarter of the SPICE and bench comments were bare labels against about three quarters, lna_core.spice said it wired five blocks (six with the decap), requirements.txt was unpinned, and "K" named both the reference's ratio and Rollett's factor.
     - The review table and the failure notes open with their first entry, and the runs table names commits of this repository only. The comments carry labels over each group and one reason beside a device, with their histories moved to the failure notes, lna_core.spice counts six blocks, requirements.txt pins the versions that CI installs, and the reference's ratio is the beta ratio B (B = 32), which leaves K to Rollett.
     - Read at the next review. About 72 % of the comments in spice/, fixture/ and benches/ (the model's decks and the package-range bench apart) are bare labels of two to five words, every planted fault still applies with ``patch -p1 --dry-run``, and no device, node, value, option or analysis line changed.
   * - G-1
     - high
     - No candidate at rfin's pad ring meets S12 at most -30 dB at a 1 nH vss return. With the ring removed S12 is -33.3 dB at 0.5 nH, so about -27.3 dB at 1 nH, the shield on ls gives -28.3 dB at 1 nH, and the output node's own 0.3 pF to the substrate alone leaves about -29 dB there. The kit has no diode smaller than the 2 kV pair (33 and 22 fF).
     - The S12 row is held at the nominal package (lvss 0.5 nH), and K, \|Delta\|, S21 and S11 keep the whole range. rfin's pad sits over a Metal1 shield tied to ls, so the pad's 100 fF lies inside the input loop (in the board model, 100 fF from rfin to ls and the shield's 240 fF from ls to the die's vss), and rfin keeps both 2 kV diodes.
     - The package-range rows, and S12 at 0.5 and 1 nH with Lg at 12 nH at every corner. Run AV: S12 over the band at the nominal package -44.0, -43.5, -43.6, -44.3 dB and at lvss 1 nH at most -33.5, -32.9, -33.2, -33.9 dB at tt, slow, slow_cold and fast, so the -30 dB row would hold over the whole range.
   * - G-2
     - high
     - A decap of the follower's own cannot close the load current on the die. By KCL the current comes back through another bond, and with the drain fed on the die the vss bonds carry all of it (regeneration 2.0 dB, S12 -21.3 dB). A follower ground pin on the one p-substrate is joined to vss by the kit's Magic extraction through any substrate tie.
     - Only the decap's four MIM plates moved to the new pin vss_out, with three downbonds of its own. The strips' bodies and every substrate tie stay on vss, and so does M4's source, because on the new pin it put M4's gate-source voltage across the bond and K fell to 0.56 at 0.5 nH and 0.38 at 1 nH at tt (Design failures, "Follower's sink on the return pin"). vss_out is a port of lna_core and a net of the board model.
     - signoff's LVS and the kit's KLayout LVS of the redrawn core, the model's agreement at lvss 0.25 and 1 nH, and the fault pad_shield_on_vss.patch (R5-1). Run AM: signoff's LVS (netgen) matches 389 devices and 8 ports, with vss_out a port of its own. Run AT: the kit's KLayout LVS matches 75 of 79 devices and 41 of 42 nets against the block files, vss failing on the four end-dummy groups as before (signoff/pending), and all 79 devices and 42 nets with the dummies entered. At slow the model's S21 at 2.14 GHz is 12.71, 12.82 and 13.07 dB at lvss 0.25, 0.5 and 1 nH (run AP) against 12.69, 12.81 and 13.00 dB from the package-range bench (run AV).
   * - G-3
     - medium
     - Six downbonds in the fixture's own model (1 nH each, coupled 0.25) give 0.375 nH, not 0.25 nH, and S12 about -27.3 dB. No count of such wires reaches 0.25 nH.
     - The range ends are named by inductance. Each ground return is three coupled downbonds of 2 lvss each, so lvss is the return's own inductance (0.25 to 1 nH, 0.5 nH nominal). A package of more wires is modelled as coupled wires.
     - The package-range runs at every corner. Run AV at lvss 0.25 nH, worst over lvdd at tt, slow, slow_cold and fast: K 8.0, 7.6, 7.6, 8.4, S21 13.11, 12.30, 12.10, 13.52 dB, S11 -26.1, -23.6, -23.4, -23.8 dB.
   * - G-4
     - medium
     - The floor of at least 11 dB at slow_cold with an ideal vss return does not protect the mismatch row, because the worst sample sits 0.35 dB under the nominal band minimum, about 11.3 dB without the loop. The differential budget (11.7 dB) was taken from the packaged gain, and its common mode sees the single-ended loop (K 0.51 at 1 nH).
     - Ten mismatch samples at slow_cold and -40 C with ideal returns, each at least 11 dB, are recorded by the ideal_return bench (row ideal_return_s21 in benches/long.toml, outside CI). The gain is recovered in the tank: R_T is five strips in parallel (110 ohm at tt), where it was six (92 ohm). The differential version, not built yet, is to take its budget from the ideal-return gain (11.2 to 11.6 dB) and show its common mode to 1 nH.
     - ``signoff sim benches/long.toml ideal_return --corner slow_cold`` with ten samples. Run AO: 12.11 to 12.58 dB over the ten samples, least sample 4, each at least 11 dB. Common-mode K on the differential board: not built.
   * - G-5
     - low
     - IIP3 moves by about 1.5 times the regeneration's change of S21, so the model's -10.45 dBm spans about -9.5 to -12 dBm over the package range.
     - The IIP3 row is judged at the nominal package, the model prints its IIP3 at both ends of the range, and the gain is recovered in the tank, where the devices' shares of IM3 say it costs least (R5-2).
     - ``make model`` at slow with lvss 0.25 and 1 nH, and ``make two_tone`` at slow on the final core. Run AP at slow: IIP3 -8.28, -8.55 and -9.75 dBm at lvss 0.25, 0.5 and 1 nH. Run AQ at slow: -8.77 and -8.91 dBm at -35 and -30 dBm a tone, IM3 slope 3.03.

R4-5, R4-7, R4-8 and R4-10 belong to the differential version, which is not built yet, and are not in this table.

Package and pad ring
--------------------

The board model (fixture/lna_board.spice) puts the core in a package, and every bench drives it through that. The coils keep their total value and Q, and the bondwires that run to rfin and ld are part of Lg and Ld. Two parameters set the package: lvss, the inductance of each ground return (0.5 nH nominal, 0.25 to 1 nH), and lvdd, the vdd bond (1 nH nominal, 0.5 to 2 nH).

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pin
     - Between the board and the die
   * - vdd
     - The regulator reaches the vdd pin through 5 nH and 0.2 ohm of trace. The pin is decoupled by 100 nF (0402, 0.4 nH and 30 mohm), and Ld returns there. One bondwire of lvdd and 0.1 ohm runs to the die.
   * - vss
     - Three downbonds of 2 lvss and 0.15 ohm each, coupled 0.25 to each other, so lvss and 0.05 ohm together. Every block and every substrate tie returns here.
   * - vss_out
     - The decap's plates alone, through three downbonds of their own, bonded as vss is (lvss and 0.05 ohm together). The follower's load current returns through them and the decap to M3's drain.
   * - ls
     - Two downbonds of 1 nH, coupled 0.2 (0.6 nH, 0.05 ohm), then 0.1 nH of board carrying the rest of Ls's loss, so Ls is 0.7 nH at Q 10 in all. The shield under rfin's pad adds 240 fF from ls to the die's vss.
   * - rfin
     - Lg (12 nH, Q 10) from the 50 ohm input. A 100 fF pad over a Metal1 shield tied to ls, and the kit's diodevdd_2kv and diodevss_2kv to the die's vdd and vss.
   * - rfout
     - The same pad and diodes, then one 1 nH, 0.1 ohm bondwire to the output pin
   * - en
     - The same pad and diodes, and one 1 nH, 0.1 ohm bondwire from the pin
   * - ld
     - Ld (4 nH, Q 8) from the vdd pin

In the benches the die's vss is the simulator's node 0 and the board's ground is a net of its own, board_gnd, to which the sources, the source port and the load return. The nodes in and out are unit-gain probes of the RF pins against board_gnd, so every figure is read as an instrument on the board would read it. The first form, with the board's ground as node 0, made the default solver several times slower (Design failures, "The die's vss as a node of its own").

Package on the extracted core
-----------------------------

Run Y took the package cases of finding R4-1 again with lna_decap drawn and Lg at 13 nH, at tt and slow_cold. "Without" is the same core with the decap's instance left out and the core drawn again.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - S21 at 2.14 GHz (dB)
     - S21 over the band (dB)
     - S11 over the band (dB)
     - K min, 0.1 to 10 GHz
   * - tt, with lna_decap
     - 13.94
     - 13.82
     - -13.04
     - 1.44 at 2.48 GHz
   * - tt, without
     - 11.08
     - 10.70
     - -13.33
     - 0.22 at 3.89 GHz
   * - slow_cold, with lna_decap
     - 13.15
     - 12.95
     - -11.51
     - 1.82 at 2.32 GHz
   * - slow_cold, without
     - 9.61
     - 9.14
     - -12.57
     - 0.37 at 3.81 GHz

With the decap, K is least just above the band at every corner (1.62 at 2.34 GHz at slow, 1.32 at 2.64 GHz at fast). There the output current on the die's supply reaches rfin through its pad and ESD diodes. The decap's own series resonance with the supply bonds (near 0.8 GHz) sets K only when the decap has no loss (1.04 at fast with an ideal 20 pF), and its rppd strips hold it at a Q near 2.

Package range on the final core
-------------------------------

This table takes the package cases of finding R5-1 again on the final core (extracted, with vss_out, the shield under rfin's pad, R_T of five strips and Lg at 12 nH) in its board model, from the lines that the package-range bench prints for each run (run AV, ``signoff sim signoff/tsuga_lna.toml package_range --samples 0`` at the four corners on commit 90b3215). S21, S11 and S12 are the worst over the band, K and mu the least from 0.1 to 10 GHz (250 points). lvdd is 1 nH unless named, and lvss 0.5 nH in the lvdd row. Finding R5-1 and the failure note "Choosing the return" give the core before the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Case
     - Corner
     - S21 (dB)
     - S11 (dB)
     - S12 (dB)
     - K min
     - mu min
   * - ideal vss and vss_out returns
     - tt
     - 13.06
     - -22.9
     - -47.2
     - 13.07
     - 1.093
   * - lvss 0.25 nH
     - tt
     - 13.22
     - -26.1
     - -50.8
     - 8.52
     - 1.093
   * - nominal, lvss 0.5 nH
     - tt
     - 13.37
     - -21.8
     - -44.0
     - 3.64
     - 1.093
   * - lvss 0.625 nH (one vss downbond lost)
     - tt
     - 13.46
     - -20.1
     - -41.3
     - 2.95
     - 1.093
   * - lvss 1 nH (two lost)
     - tt
     - 13.70
     - -15.9
     - -34.1
     - 2.18
     - 1.093
   * - lvdd 2 nH
     - tt
     - 13.16
     - -21.8
     - -44.0
     - 3.36
     - 1.093
   * - ideal vss and vss_out returns
     - fast
     - 13.41
     - -24.7
     - -47.9
     - 11.41
     - 1.070
   * - lvss 0.25 nH
     - fast
     - 13.59
     - -23.9
     - -51.8
     - 9.02
     - 1.070
   * - nominal, lvss 0.5 nH
     - fast
     - 13.79
     - -20.7
     - -44.3
     - 3.71
     - 1.070
   * - lvss 0.625 nH (one vss downbond lost)
     - fast
     - 13.90
     - -19.3
     - -41.6
     - 2.99
     - 1.070
   * - lvss 1 nH (two lost)
     - fast
     - 14.25
     - -15.5
     - -34.5
     - 2.19
     - 1.070
   * - lvdd 2 nH
     - fast
     - 13.64
     - -20.7
     - -44.3
     - 3.41
     - 1.070
   * - ideal vss and vss_out returns
     - slow_cold
     - 12.16
     - -21.1
     - -47.4
     - 17.34
     - 1.127
   * - lvss 0.25 nH
     - slow_cold
     - 12.25
     - -23.5
     - -50.3
     - 8.12
     - 1.127
   * - nominal, lvss 0.5 nH
     - slow_cold
     - 12.34
     - -22.3
     - -43.6
     - 3.51
     - 1.127
   * - lvss 0.625 nH (one vss downbond lost)
     - slow_cold
     - 12.37
     - -20.6
     - -40.9
     - 2.85
     - 1.127
   * - lvss 1 nH (two lost)
     - slow_cold
     - 12.46
     - -16.5
     - -33.8
     - 2.12
     - 1.127
   * - lvdd 2 nH
     - slow_cold
     - 12.05
     - -22.3
     - -43.6
     - 3.25
     - 1.127

Over the range the least K (2.00 at slow_cold, lvss 1 nH, lvdd 2 nH) sits at the top of the sweep, 10 GHz, and the least mu (1.07 at fast to 1.13 at slow_cold) at its foot, 0.1 GHz, where it does not move with the package. That comes from one scratch run of the bench's deck at slow_cold with both sweeps written out; what sets K at 10 GHz was not traced.

CI cost
-------

Run X compared each cheaper bench with its old setting at the same corner, on the extracted core of commit 22fbffd (no package), one run each. CPU is the sum of the run log's "Total analysis time" lines (ngspice's rusage after each analysis). The old function and compress figures at tt and fast are from run W.

.. list-table::
   :header-rows: 1
   :widths: 11 9 22 22 12 24

   * - Bench
     - Corner
     - Old setting and figure
     - New setting and figure
     - CPU s, old to new
     - Note
   * - function
     - slow_cold
     - 200 ns, 10 ps, gear: 12.4996 dB
     - 100 ns, 25 ps, trapezoidal: 12.502 dB
     - 359.8 to 128.6
     - At 25 ps, gear read 12.191 dB (100 ns or 200 ns alike) and 15 ps gear 12.336 dB, so the loss is gear's damping, not the shorter run.
   * - function
     - tt, fast
     - 13.1469 and 13.2191 dB
     - 13.152 and 13.227 dB
     - 93.6 and 97.1 new
     -
   * - compress
     - slow_cold
     - 10 ps, gear: 0.3326 dB (12.5065 and 12.1740 dB)
     - 25 ps, trapezoidal: 0.3093 dB (12.505 and 12.196 dB)
     - 374.6 to 209.0
     - 25 ps gear read 0.042 dB for 367.8 s.
   * - compress
     - tt
     - 0.1897 dB (13.1510 and 12.9613 dB)
     - 0.1714 dB (13.155 and 12.984 dB)
     - 209.3 new
     -
   * - wake
     - slow_cold
     - 25 ps, gear: 137.54 ns
     - 40 ps, gear: 138.01 ns
     - 448.3 to 309.6
     - Trapezoidal read 138.75 ns at 40 ps and 137.19 ns at 50 ps. The EN-low current (a few nA of leakage) read 3.57 and 5.43 nA, which no row judges.
   * - startup
     - slow_cold
     - ramp cap 1 us, step cap 1 ns: 6.828057 mA, ratio 1.0000
     - 10 us and 2 ns: 6.8281 mA, ratio 1
     - 263.4 to 71.7
     -
   * - release
     - slow_cold
     - 1 ns: 6.828057 mA after release, 505.729 uA held
     - 2 ns: 6.8281 mA, 505.73 uA
     - 165.7 to 64.7
     -

The power, sparams and stability benches are unchanged. Run W, the whole signoff run of 22fbffd on four cores beside three other jobs, spent 1756, 1422, 1483, 1022 and 571 s of wall time in the wake, function, compress, startup and release runs (four corners each) and 652 s in the 84 sparams runs.

CI cost on the packaged core
----------------------------

With the package the whole CI run of commit 7a1460d (run AE) took 1481 s, and its spec runs spent about 5,650 CPU s (wake 1801, compress 1080, sparams 965, function 676, release 654, startup 386, power 53, stability 24; the model bench's decks print no CPU time). The default solver was slow on the packaged core, because the die's vss was a node of its own, and the release bench at fast alone took 415 s. Run AF compared each change at one corner; the function and compress windows were read from run AE's waveforms at all four corners. CPU is summed from the run logs as above.

.. list-table::
   :header-rows: 1
   :widths: 11 9 24 26 12 18

   * - Bench
     - Corner
     - Before (run AE)
     - After (run AF)
     - CPU s, before to after
     - Change
   * - sparams
     - tt
     - S21 13.940408 dB at 2.14 GHz, band table as after
     - 13.940408 dB; S21, S11 and NF at the three frequencies equal to two decimals
     - 9.4 to 7.5
     - die's vss as node 0
   * - sparams
     - slow, 20 samples
     - one sample took 100 s of gmin steps
     - that sample found no operating point; at gmin 1e-11 S21 13.23345 dB as before, all 20 samples (and 20 at slow_cold) converge
     - 202 for the 21 runs
     - node 0, gmin 1e-11
   * - stability
     - tt
     - K 1.437825, \|Delta\| 0.908402
     - the same
     - 6.2 to 5.1
     - node 0
   * - power
     - tt
     - 11.622 mW
     - 11.622 mW
     - 53.3 to 41.4
     - node 0
   * - wake
     - tt
     - 109.25 ns
     - 109.25 ns
     - 441.0 to 353.5
     - node 0
   * - function
     - tt
     - 13.8815 dB over 100 ns
     - 13.8815 dB over 100 ns; windows ending at 60 ns read the four corners' gain within 0.0004 dB
     - 163.3 to 134.8 (100 ns)
     - node 0, 60 ns
   * - compress
     - tt
     - 0.2596 dB over 80 ns
     - 0.2597 dB over 80 ns; windows ending at 60 ns read the four corners' gain loss within 0.001 dB
     - 279.9 to 233.0 (80 ns)
     - node 0, 60 ns
   * - startup
     - tt
     - ramp cap 10 us, step cap 2 ns: 9.684952 mA, ratio 1, 0.046068 uA with EN low
     - 50 us and 10 ns: 9.684952 mA, ratio 1, 0.046069 uA
     - 94.0 to 36.3
     - node 0, longer caps
   * - release
     - fast
     - 2 ns: 10.17657 mA released, 1416.658 uA held
     - node 0: the same at 2 ns (90.4 s) and at 10 ns
     - 415.3 to 50.3
     - node 0, 10 ns cap
   * - model
     - tt
     - no value (its operating point failed)
     - 13.947 dB, 0.0069 dB from the transistors, IIP3 -9.82 dBm
     -
     - no solver options

At gmin 1e-11, set in the start-up and release benches after run AH, the decks of run AH's folders read the same currents to six digits at every corner, and the EN-low current at tt 0.046163 uA.

The whole CI run of commit 5479b64 (run AC) took 795 s on eight cores, and its spec runs 3,688 CPU s: wake 1482, sparams 825, compress 719, function 358, release 118, startup 118, power 37 and stability 31 (the model bench's decks print no CPU time; its four runs took 16 to 20 s of wall time each). That is about 31 minutes on two cores, within the 45 asked, and 795 s is within the 15 minutes asked on eight. Run AL, on the commit of these documents with nothing else running, took 840 s. The spec runs' 552 s of wall time are set by the four wake-up runs (356 to 416 s each), which start after the 84 sparams runs (129 s).

With the return pin, the package-range bench and its fault, the whole CI run of commit 61cc4b4 (run AZ) took 819 s on eight cores with one gain sweep beside it: 699 s for ``signoff/tsuga_lna.toml``, of which 576 s were spec runs and 122 s its four faults. The spec runs' analysis time summed from their logs is about 3,520 s: wake 1385, sparams 722, compress 693, function 336, release 209, startup 130, power 31 and stability 16, about half an hour on two cores. The package-range bench prints no analysis time, since each reset starts it again; run AV took 68 s of wall time for its four corners on four cores. The model's four runs took 16 to 25 s of wall time each.

Crossings
---------

Run I took the crossings of process, passives, supply and temperature beyond the four sign-off corners, once and outside CI. sparams ran on the extracted core and the bias testbench (bias_tb) on its schematic, both on the drawn core without its package at B = 32. The RF path and buffer testbenches ran on the second circuit at B = 16, whose input, cascode and buffer blocks are those of B = 32. No block stopped working and no row was missed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Crossing
     - S21 min (dB)
     - S11 max (dB)
     - NF max (dB)
     - idd (mA)
     - M1 VDS (V)
     - vb2 (V)
     - iref (uA)
   * - ff, typical passives, 1.08 V, 85 C
     - 12.98
     - -22.8
     - 2.64
     - 11.07
     - 0.310
     - 0.881
     - 855
   * - ss with bcs passives, 1.08 V, -40 C
     - 12.85
     - -22.5
     - 1.89
     - 9.07
     - 0.340
     - 1.067
     - 710
   * - ss with bcs passives, 1.08 V, 85 C
     - 12.80
     - -20.2
     - 2.65
     - 11.60
     - 0.331
     - 1.028
     - 897
   * - ff with wcs passives, 1.32 V, -40 C
     - 12.72
     - -18.4
     - 1.94
     - 7.71
     - 0.393
     - 0.993
     - 600
   * - ff with wcs passives, 1.32 V, 85 C
     - 13.00
     - -20.5
     - 2.67
     - 10.03
     - 0.325
     - 0.874
     - 773
   * - tt, 1.32 V, 85 C
     - 13.22
     - -25.2
     - 2.63
     - 11.13
     - 0.374
     - 1.002
     - 859
   * - ss, typical passives, 1.32 V, -40 C
     - 13.06
     - -25.0
     - 1.90
     - 8.07
     - 0.482
     - 1.207
     - 628

The testbenches show where headroom runs short, though no figure fails. With ss transistors and bcs passives at 1.08 V, VB2 runs out of room at -40 C (13 mV below VDD, x 108 mV under its level diode) and at 85 C the reference's Kx cascode sits at 167 mV of VDS against a VDSAT of 233 mV. The reference still holds M1's ratio to MB1 within 1.0 % there and S21 stays at 12.80 dB. At ff, 1.08 V and 85 C, and at ss with bcs passives at 85 C, the reference's output device is just under VDSAT (192 mV against 196 and 201 mV). At tt, 1.32 V and 85 C the whole circuit draws 11.13 mA, 14.7 mW, which the power row (tt, 1.2 V, 27 C only) does not judge. Over all crossings the ratio error stays within -1.0 to +0.9 %, the M4 replica error within -1.6 to -3.1 %, the reference reaches 90 % within 14 to 25 ns of the enable edge, and the buffer testbench keeps M4 at least 106 mV above VDSAT.

Runs
----

Runs A to E are of the first circuit, on the schematic, apart from C2. Runs C2 and F to X are of the second circuit drawn without its package, extracted unless marked schematic, runs Y to AL of the core in its package before the return pin of finding R5-1, and runs AM to BA of the core with its return pin, extracted unless marked otherwise. Run AZ is the CI run that the README and the datasheet cite, and run BA the CI run of the final commit.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - A
     - ``signoff run signoff/tsuga_lna.toml``, schematic, all corners with ten mismatch samples on sparams, 2026-12-24
   * - B
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 50``, schematic, outside CI
   * - C
     - ``signoff sim signoff/tsuga_lna.toml resistor_ratio --corner C`` for each corner, outside CI
   * - C2
     - as C, on the second circuit at B = 32, with the deck holding the reference's own supply at 0 V
   * - D
     - ``/usr/bin/time signoff sim signoff/tsuga_lna.toml wake --corner slow_cold`` (and startup), outside CI
   * - E
     - ``bash .ci/run`` in a fresh clone with an empty HOME, 2026-12-24
   * - F
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 0 --at vdd=1.08,1.32`` and the same without ``--at``, on the drawn core without its package at B = 32
   * - G
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 50 -j 2``, which runs -40 C and 85 C as the spread rows ask, default seeds, on the second circuit's extracted core at B = 16, at B = 32 before the reference joins and the gate strap were drawn, and at B = 32 with them (the circuit of runs J and L)
   * - H
     - ``time signoff sim signoff/tsuga_lna.toml wake --corner slow_cold --samples 0``, on the second circuit's extracted core at B = 16
   * - I
     - ``signoff sim benches/crossings.toml sparams --corner C --samples 0`` for each crossing, and ``ngspice -b -D process=P -D passives=X -D supply=V -D temperature=T ../../benches/blocks/B.sp`` for each block testbench in a folder of its own
   * - J
     - ``signoff run signoff/tsuga_lna.toml -j 8`` on the drawn core without its package at B = 32, 2026-12-24, ending SIGNOFF FAIL on the start-up rows alone, because the startup bench's hold switch sat on a node that the pbias port had renamed (Design failures, "Hold switch left on a renamed node"). Every other row was met, and its figures stand for this circuit. The start-up rows and the fault come from run L
   * - K
     - ``signoff run signoff/lna_core.toml`` on the circuit of run J, ending SIGNOFF PASS
   * - L
     - ``bash .ci/run`` in a fresh clone beside ../shared with an empty HOME, on the circuit of run J, 2026-12-24, ending SIGNOFF OPEN (model_agreement pending), exit 0
   * - M
     - ``bash .ci/run`` in a fresh clone of a later commit of the circuit of run J beside ../shared with an empty HOME, 2026-12-24, exit 0 after 2351 s: 103 tests pass, the rule script passes, ``signoff/lna_core.toml`` ends SIGNOFF PASS (area 82636 um2) and ``signoff/tsuga_lna.toml`` SIGNOFF OPEN with model_agreement its only open row, the spread at 1.40 dB and the start-up fault caught
   * - N
     - ``bash .ci/run`` in fresh clones of two later commits of the same circuit (the rule cases and the layout script tidied, the GDS unchanged shape for shape) beside ../shared with an empty HOME, 2026-12-24, exit 0 after 2388 s and 2575 s, with the same figures as run M
   * - O
     - ``bash .ci/run`` in a fresh clone of commit 17d9139 (the same circuit and GDS as run N) beside ../shared with an empty HOME, 2026-12-24, exit 0 after 2418 s (1688 s in the spec runs of ``signoff/tsuga_lna.toml``, 667 s in its fault): 103 tests pass, the rule script passes, ``signoff/lna_core.toml`` ends SIGNOFF PASS (area 82636 um2) and ``signoff/tsuga_lna.toml`` SIGNOFF OPEN with model_agreement its only open row, S21 at 2.14 GHz from 12.18 to 13.59 dB over the corners and samples (spread 1.40 dB), S11 at worst -21.08 dB, and the start-up fault caught
   * - P
     - ``bash .ci/run`` in a fresh clone of commit 709f560 (the layout script tidied, the GDS unchanged shape for shape) beside ../shared with an empty HOME, 2026-12-25, exit 0 after 2530 s (1823 s in the spec runs, 632 s in the fault), with the same figures as run O
   * - Q
     - ``signoff sim signoff/tsuga_lna.toml model --corner C --samples 0`` at tt, slow, slow_cold and fast on commit 4155bfe, 2026-12-25, and once with ``--schematic`` at tt. The model's S21 at 2.14 GHz lies 0.022, 0.029, 0.030 and 0.015 dB from the extracted circuit's (0.017 dB on the schematic), its NF within 0.04 dB, and its IIP3 is -7.31, -7.74, -10.04 and -7.06 dBm
   * - R
     - ``bash .ci/run`` in a fresh clone of commit 20899ea beside ../shared with an empty HOME, 2026-12-25, exit 0 after 1272 s (1052 s in the spec runs of ``signoff/tsuga_lna.toml``, 137 s in its two faults): 166 tests pass, the rule script passes, ``signoff/lna_core.toml`` ends SIGNOFF PASS (area 82636 um2, its layout fault caught) and ``signoff/tsuga_lna.toml`` ends SIGNOFF PASS, with model_agreement 0.015 to 0.030 dB, iip3_slow -7.74 dBm, wake-up 80.19 to 137.54 ns, the spread at 1.40 dB, and the start-up and tank faults caught
   * - S
     - Step and bench-split study on the extracted core, 2026-12-25: function and compress at slow_cold with a 20 ps step in a scratch copy of commit dfaeceb, wake at a 25 ps step at slow_cold and fast, startup and release at slow_cold, on the bench edits of commit afbd5c5 (Design failures, "CI time")
   * - T
     - ``signoff sim benches/long.toml cycling --corner C --samples 0`` at slow_cold and fast on the extracted core, deck of commit 6374406 and reader of commit 56ddbfa, 2026-12-25, one thread each, 4287 s and 4154 s. Wake-up 138.00 ns in the first cycle and at most 139.04 ns (cycle 9) at slow_cold, 80.47 and 80.88 ns at fast; settled levels within 0.029 and 0.023 dB over the ten cycles; EN-low current at most 0.915 and 0.862 uA. Rows cycling_wake and cycling_off_current met at both corners
   * - U
     - ``make touchstone CORNER=C`` (``signoff sim benches/long.toml touchstone``) at tt, slow, slow_cold and fast on the extracted core, commit 4656fab, 2026-12-25, 28 to 77 s each. NF at 50 ohm matches the sparams bench of run P to four decimals; S22 at 2.14 GHz -7.75, -8.62, -9.31 and -6.93 dB; NFmin 1.72, 2.08, 1.49 and 1.36 dB
   * - V
     - ``make gain_sweep CORNER=tt`` on the extracted core, deck of commit a72fcdf (unchanged at 4656fab), 2026-12-25, 5404 s on one thread: gain 13.147 dB at -40 dBm, 12.961 dB at -25 dBm, input P1dB -18.5 dBm
   * - W
     - ``signoff run signoff/tsuga_lna.toml -j 4`` on commit 22fbffd (the core without its package), 2026-12-25, beside three other jobs on the machine: SIGNOFF PASS after 2035 s (1769 s of spec runs, 264 s of faults)
   * - X
     - Step comparisons on the extracted core of commit 22fbffd, 2026-12-25: scratch copies of the function, compress, wake, startup and release decks with the old and the new settings, ``signoff sim signoff/tsuga_lna.toml B --corner slow_cold --samples 0`` once each (function and compress also at tt and fast)
   * - Y
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner C --samples 0`` and the same for stability at the four corners on commit 6a06f93 (merged as e4b80f5), 2026-12-25, then the same with tests/faults/decap_left_out_of_core.patch applied to a copy and the core drawn again ("without"); sparams at slow with ten samples at -40 C (S21 at 2.14 GHz 13.02 to 13.78 dB), wake at slow_cold (144.49 ns) and power (11.622 mW)
   * - Z
     - ``signoff sim signoff/tsuga_lna.toml model --corner C --samples 0`` at the four corners and ``make two_tone CORNER=slow`` on commit e4b80f5, 2026-12-25: model S21 within 0.0099, 0.0212, 0.0226 and 0.0036 dB of the transistors at tt, slow, slow_cold and fast, IIP3 -9.80, -10.44, -11.86 and -9.32 dBm
   * - AA
     - The kit's antenna deck (``run_drc.py --antenna_only``, one thread) and LVS (``run_lvs.py --run_mode=deep``) on the drawn core of commit 7e10119, once, outside CI, 2026-12-25
   * - AB
     - Bench studies on the packaged core of commit b55a872, 2026-12-25: scratch copies of the wake, function, compress, startup, release and power decks with each solver, step and length tried, one ``signoff sim`` each at slow_cold (wake and power also at tt)
   * - AC
     - ``bash .ci/run`` in a fresh clone of commit 5479b64 beside ../shared with an empty HOME, 2026-12-25, with the gain sweep of run AG on one core beside it: exit 0 after 795 s (26 s of installs and tables, 225 tests pass, 66 s for ``signoff/lna_core.toml``, SIGNOFF PASS, and 654 s for ``signoff/tsuga_lna.toml``, SIGNOFF PASS, of which 552 s were spec runs and 101 s its three planted faults, all caught)
   * - AE
     - The project's CI run of commit 7a1460d, 2026-12-25 (and ``bash .ci/run`` in a fresh clone of it beside ../shared with an empty HOME): exit 2 after 1481 s, ``signoff/lna_core.toml`` SIGNOFF PASS, ``signoff/tsuga_lna.toml`` SIGNOFF FAIL on model_agreement alone (the model's operating point at tt and slow_cold), every other row met and the three faults caught
   * - AF
     - Comparisons of the die's vss as node 0 and the new step settings on the working tree after 7a1460d (committed as 0a177f8 and d1ddc7d), 2026-12-25: ``signoff sim signoff/tsuga_lna.toml B --corner tt --samples 0`` for sparams, stability, power, wake, function, compress, startup and model, release at fast; scratch copies of the startup and release decks with the longer caps; the function and compress windows read from run AE's waveforms; ``signoff sim signoff/tsuga_lna.toml sparams --corner C -j 2`` at slow and slow_cold with their 20 samples
   * - AG
     - Outside CI on the tree of commit 0a177f8, 2026-12-25: ``make touchstone CORNER=C`` at the four corners (S22 at 2.14 GHz -9.50, -9.64, -10.57 and -9.29 dB, S12 -24.9 to -25.4 dB), ``make gain_sweep CORNER=tt`` (13.85 dB at -40 dBm, 13.59 dB at -25 dBm, input P1dB -19.67 dBm, about 95 minutes on one thread), ``make two_tone CORNER=slow`` (-10.59 and -10.64 dBm at -35 and -30 dBm a tone, IM3 slope 2.98, 20 minutes) and ``signoff sim signoff/tsuga_lna.toml model --corner slow --samples 0`` (IIP3 -10.45 dBm)
   * - AH
     - ``bash .ci/run`` in a fresh clone of commit d1ddc7d beside ../shared with an empty HOME, 2026-12-25: SIGNOFF FAIL on the start-up rows at slow_cold alone (the ramp stopped at rfin's ESD diode, Design failures, "Start-up ramp stopped at an ESD diode"), spec runs 604 s and 3,756 CPU s, faults 83 s; the start-up and release decks were then run at each corner from its run folders with gmin at 1e-11
   * - AI
     - ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 0 --schematic`` on commit 5479b64, 2026-12-25: S21 over the band 14.39 dB, S11 -10.04 dB, NF 2.14 dB
   * - AK
     - ``make -j2 cycling`` (``signoff sim benches/long.toml cycling --corner C --samples 0`` at slow_cold and fast) on the tree of commit 5479b64 with the cycling deck at KLU and a 40 ps step, 2026-12-25, about 65 minutes a corner: slow_cold longest wake-up 151.76 ns (cycle 1), settled levels within 0.011 dB, at most 3.093 uA with EN low; fast no figure (cycle 1 still moved by 0.13 dB over its last 200 ns)
   * - AL
     - ``bash .ci/run`` in a fresh clone of commit 0c4e40e beside ../shared with an empty HOME and nothing else running, 2026-12-25: exit 0 after 840 s (30 s of installs and tables, 225 tests pass, 75 s for ``signoff/lna_core.toml`` and 669 s for ``signoff/tsuga_lna.toml``, of which 554 s were spec runs and 116 s its faults), both SIGNOFF PASS with spec tables equal to run AC's, 3,630 CPU s in the spec runs
   * - AM
     - ``signoff run signoff/lna_core.toml`` on commit e9b1cd0 (the core drawn with vss_out), 2026-12-25: SIGNOFF PASS, LVS 389 devices and 8 ports, core_s21 12.335 dB at slow_cold, area 82636 um2, the layout fault caught by LVS; the same with tests/faults/decap_left_out_of_core.patch and with the decap's return on vss applied to scratch copies, DRC, LVS and extraction passing in both
   * - AN
     - ``signoff sim -j 1 signoff/tsuga_lna.toml sparams --corner tt --at temp=-40 --samples 50`` on the tree of commit 4b9ad06, extracted, 2026-12-25, default seeds: S21 at 2.14 GHz 13.05 to 13.78 dB, sigma 0.171 dB
   * - AO
     - ``signoff sim -j 1 benches/long.toml ideal_return --corner slow_cold --samples 10`` on commit a5cd613, extracted, 2026-12-25: S21 at 2.14 GHz with ideal ground returns 12.11 to 12.58 dB
   * - AP
     - ``signoff sim -j 1 signoff/tsuga_lna.toml model --corner C --samples 0`` at slow, slow_cold and fast on the tree of commit 12d7e14, extracted, 2026-12-25: model S21 within 0.019, 0.018 and 0.0015 dB of the transistors, IIP3 -8.55, -10.19 and -8.26 dBm
   * - AQ
     - ``make two_tone CORNER=C`` at slow, slow_cold and fast, extracted, deck and core of commit 4b9ad06 (slow and fast run on the tree of 2198ba5, with the same deck and core), 2026-12-25, one thread each, about 20 minutes at slow and fast and 75 at slow_cold
   * - AR
     - ``make cycling CORNER=C`` (``signoff sim benches/long.toml cycling --corner C --samples 0``) at slow_cold and fast on commit c103137, extracted, 2026-12-25, one thread each, 77 and 76 minutes: longest wake-up 138.67 ns (cycle 1) and 81.15 ns (cycle 7), at most 3.098 and 4.165 uA with EN low, both rows of benches/long.toml met
   * - AS
     - ``signoff sim -j 1 signoff/tsuga_lna.toml wake --corner slow_cold --samples 0`` on the tree of commit c103137, extracted, 2026-12-25: wake-up 138.67 ns
   * - AT
     - The kit's KLayout LVS (``run_lvs.py --run_mode=deep``, one run) on the core drawn at commit 4b9ad06, once, outside CI, 2026-12-25, against the block files with their X lines written as M, C and R, then with the four end-dummy groups entered
   * - AU
     - A scratch .sp deck (0.1 to 10 GHz and the band) on the extracted netlist of commit c2b82af's core, with each candidate of Design failures, "Choosing the return", made by hand in that netlist and the board, 2026-12-25, at tt, and at the four corners for Lg and the package range of the chosen return
   * - AV
     - ``signoff sim -j 4 signoff/tsuga_lna.toml package_range --samples 0`` on commit 90b3215, extracted, 2026-12-25, 68 s for the four corners; and the nine-pair bench of commit 2198ba5 on a scratch copy with tests/faults/pad_shield_on_vss.patch applied, and one with the decap's return on vss
   * - AV2
     - ``signoff sim -j 4 signoff/tsuga_lna.toml resistor_ratio --samples 0`` on commit 90b3215, 2026-12-25
   * - AW
     - ``make touchstone CORNER=C`` at tt, slow, slow_cold and fast on the tree of commit 12d7e14, extracted, 2026-12-25, about a minute each: S22 at 2.14 GHz -9.20, -10.30, -11.11, -8.24 dB, NFmin 1.83, 2.25, 1.61, 1.42 dB, S12 -44.4, -43.8, -43.9, -44.7 dB
   * - AX
     - ``make gain_sweep CORNER=tt`` on the tree of commit fe3de7a, extracted, 2026-12-25, 76 minutes on one thread: gain 13.45 dB at -40 dBm and 13.26 dB at -25 dBm, input P1dB -18.94 dBm (output -6.50 dBm)
   * - AY
     - ``signoff sim -j 1 signoff/tsuga_lna.toml B --corner slow_cold --samples 0`` for startup, release, compress and function, and power at tt, on the tree of commit e57efe4, extracted, 2026-12-25: every row met (startup 6.83 mA and ratio 1.000, release 6.83 mA and 505 uA held, compression 0.316 dB, transient gain 12.47 dB, power 11.62 mW); and ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --schematic --samples 0`` on the tree of commit 90b3215, schematic: S21 over the band 13.97 dB, S11 -11.37 dB, NF 2.14 dB
   * - AZ
     - ``bash .ci/run`` in a fresh clone of commit 61cc4b4 beside ../shared with an empty HOME, 2026-12-25, with the gain sweep of run AX on one core beside it: exit 0 after 819 s (33 s of installs and tables, 256 tests pass, the rule script and the antenna deck pass, 31 s for ``signoff/lna_core.toml``, SIGNOFF PASS, and 699 s for ``signoff/tsuga_lna.toml``, SIGNOFF PASS, of which 576 s were spec runs and 122 s its four planted faults, all caught: decap_left_out_of_core and tank_cap_input_block_size by s21_band, startup_pullup_inverted_enable by startup_release and pad_shield_on_vss by range_stability_k)
   * - BA
     - ``bash .ci/run`` in a fresh clone of commit a9d7fdf (documents, fault notes' text, the ideal-return bench's save line and the model bench's band table reusing its intercepts, since run AZ) beside ../shared with an empty HOME and nothing else running, 2026-12-25: exit 0 after 715 s (23 s of installs and tables, 256 tests pass, 26 s for ``signoff/lna_core.toml`` and 621 s for ``signoff/tsuga_lna.toml``, of which 512 s were spec runs and 109 s its four faults), both SIGNOFF PASS with spec tables equal to run AZ's
