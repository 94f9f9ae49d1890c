Layout of lna_core
==================

The core is drawn by ``layout/lna_core.py``, which places the kit's PCells and wires them by hand. Every device size is read from the schematic in ``spice/``, so the two cannot drift apart. The picture is rendered from the GDS by ``layout/plot.py``. The core measures 304.3 um by 271.6 um. The commit names below belong to an earlier session's history that did not land; its last tree went in as commit 17d9139, so those names do not resolve in this repository.

.. image:: layout.png
   :width: 100%

Floorplan
---------

The bias band fills the left part of the lower two thirds, from x = 5 um to about 104 um and up to y = 184 um. The reference's unit array sits at its foot (y = 8 to 32 um), with R_ref's five strips in a row just above it, then the mirror's strips (XRV, XRF), the other NMOS rows and finally the PMOS rows. Every net of the band runs right on its own Metal2 track to a Metal3 spine in the spine column (x = 108 to 164 um). The vss and vdd spines are 10 um wide, and the other nets get 0.5 um spines at a 1.2 um pitch. The two bias MIMs (XCC, XCF) sit right of the spines at the bottom.

The reference current does not go round by the spine column. Short Metal3 risers left of the array (x = 0.6 to 5.75 um) join the Kx rows' ksource tracks to R_ref's top end, the 1x rows' vss tracks and R_ref's foot to the VSS rail, and each of R_ref's two inner taps (rtap1, rtap2) from one strip's foot to the next strips' heads. The strip rows' tracks are 0.8 um wide at a 1.2 um pitch.

The RF rows run across the middle at y = 191 um. M1 (90 fingers, x = 6 to 52 um) has M2 5 um above it, and the two share node x through one Metal2 plate. M1's Metal1 gate bar has a 0.56 um Metal4 strap along its whole length, landed through Metal2 and Metal3 pads every four fingers between the x bars. MB1 has its own row on M1's line 4.5 um to the right, with MB2 above it. The buffer sits right of the spine column, with M4 on the M1 row and M3 above it. The Metal4 VDD rail (y = 204.6 to 207.6 um) runs over the buffer.

Above the rail, the top band holds Cin with R_B beside it, XCB, the five R_T strips (x = 169 to 189 um) and C_T. The two Cout plates are stacked at the right edge (x = 237 to 298 um), with rfout on a TopMetal1 strap along their right side. The VSS rail runs along the bottom edge (y = 1 to 5 um, x = 0 to 215.8 um) on Metal4, Metal5 and TopMetal1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position (um)
     - Edge
   * - rfin
     - TopMetal1
     - x -3.0 to -1.0, y 226.6 to 230.6
     - left, on Cin's top plate
   * - ls
     - TopMetal1
     - x 0 to 3.0, y 187.6 to 190.6
     - left, end of M1's source bus
   * - en
     - Metal4
     - x 0 to 2.0, y 185.7 to 186.7
     - left
   * - ld
     - TopMetal1
     - x 193.0 to 197.0, y 270.6 to 272.6
     - top, from C_T's top plate
   * - rfout
     - TopMetal1
     - x 299.3 to 301.3, y 191.2 to 195.2
     - right, between the Cout plates
   * - vdd
     - Metal4
     - x 229.7 to 233.7, y 204.6 to 207.6
     - right end of the VDD rail
   * - vss
     - TopMetal1
     - x 110.0 to 116.0, y 1.0 to 5.0
     - bottom, under the vss spine
   * - vss_out
     - TopMetal1
     - x 229.0 to 235.0, y 1.0 to 5.0
     - bottom, foot of the decap's return strap

Matching
--------

The reference's 8 units of 1x and 256 of Kx (each w = 2 um, L = 0.13 um, one finger) share one common-centroid array of four rows with 66 units each, at a 1.1 um pitch. The 1x units are units 13 and 52 (counted from 0) of the outer rows and 23 and 42 of the inner rows, so their centroid lies on the array's centre in both directions. Every row ends in a dummy unit with all its terminals on vss, has a substrate tie in the middle and at both ends, and has one common gate bar.

MB1's 15 units are drawn in their own row beside M1's fingers, in the same orientation and with the gate bar on the same side, plus one dummy at each end. Their sources go to a bus of their own, stacked up to TopMetal1, and a 10 um TopMetal1 strap takes it straight down to the VSS rail. M4's return has TopMetal1 of its own, a 5.9 um band from its source bus left over the spine column and then a 10 um strap over the vss spine straight down onto the VSS pin. The bias band returns through the vss spine and the vss riser. The riser lands on the rail at its left end, so about 0.5 mA of the reference's current shares the rail with MB1's return from x = 67 um to the pin (0.14 ohm). That moves MB1's source by about 0.07 mV, which is below 0.1 % of M1's current.

R_T (five strips at the tank) and R_ref (five strips at the reference) are the same unit rppd strip, 2 um by 4 um, drawn upright at a 3 um pitch in the same orientation. Each group has a dummy strip at each end, tied to vss through a substrate tie under its foot. The ld bar covers only the five real strips' heads and crosses the left R_T dummy on Metal2.

