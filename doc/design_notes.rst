Design notes
============

Each entry is a design failure met while building the stage, with its cause and its fix. Figures name the run that showed them. They come from schematic simulations in ngspice unless a note names the drawn blocks.

Ring amplifier
--------------

- **Pair gates charged in about 4 ns.** A lone PMOS series switch passing vbh (near VDD - dV) had too little gate drive. The bias series switches are now transmission gates.
- **Replica trip point 7 mV from the ringamp's.** A quarter-width replica had narrower fingers, and the narrow-width effect moved its threshold. The replica in tripref is now exactly one finger of the first stage, and the offset fell to 0.6 mV (ringamp half-circuit block bench, tt).
- **Limit cycle at tt with a strong output stage.** With 8/16 um and 4/8 um output devices, loop delay times output slew plus the Miller charge on ctrlp and ctrlm kept the output cycling. The output stage is now 3/6 um, the second stage equals the output, and the first stage is larger.
- **Limit cycle with D = 0 in the block bench.** One Cs driven to vcm through a mid-rail transmission gate isolated Cs at high frequency and raised the feedback factor. This was a bench fault. The block bench now splits Cs with each half on a reference near a rail, as the DAC does.
- **Slow drift at dV above about 0.45 V (tt).** The dead zone pushes the second stage into triode, and the ringamp stops in class-B with a drift of 1 to 2 mV. This sets the upper edge of the dV window.
- **No dV window at ss_cold (unmet).** At 1.08 V and -40 C both inner stages sit below threshold at their trip points. The first-stage current falls about ten times against tt while the output drive falls only 1.5 times, so a loop delay of about 0.4 ns sustains a 180 to 250 mV p-p limit cycle at every dV. Larger inner stages, output devices down to 0.5/1 um, long-channel NMOS and dV from 0 to 0.6 V were tried in the half-circuit block bench, and each still oscillated. The best figure was dV = 0.35 V with 0.59 mV settling on the rising step and 117 mV on the falling one. A topology or supply change is needed. The settling and stability rows stay pending at ss_cold with these three attempts recorded.

