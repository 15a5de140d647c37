Design review
=============

The plan was reviewed before design started, and a second reading of the plan and the
specification added five more cases. The table keeps each finding with its failing case, its
severity, the fix taken (or the reason for none) and the test or run that covers it today.
"None yet" means that no test or run covers the finding in the current design.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Rounding h1·a + h2·b to the 50 mV ladder grid costs up to 25 mV in the worst PRBS7
       pattern, not the 12 mV first budgeted, and sign-sign LMS on the rounded thresholds never
       settles, so the frozen taps can be the far grid point.
     - blocker
     - Rounding is budgeted at 25 mV. LMS runs on fine estimates against the 3-bit flash
       value, dithered through the CTLE offset DAC, and the estimates are averaged over a final
       window. The threshold registers hold the rounded sums h1 + h2 and h1 − h2 (see case 4
       below).
     - ``lane`` margin_mv at every corner with taps trained by the logic on the model; ``logic``
       cases rounding_edge_below and rounding_edge_above.
   * - DR-2
     - The bias loop fixes the CTLE load drop at AVDD − 0.45 V, so gain and main cursor fall
       about 14 % at ss and the ss margin drops to about 40 mV.
     - blocker
     - A 3-bit CTLE gain code restores a 130 mV data level at every corner.
     - ``lane`` and ``model`` margin_mv at ss, with the gain code found by the sequencer's gain
       step on the model; the ``model`` bench prints its trace.
   * - DR-3
     - The 100 nF board coupling capacitors charge in the operating point to the first bit,
       so the pads sit 0.4 V off for the whole run.
     - blocker
     - The transmitter idles at 0 V differential through the operating point and starts
       PRBS7 at the warm-up.
     - ``lane`` pad_mean_mv at every corner.
   * - DR-4
     - A full 64-code, 256-sample detector sweep on transistors takes hours a corner.
     - blocker
     - On transistors each reading is the trip code at eight supply values across the ripple,
       found by a 6-step search whose steps each hold their code for 60 ns.
     - ``detector`` reading_error_mv and droops at every corner, with its CPU seconds (1 514 to
       2 728 CPU s a corner in the CI run of commit 54fb868; 524 to 581 CPU s in the clean-clone
       run of commit fa51f00 with each distinct search deck run once, still above the plan's
       2 min).
   * - DR-5
     - The training row could not fail: the time-outs sum below the limit, a dithering LMS
       never ends, a SAR ending on ±31 flags good comparators, and no bench printed the error.
     - major
     - ``trained`` only after every step succeeds, ``error`` holds the first failing step,
       adaptation ends after a fixed update count, the SAR takes one more decision.
     - ``model`` train_ui and train_error at every corner; ``logic`` case trim_out_of_range; the
       RTL test's SAR cases at 30.8 and 31.2 trim steps.
   * - DR-6
     - The detector comparator saw 80 mV in calibration, so trim either pinned the trip point
       or saturated.
     - major
     - In calibration a switch in ``rx_detector_string`` shorts the comparator's signal
       inputs (tap to half), and its reference pair sits on one node.
     - ``offset`` includes the detector comparator at every corner; ``detector`` prints the
       baseline code on transistors and on the model.
   * - DR-7
     - Droops 10 mV apart against a 10 mV limit let a stale register pass, and an unsigned
       register wraps a small negative reading.
     - major
     - Droops read in the order 0, 30, 60, 10, 40, 20, 50 mV, a signed droop register and a
       sweep counter.
     - ``detector`` reading_error_mv in that order on transistors; its model half reads the signed
       droop register of the real logic and fails unless the sweep counter advances once per
       reading; ``logic`` case noise_scan and the RTL test's noise-scan check.
   * - DR-8
     - AVDD ripple moves the CTLE output common mode against the fixed taps, and a four-input
       StrongARM turns that into a threshold error of about ±15 %.
     - major
     - The characterisation measures each threshold at ±15 mV of common-mode difference, and the
       margin and the model subtract it.
     - ``model`` and ``lane`` cm_threshold_error_mv at every corner, from common-mode decks of
       their own characterisation at trim code 0. The model takes each comparator's trip at
       ±15 mV of common-mode difference, and ``lane`` and ``model`` subtract it at each bit's
       common mode under the ripple.
   * - DR-9
     - Faults that rerun long rows at every corner put CI past 30 minutes.
     - major
     - One flow run at two corners, layout fault reruns only later flow steps, circuit faults
       aim at short benches.
     - CI wall time in the README. Four faults aim at the ``model``, ``powerup``, ``reset`` and
       ``offset`` rows; the layout fault is none yet. With junction capacitance on every device
       the model and offset faults rerun 2 726 to 3 182 CPU s a corner, and the fault check took
       2 507 s of the 113.5 minutes of the clean-clone run of commit 1b55e08, far above the
       specification's 30-minute aim (``ci_time`` in ``signoff/pending``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pad common mode settles through the termination's high-value centre-tap divider
       with the 2 × 100 nF board capacitors, which takes far longer than the 8 192 UI settling
       step, and every bench starts from a settled operating point.
     - major
     - A switched 50 Ω drive of the centre tap during a 131 072 UI settle step and 10 nF board
       coupling (R-3 below).
     - ``powerup`` pad_cm_settle_ui at every corner, 66 511 to 103 160 UI (schematic).
   * - 2
     - The ripple period is 32 UI and PRBS7 repeats every 127 UI, so 381 counted bits meet
       each pattern at only three adjacent ripple phases.
     - major
     - The model sweeps all 4 064 pattern and ripple-phase combinations at each corner, and the
       lane starts its PRBS7 from the state that puts the least-margin combination on a counted
       bit nearest the middle of the stream.
     - ``model`` coverage figures at every corner; the lane checks that a counted bit carries the
       combination before it runs.
   * - 3
     - Saturated flash codes bias sign-sign LMS, so h1 + h2 drifts low and the outer
       threshold is 40 mV off.
     - major
     - The LMS update is skipped when the flash code is at either end and the expected level
       lies beyond the outer threshold on that side.
     - ``logic`` case saturated_flash. With the skip rule alone the saturated patterns still hid
       h1, and it passes since the LMS dithers through the CTLE offset DAC (h0, h1 and h2 within
       0.25 mV, logic bench, model).
   * - 4
     - Rounding each tap on its own to the grid can cost 50 mV in the worst pattern.
     - major
     - The threshold registers hold h1 + h2 and h1 − h2, each rounded on its own, so each
       threshold is at most 25 mV from the exact sum.
     - Unit test of the model's rounding (h1 = 74 mV, h2 = 24 mV gives 100 mV, not 50 mV);
       ``lane`` margin_mv.
   * - 5
     - An offset trimmed with all four inputs at one common mode does not hold at the outer
       thresholds, where the two pairs sit 150 mV apart.
     - major
     - The trimmed offset is defined as the trip voltage less the nominal threshold, measured
       with each comparator on its own ladder taps after trim. A trim found at zero threshold left
       up to 16.9 mV at tt, so in calibration each comparator's signal gates now take its own taps
       and it is trimmed at its own threshold.
     - ``offset`` trimmed_offset_mv at every corner.

