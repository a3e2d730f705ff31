* megaron-pipe bias

.subckt bias IBIAS VBN VBNC VBP VBPC VCMX VDD VSS
* A: input, low-voltage cascode diode at IBIAS (20 uA)
xna  na    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20  l=2   nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xnca IBIAS VBNC  na  VSS sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
* B': start-up path, uncascoded, 5 uA into a pfet diode
xnb1 pb    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5   l=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb1 pb    pb    VDD VDD sky130_fd_pr__pfet_01v8 w=10  l=1   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
* B: VBNC diode, 5 uA; W/L 0.42/2 runs at Vgs = cascode Vgs + 0.28 V; L near the cascode's keeps
* the process spread to 0.02 V (L 8 gave 0.1 V)
xpb2 VBNC  pb    VDD VDD sky130_fd_pr__pfet_01v8 w=10  l=1   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xnb2 VBNC  VBNC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C: VBP, cascoded pfet diode, 20 uA from an IBIAS copy
xnc1 nc    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20  l=2   nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xncc VBP   VBNC  nc  VSS sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
xpcc VBP   VBPC  pc  VDD sky130_fd_pr__pfet_01v8 w=40  l=1   nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpa  pc    VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=40  l=1   nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* N: VBN, cascoded nfet diode fed by a cascoded pfet copy, 20 uA
xpn  pn    VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=40  l=1   nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpnc VBN   VBPC  pn  VDD sky130_fd_pr__pfet_01v8 w=40  l=1   nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xncn VBN   VBNC  nn  VSS sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
xnn  nn    VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=20  l=2   nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
* D: VBPC, 10 uA (an IBIAS copy; no cascode: VBPC is only 0.13 V at ss -20 C) out of a pfet
* diode W/L 1.2/1 (Vsg = cascode Vsg + 0.27 V)
xnd1 VBPC  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10  l=2   nf=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
xpd  VBPC  VBPC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1   nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
* E: VCMX = Vgs(xnea: 5 uA, W/L 1/2, Vov 0.3 V) - Vgs(xneb: 10 uA, W/L 20/1, weak inversion);
* both nfets, same kind of Vt, so the difference is the overdrive and stays near 0.2 V
xpe  pe    VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=10  l=1   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xpec ea    VBPC  pe  VDD sky130_fd_pr__pfet_01v8 w=10  l=1   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xnea ea    ea    VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneb VDD   ea   VCMX VSS sky130_fd_pr__nfet_01v8 w=20  l=1   nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xnes VCMX  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10  l=2   nf=2 ad=2.9  as=2.9  pd=20.58 ps=20.58
* decoupling: VCMX 2 pF. The other lines carry the eight OTAs' gates (1.2 to 11 pF) and no
* added capacitor, which would only slow the start.
xcx  VCMX  VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends bias
