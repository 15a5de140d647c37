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

``rx_ctle`` is one CML stage with a 192-fin slvt input pair, split 288-fin tails, 278 Ω loads
and two degeneration sections between the sources. The first section (1.7 kΩ ∥ 93 fF) cancels
the loss slope near Nyquist, and the second (1.3 kΩ ∥ 710 fF) flattens the skin-effect tail
that the 2-tap DFE can't reach. The 3-bit gain code adds copies of the network at weights 1, 2
and 4 through switches, and code 7 has the most gain. A 6-bit sign-magnitude offset DAC sinks a
current from one output and sources the same current into the other, about 2.5 mV a code at tt,
and a positive code lowers outp − outn. ``cal_input`` closes a 65 Ω switch across the outputs.
``rx_ctle_bias`` holds the output common mode at the ladder midpoint with a replica half-stage
and a five-transistor OTA fed by the 20 µA bias current.

``rx_ladder`` is six 1.5 kΩ segments between VREFL (0.375 V) and VREFH (0.525 V), with 8 pF on
every tap. Comparator k of each slice takes REFP = t\ :sub:`k` and REFN = t\ :sub:`6−k`, so its
differential threshold is (k − 3) × 50 mV.

``rx_comparator`` is a four-input StrongARM. Each of its four input devices has its own clocked
tail, a stack of two 6-fin devices, and 3 kΩ joins the sources of each pair, so both pairs stay
linear past ±175 mV. The outputs are buffered and both low in reset. A 6-bit sign-magnitude trim
hangs binary unit cells of 0.4 fF on the integrating nodes, and a positive code raises the trip
voltage. The signal gates sit behind 4-fin transmission gates, and ``cal_en`` hands them from the
CTLE output to the comparator's own taps (CALP, CALN), so each comparator is trimmed at its own
threshold. A code moves the trip at ±150 mV up to 30 % further than at zero threshold, so a trim
found at zero threshold did not hold at the outer thresholds. In calibration 0.12 fF more on the
positive integrating node raises the trip by roughly half a bit-0 step (0.1 fF gave 0.4 of a step at
ss and ff in ``benches/blocks/comparator_levels.py``), so the SAR, which ends on the code just above
the trip, leaves the mission trip within about half a step of its threshold. ``rx_sr_latch`` holds
each decision for the whole 500 ps cycle. Each slice has one ``rx_clock_buffer``, and a fifth buffer
on phase 270 gives the logic its ``clk_2g``, which puts both capture edges near the middle of the
latch outputs' valid windows.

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
     - 126.9 / −128.8 mV
     - 144.2 / −147.0 mV
     - 102.2 / −103.3 mV
   * - Comparator trim, code ±1
     - 5.0 / −6.4 mV
     - 5.8 / −8.1 mV
     - 3.9 / −4.7 mV
   * - CTLE offset DAC reach, nominal
     - 77.4 mV
     - 65.6 mV
     - 87.9 mV
   * - Clock to latch output at 2 mV
     - 47.5 ps
     - 65.9 ps
     -

The trim figures come from ``benches/blocks/comparator_trim.py`` and the CTLE DAC from
``benches/blocks/ctle_offset.py``, each at the corner named. The trim figures were measured before
the calibration switches were put in front of the signal gates and have not been rerun since. The
reach and gap of this cut, from the ``offset`` bench, are under Results.

Supply-noise detector
---------------------

``rx_divider`` halves AVDD with 2 × 2 kΩ and matched 0.5 pF capacitors, so the ratio holds at
the ripple frequency. ``rx_detector_string`` is 64 × 100 Ω between VDETL (0.270 V) and VDETH
(0.398 V), about 2 mV a step, with a six-level transmission-gate tree onto a 2 pF tap. In
calibration the tree's root opens and a switch joins the tap to the half supply. The spare
comparator on the slice 0 clock compares the half supply with the tap.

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
     - logic clock, asynchronous active-low reset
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
     - two SARs, each of 7 decisions of 256 pooled samples, for c0 and then for the dither span
     - idle_request
     - 4 480
     - 5 560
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
874 440 UI, below 2\ :sup:`20` UI. After every change of a trim, CTLE offset or detector code the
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
130, 0 and 0 mV after reset, and every run starts from the values that the one before it left. The
gain step runs at every code and keeps the code whose h0 lies nearest 130 mV, the higher code on a
tie, and fails unless some code lies within 30 mV. After the adaptation DFE_SUM = round(h1 + h2)
and DFE_DIFF = round(h1 − h2) on the 50 mV grid, limited to ±3.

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

