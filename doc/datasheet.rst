elbow-ring residue stage
========================

The stage is a pseudo-differential 1.5-bit flip-around MDAC for 10-bit, 50 MS/s pipelined ADCs on IHP SG13G2. It runs from 1.08 to 1.32 V between -40 and 125 C and draws no current from its references beyond the DAC charge and the sub-ADC divider. Each half amplifies with a three-inverter ring amplifier whose dead zone comes from an anti-parallel CMOS pair between the second stage's drains, after Lagos et al., "A Single-Channel, 600-MS/s, 12-b, Ringamp-Based Pipelined ADC in 28-nm CMOS" (IEEE JSSC, 2019, Section III). A diode-connected load on the first stage holds its gain near 2 at every corner. A two-stage class-B ringamp closes the common-mode loop (Section IV-C there). A 4-bit code on dz3..dz0 sets the dead zone and is the only trim.

Operation
---------

While clk is high (p1) each half tracks its input on the feedback capacitor, whose plate is the ringamp output, and on both halves of its sampling capacitor. The ringamps are off with their outputs at high impedance, and the summing nodes are held at vt, the trip point of a replica of the loaded first stage. p1e opens the summing-node switches first, which sets the sampling instant. p1 then opens the input switches, and one gate later the comparators are strobed, so neither their kickback nor the switches' turn-off reaches the sampled charge or the decisions.

While clk is low (p2) the ringamps drive their summing nodes back to their trip points. The DAC takes each comparator's decision when it is valid, or 0.6 ns after p2 at the latest, with an undecided comparator on the D = 0 side. The output is then vout = 2 vin - D vref, with vref = vrefp - vrefn = vfs/2. p2 is held until 0.3 ns after clk rises, so a next stage clocked on the inverted clock samples a driven output.

The common-mode loop senses the outputs through 50 fF capacitors that sit on vcm during p1, so the outputs return to vcm whatever the input common mode. The CMFB ringamp injects its correction into both summing nodes through 150 fF. In p1 its output is reset to vcm, and its input node y is reset to the CMFB ringamp's own trip point with its first stage joined as a diode.

Dead zone and trim
------------------

The pair's gates take vbh = vt + Vx (NMOS) and vbl = vt - Vx (PMOS). A larger Vx gives a stronger output idle current and a narrower dead zone. Vx is the sum of a code part, a ratio of matched rppd segments on a temperature-flat current, and a law part, the Vgs of a follower device, which falls about 0.9 mV/K. Where vt + Vx would pass a rail the line clips there. The CMFB lines sit at vtcm +- 0.40 V at 27 C with the same law.

A part is trimmed once, at 27 C and 1.2 V, and keeps its code over temperature and supply. The procedure (``mdac/trim.py``) reads the residue through the analog test access, the differential output sampled by the tester's digitizer, at p2 + 9 ns and at the end of a 40 ns amplify phase of the same step:

