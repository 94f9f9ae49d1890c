Design failures
===============

Buffer follower sized for gm3 alone
-----------------------------------

M3 was first 80 um wide, enough for gm3. At slow_cold its threshold with body effect pulled the follower node down to 0.32 V, which left M4 only 37 mV above VDSAT at the trough of a 200 mV swing. M3 went to 120 um, which gives 65 mV (85 mV in a transient) for 29 fF more at LD. Block figures here and below come from each block's own testbench in benches/blocks, at tt unless a corner is named, and runs are named as in the design review.

Output coupling capacitor over the MIM size limit
-------------------------------------------------

One 10 pF cap_cmim is larger than the kit allows for one MIM (5625 um2, rule MIM.g). Cout is two 60 um by 60 um plates in parallel. A first pair of 58 um plates fell to 9.1 pF at cap_bcs (8.2 ohm at 2.14 GHz), so the plates were made larger.

Tank tuned on the overall gain peak
-----------------------------------

C_T was first sized so that the gain from the source to LD peaked at 2.14 GHz. The input network's gain falls with frequency and pulled that peak down, so the tank alone sat at 2.31 GHz. C_T is now sized on the tank alone, driven by a current, and resonates at 2.15 GHz.

Replica finger wired to ground
------------------------------

In the buffer's own testbench one of the four M4 replica fingers had its drain on ground, so M4 ran at 4.05 mA instead of 3.2 mA. The operating point printout showed it at once.

Noise vectors lost to a save list
---------------------------------

With a save list in force, ngspice's .noise kept neither inoise_spectrum nor the per-device onoise vectors, and the NF expression failed. The testbenches now run .noise with no save list in force and ask for the per-device summary with the points-per-summary argument.

Corner chosen with .if around .lib
----------------------------------

A testbench that chose its corner with ``.if`` around ``.lib`` lines loaded the tt models whatever the corner, and ``alterparam`` with ``reset`` does not reload a library either. Block testbenches now carry their corner lines at the top, and the sign-off benches take their models from signoff.

Circuit temperature changed from .control
-----------------------------------------

The attenuator known-answer deck first ran both temperatures from one ``.control`` block with ``option temp``. The analysis reported the new temperature, but the resistors kept their noise at the first one, so the 85 C case read 10.00 dB instead of 10.83 dB. Each temperature is now a deck of its own with ``.temp``.

R_ref as whole strips in series
-------------------------------

With the unit rppd strip (2 um by 4 um, about 555 ohm), one strip in series gives 68 uA a unit and two give 29 uA, against the 50 uA the M1 finger was sized for. R_ref is now one strip in series with four in parallel (about 690 ohm, 142 mV at tt). Every piece is still the same unit strip, so R_T/R_ref stays at 0.1600 over the corners.

MB1 as a diode under MB2
------------------------

With MB1's gate on its own drain under the replica cascode, MB2 had too little VGS (VDD - vb1) to carry iref. The iref node rose to VDD, the reference's output device fell into triode, and MB1 got 30 uA at tt and 2.3 uA at slow_cold. MB1's gate now sits on MB2's drain. MB2 then leaves saturation at tt and fast, where x is above vb1, which leaves a ratio error of +2.7 % at tt and +4.8 % at fast.

Two ports on one node
---------------------

With MB1's gate on MB2's drain, iref and vb1 are one node, and a subcircuit cannot join two ports without an element. A short rppd strip (about 300 ohm) joins them, adding 3 % to R_B in the gate's time constant.

M4 replica chain running high
-----------------------------

A 1:2 PMOS mirror into the M4 replica gave 230 uA instead of 200 uA (3.65 mA in M4), because the NMOS copy of vb1 sits at a higher VDS than MB1. The mirror is now 1:1.75. M4 itself still sits at a lower VDS than its diode-connected replica, so at slow_cold it carries 12 % less than 16 times the replica. That is left for the corners work.

Unit gm following the supply
----------------------------

The constant-gm loop holds gm R_ref only within -8 % and +6 % over the corners. At tt alone it moves -6.2 % at 1.08 V and +5.3 % at 1.32 V, because the Kx device at L 0.13 um has gm/gds near 17 and its VDS follows VDD. Fixed in the second circuit with an NMOS cascode on the Kx drain (see below).

Bias lines slower than planned
------------------------------

Over the four corners, vb1 and vb3 settle to 1 % 50 to 57 ns after iref, against 20 ns in the plan, because M1's gate charges through R_B out of iref, so vb1 droops and recovers with the gate's time constant. The wake-up row still holds with 139 ns at slow_cold, so this is left as it is.

S21 spread over corners and mismatch
------------------------------------

In the first whole-circuit run (run A, schematic) S21 at 2.14 GHz spans 11.37 dB (slow_cold) to 15.00 dB (fast), 3.63 dB against 3 dB. The nominal corners alone span 2.77 dB. M1 carries 2.96 mA at slow_cold and 5.45 mA at fast, A_in falls from 1.59 to 1.37, and the mismatch sigma is 0.19 dB at tt in ten samples and 0.26 dB in fifty (run B). The second circuit (below) closes the spread.

Block testbench corners sharing a folder
----------------------------------------

Two corners of the bias testbench run in one folder shared the generated corner header, so the fast run read slow_cold's models. Each corner now runs in a folder of its own.

Second circuit and the drawn core
=================================

Figures here are from the block testbenches, from ``signoff sim signoff/tsuga_lna.toml BENCH --corner C`` on the extracted core (``--schematic`` where marked), or from the CI runs named in the design review.

Reference cascode diode in triode
---------------------------------

The gate of the Kx cascode comes from a diode of its own. At L 2 um the diode's temperature drift put the cascode into triode at slow, and one 1.5 um by 0.13 um diode moved the Kx drain by its own 9 mV of mismatch (0.8 % of current). The diode is now 1.5 um by 1 um.

Kx cascode at minimum length
----------------------------

The NMOS cascode on the Kx drain (XNK) first had L 0.13 um, where its gm/gds is near 17, and the Kx drain still moved 20 mV over the supply range. At L 1 um (gm/gds 33) it holds the drain near 0.3 V. At that length and 1.4 uA/um it let the Kx drain rise 90 mV at slow, which left the cascode in triode. It now runs at 5.4 uA/um, close to the density of its gate diode, so the two drift together with temperature.

