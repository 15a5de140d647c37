.subckt rx_ctle_bias vtcm vcm ibias vbn avdd vss params: unit=2

* replica half-stage at half the current of one rx_ctle side
rrep avdd rep_out {556*rscale} $ twice rload of rx_ctle for half its current, same 0.25 v drop
nrep_in rep_out vtcm rep_src vss nmos_slvt l=20n nfin=96 delvtrand={mm_vt(unit, 1, 96)} asej={jn_a(96, 1, 0)} adej={jn_a(96, 1, 1)} psej={jn_p(96, 1, 0)} pdej={jn_p(96, 1, 1)} $ half of the 192-fin input device, same 4.7 ua/fin and source voltage
nrep_tail rep_src vbn vss vss nmos_lvt l=20n nfin=144 delvtrand={mm_vt(unit, 2, 144)} asej={jn_a(144, 1, 0)} adej={jn_a(144, 1, 1)} psej={jn_p(144, 1, 0)} pdej={jn_p(144, 1, 1)} $ half of the 288-fin tail; sets the 3.1 ua/fin that the main tails copy

* five-transistor ota
nota_p ota_d rep_out ota_tail vss nmos_rvt l=20n nfin=32 delvtrand={mm_vt(unit, 3, 32)} asej={jn_a(32, 1, 0)} adej={jn_a(32, 1, 1)} psej={jn_p(32, 1, 0)} pdej={jn_p(32, 1, 1)} $ 0.6 ua/fin, vgs 0.31 v keeps ota_tail near 0.14 v so nota_n stays saturated at vbn 0.30 v
nota_n vbn vcm ota_tail vss nmos_rvt l=20n nfin=32 delvtrand={mm_vt(unit, 4, 32)} asej={jn_a(32, 1, 0)} adej={jn_a(32, 1, 1)} psej={jn_p(32, 1, 0)} pdej={jn_p(32, 1, 1)} $ as nota_p; 5 mv threshold sigma each
nld_d ota_d ota_d avdd avdd pmos_rvt l=20n nfin=16 delvtrand={mm_vt(unit, 5, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ 18 ua puts ota_d at 0.37 v, close to vbn, so the systematic offset stays under 5 mv
nld_o vbn ota_d avdd avdd pmos_rvt l=20n nfin=16 delvtrand={mm_vt(unit, 6, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ as nld_d
nota_tail ota_tail ibias vss vss nmos_lvt l=20n nfin=32 delvtrand={mm_vt(unit, 7, 32)} asej={jn_a(32, 1, 0)} adej={jn_a(32, 1, 1)} psej={jn_p(32, 1, 0)} pdej={jn_p(32, 1, 1)} $ twice nbias, 37 ua at its lower vds; 1.15 ua/fin keeps vdsat near 0.08 v
nbias ibias ibias vss vss nmos_lvt l=20n nfin=16 delvtrand={mm_vt(unit, 8, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ diode for the 20 ua bench current, same density as nota_tail
cvbn vbn vss {1p*cscale} $ dominant pole: crossover 190 to 530 mhz over the corners with 90 degrees of margin; also holds vbn against tail gate-drain coupling

* wiring
cw_vtcm vtcm vss {cwire}
cw_vcm vcm vss {cwire}
cw_ibias ibias vss {cwire}
cw_vbn vbn vss {cwire}
cw_avdd avdd vss {cwire}
cw_rep_out rep_out vss {cwire}
cw_rep_src rep_src vss {cwire}
cw_ota_d ota_d vss {cwire}
cw_ota_tail ota_tail vss {cwire}
.ends rx_ctle_bias
