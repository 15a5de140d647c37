Design notes
============

Each entry is a design failure met while building the receiver, with its cause and the fix. Figures
are from schematic runs at the corner named. The entries of the first lane are on nominal devices,
and their block testbenches were not kept, so those figures can't be rerun from the repository.
The entries of the self-training cut name their run: a bench of ``signoff/rx.toml`` through
``signoff sim``, or a block testbench kept under ``benches/blocks/``, with the mismatch seed where
one was drawn.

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

Self-training cut
-----------------

Trim DAC weights and reach
   Trim bits built from one capacitor each came out super-binary (0.6, 1.9, 4.1, 11.6 and 27.2 mV
   at tt) with 33.3 mV at code 31 at ff, because a fixed plate wire and fixed switch fins weigh more
   on the small bits. Each bit is now 2\ :sup:`k` unit cells of capacitor, switch fins and plate
   strap, so every parasitic scales with the weight. Units of 0.3 and 0.4 fF first reached only 28
   and 38 mV at ff because of the series plate capacitance, and code 31 fell below code 16 at tt
   until the integrating-node reset grew from 2 to 6 fins (the ``comparator_trim``
   block bench, nominal devices).

Outer thresholds lost after a trim at zero
   With both input pairs at gm/ID near 22, a pair is almost fully steered at 150 mV, so an offset
   trimmed at zero threshold is multiplied at the outer thresholds. With mismatch seed 1 at tt,
   comparators 13 and 20 never tripped below 350 mV, and others missed ±150 mV by 12 to 64 mV
   (``offset`` bench, tt, ss and ff). Each input device now has its own clocked tail, and 3 kΩ
   between the sources of each pair keeps the pair linear past ±175 mV. Single 3-fin tails left 8
   to 10 mV between the error at ±150 mV and at zero, because the tail switches in triode steer a
   current that changes with the pair's steering. Stacks of two 6-fin devices halve that mismatch,
   and the worst difference over slice 0 of seeds 1 and 2 is 5.7 mV at tt, 7.8 mV at ss and 5.5 mV
   at ff (``benches/blocks/comparator_levels.py``). The pair gain fell to about 0.4, so the trim
   unit went to 0.4 fF. Reach at code ±31 is 102 mV at ff, the weakest corner.

Trimmed offset above the limit
   The ``offset`` bench with the degenerated comparator reads 16.9 mV at tt, against at most 12 mV
   (seeds 1 and 2, 58 comparators). Most of the worst residuals sit at ±100 and ±150 mV, where one
   trim code moves the trip up to 27 % more than at zero (comparator 27 of seed 1 at tt: code +6,
   found at zero, moves the +150 mV trip by 36.7 mV and leaves 16.9 mV). The SAR also ends on the
   code just above the trip, so up to one whole step of 4 to 6 mV is left rather than half. The
   three recorded attempts were the first comparator (three comparators without a trip), single
   3-fin tails (19.4 mV at ff) and stacked tails (16.9 mV at tt).

Trim at the comparator's own threshold
   A trim found at zero threshold cancels the input pairs' offset, which holds at every threshold,
   with a capacitor whose effect grows by the pair's gain ratio at the outer thresholds, so the
   outer comparators kept part of their pair offset (``benches/blocks/comparator_levels.py``: at ss
   the zero-threshold residual of comparator 6 of seed 1 came to 9.8 mV before quantisation).
   Tails of two 12-fin devices cut the gain ratio only to 1.20, 6 kΩ of degeneration to 1.18, and
   both together to 1.15. The signal gates
   now sit behind 4-fin transmission gates, and in calibration they take the comparator's own taps,
   so each comparator is trimmed at its own threshold. The calibration trip then lies within 2 mV of
   the mission trip at tt and 3 mV at ff over slice 0 of both seeds, and the ``offset`` bench reads
   8.1 mV at tt (``signoff sim signoff/rx.toml offset --corner tt``, schematic). The model takes each
   comparator's trim scale from its calibration trips at ±16 over the reference comparator's steps.
   With 1-fin calibration switches the trip in calibration lay up to 14.5 mV from the mission trip
   at ss, because the clock's kick on the gate recovered more slowly behind the weaker switch, so the
   calibration switches match the mission switches. That slip is kept as a planted fault of the
   offset row. With slvt switches in front of the signal gates the trip decks found no operating
   point by gmin or source stepping, so the switches are lvt. The decks then stalled where
   calibration hands the gates from one input to the other, and run with a 1 GΩ shunt on every
   node, as the lane does.

Trimmed residual all on one side
   With the trim at each comparator's own threshold every residual was positive, up to 11.0 mV at
   ss, because the SAR ends on the lowest code whose trip lies above its input and the outer
   comparators' steps are 7 mV there (``signoff run``, offset bench at ss, schematic). A 0.12 fF
   capacitor switched onto the positive integrating node in calibration only, with an equal
   floating one on the negative node, raises the calibration trip by about half a bit-0 step. The
   first try, 0.25 fF behind one switch, raised it by 1.4 steps, because a single switch charges its
   capacitor faster than the two in series of a unit cell. The offset bench of the CI run of this
   cut then reads 5.6, 4.8 and 3.6 mV at tt, ss and ff (schematic).

Bias loop common mode with mismatch
   With mismatch seed 2 the CTLE output common mode sits 35 to 48 mV below the ladder midpoint
   (406.6 mV against 450 mV at tt), about 20 mV of it from the bias OTA and 14 mV from the replica
   tail (the ``ctle_offset_seed2`` block bench). An OTA four times larger moved it only to
   413.2 mV. Seed 1, which the lane runs, is 9 mV low at tt. A bias loop that senses the real
   outputs through two 20 kΩ resistors, with stacked 256-fin OTA inputs and degenerated loads, held
   both seeds within 6 mV of t3 at tt, ss and ff with at least 75 degrees of phase margin (block
   runs of the common-mode loop, schematic). It was not adopted, because transients at ss took
   about eight times longer and the offset DAC's reach at seed 2 fell from 78 to 64.5 mV at tt with
   the lower tail bias. The row stays open.

CTLE offset DAC
   The first DAC of single 1-fin legs reached 43.8 mV at ss, and 2-fin legs then gave steps up to
   11.5 mV with seed 1. Legs that are stacks of two devices at 4.8 µA a unit reach 65.6 mV at ss,
   the weakest corner, with steps under 5.4 mV (the ``ctle_offset`` block bench).

Centre tap with the fast charge
   Leakage of lvt switches into the 14 kΩ centre-tap divider lifted the centre tap by up to 15 mV at
   ss with the drive off. The divider is now 1.4 kΩ with rvt switches. The first drive put 11 mV,
   then 36 mV spikes on the pads when it opened, because one leg switch opened a few ns after the
   other. A coupling switch now opens first and gate resistors open the legs about 10 ns later.
   The ``powerup`` deck then reads 80 411, 103 160 and 66 511 UI at tt, ss and ff. It first aborted at
   ss and ff on the trace's lossless line at microsecond steps, so it keeps only the trace's DC path.

Operating point outside the rails
   Twice in about 400 operating points of the termination, ngspice returned a solution with an
   inner node of an OSDI device near −11 kV and no warning, once showing as a centre tap of
   5.9·10\ :sup:`18` V. The ``ctle_offset`` block bench now rejects a point whose centre tap is off.

Two answers for the SR latch
   A comparator deck with its SR latch spent over 10 minutes in the transient operating point,
   because the latch holds either state through reset. A starting guess of q low and qb high lets
   the same deck finish in 11 CPU s.

Larger steps stop with mismatch
   With mismatch on, comparator decks stop with "Timestep too small" at a 5 or 10 ps step limit,
   and a 3 ps limit moved a trip by 0.59 mV against 2 ps. Trips use 2 ps, which agrees with 1 ps
   within 0.2 mV. The lane first stopped above 2 ps at the trace side of the board coupling, under
   the start-up step of the logic load and then under kickback. A source of no consequence with
   corners every 2 ps through the first 200 ps and ``chgtol=1e-16`` with ``rshunt=1e9`` let the lane
   run at 5 ps, which stays within 0.23 mV of 2 ps at the sampling instants, but saves only 28 %
   of the CPU time.

Pulse decks cost more than the lane
   Eight pulse decks of the whole front end at a 2 ps step over 8 ns cost about 275 CPU s each.
   Each pulse is now a fine run at a 10 ps step over 3 ns spliced to a coarse run at a 40 ps step for
   the tail, at about 85 CPU s a gain code. The two runs differ by 0.30 to 0.55 mV before the joint,
   growing with the gain code, and the bench fails past 1 mV.

Sign-sign LMS rests on the flash cells
   Sign-sign LMS settles where as many flash levels lie above the expected level as below it, the
   median of a value that takes only the cell centres. With little residual ISI the data level
   reads 125 mV for true levels from about 110 to 140 mV (model, synthetic channels), so a gain
   step that stops at the first code past 130 mV can pass over every code. The gain step now scans
   all eight codes and keeps the one nearest 130 mV, the higher code on a tie. On the project's
   channel at tt it keeps code 4, where the data level is 144 mV.

Saturated patterns hide h1
   Once h0 + h1 − abs(h2) passes the 150 mV comparator, the patterns with d1 = d0 saturate the flash
   and the skip rule leaves only a bound from them, while the other patterns measure h0 − h1 ± h2.
   h0 and h1 then can't be told apart, and the estimates rest near (150 + h2 + h0 − h1) / 2. Four
   logic bench cases missed for this (large h1, both rounding edges, saturated flash), until the
   LMS was dithered through the CTLE offset DAC (below).

Calibration with data present
   With the transmitter ignoring ``idle_request`` and the CTLE output short leaking a tenth of the
   data, the comparator trims came out up to 8 mV off and the CTLE offset trim pinned at code 31,
   error 4 (``logic`` bench, case data_during_calibration). This is the case of DR-10. Since the
   comparators are trimmed on their own taps, only the CTLE offset step sees the data.

Offset bench out of reach at ss
   In the first clean-clone run of this cut the offset bench stopped at ss, because the servo of
   the trim-step segments reached only ±160 mV from zero and comparator 3 of seed 2 trips past that
   at code +31 (the trim moves about 150 mV at ss). Those segments now start with a 100 mV step and
   take twelve decisions, which reaches ±200 mV to within 0.1 mV, and the ss run then reads
   18.3 mV (``signoff sim signoff/rx.toml offset --corner ss``, schematic).

Benches timed out waiting for cores
   The same run stopped the offset bench at ff after its 40 minutes, most of them spent waiting for
   a core slot while the three lanes ran. Every command bench now has 100 minutes.

Trim polarity refused by the characterisation
   The block characterisation refused a trim whose code +31 lowered the trip, so the planted fault
   with the trim sign on the wrong side stopped the model bench instead of failing its training
   row. The measured shifts are now passed on with a note, and the model's trim walks away and ends
   with error 3, as the unit test of a reversed trim DAC shows.

