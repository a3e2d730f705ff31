megaron-pipe loops: amplify-loop and CMFB-loop phase margins of every stage type, own loads
* Each OTA of cells/ota.spice is built here from its two halves, ota_fc and ota_cmfb, with the
* same parameters as the subcircuits ota, ota_s2 and ota_lsb, so that the CMFB loop can be cut at
* its control node CMC. Each sits in its stage's amplify network (d = 0 drawn: Ca in feedback,
* Cb to VCM) with its own next-stage load: stage 1, stage 2, stages 3-7 and stage 8 (flash load).
* The next stage's capacitors sit behind its plain sampling TGs and summing switch, as in the
* cells, so the TGs' Ron at VCM is part of the load.
* Operating point (design review DR-7): the circuit first runs as a switched-capacitor stage,
* amplify (CK2) and sampling (CK1) alternating at 5 MHz, zero input, 14.5 cycles (the CMFB
* charge error shrinks about 3x a cycle); the summing nodes and the CMFB capacitors' voltage
* u = V(CMC) - Vocm at the end of the last amplify are then held at DC by 1 GH inductors (open
* above a few Hz) from sources set to those values, and the amplify-phase operating point is
* solved with them; vocm_op_tr_mv is its output CM minus the transient's (they agree). The
* transient starts from .ic values (summing nodes 0.2 V, CMC VDD - 1.1 V, near VBP), holds open.
* Loop gains by Middlebrook's double injection at the cut (voltage, then current):
*   1/(1+T) = 1/(1+Tv) + 1/(1+Ti), Tv = -v(x)/v(y), Ti = i(into x)/i(into y)
* with x the driving side (summing node on the capacitor side; CMFB capacitors) and y the OTA
* gate side; differential injection at both inputs for the amplify loop, one source at CMC for
* the CMFB loop. Bench switches: 100 ohm / 1e12 ohm conductances (the kit's sw element is open
* in .ac). Phase margin = 180 + phase(T) where |T| = 1.
* Figures: pm_amp_<case>_deg, pm_cmfb_<case>_deg, fu_amp_<case> (Hz), pm_amp_deg and pm_cmfb_deg
* (lowest over cases), tau_s1_ns = 1/(2 pi fu_amp_s1), vocm (stage-1 case, V), vocm_err_mv
* (largest |Vocm - VCM| over cases, mV), vocm_op_tr_mv (mV), itail_ua (stage-1 tail current, uA).
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../cells/switches.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
* amplify first (CK2 high at t = 0), so that every operating point is the amplify state
vck2  ck2  0 pulse({vdd} 0 97.5n 0.2n 0.2n 102.1n 200n)
vck2b ck2b 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 102.1n 200n)
vck1  ck1  0 pulse(0 {vdd} 100n 0.2n 0.2n 97.3n 200n)
vck1b ck1b 0 pulse({vdd} 0 100n 0.2n 0.2n 97.3n 200n)
* holds: open in the transient, closed for the .ac operating point (alter below)
vmode mode 0 0
ehold hold 0 mode 0 {vdd}
.subckt swb a b c
b1 a b i = v(a,b)*(1e-12 + 1e-2*0.5*(1 + tanh((v(c) - {vdd/2})/0.02)))
.ends swb

