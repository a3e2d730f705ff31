megaron-pipe loops: amplify and CMFB loops of the stage cells
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/flash2.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../benches/board.spice
.options method=gear

* supply and the board: references through 10 ohm with 100 nF, bias 20 uA with 10 Mohm and 2 pF
vdd vdd 0 {vdd}
vrp_src vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
crp vrefp 0 100n ic={vrefp}
vrn_src vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
crn vrefn 0 100n ic={vrefn}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100n ic={vcm}
vbias_sup vb_sup 0 {vdd}
ib vb_sup ibias 20u
rib vb_sup ibias 10meg
cib ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vcmx vdd 0 bias

* clock: 1 ns edges into the board's two inverters, then the clock generator. CLK is low at DC,
* so the operating point is P2: the stages under test amplify, their loads sample.
vclk_sup clk_sup 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* the stages' inputs at VCM through the driver's 200 ohm
vin_src in_src 0 {vcm}

* DC holds: 1 GH in series with a bench switch that is open in the transient and closed for the
* loop runs' operating point (alter below), so they set DC levels and nothing above a few Hz.
* Node holds are used on gates and digits only.
vmode mode 0 0
ehold hold 0 mode 0 {vdd}

* CMFB start: until 1 ns into the transient (and in its operating point) each CMC is held at its
* outputs' CM plus VBP - VCM, the switched-capacitor CMFB's own balance, so that the loop starts
* near its settled state. Left to gmin, CMC started near ground with the outputs at a rail, and
* at ff_hot four cycles did not settle them. The start term is switched off after the transient.
vstart start 0 {vdd}
bcmstart cmstart 0 v = (time < 1n) ? v(start) : 0
bholdc holdc 0 v = max(v(hold), v(cmstart))
bdstart dstart 0 v = (v(vbp) - v(vcm))*v(cmstart)/{vdd}
.subckt hold n h c
l1 n k 1G
b1 k h i = v(k,h)*(1e-12 + 1e-2*0.5*(1 + tanh((v(c) - {vdd/2})/0.02)))
.ends hold


* ---- s1: stage1 loaded by stage2 ----
rip_s1 in_src ip_s1 200
rin_s1 in_src in_s1 200
x_s1 ip_s1 in_s1 op_s1 on_s1 fp_s1 fn_s1 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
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
+ p2 p2b p2e p2eb s2 p1 p1b p1e ldh_s1 ldl_s1 vdd 0 stage2
cw_ldh_s1 ldh_s1 0 20f
cw_ldl_s1 ldl_s1 0 20f
cw_dh_s1 dh_s1 0 20f
cw_dl_s1 dl_s1 0 20f
* feedback capacitors: a hold across Ca (a) and Cb (b) of each side, summing node to bottom
* plate, never a node to ground, so the loop stays closed at DC; the transient's digit closes
* the pair in feedback
xhap_s1 x_s1.xp hap_s1 ma_s1 hold
vhap_s1 hap_s1 x_s1.ap 0
xhbp_s1 x_s1.xp hbp_s1 mb_s1 hold
vhbp_s1 hbp_s1 x_s1.bp 0
xhan_s1 x_s1.xn han_s1 ma_s1 hold
vhan_s1 han_s1 x_s1.an 0
xhbn_s1 x_s1.xn hbn_s1 mb_s1 hold
vhbn_s1 hbn_s1 x_s1.bn 0
vma_s1 ma_s1 0 0
vmb_s1 mb_s1 0 0
* boosted gates of the feedback switches and the latched digits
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
xhc_s1 x_s1.xota.cmc hc_s1 holdc hold
ehc_s1 hc_s1 0 vol='0.5*v(fp_s1) + 0.5*v(fn_s1) + v(du_s1) + v(dstart)'
vdu_s1 du_s1 0 0
xhl_s1 xl_s1.xota.cmc hl_s1 holdc hold
ehl_s1 hl_s1 0 vol='0.5*v(lp_s1) + 0.5*v(ln_s1) + v(lu_s1) + v(dstart)'
vlu_s1 lu_s1 0 0
.ic v(x_s1.xp)=0.2 v(x_s1.xn)=0.2

