* ilmora ctle tail headroom and output common mode through runs of seven equal bits, gain codes 0 and 7
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_tx.sp
.include $ROOT/benches/parts/bench_channel.sp
.include $ROOT/benches/parts/bench_loads.sp

.param mismatch_seed=1 mismatch=1
.param gain_code=0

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

* transmitter and channel: 125 ps bits with 18.75 ps edges from 300 ps
vpat pat 0 pwl(0.000000e+00 0
* six alternating pairs
+ 2.906250e-10 0 3.093750e-10 1 4.156250e-10 1 4.343750e-10 -1 5.406250e-10 -1 5.593750e-10 1
+ 6.656250e-10 1 6.843750e-10 -1 7.906250e-10 -1 8.093750e-10 1 9.156250e-10 1 9.343750e-10 -1
+ 1.040625e-09 -1 1.059375e-09 1 1.165625e-09 1 1.184375e-09 -1 1.290625e-09 -1 1.309375e-09 1
+ 1.415625e-09 1 1.434375e-09 -1 1.540625e-09 -1 1.559375e-09 1 1.665625e-09 1 1.684375e-09 -1
* seven ones, seven zeros
+ 1.790625e-09 -1 1.809375e-09 1 2.665625e-09 1 2.684375e-09 -1
* four pairs
+ 3.540625e-09 -1 3.559375e-09 1 3.665625e-09 1 3.684375e-09 -1 3.790625e-09 -1 3.809375e-09 1
+ 3.915625e-09 1 3.934375e-09 -1 4.040625e-09 -1 4.059375e-09 1 4.165625e-09 1 4.184375e-09 -1
+ 4.290625e-09 -1 4.309375e-09 1 4.415625e-09 1 4.434375e-09 -1)
xtx pat txp txn bench_tx
xch txp txn padp padn 0 bench_channel

* codes: gain code bits from gain_code, offset code 0
vg0 g0 0 {vdd*(gain_code - 2*floor(gain_code/2))}
vg1 g1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vg2 g2 0 {vdd*floor(gain_code/4)}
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

* tail probes without mismatch at the tail's gate and idle drain voltage, for gm/id
* model and fins must be those of ntail_p in rx_ctle, which ctle_long_run_post.py checks
eprobe_gate probe_gate 0 vbn 0 1
vprobe_step probe_step probe_gate 1m
eprobe_drain probe_drain 0 vol='v(xctle.srcp)*0.5 + v(xctle.srcn)*0.5'
vprobe_a probe_drain drain_a 0
vprobe_b probe_drain drain_b 0
nprobe_a drain_a probe_gate 0 0 nmos_rvt l=20n nfin=2160 asej={jn_a(2160, 1, 0)} adej={jn_a(2160, 1, 1)} psej={jn_p(2160, 1, 0)} pdej={jn_p(2160, 1, 1)}
nprobe_b drain_b probe_step 0 0 nmos_rvt l=20n nfin=2160 asej={jn_a(2160, 1, 0)} adej={jn_a(2160, 1, 1)} psej={jn_p(2160, 1, 0)} pdej={jn_p(2160, 1, 1)}

.option klu rshunt=1e9 chgtol=1e-16
.control
set noaskquit

* loads
let load_ff = load * 1e15
let measured_node_ff = measured_node * 1e15
echo load_ff = $&load_ff
echo measured_node_ff = $&measured_node_ff

* idle operating point and run of each gain code; reset rebuilds the circuit with the new code
foreach gain 0 7
  alterparam gain_code = $gain
  reset
  op
  echo probe_current_gain{$gain} = $&i(vprobe_a)
  echo probe_current_step_gain{$gain} = $&i(vprobe_b)
  let common = (v(outp) + v(outn)) / 2
  echo idle_common_gain{$gain} = $&common
  echo idle_source_p_gain{$gain} = $&v(xctle.srcp)
  echo idle_source_n_gain{$gain} = $&v(xctle.srcn)

  * two bits past the last bit at the ctle output, 1 ns behind the transmitter
  tran 1p 5800p 0 2p
  let common = (v(outp) + v(outn)) / 2
  let source_p = v(xctle.srcp)
  let source_n = v(xctle.srcn)
  let difference = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata waves_gain{$gain}.txt source_p source_n common difference
  destroy all
end
echo DONE
.endc
.end
