# tsuga-lna

tsuga-lna is a low-noise amplifier for the WCDMA receive band (2.11 to 2.17 GHz) in IHP SG13G2, built from sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is an inductively degenerated cascode with a source-follower output. Its bias comes from a constant-gm beta-multiplier reference instead of a resistor divider, so gm of the input device, and with it the gain and Re(Zin) = wT Ls, follow one rppd resistor. The same reference, behind a gated mirror, powers the IP down when EN is low and wakes it within the specification's 300 ns.

```
                                                                      vdd
                                                                       |
                                                                 Ld || C_T || R_T
                                                                       |
 50 ohm --Lg--+ rfin --Cin--+ g --[M1]-- x --[M2]----------------------+ ld --[M3 follower, M4 sink]--Cout--+ rfout --bond-- 50 ohm || 0.2 pF
              |             |      |           |                                           |              |
 pad ring, shield on ls    R_B     + ls        R_G (gate stopper)                         vb3         pad ring
                            |        |         |                                           |
                            |       Ls        vb2 --C_B-- vss                              |
                            |        |         |                                           |
                           vb1      vss        |                                           |
                            |                  |                                           |
                            +--------------- lna_mirror -----------------------------------+
                                 (enable buffer, MB1 under MB2, VB2 stack, M4 replica, VB3 filter)
                                        |  ^ iref  ^ pbias  | enb
 EN --1 kohm-- en ----------------------+  +--- lna_bias ----+        vdd --lna_decap (20.5 pF, 5 ohm)-- vss_out
                                            (cascoded constant-gm reference with start-up)
```

Everything inside `lna_core` is transistors with the kit's cap_cmim and rppd, and it is drawn (`layout/lna_core.py`, see the layout note in `doc/`). The coils, with Q 10, 10 and 8 at 2.14 GHz, the package and the pad ring sit on the board model in `fixture/`, and every bench drives the core through them.

### Package and pad ring

```
 board                                   package                            die
 50 ohm --- Lg 12 nH (with rfin's bond) ----------------------------------- rfin:    100 fF pad over a Metal1 shield on ls, ESD to vdd and vss
 vdd pin -- Ld 4 nH (with ld's bond) -------------------------------------- ld
 ground --- 0.1 nH of board --- two downbonds, 0.6 nH --------------------- ls       (Ls 0.7 nH at Q 10 in all, and the shield's 240 fF to vss)
 out, 50 ohm || 0.2 pF ---------- bondwire 1 nH --------------------------- rfout:   100 fF pad, ESD
 EN --1 kohm-------------------- bondwire 1 nH ---------------------------- en:      100 fF pad, ESD
 regulator --5 nH-- vdd pin ---- bondwire lvdd (1 nH), 0.1 ohm ------------ vdd -------+
                      |                                                               lna_decap (plates on vss_out, strips on vss)
                    100 nF                                                            |
 ground ------------------------ three downbonds, lvss (0.5 nH), 0.05 ohm - vss_out ---+
 ground ------------------------ three downbonds, lvss (0.5 nH), 0.05 ohm - vss      (every other block and every substrate tie)
```

The ESD devices are the kit's diodevdd_2kv and diodevss_2kv. The decap on the die keeps the tank's and the follower's return off the vdd bondwire (without it S21 at slow_cold falls to 9.4 dB over the band on the extracted core, as the planted fault that leaves it out reads in run AZ). Its plates sit on vss_out, a return pin with three downbonds of its own, so the follower's load current comes back through them and the decap to M3's drain instead of across the die's vss, on which rfin's pad ring and M1 stand. rfin's pad lies over a Metal1 shield tied to ls, which keeps the pad's 100 fF inside the input loop. Two parameters set the bonds: `lvss`, the inductance of each ground return (0.5 nH nominal, 0.25 to 1 nH), and `lvdd`, the vdd bond (1 nH nominal, 0.5 to 2 nH). The package-range bench steps both over those ranges. The values are given once, in `fixture/lna_board.spice`, with where each comes from.

In a bench of your own, return the sources, the source port and the load to `board_gnd`, the board's ground, and connect them to the pins `in_pin` and `out_pin`. The die's vss is the simulator's node 0, which keeps the solver fast with every device on it, and the fixture's probes `in` and `out` give the pins' voltages against `board_gnd`, as an instrument on the board reads them. To move the package, put a `.param lvss=...` or `.param lvdd=...` line after the board's include, where it overrides the board's own.

