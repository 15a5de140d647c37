.func lane_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

.subckt bench_lane_receiver padp padn vrefh vrefl vdeth vdetl ibias ck0 ck1 ck2 ck3 avdd vss
* the front end with calibration off and the logic's codes tied off, each code taken from the
* deck's parameters gain_code, det_code, ctle_offset and trim_0 to trim_28
xfe padp padn vrefh vrefl vdeth vdetl ibias ck0 ck1 ck2 ck3 g2 g1 g0 cal_en cal_input os5 os4 os3
+ os2 os1 os0 fast_charge dc5 dc4 dc3 dc2 dc1 dc0 tr0_0s tr0_04 tr0_03 tr0_02 tr0_01 tr0_00 tr0_1s
+ tr0_14 tr0_13 tr0_12 tr0_11 tr0_10 tr0_2s tr0_24 tr0_23 tr0_22 tr0_21 tr0_20 tr0_3s tr0_34 tr0_33
+ tr0_32 tr0_31 tr0_30 tr0_4s tr0_44 tr0_43 tr0_42 tr0_41 tr0_40 tr0_5s tr0_54 tr0_53 tr0_52 tr0_51
+ tr0_50 tr0_6s tr0_64 tr0_63 tr0_62 tr0_61 tr0_60 tr1_0s tr1_04 tr1_03 tr1_02 tr1_01 tr1_00 tr1_1s
+ tr1_14 tr1_13 tr1_12 tr1_11 tr1_10 tr1_2s tr1_24 tr1_23 tr1_22 tr1_21 tr1_20 tr1_3s tr1_34 tr1_33
+ tr1_32 tr1_31 tr1_30 tr1_4s tr1_44 tr1_43 tr1_42 tr1_41 tr1_40 tr1_5s tr1_54 tr1_53 tr1_52 tr1_51
+ tr1_50 tr1_6s tr1_64 tr1_63 tr1_62 tr1_61 tr1_60 tr2_0s tr2_04 tr2_03 tr2_02 tr2_01 tr2_00 tr2_1s
+ tr2_14 tr2_13 tr2_12 tr2_11 tr2_10 tr2_2s tr2_24 tr2_23 tr2_22 tr2_21 tr2_20 tr2_3s tr2_34 tr2_33
+ tr2_32 tr2_31 tr2_30 tr2_4s tr2_44 tr2_43 tr2_42 tr2_41 tr2_40 tr2_5s tr2_54 tr2_53 tr2_52 tr2_51
+ tr2_50 tr2_6s tr2_64 tr2_63 tr2_62 tr2_61 tr2_60 tr3_0s tr3_04 tr3_03 tr3_02 tr3_01 tr3_00 tr3_1s
+ tr3_14 tr3_13 tr3_12 tr3_11 tr3_10 tr3_2s tr3_24 tr3_23 tr3_22 tr3_21 tr3_20 tr3_3s tr3_34 tr3_33
+ tr3_32 tr3_31 tr3_30 tr3_4s tr3_44 tr3_43 tr3_42 tr3_41 tr3_40 tr3_5s tr3_54 tr3_53 tr3_52 tr3_51
+ tr3_50 tr3_6s tr3_64 tr3_63 tr3_62 tr3_61 tr3_60 trds trd4 trd3 trd2 trd1 trd0 q0_0 q0_1 q0_2 q0_3
+ q0_4 q0_5 q0_6 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q3_0 q3_1
+ q3_2 q3_3 q3_4 q3_5 q3_6 det_out clk2g avdd vss rx_front_end

