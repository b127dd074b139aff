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

The table gives every row of the specification and the project's own rows from one `.ci/run` on a clean clone of commit afcbe5d (`signoff run` on each configuration in `signoff/`). ringamp, ringamp_cm and dzladder are drawn, and every stage and model figure comes from the stage with their extracted netlists (Magic, wire capacitance) and the other blocks as schematics with estimated wire loads. The block rows run on their own extracted block. Each corner's part is trimmed first, at 27 C and 1.2 V on the corner's process, and the decks then run at the corner's own temperature and supply with that code. The worst figure of a row is taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, over the ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. Noise is an estimate from two .noise runs, because ngspice has no periodic noise analysis. Its figures are withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise. The model rows come from the real-number model, whose parameters the model bench takes at each corner from its own block runs, and from a pipeline of eight model stages. The calibration rows come from the gain-search engine's RTL (Icarus and Verilator) and from its layout by the stock OpenROAD flow. After each worst figure the table names its source: the stage with its core extracted (the three drawn blocks from their extracted netlists, the rest as schematics), the model, the engine's RTL, its flow layout, a schematic deck, or an extracted block alone.

| Row | Limit | tt | Worst measured (where) | Status |
|---|---|---|---|---|
| function_tt | at most 5 % of full scale | 0.216 | 0.216 (tt, core extracted) | met |
| function | at most 5 % of full scale | 0.216 | 0.883 (ss_cold, core extracted) | met |
| function_mismatch | at most 5 % of full scale | 1.33 | 2.29 (tt sample 3, core extracted) | met |
| linearity | at most 0.8 mV peak | 0.0711 | 15.6 (ss_cold, core extracted) | not met, pending |
| settling | at most 0.4 mV | 0.123 | 7.71 (ss_cold, core extracted) | not met, pending |
| settling_80 | at most 0.4 mV | 0.0206 | 17.6 (ss_cold at 80 MS/s, core extracted) | not met, stretch, pending |
| psrr | at most 1.5 mV peak | 3.06e-05 | 13 (ss_cold, core extracted) | not met, pending |
| psrr_mismatch | at most 1.5 mV peak | 0.29 | 0.386 (tt sample 3, core extracted) | met |
| noise | at most 200 uV rms | withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise | withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise | met |
| power | at most 2 mW | 1.11 | 1.11 (tt, core extracted) | met |
| stability | at most 0.1 mV p-p | 0.000227 | 0.573 (ss_cold, core extracted) | not met, pending |
| stability_cm | at most 1 mV p-p | 0.047 | 93.7 (ss_cold, core extracted) | not met, pending |
| startup | at most 10 cycles | 0 | no value (ss_cold, core extracted) | not met, pending |
| model_gain | at most 0.1 % | 0.00431 | 1.45 (ss_cold, model) | not met, pending |
| pipeline_sndr | at least 56 dB | 61.3 | 54.2 (ss_cold, model) | not met, pending |
| pipeline_sfdr | at least 70 dBc | 76.7 | 56.3 (ss_cold, model) | not met, stretch, pending |
| cal_bench | at most 0 checks | 0 | 0 (tt, RTL) | met |
| cal_reset | at most 0 outputs | 0 | 0 (tt, RTL) | met |
| cal_route | at most 0 violations | 0 | 0 (tt, flow layout) | met |
| cal_slack_slow | at least 0 ns | 0.355 | 0.355 (tt, flow layout) | met |
| cal_slack_fast | at least 0 ns | 0.118 | 0.118 (tt, flow layout) | met |
| output_cm | at most 15 mV | 4.33 | 58.9 (ss_cold, core extracted) | not met, pending |
| pipeline_sndr_tt | at least 56 dB | 61.3 | 61.3 (tt, model) | met |
| dac_plates | at most 2 mV | 0.000174 | 0.000191 (ss_cold, schematic) | met |
| loop_settling (ringamp) | at most 0.4 mV | 0.006 | 12.5 (ss_cold, extracted) | not met, pending |
| cm_loop_stability (ringamp_cm) | at most 1 mV p-p | 0.0624 | 31.5 (ss_cold, extracted) | not met, pending |
| ladder_monotonic (dzladder) | at most 0 steps | 0 | 0 (tt, extracted) | met |

