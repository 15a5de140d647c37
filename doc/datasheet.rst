Ilmora receiver datasheet
=========================

Ilmora receives 8 GBd NRZ from a board trace and delivers 32-bit words at 250 MHz. The analog
front end is transistor-level IP on the ASAP7 0.7 V models, with ideal resistors and
capacitors that move ±15 % with the process, 0.15 fF of estimated wiring on every local net,
and no layout. The logic is synthesisable SystemVerilog.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - AVDD
     - Junction
     - R and C
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 100 °C
     - +15 %
   * - ff
     - ff
     - 0.735 V
     - 0 °C
     - −15 %

Signal path
-----------

The pads are terminated by 2 × 50 Ω to a centre tap at 5/7 of AVDD (0.50 V at tt), set by a
2 kΩ and 5 kΩ divider and decoupled by 10 pF. During the sequencer's settle step a switched
70 Ω and 175 Ω divider (50 Ω Thévenin, about 2 mW) drives the centre tap through a coupling
switch, so the uncharged 10 nF board capacitors bring the pad common mode within 5 mV of the centre
tap inside the step. When ``fast_charge`` falls the coupling switch opens first and the two legs
follow about 10 ns later.

``rx_ctle`` is one CML stage with a 720-fin slvt input pair, split 2160-fin rvt tails, 139 Ω
loads and two degeneration sections between the sources. The pair runs at 2.5 µA a fin and the
tails at 0.83 µA a fin in weak inversion, so the tails stay saturated while a run of seven equal
bits pulls one source about 0.15 V down. The first section (880 Ω ∥ 109 fF, with about 0.2 pF of
pair and tail junctions on each source) cancels the loss slope near Nyquist, and the second
(668 Ω ∥ 1.39 pF) flattens the skin-effect tail that the 2-tap DFE can't reach. The 3-bit gain
code adds copies of the network at weights 1, 2 and 4 through switches, and code 7 has the most
gain. A 6-bit sign-magnitude offset DAC sinks a current from one output and sources the same
current into the other, about 2.4 mV a code at tt, and a positive code lowers outp − outn. Its
sink legs are rvt like the tails and mirror their gate voltage. ``cal_input`` closes a 65 Ω
switch across the outputs. ``rx_ctle_bias`` holds the output common mode at the ladder midpoint. Two
10 kΩ resistors sense the CTLE outputs themselves, so the tails' mismatch does not reach the
common mode, and a five-transistor OTA with stacked 128-fin inputs and source-degenerated loads,
fed by the 20 µA bias current, drives the tail gates against 1 pF.

``rx_ladder`` is six 1.5 kΩ segments between VREFL (0.375 V) and VREFH (0.525 V), with 8 pF on
every tap. Comparator k of each slice takes REFP = t\ :sub:`k` and REFN = t\ :sub:`6−k`, so its
differential threshold is (k − 3) × 50 mV.

``rx_comparator`` is a four-input StrongARM. Each of its four input devices has its own clocked
tail, a stack of two 6-fin devices, and 3 kΩ joins the sources of each pair, so both pairs stay
linear past ±175 mV. The outputs are buffered and both low in reset. A 6-bit sign-magnitude trim
hangs binary unit cells of 0.8 fF on the integrating nodes, and a positive code raises the trip
voltage. The integrating-node reset has 12 fins, so that at code 31 it recharges the node to within
12 mV of the supply at ss with doubled wire load. The signal gates sit behind 4-fin transmission
gates, and ``cal_en`` hands them from the CTLE output to the comparator's own taps (CALP, CALN), so
each comparator is trimmed at its own threshold. A code moves the trip at ±150 mV up to 30 % further
than at zero threshold, so a trim found at zero threshold did not hold at the outer thresholds. In
calibration a smaller copy of the bit-0 cell pair (0.36 fF, one-fin switches, half the plate strap)
is switched as code +1 switches bit 0, which raises the trip by about half a bit-0 step, so the SAR,
which ends on the code just above the trip, leaves the mission trip within about half a step of its
threshold. ``rx_sr_latch`` holds each decision for the whole 500 ps cycle. Each slice has one
``rx_clock_buffer``, and a fifth buffer on phase 270 gives the logic its ``clk_2g``, which puts both
capture edges near the middle of the latch outputs' valid windows.

Every transistor carries a threshold offset drawn from a fixed seed with sigma
``sigvt_fin``/√nfin, and each block instance has its own draws, so a block simulated on its own
has the same devices as in the whole lane.

.. list-table::
   :header-rows: 1

   * - Trim and offset DACs, schematic
     - tt
     - ss
     - ff
   * - Comparator trim, code ±31 (comparator 3, nominal)
     - 127.9 / −129.3 mV
     - 137.4 / −140.5 mV
     - 106.3 / −107.3 mV
   * - Comparator trim, code ±1
     - 4.9 / −6.5 mV
     - 5.6 / −8.5 mV
     - 4.1 / −5.0 mV
   * - Calibration half step, in steps from code 0 to +1
     - 0.48
     - 0.49
     - 0.45
   * - CTLE offset DAC reach, nominal
     - 74.2 mV
     - 63.9 mV
     - 83.7 mV
   * - CTLE offset DAC reach, mismatch seed 2
     - 68.4 mV
     - 60.4 mV
     - 76.6 mV
   * - Clock to latch output at 2 mV, slower of rise and fall
     - 89.4 ps
     - 127.4 ps
     - 67.9 ps

The trim and DAC figures come from block benches of ``sweeps/rx_blocks.toml``, each at the corner
named, and ``make blocks`` runs every one of them at ``BLOCKS_CORNER`` (tt unless set). The trim
figures are from the ``comparator_trim`` bench (``benches/blocks/comparator_trim.sp``) on the 0.8 fF
cells with junction capacitance, with the comparator's calibration inputs on the signal, and each
shift is taken from the trip at code 0. Code 0 shares the positive sign select and lies off the
middle of codes −1 and +1 (1.4 mV at ss), so the step to −1 is the larger. The clock-to-output
figures are from the ``comparator_delay`` bench, which takes the buffered clock at half supply to
the comparator and latch outputs at ±2 mV and code 0. Every figure of this table and the next comes
from ``make blocks`` at each corner on commit 186b4fa (schematic). The CTLE DAC figures are from the ``ctle_offset`` bench with nominal
devices and the ``ctle_offset_seed2`` bench. The reach and gap of this cut, from the ``offset``
bench, are under Results.