- **Limit cycle at ss_cold at every dead-zone voltage (first build).** The first stage carried 14 uA there against 177 uA at tt, so the loop delay grew to about 0.6 ns and the control nodes sat at the rails. The first stage now has a diode-connected load inverter (4/8 um, four fingers of the first stage's 1 um finger), which holds its gain at 1.7 to 1.8 over the corners, and the tripref replica carries one finger of the same load so that vt stays the loaded stage's own trip point.
- **Rail-referenced dead zone failed over supply and temperature.** One code cannot serve a part when vbh = VDD - dV. The pair lines are now referred to vt, vbh = vt + Vx and vbl = vt - Vx, with Vx falling 0.9 mV/K. In the half-circuit block bench (ringamp_settle, lines from bench sources following that law through 10 kohm and 1 pF) the loaded chain passed the step set at tt, ss_hot, ff_cold and ff_hot and at ss 27 C 1.2 V, ss -40 C 1.32 V, ff 27 C 1.2 V and ff 125 C 1.08 V. The windows of Vx27 were ss 0.50 to at least 0.70 V, tt 0.42 to at least 0.64 V and ff 0.42 to at least 0.50 V (upper edges not probed). ss_hot at 0.50 V left 0.341 mV against 0.4 mV.
- **ss_cold settling still out of reach (three attempts or more, unmet).** With the lines clipped at the rails the pair is fully on, the output idles at 0.57 uA, and the chain rings with a period of 4 to 10 ns. Seven attempts in the half-circuit block bench, all at Vx27 0.55 V unless named: the loaded first-build chain 17.8 mV (large step 17.8, small 3.35, mid-scale 13.9, threshold 5.1 mV); the same at Vx27 0.40 V with unclipped lines 22.8 mV (idle 0.04 uA); a load as wide as the first stage 20.7 mV; the faster chain of the plan's trials (first stage 10/20 um, load 3.5/7 um, second stage 9/18 um) at Vx27 0.67 V a 283 mV p-p limit cycle; the pair widened to 3/6 um 25.8 mV; a quarter-width load (gain about 3.5) a 249 mV p-p limit cycle; second and output stages doubled with a 3/6 um pair 46 mV. The best figure is 17.8 mV. The chain of the first build with the load is kept, and the settling row stays pending at ss_cold.
- **DAC kick at the plate switches.** At ss_cold the 22 um PMOS turning on against the 12 um NMOS kicks x by about -40 mV even for D = 0. The stage's DAC does the same, so the half-circuit bench now uses the DAC's own switch sizes. A first version of that bench with a transmission gate on every plate overstated the kick.
- **Least output Vds at ss_hot short by 8 mV.** The low residue ends about 10 mV below vcm - 0.4 V (injection and the trip offset), so the output NMOS keeps 0.129 V against the 0.137 V (4 kT/q) it needs (half-circuit block bench, ss_hot).
- **tripref over its power budget.** The load finger raised the replica to 0.082 mW against 0.06 mW at tt (tripref_op deck). It is kept, because vt must be the loaded stage's trip point.

Common-mode loop
----------------

- **Output common mode followed the input common mode.** In the first plan the sense capacitors followed the outputs during p1, so y came back to vtcm only when the outputs sat at the sampled input common mode. The sense plates now sit on vcm in p1 and on the outputs in p2.
- **CMFB loop barely acted in the stage (tt).** With an input common mode 50 mV above vcm the outputs ended 104 mV above vcm, which is the value with no CMFB at all (the DAC gives a common-mode gain of two). The class-B dead zone at dVcm = 0.55 V kept both output devices of ringamp_cm off for y within about 50 mV of vtcm, and the input capacitance of the long first stage attenuated the sense signal to about a quarter. A stage run with dVcm = 0.2 V cut the error to 55 mV, and a block run with dVcm = 0.1 V to 4 mV but too slowly for p2 + 9 ns.

- **y reset to ringamp_cm's own trip point.** In p1 two transmission gates join ctrlp and ctrlm to a trip node, which makes the first stage a diode, and footer and header switches hold the output devices off. The y reset switch takes y to that trip node and opens at p1 falling, before the join opens at p2, so y is released from a quiet node. A separate replica would differ from the first stage by about 4.2 mV (1 sigma).
- **CM loop limit cycle at ss_cold.** With 1/2 um outputs ringamp_cm cycled at 200 mV p-p with a 5 ns period, because it slews cmo faster than the main ringamps follow there (about 12 ns with the CM loop opened). The outputs are 0.5/1.0 um, sized for a 2 ns cmo slew. The ringamp_cm_loop block deck still leaves 2.03 mV p-p at ss_cold (unmet). Vxcm27 of 0.25 and 0.32 V did not help, 0.5 and 0.6 V made it worse, and 0.3/0.6 um outputs at L = 0.25 um were stable there (0.18 mV) but left 32 mV of common-mode error at ss_hot.
- **y's balance point moves at ss_hot (unmet).** The settled y sat 3 to 7 mV above its p1 reset level at ss_hot, 6 to 11 mV of output common mode, because Vxcm falls to 0.31 V at 125 C with the -0.9 mV/K law, so ctrlm idles at 0.16 to 0.20 V and the first-stage NMOS nears triode. A flat CM law lifted ctrlm to about 0.36 V and gave 7.2 mV in the block deck. It is not adopted yet, because dzbias gives the CM lines the same law as the main lines. The block deck gives 6.7 mV at tt, 10.5 mV at ss_hot, 20.3 mV at ss_cold, 10.1 mV at ff_cold and 20.0 mV at ff_hot, against 5 mV at ss_hot and 15 mV everywhere.
- **Slow final approach of the output common mode.** The class-B output barely idles, so the output common mode creeps after p2 + 9 ns (tt full scale: +2.3 mV at 9 ns, -4.8 mV at 40 ns). Outputs of 0.7/1.4 um overshot instead at ss_hot and ss_cold.
- **cmo range nearly used up.** The input common-mode cases of +-50 mV take 430 to 533 mV of the +-540 mV range, and at ss_cold cmo ends about 7 mV above ground. The main stage's own common-mode offset, about +10 mV at ss_cold with the loop open, takes most of the margin. A full-scale input at vcm - 50 mV at ss_cold gave a 100 mV common-mode limit cycle with the low output near 0.03 V, so the shifted levels of the stage record are +-0.35 V.
- **CM loop oscillated in the joined stage (tt).** With the first-build ringamp_cm and the replica-referred CM lines, the trim's large-step probe rang by 220 mV p-p of output common mode at every code. Cutting Cinj to 1 um squares in a copy of that probe settled the step within 0.03 mV, which placed the fault in the CM loop. The ringamp_cm above replaced it.

Switches, sub-ADC, clocks and DAC
---------------------------------

- **Bootswitch stopped tracking at ss_cold and drew 210 uW at tt.** At turn-off the pass gate was left below ground, so the top-to-gate PMOS stayed on and the gate pull-down drained the bootstrap capacitor for the whole off phase. A PMOS now parks the pass gate at VDD while ck is low.
- **Bootswitch gate drive only 70% of VDD.** The 120 fF bootstrap capacitor was too small for the gate-side load. It is now 200 fF, and the on-resistance at ss_cold and vin = 1.0 V fell from 320 to 177 ohm.
- **StrongARM repeated its previous decision at +-5 mV (tt).** The SR latch loaded the two latch nodes differently depending on its state. Equal low-threshold inverters now buffer both nodes ahead of an SR NOR latch.
- **StrongARM took 1.15 ns at 5 mV overdrive at ss_cold.** The input pair went from 4 to 8 um, the tail to 16 um and the latch PMOS from 2 to 1 um, giving 0.92 ns.
- **clkgen missed three timing limits in its first cut.** p1e fell 0.36 ns after clk, the non-overlap was 0.54 ns at ss_cold and p2d came 0.77 ns after p2 at ss_hot. p1eb now comes from a NAND one gate after clk, the non-overlap chain uses six short-channel inverters taken before the p1 drivers, and the deadline chain went from six to four stages.
- **DAC plates settled late after the deadline.** The switches were sized for 600 ohm. They are now 400 ohm with stronger drivers, and the valid delay went from four stages to two.
- **Decision logic slimmed.** The clock generator went from 58 to 24 devices, the DAC from 106 to 60 and each comparator from 35 to 30, and the dac_chain block deck (clock generator, sub-ADC and DAC at four input levels) fell from 66 to 35 s of CPU at tt. p2 is now NAND(p1 late, delayed clk), p2d one L = 0.18 um inverter after p2b, and the DAC decides with one NAND4 for the decided side and one complex gate for the D = 0 side, each blocking the other, so a decision after p2d is ignored and an undecided comparator lands on D = 0.
- **valid ahead of the latched decision.** A plain NOR and inverter made valid rise 35 to 97 ps before the DAC's q complement, because the rising output of a NOR SR latch switches second. The latch is now cleared in every reset phase and valid is NOR(q, sr), which trails q by 42 to 100 ps.
- **Completion detector and long-channel valid gates too slow.** An AOI22 detector kept the order but took 1.21 to 1.24 ns for 5 mV at ss_cold, and an L = 1 um valid gate 1.04 ns, both against 1 ns. Neither is used.
- **Set-only SR latch.** A transient pulse on sl could latch a wrong q. One NMOS now resets q from sr.
- **p2 hold and deadline at the corners.** An L = 1 um hold inverter gave 0.23 ns of hold at ff_cold against 0.3 ns, so it is L = 2 um (0.35 ns). Deadline inverters of L = 0.5 and 0.25 um put p2d at p2 + 0.92 and 0.62 ns at ss_hot, because long devices are slowest at ss_hot, so it is L = 0.18 um (0.56 ns). A 0.13 um non-overlap inverter left 0.16 ns between p1 and p2 at ff_cold, so it is L = 0.2 um (0.19 ns).
- **Comparator kickback sampled with the input (linearity at tt).** The comparators were strobed by p1eb, one gate before p1e opened x, so their kickback on vinp and vinn reached the plates while x was still connected. The DAC levels and the input then had gains that differed by 0.077% (0.83 mV of linearity error against the nominal reference, stage record at tt on the schematics of 50fd7ef) and by 0.18% once the fit took the reference at the pins. A strobe from p1b, one gate after x opens, cured the gain (0.081 mV) but fired just before p1 fell, so the input switches' turn-off kick reached the comparators while they decided. The thresholds moved out by about 50 mV (D = 0 at +-0.25 V and at -0.35 V with the input common mode 50 mV low, function row 100%). A dedicated strobe inverter from p1e changed nothing, which ruled out p1b's slow edge. The comparators are now strobed by their own inverter from p1, one gate after the inputs open (function 0.29%, linearity 0.33 mV, stage record at tt with the core extracted). Their decisions now come 0.07 to 0.2 ns after p2 at tt and up to 0.46 ns at ss_cold for 5 mV, still ahead of the deadline (dac_chain deck).
- **Linearity charged with the bench's reference drop.** The sub-ADC divider draws 20 uA from vrefp and vrefn, which drops about 0.4 mV across each 20 ohm bench reference source. Against the nominal 0.8 V the fit read that drop as a DAC gain error of 0.1%. The linearity figure now takes the DAC levels from the reference measured at the stage's pins, which is what a back end that shares the reference sees.
- **Late plate after the deadline (1 % at 1.51 ns, unmet by 10 ps).** In the dac_settle deck a plate latched at the deadline settles to 1 % at p2 + 1.51 ns at ss_cold against 1.5 ns. The first-build DAC gave 1.507 ns on the same deck.
- **Figures lost to long names.** ngspice prints a name of 20 characters or more without a space before '=', so a pattern that expects the space misses it. Block deck figure names are now 19 characters or fewer.
- **Block deck operating point failed at ss_cold.** The clkgen and latch feedback loops left the DC solution without convergence. The joint block deck starts with uic and a 21 ns lead-in.
- **The ss part's trim found no code once the next stage ran on its own clkgen.** The fixture's load closed one gate after the stage's own p1 fell. A next stage of the same kind on the inverted clock closes its track switches only after its own hold and non-overlap, so with its switches on a clkgen of its own on clkb (phase loads sized so that its p1 follows clk as the stage's own does) its p1 rose 1.09 ns after clk fell and 0.49 ns after this stage's p2, at 27 C and 1.2 V on the ss process. Its plates, still at the previous residue, then loaded the outputs in the middle of the slew, and the large trim step read 1.49, 1.15, 0.568 and 0.200 mV at codes 0 to 3, against 0.201 mV at code 2 with the old fixture, so the procedure stepped back to the creep edge and rejected the part (stage trim probes with that fixture on the circuits of f62f8fb, drawn blocks extracted). The next stage's p1 rises one hold after clk falls, so p2 now rises through a copy of the hold (the 0.3/2 um device behind the non-overlap inverter) and one L = 0.5 um inverter after p1 falls. Its p2 then rises 0.11 to 0.19 ns after the next stage's p1 at the five corners and at the trim point (0.09 to 0.23 ns at twelve crossed points of process, 1.08 to 1.32 V and -40 to 125 C), where the large step reads 0.205 mV at code 2 (large-step probe at each corner and trim sweep, circuits of 8efcf1b). Tried on the same probe first: a long device in the p2 gate (p2 level with the next stage's p1 at the trim point, 0.06 ns ahead at ss_cold), the copy of the hold alone (p2 0.06 to 0.21 ns ahead, 0.632 mV), with two more unit inverters (0.341 mV), and with an L = 0.3 um inverter (0.168 mV, 0.04 ns ahead at ss_hot). The cost is amplify time. p2 rises 0.71 to 1.71 ns after clk falls against 0.35 to 0.80 ns before, so at 50 MS/s the phase from p2 to the next stage's sampling edge is 8.56 ns at ss_hot and 8.90 to 9.41 ns elsewhere.

