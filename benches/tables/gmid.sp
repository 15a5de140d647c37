gm/ID table of one-fin nmos_lvt and pmos_lvt in saturation

* the Makefile writes build/tables/header.sp from $PDK_ROOT: model include, .temp and the
* corner's .param line, the same three lines as header_tt.sp. the bsim-cmg osdi model must
* already be loaded by .spiceinit.
.include build/tables/header.sp
.include circuits/mismatch.sp

* vds held at vdd/2, vgs swept
vds_n dn 0 {vdd/2}
vgs_n gn 0 0.35
ndut_n dn gn 0 0 nmos_lvt l=20n nfin=1 asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)}

vds_p dp 0 {-vdd/2}
egs_p gp 0 gn 0 -1
ndut_p dp gp 0 0 pmos_lvt l=20n nfin=1 asej={jn_a(1, 1, 0)} adej={jn_a(1, 1, 1)} psej={jn_p(1, 1, 0)} pdej={jn_p(1, 1, 1)}

.save v(gn) @ndut_n[gm] @ndut_n[ids] @ndut_n[gds] @ndut_n[cgg]
+ @ndut_p[gm] @ndut_p[ids] @ndut_p[gds] @ndut_p[cgg]

.control
set width=160
dc vgs_n 0.15 0.6 0.025

let vgs = v(gn)
let n_gm_id = @ndut_n[gm]/@ndut_n[ids]
let n_id_fin = @ndut_n[ids]
let n_ft = @ndut_n[gm]/(2*pi*@ndut_n[cgg])
let n_gds = @ndut_n[gds]
echo nmos_lvt nfin=1
print vgs n_gm_id n_id_fin n_ft n_gds

let p_gm_id = @ndut_p[gm]/abs(@ndut_p[ids])
let p_id_fin = abs(@ndut_p[ids])
let p_ft = @ndut_p[gm]/(2*pi*@ndut_p[cgg])
let p_gds = @ndut_p[gds]
echo pmos_lvt nfin=1 with vsg and vsd in place of vgs and vds
print vgs p_gm_id p_id_fin p_ft p_gds
.endc

.end
