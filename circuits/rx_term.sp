.subckt rx_term padp padn vtcm avdd vss
rterm_p padp vtcm {50*rscale} $ half of the 100 ohm differential match
rterm_n vtcm padn {50*rscale} $ as rterm_p
rdiv_top avdd vtcm {20k*rscale} $ with rdiv_bot: vtcm = 5/7 avdd, 0.50 v at 0.70 v, 10 ua
rdiv_bot vtcm vss {50k*rscale} $ as rdiv_top
cdec vtcm vss {1p*cscale} $ 14 ns with the 14 kohm divider: within 1 mv 110 ns after power-up, 250 mhz ripple down by 22
cw_padp padp vss {cwire}
cw_padn padn vss {cwire}
cw_vtcm vtcm vss {cwire}
cw_avdd avdd vss {cwire}
.ends rx_term
