Crossed corners
===============

The locked corners move process, supply, temperature and passives together: ss runs at 0.665 V,
100 °C and +15 % R and C, and ff at 0.735 V, 0 °C and −15 %. The specification allows each of them
to move on its own inside 0.7 V ±5 %, 0 to 100 °C and ±15 %, so four crossed corners pull them
apart. Two take the low supply to the other end of temperature, and two set the passives against
the transistors. They are defined in ``sweeps/rx_crossed.toml``, which includes
``signoff/rx.toml`` and so holds its corners, benches and rows, and they are run by hand with
``signoff sim`` outside CI.

The block figures below came from the block scripts of their commits (``comparator_trim.py``,
``ctle_common_mode.py`` and ``ctle_long_run.py`` under ``benches/blocks/``). Since commit 186b4fa
these are the deck benches of the same names in ``sweeps/rx_blocks.toml``, which gave the scripts'
figures at tt on that commit.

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

Every figure below is from the schematic, except those of the ``model`` bench, which come from the
model on that corner's block characterisation (schematic). Each is drawn from mismatch seed 1 unless
its row gives its seeds, on the circuits of the present cut (no file under ``circuits/`` has changed
since commit e3140e0). Each block's shortest bench ran once at each crossed corner. The command
benches ran through ``signoff sim sweeps/rx_crossed.toml BENCH --corner
ss_cold,ff_hot_low,ff_rc_high,ss_rc_low -j 4``, and the
block benches under ``benches/blocks/`` ran with ``--corner NAME``. The runs table below gives each
run's commit.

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
   * - PRBS7 bit errors in 384 bits compared (``lane``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Sample margin, least over the counted bits (``lane``)
     - at least 50 mV
     - 113.7 mV
     - 78.1 mV
     - 110.6 mV
     - 85.0 mV
   * - Sample margin on the same bits (``lane``, model)
     -
     - 110.0 mV
     - 82.8 mV
     - 112.0 mV
     - 85.4 mV
   * - Model against transistor margin (``lane``)
     - at most 20 %
     - 3.31 %
     - 6.03 %
     - 1.20 %
     - 0.51 %
   * - CTLE output against the model on the PRBS7 bits, rms and worst (``lane``)
     -
     - 3.1, 8.8 mV
     - 3.9, 10.8 mV
     - 5.1, 21.6 mV
     - 3.0, 8.2 mV
   * - Front-end energy (``lane``)
     - at most 1.2 pJ/bit
     - 0.434 pJ/bit
     - 0.543 pJ/bit
     - 0.592 pJ/bit
     - 0.522 pJ/bit
   * - Supply ripple during the counted bits (``lane``)
     - at least 30 mVpp
     - 40.8 mVpp
     - 41.2 mVpp
     - 41.6 mVpp
     - 40.7 mVpp
   * - Least capture window of the logic (``lane``)
     -
     - 100.6 ps
     - 146.0 ps
     - 167.8 ps
     - 93.0 ps
   * - Slowest slice clock edge, 10 to 90 % (``lane``)
     -
     - 31.7 ps
     - 25.7 ps
     - 22.3 ps
     - 35.0 ps
   * - Worst trimmed offset, seeds 1 and 2 (``offset``)
     - at most 12 mV
     - 7.28 mV
     - 5.89 mV
     - 4.49 mV
     - 5.29 mV
   * - Comparators trimmed, seeds 1 and 2 (``offset``)
     - at least 58
     - 58
     - 58
     - 58
     - 58
   * - Trim reach, least of ±31 over both seeds (``offset``)
     - at least 61 mV (review)
     - 143.8 mV
     - 111.2 mV
     - 161.2 mV
     - 99.4 mV
   * - Largest trim gap, one-bit steps (``offset``)
     -
     - 1.00
     - 1.18
     - 1.11
     - 1.00
   * - Calibration half step, least and largest, bit-0 steps (``offset``)
     - 0.4 to 0.6 (review)
     - 0.10 to 0.79
     - 0.14 to 0.82
     - 0.31 to 0.76
     - 0.14 to 0.70
   * - Training, UI from reset to trained (``model``)
     - at most 1 048 576 UI
     - 868 280
     - 868 280
     - 868 280
     - 868 280
   * - Training error code (``model``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gain code and adapted h0 (``model``)
     -
     - 1, 135.0 mV
     - 7, 123.0 mV
     - 2, 136.6 mV
     - 7, 124.0 mV
   * - DFE sum and difference codes (``model``)
     -
     - 0, 0
     - 1, 0
     - 0, 0
     - 1, 0
   * - Least margin over the 4 064 pattern and ripple-phase combinations (``model``)
     -
     - 110.3 mV
     - 88.6 mV
     - 109.1 mV
     - 85.0 mV
   * - Same at 60 mVpp ripple, less the budget of unmodelled terms (``model``)
     -
     - 80.1 mV
     - 55.4 mV
     - 78.6 mV
     - 52.7 mV
   * - Estimated error rate at 60 mVpp ripple, log10, with m/σ (``model``, estimate)
     - at most −12
     - −287.7 (36.1)
     - −121.8 (23.2)
     - −308.2 (37.3)
     - −114.1 (22.4)
   * - Assumed noise, rms (``model``, from ``.noise``)
     -
     - 1.88 mV
     - 2.32 mV
     - 2.05 mV
     - 2.13 mV
   * - Threshold change at ±80 mV of common-mode difference, trim code 0 (``model`` characterisation)
     -
     - 17.5 mV
     - 22.6 mV
     - 16.5 mV
     - 15.5 mV
   * - Detector reading error, worst of seven droops (``detector``)
     - at most 10 mV
     - 2.81 mV
     - 0.99 mV
     - 1.82 mV
     - 1.93 mV
   * - Detector droops read (``detector``)
     - at least 7
     - 7
     - 7
     - 7
     - 7
   * - Detector baseline code, transistors (``detector``)
     - 8 to 56
     - 31
     - 30
     - 47
     - 31
   * - Widest servo bracket over its design (``offset``, ``model`` and ``detector``)
     -
     - 1.03
     - 1.04
     - 1.03
     - 1.03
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
   * - Trim shift at code +31 and −31, nominal devices (``comparator_trim.py --calibration``)
     - at least 61 mV (review)
     - 141.8, −143.8 mV
     - 106.2, −108.0 mV
     - 155.8, −156.7 mV
     - 96.0, −98.5 mV
   * - Bit-0 step, code 0 to +1 (``comparator_trim.py``)
     -
     - 5.76 mV
     - 3.91 mV
     - 5.96 mV
     - 3.71 mV
   * - Step from code −1 to 0, in bit-0 steps (``comparator_trim.py``)
     - at most 1
     - 1.31
     - 1.43
     - 1.15
     - 1.63
   * - Calibration half step, bit-0 steps (``comparator_trim.py``)
     - 0.4 to 0.6 (review)
     - 0.48
     - 0.48
     - 0.51
     - 0.45

Findings
~~~~~~~~

No row that these benches judge was missed at a crossed corner, and no block stopped working. The
lowest figures fall where the supply is low and the passives are low (ss_rc_low) or the devices are
fast and hot at low supply (ff_hot_low). There the gain step runs out at code 7 with h0 about 123 mV
against the 130 mV that it aims at, the DFE sum code trains to 1, and the model's least margin falls
to 85 to 89 mV, 53 to 55 mV after the budget of unmodelled terms, with the error rate still
estimated far below 1e-12. At ss_cold the worst trimmed offset is 7.3 mV against the 12 mV limit,
and the CTLE's tail keeps only 4.7 mV of VDS above 2I/gm through a run of seven equal bits (gain
code 0), against 16 mV at ss. Cold slow devices need more gate drive for the same current, which is
the likely cause, and no run separated it. On transistors the lane made no error in 384 bits at
any crossed corner. Its least margin, 78.1 mV at ff_hot_low, is the lowest transistor margin of
any corner run on these circuits, and the model's margin on the same bits agreed within 6.03 %. At
ss_rc_low the logic's least capture window narrows to 93.0 ps. The calibration half step spreads
from 0.10 to 0.82 of a comparator's own bit-0 step with mismatch, as at the locked corners, and the step where the trim
code changes sign is wider than one bit-0 step at every crossed corner (both listed in
``signoff/pending``). Every servo bracket stayed within 4.3 % of its design.

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - Runs
     - Commit
     - Wall time
   * - ``model``, ``offset`` and ``detector``, all four corners side by side
     - 706712a
     - 1 711, 2 633 and 2 692 s
   * - ``lane``, all four corners side by side, its block decks taken from the runs above
     - 6444eb8 (documents changed only)
     - 2 528 s
   * - ``comparator_trim.py --calibration`` at each corner
     - 706712a (circuits as at e3140e0)
     - 270 to 355 CPU s each
   * - ``powerup``
     - 25185d4 (``rx_term`` and the mismatch and junction rules as at the present cut)
     -
   * - ``rl`` and the CTLE block benches
     - f44e890 (``rx_term``, ``rx_ctle`` and ``rx_ctle_bias`` as at the present cut)
     -

Not run
-------

The ``logic``, ``reset`` and ``flow`` benches take no corner.
