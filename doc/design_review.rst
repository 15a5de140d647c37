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
       value and freezes on the grid point held most often in a final window. The threshold
       registers hold the rounded sums h1 + h2 and h1 − h2 (see case 4 below).
     - ``lane`` margin_mv at tt with taps picked by the model. The LMS and its logic case near
       a cell edge are none yet.
   * - DR-2
     - The bias loop fixes the CTLE load drop at AVDD − 0.45 V, so gain and main cursor fall
       about 14 % at ss and the ss margin drops to about 40 mV.
     - blocker
     - A 3-bit CTLE gain code restores a 130 mV data level at every corner.
     - ``lane`` at ss and ff in every CI run, with the code picked by the model from the
       corner's own pulse responses. The sequencer's gain step and its trace are none yet.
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
       found by a 6-step search.
     - None yet (the ``detector`` bench is not built).
   * - DR-5
     - The training row could not fail: the time-outs sum below the limit, a dithering LMS
       never ends, a SAR ending on ±31 flags good comparators, and no bench printed the error.
     - major
     - ``trained`` only after every step succeeds, ``error`` holds the first failing step,
       adaptation ends after a fixed update count, the SAR takes one more decision.
     - None yet (sequencer, trim and the ``model`` bench are not built).
   * - DR-6
     - The detector comparator saw 80 mV in calibration, so trim either pinned the trip point
       or saturated.
     - major
     - In calibration a switch in ``rx_detector_string`` shorts the comparator's signal
       inputs (tap to half), and its reference pair sits on one node.
     - The switch is built. The ``offset`` and ``detector`` benches that show it are none yet.
   * - DR-7
     - Droops 10 mV apart against a 10 mV limit let a stale register pass, and an unsigned
       register wraps a small negative reading.
     - major
     - Droops read in the order 0, 30, 60, 10, 40, 20, 50 mV, a signed droop register and a
       sweep counter.
     - None yet.
   * - DR-8
     - AVDD ripple moves the CTLE output common mode against the fixed taps, and a four-input
       StrongARM turns that into a threshold error of about ±15 %.
     - major
     - The offset bench measures each threshold at ±15 mV of common-mode difference, and the
       margin and the model subtract it.
     - The transistor lane carries the ripple and so includes the effect in its decisions.
       The offset bench and the model's term are none yet.
   * - DR-9
     - Faults that rerun long rows at every corner put CI past 30 minutes.
     - major
     - One flow run at two corners, layout fault reruns only later flow steps, circuit faults
       aim at short benches.
     - CI wall time in the CI log. No fault is built yet.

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
     - Open. A low-impedance drive of the centre tap during settling, smaller board
       capacitors and a longer settling step are the candidates.
     - The ``powerup`` deck (tt, schematic) shows the case: the pad common mode is 1.0 mV at
       the end of the 8 192 UI settling step and comes within 5 mV of the centre tap only after
       13.2 ms. Its row powerup_settle (at most 8 192 UI) is unmet and listed as pending.
   * - 2
     - The ripple period is 32 UI and PRBS7 repeats every 127 UI, so 381 counted bits meet
       each pattern at only three adjacent ripple phases.
     - major
     - Open. The model must sweep all 4 064 pattern and ripple-phase combinations and the
       lane's PRBS seed must be chosen so that its counted bits hold the worst one.
     - None yet (the model carries no ripple). Listed as pending.
   * - 3
     - Saturated flash codes bias sign-sign LMS, so h1 + h2 drifts low and the outer
       threshold is 40 mV off.
     - major
     - The LMS update is skipped when the flash code is at either end and the expected level
       lies beyond the outer threshold on that side.
     - None yet (adaptation is not built). Listed as pending.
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
       with each comparator on its own ladder taps after trim.
     - None yet (the ``offset`` bench is not built). Listed as pending.
