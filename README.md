# elbow-ring

elbow-ring is a residue stage for 10-bit, 50 MS/s pipelined ADCs on IHP SG13G2. It is a pseudo-differential 1.5-bit flip-around MDAC built around ring amplifiers, and it runs from 1.08 to 1.32 V between -40 and 125 C. Each half has its own speed-optimized three-inverter ringamp whose dead zone comes from an anti-parallel CMOS pair between the second stage's drains, biased class-AB. A third, two-stage ringamp biased class-B closes the common-mode loop. A 4-bit rppd ladder sets the dead zone, and its code (dz3..dz0) is the only trim.

```
            clk ──► clkgen ──► p1, p1e, p2, p2d
                                                   ┌── Cf 600 fF ──────────┐
 vinp ─┬─ bootswitch ─► Cf plate = voutp           │                       │
       ├─ bootswitch ─► Cs_a 300 fF ─┐  dac        │     ┌─────────┐       │
       ├─ bootswitch ─► Cs_b 300 fF ─┴─ vrefp/vrefn xp ─►│ ringamp ├───────┴─► voutp ─► next stage
       │            tripref.vt ─ bootswitch ─ xp         └─────────┘
       └─► subadc (2 x strongarm, thresholds ±vfs/8) ─► dac latch ─► dh, dl
 vinn ─── mirror half ───────────────────────────────────────────────────────► voutn
 cmfb: Csense 2 x 50 fF (vcm in p1, outputs in p2) ─► y ─► ringamp_cm ─► cmo ─► Cinj 2 x 150 fF ─► xp, xn
 dzladder ─► dzmux (dz3..dz0) ─► vbh, vbl ─► series switch and local clamps in each ringamp
```

## Results

The table gives every row of the specification and the project's own output_cm row from one `signoff run signoff/mdac.toml` on a clean clone (the run of commit 09fd8c9 that the running times below come from). Every figure comes from schematic netlists in ngspice, at the fixed dead-zone code 10, because the trim procedure is not built yet. The noise figure is an estimate from .noise of the amplify phase plus the sampled kT/C. Rows that are not met or not built are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | Worst measured (where) | Status |
|---|---|---|---|---|
| function_tt | at most 5 % of full scale | 0.127 | 0.127 (tt) | met |
| function | at most 5 % of full scale | 0.127 | 0.264 (ff hot) | not met, no value at ss_cold |
| function_mismatch | at most 5 % of full scale |  | 1.08 (tt sample 6) | met |
| linearity | at most 0.8 mV peak | 0.871 | 10.9 (ss hot) | not met, no value at ss_cold |
| settling | at most 0.4 mV | 0.0722 | 2 (ss hot) | not met, no value at ss_cold |
| settling_80 | at most 0.4 mV |  | 29.5 (ss hot) | stretch, not met, no value at ss_cold |
| psrr | at most 1.5 mV peak | 0.035 | 1.36 (ss hot) | not met, no value at ss_cold |
| psrr_mismatch | at most 1.5 mV peak |  | 0.936 (tt sample 4) | met |
| noise | at most 200 uV rms | 97.9 | 129 (ss hot) | not met, no value at ss_cold |
| power | at most 2.0 mW | 0.778 | 0.778 (tt) | met |
| stability | at most 0.1 mV p-p | 0.00051 | 228 (ss hot) | not met, no value at ss_cold |
| stability_cm | at most 1.0 mV p-p | 0.0755 | 7.24 (ss hot) | not met, no value at ss_cold |
| startup | at most 10 cycles | 4 | 12 (ss hot) | not met, no value at ss_cold |
| model_gain | at most 0.1 % | | | not built |
| pipeline_sndr | at least 56 dB | | | not built |
| pipeline_sfdr | at least 70 dBc | | | not built |
| cal_bench | at most 0 checks | | | not built |
| cal_reset | at most 0 outputs | | | not built |
| cal_route | at most 0 violations | | | not built |
| cal_slack_slow | at least 0 ns | | | not built |
| cal_slack_fast | at least 0 ns | | | not built |
| output_cm | at most 15 mV | 6.74 | 10.9 (ss hot) | not met, no value at ss_cold |

The worst figure of each row is taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, over the ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. At ss_cold the stage bench finds no operating point, so no row has a value there.

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (ngspice models and OSDI files), ngspice 45, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. `signoff` is installed on the design machines and is not part of this repository. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

```
python3 -m pip install -r requirements.txt
make
```

`make` builds the gm/ID and delay tables, checks every netlist against the sizing scripts, and runs the stage bench at the typical corner. `make test` runs the Python tests and `signoff run` on each configuration in `signoff/`. This is the command that CI runs.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one ngspice subcircuit a file, leaf blocks and the parents subadc, cmfb and mdac |
| sizing/ | gm/ID and delay tables from ngspice sweeps (into build/tables) and the sizing of each block |
| benches/ | the stage decks, their common fixture, the command bench `stage`, and block decks under blocks/ |
| mdac/ | measurement code used by the stage bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest of the Python code; cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, design notes |

## Running time

Every stage deck runs with `reltol=1e-4` and Gear integration, the tolerance that the 0.1 mV stability row needs. A loose tolerance hid a real limit cycle at mid-scale during design, so no deck runs looser. One stage run at tt takes about 50 CPU minutes (process times of its eight decks, read while the CI run below was going). The linearity deck is the longest, at about 16 CPU minutes for 35 conversions, and a conversion costs 12 to 30 s of CPU. This is far above the 8 CPU minutes that we aimed at. The cost is in the PSP device evaluations of about 620 transistors per time point, and the decks already save only the nodes that a figure needs.

The run of `.ci/run` on a clean clone of 09fd8c9 with 8 cores took 68 minutes of wall time: 54 minutes for the specification rows and 14 minutes for the planted fault, which reruns the whole stage at tt. That run ended SIGNOFF FAIL, because the noise row had no value at ss_cold and was not yet on the pending list. The list now holds it, and every other miss of that run was already covered. The whole run was not repeated afterwards. On a machine with 2 cores the same run would take roughly three times as long and would overrun the 120-minute CI limit.