The CTLE's output common mode and tail headroom come from two block benches of
``sweeps/rx_blocks.toml``. The ``ctle_common_mode`` bench (``benches/blocks/ctle_common_mode.sp``)
takes the operating point of the termination, CTLE, bias loop and ladder at mismatch seeds 1 to 20
with the pads idle and gain code 0. The ``ctle_long_run`` bench (``benches/blocks/ctle_long_run.sp``)
drives the pads from the bench transmitter through the bench channel with six alternating pairs,
seven ones, seven zeros and four pairs at mismatch seed 1, and takes the least source voltage of
either tail against 2 I/gm of a tail copy at the same gate voltage.
The common-mode shift is the mean over the last bit of each run against the idle operating point.
Both gain codes 0 and 7 are run. Code 0 leaves the least tail headroom at every corner, and the shift is the larger of the two codes.

.. list-table::
   :header-rows: 1

   * - CTLE common mode and headroom, schematic
     - tt
     - ss
     - ff
   * - Output common mode less t3, worst of 20 seeds
     - −9.0 mV
     - −9.7 mV
     - −10.3 mV
   * - Output common mode less t3, sigma of 20 seeds
     - 3.4 mV
     - 3.4 mV
     - 3.5 mV
   * - Least tail VDS through seven equal bits, against 2 I/gm
     - 113.5 / 72.1 mV
     - 100.4 / 84.5 mV
     - 143.8 / 68.9 mV
   * - Common-mode shift at the end of a seven-bit run
     - +3.6 mV
     - +6.9 mV
     - +2.3 mV

Supply-noise detector
---------------------

``rx_divider`` halves AVDD with 2 × 2 kΩ and matched 0.5 pF capacitors, so the ratio holds at
the ripple frequency. ``rx_detector_string`` is 64 × 100 Ω between VDETL (0.270 V) and VDETH
(0.398 V), about 2 mV a step, with a six-level transmission-gate tree onto a 2 pF tap. In
calibration the tree's root opens and a switch joins the tap to the half supply. The spare
comparator on the slice 0 clock compares the half supply with the tap.

The detector comparator is trimmed with the others, on its shorted inputs. The baseline is then
taken once on a quiet supply, and in noise scan every sweep of the 64 codes gives a droop referred
to the supply, 2 × (baseline − mean half supply), in the signed register DROOP. Because the
baseline is read by the same comparator, string and divider, their offsets cancel in the droop.
Each code is held for 256 samples (128 ns). In the ``detector`` bench, which holds a code for
60 ns, the tap lay within 0.15, 1.42 and 0.005 mV of its code's level at every clock edge at tt, ss
and ff (CI run of commit 54fb868, schematic). That distance counts any step of the string away from
a straight line between codes 0 and 63 as well as unfinished settling, and the two were not
separated at ss.

The ``detector`` bench reads the baseline and seven static droops, in the order 0, 30, 60, 10,
40, 20 and 50 mV, with mismatch seed 1 and the trim that the logic found on the model. On
transistors a reading is the trip code at eight supply values, AVDD = VDD − droop + 15 mV ·
sin(2πk/8), which are the phases of a 30 mVpp ripple at 250 MHz that a 2 GHz clock sees. Each trip
code comes from a 6-step search over the code that holds every code for 60 ns with the comparator
clock low, then clocks the comparator once through the slice 0 clock buffer. The mean half supply
is VDETL + step × (mean code + ½), with the string's tap 0 and step from its own characterisation.
The same droops go through the real logic's noise scan on the model, with the ripple sampled at
the comparator's own instants and 1 mV rms of comparator noise, and the model's reading is the
DROOP register. The bench fails unless the sweep counter advances once per reading.

A search is keyed by what makes its deck: the supply value as written into the deck (nine
significant digits), the trim, the seed and the solver's charge tolerance. The 64 searches need
31 decks, because phases 0 and 4 of a droop give one supply value, as do phases 1 and 3 and phases
5 and 7, the baseline's eight phases equal phase 0 of the 0 mV droop, and droop d at phase 6 equals
droop d + 30 mV at phase 2. Each distinct deck runs once, and its code goes to every reading that
needs it. The bench's ``cpu_seconds`` is the sum of the CPU of its ngspice runs and of the model run, each
taken from the process as it exits. A run that stops on the solver returns no figure, so its share
is what the bench's children used beyond the others.

The table below is from the clean-clone CI run of commit 54fb868, in which every search ran as a
deck of its own.

.. list-table::
   :header-rows: 1

   * - Detector bench, mismatch seed 1
     - tt
     - ss
     - ff
   * - Baseline code, transistors / model
     - 40 / 40.8
     - 30 / 31.2
     - 48 / 48.9
   * - Detector trim code, model
     - 3
     - 3
     - 4
   * - Droops read (limit 7)
     - 7
     - 7
     - 7
   * - Worst reading error, transistors (limit 10 mV)
     - 1.86 mV
     - 1.82 mV
     - 1.93 mV
   * - Worst reading error, model
     - 0.25 mV
     - 0.25 mV
     - 0.75 mV
   * - CPU
     - 1646 s
     - 1514 s
     - 2728 s

With each distinct deck run once, the bench took 723 and 627 CPU s in two runs at tt, 645 CPU s at
ss and 860 CPU s at ff, with no search run again (``signoff sim signoff/rx.toml detector`` at
each corner, schematic). The detector comparator's trip deck took 112, 88, 85 and 87 CPU s of
that, against 75 and 59 CPU s in other runs of the same deck at tt and ff on the same shared
machine. The table's figures are unchanged at every corner.

.. list-table:: Droop readings at tt, schematic and model
   :header-rows: 1

   * - Droop
     - Transistors
     - Model
     - Trip codes at the eight supply values
   * - 0 mV
     - 0.99 mV
     - 0.00 mV
     - 40 42 44 42 40 37 36 37
   * - 30 mV
     - 29.32 mV
     - 30.25 mV
     - 33 35 36 35 33 30 29 30
   * - 60 mV
     - 58.14 mV
     - 60.25 mV
     - 25 28 29 28 25 23 22 23
   * - 10 mV
     - 10.43 mV
     - 10.00 mV
     - 37 40 41 40 37 35 34 35
   * - 40 mV
     - 38.76 mV
     - 40.25 mV
     - 30 33 34 33 30 28 26 28
   * - 20 mV
     - 19.88 mV
     - 20.00 mV
     - 35 38 39 38 35 32 31 32
   * - 50 mV
     - 49.19 mV
     - 50.25 mV
     - 28 30 31 30 28 25 24 25

