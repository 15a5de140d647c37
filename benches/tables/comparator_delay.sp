comparator and sr latch clock-to-q against input overdrive
.include build/tables/header.sp
.include circuits/rx_comparator.sp
.include circuits/rx_sr_latch.sp
.include circuits/rx_clock_buffer.sp

* supply and references
vavdd avdd 0 {vdd}
vref ref_src 0 0.45
rref ref_src ref 500
cref ref 0 1p
vlow low 0 0

* 2 ghz clock through 50 ohm, seven comparator loads on the buffer
vclock clock_src 0 pulse(0 {vdd} 200p 25p 25p 225p 500p)
rclock clock_src ckin 50
xbuffer ckin ck avdd 0 rx_clock_buffer

* input sign alternates every cycle, so q toggles on each decision
vinp1 inp1_src 0 pulse(0.4495 0.4505 0 20p 20p 480p 1n)
vinn1 inn1_src 0 pulse(0.4505 0.4495 0 20p 20p 480p 1n)
rinp1 inp1_src inp1 100
rinn1 inn1_src inn1 100
xcomp1 inp1 inn1 ref ref ref ck low low low low low low low outp1 outn1 avdd 0 rx_comparator
xlatch1 outp1 outn1 q1 qb1 avdd 0 rx_sr_latch
vinp2 inp2_src 0 pulse(0.449 0.451 0 20p 20p 480p 1n)
vinn2 inn2_src 0 pulse(0.451 0.449 0 20p 20p 480p 1n)
rinp2 inp2_src inp2 100
rinn2 inn2_src inn2 100
xcomp2 inp2 inn2 ref ref ref ck low low low low low low low outp2 outn2 avdd 0 rx_comparator
xlatch2 outp2 outn2 q2 qb2 avdd 0 rx_sr_latch
vinp5 inp5_src 0 pulse(0.4475 0.4525 0 20p 20p 480p 1n)
vinn5 inn5_src 0 pulse(0.4525 0.4475 0 20p 20p 480p 1n)
rinp5 inp5_src inp5 100
rinn5 inn5_src inn5 100
xcomp5 inp5 inn5 ref ref ref ck low low low low low low low outp5 outn5 avdd 0 rx_comparator
xlatch5 outp5 outn5 q5 qb5 avdd 0 rx_sr_latch
vinp10 inp10_src 0 pulse(0.445 0.455 0 20p 20p 480p 1n)
vinn10 inn10_src 0 pulse(0.455 0.445 0 20p 20p 480p 1n)
rinp10 inp10_src inp10 100
rinn10 inn10_src inn10 100
xcomp10 inp10 inn10 ref ref ref ck low low low low low low low outp10 outn10 avdd 0 rx_comparator
xlatch10 outp10 outn10 q10 qb10 avdd 0 rx_sr_latch
vinp50 inp50_src 0 pulse(0.425 0.475 0 20p 20p 480p 1n)
vinn50 inn50_src 0 pulse(0.475 0.425 0 20p 20p 480p 1n)
rinp50 inp50_src inp50 100
rinn50 inn50_src inn50 100
xcomp50 inp50 inn50 ref ref ref ck low low low low low low low outp50 outn50 avdd 0 rx_comparator
xlatch50 outp50 outn50 q50 qb50 avdd 0 rx_sr_latch
xload1 ref ref ref ref ref ck low low low low low low low load_outp1 load_outn1 avdd 0 rx_comparator
xload2 ref ref ref ref ref ck low low low low low low low load_outp2 load_outn2 avdd 0 rx_comparator

.tran 0.5p 2.3n
.meas tran clk_to_q_rise_1mv trig v(ck) val='vdd/2' td=1.1n rise=1 targ v(q1) val='vdd/2' td=1.1n rise=1
.meas tran clk_to_q_fall_1mv trig v(ck) val='vdd/2' td=1.6n rise=1 targ v(q1) val='vdd/2' td=1.6n fall=1
.meas tran clk_to_q_rise_2mv trig v(ck) val='vdd/2' td=1.1n rise=1 targ v(q2) val='vdd/2' td=1.1n rise=1
.meas tran clk_to_q_fall_2mv trig v(ck) val='vdd/2' td=1.6n rise=1 targ v(q2) val='vdd/2' td=1.6n fall=1
.meas tran clk_to_q_rise_5mv trig v(ck) val='vdd/2' td=1.1n rise=1 targ v(q5) val='vdd/2' td=1.1n rise=1
.meas tran clk_to_q_fall_5mv trig v(ck) val='vdd/2' td=1.6n rise=1 targ v(q5) val='vdd/2' td=1.6n fall=1
.meas tran clk_to_q_rise_10mv trig v(ck) val='vdd/2' td=1.1n rise=1 targ v(q10) val='vdd/2' td=1.1n rise=1
.meas tran clk_to_q_fall_10mv trig v(ck) val='vdd/2' td=1.6n rise=1 targ v(q10) val='vdd/2' td=1.6n fall=1
.meas tran clk_to_q_rise_50mv trig v(ck) val='vdd/2' td=1.1n rise=1 targ v(q50) val='vdd/2' td=1.1n rise=1
.meas tran clk_to_q_fall_50mv trig v(ck) val='vdd/2' td=1.6n rise=1 targ v(q50) val='vdd/2' td=1.6n fall=1
.end
