.subckt rx_detector avdd vdeth vdetl c5 c4 c3 c2 c1 c0 ck cal_en trs tr4 tr3 tr2 tr1 tr0 det_out vss
xdivider avdd half vss rx_divider
xstring vdeth vdetl c5 c4 c3 c2 c1 c0 half cal_en tap avdd vss rx_detector_string

* reference pair and calibration inputs on the tap, so the threshold is zero
xcomparator half tap tap tap tap tap ck cal_en trs tr4 tr3 tr2 tr1 tr0 above below avdd vss rx_comparator unit=128
xlatch above below det_out det_outb avdd vss rx_sr_latch unit=228
.ends
