* comparator signal pin capacitance at the probe frequency, clock held low or high, nominal devices
* mismatch.sp comes before the kit, so a netlist's own mismatch scale overrides its default
.include $ROOT/circuits/mismatch.sp
.include kit.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* held clock
vck ck 0 {clock_high * vdd}

* comparator at code 0 on tap 3, driven on its positive input
vinp sinp 0 0.45 ac 1
vinn inn 0 0.45
xcomp sinp inn t3 t3 t3 t3 ck 0 0 0 0 0 0 0 outp outn avdd 0 rx_comparator unit=103
xlatch outp outn q qb avdd 0 rx_sr_latch unit=203

.control
option numdgt=9
op
ac lin 1 $&probe_hz $&probe_hz
let y = -i(vinp) / v(sinp)
let cap = imag(y) / (2 * pi * frequency)
echo "result capacitance $&cap"
echo DONE
.endc
.end
