.subckt rx_ctle inp inn outp outn vbn g0 g1 g2 cal_en avdd vss

* loads and input pair
rload_p avdd outp {278*rscale} $ 0.25 v drop at 0.9 ma puts the output cm at 0.45 v; pole near 10 ghz with the 56 ff of 28 comparators in evaluation
rload_n avdd outn {278*rscale} $ as rload_p
nin_p outn inp srcp vss nmos_slvt l=20n nfin=192 $ 4.7 ua/fin, gm/id 14.2, gm 12.9 ms; slvt holds the sources at 0.23 v for the tails
nin_n outp inn srcn vss nmos_slvt l=20n nfin=192 $ as nin_p

* split tails
ntail_p srcp vbn vss vss nmos_lvt l=20n nfin=288 $ 3.2 ua/fin at vgs 0.31 v, gm/id 17 between the 0.300 and 0.325 v table rows; vdsat 0.10 v under 0.23 v
ntail_n srcn vbn vss vss nmos_lvt l=20n nfin=288 $ as ntail_p

* degeneration always in, half of the mid-code admittance
rdeg_hf srcp degmid {1725*rscale} $ with cdeg_hf: zero at 1.0 ghz, cancels the skin and dielectric slope at nyquist
cdeg_hf srcp degmid {93f*cscale} $ tau 160 ps with rdeg_hf
rdeg_lf degmid srcn {1310*rscale} $ with cdeg_lf: shelf near 170 mhz, flattens the skin-effect tail past h3
cdeg_lf degmid srcn {710f*cscale} $ tau 930 ps with rdeg_lf

* gain code: copies of the network at weights 1, 2, 4, each split around its switch
rg0_hfp srcp br0a {3450*rscale} $ weight 1: four times rdeg_hf, halved
cg0_hfp srcp br0a {46.7f*cscale} $ weight 1: a quarter of cdeg_hf, doubled
rg0_lfp br0a br0b {2620*rscale} $ weight 1: four times rdeg_lf, halved
cg0_lfp br0a br0b {355f*cscale} $ weight 1: a quarter of cdeg_lf, doubled
nsw0 br0b g0 br0c vss nmos_lvt l=20n nfin=21 $ 350 ohm at vgs 0.47 v, the same fraction of its branch as nsw1 and nsw2
rg0_lfn br0c br0d {2620*rscale} $ as rg0_lfp
cg0_lfn br0c br0d {355f*cscale} $ as cg0_lfp
rg0_hfn br0d srcn {3450*rscale} $ as rg0_hfp
cg0_hfn br0d srcn {46.7f*cscale} $ as cg0_hfp

rg1_hfp srcp br1a {1725*rscale} $ weight 2
cg1_hfp srcp br1a {93f*cscale} $ weight 2
rg1_lfp br1a br1b {1310*rscale} $ weight 2
cg1_lfp br1a br1b {710f*cscale} $ weight 2
nsw1 br1b g1 br1c vss nmos_lvt l=20n nfin=42 $ 175 ohm, twice nsw0 for twice the weight
rg1_lfn br1c br1d {1310*rscale} $ as rg1_lfp
cg1_lfn br1c br1d {710f*cscale} $ as cg1_lfp
rg1_hfn br1d srcn {1725*rscale} $ as rg1_hfp
cg1_hfn br1d srcn {93f*cscale} $ as cg1_hfp

rg2_hfp srcp br2a {862*rscale} $ weight 4
cg2_hfp srcp br2a {187f*cscale} $ weight 4
rg2_lfp br2a br2b {656*rscale} $ weight 4
cg2_lfp br2a br2b {1.42p*cscale} $ weight 4
nsw2 br2b g2 br2c vss nmos_lvt l=20n nfin=84 $ 90 ohm, four times nsw0 for four times the weight
rg2_lfn br2c br2d {656*rscale} $ as rg2_lfp
cg2_lfn br2c br2d {1.42p*cscale} $ as cg2_lfp
rg2_hfn br2d srcn {862*rscale} $ as rg2_hfp
cg2_hfn br2d srcn {187f*cscale} $ as cg2_hfp

* calibration short
ncal_n outp cal_en outn vss nmos_slvt l=20n nfin=96 $ with ncal_p 65 ohm at 0.45 v, a ninth of the load pair; 2.2 ff per side when off
ncal_p outp cal_enb outn avdd pmos_slvt l=20n nfin=96 $ carries most of the short because the nmos has only 0.25 v of drive
ninv_n cal_enb cal_en vss vss nmos_lvt l=20n nfin=2 $ drives the 4 ff gate of ncal_p in about 30 ps
ninv_p cal_enb cal_en avdd avdd pmos_lvt l=20n nfin=2 $ as ninv_n

* wiring
cw_inp inp vss {cwire}
cw_inn inn vss {cwire}
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_vbn vbn vss {cwire}
cw_g0 g0 vss {cwire}
cw_g1 g1 vss {cwire}
cw_g2 g2 vss {cwire}
cw_cal_en cal_en vss {cwire}
cw_avdd avdd vss {cwire}
cw_srcp srcp vss {cwire}
cw_srcn srcn vss {cwire}
cw_degmid degmid vss {cwire}
cw_br0a br0a vss {cwire}
cw_br0b br0b vss {cwire}
cw_br0c br0c vss {cwire}
cw_br0d br0d vss {cwire}
cw_br1a br1a vss {cwire}
cw_br1b br1b vss {cwire}
cw_br1c br1c vss {cwire}
cw_br1d br1d vss {cwire}
cw_br2a br2a vss {cwire}
cw_br2b br2b vss {cwire}
cw_br2c br2c vss {cwire}
cw_br2d br2d vss {cwire}
cw_cal_enb cal_enb vss {cwire}
.ends rx_ctle