- A small step (5 mV at each half's input, D = 0, the next stage precharged to the final value by the conversion before) is converted at a probed code. A code whose two readings differ by more than 0.2 mV creeps. The lowest code that does not creep is the creep edge. The search starts at code 0, the typical part's edge. If code 0 creeps, the procedure bisects the codes above it (five probes at most); given no start code it bisects all codes (four or five probes).
- The code two steps above the edge is taken. A larger code widens the margin against creep at the cold corners but raises the amplify-phase noise at ss_hot (196 uV at code 2, 237 uV at code 5, stage noise deck with the core extracted, netlists of 475d424), and at ff_hot the settling error does not depend on it (1.107 mV at codes 2 and 5, stage steps deck, same netlists). The largest DAC step (from -0.8 to +0.8 V differential) is then converted at that code, and while it misses 0.4 mV the code is stepped back toward the edge.
- A part with no such code is rejected.

Each probe takes two conversions with 40 ns amplify phases. The stage bench and the ringamp's loop bench run this procedure on their own part and print the code (dead_zone_code).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, 1.6 Vpp,d full scale around vcm
   * - voutp, voutn
     - output
     - differential residue, driven from p2 rising to 0.3 ns after clk rises
   * - dh, dl
     - output
     - sub-ADC decisions, valid in p2; D = dh + dl - 1
   * - clk
     - input
     - sample clock, high for tracking and low for amplifying
   * - dz3..dz0
     - input
     - dead-zone code, static; a larger code gives a larger Vx (a stronger idle and a narrower dead zone)
   * - vrefp, vrefn
     - input
     - DAC references, vcm + vfs/4 and vcm - vfs/4
   * - vcm
     - input
     - common-mode reference, VDD/2
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Performance
-----------

The figures come from the signoff run of commit 65e2336 on a clean clone (``.ci/run``). The stage ran with ringamp, ringamp_cm and dzladder extracted from their layout and the other blocks as schematics with estimated wire loads, each corner's part trimmed at 27 C and 1.2 V and run at the corner's own temperature and supply. The block rows ran on their own extracted block. Worst figures are taken over the five corners, over ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. Both parts of the noise figure are estimates from .noise (the amplify phase held in p2, the track phase held in p1 and integrated on the sampling plates), because ngspice has no periodic noise analysis. The linearity fit takes the DAC levels from the reference measured at the stage's pins, 0.72 to 0.89 mV below vfs/2, because the sub-ADC divider's 20 uA drops across the bench's 20 ohm reference sources.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst measured (where)
     - Status
   * - function_tt
     - at most 5 % of full scale
     - 0.277
     - 0.277 (tt)
     - met
   * - function
     - at most 5 % of full scale
     - 0.277
     - 0.950 (ff_hot)
     - met
   * - function_mismatch
     - at most 5 % of full scale
     -  
     - 1.37 (tt sample 9)
     - met
   * - linearity
     - at most 0.8 mV peak
     - 0.325
     - 15.3 (ss_cold), 1.54 (ff_hot)
     - not met
   * - settling
     - at most 0.4 mV
     - 0.097
     - 8.08 (ss_cold), 1.11 (ff_hot)
     - not met
   * - settling_80
     - at most 0.4 mV
     - 0.040
     - 15.3 (ss_cold)
     - stretch, not met
   * - psrr
     - at most 1.5 mV peak
     - 0.00012
     - 11.9 (ss_cold)
     - not met
   * - psrr_mismatch
     - at most 1.5 mV peak
     -  
     - 0.590 (tt sample 9)
     - met
   * - noise
     - at most 200 uV rms
     - 99.9
     - 196 (ss_hot)
     - met
   * - power
     - at most 2.0 mW
     - 1.10
     - 1.10 (tt)
     - met
   * - stability
     - at most 0.1 mV p-p
     - 0.0023
     - 0.639 (ss_cold)
     - not met
   * - stability_cm
     - at most 1.0 mV p-p
     - 0.049
     - 79.7 (ss_cold)
     - not met
   * - startup
     - at most 10 cycles
     - 4
     - 10 (ss_cold)
     - met
   * - model_gain
     - at most 0.1 %
     -  
     -  
     - not built
   * - pipeline_sndr
     - at least 56 dB
     -  
     -  
     - not built
   * - pipeline_sfdr
     - at least 70 dBc
     -  
     -  
     - stretch, not built
   * - cal_bench
     - at most 0 checks
     -  
     -  
     - not built
   * - cal_reset
     - at most 0 outputs
     -  
     -  
     - not built
   * - cal_route
     - at most 0 violations
     -  
     -  
     - not built
   * - cal_slack_slow
     - at least 0 ns
     -  
     -  
     - not built
   * - cal_slack_fast
     - at least 0 ns
     -  
     -  
     - not built
   * - output_cm
     - at most 15 mV
     - 3.55
     - 61.0 (ss_cold)
     - not met
   * - dac_plates
     - at most 2 mV
     - 0.00017
     - 0.00019 (ss_cold)
     - met
   * - loop_settling (ringamp, extracted)
     - at most 0.4 mV
     - 0.006
     - 12.5 (ss_cold)
     - not met
   * - cm_loop_stability (ringamp_cm, extracted)
     - at most 1.0 mV p-p
     - 0.062
     - 31.5 (ss_cold)
     - not met
   * - ladder_monotonic (dzladder, extracted)
     - 0 steps
     - 0
     - 0
     - met


The same run at each corner, with the code that each corner's part was trimmed to:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - trimmed code
     - 2
     - 2
     - 2
     - 2
     - 2
   * - function (% of full scale)
     - 0.277
     - 0.940
     - 0.323
     - 0.285
     - 0.950
   * - linearity (mV)
     - 0.325
     - 15.3
     - 0.224
     - 0.605
     - 1.54
   * - settling (mV)
     - 0.097
     - 8.08
     - 0.110
     - 0.080
     - 1.11
   * - psrr (mV)
     - 0.00012
     - 11.9
     - 0.033
     - 0.00025
     - 0.0017
   * - noise (uV rms)
     - 99.9
     - 82.2
     - 196
     - 95.1
     - 130
   * - power (mW, judged at tt)
     - 1.10
     - 0.236
     - 0.529
     - 2.55
     - 3.59
   * - stability (mV p-p)
     - 0.0023
     - 0.639
     - 0.0029
     - 0.0041
     - 0.061
   * - stability_cm (mV p-p)
     - 0.049
     - 79.7
     - 0.264
     - 0.0039
     - 0.037
   * - startup (cycles)
     - 4
     - 10
     - 8
     - 3
     - 3
   * - output_cm (mV)
     - 3.55
     - 61.0
     - 13.2
     - 5.23
     - 14.8
   * - least output Vds (mV)
     - 199
     - 133
     - 130
     - 258
     - 254
   * - stage gain
     - 1.987
     - 2.001
     - 1.986
     - 1.987
     - 1.963
   * - reference drop at the pins (mV)
     - 0.81
     - 0.79
     - 0.72
     - 0.89
     - 0.83
   * - settling at 80 MS/s (mV)
     - 0.040
     - 15.3
     - 0.766
     - 0.191
     - 1.33
   * - trimmed code at 80 MS/s
     - 2
     - none found, run at 15
     - none found, run at 15
     - 2
     - 2
   * - loop_settling, extracted ringamp (mV)
     - 0.006
     - 12.5
     - 0.242
     - 0.025
     - 0.265
   * - cm_loop_stability, extracted ringamp_cm (mV p-p)
     - 0.062
     - 31.5
     - 0.181
     - 0.00025
     - 0.00069


Crossed conditions
------------------

The shortest bench of each block was run once at the crossings of the specification's ranges by ``make crossed`` (``benches/blocks/crossed.py``, schematic), on the block netlists of commit 562ca1a, after the comparator strobe, the ringamp's finger counts and the trim margin of two codes. The ringamp half circuit takes the Vx27 of its process's trimmed code 2 (0.51 V ss, 0.45 V tt, 0.39 V ff), so the two supply crossings at 27 C stand for a trimmed code applied at 1.08 and 1.32 V. Nothing failed there. A first pass used the typical part's 0.45 V at the ss crossing and left 0.52 mV of settling there. An ss part's code 2 gives about 0.51 V, and with that the crossing settles within 0.016 mV.

.. list-table::
   :header-rows: 1

   * - Block deck
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, 125 C
     - tt, wcs passives
     - tt, bcs passives
     - tt, 1.08 V
     - tt, 1.32 V
   * - ringamp_settle: settle_error_mv
     - 0.016
     - 0.072
     - 0.0073
     - 0.0067
     - 0.069
     - 0.015
   * - ringamp_settle: idle_ua
     - 2.17
     - 5.41
     - 2.98
     - 2.97
     - 2.36
     - 3.71
   * - ringamp_cm_loop: ring_cm_mv
     - 0.096
     - 0.0011
     - 0.1
     - 0.063
     - 0.23
     - 0.014
   * - ringamp_cm_loop: cm_error_mv
     - 8.7
     - 13
     - 6.5
     - 6.7
     - 8.5
     - 5.1
   * - dzbias: Vx at code 0 and 15, high line (V)
     - 0.522, 0.652
     - 0.246, 0.497
     - 0.401, 0.588
     - 0.418, 0.588
     - 0.408, 0.528
     - 0.410, 0.648
   * - dzbias: nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkgen_phases: gap p1 to p2, p2 hold (ns)
     - 0.251, 0.472
     - 0.288, 0.655
     - 0.273, 0.542
     - 0.273, 0.542
     - 0.344, 0.645
     - 0.228, 0.471
   * - dac_chain: err_end_mv
     - 0.0002
     - 0.0007
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0002
   * - strongarm_decision: 5 mV decision (ns)
     - 0.40
     - 0.37
     - 0.40
     - 0.40
     - 0.54
     - 0.31
   * - bootswitch_track: tau on Cf (ns)
     - 0.132
     - 0.222
     - 0.159
     - 0.176
     - 0.225
     - 0.133

Layout
------

ringamp, ringamp_cm and dzladder are drawn (``layout/draw.py``, from the kit's PCells) and are clean in the kit's DRC deck and in LVS in the signoff run of 65e2336, which also gave the sizes, device counts and wiring capacitances below (extracted). The stage and the block benches simulate their extracted netlists (Magic, wire capacitance only) at every corner; the other blocks are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Extracted devices
     - Wiring capacitance (fF)
     - Matching
   * - ringamp
     - 16.6 x 15.2
     - 26 MOS
     - 27.8
     - first stage and load in one common-centroid row a type (A B A A B A); pair and row ends between dummy poly lines tied to the rails
   * - ringamp_cm
     - 14.1 x 11.3
     - 18 MOS
     - 27.0
     - pair and first stage mirrored about a gate channel; pair between dummy poly lines
   * - dzladder
     - 201 x 96
     - 107 rppd
     - 1226
     - unit bars of 36.87 and 46.16 um in two rows, each row between dummy bars; the vbh string interleaved with the core resistor

Most of dzladder's wiring capacitance is the bars' own capacitance to the substrate, and only about 128 fF lies on the ladder's nets. The PNGs below are made by ``python3 doc/plots.py --layout`` from ``build/gds``.

.. image:: layout_ringamp.png

.. image:: layout_ringamp_cm.png

.. image:: layout_dzladder.png

Plots
-----

Both plots are made by ``python3 doc/plots.py`` from the stage bench's typical-corner run folder of the signoff run named above (the core extracted, trimmed code 2).

.. image:: residue_transfer.png

.. image:: settling.png

Limitations
-----------

- At ss_cold (1.08 V, -40 C) the main ringamps and the common-mode loop cycle with their lines clipped at the rails, so the stage does not meet its accuracy rows there. The design notes record the attempts.
- At ff_hot the bench's first large step is still 1.1 mV from its final value at p2 + 9 ns while the dead-zone lines recover from the simulation's start, and linearity misses there with 1.5 mV, a bow of the closed-loop gain over each segment.
- The dead-zone lines settle with time constants of 20 to 60 ns after a code change, against 10 ns.
- Only ringamp, ringamp_cm and dzladder are drawn. The other blocks are simulated as schematics with estimated wire loads.
- The model, the gain-search engine and the calibration rows are not built.
