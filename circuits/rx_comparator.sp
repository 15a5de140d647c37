.subckt rx_comparator inp inn refp refn calp caln clk cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd vss params: unit=0

* input select
* in calibration the signal gates take the comparator's own taps, so the trim is found at its own
* threshold. a trim found at zero threshold moved the +-150 mv trips by up to 27 % more than at zero.
ncal_inv_n cal_bar cal_en vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 1, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ncal_inv_p cal_bar cal_en avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 2, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
nsel_inp_n inp cal_bar gate_inp vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 57, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ in the signal path: a few kohm into 2 ff of gate, under 10 ps
nsel_inp_p inp cal_en gate_inp avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 58, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ carries the 0.45 v common mode that the nmos half barely passes
nsel_inn_n inn cal_bar gate_inn vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 59, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nsel_inp_n
nsel_inn_p inn cal_en gate_inn avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 60, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nsel_inp_p
nsel_calp_n calp cal_en gate_inp vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 61, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ as strong as the mission switch, so the clock kick on the gate recovers alike in both modes
nsel_calp_p calp cal_bar gate_inp avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 62, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ as strong as the mission switch, so the clock kick on the gate recovers alike in both modes
nsel_caln_n caln cal_en gate_inn vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 63, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nsel_calp_n
nsel_caln_p caln cal_bar gate_inn avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 64, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nsel_calp_p

* reference gates
nref_refp_n refp avdd gate_refp vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 3, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ always on, with cgate_refp keeps the kickback off the ladder
nref_refp_p refp vss gate_refp avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 4, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ carries the 0.45 v level that the nmos half barely passes
nref_refn_n refn avdd gate_refn vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 7, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ matches nref_refp_n
nref_refn_p refn vss gate_refn avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 8, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ matches nref_refp_p
cgate_refp gate_refp vss {20f*cscale} $ holds the gate through kickback; 10 ff lost 3 % of a 150 mv threshold
cgate_refn gate_refn vss {20f*cscale} $ matches cgate_refp

* input pairs, each device on its own tail
* the resistor between the sources keeps each pair linear well past 150 mv, so a trim made at
* zero threshold still holds at the outer thresholds, where undegenerated pairs were fully steered.
ntail_inp src_inp clk foot_inp vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 11, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ stacked with nfoot_inp: the current of one 3-fin device at half its mismatch; a single 3-fin tail left 8 to 10 mv of tracking error
nfoot_inp foot_inp clk vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 12, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ lower half of the tail stack
ntail_inn src_inn clk foot_inn vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 13, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ matches ntail_inp
nfoot_inn foot_inn clk vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 14, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ matches nfoot_inp
rdeg_sig src_inp src_inn {3000*rscale} $ cuts the pair gain to 0.4x; 5 kohm tracked no better and raised the offset
ninp intp gate_inp src_inp vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 15, 24)} asej={jn_a(24, 1, 0)} adej={jn_a(24, 1, 1)} psej={jn_p(24, 1, 0)} pdej={jn_p(24, 1, 1)} $ vt sigma 6.1 mv; slvt still works at 0.30 v common mode
ninn intn gate_inn src_inn vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 16, 24)} asej={jn_a(24, 1, 0)} adej={jn_a(24, 1, 1)} psej={jn_p(24, 1, 0)} pdej={jn_p(24, 1, 1)} $ matches ninp
ntail_refn src_refn clk foot_refn vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 17, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ as ntail_inp, own tails so the signal common mode moves only its own pair
nfoot_refn foot_refn clk vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 18, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ matches nfoot_inp
ntail_refp src_refp clk foot_refp vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 19, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ matches ntail_refn
nfoot_refp foot_refp clk vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 20, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ matches nfoot_inp
rdeg_ref src_refn src_refp {3000*rscale} $ equal to rdeg_sig for a threshold gain of 1.00
nrefn intp gate_refn src_refn vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 21, 24)} asej={jn_a(24, 1, 0)} adej={jn_a(24, 1, 1)} psej={jn_p(24, 1, 0)} pdej={jn_p(24, 1, 1)} $ equal to the signal pair
nrefp intn gate_refp src_refp vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 22, 24)} asej={jn_a(24, 1, 0)} adej={jn_a(24, 1, 1)} psej={jn_p(24, 1, 0)} pdej={jn_p(24, 1, 1)} $ matches nrefn

* kickback cancellation
cneut_inp gate_inp intn {0.3f*cscale} $ about the gate-drain overlap of ninp, turns the differential kick into common mode
cneut_inn gate_inn intp {0.3f*cscale} $ matches cneut_inp
cneut_refn gate_refn intn {0.3f*cscale} $ matches cneut_inp on the reference pair
cneut_refp gate_refp intp {0.3f*cscale} $ matches cneut_inp on the reference pair
cclock_inp gate_inp clk {0.45f*cscale} $ the rising clock returns the charge the tail edges draw; nominal thresholds within 0.3 mv of the ladder at every level (tt)
cclock_inn gate_inn clk {0.45f*cscale} $ matches cclock_inp
cclock_refp gate_refp clk {0.45f*cscale} $ same on the reference gates
cclock_refn gate_refn clk {0.45f*cscale} $ matches cclock_refp

