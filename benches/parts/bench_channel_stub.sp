.subckt bench_channel_stub inp inn outp outn vss params: z0=200 td=70p
xchannel inp inn outp outn vss bench_channel

* open package stubs at the receiver pads
* the round trip of 140 ps puts the echo on the first post-cursor and a little on the second
xstubp outp vss bench_stub z0={z0} td={td}
xstubn outn vss bench_stub z0={z0} td={td}
.ends

* Eight LC sections (above 40 GHz) stand for the line, because a lossless T line here multiplied
* the board trace's breakpoints and a 4 ns run of the passive channel alone had not reached 0.9 ns
* after 20 CPU s.
.subckt bench_stub near vss params: z0=200 td=70p
l1 near s1 {z0*td/8}
c1 s1 vss {td/z0/8}
l2 s1 s2 {z0*td/8}
c2 s2 vss {td/z0/8}
l3 s2 s3 {z0*td/8}
c3 s3 vss {td/z0/8}
l4 s3 s4 {z0*td/8}
c4 s4 vss {td/z0/8}
l5 s4 s5 {z0*td/8}
c5 s5 vss {td/z0/8}
l6 s5 s6 {z0*td/8}
c6 s6 vss {td/z0/8}
l7 s6 s7 {z0*td/8}
c7 s7 vss {td/z0/8}
l8 s7 s8 {z0*td/8}
c8 s8 vss {td/z0/8}
.ends
