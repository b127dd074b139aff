# elbow-ring

elbow-ring is a residue stage for 10-bit, 50 MS/s pipelined ADCs on IHP SG13G2. It is a pseudo-differential 1.5-bit flip-around MDAC built around ring amplifiers, and it runs from 1.08 to 1.32 V between -40 and 125 C. Each half has its own speed-optimized three-inverter ringamp whose dead zone comes from an anti-parallel CMOS pair between the second stage's drains, biased class-AB. The first stage carries a diode-connected load, which holds its gain near 2 at every corner. A third, two-stage ringamp biased class-B closes the common-mode loop. The pair's gate lines sit at vt + Vx and vt - Vx around the trip point vt of a replica of the loaded first stage, and Vx falls 0.9 mV/K. A 4-bit code (dz3..dz0) sets Vx through an rppd ladder and is the only trim. A Python procedure picks it once per part at 27 C and 1.2 V.

```
            clk ──► clkgen ──► p1, p1e, p2, p2d, st (comparator strobe)
                                                   ┌── Cf 600 fF ──────────┐
 vinp ─┬─ bootswitch ─► Cf plate = voutp           │                       │
       ├─ bootswitch ─► Cs_a 300 fF ─┐  dac        │     ┌─────────┐       │
       ├─ bootswitch ─► Cs_b 300 fF ─┴─ vrefp/vrefn xp ─►│ ringamp ├───────┴─► voutp ─► next stage
       │            tripref.vt ─ bootswitch ─ xp         └─────────┘
       └─► subadc (2 x strongarm, thresholds ±vfs/8) ─► dac ─► dh, dl
 vinn ─── mirror half ───────────────────────────────────────────────────────► voutn
 cmfb: Csense 2 x 50 fF (vcm in p1, outputs in p2) ─► y ─► ringamp_cm ─► cmo ─► Cinj 2 x 150 fF ─► xp, xn
 tripref (vt, vtcm) ─► dzbias + dzladder (dz3..dz0) ─► vbh, vbl = vt ± Vx; vbhcm, vblcm = vtcm ± Vxcm
```

## Results

The table gives every row of the specification and the project's own rows from one `.ci/run` on a clean clone of commit 65e2336 (`signoff run` on each configuration in `signoff/`). ringamp, ringamp_cm and dzladder are drawn, and every stage figure comes from the stage with their extracted netlists (Magic, wire capacitance) and the other blocks as schematics with estimated wire loads. The block rows run on their own extracted block. Each corner's part is trimmed first, at 27 C and 1.2 V on the corner's process, and the decks then run at the corner's own temperature and supply with that code. The worst figure of a row is taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, over the ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. Noise is an estimate from two .noise runs, the amplify phase held in p2 and the track phase held in p1 integrated on the sampling plates, because ngspice has no periodic noise analysis. Rows that are not met or not built are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | Worst measured (where) | Status |
|---|---|---|---|---|
| function_tt | at most 5 % of full scale | 0.277 | 0.277 (tt) | met |
| function | at most 5 % of full scale | 0.277 | 0.950 (ff_hot) | met |
| function_mismatch | at most 5 % of full scale | | 1.37 (tt sample 9) | met |
| linearity | at most 0.8 mV peak | 0.325 | 15.3 (ss_cold), 1.54 (ff_hot) | not met, pending |
| settling | at most 0.4 mV | 0.097 | 8.08 (ss_cold), 1.11 (ff_hot) | not met, pending |
| settling_80 | at most 0.4 mV | 0.040 | 15.3 (ss_cold) | stretch, not met |
| psrr | at most 1.5 mV peak | 0.00012 | 11.9 (ss_cold) | not met, pending |
| psrr_mismatch | at most 1.5 mV peak | | 0.590 (tt sample 9) | met |
| noise | at most 200 uV rms | 99.9 | 196 (ss_hot) | met |
| power | at most 2.0 mW | 1.10 | 1.10 (tt) | met |
| stability | at most 0.1 mV p-p | 0.0023 | 0.639 (ss_cold) | not met, pending |
| stability_cm | at most 1.0 mV p-p | 0.049 | 79.7 (ss_cold) | not met, pending |
| startup | at most 10 cycles | 4 | 10 (ss_cold) | met |
| model_gain | at most 0.1 % | | | not built |
| pipeline_sndr | at least 56 dB | | | not built |
| pipeline_sfdr | at least 70 dBc | | | stretch, not built |
| cal_bench | at most 0 checks | | | not built |
| cal_reset | at most 0 outputs | | | not built |
| cal_route | at most 0 violations | | | not built |
| cal_slack_slow | at least 0 ns | | | not built |
| cal_slack_fast | at least 0 ns | | | not built |
| output_cm | at most 15 mV | 3.55 | 61.0 (ss_cold) | not met, pending |
| dac_plates | at most 2 mV | 0.00017 | 0.00019 (ss_cold) | met |
| loop_settling (ringamp, extracted) | at most 0.4 mV | 0.006 | 12.5 (ss_cold) | not met, pending |
| cm_loop_stability (ringamp_cm, extracted) | at most 1.0 mV p-p | 0.062 | 31.5 (ss_cold) | not met, pending |
| ladder_monotonic (dzladder, extracted) | 0 steps | 0 | 0 | met |

