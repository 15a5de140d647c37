* ctle output noise at the operating point, gain code 3 as in the supply run
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder
xterm padt padn vtcm fast_charge avdd 0 rx_term unit=3
vin padp padt dc 0 ac 1
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias unit=2
cloadp outp 0 {ctle_load}
cloadn outn 0 {ctle_load}

* codes tied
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

* .noise fails under klu, so this deck runs without it
.control
option numdgt=9
op
let result = (v(outp) + v(outn)) / 2
echo "result output_cm $&result"
noise v(outp,outn) vin dec 20 1e6 1e12
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
echo DONE
.endc
.end
