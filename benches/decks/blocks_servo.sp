* comparator trip servos on one slice clock buffer
* mismatch.sp comes before the kit, so a netlist's own mismatch scale overrides its default
.include $ROOT/circuits/mismatch.sp
.include kit.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/benches/parts/bench_servo.sp
.include comparators.sp

* cycle timing, the first rising source edge at first_edge
* braces in a B-source expression are pasted in as text, so a compound value gets a .param of its own
.param cycle=500p cycle_ps=500 first_edge=500p
.param phase_origin={first_edge - 100p}

* servo window and solver pace windows as phases in ps, the clock edge at phase 100
.param window_open=375 window_close=485 window_ramp=10
.param servo_area={(window_close - window_open - window_ramp)*1e-12}
.param pace0_open=85 pace0_close=300 pace1_open=340 pace1_close=440 pace_ramp=10
* 2 pi 65 GHz
.param pace_omega=4.084070e+11

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* clock through the slice buffer
vck cksrc 0 pulse(0 {vdd} {first_edge - 12.5p} 25p 25p 225p {cycle})
rck cksrc ckin 50
xclock ckin ck avdd 0 rx_clock_buffer unit={clock_unit}
.if (clock_load > 0)
cpins ck 0 {clock_load} $ clock pins of the other comparators on the buffer
.endif

* time within the cycle in ps
bphase phase 0 v = (time - {phase_origin}) * 1e12 - {cycle_ps} * floor((time - {phase_origin}) / {cycle})

.if (paced == 1)

* servo window
* a smooth window sets no breakpoints
bwindow window 0 v = max(0, min(1, min((v(phase) - {window_open}) / {window_ramp}, ({window_close} - v(phase)) / {window_ramp}))) * max(0, min(1, min((v(phase) - {window_open}) / {window_ramp}, ({window_close} - v(phase)) / {window_ramp}))) * (3 - 2 * max(0, min(1, min((v(phase) - {window_open}) / {window_ramp}, ({window_close} - v(phase)) / {window_ramp}))))

* solver pace
* A trip deck needs its short step only from the rising edge to the end of regeneration (the latches
* switch up to 125 ps after the source edge at ss, and a latch at code +-16 still switched 156 ps after
* it at tt) and through the reset after the falling edge. Idle sines on 1 pF in those windows hold the
* step short there through their charge error. Three phases keep the error even over a period, because
* one sine let the step grow at its zero crossings and threw the next step away.
benvelope0 envelope0 0 v = max(0, min(1, min((v(phase) - {pace0_open}) / {pace_ramp}, ({pace0_close} - v(phase)) / {pace_ramp}))) * max(0, min(1, min((v(phase) - {pace0_open}) / {pace_ramp}, ({pace0_close} - v(phase)) / {pace_ramp}))) * (3 - 2 * max(0, min(1, min((v(phase) - {pace0_open}) / {pace_ramp}, ({pace0_close} - v(phase)) / {pace_ramp}))))
bpace0_0 pace0_0 0 v = v(envelope0) * sin({pace_omega} * time + 0.000000)
rpace0_0 pace0_0 paceheld0_0 1
cpace0_0 paceheld0_0 0 1p
bpace0_1 pace0_1 0 v = v(envelope0) * sin({pace_omega} * time + 2.094395)
rpace0_1 pace0_1 paceheld0_1 1
cpace0_1 paceheld0_1 0 1p
bpace0_2 pace0_2 0 v = v(envelope0) * sin({pace_omega} * time + 4.188790)
rpace0_2 pace0_2 paceheld0_2 1
cpace0_2 paceheld0_2 0 1p
benvelope1 envelope1 0 v = max(0, min(1, min((v(phase) - {pace1_open}) / {pace_ramp}, ({pace1_close} - v(phase)) / {pace_ramp}))) * max(0, min(1, min((v(phase) - {pace1_open}) / {pace_ramp}, ({pace1_close} - v(phase)) / {pace_ramp}))) * (3 - 2 * max(0, min(1, min((v(phase) - {pace1_open}) / {pace_ramp}, ({pace1_close} - v(phase)) / {pace_ramp}))))
bpace1_0 pace1_0 0 v = v(envelope1) * sin({pace_omega} * time + 0.000000)
rpace1_0 pace1_0 paceheld1_0 1
cpace1_0 paceheld1_0 0 1p
bpace1_1 pace1_1 0 v = v(envelope1) * sin({pace_omega} * time + 2.094395)
rpace1_1 pace1_1 paceheld1_1 1
cpace1_1 paceheld1_1 0 1p
bpace1_2 pace1_2 0 v = v(envelope1) * sin({pace_omega} * time + 4.188790)
rpace1_2 pace1_2 paceheld1_2 1
cpace1_2 paceheld1_2 0 1p

.else

* servo window of the fixed-step reference
vwindow window 0 pulse(0 1 {first_edge + (window_open - 100)*1e-12} {window_ramp*1e-12} {window_ramp*1e-12} {(window_close - window_open - 2*window_ramp)*1e-12} {cycle})

.endif

* the signal gates sit behind switches, and without a shunt on every node the solver stalled where
* calibration hands the gates from one input to the other
.option klu rshunt=1e9

* longest step
* .param lines take no notice of .if, so the choice is an expression. Fixed steps of 5 ps and 3 ps
* stalled on most comparators with mismatch.
.param max_step={paced == 1 ? 20p : 2p}
.tran 1p {stop} 0 {max_step}

.control
.include columns.sp
set wr_singlescale
set wr_vecnames
option numdgt=9
run
foreach column $servos
let $column = v($column)
end
let ck = v(ck)
let cksrc = v(cksrc)
wrdata trip.txt $servos ck cksrc
echo DONE
.endc
.end
