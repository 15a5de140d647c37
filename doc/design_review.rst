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
       2 728 CPU s a corner in the CI run of commit 54fb868, above the plan's 2 min).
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
     - The offset bench measures each threshold at ±15 mV of common-mode difference, and the
       margin and the model subtract it.
     - ``offset`` cm_threshold_error_mv at every corner. The model takes each comparator's trip at
       ±15 mV of common-mode difference, and ``lane`` and ``model`` subtract it at each bit's
       common mode under the ripple.
   * - DR-9
     - Faults that rerun long rows at every corner put CI past 30 minutes.
     - major
     - One flow run at two corners, layout fault reruns only later flow steps, circuit faults
       aim at short benches.
     - CI wall time in the README. Four faults aim at the ``model``, ``powerup``, ``reset`` and
       ``offset`` rows; the layout fault is none yet. The offset fault reruns the longest of them,
       about 30 CPU minutes a corner.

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
       thresholds held at zero.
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
     - After training, the trained code's pulse is fitted to a clocked full-swing PRBS7 run at the
       lane's phase, and the model trains again on it.
     - ``lane`` y_error_rms_mv and y_error_worst_mv at every corner; ``make lane-late``, the tt
       lane 50 ps late, recorded in the datasheet (62.2 mV transistor against 61.6 mV model
       margin, 0 errors in 384 bits). The compression after long runs is not modelled, and the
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
       874 440 UI.
     - ``model`` train_ui; the RTL test's time-out cases at their exact UI.
   * - DR-14
     - The power-up row would have needed about 100 000 UI of the whole lane deck.
     - minor
     - A small ``powerup`` deck of the termination, drive, board coupling and trace DC path.
     - ``powerup`` CPU time in the CI log.