* ---- s2: stage2 loaded by stage_lsb ----
rip_s2 in_src ip_s2 200
rin_s2 in_src in_s2 200
x_s2 ip_s2 in_s2 op_s2 on_s2 fp_s2 fn_s2 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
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
+ p2 p2b p2e p2eb s2 p1 p1b p1e ldh_s2 ldl_s2 vdd 0 stage_lsb
cw_ldh_s2 ldh_s2 0 20f
cw_ldl_s2 ldl_s2 0 20f
cw_dh_s2 dh_s2 0 20f
cw_dl_s2 dl_s2 0 20f
* feedback capacitors: a hold across Ca (a) and Cb (b) of each side, summing node to bottom
* plate, never a node to ground, so the loop stays closed at DC; the transient's digit closes
* the pair in feedback
xhap_s2 x_s2.xp hap_s2 ma_s2 hold
vhap_s2 hap_s2 x_s2.ap 0
xhbp_s2 x_s2.xp hbp_s2 mb_s2 hold
vhbp_s2 hbp_s2 x_s2.bp 0
xhan_s2 x_s2.xn han_s2 ma_s2 hold
vhan_s2 han_s2 x_s2.an 0
xhbn_s2 x_s2.xn hbn_s2 mb_s2 hold
vhbn_s2 hbn_s2 x_s2.bn 0
vma_s2 ma_s2 0 0
vmb_s2 mb_s2 0 0
* boosted gates of the feedback switches and the latched digits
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
xhc_s2 x_s2.xota.cmc hc_s2 holdc hold
ehc_s2 hc_s2 0 vol='0.5*v(fp_s2) + 0.5*v(fn_s2) + v(du_s2) + v(dstart)'
vdu_s2 du_s2 0 0
xhl_s2 xl_s2.xota.cmc hl_s2 holdc hold
ehl_s2 hl_s2 0 vol='0.5*v(lp_s2) + 0.5*v(ln_s2) + v(lu_s2) + v(dstart)'
vlu_s2 lu_s2 0 0
.ic v(x_s2.xp)=0.2 v(x_s2.xn)=0.2

* ---- s37: stage_lsb loaded by stage_lsb (stages 3 to 7) ----
rip_s37 in_src ip_s37 200
rin_s37 in_src in_s37 200
x_s37 ip_s37 in_s37 op_s37 on_s37 fp_s37 fn_s37 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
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
+ p2 p2b p2e p2eb s2 p1 p1b p1e ldh_s37 ldl_s37 vdd 0 stage_lsb
cw_ldh_s37 ldh_s37 0 20f
cw_ldl_s37 ldl_s37 0 20f
cw_dh_s37 dh_s37 0 20f
cw_dl_s37 dl_s37 0 20f
* feedback capacitors: a hold across Ca (a) and Cb (b) of each side, summing node to bottom
* plate, never a node to ground, so the loop stays closed at DC; the transient's digit closes
* the pair in feedback
xhap_s37 x_s37.xp hap_s37 ma_s37 hold
vhap_s37 hap_s37 x_s37.ap 0
xhbp_s37 x_s37.xp hbp_s37 mb_s37 hold
vhbp_s37 hbp_s37 x_s37.bp 0
xhan_s37 x_s37.xn han_s37 ma_s37 hold
vhan_s37 han_s37 x_s37.an 0
xhbn_s37 x_s37.xn hbn_s37 mb_s37 hold
vhbn_s37 hbn_s37 x_s37.bn 0
vma_s37 ma_s37 0 0
vmb_s37 mb_s37 0 0
* boosted gates of the feedback switches and the latched digits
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
xhc_s37 x_s37.xota.cmc hc_s37 holdc hold
ehc_s37 hc_s37 0 vol='0.5*v(fp_s37) + 0.5*v(fn_s37) + v(du_s37) + v(dstart)'
vdu_s37 du_s37 0 0
xhl_s37 xl_s37.xota.cmc hl_s37 holdc hold
ehl_s37 hl_s37 0 vol='0.5*v(lp_s37) + 0.5*v(ln_s37) + v(lu_s37) + v(dstart)'
vlu_s37 lu_s37 0 0
.ic v(x_s37.xp)=0.2 v(x_s37.xn)=0.2

