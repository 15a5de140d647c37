Crossed corners
===============

The locked corners move process, supply, temperature and passives together: ss runs at 0.665 V,
100 °C and +15 % R and C, and ff at 0.735 V, 0 °C and −15 %. The specification allows each of them
to move on its own inside 0.7 V ±5 %, 0 to 100 °C and ±15 %, so four crossed corners pull them
apart. Two take the low supply to the other end of temperature, and two set the passives against
the transistors. They are defined in ``sweeps/rx_crossed.toml``, which includes
``signoff/rx.toml`` and so holds its corners, benches and rows, and they are run by hand with
``signoff sim`` outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - AVDD
     - Junction
     - R and C
   * - ss_cold
     - ss
     - 0.665 V
     - 0 °C
     - +15 %
   * - ff_hot_low
     - ff
     - 0.665 V
     - 100 °C
     - −15 %
   * - ff_rc_high
     - ff
     - 0.735 V
     - 0 °C
     - +15 %
   * - ss_rc_low
     - ss
     - 0.665 V
     - 100 °C
     - −15 %

Every corner keeps the locked wire load (``cwire`` 0.15 fF) and mismatch (``sigvt_fin`` 30 mV).

Results
-------

Every figure below is from the schematic, drawn from mismatch seed 1 unless a row gives its seeds,
on the circuits of commit 06eed59, which the clean-clone CI run signed. Each block's shortest bench
ran once at each crossed corner. Those with a command bench ran through ``signoff sim
sweeps/rx_crossed.toml BENCH --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low``, and the block
benches under ``benches/blocks/`` ran with ``--corner NAME``. The runs table below gives each run's
commit; no file under ``circuits/`` differs between those commits and 06eed59.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - Differential return loss, worst to 8 GHz (``rl``)
     - at least 10 dB
     - 12.23 dB
     - 13.33 dB
     - 12.04 dB
     - 13.46 dB
   * - Top of the return-loss sweep (``rl``)
     - at least 8 GHz
     - 8 GHz
     - 8 GHz
     - 8 GHz
     - 8 GHz
   * - Pad common mode within 5 mV after power-up (``powerup``)
     - at most 131 072 UI
     - 94 071 UI
     - 70 729 UI
     - 82 745 UI
     - 83 815 UI
   * - Detector reading error, worst of seven droops (``detector``)
     - at most 10 mV
     - 2.81 mV
     - 1.49 mV
     - 1.82 mV
     - 1.93 mV
   * - Detector droops read (``detector``)
     - at least 7
     - 7
     - 7
     - 7
     - 7
   * - Detector baseline code, transistors
     - 8 to 56
     - 31
     - 30
     - 47
     - 31
   * - CTLE output common mode less t3, worst of seeds 1 to 20 (``ctle_common_mode.py``)
     - within ±20 mV at 3 sigma
     - −6.9 mV
     - −15.9 mV
     - −9.2 mV
     - −10.4 mV
   * - Same, mean and sigma of the 20 seeds
     -
     - +0.2, 3.3 mV
     - −7.7, 3.5 mV
     - −2.0, 3.2 mV
     - −2.7, 3.5 mV
   * - CTLE tail VDS above 2I/gm through a seven-bit run, worst gain code (``ctle_long_run.py``)
     - above 0
     - 4.7 mV
     - 56.1 mV
     - 68.9 mV
     - 15.8 mV
   * - CTLE output common-mode shift at the end of the run (``ctle_long_run.py``)
     -
     - 5.5 mV
     - 3.2 mV
     - 4.1 mV
     - 4.2 mV
   * - Trim reach at code +31 and −31, nominal devices (``comparator_trim.py --calibration``)
     - at least 61 mV
     - 142.9, −144.8 mV
     - 107.3, −109.0 mV
     - 157.5, −158.7 mV
     - 96.7, −99.2 mV
   * - Bit-0 step, code 0 to +1 (``comparator_trim.py``)
     - 
     - 5.86 mV
     - 4.00 mV
     - 5.86 mV
     - 3.71 mV
   * - Step from code −1 to 0, in bit-0 steps (``comparator_trim.py``)
     - at most 1
     - 1.30
     - 1.37
     - 1.18
     - 1.63
   * - Calibration half step, bit-0 steps (``comparator_trim.py``)
     - 0.4 to 0.6 (review)
     - 0.48
     - 0.49
     - 0.50
     - 0.45

Findings
~~~~~~~~

No row that these benches judge was missed at a crossed corner, and no block stopped working. Two
figures sit closer to their edge than at the locked corners. At ss_cold the CTLE's tail keeps only
4.7 mV of VDS above 2I/gm through a run of seven equal bits (gain code 0), against 16 mV at ss.
Cold slow devices need more gate drive for the same current, which is the likely cause, and no run
separated it. The common mode then moves 5.5 mV, well inside the range that the comparators are
characterised for. At ff_hot_low the worst of the 20 mismatch seeds sits 15.9 mV
below t3 (mean −7.7 mV, sigma 3.5 mV), inside the 20 mV at 3 sigma. Where the trim code changes
sign the step is wider than one bit-0 step at every crossed corner that was run, as at the locked
corners (listed in ``signoff/pending``).

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Runs
     - Commit
   * - ``powerup``
     - 25185d4 (``rx_term`` and the mismatch and junction rules as at 06eed59)
   * - ``detector``
     - 222ec94 (its decks as at 06eed59; the later commits change only the slice decks'
       common-mode segments, which the detector comparator does not run)
   * - ``rl`` and the block benches
     - f44e890 (documents only after 06eed59)

Not run
-------

The ``lane``, ``model`` and ``offset`` benches were not run at the crossed corners on these
circuits, so the rows for PRBS7 errors and bits, the sample margin, the model's agreement, the
training, the supply ripple, the energy and the trimmed offset have no figure here, and stay open
in ``signoff/pending``. The comparator's trim bench stands in for the comparator on nominal
devices. An earlier set of runs on commit 729f92a, before junction capacitance, found no row missed
and showed the gain code running out at low supply with low passives (h0 of 126.8 mV at code 7 at
ss_rc_low and 121.7 mV at ff_hot_low, against the 130 mV that the gain step aims at), because the
bias loop then held the CTLE load drop at AVDD − 0.45 V. The ``logic``, ``reset`` and ``flow``
benches take no corner.
