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

Every figure below is from the schematic with mismatch, drawn from seed 1 (the offset bench draws
seeds 1 and 2). A model figure comes from the model trained on the block parameters that the same
run characterised on the schematic. Each bench ran once at each corner with

.. code-block:: sh

   signoff sim sweeps/rx_crossed.toml BENCH --corner CORNER --out /tmp/crossed/BENCH_CORNER

at commit 729f92a. The runs table below says which runs found uncommitted changes of other work in
``benches/`` or ``model/`` of the working tree. No file in ``circuits/`` differed from the commit
during any run.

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
     - 13.15 dB
     - 14.13 dB
     - 13.05 dB
     - 14.17 dB
   * - Top of the return-loss sweep (``rl``)
     - at least 8 GHz
     - 8 GHz
     - 8 GHz
     - 8 GHz
     - 8 GHz
   * - Pad common mode within 5 mV after power-up (``powerup``)
     - at most 131 072 UI
     - 94 065 UI
     - 70 725 UI
     - 82 740 UI
     - 83 810 UI
   * - Training, UI from reset to trained, model (``model``)
     - at most 1 048 576 UI
     - 867 568 UI
     - 867 568 UI
     - 867 568 UI
     - 867 568 UI
   * - Training error code, model (``model``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gain code, and the h0 that it gives, model
     -
     - 1, 131.6 mV
     - 7, 121.7 mV
     - 1, 119.3 mV
     - 7, 126.8 mV
   * - h0 at gain code 0 and at code 7, model
     -
     - 116.0, 187.5 mV
     - 70.5, 123.3 mV
     - 107.8, 182.3 mV
     - 73.3, 126.8 mV
   * - Sample margin on the model's 384 bits, model
     -
     - 118.9 mV
     - 85.4 mV
     - 105.6 mV
     - 86.3 mV
   * - Estimated error rate at 60 mVpp ripple, log10, model (stretch)
     - at most −12
     - not printed
     - −145.2
     - −291.9
     - −167.0
   * - Worst trimmed comparator offset, seeds 1 and 2 (``offset``)
     - at most 12 mV
     - 8.50 mV
     - 6.74 mV
     - not run
     - 6.36 mV
   * - Comparators trimmed and measured (``offset``)
     - at least 58
     - 58
     - 58
     - not run
     - 58
   * - Threshold change at ±15 mV of common-mode difference (``offset``)
     -
     - 1.62 mV
     - 2.12 mV
     - not run
     - 1.25 mV
   * - Trim reach at code ±31, least of both signs and seeds (``offset``)
     -
     - 146.1 mV
     - 109.6 mV
     - not run
     - 100.5 mV

The sample-margin row of the specification (50 mV) belongs to the ``lane`` bench, which was not run
at these corners, so the model's margin is printed without a limit. The worst trimmed comparator
sits on a −150 mV threshold at ss_cold (comparator 21 of seed 2) and ss_rc_low (comparator 0 of
seed 2), and on the −100 mV threshold of comparator 1, seed 2, at ff_hot_low.

Runs
~~~~

Every run was at commit 729f92a. Other work was changing the benches and the model in the same
working tree at the time, so the runs fall into three groups by what they found there. Those
changes were committed later as 868f469, which may differ in detail from what a run loaded.

.. list-table::
   :header-rows: 1

   * - Runs
     - Working tree at the start of the run
   * - ``rl`` and ``powerup`` at every corner, ``model`` and ``offset`` at ss_cold
     - ``circuits/`` and ``benches/`` as committed. The model binary was built from the
       working tree, and it was rebuilt from other work's uncommitted model sources while the
       ``offset`` run at ss_cold was going, so that run's trims of seed 2 may come from the rebuilt binary
   * - ``model`` at ss_rc_low
     - uncommitted changes to ``benches/blocks.py`` and ``benches/lane.py`` that add the
       characterisation of supply ripple, noise and jitter for the model. The model binary was also
       rebuilt from uncommitted sources before the run's training
   * - ``offset`` at ss_rc_low and ff_hot_low, ``model`` at ff_rc_high and ff_hot_low, ``detector``
     - as the row above, and ``benches/lane.py`` also refits the trained gain code's pulse to a
       full-swing PRBS7 run with the clocks running. ``benches/detector.py`` was not yet committed

Findings
~~~~~~~~

No row that these benches judge was missed at a crossed corner. Two points stand out.

The gain code runs out at low supply with low passives. At ss_rc_low the highest gain code gives h0
of 126.8 mV, 3.2 mV short of the 130 mV target, and the training ends on code 7. That run's bench
revision had no refit, so the figure is from the half-swing pulse. At ff_hot_low training also ends
on code 7, where the pulse refitted to the full-swing run gives 121.7 mV, 8.3 mV short (127.5 mV on
the half-swing pulse). The bias loop holds the CTLE load drop at AVDD − 0.45 V, only 215 mV at 0.665
V, and 15 % less load resistance then lowers the gain, which the top code no longer restores. That
cause is read from the design and was not separated by a run of its own. The gain step fails only
when no code comes within 30 mV of 130 mV, so the training still passes with 23 to 27 mV in hand,
but the data level falls below the 130 mV that the margin budget assumes. The model's margin is
still 85 to 86 mV at both corners. At ff_rc_high the opposite end is not reached, since code 0 still
gives 107.8 mV and code 1 is chosen.

The first ``model`` run at ff_hot_low stopped after its characterisation. Training on the
half-swing pulses ended without error on gain code 7, and the refit of that code's pulse to the
full-swing PRBS7 run then missed the coarse run by 1.127 mV peak over the 0.5 ns before the splice,
against a 1 mV limit. The same fit of that run's tables, repeated by hand with the later bench
revision, differs from the coarse run by 1.127 mV at the peak, 0.62 mV rms and −0.38 mV on average
over the 501 points, so the miss is the scatter of the fitted cursors and not a pulse that differs.
The later revision holds the rms difference to the same 1 mV, and the ``model`` run at ff_hot_low
was repeated with it.

Not run
-------

The ``lane`` bench was not run at any crossed corner, so the rows for PRBS7 errors and bits, the
sample margin on transistors, the model's agreement, the supply ripple and the energy have no
figure here. The ``offset`` bench was not run at ff_rc_high. The ``detector`` bench came into
``signoff/rx.toml`` while these runs went on, and its run at ss_cold was stopped unfinished for
CPU time, so it has no figure at any crossed corner. These runs stay open in ``signoff/pending``. The ``logic``, ``reset`` and
``flow`` benches take no corner. No run doubled the wire load.