* ---- s8: stage_lsb loaded by the flash (stage 8) ----
rip_s8 in_src ip_s8 200
rin_s8 in_src in_s8 200
x_s8 ip_s8 in_s8 op_s8 on_s8 fp_s8 fn_s8 vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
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
cw_ft0_s8 ft0_s8 0 20f
cw_ft1_s8 ft1_s8 0 20f
cw_ft2_s8 ft2_s8 0 20f
cw_dh_s8 dh_s8 0 20f
cw_dl_s8 dl_s8 0 20f
* feedback capacitors: a hold across Ca (a) and Cb (b) of each side, summing node to bottom
* plate, never a node to ground, so the loop stays closed at DC; the transient's digit closes
* the pair in feedback
xhap_s8 x_s8.xp hap_s8 ma_s8 hold
vhap_s8 hap_s8 x_s8.ap 0
xhbp_s8 x_s8.xp hbp_s8 mb_s8 hold
vhbp_s8 hbp_s8 x_s8.bp 0
xhan_s8 x_s8.xn han_s8 ma_s8 hold
vhan_s8 han_s8 x_s8.an 0
xhbn_s8 x_s8.xn hbn_s8 mb_s8 hold
vhbn_s8 hbn_s8 x_s8.bn 0
vma_s8 ma_s8 0 0
vmb_s8 mb_s8 0 0
* boosted gates of the feedback switches and the latched digits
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
xhc_s8 x_s8.xota.cmc hc_s8 holdc hold
ehc_s8 hc_s8 0 vol='0.5*v(fp_s8) + 0.5*v(fn_s8) + v(du_s8) + v(dstart)'
vdu_s8 du_s8 0 0
.ic v(x_s8.xp)=0.2 v(x_s8.xn)=0.2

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

* settle as a switched-capacitor stage, zero input, four cycles from the operating point (at tt
* the output CM then sat within 0.5 mV of nine cycles'; not compared at the other corners since
* the CMFB start hold came in), to just after the last fall of P2E, the
* early amplify phase, where the next stage samples. The holds take their values 1 ns before
* that fall, ahead of its charge injection into the CMFB's control node.
tran 0.1n 810n 0 0.5n
meas tran vdd_end find v(vdd) at=700n
let vhalf = vdd_end/2
meas tran t_pae when v(p2e)=$&vhalf fall=last
alter vstart dc = 0
let t_hold = t_pae - 1n
let t_pae_ns = t_pae*1e9
echo "t_pae_ns = $&t_pae_ns"

* s1: holds, digit and output CM at P2E's fall
meas tran a find v(x_s1.xfap.g) at=$&t_hold
alter vhgfap_s1 dc = a
meas tran a find v(x_s1.xfan.g) at=$&t_hold
alter vhgfan_s1 dc = a
meas tran a find v(x_s1.xfbp.g) at=$&t_hold
alter vhgfbp_s1 dc = a
meas tran a find v(x_s1.xfbn.g) at=$&t_hold
alter vhgfbn_s1 dc = a
meas tran a find v(x_s1.xva.g) at=$&t_hold
alter vhgva_s1 dc = a
meas tran a find v(x_s1.chp) at=$&t_hold
alter vhchp_s1 dc = a
meas tran a find v(x_s1.chn) at=$&t_hold
alter vhchn_s1 dc = a
meas tran a find v(x_s1.clp) at=$&t_hold
alter vhclp_s1 dc = a
meas tran a find v(x_s1.cln) at=$&t_hold
alter vhcln_s1 dc = a
meas tran a find v(x_s1.fq) at=$&t_hold
alter vhfq_s1 dc = a
meas tran a find v(x_s1.fqb) at=$&t_hold
alter vhfqb_s1 dc = a
meas tran a find v(ldh_s1) at=$&t_hold
alter vhldh_s1 dc = a
meas tran a find v(ldl_s1) at=$&t_hold
alter vhldl_s1 dc = a
meas tran hx find v(dh_s1) at=$&t_hold
meas tran lx find v(dl_s1) at=$&t_hold
let d_s1 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s1 = $&d_s1"
* d = 0 puts Cb in feedback, d = +/-1 Ca
if d_s1 eq 0
  alter vmb_s1 dc = vdd_end
else
  alter vma_s1 dc = vdd_end
