* trip servos of the comparator decks
* x is the differential input behind the source resistors. It moves in the deck's window by step
* against the latched decision, or towards target while reset is high. The servos read servo_area,
* the window's area in seconds, from the deck.

* slice comparator on its ladder taps
* The signal source leads x by the time constant of the design node (lead_load behind the CTLE load
* resistor), so that the node follows x. Behind a plain source the node would still lag by several
* percent of the last move at the next clock edge. load is the capacitance on the node itself.
.subckt bench_servo inp inn refp refn ck window dcal_en dtrs dtr4 dtr3 dtr2 dtr1 dtr0 step reset target cm x q qb
+ avdd vss unit=100 latch_unit=200 common=0.45 load=223.099f lead_load=223.099f
xcomp inp inn refp refn calp caln ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd vss rx_comparator unit={unit}
xlatch outp outn q qb avdd vss rx_sr_latch unit={latch_unit}

* codes as logic levels through 1 kohm
rcal_en dcal_en cal_en 1k
rtrs dtrs trs 1k
rtr0 dtr0 tr0 1k
rtr1 dtr1 tr1 1k
rtr2 dtr2 tr2 1k
rtr3 dtr3 tr3 1k
rtr4 dtr4 tr4 1k

* servo
* rate is dx/dt in V/ps, so on 1 pF it is also the servo's current
brate rate vss v = 1e-12 * v(window) * (v(reset) * (v(target) - v(x)) * 1e11 + (v(q) > {vdd/2} ? -1 : 1) * v(step) / {servo_area})
bservo vss x i = v(rate)
cx x vss 1p
rx x target 1e15

* signal inputs behind the CTLE load and the lumped node
* The 139 ohm load differs from load_ctle_ohm of bench_loads.sp by more than 2 %, so it keeps the value
* that every characterisation was made with until it is rerun.
bsigp sigp vss v = {common} + v(cm) + (v(x) + {139*rscale*lead_load*1e12} * v(rate)) / 2
bsign sign vss v = {common} + v(cm) - (v(x) + {139*rscale*lead_load*1e12} * v(rate)) / 2
rsigp sigp inp {139*rscale}
rsign sign inn {139*rscale}
csigp inp vss {load}
csign inn vss {load}

* calibration inputs
* in calibration the signal gates sit on the calibration inputs, so the servo moves those about the
* comparator's own taps, and x is then the trip less the tap difference
bcalsp calsp vss v = v(refp) + v(x) / 2
bcalsn calsn vss v = v(refn) - v(x) / 2
rcalsp calsp calp 280
rcalsn calsn caln 280
.ends

* detector comparator, its references and negative input on the detector tap
.subckt bench_servo_detector inp tap ck window dcal_en dtrs dtr4 dtr3 dtr2 dtr1 dtr0 step reset target cm x q qb
+ avdd vss unit=128 latch_unit=228
xcomp inp tap tap tap calp caln ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd vss rx_comparator unit={unit}
xlatch outp outn q qb avdd vss rx_sr_latch unit={latch_unit}

* codes as logic levels through 1 kohm
rcal_en dcal_en cal_en 1k
rtrs dtrs trs 1k
rtr0 dtr0 tr0 1k
rtr1 dtr1 tr1 1k
rtr2 dtr2 tr2 1k
rtr3 dtr3 tr3 1k
rtr4 dtr4 tr4 1k

* servo
brate rate vss v = 1e-12 * v(window) * (v(reset) * (v(target) - v(x)) * 1e11 + (v(q) > {vdd/2} ? -1 : 1) * v(step) / {servo_area})
bservo vss x i = v(rate)
cx x vss 1p
rx x target 1e15

* signal inputs about half supply
bsigp sigp vss v = {vdd/2} + v(cm) + v(x) / 2
bsign sign vss v = {vdd/2} + v(cm) - v(x) / 2
rsigp sigp inp 280
rsign sign tap 280

* calibration inputs about the tap
bcalsp calsp vss v = v(tap) + v(x) / 2
bcalsn calsn vss v = v(tap) - v(x) / 2
rcalsp calsp calp 280
rcalsn calsn caln 280
.ends

* slice neighbour at code 0, clocked but without a servo, on another comparator's signal nodes
.subckt bench_neighbour inp inn refp refn ck q qb avdd vss unit=100 latch_unit=200
xcomp inp inn refp refn refp refn ck vss vss vss vss vss vss vss outp outn avdd vss rx_comparator unit={unit}
xlatch outp outn q qb avdd vss rx_sr_latch unit={latch_unit}
.ends