Cascoded Kx diode
-----------------

The output and 1x drains of the PMOS mirror followed VDD one for one, which alone moved the current by 3 % over the supply range, so both got PMOS cascodes. Cascoding the Kx side's diode as well, with its gate on the cascode drain, left the operating point without a solution at several corners. That side stays a plain diode, so XP1M and XP3M sit at 0.25 V of VDS against the diode's 0.5 V and carry about 3 % less, a fixed ratio that R_ref absorbs.

Cascode gate bias following the supply
--------------------------------------

XNG draws the PMOS cascode gate's 25 uA from pcasp. As a unit at L 0.13 um its drain followed VDD and moved the mirror's VDS by 38 mV over the supply range. It is now 1.5 um by 2 um.

Kx cascode gate late at wake-up
-------------------------------

The Kx cascode gate carries about 0.8 pF. Fed from half a PMOS unit (25 uA), vcasn came up 40 ns late at slow_cold, after XNK's gate capacitance had dragged it down at the start. Charged from its 50 uA branch at every wake-up, it still held the start back by 40 ns at slow_cold. The gate is now fed by one whole PMOS unit behind its cascode (XPK and XPKC), and XD3 parks it at VDD while EN is low.

Start-up too weak at slow_cold
------------------------------

With the cascodes in the reference, XS1 alone (pbias to nbias) could not lift the loop out of its dead state at slow_cold, because its source sits on nbias. XS7 now pulls pbias down, XS5 pulls the PMOS cascode gate down and XS6 lifts the Kx cascode gate while kick is high.

Replica cascode offset from DIBL
--------------------------------

MB2 sits at 0.25 V of VDS and M2 at 0.8 V. With DIBL near 60 mV/V, MB1's drain sat 34 mV below X at M2's own density. MB2 got sixteen fingers for the current of eleven units (22 for fifteen since the mismatch repair below), and what is left moves with VDD by under 10 mV.

Dead state of the mirror
------------------------

With VB2 low, the mirror had a second stable state: MB2 and XNCC off, no current into XPB, and iref at VDD. A follower (XVU) lifts VB2 out of that state and is off in operation, where iref sits 0.3 V or more below VB2. Since XPB took its gate from pbias it lifts VB2 whenever the reference runs, and XVU stays for a reference that comes up before XPB does.

M4 replica mismatch
-------------------

The M4 copy first used two M1 units, whose 5 mV of mismatch moved M4 by 5 %, and a sense pair of 1 um by 0.26 um that alone was worth 9 % of M4's current. The copy is now four units under six M2 fingers and the pair is long.

Cascode ringing through its gate route
--------------------------------------

In the RF path testbench, 0.3 nH of route between the VB2 bypass and M2's gate made the cascode oscillate near 25 GHz in the plain MOS model. A 25 ohm rppd stopper (XRG) at M2's gate damps it up to 1 nH of route.

Tank tuned below the band
-------------------------

The tank's peak first sat below the band once the buffer's gate and M2's drain were counted. C_T is now sized on the tank with those loads, and with Ld at 4 nH it peaks at 2.14 GHz.

Probes lost on the extracted core
---------------------------------

With the board model as a subcircuit around lna_core, signoff did not map the benches' probes into the extracted netlist, and every device probe (@n.xboard.xcore...) failed there. The board is now a fragment included at the deck's top level, and the benches read labelled nets (for example v(xcore.xbuffer.src)) and board parts instead of device names.

Input match moved by the drawn gate node
----------------------------------------

The extracted core adds about 43 fF at M1's gate (27 fF of it from Cin's bottom plate on g), which pulled the input resonance below the band. Lg on the board went from 14.5 nH to 13.5 nH, and extracted sparams at tt on the drawn core at B = 16 then gave S11 of -22.2 dB at worst over the band. Lg has since moved with the package, to 12 nH.

Reference rows too long for the tie rule
----------------------------------------

The first drawing had ties only at the ends of the reference rows, so their middle N+ lay more than 20 um from a substrate tie (LU.b). The project's rule script found it. Long rows now carry a tie in the middle, and ties run under the RF rows and along the whole buffer.

Tracks of two nets at one height
--------------------------------

Rows placed side by side gave two nets' tracks the same height, and they met where they ran to the spine column, which LVS reported as shorts. Every bias row now lies in one column left of the spines, each track starts at its first via, and the spines sit at a 1.2 um pitch.

Bias MIM straps crossing
------------------------

The Metal4 straps from the bias MIM plates to their spines first crossed each other, shorting vb3 to vss. The straps are now staggered.

Wiring capacitance slowing the start-up
---------------------------------------

On the first extracted core (B = 16) the wake-up time at slow_cold rose from 115.5 ns (schematic) to 200.9 ns, with the reference reaching 90 % at 107 ns instead of 28 ns. The drawn lines carry about 80 fF on kick, 290 fF on pbias and 260 fF on nbias, which the 1.7 uA of XS3 (L 10 um) charged slowly. XS3 is now L 4 um, about 4 uA, and XS2 still holds kick low against it once the reference runs. Run H of the design review then gives 142.2 ns (reference at 90 % after 47.7 ns).

Floating dummy strip
--------------------

