* ilmora power-up of pad common mode through termination and board coupling
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_trace.sp

* transmitter idle, traces, uncharged board coupling, pad load
vpat pat 0 0
xtx pat txp txn bench_tx
xtracep txp tracep 0 bench_trace
xtracen txn tracen 0 bench_trace
ccoupp tracep padp 100n ic=0
ccoupn tracen padn 100n ic=0
cpadp padp 0 150f
cpadn padn 0 150f

* supply ramp and termination
vdd avdd 0 pwl(0 0 10n {vdd})
xterm padp padn vtcm avdd 0 rx_term

.tran 1u 40m 0 5u uic
.control
run
let padcm = (v(padp) + v(padn)) / 2
let within = v(vtcm)[length(vtcm) - 1] - 0.005
meas tran pad_cm_after_settle_step_v find padcm at=1.024u
meas tran pad_cm_settle_s when padcm=within rise=1
let pad_cm_settle_ui = pad_cm_settle_s / 125p
print pad_cm_settle_ui
.endc
.end
