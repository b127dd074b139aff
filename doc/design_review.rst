Design review
=============

The plan of the stage was reviewed once before design work by reviewers who had no part in it. They worked cases by hand against the specification and the plan, and the plan was fixed before any circuit was drawn. A second set of cases came later from reading the plan and the specification. The tables keep each failing case, its severity, the fix, and the run that covers it today. A run that is still to come is named as such.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - x reset to vcm settles at the ringamp trip point, so a 40 mV trip error moves both outputs by 93 mV, past the CMFB range. A floating cmo walks to a rail, and at ss_hot full scale the output PMOS loses its last few mV of Vds.
     - breaks linearity at ss_hot
     - x reset to vt and y to vtcm from the tripref replicas, cmo reset every p1, Cinj 150 fF, an output common-mode budget of 15 mV
     - stage bench at every corner: linearity row, printed ``cm_error_mv`` and ``least_vds_mv``, stability_cm row
   * - DR-2
     - An input exactly on a threshold may leave a comparator undecided, and the DAC plates then float.
     - breaks function
     - decision deadline p2d = p2 + 0.6 ns, an undecided comparator lands on the D = 0 side, one latched value drives the switches and the pins
     - function deck, with levels on both thresholds: function_tt and function rows
   * - DR-3
     - Clamping the shared bias lines each p1 discharges the mux decoupling, which recovers only 4.4 ns into p2.
     - breaks settling
     - a series switch and local clamps in each ringamp, decoupling of at least 100 times the switched gate capacitance
     - dzmux block bench; the stage bench prints ``bias_droop_mv`` from the settle deck; settling row
   * - DR-4
     - The next stage samples after this stage has stopped driving.
     - breaks the stage in a pipeline
     - p2 held until clk rising + 0.3 ns, then p1
     - every stage deck carries the next stage's bootswitch and 600 fF on its own clkgen and the inverted clock: function and settling rows
   * - DR-5
     - Settling starts at the DAC edge, and the load starts from the previous residue, so the ringamp slews twice.
     - costs settling margin
     - settling counted from the DAC edge, decisions within 1 ns of p1e, the settle deck steps from the opposite extreme
     - settle deck: settling and settling_80 rows
   * - DR-6
     - A 0.4 mV error is an eighth of a back-end LSB, so a trim that reads codes at the nominal window cannot tell codes apart.
     - the trim cannot secure settling
     - the procedure shortens the amplify phase until the error spans several LSBs
     - still to come with the trim procedure; listed in signoff/pending
   * - DR-7
     - Every bench repeating its own trim overran the CI time.
     - risks the CI limit
     - one stage bench runs every transistor deck on one part
     - stage bench run time (about 50 CPU minutes at tt) and the CI wall time (68 minutes on 8 cores) in the README
   * - DR-8
     - At ff_hot with bcs capacitors the noise budget is nearly used up.
     - costs noise margin
     - Cf 600 fF and Cs 2 x 300 fF, ringamp excess factor at most 3.6
     - noise row at every corner
   * - DR-9
     - A model gain taken from DC sweeps misses the 9 ns gain by about 1.1%.
     - breaks model_gain
     - model parameters from closed-loop transient runs at the stage's instant
     - model_gain row: the model bench's block pairs are read at p2 + 9 ns with the trimmed code (0.004 to 0.018% at tt, ss_hot, ff_cold and ff_hot in the clean-clone run of afcbe5d; 1.45% at ss_cold, where the stage cycles, pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2-1
     - The CMFB held the output common mode at the sampled input common mode, because the sense capacitors followed the outputs during p1. An input 50 mV low left the outputs 50 mV low, and a pipeline adds such errors stage by stage.
     - costs headroom at ss_hot
     - the sense plates sit on vcm in p1 and on the outputs in p2, so y returns to vtcm only when the output common mode is vcm
     - function deck with the input common mode at vcm + 50 mV and vcm - 50 mV; ``cm_error_mv`` row of the project's own configuration
   * - 2-2
     - Each corner run trimmed its part at its own temperature and supply, which a tester cannot do.
     - a shipped code may ring or settle late
     - the trim runs at 27 C and 1.2 V on the corner's process, and its code is then applied at the corner's own conditions
     - still to come with the trim procedure; the rule is written in signoff/pending
   * - 2-3
     - Static function levels 0.2 V apart pass with a comparator 250 mV off, because the error is computed with the stage's own decision.
     - overrange of the next stage
     - function levels 150 mV either side of both thresholds, and the figure fails on any wrong decision there
     - function deck; ``function_wrong_decisions`` is printed. The dynamic skew of a 25 MHz full-scale input is not measured yet and is listed in signoff/pending.
   * - 2-4
     - The trim compared shortened conversions with the ideal residue, which a stage offset spoils.
     - a wrong code passes on real parts
     - each code converts the same step with the full and the shortened amplify phase and uses the difference of the two back-end codes
     - still to come with the trim procedure; the rule is written in signoff/pending
   * - 2-5
     - No planned run gave the stage and model benches the extracted ringamps and ladder.
     - figures could pass on schematics only
     - once a block is drawn, the stage and model benches include its extracted netlist at every corner and fail if it is missing
     - the layout keys in signoff/mdac.toml: the stage bench simulates the extracted ringamp, ringamp_cm and dzladder at every corner, and signoff fails the bench where a layout or its extraction is missing

