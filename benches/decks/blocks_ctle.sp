* ctle offsets and offset dac at their operating points
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_refs.sp
.include run.sp
.csparam high={vdd}

vavdd avdd 0 {vdd}
xref t6 t0 vdeth vdetl ibias 0 bench_refs
xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder

* pads left on the termination, transmitter idle
xterm padp padn vtcm fast_charge avdd 0 rx_term unit=3
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias unit=2

* codes as logic levels through 1 kohm
vg0 dg0 0 0
rg0 dg0 g0 1k
vg1 dg1 0 0
rg1 dg1 g1 1k
vg2 dg2 0 0
rg2 dg2 g2 1k
vos0 dos0 0 0
ros0 dos0 os0 1k
vos1 dos1 0 0
ros1 dos1 os1 1k
vos2 dos2 0 0
ros2 dos2 os2 1k
vos3 dos3 0 0
ros3 dos3 os3 1k
vos4 dos4 0 0
ros4 dos4 os4 1k
vos5 dos5 0 0
ros5 dos5 os5 1k
vcal_input dcal_input 0 0
rcal_input dcal_input cal_input 1k
vfast_charge dfast_charge 0 0
rfast_charge dfast_charge fast_charge 1k

.control
option numdgt=9

* supply, taps and output common mode
op
let result = v(avdd)
echo "result vdd $&result"
foreach tap 0 1 2 3 4 5 6
  let result = v(t$tap)
  echo "result t$tap $&result"
end
let result = (v(outp) + v(outn)) / 2
echo "result output_cm $&result"

* offset at each gain code
foreach gain 0 1 2 3 4 5 6 7
  alter vg0 dc = high * ($gain - 2 * floor($gain / 2))
  alter vg1 dc = high * (floor($gain / 2) - 2 * floor($gain / 4))
  alter vg2 dc = high * floor($gain / 4)
  op
  let result = v(outp) - v(outn)
  echo "result offset_g$gain $&result"
end

* input shorted at gain code 0
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vcal_input dc = high
op
let result = v(outp) - v(outn)
echo "result shorted $&result"

* offset dac at every code, sign and magnitude
alter vcal_input dc = 0
foreach code -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let magnitude = abs($code)
  alter vos5 dc = high * ($code lt 0)
  alter vos4 dc = high * (floor(magnitude / 16) - 2 * floor(magnitude / 32))
  alter vos3 dc = high * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  alter vos2 dc = high * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  alter vos1 dc = high * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  alter vos0 dc = high * (magnitude - 2 * floor(magnitude / 2))
  op
  let result = v(outp) - v(outn)
  echo "result dac$code $&result"
end
echo DONE
.endc
.end
