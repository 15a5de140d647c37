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
     - Every deck that the ``lane``, ``model``, ``offset``, ``calibration`` and ``detector``
       benches run is a plain ngspice file under ``benches/decks/``. A bench places it in its own
       run folder beside ``kit.sp`` (the run's kit header and netlist) and data files that hold
       only parameters, PWL points and one instance line of a bench part a comparator. The trim,
       clock-to-output, CTLE offset, CTLE common-mode and long-run block benches are deck benches
       of ``sweeps/rx_blocks.toml`` with short post scripts, and the comparator-levels and
       signal-load benches are command benches there. ``make blocks`` runs them all at one corner.
     - Each converted deck ran beside the string deck of commit 4a05982 on the same inputs. The
       tables agreed within 0.1 µV (lane segment, a latch output) and the servo columns within
       10 pV with equal trips. The operating-point and noise decks agreed exactly, and the
       detector searches read the same codes. The integration deck moved its integrating nodes by
       up to 28 µV and its gain in the seventh digit, because ngspice now writes the supply in its
       ``.nodeset``. At tt the ``lane``, ``model``, ``offset``, ``calibration`` and ``detector``
       benches then gave every figure of the clean-clone CI run of commit 1bd520d, except the
       model's margin after the budget at 80.74 against 80.73 mV (``signoff sim`` of the working
       tree before commit 186b4fa, schematic), and so did every bench at ss and ff in the
       clean-clone CI run of commit 166ac84, with the same fault figures. Every block bench gave
       the figures of its old script at tt. ``place_deck`` and every post script have unit tests.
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
       transistor against 65.92 mV model margin, 0 errors in 384 bits). The compression after long
       runs is not modelled, and the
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
       production deck: 0.421 mV worst at tt on the resized CTLE (commit a19c67b, seed 1), and
       0.255,
       0.353 and 0.255 mV at tt, ss and ff with the CTLE before its resize.
   * - R-17
     - The CTLE bias loop's own mismatch is about 18 mV sigma of output common mode.
     - major
     - The replica is gone: the loop senses the main outputs through two 10 kΩ resistors into an
       OTA of stacked 2 × 128-fin rvt inputs and degenerated lvt loads.
     - The ``ctle_common_mode`` block bench (20 seeds, schematic): worst −9.0, −9.7 and
       −10.3 mV from t3 at tt, ss and ff, sigma 3.4 to 3.5 mV, so about 12 mV at 3 sigma against
       20; the lane at seed 1.
   * - R-18
     - At ss a long run of 0.4 V differential takes the CTLE tail out of saturation.
     - major
     - Tails of 2 160 rvt fins in weak inversion at 0.83 µA a fin, under a 720-fin input pair and
       139 Ω loads.
     - The ``ctle_long_run`` block bench (seven ones then seven zeros through the bench channel,
       gain codes 0 and 7): least tail VDS 113.5, 100.4 and 143.8 mV against 2I/gm of 72.1, 84.5
       and 68.9 mV at tt, ss and ff, and the output common mode 3.6, 6.9 and 2.3 mV off at the end
       of the run (``make blocks`` on commit 186b4fa). The same bench on the old CTLE at ss read −53.8 mV of headroom and 20.5 mV.
   * - R-19
     - The calibration half step switches through its own strap and shrinks at 2× wire load.
     - major
     - The half step is a smaller copy of the bit-0 pair (0.36 fF behind two one-fin switches, its
       straps half a unit's), with a twin on intn that follows ``cal_en``. The unit cell is 0.8 fF
       and the reset devices 12 fins, for the reach with junction capacitance.
     - Trim bench (nominal devices): half step 0.47, 0.51 and 0.44 bit-0 steps at tt, ss and ff,
       0.50 and 0.53 at ff and ss with doubled wire load; reach at code +31 73.0 mV at ff with
       doubled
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
       table and an old or garbled table fail); ``model`` and ``lane`` print
       ``cm80_threshold_error_mv``.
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

Fourth review
-------------