Logic
-----

.. list-table::
   :header-rows: 1

   * - Port of rx_logic
     - Direction
     - Width
     - Function
   * - clk_2g, rst_n
     - in
     - 1
     - logic clock, active-low reset, asserted asynchronously and released through a two-stage
       synchroniser in each clock domain
   * - therm0 … therm3
     - in
     - 7
     - SR-latch outputs of each slice, bit k from comparator k
   * - det_out
     - in
     - 1
     - detector comparator, captured with slice 0
   * - trim_code
     - out
     - 29 × 6
     - comparator trims, comparator c = 7s + k at bits 6c + 5 … 6c, detector at c = 28
   * - ctle_gain, ctle_offset
     - out
     - 3, 6
     - CTLE gain code and offset DAC code
   * - cal_en, cal_input, det_code
     - out
     - 1, 1, 6
     - signal gates onto the comparators' own taps and detector input short, CTLE output short,
       detector tap
   * - fast_charge, idle_request
     - out
     - 1, 1
     - centre-tap drive, electrical idle asked of the far transmitter
   * - data, data_valid, clk_word
     - out
     - 32, 1, 1
     - decisions, data[0] earliest, and the word clock (clk_2g / 8)
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in/out
     - 6, 16, 1, 16
     - register port on clk_word
   * - mode
     - in
     - 2
     - 0 mission, 1 PRBS check, 2 noise scan
   * - trained, error
     - out
     - 1, 4
     - sequencer status

Slices 0 and 1 are captured on the rising edge of ``clk_2g``, slices 2 and 3 on its falling
edge, and all four again on the next rising edge. Eight cycles make one word. The DFE is loop
unrolled: the two previous decisions a and b pick the comparator at T(a, b), with
T(+1, +1) = SUM, T(−1, −1) = −SUM, T(+1, −1) = DIFF and T(−1, +1) = −DIFF on the 50 mV grid.
SUM and DIFF are h1 + h2 and h1 − h2, each rounded on its own, so no threshold is more than
25 mV from its exact value.

Reset acts at once on every flop. On release the ``clk_2g`` domain leaves reset on the second
rising edge of ``clk_2g``, so ``clk_word`` first rises on the sixth, and the ``clk_word`` domain
leaves reset on the second rising edge of ``clk_word``. A register write must therefore wait for
the third ``clk_word`` edge after release, and ``data_valid`` first rises on the 46th rising edge
of ``clk_2g``.

Training
~~~~~~~~

After reset the sequencer trains the lane without help from the host. A step that fails or times
out sets ``error`` if no earlier step has, and the sequence goes on so that the lane still carries
data, but ``trained`` then stays low. ``trained`` rises at step 8 only if ``error`` is 0. One word is
32 UI, and every length is in UI at 8 GBd.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Outputs high
     - Length
     - Time-out
   * - 1 settle
     - timer
     - fast_charge, idle_request
     - 131 072
     - 132 152
   * - 2 idle wait
     - timer
     - idle_request
     - 4 096
     - 5 176
   * - 3 comparator trim
     - 29 SARs, 7 decisions of 64 samples
     - idle_request, cal_en, cal_input
     - 2 240
     - 3 320
   * - 4 CTLE offset trim
     - a SAR of 7 decisions of 256 pooled samples for c0, the steepness check at c0 ± 2, and a
       SAR of 7 decisions for the dither span
     - idle_request
     - 5 120
     - 6 200
   * - 5 detector baseline
     - 64 codes of 256 samples
     -
     - 69 632
     - 70 712
   * - 6 gain
     - 8 codes of 1 280 LMS words
     -
     - 327 680
     - 328 760
   * - 7 DFE adaptation
     - 10 240 LMS words
     -
     - 327 680
     - 328 760

Each time-out is the step's length, plus the 56 UI from the comparator latch to the counting
``clk_word`` edge, plus 1 024 UI for the handshakes between blocks. The time-outs sum to
875 080 UI, below 2\ :sup:`20` UI. After every change of a trim, CTLE offset or detector code the
first two words are discarded.

Each SAR searches the signed code −31 … +31 in six decisions and sets the code just above the
trip. A decision goes up when more than half its samples are ones. A seventh decision is taken at
the final code, and the SAR fails only when it still asks for more trim at +31 or −31.

The baseline is the count of samples above each detector tap summed over the 64 codes, in 1/64
code, and must lie between codes 8 and 56. After it ``det_code`` rests at the nearest whole code.

The gain step and the DFE adaptation run sign-sign LMS in 0.25 mV units, one symbol a word,
against the flash level L = (n − 3.5) × 50 mV of a symbol with n ones. The expected level is
E = h\ :sub:`dc` + h0·d0 + h1·d1 + h2·d2 with the DFE's decisions, where h\ :sub:`dc` is the residual
output offset. Each of h0, h1 and h2 moves by its step times sign(L − δ − E) times its own decision,
and h\ :sub:`dc` by its step times the sign alone, where δ is the dither described below. Steps are
1 mV for the first 256 words of a gain run or 2 048 words of the adaptation, and 0.25 mV after.
Each run ends on the mean of h0, h1 and h2 over its last 1 024 or 8 192 words. The estimates are
130, 0 and 0 mV after reset, and every run starts from the values that the one before it left.
After the adaptation DFE_SUM = round(h1 + h2) and DFE_DIFF = round(h1 − h2) on the 50 mV grid,
limited to ±3.

