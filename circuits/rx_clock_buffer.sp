.subckt rx_clock_buffer ckin ckout avdd vss params: unit=0

* two inverters keep the polarity of ckin
ndrive_n ckmid ckin vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 1, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ 0.8 ff on the 50 ohm source
ndrive_p ckmid ckin avdd avdd pmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 2, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ 8 to 6 for equal edges
nout_n ckout ckmid vss vss nmos_lvt l=20n nfin=42 delvtrand={mm_vt(unit, 3, 42)} asej={jn_a(42, 1, 0)} adej={jn_a(42, 1, 1)} psej={jn_p(42, 1, 0)} pdej={jn_p(42, 1, 1)} $ eight real clock pins with junctions and 12-fin resets: 25.6 ps 10-90 % at tt and 36.7 ps at ss, the edge the comparators were sized for
nout_p ckout ckmid avdd avdd pmos_lvt l=20n nfin=52 delvtrand={mm_vt(unit, 4, 52)} asej={jn_a(52, 1, 0)} adej={jn_a(52, 1, 1)} psej={jn_p(52, 1, 0)} pdej={jn_p(52, 1, 1)} $ the 5 to 4 ratio that gave 25.9 ps rise against 24.4 ps fall at 45 and 36 fins

* wire load
cw_ckin ckin vss {cwire}
cw_ckmid ckmid vss {cwire}
cw_ckout ckout vss {cwire}
cw_avdd avdd vss {cwire}
.ends
