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
       doc/sweeps.md). The encoder testbench at typical finds, with its own calibrated model, the
       tone amplitude nearest full scale where the model's overflow comparator acts in a 2 us
       record, and runs the transistors there (row graze_tracking). With the Gm's compression
       counted once in the calibration, the stored record at 0.995 of full scale tracks to 1 token
       (tcltest case graze-typical-run), but the search then moves to 1.009, where the model grazes
       and the transistors do not, so the row is open (``encoder:spec:graze_tracking``).
       The logic testbench (row token_logic) checks the overflow token signs on transistors.
   * - 2
     - A comparator is high when rst falls; its swallowed rising edge and its falling edge put sd
       out of step with s, and every later token has the wrong sign.
     - serious
     - sd loads s at the end of every event, rst clears s and sd and blocks events.
     - Row token_logic: c1 is high while rst falls, and the following events must give the right
       signs. The encoder testbench at typical releases rst off the input's peak with the
       full-scale tone and a 2 mV input offset, and checks the first 12 token signs (row
       reset_offset_signs) and the running count over 2 us (row reset_offset_tracking) against the
       model.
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
     - Encoder testbench at every corner: vctrim, rztrim and gmos searched at the corner's process
       with 27 C and 1.2 V, calibration in place, rows tracking and token_total.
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
       encoder testbench at typical runs the two tones on transistors for 2 us against the model
       (row two_tone_tracking). The guard is not built (``review_two_tone``).
   * - 12
     - Gm offset drift after the 27 C gmos trim can leave small inputs silent.
     - serious
     - Fixed-seed Gm mismatch samples, trim at 27 C, code held, worst residual as v_os in model_dr.
     - gm_offset testbench (row gm_offset_residual): eight fixed-seed mismatch samples a corner,
       gmos searched per sample at 27 C and 1.2 V and held at the corner, the open-loop output
       offset over VC. The row misses (up to 2.8 VC at slow_cold) because the DAC step is too
       coarse for A0 and its reference drifts with ib (``encoder:spec:gm_offset_residual``).
   * - 13
     - Resistive common-mode sensing and plain PMOS loads cap A0 near 6.
     - serious
     - Common mode sensed at MOS gates, a cross-coupled pair cancels most of the load conductance.
     - gm bench prints a0 at each corner.
   * - 14
     - The loop is too slow for its TGRAN and the Rz lead is smaller than designed: the comparators
       see Rz C^2/Ctot, 1.6 ns, while the model was handed a constant 2.6 ns; the model at the fitted
       point gave 28 to 31 dB.
     - serious
     - The lead comes from an ac run of the loaded output (benches/lead.spice) and is set near the
       loop delay (C 0.48 pF, Rz 5.8 to 8.35 kOhm); the model takes the measured lead, the loop
       delay against slope and direction from the calibration, and a token delay fitted from the
       full-scale calibration run. The comparator is the one the specification names (preamp,
       cross-coupled hysteresis stage, read-out, inverter), drawn and extracted. Its loop is flat
       against slope, but 1.88 and 2.44 ns at typical and slow_cold against TGRAN/4.
     - Encoder testbench at every corner with the drawn comparator: loop less lead within 0.1 ns
       between 20 and 200 mV at each corner, tracking 1 token at every corner, sndr_typical
       38.1 dB, model 38.6 to 41.9 dB across f0/VC +-0.4%. The loop at TGRAN/4 is open
       (``loop_speed``), and the model agreement at typical misses by 0.7 dB
       (``encoder:spec:model_agreement``).
   * - 15
     - The whole-circuit transient stops on "timestep too small" under every setting.
     - serious
     - Found by isolation on a short deck (``make stop-cut``): the transistor toggle set it off;
       a failed Newton step through a fast edge was never recovered. The toggle was redrawn as a
       latch pair with no contending node, and every encoder run caps the step at 100 ps, one
       setting with no retry.
     - The encoder testbench runs through at every corner (doc/failures.md gives the isolation
       table). rst is released 50 ns into each run, which cuts the simulated time of a main run by 5% and of the
       shorter runs by up to 18%. The main run is over the 12 minute aim (``ci_time``).
   * - 16
     - Block benches biased their blocks with an ideal 10 uA and outputs at 0.80 V, which hid an A0
       of 13 and an HD3 1.9 dB from its row at slow_cold.
     - serious
     - The gm, cmfb, comparator and loop benches take their bias from the bias cell, vcm and the
       thresholds from vcgen, and the real neighbours as loads; vcm and the thresholds centred near
       0.80 V at every corner; A0 of 372, 155 and 135. The block runs beside the encoder take the
       corner's chosen vctrim code.
     - gm (a0, hd3_dbc, idd_ua, vcm_v printed at each corner), cmfb, comparator (offset sigma of the
       drawn cell 2.81, 3.62 and 2.96 mV at typical, slow_cold and fast_hot over 30 samples), loop.
   * - 17
     - f0 sat 20% above the plan because the outputs held 0.81 pF, not 1 pF.
     - minor
     - C sized from the measured Ctot: 0.48 pF, Ctot 0.977 pF with the drawn comparator.
     - Encoder testbench at typical: f0/VC 2.52e8 /Vs at vctrim 3, 791 tokens on the full-scale
       tone.
   * - 18
     - At 1.08 V and 85 C tracking misses by up to 4 tokens.
     - serious
     - Open, out of reach in this cell after five tries. The loop's rate follows the output common
       mode, which takes microseconds to settle after rst.
     - Encoder rows at 1.08 V and 85 C.