Dead-zone bias
--------------

- **Dead-zone bias, first cut of the replica-referred lines.** Each line is a level-shifting follower: a fixed current runs through a reference string whose middle is tied to vt (or vtcm), the code shorts binary segments on either side, and a law device follows each string end and drives the gate of a pull device at the line. The follower's own Vgs at a fixed current density is the law part (about -0.9 mV/K), and the code part is a ratio of matched rppd segments on a current from a Vgs/R core at the NMOS zero-TC density. The dzbias block deck gave no non-monotonic step at any corner, 22 to 24 uA of supply current, and code 0 at 27 C and 1.2 V of 0.47 V (ss), 0.41 V (tt) and 0.35 V (ff).
- **Core current not flat.** The core voltage fell 0.11 mV/K at the table's zero-TC density, because the 0.23 um device differs from the 1 um table device. The core now runs at 1.2 times that density, where the dzbias block deck found it flat.
- **Law follower out of saturation.** With a line 0.3 V or more from its rail a strong pull put its gate close to the line, and the slope fell to about -0.67 mV/K. The main lines' pulls are sized for 0.47 V of gate drive at ff_hot. vbhcm at ff still has -0.47 mV/K (unmet), because vtcm sits about 0.15 V below vt and the CMFB pulls need their own size.
- **Low line steps and slope (NMOS follower body effect).** A follower gain of about 0.8 made vbl steps 15 to 16 mV and its slope -0.69 mV/K. The low-string units are 1.25 times longer, and the NMOS law device is sized for -1.125 mV/K at Vsb = 0.
- **Dead-zone lines started late (start-up row at ss_cold).** The start-up deck recorded 12 conversions and judged each against the last, so it could not read more than 10 cycles, and it read exactly 10 at ss_cold. With 26 conversions and the steady value taken from the last five, the ss part at ss_cold (code 2) gave +0.24 to +0.56 V for the first 12 conversions of a 0.35 V input, whose residue is about -0.09 V, and the last five still spread by 8.1 mV (stage start-up deck, core extracted, netlists of d8d49c7). The current core started through a 0.15/8 um device and took about 13 cycles at ss_cold, so the line pulls had no gate drive. Each line's capacitor went to the rail opposite its level, so vbl rose with VDD and vbh started at 0 V, while at ss_cold both lines clip at the rails they sit near, and the 0.15/1.0 um pull then took vbl down over about 10 more cycles. The core now starts through a 0.45/1.0 um device whose gate a copy of MN1 holds low once the core runs, and each line's capacitor goes to the rail it sits near. In the dzbias block deck (code 3, 2 mV, schematic, netlists of afcbe5d against d8d49c7) the lines start at ss_cold in 5 to 10 cycles against 14 or more, and within 13 cycles at every corner. The stage start-up deck reads 0 cycles at tt, ss_hot and ff_cold and 6 at ff_hot, where vbl rises from ground on its follower's 2 uA (clean-clone run of afcbe5d, core extracted). At ss_cold the residue lies in its final band from the first conversion, but the last five conversions spread by 4.4 mV, because the stage cycles there (settling row), so the row stays unmet at ss_cold.
- **Assist followers on the dead-zone lines cost large-step margin.** An assist follower at a fifth of each law follower's width, beside it on the same gate and with its drain on the far rail, slewed each line inward from its rail and brought ff_hot's stage start-up to 0 cycles. Its current also held the NMOS law follower in saturation, which lowered Vx of code 2 by 2.6 mV at tt and 12 mV on vbl at ff_hot. The trim's large step on mismatch sample 6 at tt then read 0.420 mV at code 2 against 0.278 mV without the assists and 0.391 mV with the lines of d8d49c7 (the same draw), and the trim rejected that part (clean-clone run of 6bdcd4a). The ringamp loop bench at ff_hot (extracted ringamp, working tree) read 0.315 mV against 0.265 mV without them. The assists were dropped.
- **Line settling after a code change too slow (unmet).** The lines settle after a code change with time constants of about 30 to 50 ns at tt, ss_hot and ff_hot against 10 ns, and the fit on vbh at ff_cold gave 180 ns (dzbias block deck, schematic, netlists of afcbe5d). The reference-string nodes, which carry the law devices' gates and the code switches behind about 100 kohm, are the likely cause. The stage decks and the trim start from the bias network's operating point, so they do not wait for it.
- **ff_hot settling limited by the bias lines' recovery (unmet).** At ff_hot the large down step creeps with a tail of some 20 ns (-1.34 mV at p2 + 5 ns, -1.11 mV at 9 ns, -0.27 mV at 30 ns), while the lines droop by 40 mV when the pair gates are switched on at p2 and recover with dzbias's 20 to 60 ns time constants (stage steps deck, run of 6b8c261). Three times the line decoupling in a copy of dzbias cut the droop to 21 mV and the settling error to 0.50 mV at ff_hot, code 5, with tt unchanged at 0.012 mV. It is not adopted in this build, because the start-up row, which already reads 10 cycles at ss_cold, was not run with the larger capacitors. A faster line servo is the fix that the plan asks for.
- **ff_hot settling is the deck's own start (unmet, three attempts on dzbias).** Only the first judged step of the steps deck misses at ff_hot (1.111 mV, the later steps 0.004 to 0.549 mV). .ic cannot reach the internal nodes of the OSDI devices (ngspice ignores it on the PSP gate nodes and the rppd body nodes), so the preset bias network is knocked at t = 0. Run alone at ff_hot from its own presets, vbh jumped from 0.967 to 1.168 V at once, and vbl was still 36 mV short of its operating point after 200 ns and 5 mV after 300 ns. The dead-zone lines then drift through the first judged steps, which also accounts for most of the 38 mV bias_droop_mv at ff_hot (the droop at p2 itself is 16 to 17 mV on vbh and 8 to 11 mV on vbl). Three changes to dzbias were tried on the steps deck at ff_hot (code 2 from the trim each time): four times the main followers' current, whose wider law devices loaded the string ends and gave 2.26 mV; bleed mirrors on the main lines, 1.16 mV, with vbl still following the slow low string end; the bleeds with the vbl follower halved, 0.85 mV and 1.21 mV of linearity. None was adopted. A 400 ns opening amplify phase before the first conversion gave 0.142 mV at ff_hot with the drawn core (steps deck on the netlists of 562ca1a), but it added about 58 s to each trim probe and 36 s to each deck there, about 60 CPU minutes over CI, which the 200-minute budget does not hold. The row stays pending until the lines start faster or the decks start from a settled network at less cost. The same lead-in left ff_hot's linearity at 1.24 mV (stage record, gain 1.961), so the bow over each segment there is the loop's output-dependent gain rather than the lines' start.
- **vbl moves with VDD (unmet).** The NMOS mirror copies of the narrow core device give about 4.3 uA against a 4.9 uA source. The difference flows into vt (7.8 mV at ss_cold), and vbl moves 30 mV between 1.08 and 1.32 V at tt, code 0.
- **Slow tail on the bias lines.** Minimum-size select inverters drove 0.4 to 1.4 pF of switch gates, and each line step coupled onto the slow select lines. The select inverters are sized from the delay table for 0.3 ns.
- **Switches 2.7 times too wide.** The table sizing used saturation 1/gm with no body effect. Separate body-shift constants for NMOS and PMOS now give 401 and 355 ohm at ss_cold against the 350 ohm target.
- **Ladder current 3% low, then over budget at ff_cold.** The rppd end resistance had been taken per end at half its value, and the unit was derived at tt. Both were fixed, and the unit is now derived at the worst corner (47 uA at ff_cold).
- **Bias lines decay with 10 to 12.6 ns after the switched-gate step (unmet aim).** All four decoupling capacitors hang on one ladder, and the unequal loads of the two trees excite the ladder's common mode, which charges through the outer segments only. The 1 mV per cycle rule still holds (0.88 mV worst, dzmux block bench).

