* CTLE output node capacitance at the probe frequency, nominal devices
* mismatch.sp comes before the kit, so a netlist's own mismatch scale overrides its default
.include $ROOT/circuits/mismatch.sp
.include kit.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* termination, CTLE and bias
xterm padp padn vtcm fast_charge avdd 0 rx_term unit=3
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias unit=2

* gain code 3, as the supply deck ties it
rg0 g0 avdd 1k
rg1 g1 avdd 1k
rg2 g2 0 1k

* offset code, calibration and fast charge off
ros5 os5 0 1k
ros4 os4 0 1k
ros3 os3 0 1k
ros2 os2 0 1k
ros1 os1 0 1k
ros0 os0 0 1k
rcal_input cal_input 0 1k
rfast_charge fast_charge 0 1k

* differential drive of the output
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac -1

.control
option numdgt=9
op
ac lin 1 $&probe_hz $&probe_hz
let y = 1 / v(outp)
let cap = imag(y) / (2 * pi * frequency)
echo "result capacitance $&cap"
echo DONE
.endc
.end