output_cm and dac_plates are the project's own rows. dac_plates runs the decision chain deck (benches/blocks/dac_chain.sp) at five input levels and guards the DAC's plate steering, which the planted circuit fault breaks. The three drawn blocks are clean in DRC and LVS, and the planted layout fault (a Metal1 strap across a ladder segment, tests/faults/dzladder_segment_shorted.patch) is caught by LVS. The stage figures at each corner of the same run follow.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trimmed code | 2 | 2 | 2 | 2 | 2 |
| function (% of full scale) | 0.277 | 0.940 | 0.323 | 0.285 | 0.950 |
| linearity (mV) | 0.325 | 15.3 | 0.224 | 0.605 | 1.54 |
| settling (mV) | 0.097 | 8.08 | 0.110 | 0.080 | 1.11 |
| psrr (mV) | 0.00012 | 11.9 | 0.033 | 0.00025 | 0.0017 |
| noise (uV rms) | 99.9 | 82.2 | 196 | 95.1 | 130 |
| power (mW, judged at tt) | 1.10 | 0.236 | 0.529 | 2.55 | 3.59 |
| stability (mV p-p) | 0.0023 | 0.639 | 0.0029 | 0.0041 | 0.061 |
| stability_cm (mV p-p) | 0.049 | 79.7 | 0.264 | 0.0039 | 0.037 |
| startup (cycles) | 4 | 10 | 8 | 3 | 3 |
| output_cm (mV) | 3.55 | 61.0 | 13.2 | 5.23 | 14.8 |
| least output Vds (mV) | 199 | 133 | 130 | 258 | 254 |
| stage gain | 1.987 | 2.001 | 1.986 | 1.987 | 1.963 |
| reference drop at the pins (mV) | 0.81 | 0.79 | 0.72 | 0.89 | 0.83 |
| settling at 80 MS/s (mV) | 0.040 | 15.3 | 0.766 | 0.191 | 1.33 |
| trimmed code at 80 MS/s | 2 | none found, run at 15 | none found, run at 15 | 2 | 2 |
| loop_settling, extracted ringamp (mV) | 0.006 | 12.5 | 0.242 | 0.025 | 0.265 |
| cm_loop_stability, extracted ringamp_cm (mV p-p) | 0.062 | 31.5 | 0.181 | 0.00025 | 0.00069 |

At ss_cold (1.08 V, -40 C) the main ringamps and the common-mode loop still cycle, so every accuracy row misses there. The half-circuit deck of the ringamp found no chain that settles there after seven recorded attempts (design notes, "Ring amplifier"). At ff_hot the first judged step is still 1.1 mV from its final value at p2 + 9 ns, because the dead-zone lines are still recovering from the deck's start (.ic cannot preset the OSDI devices' internal nodes, and a 400 ns lead-in that cures it costs about 60 CPU minutes in CI), and the gain's bow over each segment leaves 1.54 mV of linearity error.

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (ngspice models and OSDI files, KLayout technology and PCells, the standard-cell platform of OpenROAD-flow-scripts), ngspice 45, KLayout, Magic and netgen, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 and `signoff`, the project's sign-off tool, which is installed on the design machines and is not part of this repository. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off.

```
make
make test
```

`make` installs the Python packages in `requirements.txt`, builds the gm/ID and delay tables, checks every netlist against the sizing scripts, draws the core, runs the stage bench at the typical corner (and at 80 MS/s there) and the model bench at the typical corner, runs the gain-search engine's bench (`make calbench`) and its OpenROAD flow (`make calflow`), and prints signoff's results tables. A missed row leaves its status at 0, and a bench run that failed makes it fail. `make test` runs the Python tests, draws the core (`make layout`, into build/gds) and runs `signoff run` on each configuration in `signoff/`. This is the command that CI runs. Three targets run outside CI: `make crossed` runs the shortest bench of each block at the crossed conditions (build/crossed/results.md), `make spectra` runs 16384-sample spectra of the model pipeline on each corner's parameters from the last signoff run (build/spectra/results.md), and `make plots` runs the dead-zone deck and the trim sweep and redraws the datasheet's plots.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one ngspice subcircuit a file, leaf blocks and the parents bias, subadc, cmfb, core and mdac |
| sizing/ | gm/ID and delay tables from ngspice sweeps (into build/tables) and the sizing of each block |
| benches/ | the stage decks, their common fixture, the command benches `stage` and `model`, the long-spectra script, and block decks under blocks/ |
| layout/ | the gdstk script that draws ringamp, ringamp_cm and dzladder from the kit's PCells |
| mdac/ | measurement code, the trim procedure, the model's parameter file and runner, the spectrum figures |
| model/ | the real-number SystemVerilog stage model and its ramp and pipeline testbenches |
| rtl/ | the gain-search engine |
| tb/ | the engine's self-checking testbench and the command bench `calbench` |
| flow/ | the OpenROAD-flow-scripts set-up of the engine and the command bench `calflow` |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest of the Python code; cases/, fixtures/ and faults/ |
| doc/ | datasheet (with its generated results tables), design review, design notes, plots and their scripts |

