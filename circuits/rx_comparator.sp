.subckt rx_comparator inp inn refp refn rcal clk cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd vss

* reference select
ncal_inv_n cal_bar cal_en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
ncal_inv_p cal_bar cal_en avdd avdd pmos_lvt l=20n nfin=1 $ static control, minimum size
nsel_refp_n refp cal_bar gate_refp vss nmos_lvt l=20n nfin=2 $ 2 fins settle the 20 ff gate node in 1 ns after cal_en moves, no dc current
nsel_refp_p refp cal_en gate_refp avdd pmos_lvt l=20n nfin=2 $ carries the 0.45 v level that the nmos half barely passes
nsel_calp_n rcal cal_en gate_refp vss nmos_lvt l=20n nfin=2 $ same as the mission switch
nsel_calp_p rcal cal_bar gate_refp avdd pmos_lvt l=20n nfin=2 $ same as the mission switch
nsel_refn_n refn cal_bar gate_refn vss nmos_lvt l=20n nfin=2 $ 2 fins settle the 20 ff gate node in 1 ns after cal_en moves, no dc current
nsel_refn_p refn cal_en gate_refn avdd pmos_lvt l=20n nfin=2 $ carries the 0.45 v level that the nmos half barely passes
nsel_caln_n rcal cal_en gate_refn vss nmos_lvt l=20n nfin=2 $ same as the mission switch
nsel_caln_p rcal cal_bar gate_refn avdd pmos_lvt l=20n nfin=2 $ same as the mission switch
cgate_refp gate_refp vss {20f*cscale} $ holds the gate through kickback behind the switch; 10 ff lost 3 % of a 150 mv threshold
cgate_refn gate_refn vss {20f*cscale} $ matches cgate_refp

* input pairs, one tail each
ntail_sig tail_sig clk vss vss nmos_lvt l=20n nfin=3 $ 95 ua a pair puts the inputs at gm/id 22, clk to q 43 ps at 2 mv tt, 60 ps ss
ntail_ref tail_ref clk vss vss nmos_lvt l=20n nfin=3 $ own tail, so the signal common mode moves only its own pair
ninp intp inp tail_sig vss nmos_slvt l=20n nfin=24 $ vt sigma 6.1 mv, comparator sigma 13.5 mv with the latch; slvt still works at 0.30 v common mode
ninn intn inn tail_sig vss nmos_slvt l=20n nfin=24 $ matches ninp
nrefn intp gate_refn tail_ref vss nmos_slvt l=20n nfin=24 $ equal to the signal pair for a threshold gain of 1.00
nrefp intn gate_refp tail_ref vss nmos_slvt l=20n nfin=24 $ matches nrefn

* kickback cancellation
cneut_inp inp intn {0.3f*cscale} $ about the gate-drain overlap of ninp, turns the differential kick into common mode
cneut_inn inn intp {0.3f*cscale} $ matches cneut_inp
cneut_refn gate_refn intn {0.3f*cscale} $ matches cneut_inp on the reference pair
cneut_refp gate_refp intp {0.3f*cscale} $ matches cneut_inp on the reference pair
cclock_inp inp clk {0.45f*cscale} $ the rising clock returns the charge the tail edge draws; slice thresholds 151 and 101 mv for 150 and 100 at tt
cclock_inn inn clk {0.45f*cscale} $ matches cclock_inp
cclock_refp gate_refp clk {0.45f*cscale} $ same on the reference gates, 146 mv at 150 without it
cclock_refn gate_refn clk {0.45f*cscale} $ matches cclock_refp

* latch
nlat_p latp latn intp vss nmos_lvt l=20n nfin=8 $ referred to the input at 0.49x, 5.2 mv sigma; 12 fins gain nothing
nlat_n latn latp intn vss nmos_lvt l=20n nfin=8 $ matches nlat_p
nlat_pp latp latn avdd avdd pmos_lvt l=20n nfin=4 $ restores the high side, referred to the input at 0.04x
nlat_pn latn latp avdd avdd pmos_lvt l=20n nfin=4 $ matches nlat_pp

* reset
nreset_intp intp clk avdd avdd pmos_lvt l=20n nfin=2 $ back to 95 % in 33 ps tt and 45 ps ss of the 250 ps reset
nreset_intn intn clk avdd avdd pmos_lvt l=20n nfin=2 $ matches nreset_intp
nreset_latp latp clk avdd avdd pmos_lvt l=20n nfin=2 $ same recovery as the integrating nodes
nreset_latn latn clk avdd avdd pmos_lvt l=20n nfin=2 $ matches nreset_latp

* output buffers
nbuf_outp_n outp latp vss vss nmos_lvt l=20n nfin=2 $ holds outp low through reset against the sr latch input
nbuf_outp_p outp latp avdd avdd pmos_lvt l=20n nfin=2 $ 10 ps rise into the sr latch and wire
nbuf_outn_n outn latn vss vss nmos_lvt l=20n nfin=2 $ matches nbuf_outp_n
nbuf_outn_p outn latn avdd avdd pmos_lvt l=20n nfin=2 $ matches nbuf_outp_p

* trim sign
* trs low loads intp and raises the threshold, trs high loads intn and lowers it.
* each bit hangs a capacitor on the integrating node through two series switches, so the
* sign and magnitude need no decoding gates.
ntrs_inv_n trs_bar trs vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
ntrs_inv_p trs_bar trs avdd avdd pmos_lvt l=20n nfin=1 $ static control, minimum size