Review of the first lane and the changed plan
---------------------------------------------

The first transistor lane was read and run once more (a clean-clone CI run, every leaf netlist, the
lane, pulse and chars decks at tt, the eye at tt and the pulse responses at all eight gain codes), which
found R-1 to R-7. The plan as changed by them (trim DAC reach and weights, a CTLE offset step, the
centre-tap fast charge, the training budget) was then read by one more reviewer, who found DR-10 to
DR-14. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - Trim code 31 reached only 31.5 mV at ff against 13.5 mV sigma of comparator offset, so about
       two draws in three of 58 comparators left one outside the range, and the bit weights left
       holes of 4.5 and 7.5 mV.
     - blocker
     - Each trim bit is now 2\ :sup:`k` unit cells of capacitor, switch fins and plate strap, so the
       weights stay binary. The offset bench of the CI run of this cut reads a reach of 106.9 mV at
       ff, the corner with the smallest steps, and a largest gap of 1.14 one-bit steps there.
     - ``offset`` trim_reach_mv and trim_largest_gap_mv at every corner.
   * - R-2
     - The CTLE's split tails give about 9.7 mV sigma of output offset, which no calibration saw.
     - major
     - A second calibration step trims a 6-bit current-steering offset DAC in ``rx_ctle`` on the
       pooled decisions of the four zero-threshold comparators, with the far transmitter idle.
     - ``model`` and ``lane`` with mismatch at every corner; the model prints the trained CTLE code.
   * - R-3
     - The pad common mode took 13.2 ms to settle through the 14 kΩ centre tap and 2 × 100 nF.
     - major
     - A switched 50 Ω Thévenin drive of the centre tap during the 131 072 UI settle step, board
       coupling of 10 nF (a board requirement), and a 1.4 kΩ resting divider.
     - ``powerup`` pad_cm_settle_ui at every corner.
   * - R-4
     - h1 is 3 to 8 mV at every gain code at tt, so neither the unrolled DFE nor the LMS carries the
       margin in the lane.
     - major
     - A logic case on a channel whose h1 is large.
     - ``logic`` case large_h1, which prints the margin with the trained taps and with the
       thresholds held at zero; on transistors the recorded ``lane_dfe`` run (``make lane-dfe``, a
       channel with open package stubs, commit 29c8fe1), where DFE codes 0 and 1 put 192 of the 384
       counted bits on the ±50 mV comparators, whose least margin agreed with the model within
       5.52 %.
   * - R-5
     - The lane's decks are strings inside the bench script, so no designer can open and rerun one.
     - minor
     - Not taken up in this cut.
     - None yet.
   * - R-6
     - Three corners of four ngspice workers each ran 14 simulations on 8 cores, and the pulse decks
       cost more than the lane.
     - minor
     - Every ngspice run of every bench takes one of as many core slots as the machine has cores.
       The lane runs as three segments side by side, each with its own warm-up, and each pulse
       response is a fine run over its span spliced to a coarse run for its tail.
     - CI wall time in the README.
   * - R-7
     - On a channel with a short package trace added, the model and the transistors disagreed by
       up to 44 mV on single bits, and by up to 19 mV on the project's own channel, hidden because
       the least margin falls on flat tops.
     - major
     - After training, the trained code's pulse is fitted to a clocked full-swing run at the
       lane's phase (PRBS9 since R-9), and the model trains again on it.
     - ``lane`` y_error_rms_mv and y_error_worst_mv at every corner; ``make lane-late``, the tt
       lane 50 ps late, recorded in the datasheet (with the PRBS9 fit on commit a8cefca, 63.40 mV
       transistor against 65.92 mV model margin, 0 errors in 384 bits). The compression after long runs is not modelled, and the
       late run trains both DFE codes to zero, so no transistor run yet shows the agreement where
       the ±50 mV comparators carry the margin.
   * - DR-10
     - No on-die short removes the far transmitter's data, so with data present the comparator SAR
       follows the pattern and trims to the wrong code with no error raised.
     - blocker
     - ``idle_request`` asks the far transmitter for electrical idle through the CTLE offset trim,
       and the bench transmitter obeys it. The comparators' signal gates sit on their own taps
       while they are trimmed, so only the CTLE offset step and the dither span see the data.
     - ``model`` training with the transmitter idle during calibration; ``logic`` case
       data_during_calibration, listed with the trims that it finds (within 1.93 mV with data
       present, while the CTLE offset step ends at code 26).
   * - DR-11
     - The model had no CTLE offset and no offset-DAC step, so the lane's CTLE code meant nothing.
     - major
     - The model takes the CTLE's offset for the seed at each gain code and the DAC's output at
       each code from the corner's own block runs.
     - ``model`` and ``lane`` at every corner with mismatch.
   * - DR-12
     - A gain criterion on the fraction of ones above 150 mV counts h1 as data level.
     - major
     - The gain step keeps the code whose adapted h0 lies nearest 130 mV.
     - ``logic`` cases large_h1 and dr12_channel, both at gain code 4.
   * - DR-13
     - The CTLE trim on a majority of four comparators took 7 168 UI against a 1 792 UI time-out,
       and no time-out allowed for the latency from latch to counter.
     - major
     - 256 pooled decisions over 64 cycles a step, two words discarded after every code change,
       and every time-out is its step plus the latency and a margin. The time-outs sum to
       875 080 UI.
     - ``model`` train_ui; the RTL test's time-out cases at their exact UI; the ``logic`` case
       step_time_outs, which withholds each step's done in turn and reads its error on the word of
       its time-out.
   * - DR-14
     - The power-up row would have needed about 100 000 UI of the whole lane deck.
     - minor
     - A small ``powerup`` deck of the termination, drive, board coupling and trace DC path.
     - ``powerup`` CPU time in the CI log.

