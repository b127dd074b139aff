elbow-ring residue stage
========================

The stage is a pseudo-differential 1.5-bit flip-around MDAC for 10-bit, 50 MS/s pipelined ADCs on IHP SG13G2. It runs from 1.08 to 1.32 V between -40 and 125 C and draws no current from its references beyond the DAC charge and the sub-ADC divider. Each half amplifies with a three-inverter ring amplifier whose dead zone comes from an anti-parallel CMOS pair between the second stage's drains, after Lagos et al., "A Single-Channel, 600-MS/s, 12-b, Ringamp-Based Pipelined ADC in 28-nm CMOS" (IEEE JSSC, 2019, Section III). A two-stage class-B ringamp closes the common-mode loop (Section IV-C there). A 4-bit code on dz3..dz0 sets the dead zone and is the only trim.

Operation
---------

While clk is high (p1) each half tracks its input on the feedback capacitor, whose plate is the ringamp output, and on both halves of its sampling capacitor. The ringamps are off with their outputs at high impedance, and the summing nodes are held at vt, the trip point of a replica of the ringamp's first stage. p1e opens the summing-node switches first, which sets the sampling instant, and strobes both comparators at the same edge.

While clk is low (p2) the ringamps drive their summing nodes back to their trip points. The DAC latches each comparator when it is valid, or 0.6 ns after p2 at the latest, with an undecided comparator on the D = 0 side. The output is then vout = 2 vin - D vref, with vref = vrefp - vrefn = vfs/2. p2 is held until 0.3 ns after clk rises, so a next stage clocked on the inverted clock samples a driven output.

The common-mode loop senses the outputs through 50 fF capacitors that sit on vcm during p1, so the outputs return to vcm whatever the input common mode. The CMFB ringamp injects its correction into both summing nodes through 150 fF, and its output is reset every p1.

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
     - dead-zone code, static; a larger code gives a wider dead zone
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

The figures come from the signoff run of commit 09fd8c9 on a clean clone, on schematic netlists with estimated wire loads, at the fixed dead-zone code 10. Worst figures are taken over the five corners, over ten fixed-seed mismatch samples at tt for the mismatch rows, and at 80 MS/s for settling_80. Noise is an estimate from .noise of the held amplify phase plus the sampled kT/C, because ngspice has no periodic noise analysis. At ss_cold the stage bench finds no operating point, so no row has a value there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst measured (where)
     - Status
   * - function_tt
     - at most 5 % of full scale
     - 0.127
     - 0.127 (tt)
     - met
   * - function
     - at most 5 % of full scale
     - 0.127
     - 0.264 (ff hot)
     - not met, no value at ss_cold
   * - function_mismatch
     - at most 5 % of full scale
     -  
     - 1.08 (tt sample 6)
     - met
   * - linearity
     - at most 0.8 mV peak
     - 0.871
     - 10.9 (ss hot)
     - not met, no value at ss_cold
   * - settling
     - at most 0.4 mV
     - 0.0722
     - 2 (ss hot)
     - not met, no value at ss_cold
   * - settling_80
     - at most 0.4 mV
     -  
     - 29.5 (ss hot)
     - stretch, not met, no value at ss_cold
   * - psrr
     - at most 1.5 mV peak
     - 0.035
     - 1.36 (ss hot)
     - not met, no value at ss_cold
   * - psrr_mismatch
     - at most 1.5 mV peak
     -  
     - 0.936 (tt sample 4)
     - met
   * - noise
     - at most 200 uV rms
     - 97.9
     - 129 (ss hot)
     - not met, no value at ss_cold
   * - power
     - at most 2.0 mW
     - 0.778
     - 0.778 (tt)
     - met
   * - stability
     - at most 0.1 mV p-p
     - 0.00051
     - 228 (ss hot)
     - not met, no value at ss_cold
   * - stability_cm
     - at most 1.0 mV p-p
     - 0.0755
     - 7.24 (ss hot)
     - not met, no value at ss_cold
   * - startup
     - at most 10 cycles
     - 4
     - 12 (ss hot)
     - not met, no value at ss_cold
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
     - not built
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
     - 6.74
     - 10.9 (ss hot)
     - not met, no value at ss_cold

Plots
-----

Both plots are made by ``python3 doc/plots.py`` from the stage bench's typical-corner run folder of the signoff run named above (schematic).

.. image:: residue_transfer.png

.. image:: settling.png

Limitations
-----------

- At ss_cold (1.08 V, -40 C) the main ringamp holds a limit cycle at every dead-zone code, so the stage does not work there yet. The design notes record what was tried.
- The trim procedure is not built. Every figure here is at the fixed code 10 (dV = 0.35 V at 1.2 V, ratiometric to VDD).
- Nothing is drawn yet, so every figure comes from schematics with estimated wire loads.