The gain step runs at every code and keeps the code whose h0 lies nearest 130 mV, the higher code
on a tie, if it lies within 30 mV. Otherwise it keeps the code with the largest usable level
U = h0 − max(\|S − round(S)\|, \|D − round(D)\|), where S = h1 + h2, D = h1 − h2 and the rounding
is that of DFE_SUM and DFE_DIFF, provided U is at least 62 mV. When no code qualifies, the step
fails with error 6 as soon as the last code has run. The 62 mV is the specification's 50 mV margin
plus the 12 mV budget for the trimmed comparator offset, which the logic cannot see but whose
limit is a row of its own. The pre-cursor, h3 onwards and ripple lines of the margin budget (27 to
36 mV) are left out, because they depend on the channel and the board, and the margin rows hold
them. A code inside the 30 mV window has U of at least 75 mV while \|S\| and \|D\| stay below 175 mV,
so it also passes the rule. A run
counts only when each sign of d0 makes up at least a quarter of the updates in its last window,
because on an idle line the decisions take one sign and h0 and h\ :sub:`dc` then move together to
any value (about 91 mV at every code in the logic bench).

Sign-sign LMS against a 3-bit flash rests on the cell centres unless the comparison is dithered,
and the residual ISI of a well equalised channel is too small to do it. The CTLE offset DAC
therefore adds a subtractive dither during steps 6 and 7. Step 4 first finds c0 with the four
k = 3 comparators, then searches the code c50 that puts the output on the threshold of the four
k = 4 comparators, or of the k = 2 comparators when c0 is negative, so that the side with more
codes is used. The span N = \|c50 − c0\| is the number of codes in one 50 mV flash cell, and the
step fails if either search ends at ±31 or N is below 8. During a run ``ctle_offset`` takes the
codes c0 + j·s for j = 0 … N − 1, with s = sign(c50 − c0), in bit-reversed order of a counter so
that any run of values covers the cell evenly. Each code is held for 16 words, and the first 4
words after a change are not used. The LMS subtracts δ = j × 50 mV / N, so its flash error is
uniform over one cell and independent of the level. Between runs and after step 7 the code is c0.

The dither moves the output by up to 50 mV one way, so a level is measured without bias up to
200 mV on one polarity and up to 150 mV on the other. A symbol is skipped when E, moved by 25 mV in
the direction of the dither, lies beyond ±175 mV. At a gain code where h0 + h1 − \|h2\| passes
200 mV the level h0 + h1 is bounded rather than measured, and h0 there reads low.

Between the two searches step 4 checks that the line is idle. It takes 256 pooled samples of the
four k = 3 comparators at c0 − 2 and at c0 + 2 (clamped to ±31), and fails with error 2 unless the
fraction of ones falls by at least 40 points (103 samples) from the first code to the second. On
an idle line the fraction follows the comparator noise across the trip. In the model at tt (the
``model`` bench at tt on commit 7ab33f8) the noise is 2.80 mV rms and the smallest step of the
offset DAC is 1.8 mV. The trip lies between c0 − 1 and c0, so at least one step separates it
from c0 − 2 and three from c0 + 2, and the fraction falls by at least
Φ(1.8 / 2.8) + Φ(5.4 / 2.8) − 1, which is 71 points. With the ss figures of the results table
(3.03 mV of noise, 23 codes a flash cell, so smallest steps near 1.5 mV) it falls by at least 63
points. With data on the line almost no sample lies within four codes of the trip, the fraction
stays near one half at both codes, and the step fails.

.. list-table::
   :header-rows: 1

   * - Error
     - Meaning
   * - 0
     - no failure
   * - 2
     - in step 4 the pooled fraction of ones fell by less than 40 points from c0 − 2 to c0 + 2,
       so the line was not idle during calibration
   * - 3
     - a comparator trim ended at ±31 still asking for more
   * - 4
     - the CTLE offset trim or the dither span search ended at ±31 still asking for more, or the
       span came out below 8 codes
   * - 5
     - the detector baseline lies outside codes 8 to 56
   * - 6
     - no gain code was usable
   * - 8 + step
     - that step timed out

Modes
~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - What runs besides the DFE data path
   * - 0 mission
     - nothing
   * - 1 PRBS check
     - checker counters, restarted on entry and when counting begins after training
   * - 2 noise scan
     - detector sweep, DROOP and SWEEPS, restarted on entry, once trained

A mode change restarts only the entered mode's own counters and never touches a trained code. In
noise scan the detector sweep repeats, and at the end of each sweep DROOP is set to
2 × (baseline − mean) referred to the supply. DROOP is signed, so a supply above the baseline reads
negative, and SWEEPS counts completed sweeps, one every 69 632 UI.

The PRBS7 checker (x\ :sup:`7` + x\ :sup:`6` + 1) is self-synchronising on the decided bits, so
one wrong bit counts as three errors. It counts only on a trained lane, from the eighth word after
``trained`` rises, because words decided under the last dither values are still in the pipeline
until then, and its counters restart at that word. A host that writes the codes itself sets bit 1
of CHK_CTRL, and the checker then counts in PRBS check without training.

Registers
~~~~~~~~~

Registers are 16 bits wide, written on ``clk_word`` while ``reg_we`` is high, and read
combinationally. Unlisted addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Content
   * - 0x01
     - DFE_SUM
     - read, write
     - signed 3-bit step of 50 mV; a write overrides the trained value until reset
   * - 0x02
     - DFE_DIFF
     - read, write
     - as DFE_SUM
   * - 0x03
     - CTLE_GAIN
     - read, write
     - gain code; a write overrides the trained value until reset
   * - 0x04
     - DET_CODE
     - read
     - current detector tap
   * - 0x05
     - CHK_CTRL
     - read, write
     - bit 0 clears the checker counters, bit 1 lets the checker count before training ends and
       holds until reset
   * - 0x06
     - CTLE_OFFSET
     - read
     - sign-magnitude, the live code, which carries the dither during steps 6 and 7
   * - 0x07
     - DET_BASELINE
     - read
     - unsigned, 1/64 code
   * - 0x08, 0x09
     - CHK_BITS
     - read
     - bits checked, low and high halves
   * - 0x0A, 0x0B
     - CHK_ERRS
     - read
     - bit errors, low and high halves
   * - 0x0C
     - STATUS
     - read
     - [11:8] step, [4] trained, [3:0] error
   * - 0x0D … 0x0F
     - H0, H1, H2
     - read
     - signed estimates, 0.25 mV
   * - 0x10
     - DROOP
     - read
     - signed, 0.25 mV of supply
   * - 0x11
     - SWEEPS
     - read
     - completed noise-scan sweeps
   * - 0x12
     - DITHER_SPAN
     - read
     - span N of step 4 in CTLE offset DAC codes, signed, negative when c50 lies on the wrong side
       of c0
   * - 0x20 + c
     - TRIM_c
     - read
     - trim of comparator c = 0 … 28, sign-magnitude

