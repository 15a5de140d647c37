.param mismatch_seed=1 mismatch=1
.func mm_uniform(x) {0.5e-6 + 0.999999*(sin(x)*43758.5453 - floor(sin(x)*43758.5453))}
.func mm_normal(seed, unit, device) {sqrt(-2*ln(mm_uniform(seed*7919.0 + unit*104.729 + device*1.3 + 0.1)))*cos(6.283185307*mm_uniform(seed*6113.0 + unit*97.31 + device*1.7 + 0.7))}
.func mm_vt(unit, device, nfin) {mismatch*sigvt_fin/sqrt(nfin)*mm_normal(mismatch_seed, unit, device)}