* gain and detector codes
xg2 g2 avdd vss bench_lane_tie level={lane_bit(gain_code, 4)}
xg1 g1 avdd vss bench_lane_tie level={lane_bit(gain_code, 2)}
xg0 g0 avdd vss bench_lane_tie level={lane_bit(gain_code, 1)}
xdc5 dc5 avdd vss bench_lane_tie level={lane_bit(det_code, 32)}
xdc4 dc4 avdd vss bench_lane_tie level={lane_bit(det_code, 16)}
xdc3 dc3 avdd vss bench_lane_tie level={lane_bit(det_code, 8)}
xdc2 dc2 avdd vss bench_lane_tie level={lane_bit(det_code, 4)}
xdc1 dc1 avdd vss bench_lane_tie level={lane_bit(det_code, 2)}
xdc0 dc0 avdd vss bench_lane_tie level={lane_bit(det_code, 1)}

* ctle offset and comparator trims
xoffset os5 os4 os3 os2 os1 os0 avdd vss bench_lane_sign_magnitude code={ctle_offset}
xtrim0 tr0_0s tr0_04 tr0_03 tr0_02 tr0_01 tr0_00 avdd vss bench_lane_sign_magnitude code={trim_0}
xtrim1 tr0_1s tr0_14 tr0_13 tr0_12 tr0_11 tr0_10 avdd vss bench_lane_sign_magnitude code={trim_1}
xtrim2 tr0_2s tr0_24 tr0_23 tr0_22 tr0_21 tr0_20 avdd vss bench_lane_sign_magnitude code={trim_2}
xtrim3 tr0_3s tr0_34 tr0_33 tr0_32 tr0_31 tr0_30 avdd vss bench_lane_sign_magnitude code={trim_3}
xtrim4 tr0_4s tr0_44 tr0_43 tr0_42 tr0_41 tr0_40 avdd vss bench_lane_sign_magnitude code={trim_4}
xtrim5 tr0_5s tr0_54 tr0_53 tr0_52 tr0_51 tr0_50 avdd vss bench_lane_sign_magnitude code={trim_5}
xtrim6 tr0_6s tr0_64 tr0_63 tr0_62 tr0_61 tr0_60 avdd vss bench_lane_sign_magnitude code={trim_6}
xtrim7 tr1_0s tr1_04 tr1_03 tr1_02 tr1_01 tr1_00 avdd vss bench_lane_sign_magnitude code={trim_7}
xtrim8 tr1_1s tr1_14 tr1_13 tr1_12 tr1_11 tr1_10 avdd vss bench_lane_sign_magnitude code={trim_8}
xtrim9 tr1_2s tr1_24 tr1_23 tr1_22 tr1_21 tr1_20 avdd vss bench_lane_sign_magnitude code={trim_9}
xtrim10 tr1_3s tr1_34 tr1_33 tr1_32 tr1_31 tr1_30 avdd vss bench_lane_sign_magnitude code={trim_10}
xtrim11 tr1_4s tr1_44 tr1_43 tr1_42 tr1_41 tr1_40 avdd vss bench_lane_sign_magnitude code={trim_11}
xtrim12 tr1_5s tr1_54 tr1_53 tr1_52 tr1_51 tr1_50 avdd vss bench_lane_sign_magnitude code={trim_12}
xtrim13 tr1_6s tr1_64 tr1_63 tr1_62 tr1_61 tr1_60 avdd vss bench_lane_sign_magnitude code={trim_13}
xtrim14 tr2_0s tr2_04 tr2_03 tr2_02 tr2_01 tr2_00 avdd vss bench_lane_sign_magnitude code={trim_14}
xtrim15 tr2_1s tr2_14 tr2_13 tr2_12 tr2_11 tr2_10 avdd vss bench_lane_sign_magnitude code={trim_15}
xtrim16 tr2_2s tr2_24 tr2_23 tr2_22 tr2_21 tr2_20 avdd vss bench_lane_sign_magnitude code={trim_16}
xtrim17 tr2_3s tr2_34 tr2_33 tr2_32 tr2_31 tr2_30 avdd vss bench_lane_sign_magnitude code={trim_17}
xtrim18 tr2_4s tr2_44 tr2_43 tr2_42 tr2_41 tr2_40 avdd vss bench_lane_sign_magnitude code={trim_18}
xtrim19 tr2_5s tr2_54 tr2_53 tr2_52 tr2_51 tr2_50 avdd vss bench_lane_sign_magnitude code={trim_19}
xtrim20 tr2_6s tr2_64 tr2_63 tr2_62 tr2_61 tr2_60 avdd vss bench_lane_sign_magnitude code={trim_20}
xtrim21 tr3_0s tr3_04 tr3_03 tr3_02 tr3_01 tr3_00 avdd vss bench_lane_sign_magnitude code={trim_21}
xtrim22 tr3_1s tr3_14 tr3_13 tr3_12 tr3_11 tr3_10 avdd vss bench_lane_sign_magnitude code={trim_22}
xtrim23 tr3_2s tr3_24 tr3_23 tr3_22 tr3_21 tr3_20 avdd vss bench_lane_sign_magnitude code={trim_23}
xtrim24 tr3_3s tr3_34 tr3_33 tr3_32 tr3_31 tr3_30 avdd vss bench_lane_sign_magnitude code={trim_24}
xtrim25 tr3_4s tr3_44 tr3_43 tr3_42 tr3_41 tr3_40 avdd vss bench_lane_sign_magnitude code={trim_25}
xtrim26 tr3_5s tr3_54 tr3_53 tr3_52 tr3_51 tr3_50 avdd vss bench_lane_sign_magnitude code={trim_26}
xtrim27 tr3_6s tr3_64 tr3_63 tr3_62 tr3_61 tr3_60 avdd vss bench_lane_sign_magnitude code={trim_27}
xtrim28 trds trd4 trd3 trd2 trd1 trd0 avdd vss bench_lane_sign_magnitude code={trim_28}

