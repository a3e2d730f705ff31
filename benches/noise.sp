megaron-pipe noise: input-referred noise, an estimate from .noise
.include ../cells/ota.spice
.include ../cells/bias.spice
.options sparse

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 dc {vcm} ac 1
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
vck2  ck2  0 pulse({vdd} 0 97.5n 0.2n 0.2n 102.1n 200n)
vck2b ck2b 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 102.1n 200n)
vck1  ck1  0 pulse(0 {vdd} 100n 0.2n 0.2n 97.3n 200n)
vck1b ck1b 0 pulse({vdd} 0 100n 0.2n 0.2n 97.3n 200n)
* holds: open in the transient, closed for the .noise operating point (alter below)
vmode mode 0 0
ehold hold 0 mode 0 {vdd}
.subckt swb a b c
b1 a b i = v(a,b)*(1e-12 + 1e-2*0.5*(1 + tanh((v(c) - {vdd/2})/0.02)))
.ends swb

* ---- sampling networks, both sides: stage 1 (1 pF a side), stage 2 (0.5 pF), stage 3 (0.25 pF);
* the differential capacitor voltage (VCMX's and VCM's noise are common to both sides)
xw1p vcm vdd a1p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs1p a1p t1p 1p
xx1p t1p vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw1n vcm vdd a1n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs1n a1n t1n 1p
xx1n t1n vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ed1 d1 0 vol='v(a1p) - v(t1p) - v(a1n) + v(t1n)'
xw2p vcm vdd a2p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs2p a2p t2p 0.5p
xx2p t2p vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw2n vcm vdd a2n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs2n a2n t2n 0.5p
xx2n t2n vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ed2 d2 0 vol='v(a2p) - v(t2p) - v(a2n) + v(t2n)'
xw3p vcm vdd a3p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs3p a3p t3p 0.25p
xx3p t3p vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw3n vcm vdd a3n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cs3n a3n t3n 0.25p
xx3n t3n vdd vcmx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ed3 d3 0 vol='v(a3p) - v(t3p) - v(a3n) + v(t3n)'

* ---- s1: stage 1 amplify, stage 2 sampling capacitors as load; ota = ota_fc k=4 + ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
xfc_s1 sp_s1 sn_s1 op_s1 on_s1 cmx_s1 vbn vbnc vbp vbpc vdd vdd 0 ota_fc k=4
xcm_s1 op_s1 on_s1 cmx_s1 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
.ic v(sp_s1)=0.2 v(sn_s1)=0.2 v(cmx_s1)={vdd-1.1}
lhp_s1 sp_s1 kp_s1 1G
lhn_s1 sn_s1 kn_s1 1G
lhc_s1 cmx_s1 kc_s1 1G
xkp_s1 kp_s1 hp_s1 hold swb
xkn_s1 kn_s1 hn_s1 hold swb
xkc_s1 kc_s1 hc_s1 hold swb
vhp_s1 hp_s1 0 0.2
vhn_s1 hn_s1 0 0.2
ehc_s1 hc_s1 0 vol='0.5*v(op_s1) + 0.5*v(on_s1) + v(du_s1)'
vdu_s1 du_s1 0 0
cap_s1 sn_s1 ap_s1 0.5p
cbp_s1 sn_s1 bp_s1 0.5p
cpp_s1 sn_s1 0 30f
xs1p_s1 ap_s1 vcm ck1 swb
xs2p_s1 bp_s1 vcm ck1 swb
xs3p_s1 ap_s1 op_s1 ck2 swb
xs4p_s1 bp_s1 vcm ck2 swb
xs5p_s1 sn_s1 vcmx ck1 swb
xs6p_s1 op_s1 vcm ck1 swb
can_s1 sp_s1 an_s1 0.5p
cbn_s1 sp_s1 bn_s1 0.5p
cpn_s1 sp_s1 0 30f
xs1n_s1 an_s1 vcm ck1 swb
xs2n_s1 bn_s1 vcm ck1 swb
xs3n_s1 an_s1 on_s1 ck2 swb
xs4n_s1 bn_s1 vcm ck2 swb
xs5n_s1 sp_s1 vcmx ck1 swb
xs6n_s1 on_s1 vcm ck1 swb
clp_s1 op_s1 0 0.58p
cln_s1 on_s1 0 0.58p

