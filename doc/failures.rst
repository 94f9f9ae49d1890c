Design failures
===============

Each entry is a design or bench failure met while building tsuga-lna, with its cause and the fix that went in.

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
