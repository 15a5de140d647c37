.subckt bench_channel_stub inp inn outp outn vss params: z0=200 td=70p loss=7.2
xchannel inp inn outp outn vss bench_channel

* open package stubs at the receiver pads
* The round trip of 140 ps puts the echo on the first post-cursor and a little on the second.
* The series loss of 7.2 ohm a section takes a quarter off each round trip, because the echo
* returns to the pads with -0.78 of it reflected back into the stub, and a lossless stub rang past the
* 3 ns that the pulse decks take at their fine step.
xstubp outp vss bench_stub z0={z0} td={td} loss={loss}
xstubn outn vss bench_stub z0={z0} td={td} loss={loss}
.ends

* Eight LC sections (above 40 GHz) stand for the line, because a lossless T line here multiplied
* the board trace's breakpoints and a 4 ns run of the passive channel alone had not reached 0.9 ns
* after 20 CPU s.
.subckt bench_stub near vss params: z0=200 td=70p loss=7.2
l1 near m1 {z0*td/8}
r1 m1 s1 {loss}
c1 s1 vss {td/z0/8}
l2 s1 m2 {z0*td/8}
r2 m2 s2 {loss}
c2 s2 vss {td/z0/8}
l3 s2 m3 {z0*td/8}
r3 m3 s3 {loss}
c3 s3 vss {td/z0/8}
l4 s3 m4 {z0*td/8}
r4 m4 s4 {loss}
c4 s4 vss {td/z0/8}
l5 s4 m5 {z0*td/8}
r5 m5 s5 {loss}
c5 s5 vss {td/z0/8}
l6 s5 m6 {z0*td/8}
r6 m6 s6 {loss}
c6 s6 vss {td/z0/8}
l7 s6 m7 {z0*td/8}
r7 m7 s7 {loss}
c7 s7 vss {td/z0/8}
l8 s7 m8 {z0*td/8}
r8 m8 s8 {loss}
c8 s8 vss {td/z0/8}
.ends