### Ports

| Cell | Ports | Contents |
|---|---|---|
| `lna_core` | rfin ls ld rfout en vdd vss vss_out | the whole IP below; rfin, ls and ld go to the board's Lg, Ls and Ld through the package, and vss_out takes the decap's return to its own three downbonds |
| `lna_input` | rfin vb1 ls x vss | M1, Cin, R_B |
| `lna_cascode` | x vb2 ld vdd vss | M2 with its gate stopper and VB2 bypass, C_T, R_T |
| `lna_buffer` | ld vb3 rfout vdd vss | follower M3, sink M4, Cout |
| `lna_bias` | enb iref pbias vdd vss | cascoded beta-multiplier reference (beta ratio B = 32, the Kx device over the 1x device) with start-up; iref carries fifteen unit currents (a unit is near 50 uA), and pbias, its PMOS mirror gate, for the mirror's own PMOS sources |
| `lna_mirror` | en iref pbias vb1 vb2 vb3 enb vdd vss | enable buffer with an off NMOS's drain on en for the antenna rules, MB1 (15 units) and MB2 for vb1, the VB2 stack, the M4 replica loop and VB3 filter, off switches |
| `lna_decap` | vdd ret vss | supply decap, four cap_cmim plates (20.5 pF) on ret, each behind an rppd strip to vdd (about 5 ohm in all, bodies on vss) that damps its resonance with the supply bonds |

## Results

These figures are from the extracted core (capacitance only) in its package, pad ring and board model, taken from the spec table of `signoff run signoff/tsuga_lna.toml` in the CI run of commit 61cc4b4 (run AZ of the design review, 2026-12-25), which ends SIGNOFF PASS. Each is the worst over the four corners (tt, slow, slow_cold, fast) and, for S21 at 2.14 GHz, ten mismatch samples at each corner at -40 C and at 85 C. The package-range rows take the worst over each ground return from 0.25 to 1 nH and the vdd bond from 0.5 to 2 nH as well. The schematic column is `make sparams SCHEMATIC=1` at tt on the same circuit (run AY), through the same package. The board's Lg (12 nH) is tuned for the drawn core's gate node with the pad ring, so the schematic sits higher in S21 and off the S11 null. The model rows come from the model bench in the same CI run, where the model's S21 at 2.14 GHz lies 0.0015 to 0.019 dB from the extracted circuit's at the four corners. The datasheet has the full table, the curves and the pins.

