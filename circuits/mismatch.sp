.param mismatch_seed=1 mismatch=1
.func mm_uniform(x) {0.5e-6 + 0.999999*(sin(x)*43758.5453 - floor(sin(x)*43758.5453))}
.func mm_normal(seed, unit, device) {sqrt(-2*ln(mm_uniform(seed*7919.0 + unit*104.729 + device*1.3 + 0.1)))*cos(6.283185307*mm_uniform(seed*6113.0 + unit*97.31 + device*1.7 + 0.7))}
.func mm_vt(unit, device, nfin) {mismatch*sigvt_fin/sqrt(nfin)*mm_normal(mismatch_seed, unit, device)}

* junction areas and perimeters of a device of nf fingers with nfin fins each (drain = 0 for the
* source side, 1 for the drain side), from the kit's design-rule manual: fins on a 27 nm pitch
* (FIN.S.1), gates on a 54 nm pitch (GATE.S.1) and 20 nm long (GATE.W.1). A diffusion shared by two
* fingers spans the gap between two gates, 54 - 20 = 34 nm, and is counted once; an end diffusion
* runs on to the diffusion break under the next gate, 54 - 20/2 = 44 nm. The junction lies in each
* fin below the merged source and drain, so every fin carries its own island of one fin pitch by
* the diffusion length, and its perimeter is that island's. The cards set no junction parameters,
* so BSIM-CMG's defaults apply (CJS 0.5 fF/um^2, CJSWS 0.5 fF/um): about 0.07 fF a fin at an end.
.param jn_pitch=27n jn_end=44n jn_mid=34n
.func jn_ends(nf, drain) {drain > 0.5 ? nf - 2*floor(nf/2) : 2 - nf + 2*floor(nf/2)}
.func jn_mids(nf, drain) {drain > 0.5 ? nf - floor(nf/2) - jn_ends(nf, 1) : floor(nf/2) + 1 - jn_ends(nf, 0)}
.func jn_a(nfin, nf, drain) {nfin*jn_pitch*(jn_ends(nf, drain)*jn_end + jn_mids(nf, drain)*jn_mid)}
.func jn_p(nfin, nf, drain) {2*nfin*((jn_ends(nf, drain) + jn_mids(nf, drain))*jn_pitch + jn_ends(nf, drain)*jn_end + jn_mids(nf, drain)*jn_mid)}
