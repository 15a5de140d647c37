.subckt rx_ctle_bias outp outn vcm ibias vbn avdd vss params: unit=2

* output common mode sense
* the loop senses the main outputs, so the tails of rx_ctle need no replica and their mismatch
* against one drops out of the output common mode
rsense_p outp sense {10k*rscale} $ 72 times rload of rx_ctle, 1.4 % of the differential gain
rsense_n outn sense {10k*rscale} $ as rsense_p

* five-transistor ota
* each input is a stack of two, which halves the threshold sigma of the pair and keeps ota_tail low
nota_pa ota_d sense ota_pm vss nmos_rvt l=20n nfin=128 delvtrand={mm_vt(unit, 3, 128)} asej={jn_a(128, 1, 0)} adej={jn_a(128, 1, 1)} psej={jn_p(128, 1, 0)} pdej={jn_p(128, 1, 1)} $ upper half, 2.7 mv sigma of pair offset with the lower halves
nota_pb ota_pm sense ota_tail vss nmos_rvt l=20n nfin=128 delvtrand={mm_vt(unit, 9, 128)} asej={jn_a(128, 1, 0)} adej={jn_a(128, 1, 1)} psej={jn_p(128, 1, 0)} pdej={jn_p(128, 1, 1)} $ lower half
nota_na vbn vcm ota_nm vss nmos_rvt l=20n nfin=128 delvtrand={mm_vt(unit, 4, 128)} asej={jn_a(128, 1, 0)} adej={jn_a(128, 1, 1)} psej={jn_p(128, 1, 0)} pdej={jn_p(128, 1, 1)} $ as nota_pa
nota_nb ota_nm vcm ota_tail vss nmos_rvt l=20n nfin=128 delvtrand={mm_vt(unit, 10, 128)} asej={jn_a(128, 1, 0)} adej={jn_a(128, 1, 1)} psej={jn_p(128, 1, 0)} pdej={jn_p(128, 1, 1)} $ as nota_pb
nld_d ota_d ota_d ld_d avdd pmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 5, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ 18 ua; lvt keeps ota_d near vbn at ss, and degeneration keeps its 7.5 mv sigma small at the input
nld_o vbn ota_d ld_o avdd pmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 6, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ as nld_d
rld_d avdd ld_d {5k*rscale} $ 90 mv at 18 ua cuts the load's gm to a third and puts ota_d near vbn
rld_o avdd ld_o {5k*rscale} $ as rld_d
nota_tail ota_tail ibias vss vss nmos_lvt l=20n nfin=32 delvtrand={mm_vt(unit, 7, 32)} asej={jn_a(32, 1, 0)} adej={jn_a(32, 1, 1)} psej={jn_p(32, 1, 0)} pdej={jn_p(32, 1, 1)} $ twice nbias, 37 ua at its lower vds; 1.15 ua/fin keeps vdsat near 0.08 v
nbias ibias ibias vss vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 8, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ diode for the 20 ua bench current, same density as nota_tail
cvbn vbn vss {1p*cscale} $ dominant pole: a 5 mv step of vcm settles in 0.2 to 0.5 ns with under 1 % overshoot at every corner; also holds vbn against tail gate-drain coupling

* wiring
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_vcm vcm vss {cwire}
cw_ibias ibias vss {cwire}
cw_vbn vbn vss {cwire}
cw_avdd avdd vss {cwire}
cw_sense sense vss {cwire}
cw_ota_pm ota_pm vss {cwire}
cw_ota_nm ota_nm vss {cwire}
cw_ota_d ota_d vss {cwire}
cw_ld_d ld_d vss {cwire}
cw_ld_o ld_o vss {cwire}
cw_ota_tail ota_tail vss {cwire}
.ends rx_ctle_bias