| Row | Limit | Worst, extracted | Where | Schematic, tt |
|---|---|---|---|---|
| S21 across the band | at least 11 dB | 12.34 dB | slow_cold | 13.97 dB |
| S11 across the band | at most -8 dB (stretch -10 dB) | -20.66 dB | fast | -11.37 dB |
| NF across the band | at most 4.5 dB | 2.68 dB | slow | 2.14 dB |
| S21 at 2.14 GHz, corners, temperatures and mismatch | at least 11 dB, spread within 3 dB | 12.28 to 14.08 dB, spread 1.80 dB | slow at -40 C, fast at -40 C | |
| Wake-up to within 1 dB | at most 300 ns | 138.7 ns | slow_cold | |
| Gain loss at -25 dBm | at most 1 dB | 0.32 dB | slow_cold | |
| Power at tt, 1.2 V, 27 C | at most 14 mW | 11.62 mW | tt | |
| Transient gain, -40 dBm tone | at least 11 dB | 13.47 dB at tt, 12.47 dB worst | slow_cold | |
| Rollett K, 0.1 to 10 GHz | above 1 | 3.51 | slow_cold | |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.927 | fast | |
| K over the package range (the project's own row) | above 1 | 2.00 | slow_cold, lvss 1 nH, lvdd 2 nH | |
| \|Delta\| over the package range (own row) | below 1 | 0.927 | fast | |
| S21 over the band and the package range (own row) | at least 11 dB | 11.77 dB | slow_cold, lvss 1 nH, lvdd 2 nH | |
| S11 over the band and the package range (own row) | at most -8 dB | -14.85 dB | fast, lvss 1 nH, lvdd 0.5 nH | |
| S12 over the band, nominal package (own row) | at most -30 dB | -43.51 dB | slow | |
| Current after a 10 ms supply ramp | at least 1 mA | 6.83 mA | slow_cold | |
| Ramp over enable-step current | 0.95 to 1.05 | 1.000 | all | |
| Current after release from a dead state | at least 1 mA | 6.83 mA | slow_cold | |
| Current while held in the dead state (own row) | at most 3 mA | 1.42 mA | fast | |
| S21 of the core alone (`signoff/lna_core.toml`) | at least 11 dB | 12.34 dB | slow_cold | |
| Model against transistors, S21 at 2.14 GHz | within 0.5 dB | 0.019 dB | slow | |
| IIP3 from the model (stretch, slow) | at least -10 dBm | -8.55 dBm | slow | |

The core's own return pin, vss_out, takes the output current off the die's vss, so S12 no longer rests on the vss bonds: -43.5 dB at the nominal package and at most -32.9 dB with each ground return at 1 nH (run AV). The gain no longer rests on them either: with ideal ground returns, ten mismatch samples at slow_cold give 12.11 to 12.58 dB at 2.14 GHz (`make ideal_return CORNER=slow_cold`, run AO). A transistor two-tone at slow, slow_cold and fast gives IIP3 0.22 to 0.46 dB below the model's at -35 dBm a tone (run AQ). The drawn core is 82636 um2 (304.3 um by 271.6 um, signoff's area figure in run AZ), and `signoff run signoff/lna_core.toml` passes DRC, LVS, extraction and its S21 row in the same run; `make antenna` finds no violation of the kit's antenna rules. Ten enable cycles through the package wake within 138.7 ns at slow_cold and 81.2 ns at fast (run AR). In 50 mismatch samples at tt and -40 C through the package (run AN), sigma(S21) is 0.171 dB against a 0.15 dB design target, which stays missed (see the design failures, "S21 mismatch above its 0.15 dB target", and `signoff/pending`). The crossings beyond the four corners are in the design review. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

![lna_core](doc/layout.png)

## Use

Run the small-signal bench at one corner, or the whole test suite and sign-off:

```
make sparams CORNER=tt
make check
```

Benches run on the extracted core, which `make layout` draws first. The bench targets take `CORNER` (tt, slow, slow_cold or fast), `TEMP` to move the temperature (`make sparams CORNER=slow TEMP=85`) and `SCHEMATIC=1` to run the schematic instead. Times are on one thread, from the analysis time of each bench a corner in the CI run of commit 61cc4b4 (run AZ of the design review) unless another run is named.