.. list-table::
   :header-rows: 1

   * - Error
     - Meaning
   * - 0
     - no failure
   * - 3
     - a comparator trim ended at ±31 still asking for more
   * - 4
     - the CTLE offset trim or the dither span search ended at ±31 still asking for more, or the
       span came out below 8 codes
   * - 5
     - the detector baseline lies outside codes 8 to 56
   * - 8 + step
     - that step timed out; 14 is a gain step in which no code came within 30 mV of 130 mV

Modes
~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - What runs besides the DFE data path
   * - 0 mission
     - nothing
   * - 1 PRBS check
     - checker counters, restarted on entry
   * - 2 noise scan
     - detector sweep, DROOP and SWEEPS, restarted on entry, once trained

A mode change restarts only the entered mode's own counters and never touches a trained code. In
noise scan the detector sweep repeats, and at the end of each sweep DROOP is set to
2 × (baseline − mean) referred to the supply. DROOP is signed, so a supply above the baseline reads
negative, and SWEEPS counts completed sweeps, one every 69 632 UI.

The PRBS7 checker (x\ :sup:`7` + x\ :sup:`6` + 1) is self-synchronising on the decided bits, so
one wrong bit counts as three errors.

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
     - write
     - bit 0 clears the checker counters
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
       short removes its data during calibration
   * - VREFH, VREFL
     - 0.525 V and 0.375 V from 20 Ω with 100 nF at the pin
   * - VDETH, VDETL
     - 0.398 V and 0.270 V from 20 Ω with 100 nF at the pin
   * - Bias
     - 20 µA into ``ibias``
   * - Clocks
     - four 2 GHz phases 125 ps apart, 0 to AVDD, through 50 Ω with 20 ps edges

Results
-------

Every transistor carries its mismatch draw of seed 1, and the lane runs the codes that the logic
found when it trained from reset on the model at the same corner. Every figure comes from the
clean-clone CI run of this cut (``signoff run signoff/rx.toml``) on the schematic, unless it says
model. The lane counted 384 PRBS7 bits in three segments of 128, each after its own 48 UI of
warm-up, and the offset bench measured 58 comparators of mismatch seeds 1 and 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Training, UI from reset to trained, model
     - 867 568
     - 867 568
     - 867 568
   * - Training error code, model
     - 0
     - 0
     - 0
   * - Gain code, CTLE offset code, detector code, model
     - 3, +3, 40
     - 2, +4, 32
     - 6, +3, 49
   * - Dither span in CTLE offset codes, model
     - 18
     - 23
     - 17
   * - DFE sum and difference codes, model
     - 0, 0
     - 0, 0
     - 1, 0
   * - Bit errors in 384 bits compared
     - 0
     - 0
     - 0
   * - Sample margin, schematic
     - 103.8 mV
     - 108.7 mV
     - 84.8 mV
   * - Sample margin on the same bits, model
     - 112.4 mV
     - 110.2 mV
     - 95.1 mV
   * - CTLE output against the model, rms and worst
     - 4.6, 12.0 mV
     - 5.7, 20.9 mV
     - 8.1, 18.5 mV
   * - Front-end energy
     - 0.36 pJ/bit
     - 0.28 pJ/bit
     - 0.46 pJ/bit
   * - Supply ripple during the counted bits
     - 40.7 mVpp
     - 40.6 mVpp
     - 40.8 mVpp
   * - Mean differential pad voltage
     - 2.6 mV
     - 2.9 mV
     - 2.3 mV
   * - Least capture window of the logic
     - 186.1 ps
     - 161.9 ps
     - 200.1 ps
   * - Worst trimmed comparator offset, offset bench, seeds 1 and 2
     - 5.6 mV
     - 4.8 mV
     - 3.6 mV
   * - Threshold change at ±15 mV of common-mode difference
     - 1.6 mV
     - 2.1 mV
     - 1.4 mV
   * - Pad common mode within 5 mV after power-up
     - 80 411 UI
     - 103 160 UI
     - 66 511 UI
   * - Differential return loss, worst to 8 GHz
     - 14.1 dB
     - 13.2 dB
     - 14.1 dB

The CTLE equalises the channel almost fully, so h1 is a few mV at tt and ss and both DFE
thresholds round to zero there. At ff, gain code 6, h1 + h2 passes 25 mV and the DFE selects the
±50 mV comparators after a pair of equal bits.

The error count covers only the bits counted. Devices are silent in transient, so the run says
nothing about the error rate under noise.
