* ilmora comparator trip against trim code, comparator 3 of slice 0, calibration inputs on the signal
.include $ROOT/circuits/mismatch.sp
.include $ROOT/benches/parts/bench_loads.sp

* nominal devices
.param mismatch_seed=1 mismatch=0

* loads
* the slice buffer drives six clock pins beside this comparator's, and slice 0's also the detector comparator
.param other_clock_pins=7
* the comparator under test brings its own signal pin, so the node carries the other 27
.param signal_node={load_ctle_output + 27*load_comparator_input}
.csparam supply={vdd}
.csparam clock_pins={other_clock_pins}
.csparam clock_pin={load_clock_pin}
.csparam source_ohm={load_ctle_ohm}
.csparam signal_node_load={signal_node}

* supply, clock through the slice buffer with the other clock pins on it
vavdd avdd 0 {vdd}
vck source 0 pulse(0 {vdd} 187.5p 25p 25p 225p 500p)
rck source ckin 50
xbuffer ckin ck avdd 0 rx_clock_buffer unit=10
cclock_pins ck 0 {other_clock_pins*load_clock_pin}

* signal from the ctle output resistance onto its node, references from a decoupled ladder tap
vcm cm 0 0.445
vd d 0 0
einp sp cm d 0 0.5
einn sn cm d 0 -0.5
rsp sp inp {load_ctle_ohm*rscale}
rsn sn inn {load_ctle_ohm*rscale}
csp inp 0 {signal_node}
csn inn 0 {signal_node}
vtap tapsrc 0 0.45
rtap tapsrc tap 750
ctap tap 0 8p

* calibration enable and trim code, sign and magnitude
vcal cal_en 0 0
vtrs trs 0 0
vtr4 tr4 0 0
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0

* comparator on its own supply meter, calibration inputs on the signal, latch
vmeter avdd comparator_avdd 0
xcomparator inp inn tap tap inp inn ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn comparator_avdd 0 rx_comparator unit=103
xlatch outp outn q qb avdd 0 rx_sr_latch unit=203

.control
set noaskquit
let half_supply = supply / 2

* loads
let clock_pin_ff = clock_pin * 1e15
let signal_node_ff = signal_node_load * 1e15
echo lumped_clock_pins = $&clock_pins
echo clock_pin_ff = $&clock_pin_ff
echo signal_source_ohm = $&source_ohm
echo signal_node_ff = $&signal_node_ff

* 10-90 % rise of the buffered clock at the third edge, code 0
let clock_low = 0.1 * supply
let clock_high = 0.9 * supply
tran 1p 1350p 0 2p
meas tran clock_low_at when v(ck)=$&clock_low rise=3
meas tran clock_high_at when v(ck)=$&clock_high rise=3
let clock_edge = (clock_high_at - clock_low_at) * 1e12
echo clock_edge_ps = $&clock_edge
destroy all

* trip of each code: twelve halvings of +-200 mV on the differential input, each decided by the
* latch output 150 ps after the third clock edge
foreach code 0 1 2 3 4 7 8 15 16 31 -1 -2 -3 -4 -7 -8 -15 -16 -31
  let magnitude = abs($code)
  if $code < 0
    set side = minus
    alter vtrs dc = $&supply
  else
    set side = plus
    alter vtrs dc = 0
  end
  let weight = 16
  foreach pin tr4 tr3 tr2 tr1 tr0
    let level = supply * (floor(magnitude / weight) % 2)
    alter v$pin dc = $&level
    let weight = weight / 2
  end

  let lo = -0.2
  let hi = 0.2
  repeat 12
    let mid = (lo + hi) / 2
    alter vd dc = $&mid
    tran 1p 1350p 0 2p
    meas tran decision find v(q) at=1350p
    if decision > half_supply
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let trip_mv = (lo + hi) / 2 * 1e3
  echo trip_code_{$side}{$&magnitude}_mv = $&trip_mv

  * each shift is taken from the trip at code 0, the first searched
  if $code = 0
    let trip_zero_mv = trip_mv
  else
    let shift_mv = trip_mv - trip_zero_mv
    echo shift_code_{$side}{$&magnitude}_mv = $&shift_mv
  end
end

* calibration trip at code 0, the signal reaching the gates through the calibration switches
alter vcal dc = $&supply
alter vtrs dc = 0
alter vtr4 dc = 0
alter vtr3 dc = 0
alter vtr2 dc = 0
alter vtr1 dc = 0
alter vtr0 dc = 0
let lo = -0.2
let hi = 0.2
repeat 12
  let mid = (lo + hi) / 2
  alter vd dc = $&mid
  tran 1p 1350p 0 2p
  meas tran decision find v(q) at=1350p
  if decision > half_supply
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let trip_mv = (lo + hi) / 2 * 1e3
echo trip_cal_mv = $&trip_mv
echo DONE
.endc
.end
