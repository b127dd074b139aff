Design notes
============

Each entry is a design failure met while building the stage, with its cause and its fix. Figures name the run that showed them. All of them come from schematic simulations in ngspice.

Ring amplifier
--------------

- **Pair gates charged in about 4 ns.** A lone PMOS series switch passing vbh (near VDD - dV) had too little gate drive. The bias series switches are now transmission gates.
- **Replica trip point 7 mV from the ringamp's.** A quarter-width replica had narrower fingers, and the narrow-width effect moved its threshold. The replica in tripref is now exactly one finger of the first stage, and the offset fell to 0.6 mV (ringamp half-circuit block bench, tt).
- **Limit cycle at tt with a strong output stage.** With 8/16 um and 4/8 um output devices, loop delay times output slew plus the Miller charge on ctrlp and ctrlm kept the output cycling. The output stage is now 3/6 um, the second stage equals the output, and the first stage is larger.
- **Limit cycle with D = 0 in the block bench.** One Cs driven to vcm through a mid-rail transmission gate isolated Cs at high frequency and raised the feedback factor. This was a bench fault. The block bench now splits Cs with each half on a reference near a rail, as the DAC does.
- **Slow drift at dV above about 0.45 V (tt).** The dead zone pushes the second stage into triode, and the ringamp stops in class-B with a drift of 1 to 2 mV. This sets the upper edge of the dV window.
- **No dV window at ss_cold (unmet).** At 1.08 V and -40 C both inner stages sit below threshold at their trip points. The first-stage current falls about ten times against tt while the output drive falls only 1.5 times, so a loop delay of about 0.4 ns sustains a 180 to 250 mV p-p limit cycle at every dV. Larger inner stages, output devices down to 0.5/1 um, long-channel NMOS and dV from 0 to 0.6 V were tried in the half-circuit block bench, and each still oscillated. The best figure was dV = 0.35 V with 0.59 mV settling on the rising step and 117 mV on the falling one. A topology or supply change is needed. The settling and stability rows stay pending at ss_cold with these three attempts recorded.

Common-mode loop
----------------

- **Output common mode followed the input common mode.** In the first plan the sense capacitors followed the outputs during p1, so y came back to vtcm only when the outputs sat at the sampled input common mode. The sense plates now sit on vcm in p1 and on the outputs in p2.
- **CMFB loop barely acted in the stage (tt).** With an input common mode 50 mV above vcm the outputs ended 104 mV above vcm, which is the value with no CMFB at all (the DAC gives a common-mode gain of two). The class-B dead zone at dVcm = 0.55 V kept both output devices of ringamp_cm off for y within about 50 mV of vtcm, and the input capacitance of the long first stage attenuated the sense signal to about a quarter. A stage run with dVcm = 0.2 V cut the error to 55 mV, and a block run with dVcm = 0.1 V to 4 mV but too slowly for p2 + 9 ns.

Switches, sub-ADC, clocks and DAC
---------------------------------

- **Bootswitch stopped tracking at ss_cold and drew 210 uW at tt.** At turn-off the pass gate was left below ground, so the top-to-gate PMOS stayed on and the gate pull-down drained the bootstrap capacitor for the whole off phase. A PMOS now parks the pass gate at VDD while ck is low.
- **Bootswitch gate drive only 70% of VDD.** The 120 fF bootstrap capacitor was too small for the gate-side load. It is now 200 fF, and the on-resistance at ss_cold and vin = 1.0 V fell from 320 to 177 ohm.
- **StrongARM repeated its previous decision at +-5 mV (tt).** The SR latch loaded the two latch nodes differently depending on its state. Equal low-threshold inverters now buffer both nodes ahead of an SR NOR latch.
- **StrongARM took 1.15 ns at 5 mV overdrive at ss_cold.** The input pair went from 4 to 8 um, the tail to 16 um and the latch PMOS from 2 to 1 um, giving 0.92 ns.
- **clkgen missed three timing limits in its first cut.** p1e fell 0.36 ns after clk, the non-overlap was 0.54 ns at ss_cold and p2d came 0.77 ns after p2 at ss_hot. p1eb now comes from a NAND one gate after clk, the non-overlap chain uses six short-channel inverters taken before the p1 drivers, and the deadline chain went from six to four stages.
- **DAC plates settled late after the deadline.** The switches were sized for 600 ohm. They are now 400 ohm with stronger drivers, and the valid delay went from four stages to two.
- **Block deck operating point failed at ss_cold.** The clkgen and latch feedback loops left the DC solution without convergence. The joint block deck starts with uic and a 21 ns lead-in.

