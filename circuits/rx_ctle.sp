.subckt rx_ctle inp inn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd vss params: unit=1

* loads and input pair
rload_p avdd outp {139*rscale} $ 0.25 v drop at 1.8 ma puts the output cm at 0.45 v; half the earlier load, so the output pole stays near 6.5 ghz under the 56 ff of 28 comparators and about 70 ff of junctions
rload_n avdd outn {139*rscale} $ as rload_p
nin_p outn inp srcp vss nmos_slvt l=20n nfin=720 delvtrand={mm_vt(unit, 1, 720)} asej={jn_a(720, 1, 0)} adej={jn_a(720, 1, 1)} psej={jn_p(720, 1, 0)} pdej={jn_p(720, 1, 1)} $ 2.5 ua/fin; the low density keeps the sources about 0.25 v up, which the tails need through a run of seven equal bits
nin_n outp inn srcn vss nmos_slvt l=20n nfin=720 delvtrand={mm_vt(unit, 2, 720)} asej={jn_a(720, 1, 0)} adej={jn_a(720, 1, 1)} psej={jn_p(720, 1, 0)} pdej={jn_p(720, 1, 1)} $ as nin_p

* split tails
ntail_p srcp vbn vss vss nmos_rvt l=20n nfin=2160 delvtrand={mm_vt(unit, 3, 2160)} asej={jn_a(2160, 1, 0)} adej={jn_a(2160, 1, 1)} psej={jn_p(2160, 1, 0)} pdej={jn_p(2160, 1, 1)} $ 0.83 ua/fin, weak inversion, so 2 i/gm is only 84 mv at ss and the tail stays saturated with the low source of a long run; rvt lifts vbn to 0.3 v for the bias ota
ntail_n srcn vbn vss vss nmos_rvt l=20n nfin=2160 delvtrand={mm_vt(unit, 4, 2160)} asej={jn_a(2160, 1, 0)} adej={jn_a(2160, 1, 1)} psej={jn_p(2160, 1, 0)} pdej={jn_p(2160, 1, 1)} $ as ntail_p

* degeneration always in, half of the mid-code admittance
rdeg_hf srcp degmid {880*rscale} $ with cdeg_hf and about 0.2 pf of pair and tail junctions on each source: zero near 1 ghz, cancels the skin and dielectric slope at nyquist
cdeg_hf srcp degmid {109f*cscale} $ 0.6 of tau 160 ps, because the source junctions supply the rest
rdeg_lf degmid srcn {668*rscale} $ with cdeg_lf: shelf near 170 mhz, flattens the skin-effect tail past h3
cdeg_lf degmid srcn {1.39p*cscale} $ tau 930 ps with rdeg_lf

* gain code: copies of the network at weights 1, 2, 4, each split around its switch
rg0_hfp srcp br0a {1760*rscale} $ weight 1: four times rdeg_hf, halved
cg0_hfp srcp br0a {54.9f*cscale} $ weight 1: a quarter of cdeg_hf, doubled
rg0_lfp br0a br0b {1336*rscale} $ weight 1: four times rdeg_lf, halved
cg0_lfp br0a br0b {697f*cscale} $ weight 1: a quarter of cdeg_lf, doubled
nsw0 br0b g0 br0c vss nmos_lvt l=20n nfin=41 delvtrand={mm_vt(unit, 5, 41)} asej={jn_a(41, 1, 0)} adej={jn_a(41, 1, 1)} psej={jn_p(41, 1, 0)} pdej={jn_p(41, 1, 1)} $ 180 ohm at vgs 0.47 v, the same fraction of its branch as nsw1 and nsw2
rg0_lfn br0c br0d {1336*rscale} $ as rg0_lfp
cg0_lfn br0c br0d {697f*cscale} $ as cg0_lfp
rg0_hfn br0d srcn {1760*rscale} $ as rg0_hfp
cg0_hfn br0d srcn {54.9f*cscale} $ as cg0_hfp

