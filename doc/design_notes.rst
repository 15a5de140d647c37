Design notes
============

Each entry is a design failure met while building the lane, with its cause and the fix. Figures
are from schematic runs at the corner named, on the nominal devices. Where an entry names the
``lane``, ``rl`` or ``powerup`` bench, the figure comes from that bench of ``signoff/rx.toml``.
Every other figure comes from a block testbench run while the block was designed. Those
testbenches are not kept in the repository, so those figures can't be rerun from it.

Bench parts
-----------

Ladder fit lost its line character
   With the series L and shunt C of each trace section left free, the fit shrank them to
   0.2 pH and 0.02 fF and the ladder became a lumped equaliser. L and C are now fixed at 10 ps
   of 50 Ω line a section, and only the skin and dielectric branches are fitted, with the
   reflection held below −20 dB.

Logic load with a repeating PWL
   The first logic load was a current source with a repeating PWL, which ngspice refuses
   ("unknown parameter (r)"). As a voltage PWL driving a controlled source, the time step
   collapsed at the repeat point at 0.735 V and the run never ended. A PULSE plus a one-off PWL
   step in series now drive the controlled current source.

Front end
---------

Bias OTA in weak inversion
   The first five-transistor OTA of ``rx_ctle_bias`` used an lvt input pair in deep weak
   inversion, which put its tail node at 0.24 V. At ss the output-side input device fell into
   triode (60 mV across it), the OTA gain dropped to about 6 and the CTLE output common mode
   sat 8.6 mV low. An rvt pair at 0.6 µA a fin brings the tail node to 0.14 V and the error to
   3.5 mV.

Gain code range set at tt only
   The gain code was first sized for ±20 % of main cursor at tt. With R and C each moving
   ±15 %, the degeneration time constants move ±32 % and the termination moves too, so at a
   fixed code the main cursor comes out about 1.12 times the tt value at ss and 0.80 times at
   ff, the opposite way to the supply effect alone. Code 7 at ff gave only 118 mV. The unit
   admittance ratio was cut from 8 to 4 and the overall gain raised, so the code for 130 mV
   lands near 1 at ss, 3 at tt and 6 at ff.

Skin-effect tail after one degeneration section
   A single Rs ∥ Cs between the sources left 25 to 30 mV of tail from h3 onwards, which the
   2-tap DFE can't remove. A second, low-frequency R ∥ C section (930 ps) in series with the
   first flattens the skin-effect tail, and the pre-cursor plus tail is now 4 to 12 mV.

Pad common mode at power-up
   The centre tap is fed by a 14 kΩ divider, and the pads reach it through the two 100 nF
   board capacitors, so the pad common mode starts at 0 V and settles with a time constant of
   about 3 ms. The ``powerup`` deck (tt, schematic) reads 1.0 mV at the end of the 8 192 UI
   settling step and reaches 5 mV from the final value after 13.2 ms. Every other bench starts
   from a settled operating point and can't show it. A low-impedance drive of the centre tap
   during settling is needed and is not built yet.

Time step too small at ss
   Transients at ss aborted at about 40 fs when ideal sources drove the gain-code and
   calibration gates directly. Every static code bit is now driven through 1 kΩ, which also
   stands for the logic's output driver.

Comparator and references
-------------------------

Trim DAC too costly to simulate
   The first trim DAC hung MOS varactors on the integrating nodes, each plate driven by a
   NAND and two inverters that decoded sign and magnitude, which gave 120 devices a comparator.
   With 29 comparators the lane cost 38 ms of CPU for every picosecond simulated, about 36 minutes
   a corner, and with a 5 ps step the strapped varactors made the matrix singular. Each bit is
   now a capacitor on the integrating node behind two series switches, one on the magnitude bit
   and one on the sign, so the comparator has 50 devices and the lane runs at about 15 ms a
   picosecond. In a block run of one slice at tt the bit weights are 0.64, 1.7, 3.9, 10.7 and
   24.4 mV and code 31 reaches 39.4 mV (31.5 mV at ff). The weights are not binary, because the
   wire capacitance on each floating plate adds to the small capacitors, and the range at ff is
   only about 2.2 sigma of offset. Re-weighting is left to the offset bench.

