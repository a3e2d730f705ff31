megaron-pipe startup: OTA common mode from both rails
.include ../cells/ota.spice
.include ../cells/bias.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
* phases: CK1 samples first, CK2 amplifies with d = 0
vck1  ck1  0 pulse(0 {vdd} 0 0.2n 0.2n 97.3n 200n)
vck1b ck1b 0 pulse({vdd} 0 0 0.2n 0.2n 97.3n 200n)
vck2  ck2  0 pulse(0 {vdd} 100n 0.2n 0.2n 97.3n 200n)
vck2b ck2b 0 pulse({vdd} 0 100n 0.2n 0.2n 97.3n 200n)
* input +0.1 V differential
vinp inp vcm 0.05
vinn inn vcm -0.05
* bench switch, 100 ohm on
.subckt swb a b c
b1 a b i = v(a,b)*(1e-12 + 1e-2*0.5*(1 + tanh((v(c) - {vdd/2})/0.02)))
.ends swb

* ---- s1z: ota, outputs from 0
x_s1z sp_s1z sn_s1z op_s1z on_s1z op_s1z on_s1z vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota
.ic v(op_s1z)=0 v(on_s1z)=0
cap_s1z sn_s1z ap_s1z 0.5p
cbp_s1z sn_s1z bp_s1z 0.5p
cpp_s1z sn_s1z 0 30f
xs1p_s1z ap_s1z inp ck1 swb
xs2p_s1z bp_s1z inp ck1 swb
xs3p_s1z ap_s1z op_s1z ck2 swb
xs4p_s1z bp_s1z vcm ck2 swb
xs5p_s1z sn_s1z vcmx ck1 swb
xs6p_s1z op_s1z vcm ck1 swb
can_s1z sp_s1z an_s1z 0.5p
cbn_s1z sp_s1z bn_s1z 0.5p
cpn_s1z sp_s1z 0 30f
xs1n_s1z an_s1z inn ck1 swb
xs2n_s1z bn_s1z inn ck1 swb
xs3n_s1z an_s1z on_s1z ck2 swb
xs4n_s1z bn_s1z vcm ck2 swb
xs5n_s1z sp_s1z vcmx ck1 swb
xs6n_s1z on_s1z vcm ck1 swb
clp_s1z op_s1z 0 0.58p
cln_s1z on_s1z 0 0.58p

* ---- s1v: ota, outputs from {vdd}
x_s1v sp_s1v sn_s1v op_s1v on_s1v op_s1v on_s1v vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota
.ic v(op_s1v)={vdd} v(on_s1v)={vdd}
cap_s1v sn_s1v ap_s1v 0.5p
cbp_s1v sn_s1v bp_s1v 0.5p
cpp_s1v sn_s1v 0 30f
xs1p_s1v ap_s1v inp ck1 swb
xs2p_s1v bp_s1v inp ck1 swb
xs3p_s1v ap_s1v op_s1v ck2 swb
xs4p_s1v bp_s1v vcm ck2 swb
xs5p_s1v sn_s1v vcmx ck1 swb
xs6p_s1v op_s1v vcm ck1 swb
can_s1v sp_s1v an_s1v 0.5p
cbn_s1v sp_s1v bn_s1v 0.5p
cpn_s1v sp_s1v 0 30f
xs1n_s1v an_s1v inn ck1 swb
xs2n_s1v bn_s1v inn ck1 swb
xs3n_s1v an_s1v on_s1v ck2 swb
xs4n_s1v bn_s1v vcm ck2 swb
xs5n_s1v sp_s1v vcmx ck1 swb
xs6n_s1v on_s1v vcm ck1 swb
clp_s1v op_s1v 0 0.58p
cln_s1v on_s1v 0 0.58p

* ---- s2z: ota_s2, outputs from 0
x_s2z sp_s2z sn_s2z op_s2z on_s2z op_s2z on_s2z vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota_s2
.ic v(op_s2z)=0 v(on_s2z)=0
cap_s2z sn_s2z ap_s2z 0.25p
cbp_s2z sn_s2z bp_s2z 0.25p
cpp_s2z sn_s2z 0 15f
xs1p_s2z ap_s2z inp ck1 swb
xs2p_s2z bp_s2z inp ck1 swb
xs3p_s2z ap_s2z op_s2z ck2 swb
xs4p_s2z bp_s2z vcm ck2 swb
xs5p_s2z sn_s2z vcmx ck1 swb
xs6p_s2z op_s2z vcm ck1 swb
can_s2z sp_s2z an_s2z 0.25p
cbn_s2z sp_s2z bn_s2z 0.25p
cpn_s2z sp_s2z 0 15f
xs1n_s2z an_s2z inn ck1 swb
xs2n_s2z bn_s2z inn ck1 swb
xs3n_s2z an_s2z on_s2z ck2 swb
xs4n_s2z bn_s2z vcm ck2 swb
xs5n_s2z sp_s2z vcmx ck1 swb
xs6n_s2z on_s2z vcm ck1 swb
clp_s2z op_s2z 0 0.31p
cln_s2z on_s2z 0 0.31p