rg1_hfp srcp br1a {880*rscale} $ weight 2
cg1_hfp srcp br1a {109f*cscale} $ weight 2
rg1_lfp br1a br1b {668*rscale} $ weight 2
cg1_lfp br1a br1b {1.39p*cscale} $ weight 2
nsw1 br1b g1 br1c vss nmos_lvt l=20n nfin=82 delvtrand={mm_vt(unit, 6, 82)} asej={jn_a(82, 1, 0)} adej={jn_a(82, 1, 1)} psej={jn_p(82, 1, 0)} pdej={jn_p(82, 1, 1)} $ 90 ohm, twice nsw0 for twice the weight
rg1_lfn br1c br1d {668*rscale} $ as rg1_lfp
cg1_lfn br1c br1d {1.39p*cscale} $ as cg1_lfp
rg1_hfn br1d srcn {880*rscale} $ as rg1_hfp
cg1_hfn br1d srcn {109f*cscale} $ as cg1_hfp

rg2_hfp srcp br2a {440*rscale} $ weight 4
cg2_hfp srcp br2a {220f*cscale} $ weight 4
rg2_lfp br2a br2b {334*rscale} $ weight 4
cg2_lfp br2a br2b {2.79p*cscale} $ weight 4
nsw2 br2b g2 br2c vss nmos_lvt l=20n nfin=165 delvtrand={mm_vt(unit, 7, 165)} asej={jn_a(165, 1, 0)} adej={jn_a(165, 1, 1)} psej={jn_p(165, 1, 0)} pdej={jn_p(165, 1, 1)} $ 45 ohm, four times nsw0 for four times the weight
rg2_lfn br2c br2d {334*rscale} $ as rg2_lfp
cg2_lfn br2c br2d {2.79p*cscale} $ as cg2_lfp
rg2_hfn br2d srcn {440*rscale} $ as rg2_hfp
cg2_hfn br2d srcn {220f*cscale} $ as cg2_hfp

* calibration short
ncal_n outp cal_input outn vss nmos_slvt l=20n nfin=96 delvtrand={mm_vt(unit, 8, 96)} asej={jn_a(96, 1, 0)} adej={jn_a(96, 1, 1)} psej={jn_p(96, 1, 0)} pdej={jn_p(96, 1, 1)} $ with ncal_p 65 ohm at 0.45 v, a quarter of the load pair; 2.2 ff per side when off
ncal_p outp cal_inputb outn avdd pmos_slvt l=20n nfin=96 delvtrand={mm_vt(unit, 9, 96)} asej={jn_a(96, 1, 0)} adej={jn_a(96, 1, 1)} psej={jn_p(96, 1, 0)} pdej={jn_p(96, 1, 1)} $ carries most of the short because the nmos has only 0.25 v of drive
ninv_n cal_inputb cal_input vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 10, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ drives the 4 ff gate of ncal_p in about 30 ps
ninv_p cal_inputb cal_input avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 11, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ as ninv_n

* offset dac
* a positive code sinks from outp and sources the same current into outn, so the output
* common mode and the bias loop stay where they are and the step is twice the leg current
* in one load.
ninv_os5_n os5b os5 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 12, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os5_p os5b os5 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 13, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os0_n os0b os0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 14, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os0_p os0b os0 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 15, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os1_n os1b os1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 16, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os1_p os1b os1 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 17, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os2_n os2b os2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 18, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os2_p os2b os2 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 19, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os3_n os3b os3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 20, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os3_p os3b os3 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 21, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os4_n os4b os4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 22, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size
ninv_os4_p os4b os4 avdd avdd pmos_lvt l=20n nfin=1 delvtrand={mm_vt(unit, 23, 1)} asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)} $ static control, minimum size