* ---- s2: stage 2 amplify, stage 3 load; ota_s2 = ota_fc k=2 + ota_cmfb cc=2.09 cs=4.85 wv=2 wo=4
xfc_s2 sp_s2 sn_s2 op_s2 on_s2 cmx_s2 vbn vbnc vbp vbpc vdd vdd 0 ota_fc k=2
xcm_s2 op_s2 on_s2 cmx_s2 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=2.09 cs=4.85 wv=2 wo=4
.ic v(sp_s2)=0.2 v(sn_s2)=0.2 v(cmx_s2)={vdd-1.1}
lhp_s2 sp_s2 kp_s2 1G
lhn_s2 sn_s2 kn_s2 1G
lhc_s2 cmx_s2 kc_s2 1G
xkp_s2 kp_s2 hp_s2 hold swb
xkn_s2 kn_s2 hn_s2 hold swb
xkc_s2 kc_s2 hc_s2 hold swb
vhp_s2 hp_s2 0 0.2
vhn_s2 hn_s2 0 0.2
ehc_s2 hc_s2 0 vol='0.5*v(op_s2) + 0.5*v(on_s2) + v(du_s2)'
vdu_s2 du_s2 0 0
cap_s2 sn_s2 ap_s2 0.25p
cbp_s2 sn_s2 bp_s2 0.25p
cpp_s2 sn_s2 0 15f
xs1p_s2 ap_s2 vcm ck1 swb
xs2p_s2 bp_s2 vcm ck1 swb
xs3p_s2 ap_s2 op_s2 ck2 swb
xs4p_s2 bp_s2 vcm ck2 swb
xs5p_s2 sn_s2 vcmx ck1 swb
xs6p_s2 op_s2 vcm ck1 swb
can_s2 sp_s2 an_s2 0.25p
cbn_s2 sp_s2 bn_s2 0.25p
cpn_s2 sp_s2 0 15f
xs1n_s2 an_s2 vcm ck1 swb
xs2n_s2 bn_s2 vcm ck1 swb
xs3n_s2 an_s2 on_s2 ck2 swb
xs4n_s2 bn_s2 vcm ck2 swb
xs5n_s2 sp_s2 vcmx ck1 swb
xs6n_s2 on_s2 vcm ck1 swb
clp_s2 op_s2 0 0.31p
cln_s2 on_s2 0 0.31p

* ---- s3: stage 3 amplify, stage 4 load (stands for stages 3 to 8); ota_lsb = ota_fc k=1 + ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
xfc_s3 sp_s3 sn_s3 op_s3 on_s3 cmx_s3 vbn vbnc vbp vbpc vdd vdd 0 ota_fc k=1
xcm_s3 op_s3 on_s3 cmx_s3 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
.ic v(sp_s3)=0.2 v(sn_s3)=0.2 v(cmx_s3)={vdd-1.1}
lhp_s3 sp_s3 kp_s3 1G
lhn_s3 sn_s3 kn_s3 1G
lhc_s3 cmx_s3 kc_s3 1G
xkp_s3 kp_s3 hp_s3 hold swb
xkn_s3 kn_s3 hn_s3 hold swb
xkc_s3 kc_s3 hc_s3 hold swb
vhp_s3 hp_s3 0 0.2
vhn_s3 hn_s3 0 0.2
ehc_s3 hc_s3 0 vol='0.5*v(op_s3) + 0.5*v(on_s3) + v(du_s3)'
vdu_s3 du_s3 0 0
cap_s3 sn_s3 ap_s3 0.125p
cbp_s3 sn_s3 bp_s3 0.125p
cpp_s3 sn_s3 0 10f
xs1p_s3 ap_s3 vcm ck1 swb
xs2p_s3 bp_s3 vcm ck1 swb
xs3p_s3 ap_s3 op_s3 ck2 swb
xs4p_s3 bp_s3 vcm ck2 swb
xs5p_s3 sn_s3 vcmx ck1 swb
xs6p_s3 op_s3 vcm ck1 swb
can_s3 sp_s3 an_s3 0.125p
cbn_s3 sp_s3 bn_s3 0.125p
cpn_s3 sp_s3 0 10f
xs1n_s3 an_s3 vcm ck1 swb
xs2n_s3 bn_s3 vcm ck1 swb
xs3n_s3 an_s3 on_s3 ck2 swb
xs4n_s3 bn_s3 vcm ck2 swb
xs5n_s3 sp_s3 vcmx ck1 swb
xs6n_s3 on_s3 vcm ck1 swb
clp_s3 op_s3 0 0.31p
cln_s3 on_s3 0 0.31p

