.subckt rx_clock_buffer ckin ckout avdd vss params: unit=0

* two inverters keep the polarity of ckin
ndrive_n ckmid ckin vss vss nmos_lvt l=20n nfin=6 delvtrand={mm_vt(unit, 1, 6)} asej={jn_a(6, 1, 0)} adej={jn_a(6, 1, 1)} psej={jn_p(6, 1, 0)} pdej={jn_p(6, 1, 1)} $ 0.8 ff on the 50 ohm source, drives the 4 ff second stage
ndrive_p ckmid ckin avdd avdd pmos_lvt l=20n nfin=8 delvtrand={mm_vt(unit, 2, 8)} asej={jn_a(8, 1, 0)} adej={jn_a(8, 1, 1)} psej={jn_p(8, 1, 0)} pdej={jn_p(8, 1, 1)} $ 8 to 6 for equal edges
nout_n ckout ckmid vss vss nmos_lvt l=20n nfin=32 delvtrand={mm_vt(unit, 3, 32)} asej={jn_a(32, 1, 0)} adej={jn_a(32, 1, 1)} psej={jn_p(32, 1, 0)} pdej={jn_p(32, 1, 1)} $ eight 2.6 ff clock pins: 14.7 ps 10-90 % at tt, 22.6 ps at ss
nout_p ckout ckmid avdd avdd pmos_lvt l=20n nfin=40 delvtrand={mm_vt(unit, 4, 40)} asej={jn_a(40, 1, 0)} adej={jn_a(40, 1, 1)} psej={jn_p(40, 1, 0)} pdej={jn_p(40, 1, 1)} $ 40 to 32 gives 14.7 ps rise against 14.1 ps fall

* wire load
cw_ckin ckin vss {cwire}
cw_ckmid ckmid vss {cwire}
cw_ckout ckout vss {cwire}
cw_avdd avdd vss {cwire}
.ends