* unit current and its pmos copy
* every current device is a stack of two, which halves the current of a fin and, for the same unit
* current, halves the mismatch against a single device
nref_na pref vbn refm vss nmos_rvt l=20n nfin=22 delvtrand={mm_vt(unit, 24, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ stack of two 22-fin devices, rvt like the tails, one unit of about 8.5 ua at tt
nref_nb refm vbn vss vss nmos_rvt l=20n nfin=22 delvtrand={mm_vt(unit, 25, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ lower half of the stack
nref_pa prefm pref avdd avdd pmos_lvt l=20n nfin=22 delvtrand={mm_vt(unit, 26, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ stacked diode, so a pmos leg carries the current of the nmos leg of its fins
nref_pb pref pref prefm avdd pmos_lvt l=20n nfin=22 delvtrand={mm_vt(unit, 27, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ upper half of the diode

* dac bit 0
nsink0a sink0 vbn sinkm0 vss nmos_rvt l=20n nfin=22 delvtrand={mm_vt(unit, 28, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ one unit, about 8.5 ua each at tt
nsink0b sinkm0 vbn vss vss nmos_rvt l=20n nfin=22 delvtrand={mm_vt(unit, 29, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ lower half of the stack
nsink0_sw sink0 os0 bus_n vss nmos_slvt l=20n nfin=4 delvtrand={mm_vt(unit, 30, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ about 20 mv at the leg current
nsource0a sourcem0 pref avdd avdd pmos_lvt l=20n nfin=22 delvtrand={mm_vt(unit, 31, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ matches nsink0a
nsource0b source0 pref sourcem0 avdd pmos_lvt l=20n nfin=22 delvtrand={mm_vt(unit, 32, 22)} asej={jn_a(22, 1, 0)} adej={jn_a(22, 1, 1)} psej={jn_p(22, 1, 0)} pdej={jn_p(22, 1, 1)} $ lower half of the stack
nsource0_sw source0 os0b bus_p avdd pmos_slvt l=20n nfin=4 delvtrand={mm_vt(unit, 33, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ about 20 mv at the leg current

* dac bit 1
nsink1a sink1 vbn sinkm1 vss nmos_rvt l=20n nfin=45 delvtrand={mm_vt(unit, 34, 45)} asej={jn_a(45, 1, 0)} adej={jn_a(45, 1, 1)} psej={jn_p(45, 1, 0)} pdej={jn_p(45, 1, 1)} $ two units, about 8.5 ua each at tt
nsink1b sinkm1 vbn vss vss nmos_rvt l=20n nfin=45 delvtrand={mm_vt(unit, 35, 45)} asej={jn_a(45, 1, 0)} adej={jn_a(45, 1, 1)} psej={jn_p(45, 1, 0)} pdej={jn_p(45, 1, 1)} $ lower half of the stack
nsink1_sw sink1 os1 bus_n vss nmos_slvt l=20n nfin=9 delvtrand={mm_vt(unit, 36, 9)} asej={jn_a(9, 1, 0)} adej={jn_a(9, 1, 1)} psej={jn_p(9, 1, 0)} pdej={jn_p(9, 1, 1)} $ about 20 mv at the leg current
nsource1a sourcem1 pref avdd avdd pmos_lvt l=20n nfin=45 delvtrand={mm_vt(unit, 37, 45)} asej={jn_a(45, 1, 0)} adej={jn_a(45, 1, 1)} psej={jn_p(45, 1, 0)} pdej={jn_p(45, 1, 1)} $ matches nsink1a
nsource1b source1 pref sourcem1 avdd pmos_lvt l=20n nfin=45 delvtrand={mm_vt(unit, 38, 45)} asej={jn_a(45, 1, 0)} adej={jn_a(45, 1, 1)} psej={jn_p(45, 1, 0)} pdej={jn_p(45, 1, 1)} $ lower half of the stack
nsource1_sw source1 os1b bus_p avdd pmos_slvt l=20n nfin=9 delvtrand={mm_vt(unit, 39, 9)} asej={jn_a(9, 1, 0)} adej={jn_a(9, 1, 1)} psej={jn_p(9, 1, 0)} pdej={jn_p(9, 1, 1)} $ about 20 mv at the leg current

* dac bit 2
nsink2a sink2 vbn sinkm2 vss nmos_rvt l=20n nfin=90 delvtrand={mm_vt(unit, 40, 90)} asej={jn_a(90, 1, 0)} adej={jn_a(90, 1, 1)} psej={jn_p(90, 1, 0)} pdej={jn_p(90, 1, 1)} $ four units, about 8.5 ua each at tt
nsink2b sinkm2 vbn vss vss nmos_rvt l=20n nfin=90 delvtrand={mm_vt(unit, 41, 90)} asej={jn_a(90, 1, 0)} adej={jn_a(90, 1, 1)} psej={jn_p(90, 1, 0)} pdej={jn_p(90, 1, 1)} $ lower half of the stack
nsink2_sw sink2 os2 bus_n vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 42, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ about 20 mv at the leg current
nsource2a sourcem2 pref avdd avdd pmos_lvt l=20n nfin=90 delvtrand={mm_vt(unit, 43, 90)} asej={jn_a(90, 1, 0)} adej={jn_a(90, 1, 1)} psej={jn_p(90, 1, 0)} pdej={jn_p(90, 1, 1)} $ matches nsink2a
nsource2b source2 pref sourcem2 avdd pmos_lvt l=20n nfin=90 delvtrand={mm_vt(unit, 44, 90)} asej={jn_a(90, 1, 0)} adej={jn_a(90, 1, 1)} psej={jn_p(90, 1, 0)} pdej={jn_p(90, 1, 1)} $ lower half of the stack
nsource2_sw source2 os2b bus_p avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 45, 16)} asej={jn_a(16, 1, 0)} adej={jn_a(16, 1, 1)} psej={jn_p(16, 1, 0)} pdej={jn_p(16, 1, 1)} $ about 20 mv at the leg current

* dac bit 3
nsink3a sink3 vbn sinkm3 vss nmos_rvt l=20n nfin=180 delvtrand={mm_vt(unit, 46, 180)} asej={jn_a(180, 1, 0)} adej={jn_a(180, 1, 1)} psej={jn_p(180, 1, 0)} pdej={jn_p(180, 1, 1)} $ eight units, about 8.5 ua each at tt
nsink3b sinkm3 vbn vss vss nmos_rvt l=20n nfin=180 delvtrand={mm_vt(unit, 47, 180)} asej={jn_a(180, 1, 0)} adej={jn_a(180, 1, 1)} psej={jn_p(180, 1, 0)} pdej={jn_p(180, 1, 1)} $ lower half of the stack
nsink3_sw sink3 os3 bus_n vss nmos_slvt l=20n nfin=34 delvtrand={mm_vt(unit, 48, 34)} asej={jn_a(34, 1, 0)} adej={jn_a(34, 1, 1)} psej={jn_p(34, 1, 0)} pdej={jn_p(34, 1, 1)} $ about 20 mv at the leg current
nsource3a sourcem3 pref avdd avdd pmos_lvt l=20n nfin=180 delvtrand={mm_vt(unit, 49, 180)} asej={jn_a(180, 1, 0)} adej={jn_a(180, 1, 1)} psej={jn_p(180, 1, 0)} pdej={jn_p(180, 1, 1)} $ matches nsink3a
nsource3b source3 pref sourcem3 avdd pmos_lvt l=20n nfin=180 delvtrand={mm_vt(unit, 50, 180)} asej={jn_a(180, 1, 0)} adej={jn_a(180, 1, 1)} psej={jn_p(180, 1, 0)} pdej={jn_p(180, 1, 1)} $ lower half of the stack
nsource3_sw source3 os3b bus_p avdd pmos_slvt l=20n nfin=34 delvtrand={mm_vt(unit, 51, 34)} asej={jn_a(34, 1, 0)} adej={jn_a(34, 1, 1)} psej={jn_p(34, 1, 0)} pdej={jn_p(34, 1, 1)} $ about 20 mv at the leg current

* dac bit 4
nsink4a sink4 vbn sinkm4 vss nmos_rvt l=20n nfin=360 delvtrand={mm_vt(unit, 52, 360)} asej={jn_a(360, 1, 0)} adej={jn_a(360, 1, 1)} psej={jn_p(360, 1, 0)} pdej={jn_p(360, 1, 1)} $ sixteen units, about 8.5 ua each at tt
nsink4b sinkm4 vbn vss vss nmos_rvt l=20n nfin=360 delvtrand={mm_vt(unit, 53, 360)} asej={jn_a(360, 1, 0)} adej={jn_a(360, 1, 1)} psej={jn_p(360, 1, 0)} pdej={jn_p(360, 1, 1)} $ lower half of the stack
nsink4_sw sink4 os4 bus_n vss nmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 54, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ about 20 mv at the leg current
nsource4a sourcem4 pref avdd avdd pmos_lvt l=20n nfin=360 delvtrand={mm_vt(unit, 55, 360)} asej={jn_a(360, 1, 0)} adej={jn_a(360, 1, 1)} psej={jn_p(360, 1, 0)} pdej={jn_p(360, 1, 1)} $ matches nsink4a
nsource4b source4 pref sourcem4 avdd pmos_lvt l=20n nfin=360 delvtrand={mm_vt(unit, 56, 360)} asej={jn_a(360, 1, 0)} adej={jn_a(360, 1, 1)} psej={jn_p(360, 1, 0)} pdej={jn_p(360, 1, 1)} $ lower half of the stack
nsource4_sw source4 os4b bus_p avdd pmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 57, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ about 20 mv at the leg current
* sign
nsign_sink_p bus_n os5b outp vss nmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 58, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ 50 mv at the full 260 ua, the sink legs keep 0.34 v
nsign_sink_n bus_n os5 outn vss nmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 59, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ as nsign_sink_p
nsign_source_n bus_p os5 outn avdd pmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 60, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ as nsign_sink_p
nsign_source_p bus_p os5b outp avdd pmos_slvt l=20n nfin=66 delvtrand={mm_vt(unit, 61, 66)} asej={jn_a(66, 1, 0)} adej={jn_a(66, 1, 1)} psej={jn_p(66, 1, 0)} pdej={jn_p(66, 1, 1)} $ as nsign_sink_p

* wiring
cw_inp inp vss {cwire}
cw_inn inn vss {cwire}
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_vbn vbn vss {cwire}
cw_g0 g0 vss {cwire}
cw_g1 g1 vss {cwire}
cw_g2 g2 vss {cwire}
cw_cal_input cal_input vss {cwire}
cw_os5 os5 vss {cwire}
cw_os4 os4 vss {cwire}
cw_os3 os3 vss {cwire}
cw_os2 os2 vss {cwire}
cw_os1 os1 vss {cwire}
cw_os0 os0 vss {cwire}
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
cw_cal_inputb cal_inputb vss {cwire}
cw_os5b os5b vss {cwire}
cw_os0b os0b vss {cwire}
cw_os1b os1b vss {cwire}
cw_os2b os2b vss {cwire}
cw_os3b os3b vss {cwire}
cw_os4b os4b vss {cwire}
cw_pref pref vss {cwire}
cw_refm refm vss {cwire}
cw_prefm prefm vss {cwire}
cw_sinkm0 sinkm0 vss {cwire}
cw_sinkm1 sinkm1 vss {cwire}
cw_sinkm2 sinkm2 vss {cwire}
cw_sinkm3 sinkm3 vss {cwire}
cw_sinkm4 sinkm4 vss {cwire}
cw_sourcem0 sourcem0 vss {cwire}
cw_sourcem1 sourcem1 vss {cwire}
cw_sourcem2 sourcem2 vss {cwire}
cw_sourcem3 sourcem3 vss {cwire}
cw_sourcem4 sourcem4 vss {cwire}
cw_sink0 sink0 vss {cwire}
cw_sink1 sink1 vss {cwire}
cw_sink2 sink2 vss {cwire}
cw_sink3 sink3 vss {cwire}
cw_sink4 sink4 vss {cwire}
cw_source0 source0 vss {cwire}
cw_source1 source1 vss {cwire}
cw_source2 source2 vss {cwire}
cw_source3 source3 vss {cwire}
cw_source4 source4 vss {cwire}
cw_bus_n bus_n vss {cwire}
cw_bus_p bus_p vss {cwire}
.ends rx_ctle
