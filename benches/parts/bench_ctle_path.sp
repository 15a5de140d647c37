.subckt bench_ctle_path padp padn ctlep ctlen g0 g1 g2 avdd vss
* the front end's termination, equaliser and thresholds with its units, so the same mismatch draws
xref vrefh vrefl vdeth vdetl ibias vss bench_refs
xladder vrefl t1 t2 t3 t4 t5 vrefh vss rx_ladder
xterm padp padn vtcm fast_charge avdd vss rx_term unit=3
xctle padp padn ctlep ctlen vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd vss rx_ctle unit=1
xbias ctlep ctlen t3 ibias vbn avdd vss rx_ctle_bias unit=2

* signal pins of the 28 slice comparators, from bench_loads.sp
cpinsp ctlep vss {28*load_comparator_input}
cpinsn ctlen vss {28*load_comparator_input}

* offset code 0, calibration and fast charge off
ros5 os5 vss 1k
ros4 os4 vss 1k
ros3 os3 vss 1k
ros2 os2 vss 1k
ros1 os1 vss 1k
ros0 os0 vss 1k
rcal_input cal_input vss 1k
rfast_charge fast_charge vss 1k
.ends