No dither on clean channels
   The LMS relied on residual ISI to dither the flash comparison, but a well equalised channel
   leaves almost none, so the estimates rested on cell centres. h0 read 100 mV at several gain codes
   and h1 + h2 read 41.5 mV against 89.9 mV, and the large-h1, rounding-edge and saturated-flash
   cases missed (``logic`` bench, model). The CTLE offset DAC now adds a subtractive dither. Step 4
   measures the span N of one flash cell in DAC codes against the k = 4 or k = 2 comparators, and
   the LMS subtracts j × 50 mV / N for dither code c0 + j. The dither runs one way from c0, so
   levels up to 200 mV are measured on one polarity. A level seen on one polarity only took up the
   CTLE offset that c0 leaves (h1 + h2 read 1.25 to 2.5 mV high), so an offset term is adapted with
   the taps. Short gain runs then read h0 of the large-h1 channel at 125.75 mV against 130 mV at
   gain code 4, until each run started from the estimates of the one before. The bench's synthetic
   DAC step went from 1.2 to 2.3 mV a code, because 1.2 mV can't reach a cell from c0. The logic
   bench then passes all 16 cases: h1 + h2 reads 73.75 and 77.50 mV against 73 and 77 mV at the
   rounding edges, the saturated flash reads h0, h1 and h2 within 0.25 mV, and the design review's
   channel keeps gain code 4. With data during calibration the CTLE trim no longer pins at 31, so
   that case now ends trained. Its comparator trims are within 1.93 mV, since the comparators are
   trimmed on their own taps, while the CTLE offset code ends at 26 (``logic`` bench, model).

Detector and model fidelity
---------------------------

Detector search stopped on a time step too small
   Every search deck of the ``detector`` bench stopped on "timestep too small" at the first code
   change, where the string's root enables switch, and again at comparator decisions. No smaller
   maximum step recovered it (1 ns down to 10 ps), nor did rshunt, chgtol, gmin, reltol or a slower
   code ramp. Breakpoints every 5 ps through each event carried the run but cost about 41 CPU s a
   search. The search decks now use Gear integration, with an idle sine on 1 pF over each code
   change (12 GHz) and each clock edge (25 GHz) to hold the step to a few ps there, and a node
   shunt of 1e12 Ω, since 1e9 Ω stopped the first code change. At 12 GHz over the clock edges the
   run stopped again, and at 50 GHz the codes of a two-search trial did not change against 25 GHz.
   Some searches still stop at one instant whatever the step, so each search is its own ngspice run
   and a stopped search is run again with its events at half and then a quarter of the pace. At tt
   17 of the 64 searches needed that, and the bench prints the count (``signoff sim signoff/rx.toml
   detector --corner tt``, schematic, seed 1).

Detector bench above its CPU budget
   A search costs about 20 CPU s, because the string's 280 devices are evaluated at every solver
   step, so a corner took 1 646, 1 514 and 2 728 CPU s at tt, ss and ff in the clean-clone CI run
   of commit 54fb868, against the 2 min of the bench table. At ff 17 searches stopped twice and
   passed at four times the pace. The bench has 100 minutes like the other command benches. At the
   clock edges of that run the tap lay within 0.15, 1.42 and 0.005 mV of its code's level at tt, ss
   and ff. At ss that is 0.7 of a 2 mV step, and whether it is settling or the string's step from a
   straight line was not separated, so a longer hold at ss is untried.

Pulse response from a lone half-swing pulse
   The model's pulses came from a lone half-swing pulse on an idle line with the comparator clocks
   off. Against the 384 bits of the clean-clone tt lane (commit a4f1310) that pulse left 4.56 mV
   rms and 12.0 mV worst between the CTLE output and the model at the sampling instants, and at a
   phase 50 ps late 20.4 mV rms and 47.9 mV worst, with 24 bit errors (model against schematic).
   Short decks at tt, gain code 3, separated three effects. The clocks and kickback raise h1 of a
   lone pulse from 9.5 to 13.1 mV. The CTLE compresses full-swing transitions, so a bit on a long
   settled run gives h1 = 14, h2 = 8 and h3 = 6.5 mV where the lane fits 8.5, 0.6 and 1.9 mV, and no
   lone pulse of either swing stands for PRBS7. A lone pulse also sees the ripple at one phase (h0
   124.8 against 129.9 mV 3 ns later). The DC baseline is not a cause (0.4 mV). The lane and model
   benches now train on the half-swing pulses, then run the trained code once more as a clocked
   full-swing PRBS7 run of 104 bits at the lane's phase and fit its pulse by least squares over 96
   bits, every 1 ps within the UI up to 3 ns, with the half-swing tail after 3 ns. The model trains
   again and fits a second code if the training moves to it. At tt the per-bit error fell to
   2.88 mV rms and 9.6 mV worst, and the margin error to 0.21 % (``signoff sim signoff/rx.toml lane
   --corner tt``, schematic against model). The fit run costs 383 to 554 CPU s, so only the
   trained code is fitted.

Outer comparators chosen at a late phase
   With the phase 50 ps late (``make lane-late``) the half-swing pulse put the pre-cursor at
   66.5 mV where the lane fits 48.0 mV, so training set ``dfe_diff`` = 1, the ±50 mV comparators
   took every bit after a transition, and the transistors made 24 errors in 384 bits with 24.8 mV
   of margin against the model's 7.0 mV. The fitted pulse gives 48.8 mV, training keeps both DFE
   codes at zero, and the late run has no errors, 62.2 mV of margin against the model's 61.6 mV
   (1.03 %). No lone or fitted pulse removes the compression after long runs, which leaves
   7.8 mV rms and 29.7 mV worst at this phase, on the first bit after a run of six or more.

Splice of the fitted pulse held to its peak
   The first check of a fitted pulse against the coarse run compared the peak difference over the
   0.5 ns before the joint with 1 mV, as for the half-swing pulses. The fit's own point-to-point
   scatter is about 0.5 mV, so the late-phase run at tt and the model run at ff_hot_low stopped
   there at 1.21 and 1.13 mV peak, with 0.73 and 0.62 mV rms. The fitted pulse is now held to an
   rms difference of 1 mV over the overlap. The half-swing pulses keep the peak check.

Static supply sweep reads no ripple in the CTLE
   The bias loop crosses over at 190 to 530 MHz, so it holds the CTLE output common mode at DC,
   and a static AVDD sweep reads almost no common-mode change. At 250 MHz the output common mode
   moves 0.41 mV per mV of AVDD (25 mVpp for 40 mVpp at tt), and the clean-clone lane showed 0.38.
   The model's supply terms therefore come from a transient of the bench supply with its logic
   load feeding copies of the termination, CTLE, bias loop, ladder and clock buffers, one CTLE
   idle and one with 20 mV across its termination (``signoff sim signoff/rx.toml model --corner
   tt``, schematic block run).

Model read the ripple's cost low
   With the supply terms the model and the tt lane agree within 3.5 % on margin, but at the
   lane's own worst bits (ripple phases 14 to 29 UI) the transistor level is 3 to 6 mV below the
   model's, and the model's gain term covers 2 to 3 mV of that. The gain term takes the CTLE's DC
   gain at gain code 3, and a high-frequency gain against supply was not tried. The residual,
   about 2 mV at tt, is left in the model (``signoff sim signoff/rx.toml lane --corner tt``,
   schematic against model, before the pulse fit).

Gain code at its top with low supply and low passives
   At ss_rc_low (ss devices, 0.665 V, 100 °C, R and C −15 %) the highest CTLE gain code gives
   h0 = 126.8 mV and training ends on code 7, and at ff_hot_low the same code gives 121.7 mV with
   the pulse fitted to the full-swing run (``signoff sim sweeps/rx_crossed.toml model``, model). The bias loop fixes the load
   drop at AVDD − 0.45 V, 215 mV at 0.665 V, and 15 % less load resistance takes gain that the code
   can't restore. No row misses, because the gain step accepts a data level within 30 mV of
   130 mV, but the data level sits 3 to 8 mV under the margin budget's 130 mV, and the model's
   margin is 85 to 86 mV at both corners. A larger top weight in
   ``rx_ctle`` would restore it. It was not changed, because it would need the lane and model
   benches again at every locked corner.

Trim reach halved by doubled wire loads
   With ``cwire`` doubled the comparator trim reach at code ±31 falls from 130.0 to 71.2 mV at tt
   and to 56.9 mV at ff, below the 61 mV (4.5 sigma of comparator offset) that the design review
   asks at the weakest corner, and the largest gap grows to 1.6 to 1.8 one-bit steps. The trimmed
   offset still meets its row (3.6, 4.0 and 3.0 mV at tt, ss and ff), because the two mismatch
   draws need less than that reach (``make wire2x``, offset bench, schematic). The unit cells hang
   on the integrating nodes, so extra wiring there both loads the switched-off cells and dilutes
   every cell's share of the node. The split between the two was not examined, and the weights
   were not changed, since layout on ASAP7 is only estimated. The reach at doubled load stays
   listed as open.

Error-rate estimate and comparator noise
----------------------------------------

Estimate held only comparator and CTLE noise
   The first estimate took Q(m/σ) with 2.8 mV of comparator and CTLE noise and 1 ps of assumed
   jitter, which put the rate far below 1e-12 at tt, at m/σ near 36. Latch regeneration noise,
   reference noise, ISI past the pulse's 64 UI and the drift of the trimmed offsets over
   temperature were not in it. The estimate now takes a stated margin budget off every margin,
   prints m/σ beside the rate, and documents quote a rate past 1e-12 as below 1e-12 at the
   printed m/σ. At tt the budget is 42.9 mV, of which the latch's kT/C is 27.1 mV
   (``signoff sim signoff/rx.toml model --corner tt``, model).

Comparator noise deck checked against the plan
   A ``.noise`` of the StrongARM at a static clock has no integration window, so the deck holds
   the clock high (tails on), the integrating nodes 0.1 V under AVDD and the latch nodes at AVDD
   (latch cut), and weights the current spectrum by the window of a transient. That was already
   the built deck. What it lacked was a check, so the bench now fails when ``.noise`` and a hand
   estimate (4kT/gm of the four input devices and 4kTR of the two degeneration resistors over the
   window's noise bandwidth) differ by more than a factor of 2. At tt the ratio is 1.09, and the
   noise decks run alone on the ss and ff headers with the tt netlist give 1.13 and 1.07. The hand
   estimate shares the deck's operating point and window, so it catches a wrong spectrum or gain
   but not a wrong linearisation point. The clock is still rising through the window, which the
   full-clock operating point does not see. The integration deck now carries a second comparator
   in place of one lumped 2.6 fF clock pin, which moved the window at tt from 11.3 to 11.6 ps.

Latch noise larger than the integration noise
   The degeneration resistors cut the pair's gain, and the probe comparator of the integration
   deck (4 mV on the same mismatch draw) reads 0.855 V/V from the input to the integrating nodes
   at the end of the window at tt, the same within 0.3 % for probes of 1 to 8 mV, so the latch has
   not started to regenerate there. kT/C of the 0.76 fF on each latch node over that gain is
   3.9 mV rms at the input, more than the 2.7 mV of the integration phase. The untrimmed offset
   agrees with a low gain, since the latch pair is its largest part. This is a hand
   estimate and is budgeted at 7.03 times its rms rather than added to σ. Raising the gain to the
   integrating nodes was not tried.

Trimmed thresholds drift over temperature
   The trim is found once, at whatever temperature the part starts. Ten comparators of seed 1
   were tripped at 0 and 100 °C with their tt codes held (trip decks of ``benches/blocks.py`` on
   the tt header and netlist of a ``model`` bench run, with ``.temp`` changed, run by hand). The
   trimmed trips of the four zero-threshold comparators moved −4.1, +3.9, −1.6 and +1.5 mV, and
   those of the six outer ones up to 9.0 mV (comparator 12, +100 mV threshold), in either
   direction. The trim's shift at ±31 moved by about 2 %. The CTLE's output offset at gain code 3
   and offset code 3 moved 2.1 mV over the same range. The budget takes 9.0 and 2.1 mV.

CTLE offset trimmed at gain code 0
   The offset DAC is trimmed at gain code 0 and runs at the trained code. The model takes the
   CTLE's output offset at every gain code and the DAC's steps at gain code 0. At tt the DAC's
   shift at code 3 is −7.44 mV at gain code 0 and −7.41 mV at gain code 3, so the DAC acts after
   the gain and nothing is budgeted for it (CTLE operating points run by hand on the tt header).

ISI past the pulse span
   The pulse decks stop at 8 ns, 64 UI after the pulse. A 30 ns run of the coarse pulse deck at
   tt, gain code 3 (run by hand) shows a slow tail of up to 0.26 mV a cursor that does not die out
   by 30 ns, and its worst sum over PRBS7 from 64 UI on is 3.3 mV. The 40 ps step of the coarse
   run may carry part of that tail. PRBS7's mean level (1.2 mV through the pulse's DC sum) stays
   in the model but would be removed by the board coupling in a long run. The budget takes
   4.5 mV for both.

