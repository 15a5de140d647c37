.subckt rx_sr_latch s r q qb avdd vss params: unit=0

* q side, nor of r and qb
nq_r q r vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 1, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ resets q in 7 ps tt once r rises
nq_fb q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 2, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ holds q low against leakage, as strong as the input
nq_pr stack_q r avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 3, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ two in series: 4 fins match the 2-fin pull-down
nq_pfb q qb stack_q avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 4, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ second of the stack, same size

* qb side, nor of s and q
nqb_s qb s vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 5, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ mirror of nq_r, so both edges of q take the same time
nqb_fb qb q vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 6, 2)} asej={jn_a(2, 1, 0)} adej={jn_a(2, 1, 1)} psej={jn_p(2, 1, 0)} pdej={jn_p(2, 1, 1)} $ mirror of nq_fb
nqb_ps stack_qb s avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 7, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ mirror of nq_pr
nqb_pfb qb q stack_qb avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 8, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ mirror of nq_pfb

* wire load
cw_s s vss {cwire}
cw_r r vss {cwire}
cw_q q vss {cwire}
cw_qb qb vss {cwire}
cw_avdd avdd vss {cwire}
cw_stack_q stack_q vss {cwire}
cw_stack_qb stack_qb vss {cwire}
.ends
