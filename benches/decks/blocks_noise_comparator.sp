* comparator noise in evaluation, its integrating nodes held halfway to regeneration
.include kit.sp
.include $ROOT/circuits/mismatch.sp
.include run.sp

vavdd avdd 0 {vdd}
vclock clock 0 {vdd}
vcm cm 0 {slice_cm}
vinn inn cm 0
vin inp inn dc 0 ac 1
vref ref 0 {slice_cm}
xcomp inp inn ref ref ref ref clock 0 0 0 0 0 0 0 outp outn avdd 0 rx_comparator unit=100

* inner nodes held by name
vholdp xcomp.intp 0 {vdd - regeneration_drop/2}
vholdn xcomp.intn 0 {vdd - regeneration_drop/2}
vlatp xcomp.latp 0 {vdd}
vlatn xcomp.latn 0 {vdd}

* difference of the currents that the integrating nodes would integrate
bcurrent current 0 v = i(vholdp) - i(vholdn)
rcurrent current 0 1

* .noise fails under klu, so this deck runs without it
.control
option numdgt=9
op

* input devices and degeneration
let result = @n.xcomp.ninp[gm]
echo "result gm_ninp $&result"
let result = @n.xcomp.ninn[gm]
echo "result gm_ninn $&result"
let result = @n.xcomp.nrefn[gm]
echo "result gm_nrefn $&result"
let result = @n.xcomp.nrefp[gm]
echo "result gm_nrefp $&result"
let result = @r.xcomp.rdeg_sig[resistance]
echo "result r_rdeg_sig $&result"
let result = @r.xcomp.rdeg_ref[resistance]
echo "result r_rdeg_ref $&result"

* latch node capacitance
let result = @n.xcomp.nlat_p[cdd]
echo "result cdd_nlat_p $&result"
let result = @n.xcomp.nlat_pp[cdd]
echo "result cdd_nlat_pp $&result"
let result = @n.xcomp.nreset_latp[cdd]
echo "result cdd_nreset_latp $&result"
let result = @n.xcomp.nlat_p[cjdt]
echo "result cjdt_nlat_p $&result"
let result = @n.xcomp.nlat_pp[cjdt]
echo "result cjdt_nlat_pp $&result"
let result = @n.xcomp.nreset_latp[cjdt]
echo "result cjdt_nreset_latp $&result"
let result = @c.xcomp.cw_latp[capacitance]
echo "result c_wire_latp $&result"
let result = @n.xcomp.nlat_n[cgg]
echo "result cgg_nlat_n $&result"
let result = @n.xcomp.nlat_pn[cgg]
echo "result cgg_nlat_pn $&result"
let result = @n.xcomp.nbuf_outp_n[cgg]
echo "result cgg_nbuf_outp_n $&result"
let result = @n.xcomp.nbuf_outp_p[cgg]
echo "result cgg_nbuf_outp_p $&result"

* held node currents
let result = i(vholdp)
echo "result current_p $&result"
let result = i(vholdn)
echo "result current_n $&result"

noise v(current) vin dec 20 1e6 1e12
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
echo DONE
.endc
.end
