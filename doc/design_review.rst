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
     - still to come with the model; listed in signoff/pending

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
     - still to come with the layout; the rule is written in signoff/pending
