* ctle and clock buffers on the bench supply with its logic load
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include $ROOT/benches/parts/bench_supply.sp
.include $ROOT/benches/parts/bench_clocks.sp
.include run.sp

xsup avdd 0 bench_supply logic_current={logic_load}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xrefb t6b t0b vdethb vdetlb ibiasb 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* idle ctle
xterm_idle pad_idlep pad_idlen vtcm_idle fast_charge avdd 0 rx_term unit=3
xctle_idle pad_idlep pad_idlen out_idlep out_idlen vbn_idle g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias_idle out_idlep out_idlen t3 ibias vbn_idle avdd 0 rx_ctle_bias unit=2
cload_idlep out_idlep 0 {ctle_load}
cload_idlen out_idlen 0 {ctle_load}

* probe ctle, the same units as the idle one
xterm_probe pad_probep pad_proben vtcm_probe fast_charge avdd 0 rx_term unit=3
xctle_probe pad_probep pad_proben out_probep out_proben vbn_probe g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias_probe out_probep out_proben t3 ibiasb vbn_probe avdd 0 rx_ctle_bias unit=2
cload_probep out_probep 0 {ctle_load}
cload_proben out_proben 0 {ctle_load}

iprobe pad_proben pad_probep {probe_current}

* gain code 3 and the other codes tied as the lane ties them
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

* clocks through the slice buffers, phase 0
xclk ck0 ck1 ck2 ck3 0 bench_clocks phase_ps=0
xbuffer0 ck0 cks0 avdd 0 rx_clock_buffer unit=10
cpins0 cks0 0 {8*clock_pin} $ seven comparators and the detector comparator
xbuffer1 ck1 cks1 avdd 0 rx_clock_buffer unit=11
cpins1 cks1 0 {7*clock_pin}
xbuffer2 ck2 cks2 avdd 0 rx_clock_buffer unit=12
cpins2 cks2 0 {7*clock_pin}
xbuffer3 ck3 cks3 avdd 0 rx_clock_buffer unit=13
cpins3 cks3 0 {7*clock_pin}

* corners every 2 ps hold the first steps short through the start of the logic load, as in the lane
vstartup startup 0 pwl(0.000e+00 0 2.000e-12 1 4.000e-12 0 6.000e-12 1 8.000e-12 0 1.000e-11 1 1.200e-11 0 1.400e-11 1
+ 1.600e-11 0 1.800e-11 1 2.000e-11 0 2.200e-11 1 2.400e-11 0 2.600e-11 1 2.800e-11 0 3.000e-11 1
+ 3.200e-11 0 3.400e-11 1 3.600e-11 0 3.800e-11 1 4.000e-11 0 4.200e-11 1 4.400e-11 0 4.600e-11 1
+ 4.800e-11 0 5.000e-11 1 5.200e-11 0 5.400e-11 1 5.600e-11 0 5.800e-11 1 6.000e-11 0 6.200e-11 1
+ 6.400e-11 0 6.600e-11 1 6.800e-11 0 7.000e-11 1 7.200e-11 0 7.400e-11 1 7.600e-11 0 7.800e-11 1
+ 8.000e-11 0 8.200e-11 1 8.400e-11 0 8.600e-11 1 8.800e-11 0 9.000e-11 1 9.200e-11 0 9.400e-11 1
+ 9.600e-11 0 9.800e-11 1 1.000e-10 0 1.020e-10 1 1.040e-10 0 1.060e-10 1 1.080e-10 0 1.100e-10 1
+ 1.120e-10 0 1.140e-10 1 1.160e-10 0 1.180e-10 1 1.200e-10 0 1.220e-10 1 1.240e-10 0 1.260e-10 1
+ 1.280e-10 0 1.300e-10 1 1.320e-10 0 1.340e-10 1 1.360e-10 0 1.380e-10 1 1.400e-10 0 1.420e-10 1
+ 1.440e-10 0 1.460e-10 1 1.480e-10 0 1.500e-10 1 1.520e-10 0 1.540e-10 1 1.560e-10 0 1.580e-10 1
+ 1.600e-10 0 1.620e-10 1 1.640e-10 0 1.660e-10 1 1.680e-10 0 1.700e-10 1 1.720e-10 0 1.740e-10 1
+ 1.760e-10 0 1.780e-10 1 1.800e-10 0 1.820e-10 1 1.840e-10 0 1.860e-10 1 1.880e-10 0 1.900e-10 1
+ 1.920e-10 0 1.940e-10 1 1.960e-10 0 1.980e-10 1 2.000e-10 0)
rstartup startup 0 1k

.option klu rshunt=1e9 chgtol=1e-16
.tran 1p {stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
linearize
let avdd = v(avdd)
let t3 = v(t3)
let cm = (v(out_idlep) + v(out_idlen)) / 2
let idle = v(out_idlep) - v(out_idlen)
let probe = v(out_probep) - v(out_proben)
let input = v(pad_probep) - v(pad_proben)
let src0 = v(xclk.source0)
let src1 = v(xclk.source1)
let src2 = v(xclk.source2)
let src3 = v(xclk.source3)
let cks0 = v(cks0)
let cks1 = v(cks1)
let cks2 = v(cks2)
let cks3 = v(cks3)
wrdata supply.txt avdd t3 cm idle probe input src0 src1 src2 src3 cks0 cks1 cks2 cks3
echo DONE
.endc
.end