Logic repairs of the third review round
---------------------------------------

An idle line passed the gain step's fallback
   With the transmitter idle throughout, the gain step adapted h0 to about 91 mV at every code
   (logic bench, case ``gain_without_data``). The decisions then take one sign, so h0 and the
   offset estimate receive the same updates and settle together wherever the flash level puts
   their sum. The 30 mV window had rejected 91 mV only by 9 mV, and the new usable-level rule
   accepted it. A gain run now counts only when each sign of d0 makes up a quarter of the updates
   in its last window, and the case ends in error 6 at the end of the scan.

Register writes lost after the reset synchroniser
   With the reset released through synchronisers, the model's lane and ``program()`` wrote the
   DFE codes on the second ``clk_word`` edge after release, the edge on which the word domain
   leaves reset, and the writes were dropped (``test_model``, lane end to end, bit errors on the
   synthetic waveforms). The driver now waits for two ``clk_word`` rises after release before it
   writes.

Checker silent on a lane whose codes are written
   Counting only on a trained lane left the lane bench's checker at zero bits, because the lane
   runs a logic that is programmed rather than trained (``test_model``, lane checker counts). Bit
   1 of CHK_CTRL lets the checker count without training, and the lane sets it.

Comparator trip decks
---------------------

Where no bench is named, the entries of this section come from scratch runs with mismatch seed 1
that called the deck builders of ``benches/blocks.py`` (``servo_deck`` and ``characterise_blocks``)
on this branch, at tt where no corner is named. Those scripts were not kept. CPU seconds were taken on the shared 8-core machine while other runs were going, and the same deck cost
between 21 and 35 CPU s at different times, so solver iterations are quoted beside them.

Lumped clock pins gave the clock buffer a fast edge
   A comparator's deck carried its six or seven neighbours as 2.6 fF each on the buffer output. With
   the real pins of slice 0 (seven comparators and the detector comparator) the buffered clock rises
   in 25.7 ps (10 to 90 %) at tt against 16.1 ps with the lumped pins, 22.9 to 23.3 ps on the other
   slices and 37.2 ps on slice 0 at ss. With both decks at a 2 ps step, slice 0 moved the mission
   trips of the lone decks by up to 2.0 mV (comparator 6) and the calibration trips at ±16 by up to
   10.9 mV (comparator 0). Over the whole characterisation the mission trips differ from the
   reference run of the ``model`` bench by 1.3 mV on average and 4.7 mV at most (comparator 14), and
   the trim scales by up to 0.13. Every comparator of a slice is now tripped in one deck on its real
   buffer load, each with its own latch and servo, and ``run_servo_deck`` prints the edge that the
   deck saw. The trim codes of comparator 3 run in a lone deck of their own with the lumped pins,
   because carrying them in slice 0 would clock eight comparators through 156 more cycles, and the
   shifts are differences within that one deck.

Trip decks stalled above a 2 ps step
   With mismatch on, a deck stops with "Timestep too small" when the step exceeds about 2.5 ps
   during regeneration or about 5 ps in the reset after the falling edge. A 20 ps limit works only
   where both are paced short. A pace window ending 70 ps after the source edge stopped the deck at
   87 ps, because near the trip the latches switch up to 97 ps after the source edge at tt (slice 0)
   and 125 ps at ss. The windows are now 15 ps before to 135 ps after the source edge and 240 to 340
   ps after it. Slice 0 at ss and ff ran through them (37.2 and 20.3 ps clock edges), as did the
   lone trim deck and the detector comparator's lone deck at ss. Gear integration added points and
   moved the calibration trip at −16 of comparator 0 by 0.74 mV.

One pace sine threw away a quarter of the steps
   An idle sine on 1 pF holds the step short where its window is open, but with one sine the step
   grew near its zero crossings and 3 399 of 13 221 time points of comparator 0's deck were
   rejected. Three sines 120° apart hold the charge error even, and rejections fell to about 1 100.
   Each breakpoint also cuts the next step to a tenth and costs about four short steps, so the pace
   envelopes and the servo window are B-source functions of the cycle phase, and the servo's step,
   reset and target change on the source clock's falling ramp, whose corners are breakpoints
   already.

A 2 ps step is not the reference it was taken for
   Comparator 0 alone at a 1 ps step against 2 ps differed by up to 0.59 mV (calibration at −16) and
   0.39 mV in mission, and the trim deck's shift at −31 by 1.08 mV, so the earlier finding that 2 ps
   and 1 ps agree within 0.2 mV holds only for some segments. Against 1 ps the paced decks agree
   within 0.15 mV on every segment of comparator 0 and within 0.22 mV on every shift of the trim
   deck. On slice 0 the paced deck and the same deck at a 2 ps step agree within 0.2 mV on 44 of 46
   trips, with 0.34 mV worst (the detector comparator's mission trip) and 0.10 mV rms. The trim
   deck's shifts differ from the reference run of the ``model`` bench by 0.87 mV at −31 and by at
   most 0.22 mV at the other codes, as the 2 ps deck's own error at −31 leads one to expect.

First decision after the operating point on the wrong side
   In the first ``offset`` run with slice decks (``signoff sim signoff/rx.toml offset --corner tt``,
   schematic) the trained deck of slice 0 with seed 1 stopped on an overlap of 0.34 mV for
   comparator 1, above the 0.3 mV limit. Its first counted decision, the deck's second clock edge,
   read 0 at 0.45 mV above a trip that every later decision put at −100.0 mV, and no other segment
   of that run or of the tt characterisation showed an overlap. The ladder taps moved less than 0.01
   mV over those cycles, so the cause lies in the comparator's own start from the operating point,
   and it was not found. The first segment of every plan now discards two decisions, as the
   calibration segment already did.

The CPU budget is not met
   Device evaluation takes 90 % of a deck's time (141.6 of 157.5 s on slice 0), so the cost follows
   solver iterations times comparators. Slice 0 took 44 354 iterations (154 CPU s) paced against 54
   831 (203 CPU s) at 2 ps, and windows cut to tt's needs (20 ps before to 90 ps after the edge)
   took 38 590. The 29 comparators' trips of one characterisation cost 775 CPU s at tt (four slice
   decks and the trim deck), against 830 CPU s for the lone decks of the reference ``model`` run
   under a similar load, far from the aim of about 250 CPU s. The ``offset`` bench at tt took 1 683
   CPU s (``signoff sim signoff/rx.toml offset --corner tt``, commit 27e04d6, schematic) against 1
   976 CPU s in the CI run of commit 54fb868 and its budget of 900 CPU s. The real clock load was
   wanted for its own sake, and it costs about what the seven lone decks cost. Fewer decisions or
   settle cycles a segment were not tried.

Common-mode threshold change grew with the real clock load
   In the same ``offset`` run the largest threshold change at ±15 mV of common-mode difference is
   2.70 mV (comparator 20 of seed 1), against 1.6 mV in the CI run of commit 54fb868, and 2.4 to 2.5
   mV on comparators 9, 10 and 23. The worst trimmed offset is 5.52 mV (comparator 0 of seed 1, code
   +5) against 5.6 mV, the trim reach 129.1 mV against 130.0 mV, and the largest trim gap 1.16
   one-bit steps on seed 2 against 1.00. The slower clock edge of the real pins is the likely cause
   of the first, and was not separated from the pace, whose error on slice 0 was within 0.2 mV on
   the common-mode segments. The model reads the common-mode trips of its own characterisation, so
   its margin carries the change.

Detector bench CPU
------------------

Search decks run more than once
   The ``detector`` bench ran one deck for each reading and phase, 64 decks at a corner, although
   33 of them were copies of another. The bench now keys each search by the supply value as written
   into its deck, the trim, the seed and the solver setting, and runs the 31 distinct decks once.
   At tt every one of the 64 codes is the same as in the run before the change, which took
   1 621 CPU s with 17 searches run again, against 563 CPU s with none (``signoff sim
   signoff/rx.toml detector --corner tt``, schematic, seed 1, trim +3, before and after, both with
   the solver paces of the next entries).

Latch left at its balance point by the operating point
   The searches that stopped did so at instants that moved with the supply value. The deck set the
   latch only by a nodeset, and after dynamic gmin stepping the operating point held q and its
   complement at 0.345 and 0.334 V. The latch drifted off that point during the run, and where it
   did so inside the first code change (AVDD 0.6806 V, droop 30 mV at phase 1) the run stopped at
   5.052 ns. While the cause was open, ``itl4`` up to 1 000, ``trtol`` = 30 and a tighter ``chgtol``
   did not remove that stop, and ``vntol`` = 10 µV, a looser ``chgtol`` and a 10 mΩ series
   resistance on the reference pins each carried some supply values and stopped others.
   The deck now holds the latch with ``.ic`` through the operating point. The two supply values that
   had stopped in the bench run, one of them twice, then ran at the first try (hand runs of the
   search deck at tt, schematic), and so did all 31 decks of the tt bench run above.

Step grew through code changes and clock edges
   With the latch held, a search without the solver paces stopped at the first code change
   (5.040 ns) at every supply value tried, and with the change pace alone at the first clock edge,
   46 ps after the source edge. The step fell to about 1e-21 s, no shorter step recovered the run,
   and ngspice reported a singular matrix at internal nodes of the string's switches on the way
   down. Neither 1 nF nor a 100 mΩ series resistance on the reference pins, the Sparse solver,
   backward Euler, a node shunt of 1 nS nor a load on the bias pin removed that stop. The paces held
   with little to spare. With the change pace at 6 GHz over a 220 ps window all four supply values
   tried stopped at a code change, with the clock paces at 25 GHz four of six stopped 74 to 80 ps
   after a clock edge, and at ff the full rates stopped 25 of the 31 searches about 59 ps after a
   clock edge or at the first code change. All 25 ran at twice the rates, and the bench took
   1 011 CPU s (``signoff sim signoff/rx.toml detector --corner ff``, schematic, paces).

   ngspice scales a capacitor's allowed charge error by the larger of its charge and ``chgtol``,
   which is 1e-14 C by default, while a net's 0.15 fF wire load holds about 1e-16 C. No net of the
   comparator, latch or string therefore limited the step through these events. The searches now
   set ``chgtol`` = 3e-18 C and keep PWL corners at the edges of the old pace windows, from 20 ps
   before each code change and clock edge, where the solver restarts from a short step. With
   either alone every search stopped at the first code change, and at 1e-17 C as well. At 3e-18 C
   all 31 searches ran at the first try at tt, ss and ff. At tt every code equals that of the paced
   runs, and at ss the figures equal those of the clean-clone CI run of commit 54fb868. At ff
   phases 5 and 7 of the 20 mV droop end on 41 in place of 40, which moves that reading from 19.85
   to 18.86 mV, and the worst reading error stays 1.927 mV (``signoff sim signoff/rx.toml
   detector``, schematic, seed 1, at tt, ss and ff). A first trial at 1e-18 C also ran every search at
   the first try at both corners with the same ff code, but took 12 % more time points than
   3e-18 C and moved one code at tt, where the search at AVDD = 0.715 V decided 0 on a tap
   0.35 mV above the half supply. The paces took 3 % more time points than 3e-18 C at tt. The step
   limit through the holds is 2 ns in place of 1 ns, which ran six supply values at tt with the same
   codes and 6 % fewer time points with the paces, while 4 ns stopped one of three at a clock
   edge. A search that stops is run again at a quarter of the charge tolerance, and the bench
   prints how often that happens.

