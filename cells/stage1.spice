* megaron-pipe stage 1 with test-mode force

.subckt stage1 VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+ PS PSB PSE PSEB SS PA PAB PAE FORCE FDH FDL DH DL VDD VSS

* ---- capacitors: 4 units of 0.125 pF each (7.76 um drawn, 7.91 um with the kit's edge
* growth: 2 fF/um^2), every unit its own instance; top plate on the summing node ----
xcap1 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap2 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap3 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap4 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp1 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp2 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp3 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp4 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan1 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan2 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan3 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan4 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn1 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn2 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn3 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn4 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ---- sampling (PS) ----
* one boost per side for both TGs; 5/5 um: Ron <= 300 ohm over 0.45..1.25 V at every sweep
* corner (worst ss 1.62 V 85 C), 0.15 ns on 0.5 pF, flat within 35 ohm (doc/switches.md)
xsp VIP ap bp PS PSB VDD VSS bsw2 wn=5 wp=5 cw=8
xsn VIN an bn PS PSB VDD VSS bsw2 wn=5 wp=5 cw=8
* summing nodes to VCMX (0.2 V from bias; read at 0.35 V, the worse): 8 um, 230 ohm on 1 pF
* at ss 1.62 V 85 C. No wider: its charge injection divides with the TGs' level-dependent Ron
* (14 um tripled the residue error at ff_hot; notes/stage-summing-injection.md)
xmxp xp PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmxn xn PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OTA outputs to VCM (a reset of its own 0.6 pF, differential MIMs counted twice): plain TGs,
* 8/8 um, 31 kohm at VCM at ss 1.62 V -20 C, 5 time constants in 95 ns
xsho VCM VOP VON PS PSB VDD VSS tg2 wn=8 wp=8

* ---- amplify (PA and digit) ----
* The feedback TGs and the OTA's CMFB sense sit on FBP/FBN, the far ends of the outputs, which
* the parent joins to VOP/VON; the loop bench cuts both loops there.
* feedback and VCM TGs, in the loop: 3/3 um, Ron <= 480 ohm, 0.24 ns on 0.5 pF (budget 0.8)
xfap FBP ap FA FAB VDD VSS bsw wn=3 wp=3 cw=6
xfan FBN an FA FAB VDD VSS bsw wn=3 wp=3 cw=6
xfbp FBP bp ZZ ZZB VDD VSS bsw wn=3 wp=3 cw=6
xfbn FBN bn ZZ ZZB VDD VSS bsw wn=3 wp=3 cw=6
* Ca of both sides to VCM (d = 0): one boost for both TGs, both pass VCM
xva VCM ap an ZZ ZZB VDD VSS bsw2 wn=3 wp=3 cw=6
* VREFP (1.11..1.29 V): pfet, gate to VSS, n-well on VREFP (no body effect; no node it meets
* goes above VREFP by more than a residue overshoot): 24 um, 780 ohm at sf 1.62 V -20 C, 0.39 ns
xrpp bp PPB VREFP VREFP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrpn bn MMB VREFP VREFP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* VREFN (0.51..0.69 V): nfet, gate to VDD: 4 um, 630 ohm at ss 1.62 V 85 C, 0.32 ns
xrnp bp MM VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnn bn PP VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- OTA (P-side summing node on its VIN pin) ----
xota xn xp VOP VON FBP FBN VCM VBN VBNC VBP VBPC PS PSB PA PAB PAE VDD VSS ota

* ---- comparators on the stage input ----
xch VIP VIN VREFP VREFN SS chp chn VDD VSS comparator
xcl VIP VIN VREFN VREFP SS clp cln VDD VSS comparator

* ---- test mode: FORCE, FDH, FDL latched at SS rise; the digit used ----
xffo FORCE SS fq fqb VDD VSS s1_dff
xffh FDH SS hq hqb VDD VSS s1_dff
xffl FDL SS lq lqb VDD VSS s1_dff
* TG muxes: forced (fq = 1) takes the latched FDH/FDL, else the comparators
xmh1 DH fq hq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2 DH fqb hq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh3 DH fqb chp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh4 DH fq chp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml1 DL fq lq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml2 DL fqb lq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml3 DL fqb clp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml4 DL fq clp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 dln fq lqb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 dln fqb lqb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3 dln fqb cln VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn4 dln fq cln VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- switch control ----
xctl DH DL dln PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS swctl
.ends stage1

* Static positive-edge D flip-flop (master transparent while CK is low, slave while high);
* TG latches with clocked feedback, so it holds any length of phase at 85 C.
.subckt s1_dff D CK Q QB VDD VSS
xi0 CK ckb VDD VSS sw_inv
* master
xt1n D ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p D CK m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1 m1 m2 VDD VSS sw_inv
xi2 m2 m3 VDD VSS sw_inv
xt2n m3 CK m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p m3 ckb m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave (QB = !D held, Q = D)
xt3n m2 CK QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p m2 ckb QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 QB Q VDD VSS sw_inv
xi4 Q s3 VDD VSS sw_inv
xt4n s3 ckb QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4p s3 CK QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends s1_dff
