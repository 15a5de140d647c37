.include bench_trace.sp
.include bench_coupling.sp

.subckt bench_channel inp inn outp outn vss
* transmitter pads and esd
ctxp inp vss 150f
ctxn inn vss 150f

* two uncoupled 50 ohm traces, 100 ohm differential
xtracep inp tracep vss bench_trace
xtracen inn tracen vss bench_trace

* board coupling
xcoupling tracep tracen outp outn bench_coupling

* receiver pads and esd
crxp outp vss 150f
crxn outn vss 150f
.ends