## Running time

Every stage deck runs with `reltol=1e-4` and Gear integration, the tolerance that the 0.1 mV stability row needs, and starts from uic with the bias network preset from its own operating point. A stage run trims its part in two or three probes (five at 80 MS/s for the ss part, which creeps at every code and whose codes above 0 are bisected), each two conversions with 40 ns amplify phases, and then runs its decks: the 38-conversion record (function, linearity, power, output common mode), the step set in 40 ns phases (settling, ring-down), the ripple record, start-up and the two .noise runs. A mismatch sample runs the trim, a 12-conversion function record and the ripple record, and an 80 MS/s run the trim and the step set.

The last run of `.ci/run` on a clean clone, of commit 65e2336 with an empty HOME, took 144.3 CPU minutes (8623 s user and 32 s system, from `/usr/bin/time -v`) and 22.5 minutes of wall time on 8 cores. It ended with status 0: dzladder ended SIGNOFF PASS and mdac, ringamp and ringamp_cm SIGNOFF OPEN. The stage bench's own ngspice runs took 120 of those minutes, the ringamp loop bench 9.5 minutes (111 to 120 s a corner), the ringamp_cm loop deck 5.5 minutes (59 to 77 s a corner), the ladder DC deck 15 s of wall time for its five corners (signoff's spec check of dzladder), and DRC, LVS and extraction of the three drawn blocks about 40 s. The decision chain deck's own time is not printed apart from the mdac spec check; its fault rerun took 35 s of wall time for five corners. The planted circuit fault reran the decision chain deck at five corners in 35 s of wall time, the planted layout fault one DRC and LVS run in 9 s, and the Python tests took 65 s. A 2-core machine needs at least 72 minutes of wall time for the same work (95 minutes at the slower run's CPU), within the 120-minute limit. A second clean-clone run, of 531dbf5, which changed only documents, gave the same figures and ended with status 0, but took 189.1 CPU minutes (11304 s user and 45 s system) and 29.2 minutes of wall time, with each deck 30 to 45% slower than in the run of 65e2336. The CPU of equal work therefore varies by about a third on this machine, and the margin to the 200-minute budget is small. The table gives each stage run's ngspice CPU in seconds in the run of 65e2336, as the bench printed it (cpu_*_s, with the bias operating points in the total).

| Stage run | trim | record | steps | ripple | startup | noise | total |
|---|---|---|---|---|---|---|---|
| tt | 59 | 341 | 91 | 94 | 109 | 35 | 732 |
| ss_cold | 55 | 362 | 98 | 102 | 111 | 40 | 771 |
| ss_hot | 56 | 326 | 88 | 92 | 104 | 8 | 675 |
| ff_cold | 56 | 360 | 96 | 101 | 114 | 12 | 746 |
| ff_hot | 58 | 324 | 90 | 88 | 105 | 12 | 683 |
| tt at 80 MS/s | 58 | | 85 | | | | 144 |
| ss_cold at 80 MS/s | 147 | | 85 | | | | 234 |
| ss_hot at 80 MS/s | 153 | | 73 | | | | 226 |
| ff_cold at 80 MS/s | 63 | | 84 | | | | 149 |
| ff_hot at 80 MS/s | 61 | | 74 | | | | 138 |
| ten tt samples (each) | 57 to 73 | 106 to 116 | | 84 to 92 | | | 253 to 279 |

A stage conversion costs about 9 to 10 s of CPU at every corner (the 38-conversion record takes 324 to 362 s). The extracted blocks added devices (26 against 18 MOS in each main ringamp), and the next stage's sampling switches now run on the bench's clock driver instead of a second clock generator, which more than made up for them.

`make` on a clean clone of e7304e7 with an empty HOME took 8.5 minutes of wall time and 17.0 CPU minutes, and ended with status 0.
