megaron-pipe loops: amplify and CMFB loops of the stage cells
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/flash2.spice
.include ../cells/bias.spice
.options method=gear

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias

* phases: the stages under test amplify in P2, high at t = 0, so the operating point is amplify;
* their loads sample in P2
vp1   p1   0 pulse(0 {vdd} 99.8n 0.2n 0.2n 97.3n 200n)
vp1b  p1b  0 pulse({vdd} 0 99.8n 0.2n 0.2n 97.3n 200n)
vp1e  p1e  0 pulse(0 {vdd} 99.8n 0.2n 0.2n 96.3n 200n)
vp1eb p1eb 0 pulse({vdd} 0 99.8n 0.2n 0.2n 96.3n 200n)
vs1   s1   0 pulse({vdd} 0 96.3n 0.2n 0.2n 100.3n 200n)
vp2   p2   0 pulse({vdd} 0 97.3n 0.2n 0.2n 102.3n 200n)
vp2b  p2b  0 pulse(0 {vdd} 97.3n 0.2n 0.2n 102.3n 200n)
vp2e  p2e  0 pulse({vdd} 0 96.3n 0.2n 0.2n 103.3n 200n)
vp2eb p2eb 0 pulse(0 {vdd} 96.3n 0.2n 0.2n 103.3n 200n)
vs2   s2   0 pulse(0 {vdd} 96.8n 0.2n 0.2n 99.3n 200n)

* DC holds: 1 GH from a source through a bench switch, open in the transient and closed for the
* loop runs' operating point (alter below), so they set DC levels and nothing above a few Hz
vmode mode 0 0
ehold hold 0 mode 0 {vdd}
.subckt hold n h c
l1 n k 1G
b1 k h i = v(k,h)*(1e-12 + 1e-2*0.5*(1 + tanh((v(c) - {vdd/2})/0.02)))
.ends hold

* ---- s1: stage1 loaded by stage2 ----
x_s1 vcm vcm op_s1 on_s1 fp_s1 fn_s1 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ 0 0 0 dh_s1 dl_s1 vdd 0 stage1
* stage-1 tail current: a copy of the tail device at the tail's own gate and drain voltages, on a
* supply of its own, because the extraction renumbers devices and a device probe fails there.
* Its size is ota_fc's xmt at k = 4 (cells/ota.spice) and must follow it.
vtail_supply tail_supply 0 {vdd}
btail_gate tail_gate 0 v = v(vbp)
btail_drain tail_copy 0 v = v(x_s1.xota.xfc.tail)
vtail_sense tail_copy tail_drain 0
xtail tail_drain tail_gate tail_supply tail_supply sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=640.58 ps=640.58
* cut at VOP/FBP and VON/FBN: differential and common-mode voltage in series, current into
* the junction; ammeters on the OTA side
vmxp_s1 jp_s1 op_s1 0
vvdp_s1 fp_s1 mp_s1 dc 0 ac 0 0
vvcp_s1 mp_s1 jp_s1 dc 0 ac 0
iidp_s1 0 jp_s1 dc 0 ac 0 0
iicp_s1 0 jp_s1 dc 0 ac 0
vmxn_s1 jn_s1 on_s1 0
vvdn_s1 fn_s1 mn_s1 dc 0 ac 0 180
vvcn_s1 mn_s1 jn_s1 dc 0 ac 0
iidn_s1 0 jn_s1 dc 0 ac 0 180
iicn_s1 0 jn_s1 dc 0 ac 0
xl_s1 op_s1 on_s1 lp_s1 ln_s1 lp_s1 ln_s1 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc
+ p2 p2b p2e p2eb s2 p1 p1b ldh_s1 ldl_s1 vdd 0 stage2
* holds: summing nodes, boosted gates of the feedback switches, latched digits
xhsp_s1 x_s1.xp hsp_s1 hold hold
vhsp_s1 hsp_s1 0 0
xhsn_s1 x_s1.xn hsn_s1 hold hold
vhsn_s1 hsn_s1 0 0
xhgfap_s1 x_s1.xfap.g hgfap_s1 hold hold
vhgfap_s1 hgfap_s1 0 0
xhgfan_s1 x_s1.xfan.g hgfan_s1 hold hold
vhgfan_s1 hgfan_s1 0 0
xhgfbp_s1 x_s1.xfbp.g hgfbp_s1 hold hold
vhgfbp_s1 hgfbp_s1 0 0
xhgfbn_s1 x_s1.xfbn.g hgfbn_s1 hold hold
vhgfbn_s1 hgfbn_s1 0 0
xhgva_s1 x_s1.xva.g hgva_s1 hold hold
vhgva_s1 hgva_s1 0 0
xhchp_s1 x_s1.chp hchp_s1 hold hold
vhchp_s1 hchp_s1 0 0
xhchn_s1 x_s1.chn hchn_s1 hold hold
vhchn_s1 hchn_s1 0 0
xhclp_s1 x_s1.clp hclp_s1 hold hold
vhclp_s1 hclp_s1 0 0
xhcln_s1 x_s1.cln hcln_s1 hold hold
vhcln_s1 hcln_s1 0 0
xhfq_s1 x_s1.fq hfq_s1 hold hold
vhfq_s1 hfq_s1 0 0
xhfqb_s1 x_s1.fqb hfqb_s1 hold hold
vhfqb_s1 hfqb_s1 0 0
xhldh_s1 ldh_s1 hldh_s1 hold hold
vhldh_s1 hldh_s1 0 0
xhldl_s1 ldl_s1 hldl_s1 hold hold
vhldl_s1 hldl_s1 0 0
* CMFB capacitors: CMC held at the sensed CM plus the transient's offset u
xhc_s1 x_s1.xota.cmc hc_s1 hold hold
ehc_s1 hc_s1 0 vol='0.5*v(fp_s1) + 0.5*v(fn_s1) + v(du_s1)'
vdu_s1 du_s1 0 0
xhl_s1 xl_s1.xota.cmc hl_s1 hold hold
ehl_s1 hl_s1 0 vol='0.5*v(lp_s1) + 0.5*v(ln_s1) + v(lu_s1)'
vlu_s1 lu_s1 0 0
.ic v(x_s1.xp)=0.2 v(x_s1.xn)=0.2 v(x_s1.xota.cmc)={vdd-1.1} v(xl_s1.xota.cmc)={vdd-1.1}

