* ilmora ctle output offset against offset code, mismatch seed 2
.include $ROOT/benches/blocks/ctle_offset.sp

* the circuit and codes of ctle_offset.sp, with the devices of mismatch seed 2
.param mismatch_seed=2 mismatch=1
