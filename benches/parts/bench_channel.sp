.include bench_trace.sp

.subckt bench_channel inp inn outp outn vss
* transmitter pads and esd
ctxp inp vss 150f
ctxn inn vss 150f

* two uncoupled 50 ohm traces, 100 ohm differential
xtracep inp tracep vss bench_trace
xtracen inn tracen vss bench_trace

* board coupling, 10 us with the 100 ohm loop
ccoupp tracep outp 100n
ccoupn tracen outn 100n

* receiver pads and esd
crxp outp vss 150f
crxn outn vss 150f
.ends