* ---- s1, stage 1: Ca = Cb = 0.5 pF; load stage 2's 2 x 0.25 pF behind its TGs, 2 x 15 fF + 50 fF; summing node 30f
* ota = ota_fc k=4 + ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
xfc_s1 gp_s1 gn_s1 op_s1 on_s1 cmy_s1 vbn vbnc vbp vbpc vt_s1 vdd 0 ota_fc k=4
xcm_s1 op_s1 on_s1 cmx_s1 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
vt_s1 vdd vt_s1 0
vmxp_s1 jp_s1 sp_s1 0
vmxn_s1 jn_s1 sn_s1 0
vvip_s1 gp_s1 jp_s1 dc 0 ac 0
vvin_s1 gn_s1 jn_s1 dc 0 ac 0 180
iiip_s1 0 jp_s1 dc 0 ac 0
iiin_s1 0 jn_s1 dc 0 ac 0 180
vmxc_s1 jc_s1 cmx_s1 0
vvic_s1 cmy_s1 jc_s1 dc 0 ac 0
iiic_s1 0 jc_s1 dc 0 ac 0
lhp_s1 sp_s1 kp_s1 1G
lhn_s1 sn_s1 kn_s1 1G
lhc_s1 cmx_s1 kc_s1 1G
xkp_s1 kp_s1 hp_s1 hold swb
xkn_s1 kn_s1 hn_s1 hold swb
xkc_s1 kc_s1 hc_s1 hold swb
vhp_s1 hp_s1 0 0.2
vhn_s1 hn_s1 0 0.2
ehc_s1 hc_s1 0 vol='0.5*v(op_s1) + 0.5*v(on_s1) + v(du_s1)'
.ic v(sp_s1)=0.2 v(sn_s1)=0.2 v(cmx_s1)={vdd-1.1}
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
* next stage's sampling network behind its plain TGs (stage 2: tg2 17/17 um, 2 x 0.25p per side,
* summing switch 1 um to VCMX), on while this stage amplifies
clp_s1 op_s1 0 80f
cln_s1 on_s1 0 80f
xtp_s1 op_s1 tap_s1 tbp_s1 ck2 ck2b vdd 0 tg2 wn=17 wp=17
xtn_s1 on_s1 tan_s1 tbn_s1 ck2 ck2b vdd 0 tg2 wn=17 wp=17
ctap_s1 tap_s1 txp_s1 0.25p
ctbp_s1 tbp_s1 txp_s1 0.25p
ctan_s1 tan_s1 txn_s1 0.25p
ctbn_s1 tbn_s1 txn_s1 0.25p
xtxp_s1 txp_s1 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxn_s1 txn_s1 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- s2, stage 2: Ca = Cb = 0.25 pF; load 2 x 0.125 pF behind the TGs, 30 fF + 30 fF; summing node 15f
* ota_s2 = ota_fc k=2 + ota_cmfb cc=2.09 cs=4.85 wv=2 wo=4
xfc_s2 gp_s2 gn_s2 op_s2 on_s2 cmy_s2 vbn vbnc vbp vbpc vt_s2 vdd 0 ota_fc k=2
xcm_s2 op_s2 on_s2 cmx_s2 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=2.09 cs=4.85 wv=2 wo=4
vt_s2 vdd vt_s2 0
vmxp_s2 jp_s2 sp_s2 0
vmxn_s2 jn_s2 sn_s2 0
vvip_s2 gp_s2 jp_s2 dc 0 ac 0
vvin_s2 gn_s2 jn_s2 dc 0 ac 0 180
iiip_s2 0 jp_s2 dc 0 ac 0
iiin_s2 0 jn_s2 dc 0 ac 0 180
vmxc_s2 jc_s2 cmx_s2 0
vvic_s2 cmy_s2 jc_s2 dc 0 ac 0
iiic_s2 0 jc_s2 dc 0 ac 0
lhp_s2 sp_s2 kp_s2 1G
lhn_s2 sn_s2 kn_s2 1G
lhc_s2 cmx_s2 kc_s2 1G
xkp_s2 kp_s2 hp_s2 hold swb
xkn_s2 kn_s2 hn_s2 hold swb
xkc_s2 kc_s2 hc_s2 hold swb
vhp_s2 hp_s2 0 0.2
vhn_s2 hn_s2 0 0.2
ehc_s2 hc_s2 0 vol='0.5*v(op_s2) + 0.5*v(on_s2) + v(du_s2)'
.ic v(sp_s2)=0.2 v(sn_s2)=0.2 v(cmx_s2)={vdd-1.1}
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
* next stage's sampling network behind its plain TGs (stage 3: tg2 7.5/7.5 um, 2 x 0.125p per side,
* summing switch 0.5 um to VCMX), on while this stage amplifies
clp_s2 op_s2 0 60f
cln_s2 on_s2 0 60f
xtp_s2 op_s2 tap_s2 tbp_s2 ck2 ck2b vdd 0 tg2 wn=7.5 wp=7.5
xtn_s2 on_s2 tan_s2 tbn_s2 ck2 ck2b vdd 0 tg2 wn=7.5 wp=7.5
ctap_s2 tap_s2 txp_s2 0.125p
ctbp_s2 tbp_s2 txp_s2 0.125p
ctan_s2 tan_s2 txn_s2 0.125p
ctbn_s2 tbn_s2 txn_s2 0.125p
xtxp_s2 txp_s2 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtxn_s2 txn_s2 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- s37, stages 3 to 7: Ca = Cb = 0.125 pF; load 2 x 0.125 pF behind the TGs, 30 fF + 30 fF; summing node 10f
* ota_lsb = ota_fc k=1 + ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
xfc_s37 gp_s37 gn_s37 op_s37 on_s37 cmy_s37 vbn vbnc vbp vbpc vt_s37 vdd 0 ota_fc k=1
xcm_s37 op_s37 on_s37 cmx_s37 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
vt_s37 vdd vt_s37 0
vmxp_s37 jp_s37 sp_s37 0
vmxn_s37 jn_s37 sn_s37 0
vvip_s37 gp_s37 jp_s37 dc 0 ac 0
vvin_s37 gn_s37 jn_s37 dc 0 ac 0 180
iiip_s37 0 jp_s37 dc 0 ac 0
iiin_s37 0 jn_s37 dc 0 ac 0 180
vmxc_s37 jc_s37 cmx_s37 0
vvic_s37 cmy_s37 jc_s37 dc 0 ac 0
iiic_s37 0 jc_s37 dc 0 ac 0
lhp_s37 sp_s37 kp_s37 1G
lhn_s37 sn_s37 kn_s37 1G
lhc_s37 cmx_s37 kc_s37 1G
xkp_s37 kp_s37 hp_s37 hold swb
xkn_s37 kn_s37 hn_s37 hold swb
xkc_s37 kc_s37 hc_s37 hold swb
vhp_s37 hp_s37 0 0.2
vhn_s37 hn_s37 0 0.2
ehc_s37 hc_s37 0 vol='0.5*v(op_s37) + 0.5*v(on_s37) + v(du_s37)'
.ic v(sp_s37)=0.2 v(sn_s37)=0.2 v(cmx_s37)={vdd-1.1}
vdu_s37 du_s37 0 0
cap_s37 sn_s37 ap_s37 0.125p
cbp_s37 sn_s37 bp_s37 0.125p
cpp_s37 sn_s37 0 10f
xs1p_s37 ap_s37 vcm ck1 swb
xs2p_s37 bp_s37 vcm ck1 swb
xs3p_s37 ap_s37 op_s37 ck2 swb
xs4p_s37 bp_s37 vcm ck2 swb
xs5p_s37 sn_s37 vcmx ck1 swb
xs6p_s37 op_s37 vcm ck1 swb
can_s37 sp_s37 an_s37 0.125p
cbn_s37 sp_s37 bn_s37 0.125p
cpn_s37 sp_s37 0 10f
xs1n_s37 an_s37 vcm ck1 swb
xs2n_s37 bn_s37 vcm ck1 swb
xs3n_s37 an_s37 on_s37 ck2 swb
xs4n_s37 bn_s37 vcm ck2 swb
xs5n_s37 sp_s37 vcmx ck1 swb
xs6n_s37 on_s37 vcm ck1 swb
* next stage's sampling network behind its plain TGs (the next stage_lsb: tg2 7.5/7.5 um, 2 x 0.125p per side,
* summing switch 0.5 um to VCMX), on while this stage amplifies
clp_s37 op_s37 0 60f
cln_s37 on_s37 0 60f
xtp_s37 op_s37 tap_s37 tbp_s37 ck2 ck2b vdd 0 tg2 wn=7.5 wp=7.5
xtn_s37 on_s37 tan_s37 tbn_s37 ck2 ck2b vdd 0 tg2 wn=7.5 wp=7.5
ctap_s37 tap_s37 txp_s37 0.125p
ctbp_s37 tbp_s37 txp_s37 0.125p
ctan_s37 tan_s37 txn_s37 0.125p
ctbn_s37 tbn_s37 txn_s37 0.125p
xtxp_s37 txp_s37 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtxn_s37 txn_s37 ck2 vcmx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- s8, stage 8: Ca = Cb = 0.125 pF; load the flash only, 3 x 15 fF + 20 fF; summing node 10f
* ota_lsb = ota_fc k=1 + ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
xfc_s8 gp_s8 gn_s8 op_s8 on_s8 cmy_s8 vbn vbnc vbp vbpc vt_s8 vdd 0 ota_fc k=1
xcm_s8 op_s8 on_s8 cmx_s8 vcm vbp ck1 ck1b ck2 ck2b vdd 0 ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
vt_s8 vdd vt_s8 0
vmxp_s8 jp_s8 sp_s8 0
vmxn_s8 jn_s8 sn_s8 0
vvip_s8 gp_s8 jp_s8 dc 0 ac 0
vvin_s8 gn_s8 jn_s8 dc 0 ac 0 180
iiip_s8 0 jp_s8 dc 0 ac 0
iiin_s8 0 jn_s8 dc 0 ac 0 180
vmxc_s8 jc_s8 cmx_s8 0
vvic_s8 cmy_s8 jc_s8 dc 0 ac 0
iiic_s8 0 jc_s8 dc 0 ac 0
lhp_s8 sp_s8 kp_s8 1G
lhn_s8 sn_s8 kn_s8 1G
lhc_s8 cmx_s8 kc_s8 1G
xkp_s8 kp_s8 hp_s8 hold swb
xkn_s8 kn_s8 hn_s8 hold swb
xkc_s8 kc_s8 hc_s8 hold swb
vhp_s8 hp_s8 0 0.2
vhn_s8 hn_s8 0 0.2
ehc_s8 hc_s8 0 vol='0.5*v(op_s8) + 0.5*v(on_s8) + v(du_s8)'
.ic v(sp_s8)=0.2 v(sn_s8)=0.2 v(cmx_s8)={vdd-1.1}
vdu_s8 du_s8 0 0
cap_s8 sn_s8 ap_s8 0.125p
cbp_s8 sn_s8 bp_s8 0.125p
cpp_s8 sn_s8 0 10f
xs1p_s8 ap_s8 vcm ck1 swb
xs2p_s8 bp_s8 vcm ck1 swb
xs3p_s8 ap_s8 op_s8 ck2 swb
xs4p_s8 bp_s8 vcm ck2 swb
xs5p_s8 sn_s8 vcmx ck1 swb
xs6p_s8 op_s8 vcm ck1 swb
can_s8 sp_s8 an_s8 0.125p
cbn_s8 sp_s8 bn_s8 0.125p
cpn_s8 sp_s8 0 10f
xs1n_s8 an_s8 vcm ck1 swb
xs2n_s8 bn_s8 vcm ck1 swb
xs3n_s8 an_s8 on_s8 ck2 swb
xs4n_s8 bn_s8 vcm ck2 swb
xs5n_s8 sp_s8 vcmx ck1 swb
xs6n_s8 on_s8 vcm ck1 swb
clp_s8 op_s8 0 65f
cln_s8 on_s8 0 65f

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
meas tran sp_tr_s37 find v(sp_s37) at=2897n
meas tran sn_tr_s37 find v(sn_s37) at=2897n
meas tran cm_tr_s37 find v(cmx_s37) at=2897n
meas tran oc_tr_s37 find v(op_s37) at=2897n
meas tran on_tr_s37 find v(on_s37) at=2897n
meas tran sp_tr_s8 find v(sp_s8) at=2897n
meas tran sn_tr_s8 find v(sn_s8) at=2897n
meas tran cm_tr_s8 find v(cmx_s8) at=2897n
meas tran oc_tr_s8 find v(op_s8) at=2897n
meas tran on_tr_s8 find v(on_s8) at=2897n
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
let vsum = (sp_tr_s37 + sn_tr_s37)/2
alter vhp_s37 dc = vsum
alter vhn_s37 dc = vsum
let u = cm_tr_s37 - (oc_tr_s37 + on_tr_s37)/2
alter vdu_s37 dc = u
let vsum = (sp_tr_s8 + sn_tr_s8)/2
alter vhp_s8 dc = vsum
alter vhn_s8 dc = vsum
let u = cm_tr_s8 - (oc_tr_s8 + on_tr_s8)/2
alter vdu_s8 dc = u
alter vmode dc = 1
op
let vcmv = v(vcm)
let vocm_s1 = (v(op_s1) + v(on_s1))/2
let vocm_op_tr_s1 = (vocm_s1 - (tran1.oc_tr_s1 + tran1.on_tr_s1)/2)*1000
let vocm_s2 = (v(op_s2) + v(on_s2))/2
let vocm_op_tr_s2 = (vocm_s2 - (tran1.oc_tr_s2 + tran1.on_tr_s2)/2)*1000
let vocm_s37 = (v(op_s37) + v(on_s37))/2
let vocm_op_tr_s37 = (vocm_s37 - (tran1.oc_tr_s37 + tran1.on_tr_s37)/2)*1000
let vocm_s8 = (v(op_s8) + v(on_s8))/2
let vocm_op_tr_s8 = (vocm_s8 - (tran1.oc_tr_s8 + tran1.on_tr_s8)/2)*1000
let vocm = vocm_s1
let itail_ua = i(vt_s1)*1e6
compose vocms values vocm_s1 vocm_s2 vocm_s37 vocm_s8
compose vocmd values vocm_op_tr_s1 vocm_op_tr_s2 vocm_op_tr_s37 vocm_op_tr_s8
let vocm_err_mv = 1000*vecmax(abs(vocms - vcmv))
let vocm_op_tr_mv = vecmax(abs(vocmd))
echo "vocm = $&vocm"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vocm_op_tr_mv = $&vocm_op_tr_mv"
echo "itail_ua = $&itail_ua"
* run 1: differential voltage injection
foreach c s1 s2 s37 s8
  alter vvip_$c acmag = 1
  alter vvin_$c acmag = 1