Trim
----

- **The large-step probe read a step from a wrong first conversion.** A run that starts from uic with the clock high sampled its first input before the bootstrap capacitors had charged, so the first conversion of a -0.8 V input read +0.78 V and the judged +0.8 V conversion was no large step at all. Every transient deck now opens with a 3 ns amplify phase (tlead in the fixture), which charges them, and the first conversion read -0.79 V at tt.
- **No code passed while the CM loop oscillated.** In the joined stage with the first-build ringamp_cm, every code's large step rang by about 40 mV, so the trim ended at the creep edge and rejected the part (tt, code 2 to 5). The mended CM loop (Common-mode loop above) removed it.
- **A margin of two codes above the creep edge left ff_hot unsettled.** At 27 C the creep edge of every process lies at or below code 0, so the edge says nothing about the ff part at 125 C, where Vx falls to about 0.25 V at code 0 (dzbias block deck). The stage steps deck at ff_hot, code 4, left 1.13 mV. Five steps above the edge (code 5 for the typical part) still left 1.12 mV at ff_hot (stage, run of 6b8c261), so the margin went back to two codes (next note).
- **Noise at ss_hot grew with the code (unmet with the margin of five codes).** In the held amplify phase the ringamp sits in its dead zone, where the pair's conduction lowers the second stage's gain and the output devices' noise reaches the input with little loop gain. The stage noise deck at ss_hot (extracted core, commit 475d424) gave 172, 196, 209, 237, 254 and 264 uV at codes 0, 2, 3, 5, 7 and 9. The steps deck at ff_hot gave 1.107 mV at both codes 2 and 5, because the bias lines' recovery limits it there, and at code 2 the steps deck gave 0.097 mV at tt and 0.110 mV at ss_hot. The trim now takes the code two steps above the creep edge (code 2 for the typical part).
- **No code at 80 MS/s for the ss part.** At 80 MS/s the ss part's creep edge at 27 C and 1.2 V is code 1, and its large step misses 0.4 mV at every code from 6 down to 1 (1.35 mV at code 1), so the trim rejects it and the ss_cold and ss_hot runs at 80 MS/s take code 1. settling_80 is a stretch row.

