* megaron-pipe switches: bootstrapped and plain TGs, switch control

* ---- one bootstrap, one TG ----
* While on, the nfet gate G sits at V(A) plus about 0.9 VDD from a MIM charged to VDD while off;
* no device sees more than VDD across its channel or oxide.
.subckt bsw A Y EN ENB VDD VSS wn=4 wp=4 cw=8
xcb  T B sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* T charger: pfet, gate G (0 while off), its n-well on T so it blocks when T rises above VDD
xmt  T G VDD T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T to G: pfet, gate Z (VDD while off, V while on: |Vgs| = kVDD)
xmtg G Z T T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Z: to VDD while off; to B while on (MZA starts it at 0, MZB carries it above VDD - Vth)
xmz1 Z EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmza Z EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmzb Z G B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* B: to VSS while off, to A while on (gate G: passes any level)
xmb  B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin B G A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G discharge into the EN driver; gate at VDD, so it is off (Vgs = 0) while EN is high. 2 um:
* at turn-off it empties G and, through MTG, T; twice the minimum cuts its drain-source peak
* (G still high, EN already low) from 1.91 to 1.75 V at ss 1.62 V -20 C (notes/switch-stress.md)
xmgd G VDD EN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the transmission gate
xmn  A G Y VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp  A ENB Y VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bsw

* ---- one bootstrap, two TGs from the same level A (e.g. the two sampling switches of a side) ----
.subckt bsw2 A Y1 Y2 EN ENB VDD VSS wn=4 wp=4 cw=8
xcb  T B sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
xmt  T G VDD T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtg G Z T T sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz1 Z EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmza Z EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmzb Z G B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb  B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin B G A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd G VDD EN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 A G Y1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 A ENB Y1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn2 A G Y2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp2 A ENB Y2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bsw2

* ---- two plain TGs from one level A (no bootstrap) ----
* For levels that are settled and held while they are sampled (stages 2 to 8) and for the
* output reset: gates at the rails, so Ron peaks near mid-rail (0.87 V at ss 1.62 V -20 C).
.subckt tg2 A Y1 Y2 EN ENB VDD VSS wn=1 wp=1
xmn1 A EN Y1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 A ENB Y1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn2 A EN Y2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp2 A ENB Y2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tg2

* ---- switch control of a CFCS stage: amplify phase AND digit ----
* d = DH + DL - 1, decoded one-hot: p = DH (+1), z = DL & !DH (0), m = !DL & !DH (-1).
*   FA = PA & !z   Ca feeds back (d = +1, -1)
*   ZZ = PA & z    Cb feeds back, Ca to VCM (d = 0)
*   PP = PA & p    P side Cb to VREFP, N side Cb to VREFN
*   MM = PA & m    P side Cb to VREFN, N side Cb to VREFP
* Break before make: each output also waits for a clear, a slow NOR of the outputs it conflicts
* with (FA-ZZ, ZZ-PP, ZZ-MM, PP-MM), so a digit that changes during PA opens the old path and
* its boost before the new one closes. At PA rise every output has long been low, so the clears
* are already high and add no delay.
.subckt swctl DH DL DLN PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS
* decode
xz   DH DLN ZD VDD VSS sw_nor2
xm   DH DL MD VDD VSS sw_nor2
xzn  ZD ZDN VDD VSS sw_inv wn=0.42 wp=0.84
* clears
xcf  ZZ FCL VDD VSS sw_inv_slow
xcz  FA PP MM ZCL VDD VSS sw_nor3_slow
xcp  ZZ MM PCL VDD VSS sw_nor2_slow
xcm  ZZ PP MCL VDD VSS sw_nor2_slow
* PA on top of each stack, so the normal make stays one gate from PA
xfa  PA ZDN FCL FAB VDD VSS sw_nand3
xzz  PA ZD ZCL ZZB VDD VSS sw_nand3
xpp  PA DH PCL PPB VDD VSS sw_nand3
xmm  PA MD MCL MMB VDD VSS sw_nand3
* drivers: each output loads two or four boosts (EN) or TG pfets and reference switches (ENB)
xfa2 FAB FA VDD VSS sw_inv wn=1 wp=2
xzz2 ZZB ZZ VDD VSS sw_inv wn=1 wp=2
xpp2 PPB PP VDD VSS sw_inv wn=1 wp=2
xmm2 MMB MM VDD VSS sw_inv wn=1 wp=2
.ends swctl

* ---- gates of the switch control (L = 0.15) ----
.subckt sw_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sw_inv
* NAND2: drives ENB-type nets (TG pfets, reference pfet gates) low; 0.84/1 um gives < 1 ns edges
.subckt sw_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sw_nand2
.subckt sw_nor2 A B Y VDD VSS
xpa p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb Y B p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sw_nor2
* NAND3 for the switch control: 2 um nfets, so PA to the output is as fast as through a NAND2
.subckt sw_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sw_nand3
* slow clear gates: L = 0.5 um, so a clear rises well after the conflicting boost has emptied
.subckt sw_inv_slow A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sw_inv_slow
.subckt sw_nor2_slow A B Y VDD VSS
xpa p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb Y B p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sw_nor2_slow
.subckt sw_nor3_slow A B C Y VDD VSS
xpa p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb p2 B p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc Y C p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sw_nor3_slow
