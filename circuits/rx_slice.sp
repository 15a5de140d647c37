.subckt rx_slice inp inn t0 t1 t2 t3 t4 t5 t6 ckin ck cal_en q0 q1 q2 q3 q4 q5 q6
+ tr0s tr04 tr03 tr02 tr01 tr00 tr1s tr14 tr13 tr12 tr11 tr10
+ tr2s tr24 tr23 tr22 tr21 tr20 tr3s tr34 tr33 tr32 tr31 tr30
+ tr4s tr44 tr43 tr42 tr41 tr40 tr5s tr54 tr53 tr52 tr51 tr50
+ tr6s tr64 tr63 tr62 tr61 tr60 avdd vss params: slice=0

xclock ckin ck avdd vss rx_clock_buffer unit={10 + slice}

* comparator k sees refp = t_k and refn = t_(6-k), a threshold of (k-3)*50 mv,
* and the same taps on its signal gates in calibration
xcomp0 inp inn t0 t6 t0 t6 ck cal_en tr0s tr04 tr03 tr02 tr01 tr00 outp0 outn0 avdd vss rx_comparator unit={100 + 7*slice + 0}
xcomp1 inp inn t1 t5 t1 t5 ck cal_en tr1s tr14 tr13 tr12 tr11 tr10 outp1 outn1 avdd vss rx_comparator unit={100 + 7*slice + 1}
xcomp2 inp inn t2 t4 t2 t4 ck cal_en tr2s tr24 tr23 tr22 tr21 tr20 outp2 outn2 avdd vss rx_comparator unit={100 + 7*slice + 2}
xcomp3 inp inn t3 t3 t3 t3 ck cal_en tr3s tr34 tr33 tr32 tr31 tr30 outp3 outn3 avdd vss rx_comparator unit={100 + 7*slice + 3}
xcomp4 inp inn t4 t2 t4 t2 ck cal_en tr4s tr44 tr43 tr42 tr41 tr40 outp4 outn4 avdd vss rx_comparator unit={100 + 7*slice + 4}
xcomp5 inp inn t5 t1 t5 t1 ck cal_en tr5s tr54 tr53 tr52 tr51 tr50 outp5 outn5 avdd vss rx_comparator unit={100 + 7*slice + 5}
xcomp6 inp inn t6 t0 t6 t0 ck cal_en tr6s tr64 tr63 tr62 tr61 tr60 outp6 outn6 avdd vss rx_comparator unit={100 + 7*slice + 6}

* decisions held for the cycle
xlatch0 outp0 outn0 q0 qb0 avdd vss rx_sr_latch unit={200 + 7*slice + 0}
xlatch1 outp1 outn1 q1 qb1 avdd vss rx_sr_latch unit={200 + 7*slice + 1}
xlatch2 outp2 outn2 q2 qb2 avdd vss rx_sr_latch unit={200 + 7*slice + 2}
xlatch3 outp3 outn3 q3 qb3 avdd vss rx_sr_latch unit={200 + 7*slice + 3}
xlatch4 outp4 outn4 q4 qb4 avdd vss rx_sr_latch unit={200 + 7*slice + 4}
xlatch5 outp5 outn5 q5 qb5 avdd vss rx_sr_latch unit={200 + 7*slice + 5}
xlatch6 outp6 outn6 q6 qb6 avdd vss rx_sr_latch unit={200 + 7*slice + 6}
.ends
