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
20 kΩ and 50 kΩ divider and decoupled by 1 pF. The board couples the trace to the pads through
100 nF on each side.

``rx_ctle`` is one CML stage with a 192-fin slvt input pair, split 288-fin tails, 278 Ω loads
and two degeneration sections between the sources. The first section (1.7 kΩ ∥ 93 fF) cancels
the loss slope near Nyquist, and the second (1.3 kΩ ∥ 710 fF) flattens the skin-effect tail
that the 2-tap DFE can't reach. The 3-bit gain code adds copies of the network at weights 1, 2
and 4 through switches, and code 7 has the most gain. ``rx_ctle_bias`` holds the output common
mode at the ladder midpoint with a replica half-stage and a five-transistor OTA fed by the 20 µA
bias current.

``rx_ladder`` is six 1.5 kΩ segments between VREFL (0.375 V) and VREFH (0.525 V), with 8 pF on
every tap. Comparator k of each slice takes REFP = t\ :sub:`k` and REFN = t\ :sub:`6−k`, so its
differential threshold is (k − 3) × 50 mV.

``rx_comparator`` is a four-input StrongARM with separate tails for the signal and reference
pairs, 24-fin slvt inputs, buffered outputs that are both low in reset, and a 6-bit
sign-magnitude trim of switched capacitors on the integrating nodes. A low trim sign raises the
threshold. ``rx_sr_latch`` holds each decision for the whole 500 ps cycle. Each slice has one
``rx_clock_buffer``, and a fifth buffer on phase 270 gives the logic its ``clk_2g``, which puts
both capture edges near the middle of the latch outputs' valid windows.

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
     - detector comparator
   * - trim_code
     - out
     - 29 × 6
     - comparator trims, zero in this cut
   * - ctle_gain
     - out
     - 3
     - CTLE gain code, from register 0x03
   * - cal_en, det_code
     - out
     - 1, 6
     - calibration switches (low in this cut), detector tap from register 0x04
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
     - sequencer status, zero in this cut

Slices 0 and 1 are captured on the rising edge of ``clk_2g``, slices 2 and 3 on its falling
edge, and all four again on the next rising edge. Eight cycles make one word. The DFE is loop
unrolled: the two previous decisions a and b pick the comparator at T(a, b), with
T(+1, +1) = SUM, T(−1, −1) = −SUM, T(+1, −1) = DIFF and T(−1, +1) = −DIFF on the 50 mV grid.
SUM and DIFF are h1 + h2 and h1 − h2, each rounded on its own, so no threshold is more than
25 mV from its exact value.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0x01
     - DFE_SUM
     - [2:0], signed, 50 mV steps
   * - 0x02
     - DFE_DIFF
     - [2:0], signed, 50 mV steps
   * - 0x03
     - CTLE_GAIN
     - [2:0]
   * - 0x04
     - DET_CODE
     - [5:0]
   * - 0x05
     - CHK_CTRL
     - [0] clears the checker counters
   * - 0x08, 0x09
     - CHK_BITS
     - low and high halves, read only
   * - 0x0A, 0x0B
     - CHK_ERRS
     - low and high halves, read only
   * - 0x0C
     - STATUS
     - [4] trained, [3:0] error

The PRBS7 checker (x\ :sup:`7` + x\ :sup:`6` + 1) is self-synchronising on the decided bits, so
one wrong bit counts as three errors.

Results
-------

The lane figures come from one run of ``make test`` in a clean clone, whose ``signoff run``
ran the lane at every corner on the schematic with nominal devices and counted 384 PRBS7 bits
after 48 UI of warm-up. The return loss comes from the ``rl`` deck of the same run, also on
the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors in 384 bits compared
     - 0
     - 0
     - 0
   * - CTLE gain code
     - 3
     - 1
     - 6
   * - Sample margin, schematic
     - 121.1 mV
     - 113.5 mV
     - 103.0 mV
   * - Sample margin on the same bits, model
     - 124.6 mV
     - 115.3 mV
     - 107.1 mV
   * - Front-end energy
     - 0.30 pJ/bit
     - 0.24 pJ/bit
     - 0.40 pJ/bit
   * - Supply ripple during the counted bits
     - 40.4 mVpp
     - 40.4 mVpp
     - 40.5 mVpp
   * - Mean differential pad voltage
     - 2.8 mV
     - 3.1 mV
     - 2.5 mV
   * - Differential return loss, worst to 8 GHz
     - 14.1 dB
     - 13.1 dB
     - 14.1 dB

The CTLE equalises the channel almost fully, with h1 at 4.6 mV (tt), −2.3 mV (ss) and 16.9 mV
(ff) in the model's pulse responses, so both DFE thresholds round to zero at every corner and
the 25 mV tap-rounding budget is not spent.

The pad common mode at power-up comes within 5 mV of the centre tap only 13.2 ms after the
supply rises (``signoff sim signoff/rx.toml powerup --corner tt``, schematic), far past the
8 192 UI settling step, so that row is open.

The error count covers only the bits counted. Devices are silent in transient, so the run says
nothing about the error rate under noise.