Stage benches
-------------

- **The whole stage simulated at about 100 s a conversion.** The decks asked for a 5 ps print step, which ngspice also takes as the largest internal step. The step is now 0.1 ns and the time step control does the rest, which gave 12 to 20 s a conversion at tt.
- **The noise deck had no operating point.** With the clock held low the clkgen, StrongARM and DAC latches have no reliable DC solution, and ngspice stopped with a time step too small at node clk. The signal path now sits in its own parent, core, and the noise deck holds it in p2 with DC phases and the plates on the references.
- **Operating point failed at ff_cold.** The first signoff run stopped at ff_cold with a time step too small at xdut.p1eb, because the clkgen latches gave the DC solver no unique start. The fixture now gives .nodeset guesses for both clock generators' phases in their starting states.
- **Operating point still fails at ss_cold (unmet).** With the phase guesses the ff_cold decks start, but at ss_cold (1.08 V, -40 C) gmin and source stepping both fail and the transient operating point stops at xdut.p1eb or at clk. More stepping (gminsteps and srcsteps of 50, a larger iteration limit) and skipping the operating-point iteration were tried on the function deck, and each failed the same way. The stage bench therefore fails at ss_cold, and every row measured there stays pending. Starting from uic with a lead-in long enough for the 2 pF replica decoupling (about 120 ns at 9 uA) is the next thing to try.
- **The settling figure depends on the largest time step.** The steps deck at tt (first-build blocks, code 10) gave errors of 0.13, 0.003, 0.06, 0.09, 0.10 and 0.07 mV with a largest step of 0.1 ns, 0.14 to 0.19 mV with 0.05 ns, and up to 0.32 mV with 1 ns, while every final residue agreed within 10 uV. The dead-zone creep near p2 + 9 ns is sampled by the step. The decks keep the 0.1 ns step, and figures near the limit carry about 0.1 mV of this uncertainty.
- **Stage operating point at ss_cold.** Every transient deck now starts from uic with the bias network preset. A separate operating point of the bias parent (trip replicas and dead-zone bias, no latches) gives every node of that network its starting value, and the clock generators, comparators and DAC resolve in the first two conversions, which are not judged.
- **A record broken by a half-edited netlist.** A 39-conversion stage record read a 164 mV output common-mode error and 53 mV of linearity error. Its copy of the leaf netlists had been taken while the DAC and clock netlists were being rewritten. The same deck on the committed netlists gave 0.12% and 5.9 mV (function deck, tt), so the stage bench itself was sound.
- **Main ringamps limit-cycled at mid-scale in the stage (tt).** At codes 4, 6, 7 and 9 the outputs cycled by about 70 mV each around mid-rail after small steps (stage stability deck: 266 to 333 mV p-p differential at codes 4, 6 and 7, 288 mV at code 9), although the half-circuit block bench passed at dV = 0.2 V. The stage's own loads and bias network leave less margin than the block bench. Code 12 stopped the cycling but left a slow weak-zone tail (1.35 mV at p2 + 9 ns), and code 10 (dV = 0.35 V) met both settling and ring-down at tt (stage settle and stability decks), so the stage runs at code 10.
- **A loose tolerance hid the limit cycle.** The same linearity deck at code 6 gave 1.4 mV with reltol = 1e-3 and 141 mV with reltol = 1e-4, because Gear integration with large steps damped the cycle. Every stage deck now runs at reltol = 1e-4.

