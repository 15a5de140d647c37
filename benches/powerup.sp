* ilmora power-up of the pad common mode through termination, fast charge and board coupling
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_coupling.sp

* transmitter idle, uncharged board coupling
* the trace keeps only its dc path, a short, because its lossless line stalls the time step at the
* microsecond steps of this run
vpat pat 0 0
xtx pat txp txn bench_tx
xcoupling txp txn padp padn bench_coupling
cpad_p padp 0 150f $ pad and esd
cpad_n padn 0 150f $ as cpad_p

* supply ramp, fast charge through the 131 072 UI settle step
vavdd avdd 0 pwl(0 0 100n {vdd})
vfast fast_charge 0 pwl(0 0 100n {vdd} 16.384u {vdd} 16.385u 0)
xterm padp padn vtcm fast_charge avdd 0 rx_term
cctle_p padp 0 {30f*cscale} $ ctle gate and wiring, as in the return-loss estimate
cctle_n padn 0 {30f*cscale} $ as cctle_p

* resting centre tap: the same termination, drive off, with nothing on its pads
vrest_avdd rest_avdd 0 pwl(0 0 100n {vdd})
vrest_fast rest_fast 0 0
xrest restp restn rest_vtcm rest_fast rest_avdd 0 rx_term

* 300 us lets the pads settle even without the drive, so a missing drive reads as a number
.tran 10n 300u 0 20n uic
.control
run
let padcm = (v(padp) + v(padn)) / 2
let outside = abs(padcm - v(rest_vtcm)) - 0.005

* the pads must end inside the window at the stop time, or the search below finds nothing and the
* measure fails
let last = length(outside) - 1
if outside[last] > 0 | time[last] < 299.99e-6
  let outside = outside * 0 + 1
end
meas tran settle_s when outside=0 fall=last
let pad_cm_settle_ui = settle_s / 125p
print pad_cm_settle_ui
echo DONE
.endc
.end