end
meas tran a find v(x_s1.xp) at=$&t_hold
meas tran b find v(x_s1.ap) at=$&t_hold
let a = a - b
alter vhap_s1 dc = a
meas tran a find v(x_s1.xp) at=$&t_hold
meas tran b find v(x_s1.bp) at=$&t_hold
let a = a - b
alter vhbp_s1 dc = a
meas tran a find v(x_s1.xn) at=$&t_hold
meas tran b find v(x_s1.an) at=$&t_hold
let a = a - b
alter vhan_s1 dc = a
meas tran a find v(x_s1.xn) at=$&t_hold
meas tran b find v(x_s1.bn) at=$&t_hold
let a = a - b
alter vhbn_s1 dc = a
meas tran a find v(x_s1.xota.cmc) at=$&t_hold
meas tran b find v(fp_s1) at=$&t_hold
meas tran e find v(fn_s1) at=$&t_hold
let u = a - (b + e)/2
alter vdu_s1 dc = u
echo "u_s1 = $&u"
meas tran a find v(xl_s1.xota.cmc) at=$&t_hold
meas tran b find v(lp_s1) at=$&t_hold
meas tran e find v(ln_s1) at=$&t_hold
let u = a - (b + e)/2
alter vlu_s1 dc = u
meas tran b find v(op_s1) at=$&t_pae
meas tran e find v(on_s1) at=$&t_pae
let octr_s1 = (b + e)/2
echo "vocm_tr_s1 = $&octr_s1"
meas tran b find v(op_s1) at=$&t_hold
meas tran e find v(on_s1) at=$&t_hold
let ohtr_s1 = (b + e)/2

* s2: holds, digit and output CM at P2E's fall
meas tran a find v(x_s2.xfap.g) at=$&t_hold
alter vhgfap_s2 dc = a
meas tran a find v(x_s2.xfan.g) at=$&t_hold
alter vhgfan_s2 dc = a
meas tran a find v(x_s2.xfbp.g) at=$&t_hold
alter vhgfbp_s2 dc = a
meas tran a find v(x_s2.xfbn.g) at=$&t_hold
alter vhgfbn_s2 dc = a
meas tran a find v(x_s2.xva.g) at=$&t_hold
alter vhgva_s2 dc = a
meas tran a find v(dh_s2) at=$&t_hold
alter vhdh_s2 dc = a
meas tran a find v(dl_s2) at=$&t_hold
alter vhdl_s2 dc = a
meas tran a find v(x_s2.dhn) at=$&t_hold
alter vhdhn_s2 dc = a
meas tran a find v(x_s2.dln) at=$&t_hold
alter vhdln_s2 dc = a
meas tran a find v(ldh_s2) at=$&t_hold
alter vhldh_s2 dc = a
meas tran a find v(ldl_s2) at=$&t_hold
alter vhldl_s2 dc = a
meas tran hx find v(dh_s2) at=$&t_hold
meas tran lx find v(dl_s2) at=$&t_hold
let d_s2 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s2 = $&d_s2"
* d = 0 puts Cb in feedback, d = +/-1 Ca
if d_s2 eq 0
  alter vmb_s2 dc = vdd_end
else
  alter vma_s2 dc = vdd_end
end
meas tran a find v(x_s2.xp) at=$&t_hold
meas tran b find v(x_s2.ap) at=$&t_hold
let a = a - b
alter vhap_s2 dc = a
meas tran a find v(x_s2.xp) at=$&t_hold
meas tran b find v(x_s2.bp) at=$&t_hold
let a = a - b
alter vhbp_s2 dc = a
meas tran a find v(x_s2.xn) at=$&t_hold
meas tran b find v(x_s2.an) at=$&t_hold
let a = a - b
alter vhan_s2 dc = a
meas tran a find v(x_s2.xn) at=$&t_hold
meas tran b find v(x_s2.bn) at=$&t_hold
let a = a - b
alter vhbn_s2 dc = a
meas tran a find v(x_s2.xota.cmc) at=$&t_hold
meas tran b find v(fp_s2) at=$&t_hold
meas tran e find v(fn_s2) at=$&t_hold
let u = a - (b + e)/2
alter vdu_s2 dc = u
echo "u_s2 = $&u"
meas tran a find v(xl_s2.xota.cmc) at=$&t_hold
meas tran b find v(lp_s2) at=$&t_hold
meas tran e find v(ln_s2) at=$&t_hold
let u = a - (b + e)/2
alter vlu_s2 dc = u
meas tran b find v(op_s2) at=$&t_pae
meas tran e find v(on_s2) at=$&t_pae
let octr_s2 = (b + e)/2
echo "vocm_tr_s2 = $&octr_s2"
meas tran b find v(op_s2) at=$&t_hold
meas tran e find v(on_s2) at=$&t_hold
let ohtr_s2 = (b + e)/2

