* ilmora lane, clock delay and ladder taps with the pattern idle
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
vpat pat 0 pwl(0 0)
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

.option klu rshunt=1e9 chgtol=1e-16
.tran 1p {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
linearize
let src = v(xclk.source0)
let cks = v(xrx.xfe.cks0)
let t0 = v(vrefl)
let t1 = v(xrx.xfe.t1)
let t2 = v(xrx.xfe.t2)
let t3 = v(xrx.xfe.t3)
let t4 = v(xrx.xfe.t4)
let t5 = v(xrx.xfe.t5)
let t6 = v(vrefh)
wrdata chars_raw.txt src cks t0 t1 t2 t3 t4 t5 t6
echo DONE
.endc
.end