end
ac dec 20 1k 10G
* run 2: differential current injection
foreach c s1 s2 s37 s8
  alter vvip_$c acmag = 0
  alter vvin_$c acmag = 0
  alter iiip_$c acmag = 1
  alter iiin_$c acmag = 1
end
ac dec 20 1k 10G
* run 3: voltage injection at CMC
foreach c s1 s2 s37 s8
  alter iiip_$c acmag = 0
  alter iiin_$c acmag = 0
  alter vvic_$c acmag = 1
end
ac dec 20 1k 10G
* run 4: current injection at CMC
foreach c s1 s2 s37 s8
  alter vvic_$c acmag = 0
  alter iiic_$c acmag = 1
end
ac dec 20 1k 10G
let tv = -(ac1.v(jp_s1) - ac1.v(jn_s1))/(ac1.v(gp_s1) - ac1.v(gn_s1))
let ti = (ac2.i(vmxp_s1) - ac2.i(vmxn_s1))/(-(ac2.i(vvip_s1) - ac2.i(vvin_s1)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -ac3.v(jc_s1)/ac3.v(cmy_s1)
let ti = ac4.i(vmxc_s1)/(-ac4.i(vvic_s1))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s1 = db(tamp)
let pamp_s1 = 180 + 180/pi*cph(tamp)
let mcm_s1 = db(tcm)
let pcm_s1 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s1 when mamp_s1 = 0 fall = 1
meas ac pm_amp_s1_deg find pamp_s1 when mamp_s1 = 0 fall = 1
meas ac fu_cmfb_s1 when mcm_s1 = 0 fall = 1
meas ac pm_cmfb_s1_deg find pcm_s1 when mcm_s1 = 0 fall = 1
let tv = -(ac1.v(jp_s2) - ac1.v(jn_s2))/(ac1.v(gp_s2) - ac1.v(gn_s2))
let ti = (ac2.i(vmxp_s2) - ac2.i(vmxn_s2))/(-(ac2.i(vvip_s2) - ac2.i(vvin_s2)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -ac3.v(jc_s2)/ac3.v(cmy_s2)
let ti = ac4.i(vmxc_s2)/(-ac4.i(vvic_s2))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s2 = db(tamp)
let pamp_s2 = 180 + 180/pi*cph(tamp)
let mcm_s2 = db(tcm)
let pcm_s2 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s2 when mamp_s2 = 0 fall = 1
meas ac pm_amp_s2_deg find pamp_s2 when mamp_s2 = 0 fall = 1
meas ac fu_cmfb_s2 when mcm_s2 = 0 fall = 1
meas ac pm_cmfb_s2_deg find pcm_s2 when mcm_s2 = 0 fall = 1
let tv = -(ac1.v(jp_s37) - ac1.v(jn_s37))/(ac1.v(gp_s37) - ac1.v(gn_s37))
let ti = (ac2.i(vmxp_s37) - ac2.i(vmxn_s37))/(-(ac2.i(vvip_s37) - ac2.i(vvin_s37)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -ac3.v(jc_s37)/ac3.v(cmy_s37)
let ti = ac4.i(vmxc_s37)/(-ac4.i(vvic_s37))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s37 = db(tamp)
let pamp_s37 = 180 + 180/pi*cph(tamp)
let mcm_s37 = db(tcm)
let pcm_s37 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s37 when mamp_s37 = 0 fall = 1
meas ac pm_amp_s37_deg find pamp_s37 when mamp_s37 = 0 fall = 1
meas ac fu_cmfb_s37 when mcm_s37 = 0 fall = 1
meas ac pm_cmfb_s37_deg find pcm_s37 when mcm_s37 = 0 fall = 1
let tv = -(ac1.v(jp_s8) - ac1.v(jn_s8))/(ac1.v(gp_s8) - ac1.v(gn_s8))
let ti = (ac2.i(vmxp_s8) - ac2.i(vmxn_s8))/(-(ac2.i(vvip_s8) - ac2.i(vvin_s8)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -ac3.v(jc_s8)/ac3.v(cmy_s8)
let ti = ac4.i(vmxc_s8)/(-ac4.i(vvic_s8))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s8 = db(tamp)
let pamp_s8 = 180 + 180/pi*cph(tamp)
let mcm_s8 = db(tcm)
let pcm_s8 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s8 when mamp_s8 = 0 fall = 1
meas ac pm_amp_s8_deg find pamp_s8 when mamp_s8 = 0 fall = 1
meas ac fu_cmfb_s8 when mcm_s8 = 0 fall = 1
meas ac pm_cmfb_s8_deg find pcm_s8 when mcm_s8 = 0 fall = 1
compose pma values pm_amp_s1_deg pm_amp_s2_deg pm_amp_s37_deg pm_amp_s8_deg
compose pmc values pm_cmfb_s1_deg pm_cmfb_s2_deg pm_cmfb_s37_deg pm_cmfb_s8_deg
let pm_amp_deg = vecmin(pma)
let pm_cmfb_deg = vecmin(pmc)
let tau_s1_ns = 1e9/(2*pi*fu_amp_s1)
echo "pm_amp_deg = $&pm_amp_deg"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "tau_s1_ns = $&tau_s1_ns"
.endc
.end