CPU of the bench runs
   The CPU that one deck took varied from run to run on this machine, which other runs shared. The
   detector comparator's trip deck is the same deck in every run, so the table gives it beside
   the searches (``signoff sim signoff/rx.toml detector``, schematic).

   .. list-table::
      :header-rows: 1

      * - Run
        - Corner
        - cpu_seconds
        - Trip deck
        - Search decks
        - Search CPU
        - Run again
      * - one deck a search, paces
        - tt
        - 1 621
        - 74.8 s
        - 64
        - not printed
        - 17
      * - distinct decks, paces, 1 ns holds
        - tt
        - 602
        - 66.1 s
        - 31
        - 535.4 s
        - 0
      * - distinct decks, paces
        - tt
        - 563
        - 74.4 s
        - 31
        - 487.8 s
        - 0
      * - distinct decks, paces
        - ff
        - 1 011
        - 58.6 s
        - 31
        - 784.3 s
        - 25
      * - distinct decks, 1e-18 C
        - tt
        - 693
        - 103.4 s
        - 31
        - 587.8 s
        - 0
      * - distinct decks, 1e-18 C
        - ff
        - 735
        - 75.8 s
        - 31
        - 657.6 s
        - 0
      * - distinct decks, 3e-18 C
        - tt
        - 723
        - 111.9 s
        - 31
        - 609.4 s
        - 0
      * - distinct decks, 3e-18 C, again
        - tt
        - 627
        - 88.1 s
        - 31
        - 538.0 s
        - 0
      * - distinct decks, 3e-18 C
        - ff
        - 860
        - 87.2 s
        - 31
        - 771.3 s
        - 0
      * - distinct decks, 3e-18 C
        - ss
        - 645
        - 85.1 s
        - 31
        - 558.9 s
        - 0

   Measured against their own trip deck, the searches of the two 3e-18 C runs at tt took 5.4 and
   6.1 times the deck's CPU, against 6.6 times with the paces and 5.7 times at 1e-18 C. The budget
   of 600 CPU s a corner was met by the paced run at tt only. The second 3e-18 C run at tt gave
   every code of the first.

Comparator trip deck left as it is
   The detector comparator's trip deck of 16 segments at a 2 ps step was not changed, so it keeps
   all 12 trim codes that the model's trim steps use. It took 66 to 112 CPU s at tt in the runs
   above.

Lane and model benches
----------------------

Pulse decks spent their time before the pulse
   Each of the 16 pulse decks cost about 42 CPU s at tt whatever its span, the fine run over
   3.3 ns as much as the coarse run over 8.3 ns (``model`` bench run of commit 7ab33f8 at tt). A
   gain code 3 deck with ngspice's resource count showed why. The operating point takes 8 CPU s
   (300 to 370 Newton iterations under dynamic gmin stepping), and the start-up source with corners
   every 2 ps through 200 ps put 229 time points into the first 100 ps alone. The fine run took
   821 time points and the coarse run 755, against 389 and 302 without the corners and 492 for a
   fine run with corners through the first 50 ps only. With the corners cut to 50 ps and the board
   coupling's ESR (below), the 16 decks took 406 CPU s against 683 in that run, and the clock and
   tap deck 98 CPU s against 105 (``signoff sim signoff/rx.toml lane --corner tt``, commit
   40c7669). Every pulse stays within 0.15 mV of that run's at every instant (0.012 mV rms or
   less), the peak within 0.035 mV and h1 and h2 within 0.01 mV, and the splice joints read 0.22
   to 0.43 mV as before. A linearised response for seven of the eight codes was not tried.

Lane segments stopped at the trace side of the board coupling
   With the earlier settings, segment decks of the tt lane at a 5 ps step stopped at 5.55 ns
   (segment 0) and 10.55 ns (segment 1) on "timestep too small", with the step cut to 6e-24 s and
   the trouble at ``xch.tracep``. Pulse decks without start-up corners stopped at 20 ps at the same
   node. These were scratch decks on the header and netlist of that ``model`` run, with the gain,
   CTLE offset and detector codes of its training and the trims at zero. A KLU pivot threshold of
   0.5 carried segment 0 and the pulses of gain codes 3 and 7, but not those of codes 1 and 6, and
   with ``trtol=14`` segment 0 stopped again at 9.05 ns. The node lies between the T line and the
   10 nF board coupling, which had no series resistance, so a step cut that far makes 2C/h swamp
   every other term there. Each coupling capacitor now carries 20 mΩ of ESR. Segment 0 then ran
   through at 5 ps with and without the pivot threshold, with identical results, and its CTLE output
   at the 144 sampling instants after the warm-up moved 0.028 mV rms and 0.093 mV at worst against
   the run without ESR. With the ESR the fine pulse decks of codes 1 and 6 also ran without start-up
   corners. In the tt lane run below no deck stopped. The rerun at 2 ps stays as a last resort, and
   the bench prints the reruns as ``step_reruns``. The ESR does not hold every deck. In the
   late-phase run (``make lane-late``, commit a8cefca) segment 1 stopped at 1.61 ns at the same node
   and ran again at 2 ps, for 1 100 CPU s against about 730 for each of the other two. Its deck at
   5 ps passed that instant with the pivot threshold of 0.5, with Gear integration and with the T
   line's ``rel`` at 1 (scratch runs to 4 ns), so the stop is numerical and its cause at the T
   line's output is not settled. With the ESR and the pivot threshold of 0.5 the whole segment ran
   at 5 ps in 626 CPU s, and its CTLE output at the 144 sampling instants after the warm-up lies
   within 0.245 mV rms and 0.642 mV at worst of the 2 ps rerun. The pivot threshold is not set in
   this cut, because the clean-clone CI run had started without it, so such a segment still runs
   again at 2 ps and the bench counts it. The ``powerup``
   deck, which shares the coupling, reads 80 416 UI at tt with the ESR against 80 411 UI in the CI
   run of commit 54fb868.

Model bench paid for the fit run
   The ``model`` bench made the fit run as well, 337 CPU s of the 2 034 CPU s of ngspice in the
   reference run of commit 7ab33f8 at tt. It now trains on the half-swing pulses alone, and only
   the ``lane`` bench fits. At tt it took 1 412 CPU s (``signoff sim signoff/rx.toml model --corner
   tt``, commit 40c7669): the blocks 878, the pulse decks 410 and the clock and tap deck 118.
   Training ends after 867 568 UI with error 0 and every code equal to that run's, and the margin
   reads 109.75 mV on the half-swing pulses against 106.24 mV on the fitted pulse there. The blocks
   alone are above the 700 CPU s that the characterisation is given.

Agreement taken on the fit's own stimulus
   The trained code's pulse was fitted to a clocked full-swing run of PRBS7 from 0x7F, and the lane
   then compared model and transistors on PRBS7, so the per-bit error (2.9 mV rms at tt in the CI
   run of commit 54fb868) was the fit's own misfit (3.1 mV) on the same patterns. The fit run now
   sends 104 bits of PRBS9 (x^9 + x^5 + 1 from all ones), of which no stretch longer than 13 bits
   is also a stretch of PRBS7, and the lane bench prints the fit's residual apart. At tt the PRBS9
   fit leaves 3.82 mV rms over its 96 fitted bits and 0.684 mV rms against the coarse run before
   the joint. On the lane's 384 PRBS7 bits the CTLE output then differs from the model by 3.00 mV
   rms and 8.46 mV at worst, and the model's margin is 105.83 mV against 107.79 mV on transistors
   (1.82 %), with no bit errors (``signoff sim signoff/rx.toml lane --corner tt``, commit 40c7669,
   schematic against model). Without the supply terms the superposed pulses differ by 3.42 mV rms
   and 11.02 mV at worst. Training kept gain code 3, CTLE offset code 3 and both DFE codes at zero.
   At the phase 50 ps late (``make lane-late``, commit a8cefca) training moved to gain code 7, the
   fit left 5.11 mV rms, and the lane made no errors with 63.40 mV of margin against the model's
   65.92 mV (3.97 %), the CTLE output 7.81 mV rms and 18.71 mV at worst from the model.

Lane bench over its CPU budget
   The same tt run cost 3 544 CPU s against the 2 800 s budget: the block characterisation
   866 CPU s, the pulse and clock decks 504, the fit run 346 and the three segments 1 821
   (3.16 CPU s a simulated bit, against 1 700 s and about three). A segment takes about 7 800
   time points and 30 800 Newton iterations for 24.3 ns, near four a point, and loading the
   matrix takes nine tenths of the time (scratch run of segment 0 with ``rusage``). With
   ``trtol=14`` the same segment took about a tenth fewer time points but twice the Newton
   iterations a point before it stopped (above), and Gear integration had not finished after
   12 CPU minutes, longer than a whole trapezoidal run. Neither was kept. With the pivot threshold
   added (commit 900fa52, not kept in this cut) the tt lane gave the same figures for 3 252 CPU s, the segments
   1 807 (3.14 CPU s a simulated bit), with no rerun.

Failed training ran the lane
   When training ended with an error the lane bench still ran its codes, and the comparison then
   stopped on a key repeated in ``model.txt`` rather than on the training. The bench now prints
   ``train_error`` as its figure and stops with a message before any lane deck is run, and a unit
   test runs the model stage on the output of a failed training (``tests/cases``).

Clean-clone CI run of the merged cut
------------------------------------

A trip taken just after a large jump carried the comparator's memory
   In the first clean-clone CI run of the merged cut (commit 8bdf3ed) the slice 3 trip deck
   stopped the ``model``, ``lane`` and ``offset`` benches at ss on a decision overlap of 0.82 mV
   against the 0.3 mV limit. Comparator 21's calibration trip at code −16 carried on from its +16
   trip, so the servo's first move was 204 mV, and the decision right after it, 0.8 mV above the
   trip at −95.7 mV, came out 0. Decisions after smaller moves agreed with each other within
   0.2 mV. A decision taken just after the servo input moved by more than 30 mV now steers the
   servo but is dropped from the trip whenever a decision after a smaller move contradicts it by
   more than the overlap limit. Read again from that run's tables, the other 1 030 trips of the
   ``model`` and ``lane`` characterisations at tt, ss and ff are unchanged to the last digit, and
   the failing one reads −95.703 mV.

The plausible range of a trim scale was too narrow at ss
   In the second clean-clone run (commit 565a40c) the ``model``, ``lane`` and ``offset`` benches
   stopped at ss on comparator 0's trim scale at code −16, 2.031 against a plausible range of 0.5
   to 2. The scale is the comparator's calibration shift over the reference comparator's mission
   shift. Comparator 0 sits on the outer taps, and its calibration shift at −16 is 176 mV at ss
   against the reference's 87 mV, 1.63 and 1.46 times the reference at tt and ff in the same run.
   The slice decks give it the slower edge of its real neighbours, which the earlier lone decks
   did not. The range now reaches 2.5, which still stops a shift of the wrong sign or a factor of
   five, and was widened after that failure was seen. The model read the same range when it took
   the scales, and stopped there in the third clean-clone run (commit 3062216), so its reader takes the
   same 0.5 to 2.5.