* ---- s2: stage2 loaded by stage_lsb ----
x_s2 vcm vcm op_s2 on_s2 fp_s2 fn_s2 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ dh_s2 dl_s2 vdd 0 stage2
* cut at VOP/FBP and VON/FBN: differential and common-mode voltage in series, current into
* the junction; ammeters on the OTA side
vmxp_s2 jp_s2 op_s2 0
vvdp_s2 fp_s2 mp_s2 dc 0 ac 0 0
vvcp_s2 mp_s2 jp_s2 dc 0 ac 0
iidp_s2 0 jp_s2 dc 0 ac 0 0
iicp_s2 0 jp_s2 dc 0 ac 0
vmxn_s2 jn_s2 on_s2 0
vvdn_s2 fn_s2 mn_s2 dc 0 ac 0 180
vvcn_s2 mn_s2 jn_s2 dc 0 ac 0
iidn_s2 0 jn_s2 dc 0 ac 0 180
iicn_s2 0 jn_s2 dc 0 ac 0
xl_s2 op_s2 on_s2 lp_s2 ln_s2 lp_s2 ln_s2 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc
+ p2 p2b p2e p2eb s2 p1 p1b ldh_s2 ldl_s2 vdd 0 stage_lsb
* holds: summing nodes, boosted gates of the feedback switches, latched digits
xhsp_s2 x_s2.xp hsp_s2 hold hold
vhsp_s2 hsp_s2 0 0
xhsn_s2 x_s2.xn hsn_s2 hold hold
vhsn_s2 hsn_s2 0 0
xhgfap_s2 x_s2.xfap.g hgfap_s2 hold hold
vhgfap_s2 hgfap_s2 0 0
xhgfan_s2 x_s2.xfan.g hgfan_s2 hold hold
vhgfan_s2 hgfan_s2 0 0
xhgfbp_s2 x_s2.xfbp.g hgfbp_s2 hold hold
vhgfbp_s2 hgfbp_s2 0 0
xhgfbn_s2 x_s2.xfbn.g hgfbn_s2 hold hold
vhgfbn_s2 hgfbn_s2 0 0
xhgva_s2 x_s2.xva.g hgva_s2 hold hold
vhgva_s2 hgva_s2 0 0
xhdh_s2 dh_s2 hdh_s2 hold hold
vhdh_s2 hdh_s2 0 0
xhdl_s2 dl_s2 hdl_s2 hold hold
vhdl_s2 hdl_s2 0 0
xhdhn_s2 x_s2.dhn hdhn_s2 hold hold
vhdhn_s2 hdhn_s2 0 0
xhdln_s2 x_s2.dln hdln_s2 hold hold
vhdln_s2 hdln_s2 0 0
xhldh_s2 ldh_s2 hldh_s2 hold hold
vhldh_s2 hldh_s2 0 0
xhldl_s2 ldl_s2 hldl_s2 hold hold
vhldl_s2 hldl_s2 0 0
* CMFB capacitors: CMC held at the sensed CM plus the transient's offset u
xhc_s2 x_s2.xota.cmc hc_s2 hold hold
ehc_s2 hc_s2 0 vol='0.5*v(fp_s2) + 0.5*v(fn_s2) + v(du_s2)'
vdu_s2 du_s2 0 0
xhl_s2 xl_s2.xota.cmc hl_s2 hold hold
ehl_s2 hl_s2 0 vol='0.5*v(lp_s2) + 0.5*v(ln_s2) + v(lu_s2)'
vlu_s2 lu_s2 0 0
.ic v(x_s2.xp)=0.2 v(x_s2.xn)=0.2 v(x_s2.xota.cmc)={vdd-1.1} v(xl_s2.xota.cmc)={vdd-1.1}