Comparator integration too fast
   With 16-fin tails the whole decision happened during the clock edge, and the reference gates
   behind their select switches were kicked by 140 mV, so a 50 mV threshold read 29.7 mV. The
   tails are now 3 fins and each reference gate carries 20 fF.

Kickback of seven comparators on one node
   One comparator alone tripped where it should, but seven on a 278 Ω source tripped at 111 and
   166 mV for the 100 and 150 mV thresholds, because the tail edges draw gate charge from the
   shared signal node while every reference gate sits on its own stiff node. Neutralising
   capacitors of 0.3 fF to the opposite integrating node and 0.45 fF from each input and
   reference gate to the clock bring the slice to 101 and 151 mV at tt. A single comparator on
   its own now reads 159 mV at 150 mV, which does not matter for the detector, whose reference
   inputs share one node.

Clock edges slowed by the neutralising capacitors
   The clock capacitors raised each comparator's clock pin to 2.6 fF and the buffer's edges to
   32 ps. The buffer's output stage grew to 32 and 40 fins, for 14.7 ps edges at tt.

Ladder and string capacitors sized for a guessed kickback
   The ladder and detector string were first sized for 2 fC of kickback an input, which needed
   20 pF a ladder tap and 7 pF on the string tap, and the string then took 26 ns to settle one
   code. The comparator measured 0.39 fC an input at tt and 0.56 fC at ff, so the capacitors
   went to 8 pF and 2 pF, and one code now settles in 11 ns at tt.

Calibration short fought the string
   With the calibration switch closed, the selector tree still drove the tap up to 80 mV away
   from the half supply, so the detector comparator's inputs were not shorted exactly. The two
   root switches of the tree now open in calibration, and the tap then equals the half supply.

Simulation settings
-------------------

Time step and solver
   With a 5 ps step limit the lane stopped with "timestep too small" at the channel's T line
   and at floating nodes of switched trim branches. A 2 ps limit runs cleanly and moved the CTLE
   output by under 0.9 mV against a 1 ps limit over the same 3.3 ns. The KLU solver cut the CPU
   time by a further quarter.

Logic and model
---------------

Capture edge too early with the logic clock on phase 180
   With ``clk_2g`` taken from bench phase 180, the rising edge that captures slices 0 and 1
   came 79.9 ps after the last change of a slice 1 latch at tt (lane run at tt, 384 bits), so
   a slower corner would eat into the 80 ps that the capture needs. Slice 1 is sampled 125 ps
   before that edge and its latch needs about 45 ps, so the edge sat near the start of the
   shared valid window. ``clk_2g`` now comes from phase 270, which puts both edges near the
   middle of the windows of the slices that they capture.

Reset without a falling edge
   The registers on ``clk_word`` stayed unknown when ``rst_n`` started low, because an
   asynchronous reset acts only on its edge in simulation and ``clk_word`` does not run during
   reset. Every testbench and the model now start ``rst_n`` high and pull it low.

Capture-edge fault not seen by the first stimulus
   The first logic test changed all four slices before the rising edge of ``clk_2g``, so a
   capture of slices 2 and 3 on the wrong edge still passed. The test now delays the slices by
   two different amounts, each of which catches one wrong edge.

Checker counted idle words
   The lane comparison first cleared the PRBS7 checker at a fixed symbol count. The checker
   sees a bit about 150 symbols after its capture, so idle words from before the pattern were
   counted as errors on a clean link. The counters are now read after every word and only the
   whole words inside the counted bits are kept.

Zero taps could not fail on a mild channel
   With cursors of 130, 70 and 20 mV the eye is open without any DFE, so a test that expects
   errors with the taps at zero could never fail. Those tests use cursors of 130, 110 and
   40 mV, where the DFE is needed.