* ---- s2v: ota_s2, outputs from {vdd}
x_s2v sp_s2v sn_s2v op_s2v on_s2v op_s2v on_s2v vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota_s2
.ic v(op_s2v)={vdd} v(on_s2v)={vdd}
cap_s2v sn_s2v ap_s2v 0.25p
cbp_s2v sn_s2v bp_s2v 0.25p
cpp_s2v sn_s2v 0 15f
xs1p_s2v ap_s2v inp ck1 swb
xs2p_s2v bp_s2v inp ck1 swb
xs3p_s2v ap_s2v op_s2v ck2 swb
xs4p_s2v bp_s2v vcm ck2 swb
xs5p_s2v sn_s2v vcmx ck1 swb
xs6p_s2v op_s2v vcm ck1 swb
can_s2v sp_s2v an_s2v 0.25p
cbn_s2v sp_s2v bn_s2v 0.25p
cpn_s2v sp_s2v 0 15f
xs1n_s2v an_s2v inn ck1 swb
xs2n_s2v bn_s2v inn ck1 swb
xs3n_s2v an_s2v on_s2v ck2 swb
xs4n_s2v bn_s2v vcm ck2 swb
xs5n_s2v sp_s2v vcmx ck1 swb
xs6n_s2v on_s2v vcm ck1 swb
clp_s2v op_s2v 0 0.31p
cln_s2v on_s2v 0 0.31p

* ---- lsbz: ota_lsb, outputs from 0
x_lsbz sp_lsbz sn_lsbz op_lsbz on_lsbz op_lsbz on_lsbz vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota_lsb
.ic v(op_lsbz)=0 v(on_lsbz)=0
cap_lsbz sn_lsbz ap_lsbz 0.125p
cbp_lsbz sn_lsbz bp_lsbz 0.125p
cpp_lsbz sn_lsbz 0 10f
xs1p_lsbz ap_lsbz inp ck1 swb
xs2p_lsbz bp_lsbz inp ck1 swb
xs3p_lsbz ap_lsbz op_lsbz ck2 swb
xs4p_lsbz bp_lsbz vcm ck2 swb
xs5p_lsbz sn_lsbz vcmx ck1 swb
xs6p_lsbz op_lsbz vcm ck1 swb
can_lsbz sp_lsbz an_lsbz 0.125p
cbn_lsbz sp_lsbz bn_lsbz 0.125p
cpn_lsbz sp_lsbz 0 10f
xs1n_lsbz an_lsbz inn ck1 swb
xs2n_lsbz bn_lsbz inn ck1 swb
xs3n_lsbz an_lsbz on_lsbz ck2 swb
xs4n_lsbz bn_lsbz vcm ck2 swb
xs5n_lsbz sp_lsbz vcmx ck1 swb
xs6n_lsbz on_lsbz vcm ck1 swb
clp_lsbz op_lsbz 0 0.31p
cln_lsbz on_lsbz 0 0.31p

* ---- lsbv: ota_lsb, outputs from {vdd}
x_lsbv sp_lsbv sn_lsbv op_lsbv on_lsbv op_lsbv on_lsbv vcm vbn vbnc vbp vbpc ck1 ck1b ck2 ck2b vdd 0 ota_lsb
.ic v(op_lsbv)={vdd} v(on_lsbv)={vdd}
cap_lsbv sn_lsbv ap_lsbv 0.125p
cbp_lsbv sn_lsbv bp_lsbv 0.125p
cpp_lsbv sn_lsbv 0 10f
xs1p_lsbv ap_lsbv inp ck1 swb
xs2p_lsbv bp_lsbv inp ck1 swb
xs3p_lsbv ap_lsbv op_lsbv ck2 swb
xs4p_lsbv bp_lsbv vcm ck2 swb
xs5p_lsbv sn_lsbv vcmx ck1 swb
xs6p_lsbv op_lsbv vcm ck1 swb
can_lsbv sp_lsbv an_lsbv 0.125p
cbn_lsbv sp_lsbv bn_lsbv 0.125p
cpn_lsbv sp_lsbv 0 10f
xs1n_lsbv an_lsbv inn ck1 swb
xs2n_lsbv bn_lsbv inn ck1 swb
xs3n_lsbv an_lsbv on_lsbv ck2 swb
xs4n_lsbv bn_lsbv vcm ck2 swb
xs5n_lsbv sp_lsbv vcmx ck1 swb
xs6n_lsbv on_lsbv vcm ck1 swb
clp_lsbv op_lsbv 0 0.31p
cln_lsbv on_lsbv 0 0.31p