* ---- s37: stage_lsb loaded by stage_lsb ----
x_s37 vcm vcm op_s37 on_s37 fp_s37 fn_s37 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ dh_s37 dl_s37 vdd 0 stage_lsb
* cut at VOP/FBP and VON/FBN: differential and common-mode voltage in series, current into
* the junction; ammeters on the OTA side
vmxp_s37 jp_s37 op_s37 0
vvdp_s37 fp_s37 mp_s37 dc 0 ac 0 0
vvcp_s37 mp_s37 jp_s37 dc 0 ac 0
iidp_s37 0 jp_s37 dc 0 ac 0 0
iicp_s37 0 jp_s37 dc 0 ac 0
vmxn_s37 jn_s37 on_s37 0
vvdn_s37 fn_s37 mn_s37 dc 0 ac 0 180
vvcn_s37 mn_s37 jn_s37 dc 0 ac 0
iidn_s37 0 jn_s37 dc 0 ac 0 180
iicn_s37 0 jn_s37 dc 0 ac 0
xl_s37 op_s37 on_s37 lp_s37 ln_s37 lp_s37 ln_s37 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc
+ p2 p2b p2e p2eb s2 p1 p1b ldh_s37 ldl_s37 vdd 0 stage_lsb
* holds: summing nodes, boosted gates of the feedback switches, latched digits
xhsp_s37 x_s37.xp hsp_s37 hold hold
vhsp_s37 hsp_s37 0 0
xhsn_s37 x_s37.xn hsn_s37 hold hold
vhsn_s37 hsn_s37 0 0
xhgfap_s37 x_s37.xfap.g hgfap_s37 hold hold
vhgfap_s37 hgfap_s37 0 0
xhgfan_s37 x_s37.xfan.g hgfan_s37 hold hold
vhgfan_s37 hgfan_s37 0 0
xhgfbp_s37 x_s37.xfbp.g hgfbp_s37 hold hold
vhgfbp_s37 hgfbp_s37 0 0
xhgfbn_s37 x_s37.xfbn.g hgfbn_s37 hold hold
vhgfbn_s37 hgfbn_s37 0 0
xhgva_s37 x_s37.xva.g hgva_s37 hold hold
vhgva_s37 hgva_s37 0 0
xhdh_s37 dh_s37 hdh_s37 hold hold
vhdh_s37 hdh_s37 0 0
xhdl_s37 dl_s37 hdl_s37 hold hold
vhdl_s37 hdl_s37 0 0
xhdhn_s37 x_s37.dhn hdhn_s37 hold hold
vhdhn_s37 hdhn_s37 0 0
xhdln_s37 x_s37.dln hdln_s37 hold hold
vhdln_s37 hdln_s37 0 0
xhldh_s37 ldh_s37 hldh_s37 hold hold
vhldh_s37 hldh_s37 0 0
xhldl_s37 ldl_s37 hldl_s37 hold hold
vhldl_s37 hldl_s37 0 0
* CMFB capacitors: CMC held at the sensed CM plus the transient's offset u
xhc_s37 x_s37.xota.cmc hc_s37 hold hold
ehc_s37 hc_s37 0 vol='0.5*v(fp_s37) + 0.5*v(fn_s37) + v(du_s37)'
vdu_s37 du_s37 0 0
xhl_s37 xl_s37.xota.cmc hl_s37 hold hold
ehl_s37 hl_s37 0 vol='0.5*v(lp_s37) + 0.5*v(ln_s37) + v(lu_s37)'
vlu_s37 lu_s37 0 0
.ic v(x_s37.xp)=0.2 v(x_s37.xn)=0.2 v(x_s37.xota.cmc)={vdd-1.1} v(xl_s37.xota.cmc)={vdd-1.1}