| Target | What it runs | Time | In CI |
|---|---|---|---|
| `venv` | `.venv` with the packages of `requirements.txt` | 33 s with `gmid` and the system packages | yes |
| `gmid` | gm/ID tables of sg13_lv MOS at tt and 27 C, into `build/gmid/` | see `venv` | yes |
| `layout` | the drawn core, `build/gds/lna_core.gds`, from the kit's PCells and the schematic's sizes | about 50 s with `test`, `rules` and `antenna` | yes, through `check` |
| `test` | `pytest -q tests` | see `layout` | yes, through `check` |
| `rules` | LU.b and the wide-metal spacing rules, measured on the drawn core | see `layout` | yes, through `check` |
| `antenna` | the kit's antenna deck on the drawn core (signoff runs no antenna rules), failing on any violation | see `layout` | yes, through `check` |
| `plot` | `doc/layout.png`, rendered from the drawn core | not timed | no |
| `sparams` | S21, S11 and NF at one corner without mismatch, then a table of the three at 2.11, 2.14 and 2.17 GHz | about 9 s | its bench, in `check` |
| `stability` | Rollett K and \|Delta\| from 0.1 to 10 GHz | about 4 s | its bench, in `check` |
| `function` | transient gain of a -40 dBm tone | about 85 s | its bench, in `check` |
| `wake` | wake-up after EN rises under a -40 dBm tone, with the bias lines' settling | about 6 minutes | its bench, in `check` |
| `compress` | gain loss at -25 dBm against -45 dBm | about 3 minutes | its bench, in `check` |
| `startup` | current after a 10 ms supply ramp against an enable step | about 35 s | its bench, in `check` |
| `release` | current after release from a forced dead state | about 50 s | its bench, in `check` |
| `power` | power with EN high and no signal | about 30 s | its bench, in `check` |
| `model` | the behavioural model from block runs at the corner, its gain, S11 and NF across the band and its IIP3, beside its S21 error against the extracted circuit | 16 to 25 s (wall time) | its bench, in `check` |
| `package_range` | K, mu, \|Delta\| and the band's S21, S11 and S12 over the package range (lvss 0.25 to 1 nH, lvdd 0.5 to 2 nH) and with ideal ground returns, a line a package, with the worst over the range for its rows | about 65 s (run AV) | its rows, in `check` |
| `touchstone` | the two-port between the board's in and out (50 ohm at both, without the next stage's 0.2 pF) with its noise parameters from 0.1 to 10 GHz, into `build/touchstone/tsuga_lna_CORNER.s2p` | about a minute (28 to 77 s in run U) | no |
| `gain_sweep` | gain of a 2.14 GHz tone from -40 to -5 dBm and the input 1 dB compression point | about 76 minutes at tt (run AX) | no |
| `two_tone` | IIP3 from two tones (2.13 and 2.14 GHz) at -35 and -30 dBm a tone, with the IM3 slope | about 20 minutes at slow and fast, 75 at slow_cold (run AQ) | no |
| `ideal_return` | S21 over the band with ideal ground returns, ten mismatch samples (`CORNER=slow_cold`) | about 4 minutes (run AO) | no |
| `cycling` | ten enable cycles under a -40 dBm tone at slow_cold and fast (`CORNER=fast` for one, `make -j2 cycling` for both at once) | about 80 minutes a corner at its 25 ps step (run AR) | no |
| `signoff` | `signoff run signoff/tsuga_lna.toml` | 699 s on eight cores | yes, through `check` |
| `check` | `test`, `rules` and `antenna`, then `signoff run` on every configuration in `signoff/` | 819 s on eight cores with `venv` and `gmid` | yes |

`touchstone`, `gain_sweep`, `two_tone`, `ideal_return` and `cycling` run from `benches/long.toml`, which CI does not run.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the OSDI models | every simulation |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | sg13_lv MOS, rppd, cap_cmim, and the PCells of the layout |
| KLayout (on PATH, with its Python module) | the kit's PCells for `layout/`, the picture, the kit's antenna deck (`make antenna`) |
| Magic and netgen | DRC, LVS and extraction inside signoff |
| Python 3.11 with venv | measurement code in `tsuga_lna/`; `make venv` installs numpy, scipy, scikit-rf, matplotlib, gdstk, klayout and pytest at the versions pinned in `requirements.txt` |
| GNU make, patch | the targets and the planted faults |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

A whole CI run (`.ci/run`: installs, gm/ID tables, pytest, the layout's rule script and antenna deck, then `signoff run` on both configurations) took 819 s on the 8-core machine on 2026-12-25 (commit 61cc4b4, run AZ), with one gain sweep running outside CI beside it: 33 s of installs and tables, 31 s for `signoff/lna_core.toml`, and 699 s for `signoff/tsuga_lna.toml`, of which 576 s were spec runs and 122 s its four planted faults. The spec runs' analysis time summed from their logs is about 3,520 s without the model bench's decks and the package-range bench, which print none of it, so a 2-core machine needs about half an hour for them. The CI run of commit a9d7fdf, with nothing beside it, took 715 s with the same spec tables (run BA).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `lna_core`; unit arrays repeat one instance line a unit, as no m= goes on a subcircuit |
| `fixture/` | coil model, board with the package and the pad ring, bench ports, Touchstone ports |
| `benches/` | the sign-off benches, `model/` with the model's block decks, `crossings.toml` for runs by hand beyond the four corners, `long.toml` for the benches outside CI (enable cycling, Touchstone export, gain sweep, two-tone and S21 with ideal returns), the gm/ID bench, and `blocks/` with each block's own testbench |
| `tsuga_lna/` | the behavioural model and its bench, NF, wake-up, cycling, compression, gain sweep, two-tone, Touchstone and gm/ID code, the layout rule script and the antenna report reader |
| `signoff/` | configuration, the locked limits, the pending list |
| `tests/` | pytest, `cases/`, `faults/` |
| `layout/` | the layout script of `lna_core`, its PCell maker and the picture's renderer |
| `doc/` | datasheet with its curves and `curves.py`, which draws them, design review table, design failures, layout note and picture |
