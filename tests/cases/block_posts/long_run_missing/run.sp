nprobe_a drain_a probe_gate 0 0 nmos_rvt l=20n nfin=2160 asej={jn_a(2160, 1, 0)}
nprobe_b drain_b probe_step 0 0 nmos_rvt l=20n nfin=2160 asej={jn_a(2160, 1, 0)}