output_cm, trim_rejected, pipeline_sndr_tt and dac_plates are the project's own rows. trim_rejected counts a part for which the trim procedure finds no code, with the next stage's switches on a clkgen of its own on the inverted clock, as in a pipeline. The datasheet (doc/datasheet.rst) gives each corner's figures of the same run.

Every binding row is met at tt, ss_hot, ff_cold and ff_hot. At ss_cold (1.08 V, -40 C) the main ringamps and the common-mode loop still cycle, so every accuracy row misses there, and so do the model rows, whose block runs cycle too. The start-up record has no steady value there for the same reason, although its residue reaches its final band in the first conversion after the supply ramp. The half-circuit deck of the ringamp found no chain that settles there after seven recorded attempts (design notes, "Ring amplifier"). These rows stay in `signoff/pending` with their figures:

- linearity, settling, psrr, stability, stability_cm, output_cm and startup at ss_cold (15.6 mV, 7.7 mV, 13.0 mV, 0.57 mV p-p, 94 mV p-p, 58.9 mV, and 4.4 mV of spread over the start-up record's last five conversions)
- model_gain (1.45%) and pipeline_sndr (54.2 dB) at ss_cold; elsewhere 0.004 to 0.018% and 60.4 to 61.3 dB
- the block rows loop_settling (12.5 mV) and cm_loop_stability (31.5 mV p-p) at ss_cold
- the stretch rows settling_80 (17.6 mV at ss_cold, 0.446 mV at ff_hot) and pipeline_sfdr (56.3 dBc at ss_cold)
- parts not built: faster dead-zone lines after a code change, vbl's supply dependence in dzbias, and a transistor run of the comparators' aperture skew
- one fault not mended yet: the noise deck does not hold the settled amplify state, so its figures are withdrawn

Four planted faults come with the parts they test: a DAC half steered by the wrong decision (dac_plates), a Metal1 strap across a ladder segment (LVS), a search step that halves one step late (cal_bench), and both feedback capacitors drawn at a sampling half's size, which collapses the model pipeline's SNDR. Because pipeline_sndr already misses at ss_cold, the last one is aimed at the project's own row pipeline_sndr_tt, the model's typical-corner acceptance, as function_tt is the stage's.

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

Every stage deck runs with `reltol=1e-4` and Gear integration, the tolerance that the 0.1 mV stability row needs. A deck takes its operating point from a 300 ns pseudo-transient (ngspice's optran) with the bias network's own operating point and the clock generator's state as guesses, and where that fails, as at ss_cold, it starts from uic with the bias network preset. A stage run trims its part in two probes (up to six where code 0 creeps), each two conversions with 40 ns amplify phases, and then runs its decks: the 38-conversion record (function, linearity, power, output common mode), the step set in 40 ns phases (settling, ring-down), the ripple record, the 26-conversion start-up record and the two .noise runs. A mismatch sample runs the trim, a 12-conversion function record and the ripple record, and an 80 MS/s run the trim and the step set. A model bench run trims its part, runs three block pairs, the noise deck and a 5-conversion stage ramp, and then the model pipeline in Icarus.

The last clean-clone run of `.ci/run`, of commit afcbe5d with an empty HOME, ended with status 0 in 51.4 minutes of wall time on 8 cores: dzladder ended SIGNOFF PASS, and mdac, ringamp and ringamp_cm SIGNOFF OPEN. It took 238.5 CPU minutes (14225 s user and 82 s system, from `/usr/bin/time -v`), so the 200-minute budget is not met. The stage bench's ngspice runs took 179 minutes of that (90 at the five corners, 24 at 80 MS/s, 65 for the ten samples), and the model bench 22 minutes. The 26-conversion start-up record costs 264 to 337 s a corner, about 15 CPU minutes more than the 12-conversion record it replaced. signoff runs half as many benches as there are cores, each stage run with two decks, so every core carries one deck. A clean-clone run of 547434f with a quarter of the cores had finished only the five stage corners and eight samples after 52 minutes and was stopped. The budget stands in `signoff/pending` as ci_cpu_budget. On a 2-core machine the same work needs about two hours of wall time, at the 120-minute limit.

The table gives each stage and model run's ngspice CPU in seconds in the run of afcbe5d, as the benches printed it (cpu_*_s, with the bias operating points).

| Run | CPU s by part | total s |
|---|---|---|
| stage ff_cold | trim 78, bias 6, steps 123, ripple 107, record 461, noise 18, startup 329 | 1123 |
| stage ff_cold at 80 MS/s | trim 89, bias 2, steps 132 | 223 |
| stage ff_hot | trim 78, bias 2, steps 107, ripple 107, record 385, noise 12, startup 264 | 955 |
| stage ff_hot at 80 MS/s | trim 87, bias 1, steps 116 | 204 |
| stage ss_cold | trim 82, bias 3, steps 141, ripple 116, record 494, noise 31, startup 337 | 1204 |
| stage ss_cold at 80 MS/s | trim 263, bias 2, steps 137 | 402 |
| stage ss_hot | trim 81, bias 2, steps 122, ripple 110, record 426, noise 10, startup 296 | 1047 |
| stage ss_hot at 80 MS/s | trim 266, bias 1, steps 127 | 394 |
| stage tt | trim 78, bias 3, steps 123, ripple 111, record 423, noise 37, startup 310 | 1086 |
| stage tt at 80 MS/s | trim 76, bias 1, steps 111 | 187 |
| stage tt sample 1 | trim 79, bias 2, ripple 108, record 138 | 326 |
| stage tt sample 10 | trim 79, bias 4, ripple 127, record 150 | 359 |
| stage tt sample 2 | trim 222, bias 1, ripple 116, record 143 | 482 |
| stage tt sample 3 | trim 234, bias 4, ripple 116, record 146 | 500 |
| stage tt sample 4 | trim 81, bias 2, ripple 110, record 148 | 342 |
| stage tt sample 5 | trim 80, bias 2, ripple 99, record 124 | 306 |
| stage tt sample 6 | trim 217, bias 1, ripple 123, record 148 | 490 |
| stage tt sample 7 | trim 69, bias 3, ripple 100, record 123 | 294 |
| stage tt sample 8 | trim 239, bias 2, ripple 113, record 151 | 505 |
| stage tt sample 9 | trim 69, bias 1, ripple 118, record 142 | 331 |
| model ff_cold | trim 93, bias 2, blocks 64, record 72, noise 17 | 247 |
| model ff_hot | trim 87, bias 1, blocks 73, record 66, noise 11 | 238 |
| model ss_cold | trim 103, bias 2, blocks 74, record 86, noise 32 | 297 |
| model ss_hot | trim 98, bias 1, blocks 72, record 79, noise 8 | 257 |
| model tt | trim 96, bias 1, blocks 67, record 74, noise 35 | 274 |

The block rows' benches in the same run took, at tt, ss_cold, ss_hot, ff_cold and ff_hot: the ringamp loop bench 110, 122, 113, 115 and 109 s (its cpu_s, with its own trim), and the ringamp_cm loop deck 55, 72, 57, 55 and 54 s (ngspice's analysis time).

The trims of samples 2, 3, 6 and 8 and of the ss parts at 80 MS/s cost two to three times the others, because code 0 creeps on those parts and the trim bisects the codes above it.

`make` on a clean clone of 42ae193 with an empty HOME ended with status 0 in 15.6 minutes of wall time and 26.3 CPU minutes (the stage bench at tt and at 80 MS/s there, the model bench at tt, calbench and calflow).