The dummy strips at the ends of the R_ref and mirror strip groups were shorted along their length but tied to nothing. In the CI run on the first drawn core, 4 of 80 mismatch samples of sparams found no operating point (singular matrix at the dummy's node), and every bench fell back on ngspice's transient operating point. The dummies now sit on vss (R_T's on ld), and the operating point converges directly.

Planted fault on a stale layout
-------------------------------

The start-up fault patches the schematic only. In its copy the old layout no longer matched, LVS failed there, the extracted nets lost their names and the startup bench could not read xcore.x. The fault now redraws the layout in the copy (``build = "make layout"``), which follows the patched schematic because the layout script reads its nets from it.

R_ref wired through the spine column
------------------------------------

In the first drawing R_ref's strips met only through their 0.3 um Metal2 tracks, which ran out to the spine column and back. Measured from the drawn geometry, that put about 80 ohm in series with R_ref's 333 ohm (the rtap node alone crossed 285 um of track). The capacitance-only extraction cannot show it, and in silicon it would have set the reference current some 20 to 35 % low. R_ref's tracks are now 0.8 um wide, and short Metal3 risers left of the array join the Kx sources to R_ref's top, the 1x sources and R_ref's foot to the vss rail, and R_ref's two rtap tracks to each other.

M1's gate fed from one end
--------------------------

M1's 45 um gate bar was fed from its left end on 0.36 um Metal1 alone, about 6.4 ohm in series with the 50 ohm source (near 0.3 dB of NF, estimated). A 0.56 um Metal4 strap now runs along the bar, landed every four fingers between the x bars. Metal3 there added 4 fF from gate to x, Metal4 adds 2.8 fF, and the extracted S21 at tt moves from 13.33 to 13.17 dB.

S21 mismatch above its 0.15 dB target
-------------------------------------

With 8 1x units, the reference's beta ratio B (Kx units over 1x units) at 16, MB1 of 11 units and a four-unit NMOS copy of vb1 feeding XPB and XPT, the extracted core gave sigma(S21) of 0.274 dB at -40 C and 0.191 dB at 85 C in 50 samples at tt. We then ran the schematic at tt and -40 C with mismatch on one group of devices at a time (mm_ok = 0 on the rest). Each row below is its own 50-sample estimate, so a share is good to about 20 % and the shares add up to 1.33 rather than 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group with mismatch on
     - sigma(S21), dB
     - Share of S21 variance
     - Share of vref variance
   * - All devices
     - 0.218
     - 1.00
     - 1.00
   * - Reference 1x units (XN1)
     - 0.153
     - 0.49
     - 0.98
   * - MB1 units
     - 0.130
     - 0.35
     - 0.00
   * - Unit copy (XNC, XNCC, XPC)
     - 0.088
     - 0.17
     - 0.00
   * - M4 replica loop
     - 0.079
     - 0.13
     - 0.00
   * - M1
     - 0.056
     - 0.07
     - 0.00
   * - Reference Kx units (XN2)
     - 0.040
     - 0.03
     - 0.07
   * - PMOS mirror units
     - 0.040
     - 0.03
     - 0.03
   * - R_ref strips
     - 0.034
     - 0.03
     - 0.01
   * - Kx cascode and its gate
     - 0.021
     - 0.01
     - 0.02
   * - Cascode, tank, buffer, PMOS cascodes, VB2 stack, the rest
     - 0.010 to 0.020 each
     - 0.02 together
     - 0.00

The layout draws exactly two 1x units in each of the reference array's four rows, so B went from 16 to 32 instead (256 Kx units, R_ref 0.71 strips), which raises vref from 144 to 169 mV at tt for the same unit current. A longer Kx array would not fit left of the spines. The unit copy was removed, and XPB and XPT now take their gate from pbias as one and one half reference mirror units. Its 200 uA went to four more MB1 units (15, with 15 XP3M units and 22 MB2 fingers). All four corners still meet their rows on the schematic, S21 moves by -0.15 and +0.08 dB at 1.08 and 1.32 V, and LVS and DRC pass on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Attempt
     - sigma(S21) at -40 C
     - sigma(S21) at 85 C
     - sigma(vref) at -40 C
     - Power at tt
   * - 1: B = 16, MB1 11 units, unit copy
     - 0.274 dB
     - 0.191 dB
     - 3.96 mV of 128 mV (3.1 %)
     - 11.5 mW
   * - 2: B = 32, MB1 15 units, XPB and XPT on pbias
     - 0.210 dB
     - 0.145 dB
     - 3.86 mV of 147 mV (2.6 %)
     - 11.6 mW

Figures are from run G on the extracted core with the default seeds (sample n uses seed n), attempt 2 before the reference joins and the gate strap were drawn. With them, the same run gives 0.191 dB at -40 C and 0.134 dB at 85 C, with sigma(vref) 3.73 mV of about 147 mV (2.5 %). At -40 C the target is still missed. What is left is mostly the 1x units and MB1. Both must keep the M1 unit's density, so their area only grows with their current, and by this estimate bringing 0.191 dB down to 0.15 dB needed about 1.6 times the area of both, near 1 mA more (12.8 mW at tt against the 12 mW budget, which has 0.39 mW left). Attempt 3 below tested that estimate and found it too hopeful.

Attempt 3 put that estimate to the test on the schematic. The 1x units went from 8 to 13 with B = 32 kept (416 Kx units), the PMOS mirror from 8 to 13 units a side and from 15 to 24 at the output, MB1 from 15 to 24 units with MB2 at 35 fingers, and R_ref from 0.71 to 0.4375 strips. The Kx cascode and the PMOS cascodes grew with their currents. In the bias testbench at tt the unit current moves from 50.1 to 50.4 uA and M1 still follows MB1 within 0.04 %. It was run on the schematic only, so this circuit has no extracted figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Schematic, tt
     - Attempt 2 (dfaeceb)
     - Attempt 3
     - Ratio
     - Samples
   * - sigma(S21) at -40 C
     - 0.177 dB
     - 0.158 dB
     - 0.89
     - 50, seeds 1 to 50
   * - sigma(S21) at -40 C, second draw
     - 0.165 dB
     - 0.161 dB
     - 0.98
     - 50, ``--seed 2``
   * - sigma(S21) at -40 C, both draws
     - 0.171 dB
     - 0.159 dB
     - 0.93
     - 100
   * - sigma(S21) at 85 C
     - 0.124 dB
     - 0.104 dB
     - 0.84
     - 50, seeds 1 to 50
   * - sigma(vref) at -40 C, both draws
     - 3.36 mV of 149 mV
     - 2.76 mV of 149 mV
     - 0.82
     - 100
   * - S21 at 2.14 GHz, -40 C, no mismatch
     - 13.76 dB
     - 13.79 dB
     -
     - 0
   * - Power at tt, 1.2 V, 27 C
     - 11.61 mW
     - 12.85 mW
     -
     - 0

The runs are ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --at temp=-40 --samples 50 --schematic`` (and ``temp=85``) and ``signoff sim signoff/tsuga_lna.toml power --corner tt --samples 0 --schematic``. A 50-sample sigma is good to about 10 %, so the two draws at -40 C are pooled.

vref improves as the 1x units alone would predict, but S21 gains far less than the estimate above, which took the shares of the first circuit. We then ran the attempt 2 schematic at -40 C with mismatch on the 1x units and MB1 alone (0.148 dB) and on every other device alone (0.110 dB), 50 samples each with mm_ok = 0 on the rest. The 1x units and MB1 are thus about two thirds of the S21 variance, and 1.6 times their area predicts 0.160 dB, which is what attempt 3 gives. The other devices leave a floor near 0.11 dB on the schematic. Reaching 0.15 dB needs about 2.1 times the area of both on the schematic and about 2.5 times on the extracted core (0.191 dB with the same split). At the 1.24 mW that 0.6 of added area cost here, that is 13.9 to 14.6 mW at tt, so this route cannot meet the target inside the 12 mW budget and comes close to the 14 mW row.

Hold switch left on a renamed node
----------------------------------

When pbias became a port of lna_bias, so that the mirror could take its PMOS sources from it, the reference's pbias became the net xcore.pbias. The startup bench still closed its hold switch on xcore.xbias.pbias, which ngspice took as a new node tied to nothing. The forced dead state then held nbias alone, the held supply current read 16 mA at tt in run J of the design review instead of about 0.9 mA, and the start-up fault could no longer be caught. At slow_cold the dangling node also left the bench's last operating point without a solution. The switch now sits on xcore.pbias, and the project's row startup_held bounds the held current, so a hold that holds nothing fails.

The bias testbench (benches/blocks/bias_circuit.sp) had the same fault on its own hold switch, on xb.pbias, and read 16.7 mA held at tt until it was found in a later reading. Its switch now sits on the deck's pbias net, and the held current reads 0.86 mA at tt on the schematic, with iref after the release equal to its operating-point value within 1e-6 % (``ngspice -b benches/blocks/bias_tb.sp`` in a scratch folder, 2026-12-25).

Operating points lost at a tight tolerance
------------------------------------------

With reltol at 1e-4, the startup bench's operating points at slow_cold found no solution even after the hold switch was mended, and the wake bench's converged only through ngspice's transient fallback. At the default reltol both converge directly (an operating point alone took 2 s instead of 25 s). The startup and wake benches now run at the default, and the wake figure moved from 137.70 to 137.67 ns at slow_cold (runs J and L).

Ratio bench driving the reference
---------------------------------

The R_T over R_ref deck ran with the supply off, which signoff refuses for a deck that never uses {vdd}. With the supply on and EN low, the 0.1 V forced on ksource turned the reference back on, and R_ref read -23 ohm at tt. The reference now gets its own supply held at 0 V while the tank sits at the corner's supply.

Bias testbench after the mirror change
--------------------------------------

The bias testbench computed MB1's current as iref over eleven units. After MB1 went to fifteen it reported a ratio error of -27 %, which the crossings showed at once. It now divides by fifteen.

Behavioural model
=================

Figures here are from ``signoff sim signoff/tsuga_lna.toml model --corner C --samples 0`` on the extracted core, on the commits of this section (b7100c0 and later), unless marked schematic. The model bench prints each block's own AC response against the same block in the model (input_block_error_db, cascode_block_error_db, buffer_block_error_db), which is how the first two entries were found.

Resistor value read as r_ac
---------------------------

The first cut took R_T, R_G and R_B from the rppd operating-point value r_ac, which read 575 ohm for a 2 um by 4 um strip at slow while the same strip's AC admittance gives 608 ohm, the value r_dc reports. The cascode block came out 0.39 dB below its own AC run. The model now takes r_dc, and the cascode block agrees within 0.01 dB.

M4's gate taken as AC ground
----------------------------

With every block agreeing with its own run, the whole model still sat 0.22 dB above the schematic circuit at slow, all of it between LD and the follower's source. M4's gate line carries the follower's swing through M4's overlap capacitance, and the mirror's filter (the 17 um plate on vb3, then 20 um by 1 um of rppd to the loop's hold plate) is only about 150 ohm at 2.14 GHz, so M4 adds a current of its own. The model now holds M4 as a whole device with the filter on its gate, and matches the schematic within 0.01 dB (13.71 dB against 13.72 dB at slow).

Multi-finger devices against the drawn fingers
----------------------------------------------

Against the extracted core the model read 0.33 dB high, and 1.30 dB high once the block copies took the extraction's pre_layout=0. The kit spreads a device's outer fringe capacitance over its fingers (the parameter divides by ng), while the extraction has one device a finger, each with its full fringe; pre_layout=0 also drops the overlap that the kit adds for a schematic. The model bench therefore writes M1 to M4 in its block copies as the layout draws them, one finger of the extraction's own diffusion repeated by m on the kit device, with pre_layout=0, and checks that the extraction holds exactly the schematic's finger count. S21 at 2.14 GHz then agrees within 0.015 to 0.030 dB at the four corners, and S11 within 0.01 in reflection.

Intercept from a plain cascade
------------------------------

A first IIP3 multiplied M1's power series, the linear gate and tank gains and the follower's series as one memoryless chain. It left out the source coil's feedback on M1's own distortion and treated LD's second harmonic as if the tank passed it, and moved from -5.1 to -0.1 dBm at slow when only the follower's second-order fit changed. The model now sends M1's second-order current through the network at 2f and at the tone spacing and mixes the responses with the tones again (the usual nonlinear-current method), which gives -7.7 dBm at slow and -10.0 dBm at slow_cold. For a rough check against the transistors, that cubic predicts 0.17 dB of gain loss at -25 dBm at slow, where the compress bench measured 0.21 dB.

CI time
=======

Transient step against gear's damping
-------------------------------------

To bring CI nearer its 30-minute aim, the transients were tried at a coarser step on the extracted core at slow_cold (run S of the design review). The wake-up reads 137.54 ns at 25 ps against 137.67 ns at 10 ps (80.19 against 80.03 ns at fast), because it compares the envelope with its own settled level. The function and compression benches do not survive it. At 20 ps the whole-circuit gain fell from 12.50 to 12.21 dB and the gain loss at -25 dBm from 0.33 to 0.16 dB, because gear integration damps a 2.14 GHz tone that it samples only 23 times a cycle. The wake bench now steps at 25 ps, and the function and compression benches stay at 10 ps.

Start-up bench in one piece
---------------------------

The start-up bench ran the 10 ms ramp, a 20 us enable step and the release from a forced dead state in one deck, so the planted start-up fault, which only needs the release, paid for all three (632 s of CI in run P). The release now has a deck of its own (benches/release.sp, rows startup_release and startup_held), and the enable step is 8 us long with the edge at 2 us, since the wake-up takes under 300 ns. At slow_cold on the extracted core (run S) the figures are unchanged (6.828 mA after the ramp, after the step and after the release; 506 uA held). With both changes the whole CI run took 1272 s (run R of the design review), against 2418 to 2530 s before.

Trapezoidal integration for the tone benches
--------------------------------------------

Gear's damping (above) had kept the function and compression benches at 10 ps. Trapezoidal integration does not damp the tone, and at a 25 ps step it reads the whole-circuit gain within 0.01 dB and the gain loss at -25 dBm within 0.03 dB of the 10 ps gear runs (run X of the design review), where gear at 25 ps read the gain 0.31 dB low and a gain loss of 0.04 dB instead of 0.33 dB. Both benches now use trapezoidal integration at 25 ps. The function bench ran 100 ns, which reads the same gain as 200 ns; since run AF it and each compression run last 60 ns (the review table's "CI cost on the packaged core").

