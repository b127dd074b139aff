.subckt dac qh vh ql vl p2 p2d vrefp vrefn pa pb na nb dh dl vdd vss

* UPPER DECISION
* In p2, dh1b falls once the upper comparator is valid with q = 1, and dh0b falls once it is
* valid with q = 0 or at p2d. Each holds the other off, so a decision after p2d is ignored and
* an undecided comparator ends on dh = 0. The comparator holds q and valid through p2.
XNQH qhb qh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision complement, minimum
XPQH qhb qh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision complement, minimum
XNH1a dh1b p2 dh1s1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNH1b dh1s1 vh dh1s2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNH1c dh1s2 qh dh1s3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNH1d dh1s3 dh0b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XPH1a dh1b p2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPH1b dh1b vh vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPH1c dh1b qh vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPH1d dh1b dh0b vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XNH0a dh0b p2 dh0s1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNH0b dh0s1 dh1b dh0s2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNH0c dh0s2 p2d vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNH0d dh0s2 vh dh0s3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNH0e dh0s3 qhb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPH0a dh0b p2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPH0b dh0b dh1b vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPH0c dh0b p2d dh0p vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPH0d dh0p vh vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPH0e dh0p qhb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNH1 dh1 dh1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives an NMOS switch (9 fF)
XPH1 dh1 dh1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives an NMOS switch (9 fF)
XNH0 dh0 dh0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives an NMOS switch (9 fF)
XPH0 dh0 dh0b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives an NMOS switch (9 fF)
XNDH dh dh1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pin driver, 20 fF (assumed)
XPDH dh dh1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pin driver, 20 fF (assumed)

* LOWER DECISION
* The same latch, its decided side being q = 0 (dl = 0) and its default side dl = 1.
XNQL qlb ql vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision complement, minimum
XPQL qlb ql vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision complement, minimum
XNL0a dl0b p2 dl0s1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNL0b dl0s1 vl dl0s2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNL0c dl0s2 qlb dl0s3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XNL0d dl0s3 dl1b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; decided side, drives a PMOS switch and three gates (27 fF)
XPL0a dl0b p2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPL0b dl0b vl vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPL0c dl0b qlb vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XPL0d dl0b dl1b vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; decided side, drives a PMOS switch and three gates (27 fF)
XNL1a dl1b p2 dl1s1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNL1b dl1s1 dl0b dl1s2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNL1c dl1s2 p2d vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNL1d dl1s2 vl dl1s3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNL1e dl1s3 ql vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPL1a dl1b p2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPL1b dl1b dl0b vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPL1c dl1b p2d dl1p vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPL1d dl1p vl vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XPL1e dl1p ql vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; D = 0 side, drives a PMOS switch and three gates (27 fF)
XNL0 dl0 dl0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives an NMOS switch (9 fF)
XPL0 dl0 dl0b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives an NMOS switch (9 fF)
XNL1 dl1 dl1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives an NMOS switch (9 fF)
XPL1 dl1 dl1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives an NMOS switch (9 fF)
XNDL dl dl0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pin driver, 20 fF (assumed)
XPDL dl dl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pin driver, 20 fF (assumed)

* PLATE SWITCHES
* pb follows dh and pa follows dl; the n plates take the complements. Every switch is off
* outside p2.
XSPPB pb dh1b vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNPB pb dh0 vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XSPNB nb dh0b vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNNB nb dh1 vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XSPPA pa dl1b vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNPA pa dl0 vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XSPNA na dl0b vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNNA na dl1 vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate

* WIRE LOADS
Cwdh1b dh1b vss 2f
Cwdh0b dh0b vss 2f
Cwdh1 dh1 vss 2f
Cwdh0 dh0 vss 2f
Cwdl1b dl1b vss 2f
Cwdl0b dl0b vss 2f
Cwdl1 dl1 vss 2f
Cwdl0 dl0 vss 2f

.ends dac
