* ilmora ctle output offset against offset code, nominal devices
.include $ROOT/circuits/mismatch.sp

.param mismatch_seed=1 mismatch=0
.csparam supply={vdd}

* supply, ladder references and bias current
vavdd avdd 0 {vdd}
vvrefh srefh 0 0.525
rvrefh srefh vrefh 20
vvrefl srefl 0 0.375
rvrefl srefl vrefl 20
iibias 0 ibias 20u

* pads at the centre tap through the termination, gain code 0, offset code set below
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vcal_input cal_input 0 0
vfast_charge fast_charge 0 0
vos5 os5 0 0
vos4 os4 0 0
vos3 os3 0 0
vos2 os2 0 0
vos1 os1 0 0
vos0 os0 0 0

xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder

.control
set noaskquit

* operating point at every code from -31 to +31, sign and magnitude on os5 and os4 to os0
let code = -31
repeat 63
  let magnitude = abs(code)
  if code < 0
    set side = minus
    alter vos5 dc = $&supply
  else
    set side = plus
    alter vos5 dc = 0
  end
  let weight = 16
  foreach pin os4 os3 os2 os1 os0
    let level = supply * (floor(magnitude / weight) % 2)
    alter v$pin dc = $&level
    let weight = weight / 2
  end

  op
  let output_mv = (v(outp) - v(outn)) * 1e3
  let common_mv = (v(outp) + v(outn)) / 2 * 1e3
  echo output_code_{$side}{$&magnitude}_mv = $&output_mv
  echo common_code_{$side}{$&magnitude}_mv = $&common_mv
  echo centre_tap_code_{$side}{$&magnitude} = $&v(vtcm)
  destroy all
  let code = code + 1
end
echo DONE
.endc
.end