.control
* start every node but the outputs from 0 V
tran 0.1n 2197n 0 0.5n uic

* CM error over the second half of the 11th amplify phase
let vcmv = v(vcm)
let voc_s1z = (v(op_s1z) + v(on_s1z))/2 - vcmv
meas tran hi_s1z max voc_s1z from=2150n to=2197n
meas tran lo_s1z min voc_s1z from=2150n to=2197n
let vd_s1z = v(op_s1z) - v(on_s1z)
meas tran vod_s1z find vd_s1z at=2197n
let cm_err_s1z_mv = 1000*max(abs(hi_s1z), abs(lo_s1z))
echo "cm_err_s1z_mv = $&cm_err_s1z_mv"
let voc_s1v = (v(op_s1v) + v(on_s1v))/2 - vcmv
meas tran hi_s1v max voc_s1v from=2150n to=2197n
meas tran lo_s1v min voc_s1v from=2150n to=2197n
let vd_s1v = v(op_s1v) - v(on_s1v)
meas tran vod_s1v find vd_s1v at=2197n
let cm_err_s1v_mv = 1000*max(abs(hi_s1v), abs(lo_s1v))
echo "cm_err_s1v_mv = $&cm_err_s1v_mv"
let voc_s2z = (v(op_s2z) + v(on_s2z))/2 - vcmv
meas tran hi_s2z max voc_s2z from=2150n to=2197n
meas tran lo_s2z min voc_s2z from=2150n to=2197n
let vd_s2z = v(op_s2z) - v(on_s2z)
meas tran vod_s2z find vd_s2z at=2197n
let cm_err_s2z_mv = 1000*max(abs(hi_s2z), abs(lo_s2z))
echo "cm_err_s2z_mv = $&cm_err_s2z_mv"
let voc_s2v = (v(op_s2v) + v(on_s2v))/2 - vcmv
meas tran hi_s2v max voc_s2v from=2150n to=2197n
meas tran lo_s2v min voc_s2v from=2150n to=2197n
let vd_s2v = v(op_s2v) - v(on_s2v)
meas tran vod_s2v find vd_s2v at=2197n
let cm_err_s2v_mv = 1000*max(abs(hi_s2v), abs(lo_s2v))
echo "cm_err_s2v_mv = $&cm_err_s2v_mv"
let voc_lsbz = (v(op_lsbz) + v(on_lsbz))/2 - vcmv
meas tran hi_lsbz max voc_lsbz from=2150n to=2197n
meas tran lo_lsbz min voc_lsbz from=2150n to=2197n
let vd_lsbz = v(op_lsbz) - v(on_lsbz)
meas tran vod_lsbz find vd_lsbz at=2197n
let cm_err_lsbz_mv = 1000*max(abs(hi_lsbz), abs(lo_lsbz))
echo "cm_err_lsbz_mv = $&cm_err_lsbz_mv"
let voc_lsbv = (v(op_lsbv) + v(on_lsbv))/2 - vcmv
meas tran hi_lsbv max voc_lsbv from=2150n to=2197n
meas tran lo_lsbv min voc_lsbv from=2150n to=2197n
let vd_lsbv = v(op_lsbv) - v(on_lsbv)
meas tran vod_lsbv find vd_lsbv at=2197n
let cm_err_lsbv_mv = 1000*max(abs(hi_lsbv), abs(lo_lsbv))
echo "cm_err_lsbv_mv = $&cm_err_lsbv_mv"

* worst case and bias levels
compose cme values cm_err_s1z_mv cm_err_s1v_mv cm_err_s2z_mv cm_err_s2v_mv cm_err_lsbz_mv cm_err_lsbv_mv
let cm_error_mv = vecmax(cme)
echo "cm_error_mv = $&cm_error_mv"
meas tran vcmx_end find v(vcmx) at=2197n
meas tran vbn_end find v(vbn) at=2197n
meas tran vbp_end find v(vbp) at=2197n
.endc
.end
