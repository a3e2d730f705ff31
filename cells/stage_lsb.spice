* megaron-pipe stages 3 to 8

.subckt stage_lsb VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+ PS PSB PSE PSEB SS PA PAB PAE DH DL VDD VSS

* ---- capacitors: 1 unit of 0.125 pF each (7.76 um drawn), every unit its own instance;
* top plate on the summing node ----
xcap1 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp1 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan1 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn1 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ---- sampling (PS) ----
* plain TGs on the held residue of the stage before: 7.5/7.5 um, Ron <= 71 kohm (0.87 V,
* ss 1.62 V -20 C), 8.9 ns on 0.125 pF, 10.7 time constants in 95 ns
xsp VIP ap bp PS PSB VDD VSS tg2 wn=7.5 wp=7.5
xsn VIN an bn PS PSB VDD VSS tg2 wn=7.5 wp=7.5
* summing nodes to VCMX (0.2 V): 0.5 um, a quarter of the former width as in stage 2, so its
* charge injection stays small beside the plain TGs' level-dependent Ron
xmxp xp PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxn xn PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* OTA outputs to VCM (a reset of its own 0.175 pF): plain TGs, 2.5/2.5 um, 98 kohm at VCM
* at ss 1.62 V -20 C, 5.5 time constants in 95 ns
xsho VCM VOP VON PS PSB VDD VSS tg2 wn=2.5 wp=2.5

* ---- amplify (PA and digit) ----
* The feedback TGs and the OTA's CMFB sense sit on FBP/FBN, the far ends of the outputs, which
* the parent joins to VOP/VON; the loop bench cuts both loops there.
* feedback and VCM TGs, in the loop: 1/1 um, Ron <= 1.7 kohm, 0.22 ns on 0.125 pF (budget 0.8)
xfap FBP ap FA FAB VDD VSS bsw wn=1 wp=1 cw=4
xfan FBN an FA FAB VDD VSS bsw wn=1 wp=1 cw=4
xfbp FBP bp ZZ ZZB VDD VSS bsw wn=1 wp=1 cw=4
xfbn FBN bn ZZ ZZB VDD VSS bsw wn=1 wp=1 cw=4
* Ca of both sides to VCM (d = 0): one boost for both TGs, both pass VCM
xva VCM ap an ZZ ZZB VDD VSS bsw2 wn=1 wp=1 cw=4
* VREFP: pfet, gate to VSS, n-well on VREFP: 6 um, 0.38 ns on 0.125 pF at sf 1.62 V -20 C
xrpp bp PPB VREFP VREFP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpn bn MMB VREFP VREFP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VREFN: nfet, gate to VDD: 1 um, 0.41 ns on 0.125 pF at ss 1.62 V 85 C
xrnp bp MM VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnn bn PP VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- OTA (P-side summing node on its VIN pin) ----
xota xn xp VOP VON FBP FBN VCM VBN VBNC VBP VBPC PS PSB PA PAB PAE VDD VSS ota_lsb

* ---- comparators on the stage input; their outputs are the digit ----
xch VIP VIN VREFP VREFN SS DH dhn VDD VSS comparator
xcl VIP VIN VREFN VREFP SS DL dln VDD VSS comparator

* ---- switch control ----
xctl DH DL dln PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS swctl

* ---- estimated wire loads: met3 tracks at 0.13 fF/um (the stage-1 extraction) over a compact
* floorplan of this cell; dropped once the cell is drawn ----
cw_xp xp VSS 10f
cw_xn xn VSS 10f
cw_vop VOP VSS 15f
cw_von VON VSS 15f
cw_fbp FBP VSS 10f
cw_fbn FBN VSS 10f
cw_vip VIP VSS 25f
cw_vin VIN VSS 25f
cw_dh DH VSS 25f
cw_dl DL VSS 25f
cw_ps PS VSS 25f
cw_psb PSB VSS 25f
cw_pse PSE VSS 25f
cw_pseb PSEB VSS 25f
cw_ss SS VSS 25f
cw_pa PA VSS 25f
cw_pab PAB VSS 25f
cw_pae PAE VSS 25f
cw_vrefp VREFP VSS 25f
cw_vrefn VREFN VSS 25f
cw_vcm VCM VSS 25f
cw_vcmx VCMX VSS 25f
cw_vbn VBN VSS 25f
cw_vbnc VBNC VSS 25f
cw_vbp VBP VSS 25f
cw_vbpc VBPC VSS 25f
cw_fa FA VSS 10f
cw_fab FAB VSS 10f
cw_zz ZZ VSS 10f
cw_zzb ZZB VSS 10f
cw_pp PP VSS 10f
cw_ppb PPB VSS 10f
cw_mm MM VSS 10f
cw_mmb MMB VSS 10f
.ends stage_lsb
