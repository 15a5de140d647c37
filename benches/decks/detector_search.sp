* detector searches, the successive approximation run by the bench
* each bit's pin is the level of the bit tried at its step and of the decision after it, and
* the decision is copied from the latch in a window after the clock edge and held on a capacitor
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/circuits/rx_detector.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp
.include stimulus.sp

* supply, clock, step marks and the tried and kept codes of each bit come from stimulus.sp
xref vrefh vrefl vdeth vdetl ibias 0 bench_refs

* one clock pulse a step through the slice 0 buffer
rck cksrc ckin 50
xclock ckin ck avdd 0 rx_clock_buffer unit=10
cpins ck 0 {7*clock_pin} $ clock pins of slice 0 on the buffer

xdet avdd vdeth vdetl c5 c4 c3 c2 c1 c0 ck cal_en trs tr4 tr3 tr2 tr1 tr0 q 0 rx_detector
cq q 0 1f

* trim and calibration as logic levels through 1 kohm
rcal_en cal_en 0 1k
etrs dtrs 0 avdd 0 {trim < 0 ? 1 : 0}
rtrs dtrs trs 1k
etr0 dtr0 0 avdd 0 {abs(trim) - 2*floor(abs(trim)/2)}
rtr0 dtr0 tr0 1k
etr1 dtr1 0 avdd 0 {floor(abs(trim)/2) - 2*floor(abs(trim)/4)}
rtr1 dtr1 tr1 1k
etr2 dtr2 0 avdd 0 {floor(abs(trim)/4) - 2*floor(abs(trim)/8)}
rtr2 dtr2 tr2 1k
etr3 dtr3 0 avdd 0 {floor(abs(trim)/8) - 2*floor(abs(trim)/16)}
rtr3 dtr3 tr3 1k
etr4 dtr4 0 avdd 0 {floor(abs(trim)/16) - 2*floor(abs(trim)/32)}
rtr4 dtr4 tr4 1k

* time within a step in ps and the step's place 0..5 in its search
* The copy windows are B-sources of the step's phase and not PWL sources, because each PWL
* corner restarts the solver from a short step, which cost about 20 time points a step.
bstepphase stepphase 0 v = {step_ps} * ((time * 1e12 - {start_ps}) / {step_ps} - floor((time * 1e12 - {start_ps}) / {step_ps}))
bstepindex stepindex 0 v = floor((time * 1e12 - {start_ps}) / {step_ps}) - 6 * floor(floor((time * 1e12 - {start_ps}) / {step_ps}) / 6)

* copy window of one step, smooth ramps at both ends
.func copy_share(phase) {max(0, min(1, min((phase - copy_from_ps) / copy_ramp_ps, (copy_to_ps - phase) / copy_ramp_ps)))}
.func copy_window(phase, index, step) {(abs(index - step) < 0.5 ? 1 : 0) * copy_share(phase) * copy_share(phase) * (3 - 2 * copy_share(phase))}

* search, bit 5 at step 0 down to bit 0 at step 5
* the copy pulls with a 10 ps time constant, so it equals the latch well inside a window
vkept0 kept0 0 0
bwindow0 window0 0 v = copy_window(v(stepphase), v(stepindex), 5)
bcopy0 0 decided0 i = 1e-12 * v(window0) * (v(q) / v(avdd) - v(decided0)) * 1e11
cdecided0 decided0 0 1p
rdecided0 decided0 0 1e15
bdrive0 drive0 0 v = v(avdd) * (v(tried0) + v(kept0) * v(decided0))
rdrive0 drive0 c0 1k
bwindow1 window1 0 v = copy_window(v(stepphase), v(stepindex), 4)
bcopy1 0 decided1 i = 1e-12 * v(window1) * (v(q) / v(avdd) - v(decided1)) * 1e11
cdecided1 decided1 0 1p
rdecided1 decided1 0 1e15
bdrive1 drive1 0 v = v(avdd) * (v(tried1) + v(kept1) * v(decided1))
rdrive1 drive1 c1 1k
bwindow2 window2 0 v = copy_window(v(stepphase), v(stepindex), 3)
bcopy2 0 decided2 i = 1e-12 * v(window2) * (v(q) / v(avdd) - v(decided2)) * 1e11
cdecided2 decided2 0 1p
rdecided2 decided2 0 1e15
bdrive2 drive2 0 v = v(avdd) * (v(tried2) + v(kept2) * v(decided2))
rdrive2 drive2 c2 1k
bwindow3 window3 0 v = copy_window(v(stepphase), v(stepindex), 2)
bcopy3 0 decided3 i = 1e-12 * v(window3) * (v(q) / v(avdd) - v(decided3)) * 1e11
cdecided3 decided3 0 1p
rdecided3 decided3 0 1e15
bdrive3 drive3 0 v = v(avdd) * (v(tried3) + v(kept3) * v(decided3))
rdrive3 drive3 c3 1k
bwindow4 window4 0 v = copy_window(v(stepphase), v(stepindex), 1)
bcopy4 0 decided4 i = 1e-12 * v(window4) * (v(q) / v(avdd) - v(decided4)) * 1e11
cdecided4 decided4 0 1p
rdecided4 decided4 0 1e15
bdrive4 drive4 0 v = v(avdd) * (v(tried4) + v(kept4) * v(decided4))
rdrive4 drive4 c4 1k
bwindow5 window5 0 v = copy_window(v(stepphase), v(stepindex), 0)
bcopy5 0 decided5 i = 1e-12 * v(window5) * (v(q) / v(avdd) - v(decided5)) * 1e11
cdecided5 decided5 0 1p
rdecided5 decided5 0 1e15
bdrive5 drive5 0 v = v(avdd) * (v(tried5) + v(kept5) * v(decided5))
rdrive5 drive5 c5 1k

* The latch is held with q low through the operating point. With a nodeset alone the operating
* point ended near the latch's balance point, and the latch drifted off it at an instant that
* moved with the supply, often inside a code change or clock edge.
.ic v(q)=0 v(xdet.det_outb)={first_supply}
* A shunt of 1 nS on every node stopped the first code change where 1 pS did not. The charge
* tolerance comes from run.sp, tighter on each rerun of a stopped search.
.option klu rshunt=1e12 method=gear chgtol={chgtol}
.tran 10p {stop} 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let q = v(q)
let avdd = v(avdd)
let tap = v(xdet.tap)
let half = v(xdet.half)
let c0 = v(c0)
let c1 = v(c1)
let c2 = v(c2)
let c3 = v(c3)
let c4 = v(c4)
let c5 = v(c5)
wrdata search.txt q avdd tap half c0 c1 c2 c3 c4 c5
echo DONE
.endc
.end