* trim bit 0
ctrim_p0 intp plate_p0 {0.12f*cscale} $ one unit, 0.64 mv at tt in the slice
nbit_p0 plate_p0 tr0 foot_p0 vss nmos_lvt l=20n nfin=1 $ 1 fin puts 5 ps on the 0.12 ff unit
nside_p0 foot_p0 trs_bar vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign
ctrim_n0 intn plate_n0 {0.12f*cscale} $ one unit, 0.64 mv at tt in the slice
nbit_n0 plate_n0 tr0 foot_n0 vss nmos_lvt l=20n nfin=1 $ 1 fin puts 5 ps on the 0.12 ff unit
nside_n0 foot_n0 trs vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign

* trim bit 1
ctrim_p1 intp plate_p1 {0.24f*cscale} $ two units, 1.7 mv
nbit_p1 plate_p1 tr1 foot_p1 vss nmos_lvt l=20n nfin=1 $ 1 fin, 10 ps on two units
nside_p1 foot_p1 trs_bar vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign
ctrim_n1 intn plate_n1 {0.24f*cscale} $ two units, 1.7 mv
nbit_n1 plate_n1 tr1 foot_n1 vss nmos_lvt l=20n nfin=1 $ 1 fin, 10 ps on two units
nside_n1 foot_n1 trs vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign

* trim bit 2
ctrim_p2 intp plate_p2 {0.48f*cscale} $ four units, 3.9 mv
nbit_p2 plate_p2 tr2 foot_p2 vss nmos_lvt l=20n nfin=1 $ 1 fin, 20 ps on four units
nside_p2 foot_p2 trs_bar vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign
ctrim_n2 intn plate_n2 {0.48f*cscale} $ four units, 3.9 mv
nbit_n2 plate_n2 tr2 foot_n2 vss nmos_lvt l=20n nfin=1 $ 1 fin, 20 ps on four units
nside_n2 foot_n2 trs vss vss nmos_lvt l=20n nfin=1 $ in series with the bit switch, selects the side by the sign

* trim bit 3
ctrim_p3 intp plate_p3 {0.96f*cscale} $ eight units, 10.7 mv; the plate wire spoils the binary weights
nbit_p3 plate_p3 tr3 foot_p3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep the eight-unit branch at 20 ps
nside_p3 foot_p3 trs_bar vss vss nmos_lvt l=20n nfin=2 $ in series with the bit switch, selects the side by the sign
ctrim_n3 intn plate_n3 {0.96f*cscale} $ eight units, 10.7 mv; the plate wire spoils the binary weights
nbit_n3 plate_n3 tr3 foot_n3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep the eight-unit branch at 20 ps
nside_n3 foot_n3 trs vss vss nmos_lvt l=20n nfin=2 $ in series with the bit switch, selects the side by the sign

* trim bit 4
ctrim_p4 intp plate_p4 {1.92f*cscale} $ sixteen units, 24.4 mv; code 31 reaches 39.4 mv at tt, 31.5 mv at ff
nbit_p4 plate_p4 tr4 foot_p4 vss nmos_lvt l=20n nfin=4 $ 4 fins keep the sixteen-unit branch at 20 ps
nside_p4 foot_p4 trs_bar vss vss nmos_lvt l=20n nfin=4 $ in series with the bit switch, selects the side by the sign
ctrim_n4 intn plate_n4 {1.92f*cscale} $ sixteen units, 24.4 mv; code 31 reaches 39.4 mv at tt, 31.5 mv at ff
nbit_n4 plate_n4 tr4 foot_n4 vss nmos_lvt l=20n nfin=4 $ 4 fins keep the sixteen-unit branch at 20 ps
nside_n4 foot_n4 trs vss vss nmos_lvt l=20n nfin=4 $ in series with the bit switch, selects the side by the sign

* wire load
cw_inp inp vss {cwire}
cw_inn inn vss {cwire}
cw_refp refp vss {cwire}
cw_refn refn vss {cwire}
cw_rcal rcal vss {cwire}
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
cw_tail_sig tail_sig vss {cwire}
cw_tail_ref tail_ref vss {cwire}
cw_intp intp vss {cwire}
cw_intn intn vss {cwire}
cw_latp latp vss {cwire}
cw_latn latn vss {cwire}
cw_trs_bar trs_bar vss {cwire}
cw_plate_p0 plate_p0 vss {cwire}
cw_foot_p0 foot_p0 vss {cwire}
cw_plate_n0 plate_n0 vss {cwire}
cw_foot_n0 foot_n0 vss {cwire}
cw_plate_p1 plate_p1 vss {cwire}
cw_foot_p1 foot_p1 vss {cwire}
cw_plate_n1 plate_n1 vss {cwire}
cw_foot_n1 foot_n1 vss {cwire}
cw_plate_p2 plate_p2 vss {cwire}
cw_foot_p2 foot_p2 vss {cwire}
cw_plate_n2 plate_n2 vss {cwire}
cw_foot_n2 foot_n2 vss {cwire}
cw_plate_p3 plate_p3 vss {cwire}
cw_foot_p3 foot_p3 vss {cwire}
cw_plate_n3 plate_n3 vss {cwire}
cw_foot_n3 foot_n3 vss {cwire}
cw_plate_p4 plate_p4 vss {cwire}
cw_foot_p4 foot_p4 vss {cwire}
cw_plate_n4 plate_n4 vss {cwire}
cw_foot_n4 foot_n4 vss {cwire}
.ends
