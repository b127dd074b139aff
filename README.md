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

RESULTS_TABLE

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

RUN_TIMES