* calibration and fast charge off
rcal_en cal_en vss 1k
rcal_input cal_input vss 1k
rfast_charge fast_charge vss 1k

* inputs of the logic
clq0_0 q0_0 vss 1f
clq0_1 q0_1 vss 1f
clq0_2 q0_2 vss 1f
clq0_3 q0_3 vss 1f
clq0_4 q0_4 vss 1f
clq0_5 q0_5 vss 1f
clq0_6 q0_6 vss 1f
clq1_0 q1_0 vss 1f
clq1_1 q1_1 vss 1f
clq1_2 q1_2 vss 1f
clq1_3 q1_3 vss 1f
clq1_4 q1_4 vss 1f
clq1_5 q1_5 vss 1f
clq1_6 q1_6 vss 1f
clq2_0 q2_0 vss 1f
clq2_1 q2_1 vss 1f
clq2_2 q2_2 vss 1f
clq2_3 q2_3 vss 1f
clq2_4 q2_4 vss 1f
clq2_5 q2_5 vss 1f
clq2_6 q2_6 vss 1f
clq3_0 q3_0 vss 1f
clq3_1 q3_1 vss 1f
clq3_2 q3_2 vss 1f
clq3_3 q3_3 vss 1f
clq3_4 q3_4 vss 1f
clq3_5 q3_5 vss 1f
clq3_6 q3_6 vss 1f
cldet_out det_out vss 1f
clclk2g clk2g vss 5f
.ends

.subckt bench_lane_sign_magnitude s m4 m3 m2 m1 m0 avdd vss params: code=0
* the sign pin is high for a negative code
xs s avdd vss bench_lane_tie level={code < 0 ? 1 : 0}
xm4 m4 avdd vss bench_lane_tie level={lane_bit(abs(code), 16)}
xm3 m3 avdd vss bench_lane_tie level={lane_bit(abs(code), 8)}
xm2 m2 avdd vss bench_lane_tie level={lane_bit(abs(code), 4)}
xm1 m1 avdd vss bench_lane_tie level={lane_bit(abs(code), 2)}
xm0 m0 avdd vss bench_lane_tie level={lane_bit(abs(code), 1)}
.ends

.subckt bench_lane_tie pin avdd vss params: level=0
* an output driver of the logic, 1 kohm to either rail
.if (level > 0.5)
r pin avdd 1k
.else
r pin vss 1k
.endif
.ends
