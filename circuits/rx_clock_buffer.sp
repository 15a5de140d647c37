.subckt rx_clock_buffer ckin ckout avdd vss

ndrive_n ckmid ckin vss vss nmos_lvt l=20n nfin=3 $ first stage
ndrive_p ckmid ckin avdd avdd pmos_lvt l=20n nfin=4 $ first stage
nout_n ckout ckmid vss vss nmos_lvt l=20n nfin=12 $ second stage
nout_p ckout ckmid avdd avdd pmos_lvt l=20n nfin=16 $ second stage

* wire load
cw_ckin ckin vss {cwire}
cw_ckmid ckmid vss {cwire}
cw_ckout ckout vss {cwire}
cw_avdd avdd vss {cwire}
.ends