Supply decap
------------

lna_decap's four MIM plates fill the free space either side of their return strap, two 46 um by 70 um plates in the middle column (x = 165.8 to 211.8 um, y = 42.5 to 185.5 um) and two 60 um by 60 um plates under Cout (x = 240 to 300 um, y = 2 to 125 um). Each bottom plate reaches vdd through its own rppd strip (1 um long, 15.5 um and 17.5 um wide, about 5 ohm for the block), laid across between the plate and a vdd bus. The two buses run on Metal2 to Metal5 either side of the strap, a bar under the strap joins them, and a TopMetal1 riser takes them over the buffer to the vdd rail at C_T's foot, where the tank returns. The core's outline did not change.

The top plates sit on vss_out, the decap's own return, which the board bonds with three downbonds of its own. Their TopMetal1 bridges pass over the strips onto the return strap (TopMetal1, x = 217.8 to 235.0 um, y = 1 to 185.2 um), which lies over the two vdd buses and ends in the vss_out pin on the bottom edge. The output current then comes back from the board through vss_out and the decap to M3's drain, and does not cross the die's vss, on which rfin's pad ring and M1 stand. vss_out is TopMetal1 and the top plates only. It must never reach a substrate tie, well tie or MOS bulk, because the kit's extraction joins every substrate tie into one node, and a tie on vss_out would short it to vss in extraction and LVS. On the extracted core at slow_cold through the package, S12 in the band is -43.7 dB at most, against -31.5 dB with the plates drawn on vss (a scratch copy with lna_core's decap line changed, and the stability bench's deck with an S12 measure added, run outside signoff).

The strap follows lna_core's decap line. When the line puts the return on vss, the strap joins the rail's end and stops 2 um short of the pin, which stays as a TopMetal1 box on its own. When lna_core has no decap line, only the pin is drawn. LVS matches both cases, with vss_out a port that no device uses.

The return side was solved as a TopMetal1 sheet (18 mohm per square) on a 0.25 um grid of the drawn shapes, with the pin at 0 V and the current drawn evenly over each MIM. From the pin it is 0.025 ohm to the lower right plate, 0.055 ohm to the upper right, 0.045 ohm to the lower middle and 0.078 ohm to the upper middle plate, each on its own. With all four plates in use, each drawing current in proportion to its area, it adds 0.036 ohm in series with the decap. The vdd side is unchanged from the earlier estimate from the drawn widths, 0.7 ohm from the vdd pin to the nearest strip and 1.9 ohm to the farthest. The vss side of the earlier drawing, through the buffer's strap and the rail, was about 0.5 ohm, so the decap's loss now sits that much closer to the strips' 5 ohm. By the slope measured on the strips, each ohm costs about 0.08 dB of S21 and adds about 0.035 to K at fast.

Antenna device
--------------

The net en reaches only the enable buffer's gates, so the kit's antenna rules need a diffusion on it. XANT, an NMOS of XI1N's size held off, sits left of XI1N (Activ at x = 3.60 to 4.41 um, y = 104.51 to 105.51 um). Its drain joins XI1N's gate pad on Metal1, and its gate and source run on Metal1 to the row's left tie on vss. ``make antenna`` runs the kit's antenna deck on the core.

Route resistance
----------------

Extraction gives capacitance only, so no simulation sees the route resistance. We measured it on the drawn geometry instead. Coordinates come from replaying ``layout/lna_core.py`` in a throwaway script, and the risers, jumpers, strap and via cuts were checked against ``build/gds/lna_core.gds`` with gdstk. A segment's resistance is its length along the current path over its width, times the sheet resistance of the kit's extraction classes (mohm per square): Metal1 110, Metal2 to Metal5 88, TopMetal1 18. Stacks stitched by vias are taken in parallel. On the reference and the gate feed, where current passes through a few single cuts, every Via1 to Via3 cut is counted at the kit's 9 ohm. Elsewhere the via arrays are wide and left out.

A bus or bar that picks up current along its length is replaced by its effective value, the current-weighted mean drop over the devices divided by the total current (a third of the end-to-end value for a uniform bar fed from one end). The gate feed and R_ref's wiring are meshed networks, so they were solved as resistor networks with the current spread over the fingers or units. The currents are those of the schematic at commit d8b7f51 (M1 4.5 mA, MB1 0.55 mA, M4 3.65 mA, 400 uA in each branch of the reference), on which the routes of the RF rows and the supplies were measured. Later commits moved them by about 2 um and changed no width, and MB1 now carries 0.75 mA on the same return.