Board requirements
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Board coupling
     - 10 nF on each side, so the fast charge settles the pads inside the settle step
   * - Far transmitter
     - holds 0 V differential at its common mode while ``idle_request`` is high, because no on-die
       short removes its data during calibration. Training ends with error 2 when it does not.
   * - VREFH, VREFL
     - 0.525 V and 0.375 V from 20 Ω with 100 nF at the pin
   * - VDETH, VDETL
     - 0.398 V and 0.270 V from 20 Ω with 100 nF at the pin
   * - Bias
     - 20 µA into ``ibias``
   * - Clocks
     - four 2 GHz phases 125 ps apart, 0 to AVDD, through 50 Ω with 20 ps edges

Link model
----------

The model is a bit-by-bit link simulator around the Verilated ``rx_logic``. Every parameter comes
from ngspice runs that the same bench makes at the same corner and mismatch seed. The channel and
CTLE enter as one linear pulse response per gain code followed by that code's compression at full
swing, so every code is modelled alike. The pulses come from one ``.ac`` run of transmitter,
channel, termination, CTLE, bias loop and ladder, with the 28 comparators' signal pins lumped on
the CTLE outputs at the measured pin load, transformed to the response to one UI of the transmit
pattern. A transient of the whole front end at the trained code, clocks off and with pulses of
±0.1 of a symbol, checks them, and no cursor may differ by more than 2 % of the main cursor
(``pulse_check_mv``). Each code's compression y = y_lin − k·y_lin³ is fitted to a full-swing run of
the same blocks on a seeded random sequence at the instants near the pulse peak, and the model
stops where a level lies more than 10 % past the largest that was fitted. The ``lane`` bench runs
the trained code on a clocked, full-swing sequence of 104 PRBS9 bits (x^9 + x^5 + 1 from all ones)
at the lane's phase beside its segments, and prints the model's residual there as
``prbs9_residual_mv``. No stretch of more than 13 bits of PRBS9 is also a stretch of PRBS7, so the
lane's agreement on its PRBS7 bits is a prediction.

Each comparator's trips (mission, and calibration at codes 0 and ±16) are found by a servo that
moves its input by halving steps against its latched decisions, and a trip lies between the nearest
inputs decided 0 and 1. The comparators of a slice are tripped together in one deck with their own
clock buffer, so each sees the clock edge that its real neighbours give it (10 to 90 % in 25.7 ps
on slice 0, which also clocks the detector comparator, and about 23 ps on the other slices at tt).
The thresholds at ±15 and ±80 mV of common-mode difference come from one more deck on slice 0,
which starts with its own mission trip, in the ``lane`` and ``model`` characterisation only, and
each level's row stands for that level in every slice. The trim
steps of comparator 3 come from a deck of their own, and the ``offset`` bench's trained decks take
each trained trip alone. The solver holds a short step from 15 ps before to 200 ps after each
rising source edge and from 240 to 340 ps after it, and takes up to 20 ps between.

The figures below are from the tt ``lane`` bench of the clean-clone CI run of commit b40b321
(schematic against model).

.. list-table::
   :header-rows: 1

   * - Lane bench at tt, gain code 3
     - Value
   * - Pulse check, worst cursor of the linear pulse against the transient one
     - 1.02 mV
   * - Model residual on the PRBS9 check run, 88 bits, rms and worst
     - 3.80 mV, 9.46 mV (15.55 mV rms without the compression)
   * - CTLE output against the model on the 384 counted PRBS7 bits, rms and worst
     - 4.24 mV, 14.01 mV
   * - Sample margin, transistors and model on the same bits
     - 107.01 mV, 111.26 mV
   * - Model against transistor margin
     - 3.97 %
   * - Bit errors in 384 bits compared
     - 0
   * - CPU, whole bench and the three lane segments
     - 2 499 s, 1 285 s (2.23 s a simulated bit)

