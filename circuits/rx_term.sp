.subckt rx_term padp padn vtcm fast_charge avdd vss params: unit=3
rterm_p padp vtcm {50*rscale} $ half of the 100 ohm differential match
rterm_n vtcm padn {50*rscale} $ as rterm_p
rdiv_top avdd vtcm {2k*rscale} $ with rdiv_bot: vtcm = 5/7 avdd, 0.50 v at 0.70 v, 100 ua; 1.4 kohm keeps switch leakage under 1 mv
rdiv_bot vtcm vss {5k*rscale} $ as rdiv_top
cdec vtcm vss {10p*cscale} $ 14 ns with the 1.4 kohm divider, 250 mhz ripple down by 22

* fast charge
* the drive must land within a few mv of the 5/7 divider, or the pads step away when it opens and
* return only with the 28 us of the coupling capacitors on 1.4 kohm. each leg switch is the same
* fraction of its leg, so the ratio holds while the switches move with the corner.
ninv_n fast_charge_b fast_charge vss vss nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 1, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ static control, drives the coupling switch and a gate resistor
ninv_p fast_charge_b fast_charge avdd avdd pmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 2, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ static control, edge near 1 ns into the coupling switch

* the coupling switch opens first, and the legs follow through their gate resistors about 10 ns
* later. opening the legs themselves let one conduct a few ns longer than the other, which put
* a 36 mv spike on the centre tap.
ncouple_n vtcm fast_charge fast_mid vss nmos_slvt l=20n nfin=200 delvtrand={mm_vt(unit, 3, 200)} asej={jn_a(200, 1, 0)} adej={jn_a(200, 1, 1)} psej={jn_p(200, 1, 0)} pdej={jn_p(200, 1, 1)} $ helps only near the rails, the pmos carries the current at 0.5 v
ncouple_p vtcm fast_charge_b fast_mid avdd pmos_slvt l=20n nfin=400 delvtrand={mm_vt(unit, 4, 400)} asej={jn_a(400, 1, 0)} adej={jn_a(400, 1, 1)} psej={jn_p(400, 1, 0)} pdej={jn_p(400, 1, 1)} $ about 10 ohm at 0.5 v, adds a fifth to the 50 ohm drive
rgate_top fast_charge_b gate_top {200k*rscale} $ about 10 ns on the 900-fin gate
rgate_bot fast_charge gate_bot {600k*rscale} $ about 10 ns on the 260-fin gate
nfast_top fast_top gate_top avdd avdd pmos_rvt l=20n nfin=900 delvtrand={mm_vt(unit, 5, 900)} asej={jn_a(900, 1, 0)} adej={jn_a(900, 1, 1)} psej={jn_p(900, 1, 0)} pdej={jn_p(900, 1, 1)} $ 9 ohm, 13 % of the top leg; rvt leaks about a fifth of lvt at ss
rfast_top fast_top fast_mid {61*rscale} $ with the switch 70 ohm, 2/7 of the 245 ohm pair
rfast_bot fast_mid fast_bot {152*rscale} $ with the switch 175 ohm
nfast_bot fast_bot gate_bot vss vss nmos_rvt l=20n nfin=260 delvtrand={mm_vt(unit, 6, 260)} asej={jn_a(260, 1, 0)} adej={jn_a(260, 1, 1)} psej={jn_p(260, 1, 0)} pdej={jn_p(260, 1, 1)} $ 23 ohm, 13 % of the bottom leg, rvt like the top switch so the two track

cw_padp padp vss {cwire}
cw_padn padn vss {cwire}
cw_vtcm vtcm vss {cwire}
cw_fast_charge fast_charge vss {cwire}
cw_avdd avdd vss {cwire}
cw_fast_charge_b fast_charge_b vss {cwire}
cw_fast_top fast_top vss {cwire}
cw_fast_bot fast_bot vss {cwire}
cw_gate_top gate_top vss {cwire}
cw_gate_bot gate_bot vss {cwire}
cw_fast_mid fast_mid vss {cwire}
.ends rx_term