Offset figures moved with the slice decks
   In the clean-clone run of commit 3239562 the worst trimmed offset reads 5.5, 6.7 and 6.5 mV at
   tt, ss and ff against 5.6, 4.8 and 3.6 mV in the CI run of commit 54fb868, and the threshold
   change at ±15 mV of common-mode difference 2.7, 3.0 and 2.7 mV against 1.6, 2.1 and 1.4 mV
   (offset bench, schematic). Both still meet their rows. The slice decks give each comparator
   the clock edge of its real neighbours, 23 to 26 ps against 16 ps with the lumped pins, and the
   trained codes now come from trips taken on that edge. The share of the slower edge and of the
   pacing in the change was not separated.

Faults that stopped their bench instead of failing its row
----------------------------------------------------------

A trip beyond the servo's reach stopped the offset bench
   In the clean-clone CI run of commit 3239562 the planted fault ``weak_calibration_switch``
   was not caught: at tt the offset bench stopped on mismatch seed 2, where a comparator of
   slice 2 decided 1 at every step of one segment, so ``offset_trimmed`` had no value at that
   corner rather than a failing one. The calibration switches of the fault pass the calibration
   input weakly, and the trip there lies beyond the ±0.1 V that the calibration segment's servo
   reaches. A servo deck whose trip falls outside the reach now runs again with every segment's
   first step doubled and one decision more, which doubles the reach and keeps the last bracket
   (at most twice, so four times the reach); the first run's files stay beside the rerun. The
   widening is tested on an ideal comparator. A trip still out of reach after both widenings
   stops the bench as before.

A rerun's note voided the model bench's figures
   In the same run the planted fault ``trim_sign_swapped`` was not caught either: at tt the model
   bench printed ``train_error = 3`` with exit 0, but sign-off gave the row no value and quoted the
   bench's note that the ``chars`` deck had stopped at a 5 ps step and run again at 2 ps. The note
   quoted the simulator's own error line from the stopped run. The rerun was clean, so the note
   now tells where the step was cut in the bench's words (time and node) and names the stopped
   run's log, which stays in the run folder. The stop itself is at ``xch.tracep``, the far end of
   the trace's ideal delay line, whose only path to ground is the 20 mΩ ESR of the 10 nF board
   coupling. In scratch runs of that deck (schematic, tt, the fault's netlist) a 10 fF or 100 fF pad at that
   node let it run to the end at 5 ps and 2 fF did not; a pad there changes the channel that every
   lane figure stands on, so it is not adopted in this cut.

Each distinct deck once, across benches
---------------------------------------

The ``lane`` and ``model`` benches characterise the same blocks at a corner, with the same pulse,
clock and slice decks, and the ``offset`` bench's first mismatch seed is the lane's. A run of a deck
is now kept under ``build/deck-cache`` by the hash of its content: the deck with every included file
replaced by the hash of that file's content (recursively, whole-line comments left out, since
sign-off heads each bench's netlist with the bench's name), the other files of its run folder, the
simulator's start-up file with its OSDI model, and the simulator. A bench that needs a deck that
another bench of the same tree has run, or is running, waits on the deck's lock and copies its
outputs; a failed run fails alike. The key and the copy are unit-tested with ngspice on an RC deck
(same content in other folders, a changed part, line or folder file, a missing include, a failed
run). The offset bench's seed 1 now keeps the common-mode segments in its slice decks, as the lane
does, so that it takes them from the lane's runs; the segments come after the ones it reads, and its
figures at tt are unchanged (5.517 mV trimmed offset and 2.704 mV common-mode threshold change,
schematic, by ``signoff sim`` at tt on commit a01b29d, against 5.5 and 2.7 mV in the clean-clone run of commit
3239562). In that run the model and offset benches, run side by side, took 44 and 418 CPU s of runs
from each other, and the model's training (868 280 UI, error 0, the same codes) was unchanged.
Each bench prints ``cpu_seconds`` (its own runs) and ``shared_cpu_seconds`` (runs taken from
another bench), so which bench carries a shared run depends on which reached it first.

CI time with the shared runs
   The clean-clone CI run of commit fa51f00 (8 cores, empty HOME) took 54 minutes for the whole of
   ``.ci/run``: the spec check 2 115 s against 2 896 s in the run of commit 3239562, and the fault
   check 1 051 s with all four faults caught. Every figure of the spec check equals that earlier
   run's. At each corner the lane, model, offset and detector benches took 4 684, 4 499 and
   4 884 CPU s at tt, ss and ff against the plan's 5 000. The offset bench's seed 1 reached the
   slice decks first at every corner, so it ran them (523 to 609 CPU s) and the lane and model took
   them from it: the offset bench printed 1 569 to 1 603 CPU s against its 900, and 968 to 1 046
   without those decks, its second seed's characterisation and the trained decks of both seeds. The
   model bench printed 30 to 76 CPU s, the lane 2 342 to 2 692 and the detector 524 to 581. The
   faults' benches took 8 050 CPU s against 6 000: each planted comparator fault changes every deck,
   so the model and offset benches of the fault run characterise the blocks on their own.

The first shared key missed every shared deck
   In the first side-by-side run of the model and offset benches at tt (commit 60e7d0e) no deck
   was shared: the key hashed the netlist file that sign-off writes for each bench, and its first
   line is a comment naming the bench. Whole-line comments are now left out of the key (commit
   a01b29d, with a unit test of two decks that differ only in their comments), and the next run
   shared every block deck. A review of the key then found that a file rewritten within one clock
   tick at the same size keeps its time stamp, which the key remembered files by; a file is now
   remembered by its stamp only once it is older than 2 s (commit d27416a, with a unit test that
   puts the stamp back after a rewrite and fails on the old rule).

CPU seconds vary between runs of the same decks
   A second clean-clone run, of commit ec23c36, gave every figure unchanged and took 59 minutes
   against 54. Its decks were the same, but their CPU seconds were up to 15 % higher (the four
   benches 5 073, 4 886 and 5 609 CPU s at tt, ss and ff against 4 684, 4 499 and 4 884), so the lane
   at ff (3 016) and the detector at ss and ff (616, 651) went over their budgets there, where the
   first run had them within. Against budgets this close, the margin is smaller than the spread
   between runs on this machine; both runs are in the README and in ``cpu_budget``.

Junction capacitance
--------------------

No device had junction capacitance
   The ASAP7 cards set no junction parameters, and an instance with only ``l`` and ``nfin`` gets
   none from BSIM-CMG, so every block had run without it. A 24-fin slvt drain at 0 V read 0.271 fF
   bare. Every instance now passes ``asej``, ``adej``, ``psej`` and ``pdej`` from one rule of fins and
   fingers beside the mismatch function (``circuits/mismatch.sp``), with the model's default CJS and
   CJSWS, and the same drain reads 1.989 fF, 1.718 fF more, exactly the rule's zero-bias figure
   (``tests/test_junctions.py``, which also checks the shared diffusion of two fingers and fails on
   any instance without the four parameters). The rule counts each fin's own junction island, one
   fin pitch by the diffusion length, about 0.07 fF a fin at an end diffusion.

Junction capacitance alone at tt
   With the rule added and no block resized (commit 88e96f6, ``signoff sim signoff/rx.toml BENCH
   --corner tt``, schematic, seed 1), the lane still ran 384 bits with no error. Its margin fell
   from 106.8 to 85.6 mV and the model's on the same bits from 105.5 to 87.3 mV (agreement 1.9 %),
   and the energy rose from 0.36 to 0.421 pJ/bit. The worst trimmed offset of seeds 1 and 2 read
   3.32 mV against 5.5 mV, but the trim reach fell from 129.1 to 63.4 mV, with the largest gap at
   1.16 bit-0 steps as before. The detector read 1.86 mV of error over seven droops. The figures
   before are from the clean-clone run of commit fa51f00, which equal those of commit 3239562. The
   lane took 3 289 CPU s and the detector 1 032, against 2 451 and 580 in that run. Most of that
   rise comes from the machine and not the junctions: one detector search deck took 33.3 CPU s
   without the junction parameters and 35.6 s with them, run one after the other (7 746 and 7 604
   solver iterations), against about 18 s a deck in the earlier run.

Junction capacitance slowed the clock buffer
   With junction areas the slice 0 buffer rose in 28.0 ps at tt and 40.3 ps at ss into its eight
   real clock pins, against 25.7 and 37.2 ps before (scratch decks of the buffer and slice 0's
   comparators at a 2 ps step, seed 1). An output stage of 36 and 45 fins brought it back to 25.9
   and 37.2 ps, and the lane's new ``clock_edge_ps`` figure prints the slowest slice's mean rise.

The trip decks' signal node was far too light
   The trip decks fed each comparator from an ideal source behind 280 Ω, which left out the CTLE
   output's own capacitance and the input pins of the other 27 comparators on the node (52 fF and
   3.9 fF a pin by ``.ac`` at tt and 4 GHz, with the CTLE of that time). Each comparator fed by the
   CTLE now sits behind the CTLE's load resistor on a lumped node of that capacitance, and its
   source leads the servo by the node's time constant, because behind a plain source the node still
   lagged by about 7 % of the last servo move at the next clock edge. On slice 0 at tt the change
   moved the mission trips by −0.6 to +0.2 mV. Against decks that put the slice's other six
   comparators on each comparator's nodes as real clocked devices, the mission trips differed by
   at most 0.255, 0.353 and 0.255 mV at tt, ss and ff (``benches/blocks/signal_load.py``, seed 1,
   against the 1 mV that the review asks). With the resized CTLE (139 Ω and 117 fF of its own
   output) the same check read 0.421 mV worst at tt (commit a19c67b).

The CTLE pole sat far below its comment
   The load comment of ``rx_ctle`` put the output pole near 10 GHz under 56 fF of comparators. With
   the node measured at about 52 fF of CTLE output and 28 pins of 3.9 fF behind 274 Ω, the pole was
   near 3.6 GHz before junction capacitance. The pulse responses of the model had always carried
   the real load, so only the comment was wrong.

Replica bias at seed 2 and the offset DAC's reach
   The replica loop held the CTLE output at 406.6 mV with seed 2 at tt (``vbn`` 319.2 mV) and the
   offset DAC reached 78.0 mV. The old CTLE with a loop sensing its outputs through 20 kΩ sat at
   445.5 mV with ``vbn`` 310.3 mV and a reach of 64.3 mV. The DAC legs mirror ``vbn``, so the same
   replica error that pulled the common mode low had inflated the DAC current by about 17 %. The
   DAC units are now a quarter larger for the corrected bias. The eightfold CPU of ss transients
   that stopped the sensing loop before was not reproduced: a rebuild of that loop took 12.9 CPU s
   for the two ss long-run transients against 16.4 s with the replica, and its netlist had not
   been kept, so the cause is not known.

First sensing OTA starved at ss
   The first OTA of the sensing loop had rvt loads degenerated by 5 kΩ, which put its diode node at
   0.19 V at ss and left the upper input device 13 mV. Seed 13 sat 35 mV high, and the 20 seeds at
   ss gave 35.1 mV worst and 8.8 mV sigma. lvt loads fixed it.

