# tsuga-lna

tsuga-lna is a low-noise amplifier for the WCDMA receive band (2.11 to 2.17 GHz) in IHP SG13G2, built from sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is an inductively degenerated cascode with a source-follower output. Its bias comes from a constant-gm beta-multiplier reference instead of a resistor divider, so gm of the input device, and with it the gain and Re(Zin) = wT Ls, follow one rppd resistor. The same reference, behind a gated mirror, powers the IP down when EN is low and wakes it within the specification's 300 ns.

```
                                                           vdd
                                                            |
                                                      Ld || C_T || R_T
                                                            |
 50 ohm --Lg--+ rfin --Cin--+ g --[M1]-- x --[M2, gate vdd]-+ ld --[M3 follower, M4 sink]--Cout--+ rfout -- 50 ohm || 0.2 pF
              |             |      |                                         |                  |
           100 fF          R_B     + ls --Ls-- vss                           vb3             100 fF
                            |                                                |
                           vb1 ---------------- lna_mirror ------------------+
                                    (enable buffer, MB1 under MB2, M4 replica, VB3 filter)
                                        |  ^ iref        | enb
 EN --1 kohm-- en ----------------------+  +-- lna_bias --+
                                            (constant-gm reference with start-up)
```

Everything inside `lna_core` (rfin, ls, ld, rfout, en, vdd, vss) is transistors with the kit's cap_cmim and rppd, apart from the estimated wire loads (Cw_*) that the drawn core will replace. The coils, with Q 10, 10 and 8 at 2.14 GHz, and 100 fF pads sit on the board model in `fixture/`.

## Results

These figures are from the schematic (no layout has been drawn yet), taken from the spec table of `signoff run signoff/tsuga_lna.toml` on 2026-12-24, which ends SIGNOFF OPEN. Each is the worst over the four corners (tt, slow, slow_cold, fast) and, for S21 at 2.14 GHz, ten mismatch samples at each.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| S21 across the band | at least 11 dB | 11.84 dB | slow_cold |
| S11 across the band | at most -8 dB (stretch -10 dB) | -19.6 dB | fast |
| NF across the band | at most 4.5 dB | 2.71 dB | slow |
| S21 at 2.14 GHz, corners and mismatch | 11.37 to 15.00 dB | spread 3.63 dB against 3 dB, **not met** | slow_cold, fast |
| Wake-up to within 1 dB | at most 300 ns | 139 ns | slow_cold |
| Gain loss at -25 dBm | at most 1 dB | 0.48 dB | slow_cold |
| Power at tt, 1.2 V, 27 C | at most 14 mW | 10.4 mW | tt |
| Transient gain, -40 dBm tone | at least 11 dB | 13.83 dB at tt, 11.92 dB worst | slow_cold |
| Rollett K, 0.1 to 10 GHz | above 1 | 284 | tt |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.921 | fast |
| Current after a 10 ms supply ramp | at least 1 mA | 5.40 mA | slow_cold |
| Ramp over enable-step current | 0.95 to 1.05 | 1.000 | all |
| Current after release from a dead state | at least 1 mA | 5.40 mA | slow_cold |
| Model agreement, IIP3 | | not built yet | |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Use

Run the small-signal bench at one corner, or the whole test suite and sign-off:

```
make sparams CORNER=tt
make check
```

`make sparams CORNER=slow TEMP=85` moves the temperature, and the other benches (stability, function, wake, compress, startup, power) take the same arguments. `make gmid` writes the gm/ID tables the devices were sized from into `build/gmid/`. `make model` says that the behavioural model is not built yet.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the OSDI models | every simulation |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | sg13_lv MOS, rppd, cap_cmim |
| Python 3.11 with venv | measurement code in `tsuga_lna/`; `make venv` installs numpy, scipy, scikit-rf, matplotlib, gdstk and pytest |
| GNU make, patch | the targets and the planted faults |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

A whole CI run (`.ci/run`: installs, gm/ID tables, pytest, `signoff run`) took 143 s on the 8-core machine of 2026-12-24, 78 s of it in the spec runs and 34 s in the planted fault.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `lna_core` |
| `fixture/` | coil model, board, bench ports |
| `benches/` | the sign-off benches, the gm/ID bench, and `blocks/` with each block's own testbench |
| `tsuga_lna/` | NF, wake-up, compression and gm/ID code |
| `signoff/` | configuration, the locked limits, the pending list |
| `tests/` | pytest, `cases/`, `faults/` |
| `doc/` | design review table and design failures |