Wake-up step on the packaged core
---------------------------------

A 40 ps step read the wake-up within 0.5 ns of 25 ps on the core without its package (run X), but on the packaged core at slow_cold it read 152.22 ns against 144.48 ns (run AB). The wake bench went back to 25 ps. It now ends at 450 ns, because from 350 ns on the envelope lies within 0.001 dB of its final level, and it reads 144.31 ns there.

Default solver on the packaged core
-----------------------------------

With the package the die's vss is a node of its own that nearly every device touches, where before it was the ground node. On the release bench at slow_cold the default solver's fill-in grew from 591 to 9723 entries, and on the wake bench at tt it ran into signoff's 30-minute limit (run AB, and "Transient run time set by the solver's ordering" below), while KLU took 414 s. The tone benches (wake, function, compress) now use KLU, which reads the same figures (13.056 dB of gain, 0.4335 against 0.4333 dB of gain loss at slow_cold). On the quiet benches KLU took twice the Newton iterations (release 24132 against 12283, 157 s against 103 s, and power 197 s against 45 s at tt), so those keep the default solver.

The die's vss as a node of its own
----------------------------------

KLU did not end the solver's cost. The whole CI run of commit 7a1460d took 1481 s, and its spec runs about 5,650 CPU s against the 5,400 s that 45 minutes on two cores allow: one sparams mismatch sample (slow, -40 C) took 100 s of its operating points' gmin steps where the others took 5 to 15 s, and the release bench at fast 415 s, four times the other corners, on the critical path of the run. The die's vss is now the simulator's node 0 and the board's ground a net of its own, board_gnd, to which the benches' sources, the source port and the load return; unit-gain probes give in and out as the pins' voltages against board_gnd, so the figures and files keep their names. With the default solver a trial of the slow sample's deck took 11 s, and the release bench at fast 90 s with the same figures (10.17657 mA released); at tt the band table, K and \|Delta\|, the currents, the function gain (13.8815 dB) and the gain loss (0.2596 against 0.2597 dB) are unchanged, and the wake, function and compression benches with KLU take 20 % less. Voltages on the die are now read on the die's vss, so the reference voltage that sparams prints moved from 169.09 to 168.82 mV, the drop across the vss bonds.

