* megaron-pipe stage 2

.subckt stage2 VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+ PS PSB PSE PSEB SS PA PAB PAE DH DL VDD VSS

* ---- capacitors: 2 units of 0.125 pF each (7.76 um drawn), every unit its own instance;
* top plate on the summing node ----
xcap1 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap2 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp1 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp2 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan1 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan2 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn1 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn2 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ---- sampling (PS) ----
* plain TGs: stage 1 drives its residue through the whole phase (not a moving input), so Ron*C
* only has to settle 0.6 V within it. 17/17 um: Ron <= 31.4 kohm (0.87 V, ss 1.62 V -20 C),
* 7.8 ns on 0.25 pF, 12 time constants in 95 ns
xsp VIP ap bp PS PSB VDD VSS tg2 wn=17 wp=17
xsn VIN an bn PS PSB VDD VSS tg2 wn=17 wp=17
* summing nodes to VCMX (0.2 V): 1 um, about 1.9 kohm on 0.5 pF, still small beside the plain
* TGs. Kept narrow because its charge injection splits with the TGs' Ron, which near mid-rail at
* ss -20 C swings from 1 to 30 kohm with the level (4 um put 0.3 mV on the residue at +/-0.3 V)
xmxp xp PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn xn PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OTA outputs to VCM (a reset of its own 0.32 pF): plain TGs, 4.5/4.5 um, 54 kohm at VCM
* at ss 1.62 V -20 C, 5 time constants in 95 ns
xsho VCM VOP VON PS PSB VDD VSS tg2 wn=4.5 wp=4.5

* ---- amplify (PA and digit) ----
* The feedback TGs and the OTA's CMFB sense sit on FBP/FBN, the far ends of the outputs, which
* the parent joins to VOP/VON; the loop bench cuts both loops there.
* feedback and VCM TGs, in the loop: 1.5/1.5 um, Ron <= 1.06 kohm, 0.27 ns on 0.25 pF (budget 0.8)
xfap FBP ap FA FAB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfan FBN an FA FAB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfbp FBP bp ZZ ZZB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfbn FBN bn ZZ ZZB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
* Ca of both sides to VCM (d = 0): one boost for both TGs, both pass VCM
xva VCM ap an ZZ ZZB VDD VSS bsw2 wn=1.5 wp=1.5 cw=4.5
* VREFP: pfet, gate to VSS, n-well on VREFP: 12 um, 0.31 ns on 0.25 pF at sf 1.62 V -20 C
xrpp bp PPB VREFP VREFP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrpn bn MMB VREFP VREFP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* VREFN: nfet, gate to VDD: 2 um, 0.35 ns on 0.25 pF at ss 1.62 V 85 C
xrnp bp MM VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn bn PP VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- OTA (P-side summing node on its VIN pin) ----
xota xn xp VOP VON FBP FBN VCM VBN VBNC VBP VBPC PS PSB PA PAB PAE VDD VSS ota_s2

* ---- comparators on the stage input; their outputs are the digit ----
xch VIP VIN VREFP VREFN SS DH dhn VDD VSS comparator
xcl VIP VIN VREFN VREFP SS DL dln VDD VSS comparator

* ---- switch control ----
xctl DH DL dln PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS swctl

* ---- estimated wire loads: met3 tracks at 0.13 fF/um (the stage-1 extraction) over a compact
* floorplan of this cell; dropped once the cell is drawn ----
cw_xp xp VSS 15f
cw_xn xn VSS 15f
cw_vop VOP VSS 20f
cw_von VON VSS 20f
cw_fbp FBP VSS 13f
cw_fbn FBN VSS 13f
cw_vip VIP VSS 35f
cw_vin VIN VSS 35f
cw_dh DH VSS 35f
cw_dl DL VSS 35f
cw_ps PS VSS 35f
cw_psb PSB VSS 35f
cw_pse PSE VSS 35f
cw_pseb PSEB VSS 35f
cw_ss SS VSS 35f
cw_pa PA VSS 35f
cw_pab PAB VSS 35f
cw_pae PAE VSS 35f
cw_vrefp VREFP VSS 35f
cw_vrefn VREFN VSS 35f
cw_vcm VCM VSS 35f
cw_vcmx VCMX VSS 35f
cw_vbn VBN VSS 35f
cw_vbnc VBNC VSS 35f
cw_vbp VBP VSS 35f
cw_vbpc VBPC VSS 35f
cw_fa FA VSS 13f
cw_fab FAB VSS 13f
cw_zz ZZ VSS 13f
cw_zzb ZZB VSS 13f
cw_pp PP VSS 13f
cw_ppb PPB VSS 13f
cw_mm MM VSS 13f
cw_mmb MMB VSS 13f
.ends stage2