* s37: holds, digit and output CM at P2E's fall
meas tran a find v(x_s37.xfap.g) at=$&t_hold
alter vhgfap_s37 dc = a
meas tran a find v(x_s37.xfan.g) at=$&t_hold
alter vhgfan_s37 dc = a
meas tran a find v(x_s37.xfbp.g) at=$&t_hold
alter vhgfbp_s37 dc = a
meas tran a find v(x_s37.xfbn.g) at=$&t_hold
alter vhgfbn_s37 dc = a
meas tran a find v(x_s37.xva.g) at=$&t_hold
alter vhgva_s37 dc = a
meas tran a find v(dh_s37) at=$&t_hold
alter vhdh_s37 dc = a
meas tran a find v(dl_s37) at=$&t_hold
alter vhdl_s37 dc = a
meas tran a find v(x_s37.dhn) at=$&t_hold
alter vhdhn_s37 dc = a
meas tran a find v(x_s37.dln) at=$&t_hold
alter vhdln_s37 dc = a
meas tran a find v(ldh_s37) at=$&t_hold
alter vhldh_s37 dc = a
meas tran a find v(ldl_s37) at=$&t_hold
alter vhldl_s37 dc = a
meas tran hx find v(dh_s37) at=$&t_hold
meas tran lx find v(dl_s37) at=$&t_hold
let d_s37 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s37 = $&d_s37"
* d = 0 puts Cb in feedback, d = +/-1 Ca
if d_s37 eq 0
  alter vmb_s37 dc = vdd_end
else
  alter vma_s37 dc = vdd_end
end
meas tran a find v(x_s37.xp) at=$&t_hold
meas tran b find v(x_s37.ap) at=$&t_hold
let a = a - b
alter vhap_s37 dc = a
meas tran a find v(x_s37.xp) at=$&t_hold
meas tran b find v(x_s37.bp) at=$&t_hold
let a = a - b
alter vhbp_s37 dc = a
meas tran a find v(x_s37.xn) at=$&t_hold
meas tran b find v(x_s37.an) at=$&t_hold
let a = a - b
alter vhan_s37 dc = a
meas tran a find v(x_s37.xn) at=$&t_hold
meas tran b find v(x_s37.bn) at=$&t_hold
let a = a - b
alter vhbn_s37 dc = a
meas tran a find v(x_s37.xota.cmc) at=$&t_hold
meas tran b find v(fp_s37) at=$&t_hold
meas tran e find v(fn_s37) at=$&t_hold
let u = a - (b + e)/2
alter vdu_s37 dc = u
echo "u_s37 = $&u"
meas tran a find v(xl_s37.xota.cmc) at=$&t_hold
meas tran b find v(lp_s37) at=$&t_hold
meas tran e find v(ln_s37) at=$&t_hold
let u = a - (b + e)/2
alter vlu_s37 dc = u
meas tran b find v(op_s37) at=$&t_pae
meas tran e find v(on_s37) at=$&t_pae
let octr_s37 = (b + e)/2
echo "vocm_tr_s37 = $&octr_s37"
meas tran b find v(op_s37) at=$&t_hold
meas tran e find v(on_s37) at=$&t_hold
let ohtr_s37 = (b + e)/2

