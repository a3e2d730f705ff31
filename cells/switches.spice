* megaron-pipe: bootstrapped transmission gates (sky130, 1.62..1.98 V)
*
* A TG whose nfet gate G is held at V(A) + k*VDD while on (k ~ 0.85), from a MIM capacitor
* charged to VDD while off. The pfet of the TG takes ENB directly. No device sees more than
* VDD between gate and channel or across its channel in either steady state:
*   off: G = 0, T = VDD, B = 0, Z = VDD            on: G = T = V + kVDD, B = V, Z = V
* Node names: T, B top and bottom plate of the boost capacitor, G boosted gate, Z gate of the
* pfet that joins T to G.
*
* Sequence at EN rise: MGD lets G follow EN up to VDD - Vth; MZA pulls Z to B (still 0), MTG
* joins T to G, the gate reaches VDD, MIN pulls B up to V(A) and lifts T and G by V(A); MZB
* keeps Z on B above VDD - Vth, where MZA gives up. At EN fall: MGD (gate at VDD) empties G into
* the EN driver (the nfet of the local gate: Abo-Gray's cascode with the driver as the lower
* device, so at rest its drain sits at V(A) above its source, not V(A)+VDD); MZ1 lifts Z to VDD,
* MB empties B, MT recharges T to VDD.
*
* A is the level side: B follows A, so the bootstrap draws its charge from A at turn-on.
* EN, ENB: CMOS control and complement (ENB drives the TG pfet and MB).
*
* Parameters: wn, wp TG widths (um, L = 0.15), cw side of the square boost capacitor (um, MIM
* 2 fF/um^2 on (cw+0.15)^2). Helper devices are minimum-ish: they charge 30..60 fF nodes in
* well under 1 ns.

* ---- one bootstrap, one TG ----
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
* G discharge into the EN driver; gate at VDD, so it is off (Vgs = 0) while EN is high
xmgd G VDD EN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xmgd G VDD EN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 A G Y1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 A ENB Y1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn2 A G Y2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp2 A ENB Y2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bsw2