* ---- s8: stage_lsb loaded by the flash ----
x_s8 vcm vcm op_s8 on_s8 fp_s8 fn_s8 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ dh_s8 dl_s8 vdd 0 stage_lsb
* cut at VOP/FBP and VON/FBN: differential and common-mode voltage in series, current into
* the junction; ammeters on the OTA side
vmxp_s8 jp_s8 op_s8 0
vvdp_s8 fp_s8 mp_s8 dc 0 ac 0 0
vvcp_s8 mp_s8 jp_s8 dc 0 ac 0
iidp_s8 0 jp_s8 dc 0 ac 0 0
iicp_s8 0 jp_s8 dc 0 ac 0
vmxn_s8 jn_s8 on_s8 0
vvdn_s8 fn_s8 mn_s8 dc 0 ac 0 180
vvcn_s8 mn_s8 jn_s8 dc 0 ac 0
iidn_s8 0 jn_s8 dc 0 ac 0 180
iicn_s8 0 jn_s8 dc 0 ac 0
xf_s8 op_s8 on_s8 vrefp vrefn vcm s2 ft0_s8 ft1_s8 ft2_s8 vdd 0 flash2
* holds: summing nodes, boosted gates of the feedback switches, latched digits
xhsp_s8 x_s8.xp hsp_s8 hold hold
vhsp_s8 hsp_s8 0 0
xhsn_s8 x_s8.xn hsn_s8 hold hold
vhsn_s8 hsn_s8 0 0
xhgfap_s8 x_s8.xfap.g hgfap_s8 hold hold
vhgfap_s8 hgfap_s8 0 0
xhgfan_s8 x_s8.xfan.g hgfan_s8 hold hold
vhgfan_s8 hgfan_s8 0 0
xhgfbp_s8 x_s8.xfbp.g hgfbp_s8 hold hold
vhgfbp_s8 hgfbp_s8 0 0
xhgfbn_s8 x_s8.xfbn.g hgfbn_s8 hold hold
vhgfbn_s8 hgfbn_s8 0 0
xhgva_s8 x_s8.xva.g hgva_s8 hold hold
vhgva_s8 hgva_s8 0 0
xhdh_s8 dh_s8 hdh_s8 hold hold
vhdh_s8 hdh_s8 0 0
xhdl_s8 dl_s8 hdl_s8 hold hold
vhdl_s8 hdl_s8 0 0
xhdhn_s8 x_s8.dhn hdhn_s8 hold hold
vhdhn_s8 hdhn_s8 0 0
xhdln_s8 x_s8.dln hdln_s8 hold hold
vhdln_s8 hdln_s8 0 0
xhft0_s8 ft0_s8 hft0_s8 hold hold
vhft0_s8 hft0_s8 0 0
xhft1_s8 ft1_s8 hft1_s8 hold hold
vhft1_s8 hft1_s8 0 0
xhft2_s8 ft2_s8 hft2_s8 hold hold
vhft2_s8 hft2_s8 0 0
* CMFB capacitors: CMC held at the sensed CM plus the transient's offset u
xhc_s8 x_s8.xota.cmc hc_s8 hold hold
ehc_s8 hc_s8 0 vol='0.5*v(fp_s8) + 0.5*v(fn_s8) + v(du_s8)'
vdu_s8 du_s8 0 0
.ic v(x_s8.xp)=0.2 v(x_s8.xn)=0.2 v(x_s8.xota.cmc)={vdd-1.1}

