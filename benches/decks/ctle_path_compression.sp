* ctle path, full-swing random sequence at one gain code with the clocks off
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_channel.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/benches/parts/bench_loads.sp
.include $ROOT/benches/parts/bench_ctle_path.sp
.include run.sp

* pattern, transmitter and channel
.include pattern.sp
xtx pat txp txn bench_tx
.include channel.sp

* termination, ctle and the comparators' signal pins on an ideal supply
vavdd avdd 0 {vdd}
xpath padp padn ctlep ctlen g0 g1 g2 avdd 0 bench_ctle_path

* gain code ties
vg0 dg0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
rg0 dg0 g0 1k
vg1 dg1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
rg1 dg1 g1 1k
vg2 dg2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
rg2 dg2 g2 1k

* KLU failed the operating point at gain code 5 at tt, which ngspice's default solver finds
.option rshunt=1e9 chgtol=1e-16
.tran 1p {stop} 0 {max_step}
.csparam gain_code={gain_code}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
linearize
let vdiff = v(ctlep) - v(ctlen)
wrdata compression_g{$&gain_code}.txt vdiff
echo DONE
.endc
.end