The supply ripple enters through a transient of the bench supply with its 250 MHz logic load
feeding copies of the termination, CTLE, bias loop, ladder and clock buffers. At each bit's
sampling instant the model scales the CTLE output by its gain against AVDD, moves the sampling
instant by the clock buffers' delay against AVDD, and adds each comparator's threshold change at
the common-mode difference between the CTLE output and the ladder's midpoint tap. The bias loop
holds the common mode at DC but not at 250 MHz, where it moves about 0.4 mV per mV of AVDD (0.41 in
the ``model`` bench's supply run at tt, schematic, and 0.38 in the transistor lane of the earlier
cut's CI run).

PRBS7 repeats every 127 UI and the ripple every 32 UI, so the model sweeps all 4 064 combinations
of pattern and ripple phase with the trained codes. The lane then starts its PRBS7 from the state
that puts the least-margin combination on the counted bit nearest the middle of its stream.

Error-rate estimate
~~~~~~~~~~~~~~~~~~~

The estimate is the mean over the 4 064 combinations of Q(m/σ) at 60 mVpp of ripple. For each
combination m is its margin less the margin budget below, and σ is the root sum of squares of the
noise and of the jitter times the slope of the bit's level. The ``model`` bench prints the least
m/σ (``m_over_sigma``) beside log10 of the rate (``log10_ber_ripple60``). Q(7.03) is 1e-12, and no
Gaussian tail is known far past it, so a rate beyond 1e-12 is quoted as below 1e-12 at the
printed m/σ. Devices are silent in transient and no rate this low can be shown by counting bits,
so every term below is an assumption or an estimate.

The figures of this section come from ``signoff sim signoff/rx.toml model --corner tt`` on the
schematic with mismatch seed 1.

.. list-table:: Assumed terms at tt
   :header-rows: 1

   * - Term
     - Value
     - Source
   * - Comparator noise
     - 2.70 mV rms
     - ``.noise`` at the integration phase through the integration window, schematic
   * - CTLE noise
     - 0.66 mV rms
     - ``.noise`` of the differential output through the same window, schematic
   * - Jitter
     - 1.00 ps rms
     - 1 ps assumed for the host's 2 GHz clocks, since the bench sources are ideal, and 0.01 ps
       of kT/C on the clock buffer load
   * - Supply ripple
     - 60 mVpp
     - the bench supply transient with its logic load raised, scaled to 60 mVpp

The comparator is linearised with its clock high, so the tails conduct, its integrating nodes held
0.1 V under AVDD, halfway to where the latch devices conduct, and its latch nodes held at AVDD,
which cuts the regenerative loop. ``.noise`` gives the differential current into the held nodes.
Its spectrum is weighted by sinc² of the integration window and referred to the input by the
low-frequency transconductance. The window (11.6 ps at tt) runs from the clock's half-supply
crossing to a 0.2 V fall of the integrating nodes in a transient of the comparator on its own clock
buffer. A hand estimate adds 4kT/gm of the four input devices and 4kTR of the two degeneration
resistors at the same operating point over the window's noise bandwidth of 1/(2T). The bench
fails when ``.noise`` and the hand estimate differ by more than a factor of 2, and at tt the
ratio is 1.09 (hand estimate 2.48 mV).

The terms that the model does not carry are taken off every margin as a budget. A random term
takes 7.03 times its rms, which at 1e-12 is never less than adding it to σ in quadrature.

.. list-table:: Margin budget at tt
   :header-rows: 1

   * - Term
     - Budget
     - Source
   * - Latch regeneration noise
     - 27.1 mV (3.86 mV rms)
     - hand estimate, kT/C of 0.76 fF on each latch node over the integration gain of 0.855,
       the gain read from a second comparator with 4 mV of input in the window's transient
   * - Reference noise
     - 0.2 mV (0.03 mV rms)
     - hand estimate, kT/C of the two 8 pF ladder tap decouplings that a comparator takes
   * - Residual ISI past the pulse span
     - 4.5 mV
     - worst PRBS7 sum of the cursors from 64 UI to 30 ns in one 30 ns pulse run at tt, gain
       code 3 (3.3 mV), and the PRBS7 mean level that the board coupling removes (1.2 mV)
   * - Comparator offset drift over 0 to 100 °C after one trim
     - 9.0 mV
     - largest trip change of ten comparators with their trims held, tt models at 0 and 100 °C
   * - CTLE offset drift over 0 to 100 °C after one trim
     - 2.1 mV
     - output offset change at gain code 3 and offset code 3, tt models at 0 and 100 °C
   * - Total
     - 42.9 mV
     -

The budget's residual ISI and drift figures are typed into the model from those runs at tt and
are applied at every corner. The CTLE's offset DAC is trimmed at gain code 0 and runs at the
trained code. The model takes the DAC's steps at gain code 0, and at tt the shift of code 3 is
the same within 0.04 mV at gain codes 0 and 3, so it carries no budget.

In the clean-clone CI run of commit 3239562 (``model`` bench, schematic blocks, model) the least
margin at 60 mVpp is 108.2 mV at tt and 65.3 mV after the budget, which gives m/σ = 23.4, so the
estimated error rate is below 1e-12 at m/σ = 23.4. The same run gives m/σ = 20.4 at ss and 17.6
at ff. The model bench table below and the wire-load tables hold earlier runs, which had no
margin budget, and their m/σ is read back from the rate that those runs printed.
``doc/ber_bathtub_tt.png`` (generated by ``benches/ber_plot.py`` from the ``model`` bench at tt of
the clean-clone CI run of commit 1b55e08, schematic blocks, model) shows m/σ against the sampling
instant, 37.3 at the sampling instant there.

.. list-table::
   :header-rows: 1

   * - Model bench, mismatch seed 1
     - tt
     - ss
     - ff
   * - Least margin of the 4 064 combinations, bench ripple
     - 106.2 mV
     - 107.9 mV
     - 91.6 mV
   * - The same without the supply terms
     - 108.7 mV
     - 112.0 mV
     - 93.7 mV
   * - Least-margin combination, PRBS7 bit and ripple UI
     - 66, 29
     - 116, 29
     - 18, 27
   * - Lane's PRBS7 starting state, stream bit of the combination
     - 0x71, 253
     - 0x65, 253
     - 0x05, 251
   * - Least margin at 60 mVpp ripple
     - 104.9 mV
     - 106.3 mV
     - 90.6 mV
   * - Assumed noise, rms (comparator and CTLE)
     - 2.80 mV
     - 3.03 mV
     - 2.75 mV
   * - Assumed jitter, rms
     - 1.0 ps
     - 1.0 ps
     - 1.0 ps
   * - Estimated error rate at 60 mVpp, no margin budget
     - below 1e-12 at m/σ = 36
     - below 1e-12 at m/σ = 35
     - below 1e-12 at m/σ = 31

The model's agreement is also kept at a sampling phase 50 ps late (``make lane-late``, the tt lane
with the phase at 48 ps), where the pulse's slope and pre-cursor are large. In that run on commit
868f469 the transistors made no errors in 384 bits, with a margin of 62.2 mV against the model's
61.6 mV on the same bits (1.03 %). The CTLE output differed from the model by 7.8 mV rms and
29.7 mV at worst, on the first bit after a run of six or more, where the CTLE's compression after
long runs is not modelled. The training kept both DFE codes at zero there, so the ±50 mV
comparators took no bit. With the PRBS9 fit (commit a8cefca, gain code 7, fit residual
5.11 mV rms) the late run again made no errors in 384 bits, with a margin of 63.40 mV against the
model's 65.92 mV (3.97 %), and the CTLE output differed from the model by 7.81 mV rms and
18.71 mV at worst. Both DFE codes stayed at zero.

Wire loads
----------

Nothing analog is drawn on ASAP7, so every bench is run again with ``cwire`` doubled to 0.30 fF at
each locked corner (``make wire2x-sims``, corners ``tt_wire2x``, ``ss_wire2x`` and ``ff_wire2x`` of
``sweeps/rx_wire2x.toml``). The 1x columns come from the clean-clone CI run of commit ad83493 and
the 2x columns from ``make wire2x-sims`` on commit b7b39aa, whose circuits and decks equal those of
ad83493. Every row holds at 2x at every corner, and the lane again made no error in 384 bits. The
trim reach at 2x is 75.3 mV at ff, above the design review's 4.5-sigma reach of about 61 mV. The
trim gap and the calibration half step spread further at 2x (both listed in ``signoff/pending``),
and at ff one servo trip kept a bracket 7.3 times its design (the
mission trip of comparator 4 on seed 1), so that trip may be off by up to 0.71 mV.

