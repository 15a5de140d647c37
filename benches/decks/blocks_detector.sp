* detector divider and string at codes 0 and 63
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp
.csparam high={vdd}

vavdd avdd 0 {vdd}
xref vrefh vrefl vdeth vdetl ibias 0 bench_refs
xdivider avdd half 0 rx_divider
xstring vdeth vdetl c5 c4 c3 c2 c1 c0 half det_cal tap avdd 0 rx_detector_string unit=4

* codes as logic levels through 1 kohm
vc0 dc0 0 0
rc0 dc0 c0 1k
vc1 dc1 0 0
rc1 dc1 c1 1k
vc2 dc2 0 0
rc2 dc2 c2 1k
vc3 dc3 0 0
rc3 dc3 c3 1k
vc4 dc4 0 0
rc4 dc4 c4 1k
vc5 dc5 0 0
rc5 dc5 c5 1k
vdet_cal ddet_cal 0 0
rdet_cal ddet_cal det_cal 1k

.control
option numdgt=9

* code 0
op
let result = v(avdd)
echo "result vdd $&result"
let result = v(half)
echo "result half $&result"
let result = v(tap)
echo "result tap0 $&result"

* code 63
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = high
end
op
let result = v(tap)
echo "result tap63 $&result"
echo DONE
.endc
.end