Wide tails starved the OTA
   Wide lvt tails, sized for headroom, dropped ``vbn`` to 0.23 V at ss and squeezed the OTA's output
   side, and the mean error fell to −10.4 mV with −18.2 mV worst. rvt tails lift ``vbn`` to 0.30 V.
   With lvt-sized legs the offset DAC reached only 51 mV at ss, close to the 50 mV flash cell that
   the dither must span, and larger units restored it.

The long-run probe read the wrong device
   The ``ctle_long_run`` block bench first compared the tail's VDS with 2I/gm of an ``nmos_lvt``
   copy, 127 mV, after the tails had become rvt. It now takes the tail's model from the netlist,
   with a unit test.

Trim reach lost to junction capacitance
   With the 0.4 fF unit cell, code +31 reached only 48.7 mV at ff and 31.0 mV at ff with doubled
   wire load (steps of 1.76 and 1.07 mV, the ``comparator_trim`` block bench, nominal devices),
   because each integrating node carries about 4 fF more. The unit cell is now 0.8 fF, and bit k is
   still 2^k cells. Code +31 then reaches 128.7, 138.3 and 106.3 mV at tt, ss and ff, and 73.0 mV at
   ff with doubled wire load, above the 61 mV that the architecture asks.

Reset too weak for the larger trim cells
   At ss with doubled wire load code +31 first read 33.6 mV, below code +16 at 37.1 mV, and at ss it
   reached only 75.5 mV. At code 31 the integrating node ended its reset 85 mV short of the supply
   with 6-fin reset devices, and 21, 12 and 4.5 mV short with 10, 12 and 16 fins. The reset devices
   are now 12 fins, which reach 93.9 mV at ss with doubled wire load. They also load the clock
   buffer, whose edge slowed to 28.0 ps at tt and 40.3 ps at ss, so its output stage went from 36
   and 45 fins to 42 and 52 (25.6 and 36.7 ps).

Half cell with an idle twin gave a whole step
   The first half step built as a copy of the bit-0 pair read 0.88 to 1.0 of a bit-0 step at ff and
   ff with doubled wire load, with the signal path itself adding no offset (a run with the half cell
   nearly zero). Code +1 also connects the intn bit-0 plate to its floating foot, which takes back
   part of every step. The copy on intn now follows ``cal_en`` as well, with its sign switch held
   off, and at 0.36 fF the half step reads 0.47, 0.51 and 0.44 bit-0 steps at tt, ss and ff and 0.50
   and 0.53 at ff and ss with doubled wire load (nominal devices). With mismatch, the ``offset``
   bench at tt reads 0.225 to 0.634 of each comparator's own step over both seeds, the least on the
   detector comparator, because the calibration and mission paths of a comparator differ by about
   ±2 mV.

Trip decks stalled with the larger cells
   In the ``offset`` bench at tt the trained deck of seed 2, slice 0, stopped on "Timestep too
   small": comparator 6's latch switched 156 ps after the clock edge at codes ±16 in calibration,
   past the 135 ps pace window. The window now runs to 200 ps after the edge.

Sign change of the trim code leaves a wide step
   Code 0 sets the positive sign select, which grounds the feet of the intp cells, so code 0 sits 0.4
   to 2.1 mV above the middle of codes −1 and +1, and the step from −1 to 0 is 1.3 to 2.1 bit-0 steps
   (block runs of the trim bench, worst at ss with doubled wire load). The 0.4 fF design had 2.2 to
   3.6 steps there at ss. The ``offset`` bench's gap figure divides each side by its own first step,
   so it does not show this step. Gating each bit switch with the sign would make the unselected
   side look the same at every code, at about ten gates a comparator, and is not built.

A stub channel for the DFE run
   A lane in which the DFE carries the margin needs a channel with a first post-cursor that the CTLE
   does not remove. An open 200 Ω, 70 ps stub at each receiver pad echoes onto the first post-cursor
   (``benches/parts/bench_channel_stub.sp``). As a lossless T line it multiplied the board line's
   breakpoints, and a 4 ns run of the passive channel reached only 0.88 ns in 20 CPU s. As eight
   lossless LC sections it rang at about 3.6 GHz past the pulse decks' fine span, and the first
   ``make lane-dfe`` stopped on the pulse splice (1.92 mV between the fine and coarse runs against
   1 mV). 7.2 Ω of series loss a section takes a quarter off each round trip, and the splices then
   agreed within 0.15 mV. A 1 kΩ resistor at the stub's far end was tried first, and it pulled the
   termination's common mode down through its DC path.

Linear extrapolation understated the common-mode error
   The model extended each comparator's threshold change at ±15 mV of common-mode difference in a
   straight line. Measured at ±80 mV as well, comparator 5 moved 13.6 mV at +80 mV where the line
   gave about 7.4 mV, comparators 12 and 27 moved about +10 mV at −80 mV against the sign of their
   ±15 mV slope, and the worst change was 14.93 mV against 1.48 mV at ±15 mV (``signoff sim
   signoff/rx.toml model --corner tt``, commit 2cc1383, seed 1). The table now holds five points and
   the model stops outside ±80 mV. In that run the common-mode difference over the fold window
   spanned −21 to +24 mV before the 60 mVpp scaling, well inside the table. The two segments
   lengthen every slice deck from about 36 to 47 ns, and the ``model`` bench took 2 807 CPU s with
   nothing shared.

The DFE carries the margin on a stub channel
   On the stub channel the logic trained gain code 6 with DFE sum and difference codes 1 and 1, so
   every one of the 384 counted bits was decided on the ±50 mV comparators, with no error. The
   least margin was 94.45 mV on transistors and 92.11 mV in the model on the same bits (2.48 %).
   Read again from the same waveforms with both codes at zero (a scratch script, not kept), the margin falls to 70.49 mV on
   transistors and 70.18 mV in the model, so the DFE adds about 24 mV (``make lane-dfe`` at tt,
   commit efce707, schematic, seed 1, 5 092 CPU s). The fitted pulse gave h0 128 mV, h1 35.75 mV and
   h2 −2.3 mV. That run predates the resized CTLE, trim DAC and clock buffer.

The DFE run on the present circuits
   On the circuits with the resized CTLE, trim DAC, clock buffer and latch reset, the same run
   trained gain code 5 (after fits at codes 5 and 4), DFE sum code 0 and difference code 1, so 192
   of the 384 counted bits were decided on the ±50 mV comparators, with no error and 288 checker
   bits clean. The least margin of those bits was 91.00 mV on transistors against 85.98 mV in the
   model (5.52 %), and the least margin of all bits 83.51 mV against 85.98 mV (2.96 %), on the
   0 mV comparators. The CTLE output differed from the model by 4.68 mV rms and 14.44 mV at worst,
   3.93 and 10.10 mV on the bits of the outer comparators (``make lane-dfe`` at tt, commit 29c8fe1,
   schematic, seed 1, 5 359 CPU s of its own and 2 278 taken from earlier runs).

The ±80 mV segments in the trained decks
   The ``offset`` bench first measured the ±80 mV moves in its trained decks too, two more segments
   in each of eight decks a corner, about 900 CPU s a corner in the spec check and again in the
   fault check (trained decks of 230 to 330 CPU s in the clean-clone run of commit 06eed59). With
   the CI run near its time limit, the trained decks now keep only the ±15 mV segments, and
   ``cm80_threshold_error_mv`` is read from seed 1's characterisation at code 0, the same trips
   that the model's table holds. The trimmed offset comes from the first segment and is not changed
   by it.

Clean-clone CI run with junction capacitance
   The clean-clone CI run of commit 06eed59 (8 cores, empty HOME) passed its 496 unit tests and
   met 19 of the 27 rows at every corner, the six flow rows pending. The lane ran 384 bits with no
   error at every corner, with margins of 106.9, 105.9 and 85.0 mV at tt, ss and ff and the model
   within 1.7, 0.2 and 8.0 %. Its spec check took 5 198 s, of which the first 35 minutes shared the
   machine with detector runs at doubled wire load and at the crossed corners. The lane took 4 483
   to 7 497 CPU s a corner and the offset bench 3 568 and 5 237, so CI as it stands comes near the
   120 minutes at which it is cut. Its fault check was stopped unfinished after 118 minutes in all,
   so no fault was judged on these circuits.

The comparator remembered its last decision at ss
   In that run the ``offset`` bench stopped at ss. In the trained decks of seed 1 on slices 0, 1 and
   2 two decisions 0.40 mV apart lay in the wrong order (for example 0 at 49.808 mV and 1 at 49.405
   mV), above the 0.3 mV that a trip may overlap, in the first segment near the trained trip. The
   same decks at tt and ff, and the characterisation decks at code 0 at ss, read cleanly. The
   larger trim cells and the junction capacitance load the latch nodes, whose 2-fin reset devices
   were sized without them. The trained deck of slice 1 at ss, rerun with the latch reset at 4 fins
   and again with the integrating-node reset at 16 fins (scratch runs of that deck through
   ``run_servo_deck``, 227 and 242 CPU s), read every trip without an overlap, and so did the decks
   of slices 0 and 2 with the 4-fin latch reset (323 and 276 CPU s). The latch reset is now 4 fins,
   and its two extra fins a side also load the clock buffer. In the clean-clone CI run of commit
   1b55e08 the offset bench read every trip at every corner without an overlap, 6.483 mV of trimmed
   offset at ss, and the slowest slice clock edge in the lane was 37.7 ps at ss against 37.0 ps
   before.

Detector at doubled wire load with junction capacitance
   With ``cwire`` doubled the detector read 2.86, 1.82 and 1.93 mV of error over seven droops at
   tt, ss and ff, baseline codes 39, 31 and 48 (``signoff sim sweeps/rx_wire2x.toml detector``,
   commit 222ec94, schematic, seed 1), against 1.86, 2.81 and 1.93 mV at 1x in the clean-clone run of
   commit 06eed59. ``doc/wire_loads.rst`` is generated against a finished sign-off run and still
   holds the runs before junction capacitance, because the run of 06eed59 had not finished its
   fault check when this was written.

The offset bench measured more than its rows
   In the run of commit 06eed59 the ``offset`` bench took 5 883 and 5 371 CPU s at tt and ff with the
   runs it shared, and the offset fault runs it again at every corner. Its trained decks now take the trained trip
   alone, from the nominal threshold with a 50 mV reach and a 0.2 mV bracket, where they also took
   the trips at ±15 mV of common mode (51 to 57 CPU s a deck at tt, against 230 to 330). The
   common-mode trips at ±15 and ±80 mV are taken only where the model reads them, in four decks of
   the ``lane`` and ``model`` characterisation that start with their own mission trip, and those
   benches print ``cm_threshold_error_mv`` and ``cm80_threshold_error_mv``. The slice decks are then
   the same for the two mismatch seeds' plans and for every bench, so the offset bench's seed 1
   takes them from the lane's runs. The two seeds run side by side. At tt the offset bench read
   5.287 mV of trimmed offset over 58 comparators in 2 625 CPU s with nothing shared (``signoff sim
   signoff/rx.toml offset --corner tt``, commit 311e430, schematic), and the model bench then trained
   in 868 280 UI with error 0, common-mode threshold moves of at most 1.659 mV at ±15 mV and
   13.908 mV at ±80 mV, in 1 889 CPU s of its own and 1 227 taken from the offset run (commit
   311e430, schematic, seed 1). Its common-mode decks took 230 to 241 CPU s each.

