.subckt bench_coupling inp inn outp outn
* board coupling, 10 nF as the datasheet requires of the board
ccoupp inp outp 10n
ccoupn inn outn 10n
.ends