* latch
nlat_p latp latn intp vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 23, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ behind the degenerated pairs the largest part of the 21 mv zero-threshold offset sigma (tt); 12 fins gained nothing before
nlat_n latn latp intn vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 24, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ matches nlat_p
nlat_pp latp latn avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 25, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ restores the high side, referred to the input at 0.04x
nlat_pn latn latp avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 26, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nlat_pp

* reset
nreset_intp intp clk avdd avdd pmos_lvt l=20n nfin=12 delvtrand={mm_vt(unit, 27, 12)} asej={jn_a(12, 1, 0)} adej={jn_a(12, 1, 1)} psej={jn_p(12, 1, 0)} pdej={jn_p(12, 1, 1)} $ recharges 31 units of 0.8 ff as well, within 12 mv of the supply at code 31 (ss, doubled wire load)
nreset_intn intn clk avdd avdd pmos_lvt l=20n nfin=12 delvtrand={mm_vt(unit, 28, 12)} asej={jn_a(12, 1, 0)} adej={jn_a(12, 1, 1)} psej={jn_p(12, 1, 0)} pdej={jn_p(12, 1, 1)} $ matches nreset_intp
nreset_latp latp clk avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 29, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ clears the latch nodes within the reset at ss, with the trim cells and junctions on them
nreset_latn latn clk avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 30, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ matches nreset_latp

* output buffers
nbuf_outp_n outp latp vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 31, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ holds outp low through reset against the sr latch input
nbuf_outp_p outp latp avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 32, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ 10 ps rise into the sr latch and wire
nbuf_outn_n outn latn vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 33, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ matches nbuf_outp_n
nbuf_outn_p outn latn avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 34, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ matches nbuf_outp_p

* trim sign
* trs low loads intp and raises the threshold, trs high loads intn and lowers it.
* each bit hangs capacitors on the integrating node through two series switches, so the
* sign and magnitude need no decoding gates. bit k is 2^k unit cells of capacitor, switch
* fins and plate strap, so every parasitic scales with the weight and the weights stay binary.
ntrs_inv_n trs_bar trs vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 35, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ntrs_inv_p trs_bar trs avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 36, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size

* half step in calibration
* the sar ends on the lowest code whose trip lies above its input, which left up to a whole step.
* a trip raised by about half a step in calibration centres the mission trip on its threshold.
* the pair below is a half-size copy of the bit-0 pair that cal_en switches as tr0 does at a
* positive code. the intn plate must join its floating foot too, because that takes back part
* of every code's step.
ctrim_half intp plate_half {0.36f*cscale} $ 0.45 of a unit, because one-fin switches charge it faster than half a unit cell; 0.50 of a bit-0 step at ff and 0.53 at ss, both with doubled wire load
nhalf plate_half cal_en foot_half vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 65, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ one fin, as in a unit cell
nhalf_side foot_half avdd vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 67, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ always on, as the sign switch of a positive code
ctrim_half_dummy intn plate_half_dummy {0.36f*cscale} $ matches ctrim_half
nhalf_dummy plate_half_dummy cal_en foot_half_dummy vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 66, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ matches nhalf
nhalf_dummy_side foot_half_dummy vss vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 68, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ always off, as the sign switch of the unselected side

* trim bit 0, one unit of 0.8 ff, 2.5 mv at ff with doubled wire load, where the steps are smallest
ctrim_p0 intp plate_p0 {0.8f*cscale}
nbit_p0 plate_p0 tr0 foot_p0 vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 37, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ one fin a unit cell
nside_p0 foot_p0 trs_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 38, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ in series with the bit switch, selects the side by the sign
ctrim_n0 intn plate_n0 {0.8f*cscale}
nbit_n0 plate_n0 tr0 foot_n0 vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 39, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ one fin a unit cell
nside_n0 foot_n0 trs vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 40, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ in series with the bit switch, selects the side by the sign

* trim bit 1, two units
ctrim_p1 intp plate_p1 {1.6f*cscale}
nbit_p1 plate_p1 tr1 foot_p1 vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 41, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ one fin a unit cell
nside_p1 foot_p1 trs_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 42, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ in series with the bit switch, selects the side by the sign
ctrim_n1 intn plate_n1 {1.6f*cscale}
nbit_n1 plate_n1 tr1 foot_n1 vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 43, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ one fin a unit cell
nside_n1 foot_n1 trs vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 44, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ in series with the bit switch, selects the side by the sign

