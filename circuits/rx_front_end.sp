.subckt rx_front_end padp padn vrefh vrefl vdeth vdetl ibias ck0 ck1 ck2 ck3 g2 g1 g0 cal_en
+ cal_input os5 os4 os3 os2 os1 os0 fast_charge dc5 dc4 dc3 dc2 dc1 dc0 tr0_0s tr0_04 tr0_03 tr0_02
+ tr0_01 tr0_00 tr0_1s tr0_14 tr0_13 tr0_12 tr0_11 tr0_10 tr0_2s tr0_24 tr0_23 tr0_22 tr0_21 tr0_20
+ tr0_3s tr0_34 tr0_33 tr0_32 tr0_31 tr0_30 tr0_4s tr0_44 tr0_43 tr0_42 tr0_41 tr0_40 tr0_5s tr0_54
+ tr0_53 tr0_52 tr0_51 tr0_50 tr0_6s tr0_64 tr0_63 tr0_62 tr0_61 tr0_60 tr1_0s tr1_04 tr1_03 tr1_02
+ tr1_01 tr1_00 tr1_1s tr1_14 tr1_13 tr1_12 tr1_11 tr1_10 tr1_2s tr1_24 tr1_23 tr1_22 tr1_21 tr1_20
+ tr1_3s tr1_34 tr1_33 tr1_32 tr1_31 tr1_30 tr1_4s tr1_44 tr1_43 tr1_42 tr1_41 tr1_40 tr1_5s tr1_54
+ tr1_53 tr1_52 tr1_51 tr1_50 tr1_6s tr1_64 tr1_63 tr1_62 tr1_61 tr1_60 tr2_0s tr2_04 tr2_03 tr2_02
+ tr2_01 tr2_00 tr2_1s tr2_14 tr2_13 tr2_12 tr2_11 tr2_10 tr2_2s tr2_24 tr2_23 tr2_22 tr2_21 tr2_20
+ tr2_3s tr2_34 tr2_33 tr2_32 tr2_31 tr2_30 tr2_4s tr2_44 tr2_43 tr2_42 tr2_41 tr2_40 tr2_5s tr2_54
+ tr2_53 tr2_52 tr2_51 tr2_50 tr2_6s tr2_64 tr2_63 tr2_62 tr2_61 tr2_60 tr3_0s tr3_04 tr3_03 tr3_02
+ tr3_01 tr3_00 tr3_1s tr3_14 tr3_13 tr3_12 tr3_11 tr3_10 tr3_2s tr3_24 tr3_23 tr3_22 tr3_21 tr3_20
+ tr3_3s tr3_34 tr3_33 tr3_32 tr3_31 tr3_30 tr3_4s tr3_44 tr3_43 tr3_42 tr3_41 tr3_40 tr3_5s tr3_54
+ tr3_53 tr3_52 tr3_51 tr3_50 tr3_6s tr3_64 tr3_63 tr3_62 tr3_61 tr3_60 trds trd4 trd3 trd2 trd1
+ trd0 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q2_0 q2_1 q2_2 q2_3
+ q2_4 q2_5 q2_6 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 det_out clk2g avdd vss

* termination and equaliser
xterm padp padn vtcm fast_charge avdd vss rx_term unit=3
xctle padp padn ctlep ctlen vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd vss rx_ctle
+ unit=1
xbias ctlep ctlen t3 ibias vbn avdd vss rx_ctle_bias unit=2

* thresholds
xladder vrefl t1 t2 t3 t4 t5 vrefh vss rx_ladder

* four interleaved slices
xslice0 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck0 cks0 cal_en q0_0 q0_1 q0_2 q0_3 q0_4 q0_5
+ q0_6 tr0_0s tr0_04 tr0_03 tr0_02 tr0_01 tr0_00 tr0_1s tr0_14 tr0_13 tr0_12 tr0_11 tr0_10
+ tr0_2s tr0_24 tr0_23 tr0_22 tr0_21 tr0_20 tr0_3s tr0_34 tr0_33 tr0_32 tr0_31 tr0_30 tr0_4s
+ tr0_44 tr0_43 tr0_42 tr0_41 tr0_40 tr0_5s tr0_54 tr0_53 tr0_52 tr0_51 tr0_50 tr0_6s tr0_64
+ tr0_63 tr0_62 tr0_61 tr0_60 avdd vss rx_slice slice=0
xslice1 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck1 cks1 cal_en q1_0 q1_1 q1_2 q1_3 q1_4 q1_5
+ q1_6 tr1_0s tr1_04 tr1_03 tr1_02 tr1_01 tr1_00 tr1_1s tr1_14 tr1_13 tr1_12 tr1_11 tr1_10
+ tr1_2s tr1_24 tr1_23 tr1_22 tr1_21 tr1_20 tr1_3s tr1_34 tr1_33 tr1_32 tr1_31 tr1_30 tr1_4s
+ tr1_44 tr1_43 tr1_42 tr1_41 tr1_40 tr1_5s tr1_54 tr1_53 tr1_52 tr1_51 tr1_50 tr1_6s tr1_64
+ tr1_63 tr1_62 tr1_61 tr1_60 avdd vss rx_slice slice=1
xslice2 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck2 cks2 cal_en q2_0 q2_1 q2_2 q2_3 q2_4 q2_5
+ q2_6 tr2_0s tr2_04 tr2_03 tr2_02 tr2_01 tr2_00 tr2_1s tr2_14 tr2_13 tr2_12 tr2_11 tr2_10
+ tr2_2s tr2_24 tr2_23 tr2_22 tr2_21 tr2_20 tr2_3s tr2_34 tr2_33 tr2_32 tr2_31 tr2_30 tr2_4s
+ tr2_44 tr2_43 tr2_42 tr2_41 tr2_40 tr2_5s tr2_54 tr2_53 tr2_52 tr2_51 tr2_50 tr2_6s tr2_64
+ tr2_63 tr2_62 tr2_61 tr2_60 avdd vss rx_slice slice=2
xslice3 ctlep ctlen vrefl t1 t2 t3 t4 t5 vrefh ck3 cks3 cal_en q3_0 q3_1 q3_2 q3_3 q3_4 q3_5
+ q3_6 tr3_0s tr3_04 tr3_03 tr3_02 tr3_01 tr3_00 tr3_1s tr3_14 tr3_13 tr3_12 tr3_11 tr3_10
+ tr3_2s tr3_24 tr3_23 tr3_22 tr3_21 tr3_20 tr3_3s tr3_34 tr3_33 tr3_32 tr3_31 tr3_30 tr3_4s
+ tr3_44 tr3_43 tr3_42 tr3_41 tr3_40 tr3_5s tr3_54 tr3_53 tr3_52 tr3_51 tr3_50 tr3_6s tr3_64
+ tr3_63 tr3_62 tr3_61 tr3_60 avdd vss rx_slice slice=3

* supply noise detector on the slice 0 clock
xdet avdd vdeth vdetl dc5 dc4 dc3 dc2 dc1 dc0 cks0 cal_en trds trd4 trd3 trd2 trd1 trd0 det_out
+ vss rx_detector

* logic clock from phase 270
* phase 180 left slice 1 only 80 ps of setup at tt, phase 270 centres both captures
xclk2g ck3 clk2g avdd vss rx_clock_buffer unit=5
.ends rx_front_end