- **Block decks without an operating point at ss_cold.** Once the loop deck took its phases from two clkgens, the step at zero residue found no operating point at ss_cold (time step too small at p1eb) while the other steps did. The phases block now gives the clkgens' starting state (clk high) as nodesets, and the deck runs there (loop bench, clean-clone run of 8efcf1b).
- **settling_80 lost at ss_hot (stretch row, unmet).** With p2 behind the copy of the hold, the two large steps at ss_hot still move by about 1 mV at p2 + 5.6 ns (1.08 and 1.11 mV), where they were within 0.4 mV before (clean-clone runs of 8efcf1b and afcbe5d). At 50 MS/s the same steps read 0.057 and 0.126 mV at p2 + 9 ns. The cause is not analysed yet.
- **Large step unsettled between the corners on the ss process (unmet).** Outside CI, the trim's large-step deck at code 2, the ss part's code, read 0.46, 1.00 and 0.37 mV at 1.2 V and 40, 60 and 80 C, and 0.33 mV at 1.08 V and 60 C, against 0.205 mV at 27 C and 0.053 mV at ss_hot (circuits of f436329, drawn blocks extracted). The circuits and fixture of f62f8fb gave 0.98 mV at 1.2 V and 60 C, so the miss is older than the next stage's own clkgen. It is not analysed yet.
- **Next-stage load closed while the stage was sampling.** The fixture's load track switches ran on clkb, so they closed one gate after clk fell, before p1e and p1, and shared the 600 fF load (still at the previous residue) onto the Cf plate while it was being sampled. The sampled charge then depended on the previous residue, and the stage gain read 0.06% (tt) and 0.16% (ff_hot) below the closed-loop block runs of the model bench, with equal ringamp gain (x against output) in both. The load's track switches were then closed one gate after the stage's own p1 fell (a NOR of clk and p1 in the bench), which stood for the next stage's non-overlap, until the next stage's own clkgen replaced it (the note on the ss part's trim under "Switches, sub-ADC, clocks and DAC"). A first fix closed them 1 ns after clk fell from a PULSE source of their own. The model bench at ff_hot then agreed within 0.025%, but the load arrived in the middle of the slew, and the ss part's large step at 27 C and 1.2 V missed by 1.22 mV at code 0, so its trim found no code. With the NOR the same probe (code 2) left 0.193 mV. A chain of six slow inverters as the delay was tried in between and dropped, because it raised a 7-conversion ramp's CPU from 83 to 107 s at ff_hot.
- **Dead-zone lines recovering after a uic start (ff_hot).** .ic cannot preset the PSP devices' internal nodes, so a uic start kicked the line decoupling, and vbh - vt and vt - vbl fell from about 450 to 287 and 310 mV over the first 250 ns. The first judged step missed settling by 1.1 mV, and the stage gain of a short ramp drifted from 1.9714 to 1.9639. The decks now take their operating point from a 300 ns pseudo-transient in 2 ns steps (optran), with the bias network's operating point and the clock generator's amplify-phase state as guesses, and the first conversion sees settled lines. ngspice's default search (gmin and source stepping, then a 10 us pseudo-transient) took 60 to 150 s of CPU a deck there. At ss_cold the clock generator still has no operating point, so those decks start from uic as before, after one failed attempt.
- **The noise deck does not hold the settled amplify state (unmet).** The 1 Tohm resistors from each summing node to its output give x a DC path but do not close the loop at DC, so the operating point that the deck analyses is not the state that the stage settles to. The settled amplify state has both outputs at vcm (the output_cm row) and the ringamps' control nodes at their values at the end of a long amplify phase. The explicit op before each .noise put the outputs at 0.338 V against a vcm of 0.600 V and cmo at 0.825 V (noise deck at tt, code 2, netlists of d8d49c7), and without it the analyses found yet another point at tt and ss_cold (175 and 154 uV in the signoff run of 494b88d, against 100 and 82 uV in the clean-clone run of 65e2336). Neither is the settled state, so the deck understates the amplify-phase noise and its figures are withdrawn. A deck that servoes each output to vcm at DC only would hold the settled state. It is not built yet.