* s8: holds, digit and output CM at P2E's fall
meas tran a find v(x_s8.xfap.g) at=$&t_hold
alter vhgfap_s8 dc = a
meas tran a find v(x_s8.xfan.g) at=$&t_hold
alter vhgfan_s8 dc = a
meas tran a find v(x_s8.xfbp.g) at=$&t_hold
alter vhgfbp_s8 dc = a
meas tran a find v(x_s8.xfbn.g) at=$&t_hold
alter vhgfbn_s8 dc = a
meas tran a find v(x_s8.xva.g) at=$&t_hold
alter vhgva_s8 dc = a
meas tran a find v(dh_s8) at=$&t_hold
alter vhdh_s8 dc = a
meas tran a find v(dl_s8) at=$&t_hold
alter vhdl_s8 dc = a
meas tran a find v(x_s8.dhn) at=$&t_hold
alter vhdhn_s8 dc = a
meas tran a find v(x_s8.dln) at=$&t_hold
alter vhdln_s8 dc = a
meas tran a find v(ft0_s8) at=$&t_hold
alter vhft0_s8 dc = a
meas tran a find v(ft1_s8) at=$&t_hold
alter vhft1_s8 dc = a
meas tran a find v(ft2_s8) at=$&t_hold
alter vhft2_s8 dc = a
meas tran hx find v(dh_s8) at=$&t_hold
meas tran lx find v(dl_s8) at=$&t_hold
let d_s8 = (hx gt vhalf) + (lx gt vhalf) - 1
echo "d_s8 = $&d_s8"
* d = 0 puts Cb in feedback, d = +/-1 Ca
if d_s8 eq 0
  alter vmb_s8 dc = vdd_end
else
  alter vma_s8 dc = vdd_end
end
meas tran a find v(x_s8.xp) at=$&t_hold
meas tran b find v(x_s8.ap) at=$&t_hold
let a = a - b
alter vhap_s8 dc = a
meas tran a find v(x_s8.xp) at=$&t_hold
meas tran b find v(x_s8.bp) at=$&t_hold
let a = a - b
alter vhbp_s8 dc = a
meas tran a find v(x_s8.xn) at=$&t_hold
meas tran b find v(x_s8.an) at=$&t_hold
let a = a - b
alter vhan_s8 dc = a
meas tran a find v(x_s8.xn) at=$&t_hold
meas tran b find v(x_s8.bn) at=$&t_hold
let a = a - b
alter vhbn_s8 dc = a
meas tran a find v(x_s8.xota.cmc) at=$&t_hold
meas tran b find v(fp_s8) at=$&t_hold
meas tran e find v(fn_s8) at=$&t_hold
let u = a - (b + e)/2
alter vdu_s8 dc = u
echo "u_s8 = $&u"
meas tran b find v(op_s8) at=$&t_pae
meas tran e find v(on_s8) at=$&t_pae
let octr_s8 = (b + e)/2
echo "vocm_tr_s8 = $&octr_s8"
meas tran b find v(op_s8) at=$&t_hold
meas tran e find v(on_s8) at=$&t_hold
let ohtr_s8 = (b + e)/2

* output CM at P2E's fall against VCM, the largest over the stage types
meas tran vcm_tr find v(vcm) at=$&t_pae
compose vocms values octr_s1 octr_s2 octr_s37 octr_s8
let vocm_err_mv = 1000*vecmax(abs(vocms - vcm_tr))
echo "vocm_err_mv = $&vocm_err_mv"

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

* output CM and tail current at run 1's operating point; the operating point must hold each
* output CM within 5 mV of the transient's where the holds were read, or no margin is printed
setplot op1
foreach c s1 s2 s37 s8
  let vocm_op_$c = (v(op_$c) + v(on_$c))/2
  let vocm_op_tr_$c = (vocm_op_$c - tran1.ohtr_$c)*1000
  print vocm_op_$c
end
let itail_ua = -i(vtail_sense)*1e6
compose vocmd values vocm_op_tr_s1 vocm_op_tr_s2 vocm_op_tr_s37 vocm_op_tr_s8
let vocm_op_tr_mv = vecmax(abs(vocmd))
let op_ok = vocm_op_tr_mv le 5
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
if op1.op_ok
  echo "pm_amp_deg = $&pm_amp_deg"
  echo "pm_cmfb_deg = $&pm_cmfb_deg"
  echo "tau_s1_ns = $&tau_s1_ns"
else
  echo "loops: the operating point's output CM is $&vocm_op_tr_mv mV from the transient's (over 5 mV); no margins printed"
end
.endc
.end
