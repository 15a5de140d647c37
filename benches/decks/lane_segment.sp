* ilmora lane, segment of prbs7 through channel and transistor front end
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/circuits/rx_slice.sp
.include $ROOT/circuits/rx_detector.sp
.include $ROOT/circuits/rx_front_end.sp
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_channel.sp
.include $ROOT/benches/parts/bench_supply.sp
.include $ROOT/benches/parts/bench_clocks.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/benches/parts/bench_lane_receiver.sp
.include run.sp
.include codes.sp

* pattern, transmitter and channel
.include pattern.sp
xtx pat txp txn bench_tx
.include channel.sp

* supply, references and clocks
xsup avdd 0 bench_supply
xref vrefh vrefl vdeth vdetl ibias 0 bench_refs
xclk ck0 ck1 ck2 ck3 0 bench_clocks phase_ps={phase_ps}

* receiver
xrx padp padn vrefh vrefl vdeth vdetl ibias ck0 ck1 ck2 ck3 avdd 0 bench_lane_receiver

* start-up breakpoints
* A source of no consequence puts corners every 2 ps through the first 50 ps, to hold the steps
* short while the supply's logic load starts.
vstartup startup 0 pwl(0 0 2p 1 4p 0 6p 1 8p 0 10p 1 12p 0 14p 1 16p 0 18p 1 20p 0 22p 1 24p 0
+ 26p 1 28p 0 30p 1 32p 0 34p 1 36p 0 38p 1 40p 0 42p 1 44p 0 46p 1 48p 0 50p 1)
rstartup startup 0 1k

* The segments run at ngspice's default charge tolerance: a tt segment took 395 against 466 CPU s,
* with the CTLE output within 0.05 mV rms and 0.35 mV worst and every decision the same.
.option klu rshunt=1e9
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
linearize
let clk2g = v(xrx.clk2g)
let q0_0 = v(xrx.q0_0)
let q0_1 = v(xrx.q0_1)
let q0_2 = v(xrx.q0_2)
let q0_3 = v(xrx.q0_3)
let q0_4 = v(xrx.q0_4)
let q0_5 = v(xrx.q0_5)
let q0_6 = v(xrx.q0_6)
let q1_0 = v(xrx.q1_0)
let q1_1 = v(xrx.q1_1)
let q1_2 = v(xrx.q1_2)
let q1_3 = v(xrx.q1_3)
let q1_4 = v(xrx.q1_4)
let q1_5 = v(xrx.q1_5)
let q1_6 = v(xrx.q1_6)
let q2_0 = v(xrx.q2_0)
let q2_1 = v(xrx.q2_1)
let q2_2 = v(xrx.q2_2)
let q2_3 = v(xrx.q2_3)
let q2_4 = v(xrx.q2_4)
let q2_5 = v(xrx.q2_5)
let q2_6 = v(xrx.q2_6)
let q3_0 = v(xrx.q3_0)
let q3_1 = v(xrx.q3_1)
let q3_2 = v(xrx.q3_2)
let q3_3 = v(xrx.q3_3)
let q3_4 = v(xrx.q3_4)
let q3_5 = v(xrx.q3_5)
let q3_6 = v(xrx.q3_6)
let ctlep = v(xrx.xfe.ctlep)
let ctlen = v(xrx.xfe.ctlen)
let cks0 = v(xrx.xfe.cks0)
let cks1 = v(xrx.xfe.cks1)
let cks2 = v(xrx.xfe.cks2)
let cks3 = v(xrx.xfe.cks3)
let t0 = v(vrefl)
let t1 = v(xrx.xfe.t1)
let t2 = v(xrx.xfe.t2)
let t3 = v(xrx.xfe.t3)
let t4 = v(xrx.xfe.t4)
let t5 = v(xrx.xfe.t5)
let t6 = v(vrefh)
let padp = v(padp)
let padn = v(padn)
let vtcm = v(xrx.xfe.vtcm)
let avdd = v(avdd)
let i_avdd = i(v.xsup.vmeter)
let i_vrefh = -i(v.xref.vvrefh)
let i_vrefl = -i(v.xref.vvrefl)
let i_vdeth = -i(v.xref.vvdeth)
let i_vdetl = -i(v.xref.vvdetl)
let i_bias = i(v.xref.vmibias)
let vrefh = v(vrefh)
let vrefl = v(vrefl)
let vdeth = v(vdeth)
let vdetl = v(vdetl)
let ibias = v(ibias)
wrdata lane.dat clk2g q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q2_0
+ q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 ctlep ctlen cks0 cks1 cks2 cks3
+ t0 t1 t2 t3 t4 t5 t6 padp padn vtcm avdd i_avdd i_vrefh i_vrefl i_vdeth i_vdetl i_bias vrefh vrefl
+ vdeth vdetl ibias
echo DONE
.endc
.end
