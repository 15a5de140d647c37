.subckt bench_coupling inp inn outp outn
* board coupling, 10 nF as the datasheet requires of the board
* each capacitor carries its esr, because without it a cut time step turns 10 nF into a near
* short at the trace side and the transient stops on "timestep too small"
ccoupp inp esrp 10n
resrp esrp outp 20m
ccoupn inn esrn 10n
resrn esrn outn 20m
.ends
