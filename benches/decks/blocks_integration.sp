* comparator integration time and gain
* two equal comparators on one clock buffer, one at zero input and one at the probe input
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* clock through the slice 3 buffer
vck cksrc 0 pulse(0 {vdd} {first_edge - 12.5e-12} 25p 25p 225p 500p)
rck cksrc ckin 50
xclock ckin ck avdd 0 rx_clock_buffer unit=13
cpins ck 0 {5*clock_pin} $ the other five comparators on the buffer

* zero input
xcomp t3 t3 t3 t3 t3 t3 ck 0 0 0 0 0 0 0 outp outn avdd 0 rx_comparator unit=103
xlatch outp outn q qb avdd 0 rx_sr_latch unit=203

* probe input about t3, the same units
vprobep probe_inp t3 dc {gain_probe/2}
vproben probe_inn t3 dc {-gain_probe/2}
xprobe probe_inp probe_inn t3 t3 t3 t3 ck 0 0 0 0 0 0 0 probe_outp probe_outn avdd 0 rx_comparator unit=103
xprobe_latch probe_outp probe_outn probe_q probe_qb avdd 0 rx_sr_latch unit=203

.nodeset v(q)=0 v(qb)={vdd} v(probe_q)={vdd} v(probe_qb)=0
.option klu rshunt=1e9
.tran 1p {stop} 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let ck = v(ck)
let intp = v(xcomp.intp)
let intn = v(xcomp.intn)
let probep = v(xprobe.intp)
let proben = v(xprobe.intn)
wrdata integration.txt ck intp intn probep proben
echo DONE
.endc
.end