Third review
------------

The landed detector cut was read and run (every leaf netlist, the bench scripts, the logic, the
model, the tt eye and bathtub, the tt lane in a scratch clone, and single trip, pulse and detector
decks timed one at a time), which found R-8 to R-20. One reviewer then read the plan as changed by
them and added DR-15 to DR-19. No requirement was eased. R-15 to R-19 and DR-17 go with the
circuits and are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-8
     - CI took 3 825, 4 130 and 6 502 s on three landings and 7 844 s in a recorded clean-clone run,
       against a hard limit of 7 200 s. Trip decks were 43 % of the CPU, each at a 2 ps step for its
       whole length, lane segments 17 %, pulse decks 13 %, detector searches 12 % (33 of 64 decks
       exact copies) and fit runs 9 %. Faults ran with two cores each, and two of three tt lane
       segments stopped at 5 ps and ran again at 2 ps.
     - blocker
     - Every command bench prints ``cpu_seconds``. Trip decks run by slice with the step held
       short only about the clock edges, the detector runs each distinct search once, the
       ``model`` bench makes no fit run, the pulse responses and the lane deck are cut as the
       design notes describe, ``signoff run -j 12`` runs every corner of every fault side by
       side, and a deck that another bench of the tree has run is taken from that run by the hash
       of its content (unit-tested in ``tests/test_ngspice_jobs.py``).
     - ``cpu_seconds`` and ``shared_cpu_seconds`` of every bench at every corner and the CI wall
       time, both in the README: 54 and 59 minutes for the clean-clone runs of commits fa51f00 and
       ec23c36. The offset
       bench and the faults stay over their budget (``cpu_budget`` in ``signoff/pending``).
   * - R-9
     - The model's pulse was fitted to a clocked PRBS7 run on the same channel and phase as the
       lane, so the lane's per-bit agreement (2.9 mV rms) was the fit's own residual (3.1 mV).
     - major
     - The trained code's pulse is fitted to a clocked full-swing PRBS9 run from state 0x1FF (96
       fitted bits), which the lane never counts, and the fit's residual is printed apart as
       fit_residual_mv. The ``model`` bench makes no fit run.
     - ``lane`` model_margin_error_pct, y_error_rms_mv and fit_residual_mv at every corner.
   * - R-10
     - log10 = −290 at tt was Q(m/σ) at m/σ near 36 with comparator noise and 1 ps of jitter
       alone.
     - major
     - The ``model`` bench prints m/σ beside the rate, each assumed term with its value and
       source, and takes a stated budget of unmodelled terms (latch regeneration noise,
       reference noise, ISI past the pulse span, offset drift over temperature) off every margin.
       Documents quote a rate past 1e-12 as below 1e-12 at the printed m/σ.
     - ``model`` printout at every corner; ``doc/ber_bathtub_tt.png``.
   * - R-11
     - With the mode at PRBS check from reset, the checker held 867 424 bits and 138 922 errors
       when ``trained`` rose.
     - major
     - The checker counts only while ``trained`` is high and restarts when it rises and when the
       mode is entered. CHK_CTRL bit 1 lets a bench count codes that it set by hand.
     - ``logic`` case checker_from_reset; RTL test checker_trained.
   * - R-12
     - A partner that ignores ``idle_request`` left the CTLE offset SAR on code 26 and a margin of
       44.9 mV with ``trained`` and error 0.
     - major
     - The CTLE offset step fails with error 2 unless the pooled fraction of ones falls by at least
       40 points between c0 − 2 and c0 + 2. The span follows from the comparator noise and the
       smallest DAC step (datasheet, sequencer).
     - ``logic`` case data_during_calibration, which expects error 2; RTL test steepness.
   * - R-13
     - The gain step could not fail on its own, so error 6 was never raised.
     - minor
     - The gain step fails with error 6 when its scan ends with no usable code.
     - ``logic`` cases gain_without_data and no_usable_gain; RTL test errors.
   * - R-14
     - ``rst_n`` was released asynchronously in both clock domains, and the reset test looked
       only while reset was held.
     - major
     - A two-stage release synchroniser in each clock domain. The reset test checks every output
       for 512 cycles after release as well.
     - ``reset`` bench (128 232 outputs checked); RTL tests reset_release and reset_write.
   * - R-15
     - No instance has junction areas, so junction capacitance is zero.
     - blocker
     - Every transistor instance passes ``asej``, ``adej``, ``psej`` and ``pdej`` from one rule of
       fins and fingers in ``circuits/mismatch.sp`` (fin pitch, gate pitch and gate length of the
       kit's design-rule manual, a shared diffusion counted once).
     - ``tests/test_junctions.py``: fails on any instance without the four parameters of the rule,
       and measures a 24-fin drain with ngspice (0.271 fF bare, 1.989 fF with the rule, the added
       1.718 fF equal to the rule's zero-bias figure) and both sides of a two-finger device. Every
       bench of the clean-clone CI run runs with them.
   * - R-16
     - Trip decks lumped the other comparators' clock pins as 2.6 fF and fed the signal from an
       ideal source behind 280 Ω.
     - major
     - The trip decks run a slice on its own buffer with the real clock pins of its comparators,
       and a lone deck lumps each other pin at the charge of a real one. Each CTLE-fed comparator
       sits behind the CTLE's load resistor on a lumped node of the CTLE output and the other 27
       input pins, measured by ``.ac``. The clock buffer is resized for its real load with junction
       capacitance.
     - Edge rate printed by every trip deck and by the lane (``clock_edge_ps``);
       ``benches/blocks/signal_load.py`` puts the slice's six other comparators on each
       comparator's nodes as real devices and holds the mission trips within 1 mV of the
       production deck: 0.421 mV worst at tt on the resized CTLE (commit a19c67b, seed 1), and 0.255,
       0.353 and 0.255 mV at tt, ss and ff with the CTLE before its resize.
   * - R-17
     - The CTLE bias loop's own mismatch is about 18 mV sigma of output common mode.
     - major
     - The replica is gone: the loop senses the main outputs through two 10 kΩ resistors into an
       OTA of stacked 2 × 128-fin rvt inputs and degenerated lvt loads.
     - ``benches/blocks/ctle_common_mode.py`` (20 seeds, schematic): worst −9.0, −9.7 and
       −10.3 mV from t3 at tt, ss and ff, sigma 3.4 to 3.5 mV, so about 12 mV at 3 sigma against
       20; the lane at seed 1.
   * - R-18
     - At ss a long run of 0.4 V differential takes the CTLE tail out of saturation.
     - major
     - Tails of 2 160 rvt fins in weak inversion at 0.83 µA a fin, under a 720-fin input pair and
       139 Ω loads.
     - ``benches/blocks/ctle_long_run.py`` (seven ones then seven zeros through the bench channel,
       gain codes 0 and 7): least tail VDS 113.5, 100.4 and 143.8 mV against 2I/gm of 72.1, 84.5
       and 68.9 mV at tt, ss and ff, and the output common mode 3.1, 6.6 and 2.0 mV off at the end
       of the run. The same bench on the old CTLE at ss read −53.8 mV of headroom and 20.5 mV.
   * - R-19
     - The calibration half step switches through its own strap and shrinks at 2× wire load.
     - major
     - The half step is a smaller copy of the bit-0 pair (0.36 fF behind two one-fin switches, its
       straps half a unit's), with a twin on intn that follows ``cal_en``. The unit cell is 0.8 fF
       and the reset devices 12 fins, for the reach with junction capacitance.
     - Trim bench (nominal devices): half step 0.47, 0.51 and 0.44 bit-0 steps at tt, ss and ff,
       0.50 and 0.53 at ff and ss with doubled wire load; reach at code +31 73.0 mV at ff with doubled
       wire load. ``offset`` prints ``half_step_over_bit0_min`` and ``_max`` (0.225 and 0.634 at tt
       with mismatch, outside 0.4 to 0.6 where a comparator's calibration and mission paths differ),
       the reach and the largest gap. At doubled wire load with mismatch (``make wire2x-sims`` on
       commit b7b39aa) the offset bench read a reach of 92.0, 99.6 and 75.3 mV at tt, ss and ff and
       half steps from 0.00 to 1.09. The step where the code changes sign (1.3 to 2.1 bit-0 steps)
       and the half step's spread are in ``signoff/pending``.
   * - R-20
     - On a channel with a reflection the adapted h0 peaked at 97.25 mV with h1 near 80 mV, and
       training ended with error 14 although the DFE left about 70 mV. The lane bench then stopped
       on a repeated key.
     - major
     - The gain step keeps the code nearest 130 mV inside its 30 mV window, or else the code with
       the largest usable level (h0 less the worst rounding loss of h1 + h2 and h1 − h2) when that
       level is at least 62 mV, and fails only when none is. The lane bench prints a failed
       training's error as its figure and stops.
     - ``logic`` cases low_h0_large_h1 and no_usable_gain; RTL test gain_usable; lane-script unit
       test on a failed training.
   * - DR-15
     - The first budget did not hold (the fit run nearly filled the characterisation, one
       comparator a trip deck with real neighbours costs seven times, the lane passed a 30-minute
       default).
     - blocker
     - The fit runs only in ``lane``, a slice is one trip deck with a servo each, and every command
       bench sets ``minutes``.
     - ``cpu_seconds`` and the CI wall time in the README (clean-clone run of commit fa51f00: the
       four benches 4 499 to 4 884 CPU s a corner against 5 000; run of commit ec23c36: 4 886 to
       5 609; the offset bench and the faults over their own budgets in both, listed as
       ``cpu_budget``).
   * - DR-16
     - Without dither sign-sign LMS against a 3-bit flash settles on a grid point.
     - blocker
     - Built in an earlier cut (a dither of one flash cell through the CTLE offset DAC).
     - ``logic`` case adjacent_gain_codes (true h0 of 110 and 132 mV, keeps the second).
   * - DR-17
     - A replica loop cannot hold 20 mV at 3 sigma, and the common-mode table must reach ±80 mV.
     - major
     - The loop senses the main outputs (R-17). Each comparator's threshold is measured at ±15 and
       ±80 mV of common-mode difference, the model interpolates through the five points and stops
       with an error beyond ±80 mV.
     - 20-seed block run (R-17); model unit tests (known answers in every piece, a value beyond the
       table and an old or garbled table fail); ``model`` and ``lane`` print ``cm80_threshold_error_mv``.
   * - DR-18
     - A large-h1 channel skips 25 to 50 % of the LMS updates, so a step counted in updates would
       overrun its time-out.
     - major
     - The step is counted in words (10 240, one update a word).
     - ``logic`` case dr12_channel (h1 = 45 mV, h2 = 20 mV, 25 % skipped, trained at 868 280 UI).
   * - DR-19
     - ``.noise`` of a StrongARM at a static clock has no integration window and can be wrong by
       ten times.
     - major
     - The comparator noise comes from a deck held at the integration phase, weighted by the
       window from a transient, and the bench fails if it differs from a hand estimate by more
       than a factor of 2. The steepness span is set from that σ and the smallest DAC step.
     - ``model`` prints the noise, its method and the hand estimate; RTL test steepness.
