Design review of the encoder
============================

Before design work the plan of the encoder was read against the specification, with hand
calculations and small behavioural loop models, and a second set of cases came from a later reading
of the plan and the specification. No circuit was simulated for either. This table keeps
each fault found, how serious it is, what was done about it, and the test or run that covers it
now. Where the run is not built yet, the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The integral of the input turns back inside a comparator's hysteresis, the firing comparator
       never releases, no new edge reaches the toggle and the integrator runs to the rail.
     - serious
     - Two overflow comparators at VC + 15 mV per side. An overflow event reverses the chopper and
       emits the missed token with the opposite sign. The model carries the same rule.
     - ``make graze``: the model swept through level grazes in 0.01% steps of f0/VC (results in
       doc/sweeps.md). The transistor run at the worst point is open (signoff/pending,
       ``review:graze_transistor``). The logic testbench (row token_logic) checks the overflow
       token signs on transistors.
   * - 2
     - A comparator is high when rst falls; its swallowed rising edge and its falling edge put sd
       out of step with s, and every later token has the wrong sign.
     - serious
     - sd loads s at the end of every event, rst clears s and sd and blocks events.
     - Row token_logic: c1 is high while rst falls, and the following events must give the right
       signs. The full transistor run with a 2 mV input offset is open
       (``review:reset_offset_transistor``).
   * - 3
     - u read as the differential output doubles TGRAN and halves the token count.
     - serious
     - One definition: u is one output about its common mode, one token is 2VC of u.
     - tcltest known-sine and dc-period cases (tests/metrics.test, tests/model.test); the
       calibration's dc token periods against 2VC/(2 pi f0 v).
   * - 4
     - Tracking to one token cannot be reached with separately measured parameters.
     - serious
     - Release at the input peak, calibration in place from dc token periods, model noise off,
       typical on a plateau.
     - Encoder bench rows tracking_typical and token_total_typical; ``make plateau`` (doc/sweeps.md).
   * - 5
     - Thresholds and vcm move with rppd while the model assumed an ideal 80 mV.
     - serious
     - Thresholds measured in place by the calibration; vctrim; vcm from a replica.
     - Encoder bench (calibration in place). The vctrim search away from typical is open.
   * - 6
     - The loop-delay residual was budgeted at full-scale slope and typical only.
     - serious
     - Residual against slope from the calibration; rztrim.
     - Encoder bench calibration (three slopes). Crossed-corner model runs are open.
   * - 7
     - The dynamic-range analysis was optimistic.
     - serious
     - A0 of 100 or more with gmos trim; a strict DR read-out.
     - tcltest of the DR read-out on a curve with a known answer (tests/metrics.test). The model
       bench (model_dr) is open.
   * - 8
     - A CMFB phase-margin bench that breaks the loop at the error amplifier's output cannot fail.
     - serious
     - Double injection at one point with no dc break.
     - cmfb bench (row cmfb_phase_margin) and the planted fault tests/faults/cmfb_no_compensation.patch.
   * - 9
     - A fixed-step model would take CI past its time.
     - serious
     - Event-driven model with closed-form intervals.
     - CI time recorded in the README.
   * - 10
     - The comparator offset budget left out the two pairs' gain ratio.
     - minor
     - Budgeted, both pairs in strong inversion.
     - comparator bench, 30 samples (row comparator_offset).
   * - 11
     - Two input reversals inside the hysteresis bands leave the loop with no edge (100 mV at
       500 kHz plus 105.5 mV at 1.5 MHz in phase).
     - serious
     - None yet. A slow level-acting pair near VC + 30 mV that shorts the integrator is the
       suggested guard.
     - ``make two-tone`` sweeps the model over +-2% of f0/VC in 0.01% steps (doc/sweeps.md). The
       guard and the transistor run are open (``review:two_tone``).
   * - 12
     - Gm offset drift after the 27 C gmos trim can leave small inputs silent.
     - serious
     - Fixed-seed Gm mismatch samples, trim at 27 C, code held, worst residual as v_os in model_dr.
     - Open (``review:gm_offset_drift``); the model takes vos as a parameter.
   * - 13
     - Resistive common-mode sensing and plain PMOS loads cap A0 near 6.
     - serious
     - Common mode sensed at MOS gates, a cross-coupled pair cancels most of the load conductance.
     - gm bench prints a0 at each corner.