* trim bit 2, four units
ctrim_p2 intp plate_p2 {3.2f*cscale}
nbit_p2 plate_p2 tr2 foot_p2 vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 45, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ one fin a unit cell
nside_p2 foot_p2 trs_bar vss vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 46, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ in series with the bit switch, selects the side by the sign
ctrim_n2 intn plate_n2 {3.2f*cscale}
nbit_n2 plate_n2 tr2 foot_n2 vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 47, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ one fin a unit cell
nside_n2 foot_n2 trs vss vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 48, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ in series with the bit switch, selects the side by the sign

* trim bit 3, eight units
ctrim_p3 intp plate_p3 {6.4f*cscale}
nbit_p3 plate_p3 tr3 foot_p3 vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 49, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ one fin a unit cell
nside_p3 foot_p3 trs_bar vss vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 50, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ in series with the bit switch, selects the side by the sign
ctrim_n3 intn plate_n3 {6.4f*cscale}
nbit_n3 plate_n3 tr3 foot_n3 vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 51, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ one fin a unit cell
nside_n3 foot_n3 trs vss vss nmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 52, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ in series with the bit switch, selects the side by the sign

* trim bit 4, sixteen units; code 31 reaches 73 mv at ff with doubled wire load, above the 61 mv of 4.5 sigma
ctrim_p4 intp plate_p4 {12.8f*cscale}
nbit_p4 plate_p4 tr4 foot_p4 vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 53, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ one fin a unit cell
nside_p4 foot_p4 trs_bar vss vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 54, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ in series with the bit switch, selects the side by the sign
ctrim_n4 intn plate_n4 {12.8f*cscale}
nbit_n4 plate_n4 tr4 foot_n4 vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 55, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ one fin a unit cell
nside_n4 foot_n4 trs vss vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 56, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ in series with the bit switch, selects the side by the sign

* wire load
cw_inp inp vss {cwire}
cw_inn inn vss {cwire}
cw_refp refp vss {cwire}
cw_refn refn vss {cwire}
cw_calp calp vss {cwire}
cw_caln caln vss {cwire}
cw_gate_inp gate_inp vss {cwire}
cw_gate_inn gate_inn vss {cwire}
cw_clk clk vss {cwire}
cw_cal_en cal_en vss {cwire}
cw_trs trs vss {cwire}
cw_tr4 tr4 vss {cwire}
cw_tr3 tr3 vss {cwire}
cw_tr2 tr2 vss {cwire}
cw_tr1 tr1 vss {cwire}
cw_tr0 tr0 vss {cwire}
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_avdd avdd vss {cwire}
cw_cal_bar cal_bar vss {cwire}
cw_gate_refp gate_refp vss {cwire}
cw_gate_refn gate_refn vss {cwire}
cw_src_inp src_inp vss {cwire}
cw_foot_inp foot_inp vss {cwire}
cw_foot_inn foot_inn vss {cwire}
cw_foot_refn foot_refn vss {cwire}
cw_foot_refp foot_refp vss {cwire}
cw_src_inn src_inn vss {cwire}
cw_src_refn src_refn vss {cwire}
cw_src_refp src_refp vss {cwire}
cw_intp intp vss {cwire}
cw_intn intn vss {cwire}
cw_latp latp vss {cwire}
cw_latn latn vss {cwire}
cw_trs_bar trs_bar vss {cwire}
cw_plate_half plate_half vss {cwire/2}
cw_foot_half foot_half vss {cwire/2}
cw_plate_half_dummy plate_half_dummy vss {cwire/2}
cw_foot_half_dummy foot_half_dummy vss {cwire/2}
cw_plate_p0 plate_p0 vss {cwire}
cw_foot_p0 foot_p0 vss {cwire}
cw_plate_n0 plate_n0 vss {cwire}
cw_foot_n0 foot_n0 vss {cwire}
cw_plate_p1 plate_p1 vss {2*cwire}
cw_foot_p1 foot_p1 vss {2*cwire}
cw_plate_n1 plate_n1 vss {2*cwire}
cw_foot_n1 foot_n1 vss {2*cwire}
cw_plate_p2 plate_p2 vss {4*cwire}
cw_foot_p2 foot_p2 vss {4*cwire}
cw_plate_n2 plate_n2 vss {4*cwire}
cw_foot_n2 foot_n2 vss {4*cwire}
cw_plate_p3 plate_p3 vss {8*cwire}
cw_foot_p3 foot_p3 vss {8*cwire}
cw_plate_n3 plate_n3 vss {8*cwire}
cw_foot_n3 foot_n3 vss {8*cwire}
cw_plate_p4 plate_p4 vss {16*cwire}
cw_foot_p4 foot_p4 vss {16*cwire}
cw_plate_n4 plate_n4 vss {16*cwire}
cw_foot_n4 foot_n4 vss {16*cwire}
.ends
