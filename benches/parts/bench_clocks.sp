.subckt bench_clocks ck0 ck1 ck2 ck3 vss params: phase_ps=0
* 2 GHz, 0 to vdd, 20 ps 10-90 % edges (25 ps ramps)
* clock k crosses half swing rising first at 500 ps + phase_ps + 125*k ps, after the operating point settles
vck0 source0 vss pulse(0 {vdd} {(500 + phase_ps - 12.5)*1p} 25p 25p 225p 500p)
vck1 source1 vss pulse(0 {vdd} {(625 + phase_ps - 12.5)*1p} 25p 25p 225p 500p)
vck2 source2 vss pulse(0 {vdd} {(750 + phase_ps - 12.5)*1p} 25p 25p 225p 500p)
vck3 source3 vss pulse(0 {vdd} {(875 + phase_ps - 12.5)*1p} 25p 25p 225p 500p)

* source impedance
rck0 source0 ck0 50
rck1 source1 ck1 50
rck2 source2 ck2 50
rck3 source3 ck3 50
.ends
