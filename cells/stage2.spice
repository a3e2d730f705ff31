* megaron-pipe stage2: 1.5-bit CFCS stage, Ca = Cb = 0.25 pF per side.
*
* Residue Vres = 2 Vin - d VR, d = DH + DL - 1 (docs/design.md). Per side, during PS the
* bottom plates of Ca and Cb track the input through plain TGs and the top plates (the
* summing node, OTA input) sit at VCMX; PSE opens the summing node first (bottom-plate
* sampling). During PA, by digit:
*   d = +1: Ca feeds back, Cb to VREFP (P side) / VREFN (N side)
*   d =  0: Cb feeds back, Ca to VCM
*   d = -1: Ca feeds back, Cb to VREFN (P side) / VREFP (N side)
* The OTA's outputs are shorted to VCM during PS. Comparators strobed by SS, on the stage
* input: DH at +VR/4 with (VRP, VRN) = (VREFP, VREFN), DL at -VR/4 with (VREFN, VREFP), the
* comparator's threshold being (VRP - VRN)/4 (docs/design.md).
* Their outputs are DH and DL.
* The circuit of stage1 without the test-mode force, in-loop switch widths half of stage 1's,
* boost capacitors scaled with the TG gates they lift; sampling and output reset by plain TGs.
* Needs cells/switches.spice (bsw, bsw2, tg2, swctl), cells/ota.spice (ota_s2), cells/comparator.spice.
* Node names: ap/bp (an/bn) bottom plates of Ca/Cb of the P (N) side, xp/xn summing nodes.
* OTA pins: the P-side summing node goes to its VIN pin, so the P side feeds back from VOP.

.subckt stage2 VIP VIN VOP VON VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+ PS PSB PSE PSEB SS PA PAB DH DL VDD VSS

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
* feedback and VCM TGs, in the loop: 1.5/1.5 um, Ron <= 1.06 kohm, 0.27 ns on 0.25 pF (budget 0.8)
xfap VOP ap FA FAB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfan VON an FA FAB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfbp VOP bp ZZ ZZB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
xfbn VON bn ZZ ZZB VDD VSS bsw wn=1.5 wp=1.5 cw=4.5
* Ca of both sides to VCM (d = 0): one boost for both TGs, both pass VCM
xva VCM ap an ZZ ZZB VDD VSS bsw2 wn=1.5 wp=1.5 cw=4.5
* VREFP: pfet, gate to VSS, n-well on VREFP: 12 um, 0.31 ns on 0.25 pF at sf 1.62 V -20 C
xrpp bp PPB VREFP VREFP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrpn bn MMB VREFP VREFP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* VREFN: nfet, gate to VDD: 2 um, 0.35 ns on 0.25 pF at ss 1.62 V 85 C
xrnp bp MM VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn bn PP VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- OTA (P-side summing node on its VIN pin) ----
xota xn xp VOP VON VCM VBN VBNC VBP VBPC PS PSB PA PAB VDD VSS ota_s2

* ---- comparators on the stage input; their outputs are the digit ----
xch VIP VIN VREFP VREFN SS DH dhn VDD VSS comparator
xcl VIP VIN VREFN VREFP SS DL dln VDD VSS comparator

* ---- switch control ----
xctl DH DL dln PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS swctl
.ends stage2