The new order of the matrix moved one convergence case: the operating point of a mismatch sample (slow, -40 C, sample 1), which had taken 100 s of gmin steps, found no solution at all, every fallback failing. At gmin 1e-11 instead of 1e-12 it converges in 10 s with S21 at 2.14 GHz within 0.0001 dB of the old run, and the 21 runs at slow and at slow_cold all converge, so the sparams bench runs at that gmin (a 1 Tohm shunt on every node also converged, 0.00004 dB off). The release bench at tt then took 106 s where the other corners took 20 to 35 s; at gmin 1e-11 it takes 25 s, and 22 to 35 s at the others, with every current the same to six digits.

Start-up ramp stopped at an ESD diode
-------------------------------------

On the packaged core at slow_cold the start-up bench's 10 ms supply ramp stopped at 3.4 ms (timestep too small at rfin's diodevdd_2kv) with the default solver, so its rows could not be read. A 1 Tohm shunt on every node (rshunt) takes it through in 75 s of CPU, KLU in 270 s and reltol at 1e-4 in 136 s, all with the same currents (6.833 mA after the ramp and after the enable step). The bench uses the shunts, which add about 1 nA to the EN-low current that it prints and no row judges.

With the die's vss as node 0 and the ramp's step cap at 50 us, the CI run of commit d1ddc7d stopped at 3.35 ms on the same diode at slow_cold. With the shunts, a 10 us cap, trapezoidal integration, itl4 at 100 or abstol at 1e-10 it still stopped there (each tried once at slow_cold), and so did KLU's operating point later in the deck; a 20 us cap, or no shunts at 10 us, went through. gmin at 1e-11, beside the shunts, went through at all four corners with the same currents (6.832927 mA at slow_cold), so the bench runs at that gmin, the conductance that ngspice sets beside each junction. Why the step control trips at that point of the ramp was not traced.

Package, pad ring and antenna
=============================

Figures here are from the extracted core in the packaged fixture with Lg at 13 nH, from ``signoff sim signoff/tsuga_lna.toml sparams stability --corner C --samples 0`` at commit 6a06f93 unless marked. The frequency of the lowest K comes from a copy of the stability deck that also prints it, run outside CI.

Core without a decap
--------------------

