* ilmora differential return loss at the pads
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/circuits/rx_slice.sp

* supply, references and codes
vavdd avdd 0 {vdd}
xref vrefh vrefl vdeth vdetl ibias 0 bench_refs
rg0 g0 avdd 1k
rg1 g1 avdd 1k
rg2 g2 0 1k
rcal_en cal_en 0 1k
rcal_input cal_input 0 1k
roffset offset 0 1k
rfast_charge fast_charge 0 1k

* 100 ohm differential port, 1 V open circuit, with the pad and ESD load
vport_p srcp 0 dc 0 ac 0.5
vport_n srcn 0 dc 0 ac 0.5 180
rport_p srcp portp 50
rport_n srcn portn 50
ccoup_p portp padp 10n
ccoup_n portn padn 10n
cpad_p padp 0 150f
cpad_n padn 0 150f

* receiver input, loaded by the four slices in reset as in the lane
xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn ctlep ctlen vbn g0 g1 g2 cal_input offset offset offset offset offset offset avdd 0 rx_ctle
xbias ctlep ctlen t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder
rck ck 0 50
rtrim trim 0 1k
xslice0 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck cks0 cal_en q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim avdd 0 rx_slice slice=0
xslice1 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck cks1 cal_en q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim avdd 0 rx_slice slice=1
xslice2 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck cks2 cal_en q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim avdd 0 rx_slice slice=2
xslice3 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck cks3 cal_en q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim avdd 0 rx_slice slice=3

.ac dec 200 10meg 8g
.control
run
let s11 = 2 * (v(padp) - v(padn)) - 1
let rl_db = -db(s11)
let top = frequency[length(frequency) - 1]
meas ac return_loss_db min rl_db
let top_ghz = real(top) / 1e9
print top_ghz
.endc
.end