.control
* start the gate and digit holds at the operating point's own levels, so they carry no current
* into the transient (a hold that does upsets its first step)
op
let a = v(x_s1.xfap.g)
alter vhgfap_s1 dc = a
let a = v(x_s1.xfan.g)
alter vhgfan_s1 dc = a
let a = v(x_s1.xfbp.g)
alter vhgfbp_s1 dc = a
let a = v(x_s1.xfbn.g)
alter vhgfbn_s1 dc = a
let a = v(x_s1.xva.g)
alter vhgva_s1 dc = a
let a = v(x_s1.chp)
alter vhchp_s1 dc = a
let a = v(x_s1.chn)
alter vhchn_s1 dc = a
let a = v(x_s1.clp)
alter vhclp_s1 dc = a
let a = v(x_s1.cln)
alter vhcln_s1 dc = a
let a = v(x_s1.fq)
alter vhfq_s1 dc = a
let a = v(x_s1.fqb)
alter vhfqb_s1 dc = a
let a = v(ldh_s1)
alter vhldh_s1 dc = a
let a = v(ldl_s1)
alter vhldl_s1 dc = a
let a = v(x_s2.xfap.g)
alter vhgfap_s2 dc = a
let a = v(x_s2.xfan.g)
alter vhgfan_s2 dc = a
let a = v(x_s2.xfbp.g)
alter vhgfbp_s2 dc = a
let a = v(x_s2.xfbn.g)
alter vhgfbn_s2 dc = a
let a = v(x_s2.xva.g)
alter vhgva_s2 dc = a
let a = v(dh_s2)
alter vhdh_s2 dc = a
let a = v(dl_s2)
alter vhdl_s2 dc = a
let a = v(x_s2.dhn)
alter vhdhn_s2 dc = a
let a = v(x_s2.dln)
alter vhdln_s2 dc = a
let a = v(ldh_s2)
alter vhldh_s2 dc = a
let a = v(ldl_s2)
alter vhldl_s2 dc = a
let a = v(x_s37.xfap.g)
alter vhgfap_s37 dc = a
let a = v(x_s37.xfan.g)
alter vhgfan_s37 dc = a
let a = v(x_s37.xfbp.g)
alter vhgfbp_s37 dc = a
let a = v(x_s37.xfbn.g)
alter vhgfbn_s37 dc = a
let a = v(x_s37.xva.g)
alter vhgva_s37 dc = a
let a = v(dh_s37)
alter vhdh_s37 dc = a
let a = v(dl_s37)
alter vhdl_s37 dc = a
let a = v(x_s37.dhn)
alter vhdhn_s37 dc = a
let a = v(x_s37.dln)
alter vhdln_s37 dc = a
let a = v(ldh_s37)
alter vhldh_s37 dc = a
let a = v(ldl_s37)
alter vhldl_s37 dc = a
let a = v(x_s8.xfap.g)
alter vhgfap_s8 dc = a
let a = v(x_s8.xfan.g)
alter vhgfan_s8 dc = a
let a = v(x_s8.xfbp.g)
alter vhgfbp_s8 dc = a
let a = v(x_s8.xfbn.g)
alter vhgfbn_s8 dc = a
let a = v(x_s8.xva.g)
alter vhgva_s8 dc = a
let a = v(dh_s8)
alter vhdh_s8 dc = a
let a = v(dl_s8)
alter vhdl_s8 dc = a
let a = v(x_s8.dhn)
alter vhdhn_s8 dc = a
let a = v(x_s8.dln)
alter vhdln_s8 dc = a
let a = v(ft0_s8)
alter vhft0_s8 dc = a
let a = v(ft1_s8)
alter vhft1_s8 dc = a
let a = v(ft2_s8)
alter vhft2_s8 dc = a
destroy all

* settle as a switched-capacitor stage, zero input, 8 cycles; end in amplify
tran 0.1n 1696n 0 0.5n
let last = length(time) - 1

