.subckt rx_clock_buffer ckin ckout avdd vss params: unit=0

* two inverters keep the polarity of ckin
ndrive_n ckmid ckin vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 1, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ 0.8 ff on the 50 ohm source; ckmid falls in 18 ps into the larger second stage
ndrive_p ckmid ckin avdd avdd pmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 2, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ 8 to 6 for equal edges
nout_n ckout ckmid vss vss nmos_lvt l=20n nfin=36 delvtrand={mm_vt(unit, 3, 36)} asej={jn_a(36, 1, 0)} adej={jn_a(36, 1, 1)} psej={jn_p(36, 1, 0)} pdej={jn_p(36, 1, 1)} $ eight real clock pins with junctions: 25.9 ps 10-90 % at tt and 37.2 ps at ss, the edge the comparators were sized for
nout_p ckout ckmid avdd avdd pmos_lvt l=20n nfin=45 delvtrand={mm_vt(unit, 4, 45)} asej={jn_a(45, 1, 0)} adej={jn_a(45, 1, 1)} psej={jn_p(45, 1, 0)} pdej={jn_p(45, 1, 1)} $ 45 to 36 gives 25.9 ps rise against 24.4 ps fall

* wire load
cw_ckin ckin vss {cwire}
cw_ckmid ckmid vss {cwire}
cw_ckout ckout vss {cwire}
cw_avdd avdd vss {cwire}
.ends