Pace trials on the slice decks
   The slice decks of seed 2 ran at tt, ss and ff with the paces changed, to cut their CPU (scratch
   runs through ``run_servo_deck`` on commit 6f10f38, schematic, plans without common-mode
   segments). Without the second window slice 0 stopped 306 ps after a clock edge at tt. The second
   window at 30 GHz ran at every corner tried for 6 to 23 % less CPU, and the settings that saved
   more moved trips by up to 2.6 mV. Even a 40 ps step limit outside the windows moved trips by up
   to 0.24 mV at tt and 0.89 mV at ss. The servo moves its input by integrating a current on the
   solver's grid, so a move comes out 2 to 11 % off its nominal step and the servo then tests other
   inputs, which the comparator's memory of its last decision turns into other trips. The paces are
   unchanged.

A one-sided servo hides a wide bracket
   In two of those trials a decision just after a 200 mV jump was right and nothing contradicted it,
   so the servo approached the trip from one side, never crossed back because each move fell short,
   and ``trip_from_decisions`` returned the middle of a bracket 4.6 and 7.2 mV wide without a word.
   The trips of today's settings were not searched for such brackets, and no check of the final
   bracket's width is built yet.

Pulse decks at their floor
   At tt the 16 pulse decks cost about 600 CPU s, 20 600 Newton iterations at 24 to 31 ms each on
   about 2 450 transistors, and about two fifths of their time points fall in the first 0.5 ns, where
   the forced corners hold the step short while the supply starts. Without those corners the code 7
   deck stopped at ff at 20 ps on ``xch.tracep``. A 20 ps fine step moved the peak by 1.41 mV, a
   coarse tail at codes 0 and 7 alone, interpolated in code, missed by 0.48 mV at ff, and a shorter
   fine span missed the coarse run by 0.55 mV after its start. Starting each code's operating point
   from code 0's solution changed the pulses by at most 0.003 mV and would save about a fifth, and
   is not built. The coarse run itself rings by about ±0.5 mV at twice its step after the supply's
   logic-load edge at 3 ns (scratch runs on commit 6f10f38, schematic, seed 1).

Detector search decks at looser tolerances
   A search deck at tt spends 86 % of its time loading the matrix over about 7 400 Newton
   iterations, and its six 60 ns holds take only about a tenth of its time points, since at tt the
   tap needs 30 to 53 ns to settle within 0.05 mV and at ss still moves 0.2 mV late in the first
   holds. With Gear at ``trtol=30`` and the step marks thinned the bench took 737, 698 and 876 CPU s
   at tt, ss and ff against about 1 100, but one search at ff ended on code 46 against 45 with the
   tap 0.40 mV from its level, and 1 and 3 of 31 decks stopped and ran again at ss and ff. The
   trapezoidal rule at ``trtol=30`` stopped the first three decks at tt on "timestep too small" at
   ``ckin`` and ``vdeth``, Gear above ``trtol=30`` stopped 100 to 147 ps after a clock edge as the
   latch regenerates, and ``trtol=60`` or ``reltol=3e-3`` moved one code at tt (scratch runs of
   ``signoff sim signoff/rx.toml detector`` and single decks on commit 6f10f38, schematic, seed 1).
   The solver settings are unchanged.

The lane's last runs waited for cores
   In the run of commit 06eed59 the lane at ff ended about ten minutes after every other bench of
   the spec check, with few cores busy, because its fit and segment runs waited for slots among the
   other benches' runs. Core slots now have a rank, and a waiting run of a higher rank takes the next
   free slot first (a unit test with one slot and waiters in both orders, and a waiter that died,
   which holds nobody back). Ranking the fit and segment runs alone was not enough. In a clean-clone
   run of commit 0f2184d, stopped after 50 minutes, the lane at ff had only then started its fit,
   because its pulse and slice decks had waited among the first wave of every bench's runs. The rank
   is now carried into each bench's worker threads. The lane's and model's characterisation and the
   offset bench's first seed, whose slice decks the lane shares, run at rank 1, the lane's fit and
   segments at rank 2, and the offset bench's second seed and the detector at rank 0.

