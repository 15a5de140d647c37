* ilmora block bench loads: ctle output node, comparator signal pin and clock pin
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp

* the loads are design constants of nominal devices
.param mismatch=0

* supply and references
vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder
vtaps taps 0 0.45

* ctle output node, driven differentially, gain code 3 as in the supply run
xterm padp padn vtcm fast_charge avdd 0 rx_term unit=3
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias unit=2
rg0 g0 avdd 1k
rg1 g1 avdd 1k
rg2 g2 0 1k
ros5 os5 0 1k
ros4 os4 0 1k
ros3 os3 0 1k
ros2 os2 0 1k
ros1 os1 0 1k
ros0 os0 0 1k
rcal_input cal_input 0 1k
rfast_charge fast_charge 0 1k
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac -1

* signal pin of one comparator, clock low
* each comparator sits on the ideal taps source, so the three circuits share no node that moves
vlow_ck low_ck 0 0
vlow_inp low_inp 0 0.45 ac 1
xlow low_inp taps taps taps taps taps low_ck 0 0 0 0 0 0 0 low_outp low_outn avdd 0 rx_comparator unit=103
xlow_latch low_outp low_outn low_q low_qb avdd 0 rx_sr_latch unit=203

* signal pin, clock high
vhigh_ck high_ck 0 {vdd}
vhigh_inp high_inp 0 0.45 ac 1
xhigh high_inp taps taps taps taps taps high_ck 0 0 0 0 0 0 0 high_outp high_outn avdd 0 rx_comparator unit=103
xhigh_latch high_outp high_outn high_q high_qb avdd 0 rx_sr_latch unit=203

* clock pin on the bench clock's 25 ps edges, deciding 10 mV
vedge_ck edge_ck 0 pulse(0 {vdd} 100p 25p 25p 225p 500p)
vedge_inp edge_inp taps 5m
vedge_inn edge_inn taps -5m
xedge edge_inp edge_inn taps taps taps taps edge_ck 0 0 0 0 0 0 0 edge_outp edge_outn avdd 0 rx_comparator unit=103
xedge_latch edge_outp edge_outn edge_q edge_qb avdd 0 rx_sr_latch unit=203

.control
option numdgt=7
op

* admittances at 4 ghz
ac lin 1 4g 4g
let omega = 2 * pi * real(frequency)
let node_y = 1 / v(outp)
let ctle_output_ff = imag(node_y) / omega * 1e15
let ctle_load_ohm = 1 / real(node_y)
let comparator_input_low_ff = imag(-i(vlow_inp) / v(low_inp)) / omega * 1e15
let comparator_input_high_ff = imag(-i(vhigh_inp) / v(high_inp)) / omega * 1e15
let comparator_input_ff = (comparator_input_low_ff + comparator_input_high_ff) / 2
print ctle_output_ff ctle_load_ohm comparator_input_low_ff comparator_input_high_ff comparator_input_ff

* charge of the second rising edge, a whole cycle after the operating point
tran 0.5p 700p 0 1p
meas tran clock_charge integ i(vedge_ck) from=600p to=625p
let clock_pin_ff = -clock_charge / v(avdd)[0] * 1e15
print clock_pin_ff
echo DONE
.endc
.end
