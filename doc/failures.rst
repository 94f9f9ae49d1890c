Design failures
===============

Each entry is a design or bench failure met while building tsuga-lna, with its cause and the fix that went in. Every figure here is schematic. Block figures come from that block's own testbench in benches/blocks (at tt unless a corner is named), and whole-circuit figures from ``signoff run signoff/tsuga_lna.toml`` of 2026-12-24 (run A of the design review) or the 50-sample run B.

Buffer follower sized for gm3 alone
-----------------------------------

M3 was first 80 um wide, enough for gm3. At slow_cold its threshold with body effect pulled the follower node down to 0.32 V, which left M4 only 37 mV above VDSAT at the trough of a 200 mV swing. M3 went to 120 um, which gives 65 mV (85 mV in a transient) for 29 fF more at LD.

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

The constant-gm loop holds gm R_ref only within -8 % and +6 % over the corners. At tt alone it moves -6.2 % at 1.08 V and +5.3 % at 1.32 V, because the Kx device at L 0.13 um has gm/gds near 17 and its VDS follows VDD. A cascode on its drain has only about 0.13 V to work with at 1.08 V. Not fixed yet.

Bias lines slower than planned
------------------------------

Over the four corners, vb1 and vb3 settle to 1 % 50 to 57 ns after iref, against 20 ns in the plan, because M1's gate charges through R_B out of iref, so vb1 droops and recovers with the gate's time constant. The wake-up row still holds with 139 ns at slow_cold, so this is left as it is.

S21 spread over corners and mismatch
------------------------------------

In the first whole-circuit run S21 at 2.14 GHz spans 11.37 dB (slow_cold) to 15.00 dB (fast), 3.63 dB against 3 dB. The nominal corners alone span 2.77 dB. M1 carries 2.96 mA at slow_cold and 5.45 mA at fast, A_in falls from 1.59 to 1.37, and the mismatch sigma is 0.19 dB at tt in ten samples and 0.26 dB in fifty. Open, and listed in signoff/pending.

Block testbench corners sharing a folder
----------------------------------------

Two corners of the bias testbench run in one folder shared the generated corner header, so the fast run read slow_cold's models. Each corner now runs in a folder of its own.
