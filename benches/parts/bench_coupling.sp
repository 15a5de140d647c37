.subckt bench_coupling inp inn outp outn
* board coupling, 10 nF as the datasheet requires of the board
* each capacitor carries its esr, which let lane and pulse decks that had stopped on "timestep too
* small" at the trace side run through
ccoupp inp esrp 10n
resrp esrp outp 20m
ccoupn inn esrn 10n
resrn esrn outn 20m
.ends