.control
tran 0.1n 2897n 0 0.5n
meas tran sp_tr_s1 find v(sp_s1) at=2897n
meas tran sn_tr_s1 find v(sn_s1) at=2897n
meas tran cm_tr_s1 find v(cmx_s1) at=2897n
meas tran oc_tr_s1 find v(op_s1) at=2897n
meas tran on_tr_s1 find v(on_s1) at=2897n
meas tran sp_tr_s2 find v(sp_s2) at=2897n
meas tran sn_tr_s2 find v(sn_s2) at=2897n
meas tran cm_tr_s2 find v(cmx_s2) at=2897n
meas tran oc_tr_s2 find v(op_s2) at=2897n
meas tran on_tr_s2 find v(on_s2) at=2897n
meas tran sp_tr_s3 find v(sp_s3) at=2897n
meas tran sn_tr_s3 find v(sn_s3) at=2897n
meas tran cm_tr_s3 find v(cmx_s3) at=2897n
meas tran oc_tr_s3 find v(op_s3) at=2897n
meas tran on_tr_s3 find v(on_s3) at=2897n
let vsum = (sp_tr_s1 + sn_tr_s1)/2
alter vhp_s1 dc = vsum
alter vhn_s1 dc = vsum
let u = cm_tr_s1 - (oc_tr_s1 + on_tr_s1)/2
alter vdu_s1 dc = u
let vsum = (sp_tr_s2 + sn_tr_s2)/2
alter vhp_s2 dc = vsum
alter vhn_s2 dc = vsum
let u = cm_tr_s2 - (oc_tr_s2 + on_tr_s2)/2
alter vdu_s2 dc = u
let vsum = (sp_tr_s3 + sn_tr_s3)/2
alter vhp_s3 dc = vsum
alter vhn_s3 dc = vsum
let u = cm_tr_s3 - (oc_tr_s3 + on_tr_s3)/2
alter vdu_s3 dc = u
alter vmode dc = 1
op
let vocm_s1 = (v(op_s1) + v(on_s1))/2
echo "vocm_noise_op = $&vocm_s1"
noise v(d1) vcm dec 20 10k 10G
noise v(d2) vcm dec 20 10k 10G
noise v(d3) vcm dec 20 10k 10G
noise v(op_s1,on_s1) vcm dec 20 10k 10G
noise v(op_s2,on_s2) vcm dec 20 10k 10G
noise v(op_s3,on_s3) vcm dec 20 10k 10G
let samp1 = noise2.onoise_total
let samp2 = noise4.onoise_total
let samp3 = noise6.onoise_total
let amp1 = noise8.onoise_total
let amp2 = noise10.onoise_total
let amp3 = noise12.onoise_total
let samp1_uv = 1e6*samp1
let out_amp1_uv = 1e6*amp1
let in_samp1_uv = samp1_uv
let in_amp1_uv = out_amp1_uv/2
let in_stage2_uv = 1e6*sqrt(samp2^2/4 + amp2^2/16)
let in_rest_uv = 1e6*sqrt(samp3^2*0.083313 + amp3^2*0.020828)
let input_uvrms = sqrt(in_samp1_uv^2 + in_amp1_uv^2 + in_stage2_uv^2 + in_rest_uv^2)
echo "samp1_uv = $&samp1_uv"
echo "out_amp1_uv = $&out_amp1_uv"
echo "in_samp1_uv = $&in_samp1_uv"
echo "in_amp1_uv = $&in_amp1_uv"
echo "in_stage2_uv = $&in_stage2_uv"
echo "in_rest_uv = $&in_rest_uv"
echo "input_uvrms = $&input_uvrms"
.endc
.end