The cut with junction capacitance and the CI budget work was read and run once it had landed. The
review covered every leaf netlist and block bench, trim and clock decks of one comparator and of
one slice at tt, a static CTLE operating point at ss, the logic bench with cases of the reviewer's
own on the model, Yosys on the RTL, and the tt lane on the project's channel and on a held-out
channel, each lane in a scratch clone. It found R-21 to R-34. One reviewer then read the plan as
changed by them and added DR-20 to DR-24. R-29 withdraws the reuse of the flow's early steps by
the layout fault (DR-9), so the fault's copy of the tree runs the whole flow and the plan budgets a
second flow. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-21
     - The off plates of the trim DAC and the feet of its unselected side have no DC path. At code
       0 (tt, nominal devices) ``plate_p0`` climbs from 0.31 to 0.43 V over 29 cycles while the
       feet rest between −0.15 and −0.09 V. After 3 cycles codes +1, +0, −0 and −1 trip at 5.605,
       0.723, −0.645 and −5.605 mV, a sign step of 1.30 bit-0 steps, which shrinks to 1.09 steps
       after 12 cycles and to about 1.00 after 30. Every trim figure is read 3 to 25 cycles after
       the operating point, and each 64-sample SAR step in silicon sees the same drift. The
       pending row for the sign step gives a different cause.
     - major
     - Each node of the trim DAC is to get a DC path in every code (an off plate held at a fixed
       level), and each trim figure is to be read once the trip has settled. Not built yet; open in
       the pending list as ``trim_dac_dc_path``. The sign step itself is listed as
       ``trim_sign_step``, whose text does
       not name the missing DC path.
     - None yet. The plan asks for a trim block run that prints the code-0 trip after 3, 12 and
       30 cycles, equal within 0.1 mV, and the step at the sign change.
   * - R-22
     - The trim block bench lumped six clock pins at 2.6 fF, which gave a 16.1 ps edge against
       23.7 ps with seven real pins and 26.4 ps in the lane. It fed the signal through 278 Ω with
       no capacitance on the node and ran three cycles, and the trim table of the datasheet came
       from it. The CTLE long-run and common-mode benches hung 56 fF a side on a node of about
       226 fF (117 fF of its own and 28 comparator pins at 3.5 to 4.3 fF).
     - major
     - The load figures (clock-pin charge, comparator input and CTLE output node) are design
       constants in ``benches/parts/bench_loads.sp``, measured by the ``loads`` deck
       (``benches/loads.sp`` with ``benches/loads_post.py``). CI reruns that deck at tt, and its
       row load_constants fails if any figure has moved by more than 5 %. ``benches/blocks.py``
       takes CTLE_OUTPUT_F (116.8 fF) and COMPARATOR_INPUT_F (3.937 fF) from the same file, and
       the trim, CTLE long-run and CTLE common-mode block benches use the constants. The trip decks
       of the command benches keep their old CTLE output resistance and clock pin until their
       characterisation is rerun (``trip_deck_loads`` in the pending list).
     - The ``loads`` bench and its unit tests (``tests/test_loads.py``). Each block bench prints
       the clock edge or the load beside the node that it measures.
   * - R-23
     - The CTLE long-run bench judges the tail against 2I/gm of a probe (84.5 mV at ss), while
       BSIM-CMG gives a vdssat of 95 mV for the same device. At ss with 0.4 V differential on the
       pads the low-side tail sits at 79 mV, in triode, and the two tails carry 1.146 and
       1.536 mA. The bench runs one seed and codes 0 and 7, so R-18 is not closed.
     - major
     - Tail headroom is to be judged against vdssat plus 3kT/q at ss over seeds and gain codes.
       Not built yet; open in the pending list as ``ctle_tail_headroom``.
     - None yet. The plan asks for a CTLE long-run block run at ss over five seeds and all eight
       codes that prints VDS − vdssat.
   * - R-24
     - Some sizing reasons are false or stale. ``rload_p`` claims a pole near 6.5 GHz under
       56 + 70 fF, but the node is about 226 fF and the pole about 5.1 GHz. The comment at the
       clock buffer's output quotes 36 and 45 fins for devices of 52 and 42, and ``CLOCK_PIN_F``
       is fitted to the old buffer.
     - minor
     - Each reason is to be recomputed from the block runs whenever a size or a load changes. Not
       built yet; open in the pending list as ``size_reasons``.
     - None yet. The plan asks for the block table of the datasheet to be checked against the
       comments.
   * - R-25
     - Every instance is a single finger, the 720-fin CTLE pair, the 2 160-fin tails and the
       900-fin termination PMOS among them. No such device can be drawn, and the shared-diffusion
       branch of the junction rule is never used. By the rule the pair's drain is 45.5 fF as it
       stands and 19.6 fF as 36 fingers of 20 fins, and the CTLE's 2.5 mW pays for the excess.
     - major
     - Each device is to be given fins a finger and a finger count that it could be drawn with,
       stated beside the rule, and resized with them. Not built yet; open in the pending list as
       ``drawable_devices``.
       The CTLE's power is listed as ``ctle_power``.
     - None yet. The plan asks for a unit test on fins a finger and for the pair's drain
       capacitance in a block run.
   * - R-26
     - The CTLE offset steepness check counts c0 − 2 over one slot and then c0 + 2 over the next.
       A partner that goes idle during the check (140 008 to 140 136 UI) passes it. The SAR then
       keeps code 24 where the true code is 4 (about 46 mV), the dither span reads 42 instead of
       22, and training ends trained with 49.5 mV of margin against 95.5 mV nominal.
     - major
     - The two codes are to be interleaved word by word (in blocks since DR-20) and judged on
       their absolute levels as well as their difference. Not built yet; open in the pending list as
       ``steepness_check``.
     - None yet. The plan asks for a ``logic`` case of a partner that goes idle at each point of
       a window across the check.
   * - R-27
     - The gain rule keeps a code that leaves 62 mV (50 mV and 12 mV of trimmed offset), omits
       the plan's pre-cursor and ripple terms, and works on estimates that scatter by 1 to 2 mV.
       Four channels with h1 + h2 near 75 mV and h0 of 86 to 92 mV at code 7 train with error 0
       and margins of 43.7 to 48.6 mV (model, no ripple).
     - major
     - The threshold is to come from the whole margin budget and be applied again after the
       final adaptation with an error code of its own, with hysteresis for the scatter. Not
       built yet; open in the pending list as ``gain_rule``.
     - None yet. The plan asks for those four channels as ``logic`` cases.
   * - R-28
     - The adaptation step cannot fail, because ``balanced`` is computed and then ignored. With
       the partner idle from the end of the gain step, training ends trained with error 0 on h0
       of 104, h1 of 78.75 and h2 of −24.5 mV (true 130, 30 and 12 mV), and the margin is
       32.2 mV once data returns.
     - major
     - Adaptation is to fail unless balanced. A last step measures the margin on live data (the
       samples whose flash code lies within one cell of the selected threshold, over a fixed
       window) with an error code of its own, so that ``trained`` means one LSB of margin at the
       flash's resolution. Not built yet; open in the pending list as ``adaptation_margin_check``.
     - None yet. The plan asks for ``logic`` cases with the partner idle during adaptation and on
       the channels of R-27.
   * - R-29
     - ``benches/ngspice_jobs.py`` kept ngspice runs under ``build/deck-cache``, shared by the
       benches of a tree and kept from run to run until ``make clean``. A block deck's own OSDI
       was keyed by the text of its line and ngspice by path, size and time, and failed runs were
       kept. Benches must share no results and nothing may write a cache. Without the store the
       four benches cost 11 530, 10 560 and 12 367 CPU s at tt, ss and ff. In a working tree,
       ``signoff sim`` of ``model`` at ff after a ``lane`` run took all 33 of its decks from the
       earlier run and printed ``cpu_seconds = 4``.
     - blocker
     - The run store is removed from ``benches/ngspice_jobs.py``. Every run is made by the bench
       that asks for it, in its own run folder, and the cost is to be cut by the structure of
       R-31 and DR-22.
     - ``tests/test_ngspice_jobs.py``: every run of an identical deck is the bench's own, costs
       its own CPU and writes only in its folder, and a failed run fails each time it runs.
       Two runs of the tt ``calibration`` bench in the same tree took 49 and 44 CPU s with equal
       figures and changed no file outside their run folders (design notes).
   * - R-30
     - The README and the datasheet still print log10 rates (−308.3, −228.0, −216.4 and −319.2).
       The datasheet's budget (42.9 mV, 3.86 mV of latch noise and m/σ of 23.4, from an older
       run) differs from the README's (29.3 mV, 2.03 mV and 37.3), and the budget constants of
       4.5, 9.0 and 2.1 mV come from runs that no target reproduces.
     - minor
     - Documents are to say only "below 1e-12 at m/σ = N", and each budget term is to come from
       a recorded run. Not built yet; open in the pending list as ``rate_documents``.
     - None yet. The plan asks for the ``model`` printout at every corner and for document tables
       taken from the run that they name.
   * - R-31
     - CI took 5 805 s in a clean-clone run and 6 539 and 5 928 s at the last two landings, and
       would take about 7 175 s once R-29 is fixed, with the flow and the layout fault still to
       be added. A 2-core machine would need about six hours. The faults took 15 747 CPU s,
       because the model-row and offset faults rerun the two most expensive benches at every
       corner.
     - blocker
     - The plan builds the budget from counted decks at measured CPU, about 25 000 CPU s and
       60 minutes on 8 cores with the flow and its fault. Circuit faults other than the model-row
       fault aim at block rows of one slice or less, each comparator keeps its code-0 trips with
       the systematic tables taken from one comparator and one slice, and the decks are plain.
       Built. The common-mode table comes from slice 0 alone, the lane's segments run at
       ngspice's default charge tolerance, the pulses come from one ``.ac`` run (R-33), the chars
       deck runs 2 ns, and the detector's copy windows are B-sources. The weak-calibration-switch
       fault now aims at
       ``calibration_shift``, a block row of one slice that is the project's own. Its
       ``calibration`` bench runs slice 0's code-0 mission and calibration trips in about 40 CPU s
       a corner. The row's limit is 4.7 mV, the 12 mV trimmed-offset limit less a 7.3 mV trim
       step. The good design reads 2.920, 3.374 and 2.738 mV and the planted fault 11.459, 14.143
       and 6.589 mV at tt, ss and ff (schematic). Every bench met its line in the CI run of
       commit 1bd520d, but the tt ``model``, ``lane`` and ``offset`` benches went 30 to 120 CPU s
       over in the run of b40b321 on the same decks, and the tt ``model`` bench 41 CPU s over in
       the run of 166ac84 on the plain decks, so ``cpu_budget`` stays in the pending list.
     - Each bench's ``cpu_seconds``, and the CPU table of the README: the clean-clone CI run of
       commit 166ac84 took 2 077 s (spec check 1 667 s, faults 315 s) and 14 921 CPU s in its
       command benches, that of 1bd520d 2 254 s and 15 843 CPU s, and that of b40b321 2 341 s and
       16 908 CPU s.
   * - R-32
     - The logic is not ready for the flow. ``read_verilog -sv`` stops at line 97 of
       ``rx_training_pkg.sv``, so the flow needs the slang front end. Every flop maps to a
       set/reset flop (DFFASRHQNx1, with 1 904 tie cells), the reset net fans out from one
       inverter to 1 389 loads, and ``clk_word`` leaves an inverter after the divider flop with no
       named pin for the generated clock. Synthesis gives about 16 000 cells and 2 050 µm² (RVT,
       ss).
     - major
     - Asynchronous reset is to be kept only where a flop must clear without a clock, ``clk_word``
       is to get a named clock pin, and the flow is to be set up for the slang front end. Not
       built yet; open in the pending list as ``logic_for_flow`` and with the rows of the flow
       bench (``rx:spec:setup_slack_slow`` and the other ``rx:spec`` flow rows).
     - None yet. The plan asks for the ``flow`` bench, which is not built.
   * - R-33
     - On a channel that the project does not have (its own trace followed by a 42 Ω, 300 ps
       package trace, 0.3 nH and 250 fF), training now succeeds (R-20), and the transistor lane
       makes 0 errors in 384 bits, also read apart from the project, with 51.8 mV of margin. The
       fit, however, chased the trained code. Training picked code 7, then 6 once 7 was fitted,
       then 2 once 6 was fitted, and the lane ran code 2 on its unfitted half-swing pulse. The
       model therefore gave 73.3 mV, 41.5 % above the transistors, with 14.4 mV rms of per-bit
       error (3.4 mV on the project's channel). The gain step compared h0 of fitted and unfitted
       pulses (98.0 mV at code 5 against 84.5 and 88.3 mV at the fitted codes 6 and 7). On the
       project's channel at ff the ``model`` bench trains to gain code 6 and the ``lane`` to 7
       (fitted at 6, then at 7), so the model rows and the transistor rows stand on different
       codes.
     - major
     - Every gain code is modelled alike, as its linear pulse from one ``.ac`` run followed by
       its own compression fitted to a full-swing run of the CTLE path. A transient pulse of the
       whole front end at the trained code checks the linear pulses within 2 % of the main
       cursor, and the PRBS9 run only checks the model at the trained code (``prbs9_residual_mv``).
     - ``make lane-dfe`` on the stub channel at tt: gain code 5, DFE codes 0 and 1, no error in 384
       bits, 84.15 mV on transistors against 93.67 mV in the model (11.32 %), PRBS9 residual
       4.94 mV rms (schematic, working tree before commit b40b321, 2 472 CPU s). ``model_margin_error_pct``
       at every corner in CI, and unit tests of the transform, the compression fit and its
       reader.
   * - R-34
     - A trial of the stock flow on the present ``rx_logic`` (slang front end, ``CORNERS = slow
       fast``, NUM_CORES 4) routed with zero DRC violations in 19 minutes and 3 385 CPU s
       (detailed routing 2 571 s, 6.9 GB peak). From clock-tree synthesis on it lost
       ``clk_word``. The clock-inverter repair cloned the one inverter that drives both the word
       clock and the counter's data into 1 393 copies, the clock's definition followed a data
       copy, and 1 391 of 1 889 registers were never timed. Without a multicycle path the word
       crossing read −1 560 ps at floorplan.
     - major
     - ``clk_word`` is to come from a gate that drives clock pins only, with the crossing as a
       multicycle path, and the flow is to be budgeted at its measured cost. Not built yet; open
       in the pending list as ``logic_for_flow`` with the rows of the flow bench and ``fault_layout``.
     - None yet. The plan asks for the ``flow`` bench's count of untimed registers, which must be
       zero, and its slack figures.
   * - DR-20
     - Alternating the steepness check's two codes every word cannot be counted. Each step
       discards 56 UI after a code change, which is longer than a word, so nothing is counted,
       and crediting words to codes splits each word about 20 to 12.
     - blocker
     - The codes are to alternate in blocks long enough for the latency (three words, two of
       them discarded), or each decision is tagged with its code. The check takes about
       1 536 UI, and the sum of the time-outs stays under 2\ :sup:`20`. Not built yet; open in the
       pending list as ``steepness_check``.
     - None yet. The plan asks for a ``logic`` case with a noiseless idle model that must read
       100 % and 0 %.
   * - DR-21
     - Fixed levels of 80 % and 20 % at c0 ± 2 fail good parts at ss, where two codes are about
       one noise sigma (84.1 % for a centred c0 and 77.3 % half a step off). About a third of
       parts fail.
     - major
     - The two fractions are to lie on opposite sides of one half and 40 points apart. Not built
       yet; open in the pending list as ``steepness_check``.
     - None yet. The plan asks for a ``logic`` case at ss with c0 half a step off and the seed's
       residual offsets.
   * - DR-22
     - A characterisation of 450 CPU s is less than the sum of its own decks at present costs
       (about 1 130 s after the plan's savings). An ``offset`` bench of 650 s cannot hold the
       characterisation and trained trips of both seeds once nothing is shared (about 2 000 s,
       and 2 625 s in the one run with nothing shared).
     - blocker
     - Each comparator keeps only its code-0 trips, the trim transfer and the common-mode table
       come from one comparator and one slice, and the budget is built from counted decks with
       its mechanism. Built. The common-mode table comes from slice 0 alone. A trial with
       slice 0's trim scales standing for every slice raised the tt trimmed offset to 7.082 mV,
       so every comparator keeps its own trim transfer (the design notes' section Benches without
       shared runs). The tt ``model`` bench took 791 CPU s against 800 in the CI run of commit
       1bd520d and 920 in that of b40b321, and ``offset`` 1 136 and 1 230 against 1 200
       (``cpu_budget`` in the pending list).
     - Each bench's ``cpu_seconds``.
   * - DR-23
     - The CI total of 14 000 CPU s did not close. It left 1.8 % of headroom, priced a fault at a
       third of its deck, put the detector at 350 s against 905 s measured and left out the
       warm-up bits, and would come to about 28 000 CPU s with the present decks. The fault phase
       alone needs about 38 minutes on 8 cores once the flow's layout fault is in it.
     - major
     - The plan sets about 25 000 CPU s and 60 minutes from counted decks, with the flow at its
       measured cost (R-34), and makes no claim for a 2-core machine. Built for the benches
       without the flow: 15 843 CPU s and 38 minutes in the clean-clone CI run of commit 1bd520d
       (16 908 CPU s and 39 minutes in that of b40b321).
       The lines still over budget are listed as ``cpu_budget`` in the pending list, and the
       specification's 30-minute aim as ``ci_time`` until a run meets it.
     - The CPU table of the README with the wall time of both phases and the CPU sum of one
       clean-clone run.
   * - DR-24
     - The new failure codes and the time-out of step 8 do not fit the 4-bit ``error`` field,
       which has only 1, 7 and 8 free. A margin check that takes one symbol a word would see one
       of the 32 ripple phases.
     - major
     - ``error`` is to be five bits wide, and the margin check counts every symbol position. Not
       built yet; open in the pending list as ``error_field_width``.
     - None yet. The plan asks for ``logic`` cases for each new code and for the check's count per
       symbol position in ``model``.