.. list-table::
   :header-rows: 1
   :widths: 18 17 65

   * - Route
     - Effective
     - Why it matters
   * - rfin to M1's gate
     - 3.2 ohm
     - It is in series with the 50 ohm source ahead of M1, so it adds about 0.06 to the noise factor (about 0.16 dB on the 2.29 dB of the tt sparams run).
   * - R_ref's wiring
     - 11 ohm (3 %)
     - It adds to R_ref in the constant-gm loop, so it moves the reference current that the mirror copies. Measured on the earlier four-strip R_ref of 333 ohm (see below), against 394 ohm now.
   * - M3's gate bar
     - 6.3 ohm
     - The 0.36 um Metal1 bar is fed from one end and sits in series with the follower's gate at the tank.
   * - buffer return
     - 0.54 ohm
     - M4's sources sit about 2 mV above the pin, which takes under 2 % off M4's current against its replica (gm/ID 8.3). This is the TopMetal1 band and strap alone, solved as a sheet like the decap's return. The earlier return, on Metal4 to a strap between the decap columns and along the rail, was 1.7 ohm.
   * - VDD
     - 0.28 ohm to C_T, 1.5 ohm to R_T
     - The rail from C_T's foot to the pin is in the tank's LC loop, and the R_T end adds 1.5 ohm to R_T's five strips (about 110 ohm).
   * - MB1 return
     - 0.49 ohm
     - MB1 shares no return with M4 and the bias band, because 3.8 mA through 1 ohm would shift M1's current by 3.6 %.
   * - rfout
     - 0.7 ohm
     - It is in series with the 50 ohm load and costs under 0.1 dB.
   * - LS
     - 0.07 ohm
     - M1's sources sit 0.31 mV above the ls pin, against 0.27 mV for MB1's, so the mirror sees 0.04 mV from the drawing.

M1's gate is fed from Cin's Metal4 column (0.68 ohm) into both the Metal1 bar (13.9 ohm end to end) and the Metal4 strap (7.7 ohm end to end). The strap lands on the bar at 17 places, each through one cut of Via1, Via2 and Via3, which is 27 ohm a landing. Without the via cuts the feed would be 2.6 ohm, and the far finger sees 4.0 ohm. On commit 5aa6386 the extracted netlist (``signoff run signoff/lna_core.toml --only drc,lvs,pex``) gives 10.6 fF from g to x, and ``signoff sim signoff/tsuga_lna.toml sparams --corner tt --samples 0`` on it gives S21 = 13.17 dB at 2.14 GHz.

The figures of this paragraph and the table below were measured on the earlier R_ref of four strips (333 ohm at tt, one tap) at commit 5aa6386, with the eight Via1 cuts of a later commit scaled in, and have not been measured again for the five strips and two taps drawn now, which are joined the same way. R_ref's wiring was solved as one network with the Kx and 1x units as current sources on their tracks, and both the risers and the old paths through the spine column in place. The effective R_ref is the mean Kx source voltage less the mean 1x source voltage, over 400 uA. About 70 uA of the Kx current and 130 uA of R_ref's current still take the spine column. With two Via1 cuts a strip head the effective R_ref came to 348 ohm against the 333 ohm of the strips. Each head now lands through eight cuts, which brings it to about 344 ohm. It breaks down as follows:

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Part
     - Effective (ohm)
     - Main segments
   * - Kx sources above R_ref's ksource heads
     - 5.4
     - 0.3 um Metal2 row tracks (12.5 ohm end to end), 2 Via2 cuts at each, Metal3 riser 1.7 ohm
   * - Via1 cuts on R_ref's strip heads
     - 1.4
     - eight cuts a head, 2.25 ohm a strip (the network was solved with the earlier two cuts, 5.4 ohm, and this part scaled)
   * - R_ref's foot above the 1x sources
     - 2.8
     - vss track 1.8 ohm, Metal3 riser 3.5 ohm, 16 Via3 cuts onto the rail
   * - rtap link and the tracks between the heads
     - 1.3
     - Metal3 link 0.67 ohm, 4 Via2 cuts at each rtap track

For metal alone the wiring adds 5 ohm. By the usual rule (current falling as 1/R in weak inversion and as 1/R^2 in strong inversion) the loop will set a current 3 % to 7 % below the schematic, worth roughly 0.15 to 0.3 dB of S21. This has not been simulated, since the extraction has no resistance. Most of what is left sits in the Kx rows' 0.3 um tracks.

The first drawing joined R_ref's strips only through 0.3 um Metal2 tracks out to the spine column and back, which added about 80 ohm of metal (24 %) to R_ref, and fed M1's gate bar from one end on its Metal1 alone (6.4 ohm). The strap costs about 2.8 fF more from g to x (7.8 fF before), and the sparams run before it gave 13.33 dB for S21.

Area
----

``signoff run signoff/lna_core.toml`` on commit db66498 (signoff 1.6c, 2026-12-24), and again in the CI run of commit 17d9139 (run O of the design review), passes DRC, LVS, extraction and core_s21, and gives lna_core.area_um2 = 82636, the 304.3 um by 271.6 um bounding box. The risers and wider tracks made the bias band about 2 um taller than in the first drawing.

On the drawing with the vss_out pin and five R_T strips, ``signoff run signoff/lna_core.toml`` passes DRC, LVS, extraction, core_s21 (12.34 dB at slow_cold) and its planted fault, with the same area (runs AM and AZ of the design review). ``make rules`` and ``make antenna`` pass on that drawing too.
