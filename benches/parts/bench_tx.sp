.subckt bench_tx pat outp outn
* open-circuit +-0.4 V a side for pat = +-1 V, so 0.8 Vppd into 100 ohm
ep sp 0 pat 0 0.4
en sn 0 pat 0 -0.4

* source impedance
rp sp outp 50
rn sn outn 50
.ends