Third review, after the first build
-----------------------------------

The first build was read as a designer reads a landing, and three trial runs of the ringamp half circuit and of a conversion's cost followed. The revised plan was read once more by a reviewer who had no part in it, and a third reading covered the replica-referred bias. The table gives each case with the run or test that covers it after the second build. "Block deck" names a deck under benches/blocks/, and "stage" the stage bench in signoff/mdac.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The ringamp limit-cycles at ss_cold at every dead-zone voltage, 226 and 246 mV p-p, because its first stage starves there and the control nodes sit at the rails.
     - breaks settling, stability and linearity at ss_cold
     - a diode-connected load inverter on the first stage, and the same load in the tripref replica
     - the ringamp configuration's loop row on the extracted ringamp at every corner (13.2 mV at ss_cold, unmet); settling and stability rows at ss_cold, which stay unmet (17.8 mV in the ringamp_settle block deck after seven recorded attempts)
   * - DR-11
     - One rail-referenced dead zone cannot serve a part over temperature and supply; the tt code rings by 228 mV at ss_hot.
     - breaks every row at ss_hot or ss_cold once one code is applied
     - lines referred to the trip replica, vbh = vt + Vx and vbl = vt - Vx, with Vx falling 0.9 mV/K; one code picked at 27 C and 1.2 V and applied at every corner
     - dzbias block deck at every corner; every stage row with the trimmed code
   * - DR-12
     - A small D = 0 step settles slowly at the slow corners, and a settle deck stepping only from the opposite extreme passed while the function record still moved.
     - breaks settling and linearity
     - the settling row takes the worst of a step set
     - stage steps deck: the largest DAC step both ways, mid-scale, a small D = 0 step and both thresholds, each against the end of its own 40 ns phase
   * - DR-13
     - CI cost 289 CPU minutes, which a 2-core machine cannot finish in 120 minutes.
     - blocks every landing
     - a budget kept in conversions, dzbias in place of the mux, one record for several rows
     - the CPU of .ci/run and of each stage run in the README (238.5 CPU minutes in the clean-clone run of afcbe5d, with the 26-conversion start-up record; over the budget, pending)
   * - DR-14
     - make stopped with status 1 on a fresh clone, and the set-up needed a separate pip step.
     - the main job fails for new users
     - make installs its packages, prints signoff's results table and fails only when a bench run failed; small figures are listed in as_printed
     - make on a fresh clone
   * - DR-15
     - The sampled kT/C part of the noise row was a formula with a capacitor scale.
     - the noise row is not an estimate from .noise
     - a track-phase .noise run integrated on the sampling plates
     - stage noise deck at every corner (85 uV sampled at tt, against 83 uV for 2kT/1.2 pF)
   * - DR-16
     - The stage decks had no operating point at ss_cold.
     - every row unmeasured at ss_cold
     - every transient deck starts from an operating point found by a 300 ns pseudo-transient (optran) with the bias network's operating point and the clock generator's state as guesses, and from uic with the bias network preset where that fails, as it does at ss_cold
     - every stage row at ss_cold
   * - DR-17
     - A threshold-tracking current through a switched ladder across the rails misses the temperature window by 45 to 70 mV.
     - breaks settling and stability at the ss corners
     - the law part from a follower's Vgs, the code part on a flat current
     - dzbias block deck: each code's line offsets at every corner and the slope at both end codes
   * - DR-18
     - A rail-referenced dead zone moves with VDD, so the ss part misses at the very point of its trim.
     - breaks settling and stability at the ss corners
     - replica-referred lines
     - dzbias block deck at 1.08 and 1.32 V (vbl still moves 30 mV at tt, unmet); crossed corners (make crossed)
   * - DR-19
     - The trim cannot see a 0.4 mV error through a 3.1 mV back-end LSB, and a full-against-shortened difference cancels a static error.
     - a wrong code passes
     - the trim reads the residue through the analog test access at the settling instant and at the end of a 40 ns phase of the same small step, bisects for the creep edge above a creeping start code and checks the large step at the chosen code
     - trim unit tests (known edge, every code failing, a ringing large step, garbled input); the stage prints its code at every corner; the trim sweep of every code at 27 C and 1.2 V (make plots, run at de2d4ef) found the small step below 0.016 mV at every code on the tt, ss and ff parts, so the creep edge was code 0 there and the two-code margin set the code
   * - DR-20
     - The budget did not count the trims or the slow corners.
     - risks every landing
     - a trim of a few probes, bias lines preset for each probe
     - trim CPU printed by the stage bench (cpu_trim_s) and recorded in the README
   * - DR-21
     - At ss_hot full scale the low output keeps 125 mV against the 137 mV its NMOS needs.
     - costs linearity margin at ss_hot
     - common-mode budget of 5 mV at ss_hot, least Vds printed
     - stage record: least_vds_mv and cm_error_mv at every corner (at ss_hot 130 mV of least Vds and 13.1 mV of output common mode in the clean-clone run of afcbe5d, both short of the budget)
   * - DR-22
     - At ss the line ends sit within 50 mV of the rails, where no current source has room.
     - breaks the ss trim and ss_cold settling
     - each line is driven by a pull device under a follower, which works next to the rail and clips cleanly
     - dzbias block deck: every code at ss 27 C 1.2 V, and the clipped lines at ss_cold
   * - DR-23
     - One law current through the coded string makes the slope follow the code.
     - costs margin
     - the slope from the follower, the code from a flat current
     - dzbias block deck: slope at code 0 of -0.83 to -0.91 mV/K; at code 15 the lines clip in most conditions, so the slope there is measured only at ff 1.32 V (-0.59 and -0.91 mV/K)
   * - DR-24
     - The lines settle too slowly for trim probes and start-up.
     - risks CI time and the startup row
     - trim probes and stage decks preset from the bias network's operating point
     - stage startup row; dzbias block deck on the netlists of afcbe5d (start within 13 cycles, and time constants of about 30 to 50 ns after a code change, 180 ns on vbh at ff_cold, unmet); the preset decks' start at ff_hot, where .ic cannot reach the OSDI devices' internal nodes and the first judged step falls in the lines' recovery (unmet, design notes)
   * - DR-25
     - The CPU budget did not close, and a conversion cost 15 s against about 8.5 s.
     - risks every landing
     - the clock generator, DAC and comparator logic slimmed from 234 to 144 devices, the mux of 136 devices replaced by 37
     - CPU of each stage run in the README
   * - DR-26
     - A separate replica for ringamp_cm's trip point differs from it by about 4.2 mV, 15 mV of output common mode at 3 sigma.
     - costs linearity margin on real parts
     - y reset in p1 to ringamp_cm's own trip point
     - ringamp_cm_loop block deck; output common mode printed in every mismatch sample

Fourth review, of the landed core and the model
-----------------------------------------------

The landed core, its benches and its model were read again, with trial runs outside the project. A row is added here once its fix lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - A 12-conversion start-up record could not read past 10 cycles, and at ss_cold the lines started late.
     - breaks startup
     - 26 conversions against the last five, a core start-up detector, line capacitors on the near rail
     - stage startup row, dzbias block deck
   * - DR-33
     - A next stage of the same kind on the inverted clock closed its track switches after p2 rose, and the ss part's trim found no code.
     - breaks the trim
     - p2 rises through a copy of the hold
     - trim_rejected row, loop bench
   * - DR-34
     - The model pipeline's figures at ss_cold were read as the stage's, though the model misses model_gain there.
     - misstates pipeline_sndr
     - model rows not met where model_gain misses
     - results tables, pending row pipeline_sndr_ss_cold