* hold values from the last point
let vx = v(vdd)
let vhalf = vx[last]/2
let vx = v(x_s1.xp)
let vy = v(x_s1.xn)
let a = (vx[last] + vy[last])/2
alter vhsp_s1 dc = a
alter vhsn_s1 dc = a
let vx = v(x_s1.xfap.g)
let a = vx[last]
alter vhgfap_s1 dc = a
let vx = v(x_s1.xfan.g)
let a = vx[last]
alter vhgfan_s1 dc = a
let vx = v(x_s1.xfbp.g)
let a = vx[last]
alter vhgfbp_s1 dc = a
let vx = v(x_s1.xfbn.g)
let a = vx[last]
alter vhgfbn_s1 dc = a
let vx = v(x_s1.xva.g)
let a = vx[last]
alter vhgva_s1 dc = a
let vx = v(x_s1.chp)
let a = vx[last]
alter vhchp_s1 dc = a
let vx = v(x_s1.chn)
let a = vx[last]
alter vhchn_s1 dc = a
let vx = v(x_s1.clp)
let a = vx[last]
alter vhclp_s1 dc = a
let vx = v(x_s1.cln)
let a = vx[last]
alter vhcln_s1 dc = a
let vx = v(x_s1.fq)
let a = vx[last]
alter vhfq_s1 dc = a
let vx = v(x_s1.fqb)
let a = vx[last]
alter vhfqb_s1 dc = a
let vx = v(ldh_s1)
let a = vx[last]
alter vhldh_s1 dc = a
let vx = v(ldl_s1)
let a = vx[last]
alter vhldl_s1 dc = a
let vx = v(x_s1.xota.cmc) - (v(fp_s1) + v(fn_s1))/2
let a = vx[last]
alter vdu_s1 dc = a
echo "u_s1 = $&a"
let vx = v(xl_s1.xota.cmc) - (v(lp_s1) + v(ln_s1))/2
let a = vx[last]
alter vlu_s1 dc = a
let vx = (v(op_s1) + v(on_s1))/2
let octr_s1 = vx[last]
let vx = v(dh_s1)
let hx = vx[last]
let vx = v(dl_s1)
let lx = vx[last]
let d_s1 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s1 = $&d_s1"
let vx = v(x_s2.xp)
let vy = v(x_s2.xn)
let a = (vx[last] + vy[last])/2
alter vhsp_s2 dc = a
alter vhsn_s2 dc = a
let vx = v(x_s2.xfap.g)
let a = vx[last]
alter vhgfap_s2 dc = a
let vx = v(x_s2.xfan.g)
let a = vx[last]
alter vhgfan_s2 dc = a
let vx = v(x_s2.xfbp.g)
let a = vx[last]
alter vhgfbp_s2 dc = a
let vx = v(x_s2.xfbn.g)
let a = vx[last]
alter vhgfbn_s2 dc = a
let vx = v(x_s2.xva.g)
let a = vx[last]
alter vhgva_s2 dc = a
let vx = v(dh_s2)
let a = vx[last]
alter vhdh_s2 dc = a
let vx = v(dl_s2)
let a = vx[last]
alter vhdl_s2 dc = a
let vx = v(x_s2.dhn)
let a = vx[last]
alter vhdhn_s2 dc = a
let vx = v(x_s2.dln)
let a = vx[last]
alter vhdln_s2 dc = a
let vx = v(ldh_s2)
let a = vx[last]
alter vhldh_s2 dc = a
let vx = v(ldl_s2)
let a = vx[last]
alter vhldl_s2 dc = a
let vx = v(x_s2.xota.cmc) - (v(fp_s2) + v(fn_s2))/2
let a = vx[last]
alter vdu_s2 dc = a
echo "u_s2 = $&a"
let vx = v(xl_s2.xota.cmc) - (v(lp_s2) + v(ln_s2))/2
let a = vx[last]
alter vlu_s2 dc = a
let vx = (v(op_s2) + v(on_s2))/2
let octr_s2 = vx[last]
let vx = v(dh_s2)
let hx = vx[last]
let vx = v(dl_s2)
let lx = vx[last]
let d_s2 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s2 = $&d_s2"
let vx = v(x_s37.xp)
let vy = v(x_s37.xn)
let a = (vx[last] + vy[last])/2
alter vhsp_s37 dc = a
alter vhsn_s37 dc = a
let vx = v(x_s37.xfap.g)
let a = vx[last]
alter vhgfap_s37 dc = a
let vx = v(x_s37.xfan.g)
let a = vx[last]
alter vhgfan_s37 dc = a
let vx = v(x_s37.xfbp.g)
let a = vx[last]
alter vhgfbp_s37 dc = a
let vx = v(x_s37.xfbn.g)
let a = vx[last]
alter vhgfbn_s37 dc = a
let vx = v(x_s37.xva.g)
let a = vx[last]
alter vhgva_s37 dc = a
let vx = v(dh_s37)
let a = vx[last]
alter vhdh_s37 dc = a
let vx = v(dl_s37)
let a = vx[last]
alter vhdl_s37 dc = a
let vx = v(x_s37.dhn)
let a = vx[last]
alter vhdhn_s37 dc = a
let vx = v(x_s37.dln)
let a = vx[last]
alter vhdln_s37 dc = a
let vx = v(ldh_s37)
let a = vx[last]
alter vhldh_s37 dc = a
let vx = v(ldl_s37)
let a = vx[last]
alter vhldl_s37 dc = a
let vx = v(x_s37.xota.cmc) - (v(fp_s37) + v(fn_s37))/2
let a = vx[last]
alter vdu_s37 dc = a
echo "u_s37 = $&a"
let vx = v(xl_s37.xota.cmc) - (v(lp_s37) + v(ln_s37))/2
let a = vx[last]
alter vlu_s37 dc = a
let vx = (v(op_s37) + v(on_s37))/2
let octr_s37 = vx[last]
let vx = v(dh_s37)
let hx = vx[last]
let vx = v(dl_s37)
let lx = vx[last]
let d_s37 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s37 = $&d_s37"
let vx = v(x_s8.xp)
let vy = v(x_s8.xn)
let a = (vx[last] + vy[last])/2
alter vhsp_s8 dc = a
alter vhsn_s8 dc = a
let vx = v(x_s8.xfap.g)
let a = vx[last]
alter vhgfap_s8 dc = a
let vx = v(x_s8.xfan.g)
let a = vx[last]
alter vhgfan_s8 dc = a
let vx = v(x_s8.xfbp.g)
let a = vx[last]
alter vhgfbp_s8 dc = a
let vx = v(x_s8.xfbn.g)
let a = vx[last]
alter vhgfbn_s8 dc = a
let vx = v(x_s8.xva.g)
let a = vx[last]
alter vhgva_s8 dc = a
let vx = v(dh_s8)
let a = vx[last]
alter vhdh_s8 dc = a
let vx = v(dl_s8)
let a = vx[last]
alter vhdl_s8 dc = a
let vx = v(x_s8.dhn)
let a = vx[last]
alter vhdhn_s8 dc = a
let vx = v(x_s8.dln)
let a = vx[last]
alter vhdln_s8 dc = a
let vx = v(ft0_s8)
let a = vx[last]
alter vhft0_s8 dc = a
let vx = v(ft1_s8)
let a = vx[last]
alter vhft1_s8 dc = a
let vx = v(ft2_s8)
let a = vx[last]
alter vhft2_s8 dc = a
let vx = v(x_s8.xota.cmc) - (v(fp_s8) + v(fn_s8))/2
let a = vx[last]
alter vdu_s8 dc = a
echo "u_s8 = $&a"
let vx = (v(op_s8) + v(on_s8))/2
let octr_s8 = vx[last]
let vx = v(dh_s8)
let hx = vx[last]
let vx = v(dl_s8)
let lx = vx[last]
let d_s8 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s8 = $&d_s8"