Dead-zone bias
--------------

- **Slow tail on the bias lines.** Minimum-size select inverters drove 0.4 to 1.4 pF of switch gates, and each line step coupled onto the slow select lines. The select inverters are sized from the delay table for 0.3 ns.
- **Switches 2.7 times too wide.** The table sizing used saturation 1/gm with no body effect. Separate body-shift constants for NMOS and PMOS now give 401 and 355 ohm at ss_cold against the 350 ohm target.
- **Ladder current 3% low, then over budget at ff_cold.** The rppd end resistance had been taken per end at half its value, and the unit was derived at tt. Both were fixed, and the unit is now derived at the worst corner (47 uA at ff_cold).
- **Bias lines decay with 10 to 12.6 ns after the switched-gate step (unmet aim).** All four decoupling capacitors hang on one ladder, and the unequal loads of the two trees excite the ladder's common mode, which charges through the outer segments only. The 1 mV per cycle rule still holds (0.88 mV worst, dzmux block bench).

Stage benches
-------------

- **The whole stage simulated at about 100 s a conversion.** The decks asked for a 5 ps print step, which ngspice also takes as the largest internal step. The step is now 0.1 ns and the time step control does the rest, which gave 12 to 20 s a conversion at tt.
- **The noise deck had no operating point.** With the clock held low the clkgen, StrongARM and DAC latches have no reliable DC solution, and ngspice stopped with a time step too small at node clk. The signal path now sits in its own parent, core, and the noise deck holds it in p2 with DC phases and the plates on the references.
- **Operating point failed at ff_cold.** The first signoff run stopped at ff_cold with a time step too small at xdut.p1eb, because the clkgen latches gave the DC solver no unique start. The fixture now gives .nodeset guesses for both clock generators' phases in their starting states.
- **Operating point still fails at ss_cold (unmet).** With the phase guesses the ff_cold decks start, but at ss_cold (1.08 V, -40 C) gmin and source stepping both fail and the transient operating point stops at xdut.p1eb or at clk. More stepping (gminsteps and srcsteps of 50, a larger iteration limit) and skipping the operating-point iteration were tried on the function deck, and each failed the same way. The stage bench therefore fails at ss_cold, and every row measured there stays pending. Starting from uic with a lead-in long enough for the 2 pF replica decoupling (about 120 ns at 9 uA) is the next thing to try.
- **Main ringamps limit-cycled at mid-scale in the stage (tt).** At codes 4, 6, 7 and 9 the outputs cycled by about 70 mV each around mid-rail after small steps (stage stability deck: 266 to 333 mV p-p differential at codes 4, 6 and 7, 288 mV at code 9), although the half-circuit block bench passed at dV = 0.2 V. The stage's own loads and bias network leave less margin than the block bench. Code 12 stopped the cycling but left a slow weak-zone tail (1.35 mV at p2 + 9 ns), and code 10 (dV = 0.35 V) met both settling and ring-down at tt (stage settle and stability decks), so the stage runs at code 10.
- **A loose tolerance hid the limit cycle.** The same linearity deck at code 6 gave 1.4 mV with reltol = 1e-3 and 141 mV with reltol = 1e-4, because Gear integration with large steps damped the cycle. Every stage deck now runs at reltol = 1e-4.
