* ilmora comparator clock to output at 2 mV, comparator 3 of slice 0, code 0
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_loads.sp

* nominal devices
.param mismatch_seed=1 mismatch=0

* loads
* the slice buffer drives six clock pins beside this comparator's, and slice 0's also the detector comparator
.param other_clock_pins=7
* the comparator under test brings its own signal pin, so the node carries the other 27
.param signal_node={load_ctle_output + 27*load_comparator_input}
.csparam supply={vdd}
.csparam clock_pins={other_clock_pins}
.csparam clock_pin={load_clock_pin}
.csparam source_ohm={load_ctle_ohm}
.csparam signal_node_load={signal_node}

* supply, clock through the slice buffer with the other clock pins on it
vavdd avdd 0 {vdd}
vck source 0 pulse(0 {vdd} 187.5p 25p 25p 225p 500p)
rck source ckin 50
xbuffer ckin ck avdd 0 rx_clock_buffer unit=10
cclock_pins ck 0 {other_clock_pins*load_clock_pin}

* signal from the ctle output resistance onto its node, references from a decoupled ladder tap
vcm cm 0 0.445
vd d 0 pulse(0 0 0 10p 10p 1n 2n)
einp sp cm d 0 0.5
einn sn cm d 0 -0.5
rsp sp inp {load_ctle_ohm*rscale}
rsn sn inn {load_ctle_ohm*rscale}
csp inp 0 {signal_node}
csn inn 0 {signal_node}
vtap tapsrc 0 0.45
rtap tapsrc tap 750
ctap tap 0 8p

* calibration off, trim code 0
vcal cal_en 0 0
vtrs trs 0 0
vtr4 tr4 0 0
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0

* comparator on its own supply meter, calibration inputs on the tap, latch
vmeter avdd comparator_avdd 0
xcomparator inp inn tap tap tap tap ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn comparator_avdd 0 rx_comparator unit=103
xlatch outp outn q qb avdd 0 rx_sr_latch unit=203

.control
set noaskquit
let half_supply = supply / 2

* loads
let clock_pin_ff = clock_pin * 1e15
let signal_node_ff = signal_node_load * 1e15
echo lumped_clock_pins = $&clock_pins
echo clock_pin_ff = $&clock_pin_ff
echo signal_source_ohm = $&source_ohm
echo signal_node_ff = $&signal_node_ff

* rising decision: the input steps from -2 to +2 mV half a cycle before the third clock edge
alter vd pulse = [ -0.002 0.002 950p 10p 10p 1n 2n ]
tran 1p 1425p 0 2p

* 10-90 % rise of the buffered clock at the third edge
let clock_low = 0.1 * supply
let clock_high = 0.9 * supply
meas tran clock_low_at when v(ck)=$&clock_low rise=3
meas tran clock_high_at when v(ck)=$&clock_high rise=3
let clock_edge = (clock_high_at - clock_low_at) * 1e12
echo clock_edge_ps = $&clock_edge

* clock at half swing to comparator and latch outputs, comparator power over the cycle before
meas tran clock_at when v(ck)=$&half_supply rise=1 from=1150p
meas tran out_at when v(outp)=$&half_supply rise=1 from=1150p
meas tran q_at when v(q)=$&half_supply rise=1 from=1150p
let to_out = (out_at - clock_at) * 1e12
let to_q = (q_at - clock_at) * 1e12
echo clock_to_out_rise_ps = $&to_out
echo clock_to_q_rise_ps = $&to_q
meas tran supply_charge integ i(vmeter) from=550p to=1050p
let power_uw = supply_charge * supply / 500p * 1e6
echo comparator_power_rise_uw = $&power_uw
destroy all

* falling decision, +2 to -2 mV
alter vd pulse = [ 0.002 -0.002 950p 10p 10p 1n 2n ]
tran 1p 1425p 0 2p
meas tran clock_at when v(ck)=$&half_supply rise=1 from=1150p
meas tran out_at when v(outn)=$&half_supply rise=1 from=1150p
meas tran q_at when v(qb)=$&half_supply rise=1 from=1150p
let to_out = (out_at - clock_at) * 1e12
let to_q = (q_at - clock_at) * 1e12
echo clock_to_out_fall_ps = $&to_out
echo clock_to_q_fall_ps = $&to_q
meas tran supply_charge integ i(vmeter) from=550p to=1050p
let power_uw = supply_charge * supply / 500p * 1e6
echo comparator_power_fall_uw = $&power_uw
destroy all
echo DONE
.endc
.end