.. list-table:: Figures at 1x and 2x wire load
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt 2x
     - ss 2x
     - ff 2x
   * - Training, UI from reset to trained (model)
     - 868 280
     - 868 280
     - 868 280
     - 868 280
     - 868 280
     - 868 280
   * - Training error code (model)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gain code (model)
     - 3
     - 2
     - 6
     - 3
     - 2
     - 6
   * - CTLE offset code (model)
     - 2
     - 1
     - 2
     - 2
     - 1
     - 2
   * - Detector baseline code (model)
     - 39
     - 32
     - 49
     - 40
     - 32
     - 49
   * - Dither span, CTLE offset codes for one 50 mV flash cell (model)
     - 21
     - 24
     - 18
     - 20
     - 23
     - 18
   * - DFE sum and difference codes (model)
     - 0, 0
     - 0, 0
     - 1, 0
     - 0, 0
     - 0, 0
     - 1, 0
   * - Least margin over the 4 064 pattern and ripple-phase combinations (model)
     - 106.5 mV
     - 104.8 mV
     - 93.5 mV
     - 103.9 mV
     - 102.3 mV
     - 93.8 mV
   * - Least margin at 60 mVpp ripple, less the budget of unmodelled terms (model)
     - 76.0 mV
     - 72.0 mV
     - 64.1 mV
     - 73.2 mV
     - 69.2 mV
     - 64.4 mV
   * - Estimated error rate at 60 mVpp ripple, log10, and m/σ (model, estimate)
     - −308.3 at 37.3
     - −228.0 at 32.0
     - −216.4 at 31.2
     - −319.2 at 38.0
     - −237.0 at 32.6
     - −240.8 at 32.9
   * - Assumed noise, rms (model, from .noise)
     - 2.03 mV
     - 2.19 mV
     - 1.99 mV
     - 1.93 mV
     - 2.08 mV
     - 1.89 mV
   * - Bit errors in 384 bits compared (lane, schematic)
     - 0 in 384
     - 0 in 384
     - 0 in 384
     - 0 in 384
     - 0 in 384
     - 0 in 384
   * - Sample margin, least over the counted bits (lane, schematic)
     - 108.1 mV
     - 105.8 mV
     - 84.9 mV
     - 109.5 mV
     - 104.5 mV
     - 85.3 mV
   * - Sample margin on the same bits (lane, model)
     - 105.8 mV
     - 105.8 mV
     - 92.0 mV
     - 108.1 mV
     - 104.7 mV
     - 91.8 mV
   * - Model against transistor margin (lane)
     - 2.1 %
     - 0.0 %
     - 8.3 %
     - 1.3 %
     - 0.3 %
     - 7.6 %
   * - CTLE output against the model, rms (lane)
     - 3.4 mV
     - 3.4 mV
     - 4.9 mV
     - 3.8 mV
     - 3.3 mV
     - 4.9 mV
   * - CTLE output against the model, worst (lane)
     - 11.1 mV
     - 10.2 mV
     - 16.7 mV
     - 12.5 mV
     - 10.4 mV
     - 16.6 mV
   * - Front-end energy (lane, schematic)
     - 0.553 pJ/bit
     - 0.441 pJ/bit
     - 0.711 pJ/bit
     - 0.579 pJ/bit
     - 0.465 pJ/bit
     - 0.737 pJ/bit
   * - Supply ripple during the counted bits (lane, schematic)
     - 41.1 mVpp
     - 40.7 mVpp
     - 41.6 mVpp
     - 41.1 mVpp
     - 40.8 mVpp
     - 41.6 mVpp
   * - Least capture window of the logic (lane, schematic)
     - 135.9 ps
     - 100.0 ps
     - 164.9 ps
     - 124.7 ps
     - 80.2 ps
     - 149.0 ps
   * - Slowest slice clock edge, 10 to 90 % (lane, schematic)
     - 26.4 ps
     - 37.7 ps
     - 20.9 ps
     - 26.9 ps
     - 38.5 ps
     - 21.3 ps
   * - Worst trimmed offset, seeds 1 and 2 (offset, schematic)
     - 5.3 mV
     - 6.5 mV
     - 4.5 mV
     - 2.7 mV
     - 4.3 mV
     - 2.9 mV
   * - Trim reach, least of ±31 over both seeds (offset, schematic)
     - 131.1 mV
     - 142.8 mV
     - 108.7 mV
     - 92.0 mV
     - 99.6 mV
     - 75.3 mV
   * - Largest trim gap, one-bit steps (offset, schematic)
     - 1.14
     - 1.27
     - 1.03
     - 1.17
     - 1.74
     - 1.29
   * - Calibration half step, least and largest, bit-0 steps (offset, schematic)
     - 0.31 to 0.71
     - 0.25 to 0.81
     - 0.13 to 0.82
     - 0.17 to 0.76
     - 0.10 to 1.09
     - 0.00 to 1.06
   * - Threshold change at ±80 mV of common-mode difference, trim code 0 (model characterisation)
     - 13.9 mV
     - 19.5 mV
     - 13.0 mV
     - 13.7 mV
     - 18.5 mV
     - 12.5 mV
   * - Widest servo bracket over its design (lane, model, offset, detector)
     - 1.03
     - 1.03
     - 1.03
     - 1.03
     - 1.03
     - 7.27
   * - Detector reading error, worst of seven droops (detector, schematic)
     - 1.9 mV
     - 2.8 mV
     - 1.9 mV
     - 3.8 mV
     - 1.8 mV
     - 1.9 mV
   * - Detector droops read (detector, schematic)
     - 7
     - 7
     - 7
     - 7
     - 7
     - 7
   * - Detector reading error on the model (detector, model)
     - 0.50 mV
     - 0.50 mV
     - 0.50 mV
     - 0.50 mV
     - 0.25 mV
     - 0.50 mV
   * - Pad common mode within 5 mV of the centre tap after power-up (powerup deck)
     - 80 415 UI
     - 103 165 UI
     - 66 515 UI
     - 80 415 UI
     - 103 165 UI
     - 66 515 UI
   * - Differential return loss, worst to 8 GHz (rl deck)
     - 13.1 dB
     - 12.3 dB
     - 13.3 dB
     - 13.1 dB
     - 12.3 dB
     - 13.3 dB

