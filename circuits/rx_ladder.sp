.subckt rx_ladder t0 t1 t2 t3 t4 t5 t6 vss

* string
r1 t0 t1 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us
r2 t1 t2 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us
r3 t2 t3 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us
r4 t3 t4 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us
r5 t4 t5 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us
r6 t5 t6 {1.5k*rscale} $ 25 mv at 17 ua, 9 k keeps the 20-ohm bench sources to 0.4 % and start-up near 0.4 us

* tap decoupling
cd0 t0 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd1 t1 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd2 t2 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd3 t3 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd4 t4 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd5 t5 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui
cd6 t6 vss {8p*cscale} $ eight 0.56 fc kicks (ff) move it 0.66 mv, under 1 mv after one ui

* wiring
cw_t0 t0 vss {cwire} $ wire estimate
cw_t1 t1 vss {cwire} $ wire estimate
cw_t2 t2 vss {cwire} $ wire estimate
cw_t3 t3 vss {cwire} $ wire estimate
cw_t4 t4 vss {cwire} $ wire estimate
cw_t5 t5 vss {cwire} $ wire estimate
cw_t6 t6 vss {cwire} $ wire estimate
.ends
