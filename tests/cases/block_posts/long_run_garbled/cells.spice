.subckt rx_ctle inp inn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd vss params: unit=1
ntail_p srcp vbn vss vss nmos_rvt l=20n nfin=2160 delvtrand={mm_vt(unit, 3, 2160)}
.ends
