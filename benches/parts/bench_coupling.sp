.subckt bench_coupling inp inn outp outn
* board coupling, 10 nF as the datasheet requires of the board
* each capacitor carries its esr, because without it a time step cut after a slow newton step turns
* 10 nF into a near short of 2C/h and the transient stops on "timestep too small" at the trace side
ccoupp inp esrp 10n
resrp esrp outp 20m
ccoupn inn esrn 10n
resrn esrn outn 20m
.ends