Results
-------

Every transistor carries its mismatch draw of seed 1, and the lane runs the codes that the logic
found when it trained from reset on the model at the same corner. Every figure comes from the
clean-clone CI run of commit b40b321 (``signoff run signoff/rx.toml``) on the schematic, with
junction capacitance on every device, unless it says model. The lane counted 384 PRBS7 bits in three segments of 128, each
after its own 48 UI of warm-up, and the offset bench measured 58 comparators of mismatch seeds 1
and 2. The figures at doubled wire load are in the wire-load table above, and the crossed corners
are in their own table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Training, UI from reset to trained
     - 868 280
     - 868 280
     - 868 280
     - model
   * - Training error code
     - 0
     - 0
     - 0
     - model
   * - Gain code
     - 3
     - 2
     - 7
     - model
   * - CTLE offset code
     - 2
     - 1
     - 2
     - model
   * - Detector baseline code
     - 39
     - 32
     - 49
     - model
   * - Dither span, CTLE offset codes for one 50 mV flash cell
     - 21
     - 24
     - 18
     - model
   * - DFE sum and difference codes
     - 0, 0
     - 0, 0
     - 0, 0
     - model
   * - Least margin over the 4 064 pattern and ripple-phase combinations
     - 111.3 mV
     - 111.3 mV
     - 98.7 mV
     - model
   * - Least margin at 60 mVpp ripple, less the budget of unmodelled terms
     - 80.7 mV
     - 78.5 mV
     - 69.3 mV
     - model
   * - Budget of unmodelled terms
     - 29.3 mV
     - 31.6 mV
     - 28.4 mV
     - model, hand estimates
   * - M/σ at 60 mVpp ripple after the budget
     - 39.5
     - 34.0
     - 32.6
     - model, estimate
   * - Estimated error rate at 60 mVpp ripple
     - below 1e-12
     - below 1e-12
     - below 1e-12
     - model, estimate at the m/σ above
   * - Assumed noise, rms
     - 2.03 mV
     - 2.20 mV
     - 1.99 mV
     - model, from .noise
   * - Linear pulse against the transient pulse at the trained code, worst cursor
     - 1.02 mV
     - 1.78 mV
     - 0.81 mV
     - model characterisation, schematic
   * - Bit errors in 384 bits compared
     - 0
     - 0
     - 0
     - lane, schematic
   * - Sample margin, least over the counted bits
     - 107.0 mV
     - 104.5 mV
     - 87.7 mV
     - lane, schematic
   * - Sample margin on the same bits
     - 111.3 mV
     - 111.3 mV
     - 98.6 mV
     - lane, model
   * - Model against transistor margin
     - 4.0 %
     - 6.5 %
     - 12.5 %
     - lane
   * - Model residual on the PRBS9 check run, rms
     - 3.80 mV
     - 4.76 mV
     - 4.14 mV
     - lane
   * - CTLE output against the model on the PRBS7 bits, rms
     - 4.2 mV
     - 4.7 mV
     - 4.9 mV
     - lane
   * - CTLE output against the model on the PRBS7 bits, worst
     - 14.0 mV
     - 11.6 mV
     - 18.4 mV
     - lane
   * - Front-end energy
     - 0.553 pJ/bit
     - 0.441 pJ/bit
     - 0.711 pJ/bit
     - lane, schematic
   * - Supply ripple during the counted bits
     - 41.1 mVpp
     - 40.8 mVpp
     - 41.5 mVpp
     - lane, schematic
   * - Least capture window of the logic
     - 132.1 ps
     - 99.3 ps
     - 166.9 ps
     - lane, schematic
   * - Slowest slice clock edge, 10 to 90 %
     - 26.6 ps
     - 37.8 ps
     - 21.2 ps
     - lane, schematic
   * - Worst trimmed offset, seeds 1 and 2
     - 5.3 mV
     - 6.5 mV
     - 4.5 mV
     - offset, schematic
   * - Threshold change at ±15 mV of common-mode difference, trim code 0
     - 1.4 mV
     - 2.4 mV
     - 0.8 mV
     - model characterisation, schematic
   * - Threshold change at ±80 mV of common-mode difference, trim code 0
     - 13.9 mV
     - 19.5 mV
     - 13.0 mV
     - model characterisation, schematic
   * - Trim reach, least of ±31 over both seeds
     - 131.1 mV
     - 142.8 mV
     - 108.7 mV
     - offset, schematic
   * - Largest trim gap, one-bit steps
     - 1.14
     - 1.27
     - 1.03
     - offset, schematic
   * - Calibration half step, least and largest, bit-0 steps
     - 0.31 to 0.71
     - 0.25 to 0.81
     - 0.13 to 0.82
     - offset, schematic
   * - Worst code-0 calibration-to-mission shift, slice 0 and the detector comparator
     - 2.92 mV
     - 3.37 mV
     - 2.74 mV
     - calibration, schematic
   * - Detector reading error, worst of seven droops
     - 1.9 mV
     - 2.8 mV
     - 1.9 mV
     - detector, schematic
   * - Detector droops read
     - 7
     - 7
     - 7
     - detector, schematic
   * - Detector reading error on the model
     - 0.50 mV
     - 0.50 mV
     - 0.50 mV
     - detector, model
   * - Pad common mode within 5 mV of the centre tap after power-up
     - 80 415 UI
     - 103 165 UI
     - 66 515 UI
     - powerup deck, schematic
   * - Differential return loss, worst to 8 GHz
     - 13.1 dB
     - 12.3 dB
     - 13.3 dB
     - rl deck, schematic

The CTLE equalises the channel almost fully, so h1 is a few mV at tt and ss and both DFE
thresholds round to zero there. At ff, gain code 6, the sum code trains to 1, so the DFE selects
the ±50 mV comparators after a pair of equal bits. The half-swing pulse of the earlier cut had put it past 25 mV, so the DFE
then selected the ±50 mV comparators after a pair of equal bits.

The error count covers only the bits counted. Devices are silent in transient, so the run says
nothing about the error rate under noise.