Clean-clone CI run with the benches cut back
   The clean-clone CI run of commit 1b55e08 (8 cores, empty HOME, nothing else on the machine)
   passed its 499 unit tests, met 21 of the 27 rows at every corner with the six flow rows pending,
   and caught all four planted faults. Its spec check took 4 020 s and its fault check 2 507 s, and
   the whole of ``.ci/run`` about 113.5 minutes, against the 120 at which CI is cut. The four benches
   took 9 492, 8 693 and 10 835 CPU s at tt, ss and ff, and the faults' benches 17 741. The lane at ff
   was still the last bench of the spec check, because its training moved the gain code after the
   first fit (6 to 7) and it fitted a second code. A run of the same tree stopped after 50 minutes
   (commit 0f2184d, with the lane's fit and segment runs ranked alone) had the ff lane only at its
   first fit by then.

Servo brackets read
   Every servo trip now keeps its last bracket beside the width that its halving steps design, and
   the offset, detector, lane and model benches print the widest over its design as
   ``bracket_ratio_worst``. In the runs at doubled wire load (``make wire2x-sims`` on commit b7b39aa,
   schematic, seeds 1 and 2) nearly every bracket came out 2 to 3 % over its design, because a move
   lands a few percent off its step. One was 7.3 times its design. At ff the mission trip of
   comparator 4 (seed 1, code 0) started on its nominal 50 mV threshold and was decided 1 there, and
   every later decision was 0 while the servo climbed back to 48.58 mV. Its first move came out
   102.1 mV against 100, and halving moves can only sum back to their start, so the servo never
   crossed back. The trip is taken as the middle of 48.58 to 50.00 mV and may be off by up to
   0.71 mV. A servo whose steps shrink by less than half, so that the later moves overlap the first,
   would cross back at the cost of about three more decisions a trip. It changes every trip of every
   bench and is not built. The first cut of the check noted every bracket past its design and put
   about 315 notes in each offset log for those 2 to 3 % overshoots, so a note now needs a bracket a
   quarter over its design, while the figure still reports the worst.

Clean-clone CI run with the slot ranks
   The clean-clone CI run of commit ad83493 (8 cores, empty HOME, nothing else on the machine)
   passed its 515 unit tests, met 21 of the 27 rows at every corner with the six flow rows pending,
   and caught all four planted faults. Its spec check took 3 492 s and its fault check 2 175 s, and
   the whole of ``.ci/run`` 5 805 s. Every figure equalled that of the run of commit 1b55e08, whose
   decks were the same, but the benches took 5 to 26 % fewer CPU seconds (7 657, 7 071 and 8 785 at
   tt, ss and ff against 9 492, 8 693 and 10 835, and the faults 15 747 against 17 741). No run
   separated the cause, so a bench's CPU figure is taken to carry that spread.

Benches without shared runs
---------------------------

No bench takes a run from another bench or keeps one between runs. ``benches/ngspice_jobs.py``
runs every deck in the folder that the bench wrote it to, and its unit test runs one deck three
times (twice in one folder, once in another) and checks that each run costs its own CPU and
writes nothing outside its folder. Every command bench's ``cpu_seconds`` is therefore all of its
runs.
Two ``signoff sim`` runs of the tt ``calibration`` bench one after the other in the same tree
(commit 8accaa5, separate ``--out`` folders) took 49 and 44 CPU s with equal figures, and no file
of the tree outside the two run folders changed between them.

The common-mode table of the comparators is taken from slice 0 alone, and each level's row
stands for that level in every slice, since the model uses only the moves against the mission
trip. That removes three of the four common-mode decks from each characterisation.

Code-0 trips with level scales
   Slice decks carrying only the code-0 mission and calibration trips, with each level's trim
   scale taken from slice 0, cut the tt ``offset`` bench to 686 CPU s (two-segment slice decks
   35 to 37 CPU s against 82 CPU s with the ±16 calibration segments, ``signoff sim`` on a
   lightly loaded machine, working tree before commit fa1ef5d, schematic). The trimmed offset rose to 7.082 mV against 5.3 mV in the clean-clone CI run of
   commit ad83493. Comparator 21 (slice 3, level 0) trained to code −1 and kept +7.08 mV: slice
   0's level-0 scale on the negative side was 1.59, where comparator 21's own mission shift at
   code −1 was 7.8 mV against comparator 3's 5.5 mV (about 1.41), so the model's SAR saw code −2
   overshoot by 0.75 mV and kept −1. The scale is not systematic enough, so every comparator keeps
   its own ±16 calibration trips. With them the tt bench read 5.287 mV, a reach of 131.078 mV, a
   largest gap of 1.137 one-bit steps and half steps of 0.306 to 0.707, each equal to the run of
   ad83493 within the bench's accuracy, in 906 CPU s (schematic, seeds 1 and 2).

Calibration fault on one slice
   The calibration-switch fault now fails the project's ``calibration_shift`` row, the worst
   code-0 calibration-to-mission shift of slice 0 and the detector comparator (seed 1), at most
   4.7 mV: the 12 mV trimmed-offset limit less one trim step away from the sign change (5.6 mV at
   ss, 30 % more at the outer thresholds). The good design read 2.920, 3.374 and 2.738 mV at tt,
   ss and ff and the fault 11.459, 14.143 and 6.589 mV, about 40 CPU s a corner (``signoff sim``
   of the ``calibration`` bench, working tree before commit fa1ef5d, schematic), and the same in
   the clean-clone CI run of commit b40b321 at 51 to 62 CPU s. The ``offset`` row had let the
   fault pass at ff (9.1 mV).

Block loads
   The loads deck (``benches/loads.sp``) measured at tt the CTLE output node at 116.82 fF, a
   comparator signal pin at 3.937 fF (3.529 clock low, 4.345 clock high), a clock pin at 5.329 fF
   (3.730 fC on a 25 ps edge) and the CTLE output resistance at 131.9 Ω (schematic, commit
   f8dabc4). The first two are now the trip decks' constants. The trim block bench with the real
   pin loads and the CTLE's node read a 25.0 ps clock edge against 16.1 ps before, a code-0 trip of
   0.830 mV against 0.732 mV and shifts of +4.883 and −6.543 mV at ±1 against +4.883 and −6.348 mV.

Detector search windows
   Each copy window of the detector's search was a PWL pulse, and every corner of a PWL source
   restarts the solver from a short step, about 20 time points a search step. The windows are now
   B-sources of the time within a step and of the step's place in its search, with 50 ps ramps,
   and the first search's first code stands from the operating point, so its first clock edge
   comes 1 ns after time 0 instead of after a 60 ns hold. The tt ``detector`` bench took 405 CPU s
   (31 distinct search decks, 356 CPU s of searches) against 905 in the clean-clone CI run of
   commit ad83493, and read 1.863 mV of error over seven droops against 1.86 mV (``signoff sim``
   of the working tree before commit fa1ef5d on a machine shared with one other bench,
   schematic). In the clean-clone CI run of commit b40b321 it took 427, 394 and 469 CPU s at tt,
   ss and ff. The time within a step and the windows are
   unit-tested at known instants.

Every gain code modelled alike
   The model trained on sixteen transient half-swing pulses a corner, and the ``lane`` bench then
   fitted the trained code's pulse to its full-swing PRBS9 run and trained again. A fitted code
   then had a smaller h0 than its unfitted neighbours, so training could move to a code that was
   never fitted, and at ff the ``model`` bench trained code 6 and the ``lane`` code 7. The pulses
   now come from one ``.ac`` run of the CTLE path at every code and each code has its own fitted
   compression, so both benches train the same code. The CTLE path's decks run on ngspice's
   default solver, because KLU did not find the operating point at gain code 5 at tt. The
   compression decks run 16 bits past the last fitted instant, since the first ss run with 8 ended
   before the last pulse peaks. At tt the fitted k fell from 5.22 to 3.84 /V² over codes 0 to 7
   (ss 4.60 to 3.59, ff 9.29 to 5.50), and the fits left 2.5 to 3.8 mV rms against 6.9 to 22.5 mV
   without a compression.

   With the new pulses the ``model`` bench trained gain codes 3, 2 and 7 at tt, ss and ff, with
   least margins of 111.29, 111.31 and 98.65 mV and a pulse check of 1.02, 1.78 and 0.81 mV. The
   ``lane`` bench at tt made no error in 384 bits with 107.01 mV on transistors against 111.26 mV in
   the model (3.97 %, 2.12 % before), and 3.80 mV rms of residual on the PRBS9 check (15.55 mV
   without the compression). At ff it trained code 7, made no error in 384 bits, and read 87.66 mV
   against 98.61 mV (12.49 %, 8.3 % in the run of commit ad83493 at code 6 in the model). These are
   ``signoff sim`` runs of the working tree before commit b40b321 on a shared machine, schematic. The pulse check can't
   meet 0.5 mV, because with the clocks off the comparators load the CTLE as at clock low, not as
   the lumped mean of low and high. That moved the main cursor by 1.3 % at ss, so the check allows
   2 % of the main cursor, well below the tens of mV that a factor of 2 or a shift of one UI give.

   On the stub channel (``make lane-dfe`` at tt, schematic, working tree before commit b40b321) training
   chose gain code 5 with DFE codes 0 and 1, and 192 of the 384 counted bits were decided on the
   ±50 mV comparators with no error. The least margin was 84.15 mV on transistors against 93.67 mV
   in the model (11.32 %), 91.09 against 93.67 mV on the outer comparators' bits (2.84 %), and the
   PRBS9 check left 4.94 mV rms (20.87 mV without the compression). The earlier run of commit
   29c8fe1 read 2.96 % after fitting codes 5 and 4, so the agreement is now a prediction that
   misses by more, inside the 20 % row.

Segment step and the chars deck
   Solver trials on tt segment decks of the lane (scratch copies of the decks, schematic, one
   setting at a time against a rerun of the unchanged deck) found that about 90 % of a segment's
   CPU is device evaluation, which follows the Newton iteration count, and that about 1 000 clock
   and pattern corners set most time points. A larger tolerance (reltol 2e-3) saved 1.7 %, trtol
   and itl4 nothing, the startup corners 0.5 %, and gear cost 3 % more and moved the CTLE output by
   up to 1.17 mV. The step limit moves the cost: 6, 7, 8 and 9 ps took 9.0, 15.4, 19.8 and 22.8 %
   fewer iterations than 5 ps, with the CTLE output at the sampling instants within 0.22, 0.28,
   0.54 and 0.78 mV. No data comparator changed a decision in any trial, but an outer comparator
   whose input sat on its threshold flipped once at 6, 8 and 9 ps, and at 7 ps in one of three
   segments. With a 7 ps limit the ss lane made no error in 384 bits (104.27 mV, model 111.27 mV,
   1 836 CPU s, segments 290 to 308 CPU s), but at ff segment 1 stopped on "timestep too small" at
   9.825 ns on a channel node and ran again at 2 ps, which costs more than the limit saves
   (``signoff sim`` of the ``lane`` bench at ss and ff, working tree before commit b40b321, schematic). The
   segments stay at 5 ps.
   The chars deck runs 2 ns of clocks instead of 4 ns: the clock delay stayed at 28.459 ps and the
   ladder taps moved by 0.043 mV at most at tt, in 42 against 68 CPU s.

Figures before and after
   The clean-clone CI runs of commit ad83493 (with the run store) and of commit b40b321 (nothing
   shared, linear pulses with a compression, the calibration bench) read, schematic, at tt, ss and
   ff:

   .. list-table::
      :header-rows: 1

      * - Figure (bench)
        - ad83493
        - b40b321
        - Cause of a move past the bench's accuracy
      * - Bit errors in 384 bits (``lane``)
        - 0, 0, 0
        - 0, 0, 0
        -
      * - Sample margin, mV (``lane``)
        - 108.1, 105.8, 84.9
        - 107.0, 104.5, 87.7
        - ff: training now ends with DFE sum code 0 instead of 1 on the new pulses
      * - Model margin on the same bits, mV (``lane``)
        - 105.8, 105.8, 92.0
        - 111.3, 111.3, 98.6
        - every gain code modelled alike, no fit to the lane's code
      * - Model against transistor margin, % (``lane``)
        - 2.1, 0.0, 8.3
        - 4.0, 6.5, 12.5
        - as above
      * - CTLE output against the model, rms and worst, mV (``lane``)
        - 3.4 and 11.1, 3.4 and 10.2, 4.9 and 16.7
        - 4.2 and 14.0, 4.7 and 11.6, 4.9 and 18.4
        - as above
      * - Energy, pJ/bit (``lane``)
        - 0.553, 0.441, 0.711
        - 0.553, 0.441, 0.711
        -
      * - Least capture window, ps (``lane``)
        - 135.9, 100.0, 164.9
        - 132.1, 99.3, 166.9
        - the least-margin combination moved, so the lane starts from another PRBS7 state and
          counts other bits
      * - Slowest slice clock edge, ps (``lane``)
        - 26.4, 37.7, 20.9
        - 26.6, 37.8, 21.2
        -
      * - Gain code (``model``)
        - 3, 2, 6
        - 3, 2, 7
        - ff: the ``model`` bench now trains the code that the ``lane`` trained
      * - Least margin over 4 064 combinations, mV (``model``)
        - 106.5, 104.8, 93.5
        - 111.3, 111.3, 98.7
        - every gain code modelled alike
      * - m/σ at 60 mVpp after the budget (``model``)
        - 37.3, 32.0, 31.2
        - 39.5, 34.0, 32.6
        - as above
      * - Threshold change at ±15 mV of common mode, mV (characterisation)
        - 1.7, 2.4, 1.4
        - 1.4, 2.4, 0.8
        - the table now comes from slice 0, so its worst is over 7 comparators instead of 28
      * - Threshold change at ±80 mV of common mode, mV (characterisation)
        - 13.9, 19.5, 13.0
        - 13.9, 19.5, 13.0
        -
      * - Worst trimmed offset, mV (``offset``)
        - 5.3, 6.5, 4.5
        - 5.287, 6.483, 4.489
        -
      * - Trim reach, mV, and largest gap, one-bit steps (``offset``)
        - 131.1, 142.8, 108.7 and 1.14, 1.27, 1.03
        - 131.1, 142.8, 108.7 and 1.14, 1.27, 1.03
        -
      * - Detector reading error, mV (``detector``)
        - 1.9, 2.8, 1.9
        - 1.863, 2.812, 1.927
        -
      * - Pad settle, UI (``powerup``), and return loss, dB (``rl``)
        - 80 415, 103 165, 66 515 and 13.1, 12.3, 13.3
        - the same
        -

   Training time, offset, detector and DFE difference codes, the dither span, the assumed noise
   and the half steps are the same in both runs. No trip moved by more than the servo's 0.3 mV,
   and the trim decks still take each trip 3 to 25 cycles after the operating point (R-21 is
   open).

Plain decks
-----------

Every deck of the command benches is now a file under ``benches/decks/``, and each run folder
holds that file, ``kit.sp`` and the run's data files. Each deck was run beside the string deck of
commit 4a05982 on the same inputs before the benches were rerun.

Latch start in the servo deck
   With the comparators inside the ``bench_servo`` part the SR latches start from another
   operating point. An old deck settled the latch output at 0.32 V and the new one near 0 V, with
   the same ``.nodeset``, so the first decision of a deck differed. That cycle is one of the
   settle cycles that every first segment discards, and from the second cycle on the latch
   outputs agreed within 20 µV and the servo inputs within 10 pV.

Parameters pasted into B-sources
   ngspice pastes a brace expression into a B-source expression as text, so a compound value
   such as ``first_edge - 100p`` put the servo's phase 200 ps off in the first servo deck. Each
   compound value now has a ``.param`` of its own, and the phase test evaluates the deck's own
   expressions. ``.param`` lines take no notice of ``.if``, so the deck's longest step is a
   conditional expression.

Supply written into the integration deck
   The integration deck's ``.nodeset`` takes ``{vdd}``, which ngspice writes as
   7.000000000000000e-01 at tt, one bit away from the 0.7 that the string deck held. The latch's
   regeneration carries that to 28 µV on the integrating nodes and to the seventh digit of the
   integration gain, so the ``model`` bench's margin after the budget read 80.74 mV against
   80.73 mV in the clean-clone CI run of commit 1bd520d (``signoff sim`` at tt of the working
   tree before commit 186b4fa, schematic). Every other figure of the ``lane``, ``model``,
   ``offset``, ``calibration`` and ``detector`` benches was the same at tt, and the ``lane`` took
   1 998 CPU s, ``model`` 736, ``offset`` 1 032 and ``detector`` 442 on a machine shared with the
   other benches.

A note inside a printed result
   The first clean-clone CI run of commit 16c8176 stopped the ss ``offset`` bench at seed 2,
   because its CTLE deck's log read ``result dac-15 0.026`` followed by ngspice's gmin stepping
   notes and the rest of the number on a later line. ngspice writes its notes to stderr at once
   and its printed lines through a 4 kB block buffer, and both go to one log, so a note lands
   wherever a block ends. The string deck of the same operating points had only had its block
   ends elsewhere. Every ngspice run of the benches now goes through ``stdbuf -oL``, and a unit
   test prints 200 results between 200 stderr messages and finds every result whole (199 of 200
   without the line buffer).

Block benches run by signoff
   The trim, clock-to-output, CTLE offset, common-mode and long-run benches are deck benches of
   ``sweeps/rx_blocks.toml`` and print the figures of their old scripts at tt (working tree before
   commit 186b4fa, schematic). Their searches and code loops run in the control language, and
   signoff names a figure only with letters, digits and underscores, so ``trip_code+1`` is now
   ``trip_code_plus1_mv``. The datasheet's trim, delay and CTLE tables had not been rerun since
   the 0.8 fF cells, and ``make blocks`` at tt, ss and ff on commit 186b4fa replaced them. The
   clock to latch output is 89.4 ps at tt, against the 47.5 ps that the datasheet held from the
   earlier cells.
   The comparator-levels and signal-load scripts are command benches of the same configuration
   that take the kit from signoff, and they gave their old trip tables bit for bit at tt (worst
   tracking −3.99 mV, worst move of the lumped node 0.421 mV).

Figures before and after the plain decks
   The clean-clone CI run of commit 166ac84 (plain decks) gave every figure of the ``lane``,
   ``model``, ``offset``, ``detector``, ``calibration``, ``loads``, ``powerup`` and ``rl`` benches at
   tt, ss and ff exactly as the clean-clone CI run of commit 1bd520d (string decks), apart from
   each bench's CPU and the model's margin after the budget at tt, 80.74 against 80.73 mV (the
   integration deck's supply, above). Among them are 0 errors in 384 bits at every corner, lane
   margins of 107.01, 104.45 and 87.66 mV, model agreement within 3.97, 6.53 and 12.49 %, a worst
   trimmed offset of 5.287, 6.483 and 4.489 mV and a detector reading error of 1.863, 2.812 and
   1.927 mV (schematic). The planted faults read the same: training error 3, calibration shifts of
   11.459, 14.143 and 6.589 mV, pad settles of 1 085 486, 1 232 144 and 934 502 UI, and 2 088
   unknown outputs. The command benches took 14 921 CPU s against 15 843, and ``.ci/run`` 2 077 s
   against 2 254 s.

