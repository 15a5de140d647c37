.subckt rx_divider avdd half vss
rtop avdd half {2k*rscale} $ 0.12 mw for the pair at tt, gate load draws no dc
rbot half vss {2k*rscale} $ equal to rtop for half = avdd/2
ctop avdd half {0.5p*cscale} $ equals cbot, so half stays avdd/2 above the 160 mhz rc corner
cbot half vss {0.5p*cscale} $ 1 pf on half holds a 0.47 fc kick (ff) to 0.57 mv p-p
cw_avdd avdd vss {cwire} $ wire estimate
cw_half half vss {cwire} $ wire estimate
.ends
