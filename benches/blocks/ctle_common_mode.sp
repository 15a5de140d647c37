* ilmora ctle output common mode against the ladder midpoint, mismatch seeds 1 to 20
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_loads.sp

.param mismatch_seed=1 mismatch=1

* loads: every comparator signal pin of the lane on each output
.param comparator_pins=28
.param output_load={comparator_pins*load_comparator_input}
.csparam load={output_load}
.csparam measured_node={load_ctle_output + output_load}

* supply, ladder references and bias current
vavdd avdd 0 {vdd}
vvrefh srefh 0 0.525
rvrefh srefh vrefh 20
vvrefl srefl 0 0.375
rvrefl srefl vrefl 20
iibias 0 ibias 20u

* pads idle on the termination, gain code 0, offset code 0
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vcal_input cal_input 0 0
vfast_charge fast_charge 0 0
vos0 os0 0 0
vos1 os1 0 0
vos2 os2 0 0
vos3 os3 0 0
vos4 os4 0 0
vos5 os5 0 0

xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder
cloadp outp 0 {output_load}
cloadn outn 0 {output_load}

.control
set noaskquit

* loads
let load_ff = load * 1e15
let measured_node_ff = measured_node * 1e15
echo load_ff = $&load_ff
echo measured_node_ff = $&measured_node_ff

* operating point of each seed; reset redraws every device with the new seed
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam mismatch_seed = $seed
  reset
  op
  let common_mv = (v(outp) + v(outn)) / 2 * 1e3
  let midpoint_mv = v(t3) * 1e3
  let centre_tap_mv = v(vtcm) * 1e3
  let bias_mv = v(vbn) * 1e3
  echo common_seed{$seed}_mv = $&common_mv
  echo midpoint_seed{$seed}_mv = $&midpoint_mv
  echo centre_tap_seed{$seed}_mv = $&centre_tap_mv
  echo bias_seed{$seed}_mv = $&bias_mv
  destroy all
end
echo DONE
.endc
.end