* amplify-phase operating point with the holds closed. Every AC run keeps its own (op1 to op4),
* so the DC figures are read from run 1's instead of a separate op.
alter vmode dc = 1
option keepopinfo

* skip the plain Newton start, which never converges here, and raise itl1 from 100 to 1000. At
* 100, dynamic gmin stepping ran for over a minute and failed at every point, which then fell to
* true gmin stepping from scratch.
option noopiter itl1=1000

* run 1: differential voltage injection
foreach c s1 s2 s37 s8
  alter vvdp_$c acmag = 1
  alter vvdn_$c acmag = 1
end
ac dec 20 1k 10G

* output CM and tail current at run 1's operating point
setplot op1
let vcmv = v(vcm)
let vocm_s1 = (v(op_s1) + v(on_s1))/2
let vocm_op_tr_s1 = (vocm_s1 - tran1.octr_s1)*1000
echo "vocm_s1 = $&vocm_s1"
let vocm_s2 = (v(op_s2) + v(on_s2))/2
let vocm_op_tr_s2 = (vocm_s2 - tran1.octr_s2)*1000
echo "vocm_s2 = $&vocm_s2"
let vocm_s37 = (v(op_s37) + v(on_s37))/2
let vocm_op_tr_s37 = (vocm_s37 - tran1.octr_s37)*1000
echo "vocm_s37 = $&vocm_s37"
let vocm_s8 = (v(op_s8) + v(on_s8))/2
let vocm_op_tr_s8 = (vocm_s8 - tran1.octr_s8)*1000
echo "vocm_s8 = $&vocm_s8"
let vocm = vocm_s1
let itail_ua = -i(vtail_sense)*1e6
compose vocms values vocm_s1 vocm_s2 vocm_s37 vocm_s8
compose vocmd values vocm_op_tr_s1 vocm_op_tr_s2 vocm_op_tr_s37 vocm_op_tr_s8
let vocm_err_mv = 1000*vecmax(abs(vocms - vcmv))
let vocm_op_tr_mv = vecmax(abs(vocmd))
echo "vocm = $&vocm"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vocm_op_tr_mv = $&vocm_op_tr_mv"
echo "itail_ua = $&itail_ua"

* run 2: differential current injection
foreach c s1 s2 s37 s8
  alter vvdp_$c acmag = 0
  alter vvdn_$c acmag = 0
  alter iidp_$c acmag = 1
  alter iidn_$c acmag = 1
end
ac dec 20 1k 10G

* run 3: common-mode voltage injection
foreach c s1 s2 s37 s8
  alter iidp_$c acmag = 0
  alter iidn_$c acmag = 0
  alter vvcp_$c acmag = 1
  alter vvcn_$c acmag = 1
end
ac dec 20 1k 10G

* run 4: common-mode current injection
foreach c s1 s2 s37 s8
  alter vvcp_$c acmag = 0
  alter vvcn_$c acmag = 0
  alter iicp_$c acmag = 1
  alter iicn_$c acmag = 1
end
ac dec 20 1k 10G