- **CI over its CPU budget.** The clean-clone run of 6ee0c5c took 245.9 CPU minutes against 200, although every stage figure equalled the working tree's run. signoff ran eight benches at once on 8 cores, each stage run with two decks, and a tt trim probe took 45.9 s of CPU beside a whole signoff run against 33.8 s alone (28.8 s for the bench before the load and start changes). The Makefile now runs signoff on a quarter of the cores. In a clean-clone run of 91cb163 with that setting, stopped before it ended, the tt and ss_cold stage runs took 12% and 15% less CPU, so the budget is still not met. A clean-clone run of 547434f with signoff on a quarter of the cores had finished only the stage's corners and eight samples after 52 minutes, which put the whole run near 100 minutes against the 120-minute limit, so signoff now runs on half the cores. The clean-clone run of afcbe5d took 238.5 CPU minutes and 51.4 minutes there.

Stage model
-----------

- **A first-order fit read the DAC levels as gain.** The model bench first compared the gains of the linearity fit (one gain and one offset over all segments). On the stage the D = +1 and D = -1 segments sat about 0.55 mV off the pin reference, which moved the fitted gain to 1.98713 against a slope of 1.989 within the segments, and the model differed by 0.15% at tt. The bench now compares the slope of the residue against the input with one offset for each decision (the interstage gain), which the DAC levels do not move.
- **Five block pairs in one deck cost eight times one pair.** With five ringamp half-circuit pairs and their five bias networks in one transient the deck took 150 s of CPU at tt against 18.5 s for one pair, because the extracted ladders' coupling capacitors fill the matrix. The pairs now run one a deck.
- **Ramp levels inside the redundancy.** A ramp level at 0.3 V, 100 mV from the upper threshold, was decided D = 0 by the stage at ss_cold in its first conversions. The levels now sit 150 mV or more from each threshold, where the function row requires the ideal decision.
- **The model fault could not be judged on pipeline_sndr.** The planted fault (both feedback capacitors at a sampling half's size) collapsed the model pipeline's SNDR to 7.4 to 7.7 dB, but signoff refused it, because pipeline_sndr already misses at ss_cold without it (signoff run of 494b88d in the working tree). It is now aimed at the project's own row pipeline_sndr_tt, the model's typical-corner acceptance, which also reruns one model bench instead of five.
- **model_gain missed at ff_hot (three attempts).** Against the 0.1% limit the bench gave 0.15% at tt with the first-order fit, 0.22% at ff_hot with the segment slope on recovering lines, and 0.16% at ff_hot with settled lines and the load still closing on clkb. With the load closing after p1 it gave 0.007 to 0.018% at tt, ss_hot, ff_cold and ff_hot (signoff run of 494b88d in the working tree). At ss_cold the transistor ramp and the block runs both cycle, and it misses with about 1%.
- **model_gain missed at ss_hot once p2 waited for the next stage.** With p2 rising 1.73 ns after clk falls at ss_hot, p2 + 9 ns came 0.73 ns after clk rose, when the next stage's track switches had already opened and kicked the outputs, while the block pairs, whose clock never rises, saw no kick. The stage ramp read 1.9746 against 1.9870 from the model, 0.63% (clean-clone run of 8efcf1b). The ramp is now read when clk rises, just before the next stage samples, and the block pairs as long after their own p2 (8.28 ns at ss_hot). That gave 0.023% at ss_hot and 0.0035% at tt (model bench on the working tree of f436329). At ss_cold, where the stage cycles, model_gain went from 1.47 to 4.24% and the pipeline's SNDR from 54.6 to 60.6 dB (clean-clone runs of 8efcf1b and f436329).

Model, engine and flow
----------------------

- **Parameter tokens lost letters in Icarus.** Icarus reads "\r" in a string literal as a plain r, so the model's tokenizer skipped those letters. Blanks are now compared by character code.
- **Verilator refused a complete line.** Its $sscanf returns -1 when the line ends before the format, and its substr() returned an empty string, so "offset_low 0.0" was refused. The model splits lines by character index and asks for exactly the fields found.
- **A comment stopped the Verilator build.** A comment beginning with the tool's name is read as a pragma (BADVLTPRAGMA). It was reworded.
- **False failures in the engine's bench.** Its first cycle bound did not grow with the gap between valid pairs. It now does.
- **The flow stopped on signed ports.** Yosys's own reader wrote signed ports into the netlist, which OpenROAD's reader refused (STA-0171). The flow synthesises with the slang front end.
- **No slack by corner.** This OpenROAD has no -corner on report_worst_slack, and the stock final report gives the worst over both corners. A hook writes report_checks -scenes for each corner, which calflow parses.
- **Routing took 508 CPU seconds.** One site of padding per cell and ABC's area script (a fifth fewer cells) brought the whole flow to 278 s.

Layout
------

- **Pair dummies that shared diffusion were kept by LVS.** The anti-parallel pair was first drawn as one three-finger PCell with the outer fingers as dummies, their gates on the rail and their outer strips shorted to ctrlp or ctrlm. netgen drops only a device whose four pins share one net, so LVS found 11 devices of each type against 9 and could not match ctrlp and ctrlm (ringamp and ringamp_cm). Each pair device then got a dummy on its own Activ at both sides, with every terminal on vss or vdd. Because such a dummy shares no diffusion with the pair, it gave the pair only its poly neighbourhood and cost a device in the extracted netlist, so both sides are now dummy poly lines on field oxide, tied to the rail, 0.54 um from the pair's gate (Gat.d keeps them 0.07 um from Activ).
- **pSD of neighbouring PMOS too close.** The PCells' own pSD shapes left 0.09 to 0.24 um gaps against the 0.31 um rule (pSD.b). One pSD rectangle now covers each PMOS row.
- **Metal notches and small areas.** Contact-pad stubs narrower than their pads, via pads at a 0.45 um pitch along a 0.16 um strip and small label stubs broke M1.b, M1.d and M2.d. Stubs are drawn at full pad width, via columns sit on a continuous strip, and label pads are at least 0.144 um2.
- **Metal2 beside a wide line.** A rail of more than 0.195 um came 0.235 um from a clock track over a long run (M2.e, 0.24 um). The rails are inset by 0.1 um.
- **Ladder tracks coupled the bias lines.** With the port tracks between the ladder rows at a 0.6 um pitch, cl coupled 12 fF to l0 and to mid. The tracks now alternate long and short runs at a 0.8 um pitch, and no two ports couple by more than 3.0 fF.
- **The 46.16 um ladder row had no end dummies.** The schematic had dummies only for the 36.87 um row, so that row's end bars would have seen a different neighbourhood. Two 46.16 um dummies were added (103 units and four dummies).
- **The extracted ringamp doubled the loop bench's CPU.** The first drawing kept the schematic's eight and four fingers and put dummy transistors at the ends of the first-stage rows, so the extracted netlist held 48 devices against 18 in the schematic (every finger and dummy is a device there). The loop bench at tt took 210 s of CPU against 131 s on the schematic, and the stage would have grown by about a fifth. The first stage and its load now have four and two fingers of 2/4 um, the second and output PMOS one finger, the tripref replica follows the new finger, and the first-stage rows and the pair end in dummy poly on field instead of dummy transistors. The extracted ringamp holds 26 devices and ringamp_cm 18, and the loop bench took 111 to 120 s a corner in the clean-clone run of 65e2336.

