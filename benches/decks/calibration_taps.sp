* ladder taps at the operating point
* mismatch.sp comes before the kit, so a netlist's own mismatch scale overrides its default
.include $ROOT/circuits/mismatch.sp
.include kit.sp
.include $ROOT/benches/parts/bench_refs.sp
.include seed.sp

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

.control
option numdgt=9
op
foreach tap t0 t1 t2 t3 t4 t5 t6
let result = v($tap)
echo "result $tap $&result"
end
echo DONE
.endc
.end