With the package in the fixture and nothing from vdd to vss on the die (commit 4cdeb01 with the decap instance taken out and the core drawn again, which draws the same core as 6a06f93 does without the instance), S21 over the band was 10.70 dB at tt and 9.14 dB at slow_cold, and K fell to 0.22 at 3.9 GHz at tt (0.37 at slow_cold). C_T, R_T and the follower's drain return through the vdd bondwire, which detunes the tank and closes a loop through the supply. lna_decap (about 20.5 pF, drawn beside the buffer's return strap) brings S21 over the band back to 13.82 dB at tt and 12.95 dB at slow_cold, and K to 1.44 and 1.82. A larger decap buys little: with an ideal capacitor behind 4 ohm, 30 pF moved S21 by under 0.1 dB and K by under 0.08 against 20 pF.

Decap without loss
------------------

An ideal 20 pF with no series resistance, placed beside the extracted core at the board's top level before the block existed (Lg at 13.5 nH), raised K only to 1.11 at tt and 1.04 at fast, both at 0.79 GHz. There the decap resonates in series with the vdd bondwire, the vss downbonds and the board capacitor's ESL, about 1.9 nH in all. Each plate now has an rppd strip in series, about 5 ohm for the whole block, which holds that resonance near a Q of 2. The lowest K then sits just above the band at every corner (1.32 at 2.64 GHz at fast) and no longer depends on the decap's resonance. It is set by the output current on the die supply, which reaches rfin through its pad and ESD diodes. In the same kind of run, with an ideal 20 pF and 3 ohm, returning rfin's pad and diodes to the board's ground instead of the die's supply raised K at tt from 1.38 to 4.4.

Decap's vdd taken from the vdd spine
------------------------------------

The first drawing of the decap (commit e20f70c) took its vdd from the vdd spine on a 3 um Metal4 strap and 3 um Metal4 buses. Estimated from the drawn geometry with the sheet resistances given under "Route resistance" in "Layout of lna_core" (Metal2 to Metal5 88 mohm, TopMetal1 18 mohm a square), the path from the vdd pin along the 3 um rail, down the spine and out to the strips came to about 6 ohm for the middle column and 10 to 11 ohm for the right one. That is more than the strips' own 5 ohm, and the capacitance-only extraction cannot show it. Both buses now flank the buffer's return strap on Metal2 to Metal5, and a TopMetal1 riser takes them over the buffer to the vdd rail at C_T's foot, where the tank returns. From the vdd pin the estimate is now 0.7 ohm to the nearest strip and 1.9 ohm to the farthest, plus about 0.5 ohm on the vss side through the strap and the rail, so the decap's loss is nearer 6 ohm than 5 ohm. By the slope measured on the strips, the extra ohm costs about 0.08 dB of S21 and adds about 0.035 to K at fast.

The model's entries below are at slow unless a corner is named. "Schematic with the stand-in decap" means ``make model CORNER=C SCHEMATIC=1`` or ``make two_tone CORNER=slow SCHEMATIC=1`` with a stand-in for lna_decap in lna_core (four 58 um MIM plates, each behind a 24 um by 0.5 um rppd strip, 20.2 pF and 2.1 ohm in all at tt), run before the decap was drawn.

Intercept without M1's source and drain
---------------------------------------

The model's cubic read -7.74 dBm on the extracted core without the package, where a held-out transistor two-tone (2.13 and 2.14 GHz) read -9.01 dBm at -35 dBm a tone. M1's power series came from a DC sweep of its gate with source and drain held, and M2 was linear. The source coil swings M1's source against its bulk by about 40 % of the gate swing, and at this bias the gate alone is close to a zero of its third order, so the body effect and the drain terms carry most of M1's distortion. With the package and the stand-in decap, M1's gate-only series gives an intercept of -0.7 dBm on its own and the full series -6.6 dBm. M2's own series moves the result as well. Each of M1 to M4 now has a drain-current series in its gate, drain and source voltages, fitted to a DC grid about its bias (benches/model/sweep.sp), and the nonlinear-current method runs every device through the whole network at 2 f1, at f1 - f2 and at 2 f1 - f2, package included. Run by hand on the extracted netlist of ``signoff sim signoff/tsuga_lna.toml model --corner slow`` with the board of commit 22fbffd (no package), the model now reads -8.91 dBm, and -7.94 dBm with M1's gate-only series and no M2, close to the old figure. With the package and the stand-in decap on the schematic it reads -10.62 dBm against -10.89 dBm from the transistors at -35 dBm a tone and -11.02 dBm at -30 dBm (IM3 slope 3.01). On the extracted core in its package without a decap, ``make two_tone CORNER=slow`` reads -8.26 dBm at -35 dBm a tone and -8.28 dBm at -30 dBm (slope 2.99), and the model -8.33 dBm.

Board read as three coils
-------------------------

Once the package went into the fixture, the model bench still read Lg, Ls and Ld as single coils and took Xls, the 0.1 nH of board at the end of the source path, for the whole of Ls. The bonds, the pad diodes and the supply were left out, and the model sat 1.82 dB above the transistors (schematic with the stand-in decap). The board is now read as a netlist of R, L, C, K and coil lines, so each package element is stamped from the fixture as it stands, with mutual inductance, and any line the model cannot take fails the run. The cascode and buffer block decks take the tank coil and the output pad from the same reading instead of their own copies.

Pad ring deck driven at zero
----------------------------

The pad ring's admittance is measured by driving each die net in turn. ``alter @vrfin[acmag] = 1`` left the AC magnitude at zero without a message, so the whole matrix read zero and the model lost the diodes (S21 0.64 dB off, S11 0.35 off in reflection). The deck now uses ``alter vrfin ac = 1``, and S21 agrees within 0.02 dB.

Die supply without the reference and the mirror
-----------------------------------------------

Without a decap the die's vdd and vss are held apart only by what sits between them, and the model had nothing there but the RF path. On the schematic without a decap the model read 0.41 dB high. The reference and the mirror are now run as one block at their bias with their lines held (benches/model/supply.sp), and their admittance between vdd and vss goes into the model, which brings the error to 0.06 dB. On the extracted core without a decap the capacitance from the supplies to the bias nets still moves the result by about 0.35 dB either way, depending on which supply each bias net is taken to follow. The model leaves it to the supply block and reads 0.21 to 0.33 dB high at the four corners. With the stand-in decap appended to the same extracted netlists it agrees within 0.02 to 0.04 dB.

