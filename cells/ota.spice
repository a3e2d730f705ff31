* megaron-pipe OTA: folded cascode with SC CMFB

* ---- folded cascode, k = number of 80 uA units (1, 2, 4); VDDT feeds the tail (a separate
* pin so benches can measure the tail current; tied to VDD in the OTAs) ----
.subckt ota_fc VIP VIN VOP VON CMC VBN VBNC VBP VBPC VDDT VDD VSS k=1
* tail: 40k uA, L 1 for ro; Vsd 0.30 V at ss -20 C 1.62 V (VCMX 0.20 + Vsg 1.12)
xmt  tail VBP  VDDT VDD sky130_fd_pr__pfet_01v8 w={80*k} l=1 nf={8*k} ad={23.2*k} as={23.2*k} pd={160*k+0.58} ps={160*k+0.58}
* input pair: 20k uA each, weak inversion for gm/ID (15 tt, 17 ss); L 0.5 keeps Cgs at 0.09k pF
* (the summing node's share) and ro 2x the sink's
xmi1 fn1  VIP  tail tail sky130_fd_pr__pfet_01v8 w={40*k} l=0.5 nf={4*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
xmi2 fn2  VIN  tail tail sky130_fd_pr__pfet_01v8 w={40*k} l=0.5 nf={4*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
* nfet sinks: 40k uA each (input + cascode current), L 2 at 1 uA/um: gm/ID 14, gm*ro 100 to 130
* at Vds 0.27 to 0.29 V; with the input's ro they set the folding node, half the output resistance
xmn1 fn1  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w={40*k} l=2 nf={8*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
xmn2 fn2  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w={40*k} l=2 nf={8*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
* nfet cascodes: 20k uA, L 1 at 2 uA/um (gm*ro 130 to 150); the folding-node pole stays far above
* the loop's crossover (phase margin 82 deg or more)
xmc1 VON  VBNC fn1  VSS  sky130_fd_pr__nfet_01v8 w={10*k} l=1 nf={2*k} ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
xmc2 VOP  VBNC fn2  VSS  sky130_fd_pr__nfet_01v8 w={10*k} l=1 nf={2*k} ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
* pfet loads: 10k uA fixed (VBP) + 10k uA CMFB (CMC) per side, L 1 at 0.5 uA/um (Vdsat 0.12 V)
xmp1 pn1  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w={20*k} l=1 nf={2*k} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
xmp2 pn2  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w={20*k} l=1 nf={2*k} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
xmf1 pn1  CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 w={20*k} l=1 nf={2*k} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
xmf2 pn2  CMC  VDD  VDD  sky130_fd_pr__pfet_01v8 w={20*k} l=1 nf={2*k} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
* pfet cascodes: 20k uA, L 1 (gm*ro 250 to 290); at VCM + 0.35 V at ss -20 C they keep Vsd 0.22 V
xmq1 VON  VBPC pn1  VDD  sky130_fd_pr__pfet_01v8 w={40*k} l=1 nf={4*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
xmq2 VOP  VBPC pn2  VDD  sky130_fd_pr__pfet_01v8 w={40*k} l=1 nf={4*k} ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
* differential load 2 x 31k fF (anti-parallel halves, for symmetric bottom plates): 0.125k pF
* per side for the differential mode only. It narrows the amplify loop's noise bandwidth (stage 1
* output noise 404 -> 331 uV rms at 85 C) at the cost of tau 2.8 -> 4.0 ns (budget 8 ns); the
* CMFB loop does not see it
xcd1 VOP  VON  sky130_fd_pr__cap_mim_m3_1 w={sqrt(15.625*k)-0.15} l={sqrt(15.625*k)-0.15}
xcd2 VON  VOP  sky130_fd_pr__cap_mim_m3_1 w={sqrt(15.625*k)-0.15} l={sqrt(15.625*k)-0.15}
.ends ota_fc

* ---- switched-capacitor CMFB. cc, cs: drawn side of the square MIM (um), 2 fF/um^2 with the
* kit's 0.15 um edge growth. wv, wo: nfet width of the transmission gates to VCM and to the
* outputs (pfet twice as wide); both pass mid-rail levels, where a plain TG is weakest (ss -20 C
* 1.62 V: 85 kOhm at 0.9 V for 4/0.15 + 8/0.15, scaling as 1/W): Ron*Cs is 8.5 ns at every
* size, so Cs refreshes in a 95 ns phase (11 time constants; VCM is 0.81 V there, where the TG
* is 6x better), and the output-side Ron*Cs (4.3 ns) keeps its pole at 37 MHz or more, above
* the CMFB loop's crossover (7 to 25 MHz). The bottom plates swing only between VBP and CMC
* (0.4 to 1.0 V): one nfet each, gate at VDD. ----
.subckt ota_cmfb FBP FBN CMC VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS cc=3.01 cs=6.92 wv=4 wo=8
xcc1 CMC FBP sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xcc2 CMC FBN sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xcs1 b1  t1  sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
xcs2 b2  t2  sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
* CK1: Cs top plate to VCM (TG), bottom plate to VBP (nfet, 1 um: 0.4 fC of charge kick)
xa1n t1 CK1  VCM VSS sky130_fd_pr__nfet_01v8 w={wv}   l=0.15 ad={0.29*wv} as={0.29*wv} pd={2*wv+0.58} ps={2*wv+0.58}
xa1p t1 CK1B VCM VDD sky130_fd_pr__pfet_01v8 w={2*wv} l=0.15 ad={0.58*wv} as={0.58*wv} pd={4*wv+0.58} ps={4*wv+0.58}
xa2n t2 CK1  VCM VSS sky130_fd_pr__nfet_01v8 w={wv}   l=0.15 ad={0.29*wv} as={0.29*wv} pd={2*wv+0.58} ps={2*wv+0.58}
xa2p t2 CK1B VCM VDD sky130_fd_pr__pfet_01v8 w={2*wv} l=0.15 ad={0.58*wv} as={0.58*wv} pd={4*wv+0.58} ps={4*wv+0.58}
xb1  b1 CK1  VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2  b2 CK1  VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CK2: Cs across Cc, top plate to the output's sense end (TG), bottom plate to CMC (nfet).
* The bottom-plate nfets open on CK2E, the early amplify phase, before the next stage's strobe:
* Cs then floats and stores no comparator kick. CMC sits at a fixed level, so their channel
* charge is the same every cycle. The output-side TGs open with CK2, after the next stage has
* sampled, so their level-dependent charge never reaches its sample (design review DR-15).
xc1n t1 CK2  FBP VSS sky130_fd_pr__nfet_01v8 w={wo}   l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xc1p t1 CK2B FBP VDD sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.58*wo} as={0.58*wo} pd={4*wo+0.58} ps={4*wo+0.58}
xc2n t2 CK2  FBN VSS sky130_fd_pr__nfet_01v8 w={wo}   l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xc2p t2 CK2B FBN VDD sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.58*wo} as={0.58*wo} pd={4*wo+0.58} ps={4*wo+0.58}
xd1  b1 CK2E CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2  b2 CK2E CMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_cmfb

* FBP/FBN carry the CMFB sense: the far ends of the outputs, joined to VOP/VON one level up.

* ---- stage 1: 320 uA. Cc 20 fF, Cs 100 fF per side. In amplify: Ca 0.5 pF in feedback
* (beta 0.35 with Cin 0.36 pF), 0.58 pF next stage. Over tt, ss -20 C, ff 85 C: 74.2 to 75.0 dB
* at VCM +/- 0.15 V, 68 to 72 dB at +/- 0.35 V; tau 3.7 to 4.2 ns; phase margin 84 deg, CMFB
* 85 to 89 deg; a 0.73 V step settles to 0.12 mV in 31 ns at ss -20 C.
.subckt ota VIP VIN VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS
xfc VIP VIN VOP VON cmc VBN VBNC VBP VBPC VDD VDD VSS ota_fc k=4
xcm FBP FBN cmc VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
.ends ota

* ---- stage 2: 160 uA. Cc 10 fF, Cs 50 fF per side.
.subckt ota_s2 VIP VIN VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS
xfc VIP VIN VOP VON cmc VBN VBNC VBP VBPC VDD VDD VSS ota_fc k=2
xcm FBP FBN cmc VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS ota_cmfb cc=2.09 cs=4.85 wv=2 wo=4
.ends ota_s2

* ---- stages 3 to 8: 80 uA. Cc 5 fF, Cs 25 fF per side (1.43 um: the MIM's minimum is 1 um).
* Stage 8 drives only the flash (65 fF): the fastest loops, 82 deg amplify, 73 deg CMFB.
.subckt ota_lsb VIP VIN VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS
xfc VIP VIN VOP VON cmc VBN VBNC VBP VBPC VDD VDD VSS ota_fc k=1
xcm FBP FBN cmc VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS ota_cmfb cc=1.43 cs=3.39 wv=1 wo=2
.ends ota_lsb
