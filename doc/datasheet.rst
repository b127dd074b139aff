elbow-ring residue stage
========================

The stage is a pseudo-differential 1.5-bit flip-around MDAC for 10-bit, 50 MS/s pipelined ADCs on IHP SG13G2. It runs from 1.08 to 1.32 V between -40 and 125 C and draws no current from its references beyond the DAC charge and the sub-ADC divider. Each half amplifies with a three-inverter ring amplifier whose dead zone comes from an anti-parallel CMOS pair between the second stage's drains, after Lagos et al., "A Single-Channel, 600-MS/s, 12-b, Ringamp-Based Pipelined ADC in 28-nm CMOS" (IEEE JSSC, 2019, Section III). A diode-connected load on the first stage holds its gain near 2 at every corner. A two-stage class-B ringamp closes the common-mode loop (Section IV-C there). A 4-bit code on dz3..dz0 sets the dead zone and is the only trim.

Operation
---------

While clk is high (p1) each half tracks its input on the feedback capacitor, whose plate is the ringamp output, and on both halves of its sampling capacitor. The ringamps are off with their outputs at high impedance, and the summing nodes are held at vt, the trip point of a replica of the loaded first stage. p1e opens the summing-node switches first, which sets the sampling instant. p1 then opens the input switches, and one gate later the comparators are strobed, so neither their kickback nor the switches' turn-off reaches the sampled charge or the decisions.

While clk is low (p2) the ringamps drive their summing nodes back to their trip points. The DAC takes each comparator's decision when it is valid, or 0.6 ns after p2 at the latest, with an undecided comparator on the D = 0 side. The output is then vout = 2 vin - D vref, with vref = vrefp - vrefn = vfs/2. p2 is held until 0.3 ns after clk rises, so a next stage clocked on the inverted clock samples a driven output. Such a next stage raises its own p1 one hold after clk falls, so p2 rises only after a copy of that hold has run from p1 falling. The next stage's track switches then close 0.11 to 0.19 ns before the ringamps start, and its plates, which still hold the previous residue, do not load the outputs in the middle of a step. p2 rises 0.7 to 1.7 ns after clk falls, so at 50 MS/s the amplify phase, from p2 rising to the next stage's sampling edge, lasts 8.6 ns at ss_hot and 8.9 to 9.4 ns at the other corners (large-step trim probe at code 2 run at each corner, schematic clkgen with the core extracted, commit 8efcf1b).

The common-mode loop senses the outputs through 50 fF capacitors that sit on vcm during p1, so the outputs return to vcm whatever the input common mode. The CMFB ringamp injects its correction into both summing nodes through 150 fF. In p1 its output is reset to vcm, and its input node y is reset to the CMFB ringamp's own trip point with its first stage joined as a diode.

Dead zone and trim
------------------

The pair's gates take vbh = vt + Vx (NMOS) and vbl = vt - Vx (PMOS). A larger Vx gives a stronger output idle current and a narrower dead zone. Vx is the sum of a code part, a ratio of matched rppd segments on a temperature-flat current, and a law part, the Vgs of a follower device, which falls about 0.9 mV/K. Where vt + Vx would pass a rail the line clips there. The CMFB lines sit at vtcm +- 0.40 V at 27 C with the same law. At power-up each line starts at the rail it sits near, where a clipped line stays, and its follower takes it inward.

A part is trimmed once, at 27 C and 1.2 V, and keeps its code over temperature and supply. The procedure (``mdac/trim.py``) reads the residue through the analog test access, the differential output sampled by the tester's digitizer, at p2 + 9 ns and at the end of a 40 ns amplify phase of the same step:

- A small step (5 mV at each half's input, D = 0, the next stage precharged to the final value by the conversion before) is converted at a probed code. A code whose two readings differ by more than 0.2 mV creeps. The lowest code that does not creep is the creep edge. The search starts at code 0, the typical part's edge. If code 0 creeps, the procedure bisects the codes above it (five probes at most); given no start code it bisects all codes (four or five probes).
- The code two steps above the edge is taken. A larger code widens the margin against creep at the cold corners but raises the amplify-phase noise at ss_hot (the noise deck's 196 uV at code 2 and 237 uV at code 5 on the netlists of 475d424 are withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise), and at ff_hot the settling error does not depend on it (1.107 mV at codes 2 and 5, stage steps deck, same netlists). The largest DAC step (from -0.8 to +0.8 V differential) is then converted at that code, and while it misses 0.4 mV the code is stepped back toward the edge.
- A part with no such code is rejected.

Each probe takes two conversions with 40 ns amplify phases. The stage, model and ringamp loop benches run this procedure on their own part and print the code (dead_zone_code) and whether the part is rejected (trim_rejected), which the trim_rejected row holds at 0 at every corner.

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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - supply (vdd)
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - sample rate
     - 50 MS/s (80 MS/s is a stretch target)
   * - full scale
     - 1.6 Vpp,d at input and output, each output at vcm +- 0.4 V
   * - references
     - vcm = VDD/2, vrefp and vrefn = vcm +- 0.4 V, each through 20 ohm in the benches
   * - input source
     - 50 ohm per half
   * - load
     - the next stage at half scale: 600 fF cap_cmim per half behind a bootstrapped switch, plus 10 fF, switched by a clkgen of its own on the inverted clock
   * - clock
     - 50% duty cycle, 100 ps edges at the bench driver's input; the next stage's clk is the inverted clock, within 0.1 ns

Performance
-----------

The figures come from the signoff run of commit 6d92902 on a clean clone (``.ci/run``). The stage ran with ringamp, ringamp_cm and dzladder extracted from their layout and the other blocks as schematics with estimated wire loads, each corner's part trimmed at 27 C and 1.2 V and run at the corner's own temperature and supply. The block rows ran on their own extracted block. The model rows come from the real-number model with the parameters that the model bench took at each corner from its own runs (described under Stage model), the calibration rows from the engine's RTL and its flow. Worst figures are taken over the five corners, over ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. Both parts of the noise figure are estimates from .noise (the amplify phase held in p2, the track phase held in p1 and integrated on the sampling plates), because ngspice has no periodic noise analysis. The noise figures are withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise. The linearity fit takes the DAC levels from the reference measured at the stage's pins, about 0.8 mV below vfs/2, because the sub-ADC divider's 20 uA drops across the bench's 20 ohm reference sources.

.. include:: results.rst

Stage model
-----------

The real-number model (``model/stage.sv``) follows the stage's equations. Two comparators with offsets decide D = dh + dl - 1 against thresholds at +-vfs/8. The ideal residue is y = (1 + Cs/Cf) vin - D (Cs/Cf) vref, and the model's output is vout = G(vout) y + offset + n. G is the closed-loop gain factor against output voltage, interpolated in a table, and n is Gaussian noise from a seeded generator whose rms is the stage's noise estimate. Parameters are read from a text file at run time, and a missing, unknown or garbled entry stops the simulation.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source at each corner
   * - ratio (Cs/Cf)
     - the sizes of Cf, Cs_a and Cs_b in the stage netlist, with the kit's cap_cmim area and sidewall densities at the corner
   * - gain table G(vout)
     - closed-loop transient runs of ringamp half-circuit pairs (the extracted ringamp, with Cf, Cs and Cinj at the netlist's sizes, the DAC's switch sizes, the next stage's 600 fF load on a clkgen of its own and the dead-zone bias at the trimmed code), read as long after p2 as the transistor ramp is read (when clk rises, just before the next stage samples), at 0.4 and 0.8 V of differential output; the pair at -y mirrors the pair at y
   * - offset
     - the pair at zero residue (zero at a corner, since both halves are the same circuit)
   * - noise
     - the stage's .noise estimate (the noise row's figure) times the stage gain of 2, withdrawn: the noise deck's held amplify state is not the settled one, so it understates the amplify-phase noise
   * - comparator offsets
     - zero at a corner, which carries no mismatch; the sub-ADC's systematic error is far inside the 200 mV redundancy

The model bench (``benches/model.py``) trims its own part, runs the block pairs, the noise deck and a 5-conversion stage ramp on transistors, and writes the parameters into its run folder. model_gain compares the slope of the residue against the input, fitted with one offset for each decision, of the model and of the transistor ramp at the same four inputs (two in the D = 0 segment and two in the D = +1 segment). The slope leaves out the DAC levels, which the gain search calibrates on its own.

The same bench builds a 10-bit pipeline of eight model stages, each with its own noise seed, and an ideal 2-bit flash (``model/pipeline_tb.sv``). The gain-search engine calibrates each stage's weight from the last stage to the first, and the pipeline then converts a coherent sine of -0.5 dBFS at 509 cycles in 1024 samples (24.85 MHz at 50 MS/s). SNDR and SFDR come from an FFT of the calibrated codes, without a window.

Calibration engine
------------------

The gain-search engine (``rtl/gain_search.sv``) finds one stage's reconstruction weight by a 16-step binary search. A pair is two conversions with the stage's input just below and just above its upper threshold. With the right weight the reconstructed code is continuous across the threshold, so the sign of word + code_above - code_below says which way the word is off. Each step sums that jump over 64 pairs, whose back-end residue is dithered evenly across one back-end LSB, moves the word down by the step if the sum is positive and up otherwise, and halves the step. The first step is 2^15 word LSBs, so any start word reaches any result, and the search ends within one word LSB (1/64 of a back-end LSB) of the best word. In the model pipeline the dither is added to the calibrated stage's residue ahead of the back end, and a chip must supply it with its calibration input. A back end calibrates its stages from the last to the first, each against the stages after it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - engine clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; every output is low after reset
   * - start
     - input
     - starts a search from init_word when the engine is idle
   * - init_word[15:0]
     - input
     - starting word
   * - pair_request
     - output
     - high while the engine waits for a pair
   * - pair_valid
     - input
     - one clock cycle for each pair whose codes are on code_below and code_above
   * - code_below[17:0], code_above[17:0]
     - input
     - signed back-end codes of the pair's two conversions, in back-end LSBs with 6 fraction bits
   * - busy
     - output
     - high from start to the end of the 16th step
   * - done
     - output
     - high after the 16th step until the next start
   * - gain_word[15:0]
     - output
     - the stage's weight in back-end LSBs with 6 fraction bits (1.0 = 64)

A step takes 64 pairs and one clock cycle, so a search takes at least 1,041 clock cycles and, at one pair every two conversions, 2,048 conversions (41 us at 50 MS/s).

The engine's testbench (``tb/gain_search_tb.sv``, run by ``tb/calbench.py``) runs around the stage model in Icarus and in Verilator at gain factors of 0.97, 0.99, 1.0 and 1.01. Each run makes seven searches: from 0, mid-scale, full scale and near the answer, one with gaps and stray pair_valid pulses, one with a start while busy, and one after a reset in the middle of a search. It checks each word against the exact best word and the handshake, and a reset test with every input unknown counts the outputs that are unknown after reset. In the run named under Performance no check failed in either simulator, Verilator's lint of the RTL gave no warning, and no output was unknown after reset. The planted logic fault (the step halving one step late) is caught by the same bench.

The stock OpenROAD flow (``flow/run.sh``, OpenROAD-flow-scripts for ihp-sg13g2) takes the engine from RTL to a routed and filled layout at 50 MHz with a 5% derate on cell and net delays, repairing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. In the same run it left no routing or antenna violation, and its worst slack was 0.355 ns at the slow corner and 0.118 ns at the fast corner, each the least of setup, hold, recovery and removal over every path group.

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

The residue transfer and the settling plot are made by ``python3 doc/plots.py`` from the stage bench's run folders of the signoff run named under Performance, at tt and at ss_cold, the settling row's worst corner (the core extracted, each part at its trimmed code). The spectrum is made by ``python3 doc/plots.py --spectrum`` from the same run's model bench at tt.

.. image:: residue_transfer.png

.. image:: settling.png

.. image:: spectrum.png

The dead-zone voltage of every code is made by ``python3 doc/plots.py --deadzone`` from the dead-zone deck (``benches/blocks/deadzone.sp``) on the schematic bias blocks, at tt for three temperatures and at ss and ff at 27 C, all at 1.2 V. The trim's probe errors against code are made by ``make plots`` from the stage bench in its sweep mode (``MDAC_TRIM_SWEEP=1``), which runs both probes at every code at 27 C and 1.2 V on the tt, ss and ff parts with the drawn blocks extracted. The sweep shown was run on the circuits and benches of commit 8efcf1b, with the next stage on its own clkgen.

.. image:: deadzone.png

.. image:: trim_sweep.png

Limitations
-----------

- At ss_cold (1.08 V, -40 C) the main ringamps and the common-mode loop cycle with their lines clipped at the rails, so the stage misses linearity, settling, stability, stability_cm and output_cm there. Function, supply rejection and start-up are met there on the cycling stage. The model's block runs cycle too, and model_gain misses there (4.24%), so its pipeline figures there (60.6 dB, 72.6 dBc) do not stand for the stage, and pipeline_sndr is not met at ss_cold. The design notes record the attempts.
- At 50 MS/s the amplify phase, from p2 rising to the next stage's sampling edge, is 8.56 ns at ss_hot, shorter than the 9 ns at which the settling row is judged (in a held 40 ns phase). The record's residues are read when clk rises, 8.3 ns after p2 there, and meet linearity and function.
- settling_80, a stretch row, misses at ss_cold and at ss_hot, where the large steps still move by about 1 mV at p2 + 5.6 ns.
- Between the corners the ss part's large step at code 2 misses 0.4 mV at 1.2 V from 40 to 80 C (1.00 mV at 60 C, trim large-step deck outside CI, commit f436329).
- The dead-zone lines settle with time constants of about 30 to 50 ns after a code change at tt, ss_hot and ff_hot, and 180 ns on vbh at ff_cold, against 10 ns (dzbias block deck, schematic, netlists of afcbe5d).
- The comparators' aperture skew with a full-scale 25 MHz input is not simulated on transistors.
- Only ringamp, ringamp_cm and dzladder are drawn. The other blocks are simulated as schematics with estimated wire loads, and the engine's layout comes from the stock flow.