Second two-tone level started off its bias
------------------------------------------

The two-tone deck first stepped its drive with ``alter`` between two transients. The second transient's initial solution put 0.26 V on vss_die and 0.21 V on ls, with the bonds still carrying the first run's state, so the -30 dBm level was still settling in its window. IM3 moved 2.0 dB when the window ended 10 ns earlier, and the slope read near 4. The reader's settling check stopped it. The deck now uses ``alterparam`` and ``reset`` between the levels, as the compression deck does, and the -30 dBm level moves by 0.002 dB. The gain sweep deck (benches/gain_sweep.sp) stepped its tone the same way. It now also uses ``alterparam`` and ``reset`` for each power, and in its run through the package (run AG) no gain moves by more than 0.0006 dB across its window.

Drain steps read as one difference
----------------------------------

``compose drain_steps values -0.1 -0.075 ...`` made ngspice read the leading negative numbers as one difference, so the first drain step was -0.25 V and the last five files held the same step. It was seen in the sweep files before any figure was taken. The values are now in parentheses, as in the gain sweep.

Model bias point lost at slow_cold
----------------------------------

On the extracted core without a decap the model's operating-point deck found no solution at slow_cold (gmin and source stepping both failed, with the ESD diodes named), although the sign-off benches converged. A 1 Tohm shunt on every node with gmin at 1e-11 lets it through at every corner, with and without the stand-in decap, and no bias line moves in its seventh digit.

Model operating point after the antenna device
----------------------------------------------

The CI run of commit 7a1460d failed its model row at tt and slow_cold: the model's operating point (benches/model/bias.sp) found no solution, with gmin and source stepping and the transient fallback all failing. Its 1 Tohm shunt and gmin of 1e-11, added when the pad ring without the decap would not converge at slow_cold, now failed in that one combination: with either alone, or with neither, it converged at all four corners to the same bias (0.6306038 V on VB1 at tt). The antenna device on en was the change that set it off; without it the same options converged. The options are gone, since with the decap on the die the plain operating point converges at every corner; the model at tt and slow_cold then ran through (gain 13.95 and 13.17 dB, within 0.01 and 0.02 dB of the transistors).

Enable cycling at 40 ps in the package
--------------------------------------

The cycling bench (outside CI) ran through the package with KLU at its old 40 ps step (run AK). At slow_cold it read every cycle (longest wake-up 151.76 ns, which at 40 ps is about 8 ns late), but at fast the reader refused the first cycle, whose output still moved by 0.13 dB between the last two 100 ns windows of its 400 ns EN-high time. The wake-up bench at 25 ps settles within that at every corner, so the cycling bench now steps at 25 ps as well. That run, about two hours a corner, has not been made, and the cycling rows stay open on the pending list.

The kit's antenna and KLayout LVS decks
=======================================

Figures here are from the antenna fix at commit 17029da and the dantenna at commit cae6a8b, 2026-12-25.

Enable input with gates only
----------------------------

The kit's antenna deck (``run_drc.py --antenna_only --mp=1``), which signoff does not run, found 11 violations of Ant.b (cumulative metal over gate area at most 200 with no diode), on Metal2 to TopMetal2, at the enable buffer's input gates XI1N (1 um, at x = 7 um, y = 106 um) and XI1P (2 um, y = 172 um). The net en reached only those gates and the pin's Metal4: XI1N's 124 um Metal2 track alone gave a ratio of 285, and the pin's strap and the spine took the sum at TopMetal2 to 727 for XI1N and 583 for XI1P. lna_mirror now has XANT, an NMOS of XI1N's size held off (gate, source and bulk on vss) with its drain on en, drawn left of XI1N. Its drain diffusion (0.34 um2) is the diode, joined on Metal1 to XI1N's gate pad, so it holds the net from Metal1 up. The deck reports no violation of its 31 rules, signoff's LVS matches (74 devices, 37 nets), and ``make antenna`` runs the deck on the core and fails on any violation.

Antenna diode stopping the enable step
--------------------------------------