* loop gains: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), phase margin 180 + phase(T) at |T| = 1
let tv = -(ac1.v(jp_s1) - ac1.v(jn_s1))/(ac1.v(fp_s1) - ac1.v(fn_s1))
let ti = (ac2.i(vmxp_s1) - ac2.i(vmxn_s1))/(-(ac2.i(vvdp_s1) - ac2.i(vvdn_s1)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -(ac3.v(jp_s1) + ac3.v(jn_s1))/(ac3.v(fp_s1) + ac3.v(fn_s1))
let ti = (ac4.i(vmxp_s1) + ac4.i(vmxn_s1))/(-(ac4.i(vvdp_s1) + ac4.i(vvdn_s1)))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s1 = db(tamp)
let pamp_s1 = 180 + 180/pi*cph(tamp)
let mcm_s1 = db(tcm)
let pcm_s1 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s1 when mamp_s1 = 0 fall = 1
meas ac pm_amp_s1_deg find pamp_s1 when mamp_s1 = 0 fall = 1
meas ac fu_cmfb_s1 when mcm_s1 = 0 fall = 1
meas ac pm_cmfb_s1_deg find pcm_s1 when mcm_s1 = 0 fall = 1
let tv = -(ac1.v(jp_s2) - ac1.v(jn_s2))/(ac1.v(fp_s2) - ac1.v(fn_s2))
let ti = (ac2.i(vmxp_s2) - ac2.i(vmxn_s2))/(-(ac2.i(vvdp_s2) - ac2.i(vvdn_s2)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -(ac3.v(jp_s2) + ac3.v(jn_s2))/(ac3.v(fp_s2) + ac3.v(fn_s2))
let ti = (ac4.i(vmxp_s2) + ac4.i(vmxn_s2))/(-(ac4.i(vvdp_s2) + ac4.i(vvdn_s2)))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s2 = db(tamp)
let pamp_s2 = 180 + 180/pi*cph(tamp)
let mcm_s2 = db(tcm)
let pcm_s2 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s2 when mamp_s2 = 0 fall = 1
meas ac pm_amp_s2_deg find pamp_s2 when mamp_s2 = 0 fall = 1
meas ac fu_cmfb_s2 when mcm_s2 = 0 fall = 1
meas ac pm_cmfb_s2_deg find pcm_s2 when mcm_s2 = 0 fall = 1
let tv = -(ac1.v(jp_s37) - ac1.v(jn_s37))/(ac1.v(fp_s37) - ac1.v(fn_s37))
let ti = (ac2.i(vmxp_s37) - ac2.i(vmxn_s37))/(-(ac2.i(vvdp_s37) - ac2.i(vvdn_s37)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -(ac3.v(jp_s37) + ac3.v(jn_s37))/(ac3.v(fp_s37) + ac3.v(fn_s37))
let ti = (ac4.i(vmxp_s37) + ac4.i(vmxn_s37))/(-(ac4.i(vvdp_s37) + ac4.i(vvdn_s37)))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s37 = db(tamp)
let pamp_s37 = 180 + 180/pi*cph(tamp)
let mcm_s37 = db(tcm)
let pcm_s37 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s37 when mamp_s37 = 0 fall = 1
meas ac pm_amp_s37_deg find pamp_s37 when mamp_s37 = 0 fall = 1
meas ac fu_cmfb_s37 when mcm_s37 = 0 fall = 1
meas ac pm_cmfb_s37_deg find pcm_s37 when mcm_s37 = 0 fall = 1
let tv = -(ac1.v(jp_s8) - ac1.v(jn_s8))/(ac1.v(fp_s8) - ac1.v(fn_s8))
let ti = (ac2.i(vmxp_s8) - ac2.i(vmxn_s8))/(-(ac2.i(vvdp_s8) - ac2.i(vvdn_s8)))
let tamp = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tv = -(ac3.v(jp_s8) + ac3.v(jn_s8))/(ac3.v(fp_s8) + ac3.v(fn_s8))
let ti = (ac4.i(vmxp_s8) + ac4.i(vmxn_s8))/(-(ac4.i(vvdp_s8) + ac4.i(vvdn_s8)))
let tcm = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let mamp_s8 = db(tamp)
let pamp_s8 = 180 + 180/pi*cph(tamp)
let mcm_s8 = db(tcm)
let pcm_s8 = 180 + 180/pi*cph(tcm)
meas ac fu_amp_s8 when mamp_s8 = 0 fall = 1
meas ac pm_amp_s8_deg find pamp_s8 when mamp_s8 = 0 fall = 1
meas ac fu_cmfb_s8 when mcm_s8 = 0 fall = 1
meas ac pm_cmfb_s8_deg find pcm_s8 when mcm_s8 = 0 fall = 1

* lowest over the cases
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
