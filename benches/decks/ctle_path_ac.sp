* ctle path, linear response of the ctle output to the transmit pattern at every gain code
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_channel.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/benches/parts/bench_loads.sp
.include $ROOT/benches/parts/bench_ctle_path.sp
.include run.sp

* pattern, transmitter and channel
vpat pat 0 dc 0 ac 1
xtx pat txp txn bench_tx
.include channel.sp

* termination, ctle and the comparators' signal pins on an ideal supply
vavdd avdd 0 {vdd}
xpath padp padn ctlep ctlen g0 g1 g2 avdd 0 bench_ctle_path

* gain code ties, set for each code below
vg0 dg0 0 0
rg0 dg0 g0 1k
vg1 dg1 0 0
rg1 dg1 g1 1k
vg2 dg2 0 0
rg2 dg2 g2 1k

* KLU failed the operating point at gain code 5 at tt, which ngspice's default solver finds
.option rshunt=1e9 chgtol=1e-16
.csparam tie_high={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  alter vg0 dc = tie_high*bit0
  alter vg1 dc = tie_high*bit1
  alter vg2 dc = tie_high*bit2
  * 10240 points 7.8125 MHz apart, so the pulse repeats every 128 ns
  ac lin 10240 7.8125meg 80g
  let hr = real(v(ctlep) - v(ctlen))
  let hi = imag(v(ctlep) - v(ctlen))
  wrdata ac_g{$code}.txt hr hi
  destroy all
end
echo DONE
.endc
.end