The first fix was the kit's dantenna (0.78 um square) in the same place. signoff's LVS matched it, but the bias block bench (``ngspice -b benches/blocks/bias_tb.sp``, which also needs ``cornerDIO.lib`` for it) stopped at tt with 'timestep too small' 0.06 ns after the enable edge, and the wake bench on the extracted core stopped the same way 0.13 to 0.16 ns after the edge at tt, slow and slow_cold. With the NMOS in its place the block bench runs at tt (t_enb 100.14 ns). Both failures were at nodes away from en (the bench's M4 stand-in, the supply bondwire), so the diode may only have tipped benches that were close to failing; see the next entry.

Transient run time set by the solver's ordering
-----------------------------------------------

On the packaged fixture the wake bench at tt took 8 minutes on commit e7e9244 and did not finish in 30 minutes (signoff's limit) on either of two drawings with the NMOS (R_T's dummies on vss, or on vdd). Over its first 100 ns the second had the same 4103 time points and about 10,900 iterations as e7e9244, and each iteration cost three times as much (267 s against 92 s). Adding or removing one device in the extracted netlist gave 102 s to over 900 s for the first 150 ns. The likely cause is the order in which ngspice's default solver (Sparse 1.3) eliminates the matrix, which follows the netlist, and the extraction orders the netlist anew at every change of the drawing. With ``.options klu`` the same 100 ns took 65 to 71 s for every version tried, with the same figures. The notes keep KLU out because it breaks ``.noise``; the transient benches have no noise analysis.

R_T end dummies on ld
---------------------

The two dummy strips at R_T's ends lay under the ld bar, so both heads were on ld and the body on the substrate. netgen drops a shorted dummy, but the kit's KLayout LVS (``run_lvs.py --run_mode=deep``) kept them as an rppd from ld to ld, and ld failed to match. They are now on vss through a substrate tie under each foot, as R_ref's are, and the ld bar crosses the left one on Metal2. That deck keeps every end dummy of the core as a device, all of whose terminals sit on vss (R_ref's, R_T's, the mirror strips' and the units' NMOS dummies), so against the block files alone it matches 67 devices and 36 of 37 nets, and vss does not match. With those dummies entered as vss-only devices in the schematic that it reads, it matches all 71 devices and 37 nets. On the drawing before the change, that schematic still left the R_T pair on ld.

Ground return
=============

The figures of the first entry come from finding R5-1 of the design review, on the extracted core of commit c2b82af in its package. The candidates in the second entry were measured on that extracted netlist with each change made by hand in a scratch .sp deck (0.1 to 10 GHz and the band, at tt unless a corner is named); each return pin there has three downbonds drawn as vss's are, and the shield is the pad's 100 fF moved from vss onto ls.

Output return across the die's vss
----------------------------------

The follower's load current came back from the board's ground through the vss downbonds and the decap to M3's drain, and the tank's current took the same path. Across the 0.5 nH of the three downbonds that current moved the die's vss, on which rfin's pad and ESD junctions, M1's substrate and its bias line all stand, so a loop closed from the output back to M1's gate. S12 over the band was -24.8 dB at tt and -25.3 dB at slow_cold, against -45.6 and -46.1 dB with an ideal vss return. The loop gave 1.3 dB of S21 (13.83 against 12.53 dB at tt). With one downbond lost (0.625 nH) K fell to 0.98 and mu to 0.985 at fast, and with two lost (1 nH) K fell to 0.51 at tt and S11 to -7.6 dB. The fix is in the next entry.

Choosing the return
-------------------

Each candidate was taken one element at a time:

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Change, vss return at 0.5 nH unless named
     - S21
     - S11
     - S12
     - K min
   * - none
     - 13.83 dB
     - -13.1 dB
     - -24.8 dB
     - 1.44
   * - rfin's pad over a shield on ls
     - 12.24 dB
     - -20.8 dB
     - -30.8 dB
     - 3.45
   * - the same at 1 nH
     - 12.44 dB
     - -21.0 dB
     - -25.6 dB
     - 1.96
   * - M4's source on a return pin of its own
     - 14.54 dB
     - -13.3 dB
     - -25.4 dB
     - 1.26
   * - M4's source and the decap's plates on the pin
     - 12.94 dB
     - -14.2 dB
     - -39.2 dB
     - 0.56
   * - the same with the shield, at 1 nH
     - 12.65 dB
     - -22.8 dB
     - -31.9 dB
     - 0.38
   * - the decap's plates alone on the pin
     - 13.16 dB
     - -12.3 dB
     - -37.7 dB
     - 2.41
   * - the same at 1 nH
     - 13.91 dB
     - -8.3 dB
     - -27.2 dB
     - 1.11
   * - the decap's plates on the pin and the shield
     - 12.05 dB
     - -16.4 dB
     - -43.8 dB
     - 4.13
   * - the same at 1 nH
     - 12.37 dB
     - -17.1 dB
     - -34.2 dB
     - 2.11

The shield alone leaves S12 at the -30 dB bound, and M4's source does not carry the load current, so moving it alone changes little. With M4's source on the pin its gate (vb3, on vss) saw the pin's bond voltage as gate-source drive, and K fell below 1. The decap's plates carry the load current, so they alone moved to the new pin, vss_out, with M4's source and the strips' bodies left on vss, and rfin's pad went over the shield. That cost about 1.8 dB of S21, most of which R_T recovers: five strips in parallel (110 ohm) instead of six. Lg went from 13 to 12 nH, which puts S11 between -20.6 and -22.3 dB over the band at the four corners (13 nH gave -15.0 to -17.6 dB and 12.5 nH -18.9 to -23.8 dB).

Decap return fault missed by the range
--------------------------------------

The first planted fault for the return joined the decap's plates back to vss in lna_core. On the schematic it took S11 over the package range to -6.4 to -7.7 dB. On the extracted core every row still held, with the least margins S12 -30.8 dB at fast, S11 -8.45 dB at slow and K 1.07 at fast, because the shield keeps most of the loop out of the input. The fault now ties rfin's shield to vss instead (tests/faults/pad_shield_on_vss.patch), which K over the range catches at every corner.

Drawing the return pin
----------------------

M4's 10 um TopMetal1 return strap ran down between the decap's two plate columns, so the columns could meet only on vss. M4's return now runs on TopMetal1 left over the spine column and down over the vss spine onto the VSS pin (0.54 ohm against 1.7 ohm before, from a sheet solve of the drawn metal), and the old strap's place holds the decap's return strap down to the vss_out pin. A strap started at the middle vdd bus's edge would have come 0.87 um from XCF's top plate (TopMetal1 spacing 1.64 um), so it starts 1 um further in. In a copy with the plates drawn on vss, the right column's first bridge overlapped the lone vss_out pin and would have joined it to vss, so the bridges start 2 um above the pin. The layout script first stopped on the three-net decap line, since it expected two nets.

Operating points after the redraw
---------------------------------

With the new drawing, two operating points failed. In the cycling bench at slow_cold (EN low, KLU) the tran's own operating point met a singular matrix at the VB3 filter resistor's internal node, fell back to a transient operating point and stopped with 'timestep too small', and the wake-up bench met the same singular matrix. At gmin 1e-11 both converge through the transient fallback. In the sparams bench, ss at -40 C with mismatch sample 9 (slow and slow_cold) found no operating point at gmin 1e-11 by any method, and its transient fallback ran for over 12 minutes. An operating point alone, run for all 84 cases of the sparams rows, converged directly in every case at gmin 1e-12, at 1e-10 and at 1e-11 with rshunt 1e12, and failed in those two at 1e-11. The sparams and ideal-return benches now run at 1e-10, and S21 at tt moved by under 0.001 dB. The package-range bench runs with KLU, since its operating point at slow_cold fell back to a transient one on the schematic with the default solver.

Bench control traps
-------------------

ngspice's sp analysis keeps no S-parameters under a save list, so the package-range bench saves everything, destroys each plot before the next analysis and checks the length of S_2_1 after each run. A ``continue`` inside the inner of two nested foreach loops ended both loops in ngspice 45, so the bench uses if and else instead. The model's cascode deck still summed a sixth R_T strip after R_T went to five.
