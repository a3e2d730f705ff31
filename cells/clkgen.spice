* megaron-pipe clock generator

.subckt clkgen CLK P1 P1B P1E P1EB S1 P2 P2B P2E P2EB S2 VDD VSS

* ---- CLK buffer: ck = CLK, ckb = not CLK; each drives two NAND inputs ----
xcb0n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcb0p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcb1n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcb1p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ================= phase 1 =================
* -- Dn: three inverters, L = 1.7 um, from the loaded P2: n2off rises in time for P1 to start
* 2.79 ns (ff, -20 C) after P2 ends, counting the NAND and the P1 drivers (rule 2.5 ns) --
xn1an n1a P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1ap n1a P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1bn n1b n1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1bp n1b n1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1cn n2off n1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1cp n2off n1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
* -- e1b = NAND(ck, n2off) --
xe1na e1b ck e1m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1nb e1m n2off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1pa e1b ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1pb e1b n2off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* -- e1 = not e1b; f1b = NAND(e1, P1): P1E = e1 AND P1 rises after P1 (it opens with its phase,
* never before) and falls with e1, first; P1E = not f1b (0.4 pF: 6/18 um), P1EB two stages --
xie1n e1 e1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie1p e1 e1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1na f1b e1 f1m VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf1nb f1m P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf1pa f1b e1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf1pb f1b P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xfe1n P1E f1b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfe1p P1E f1b VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xme1n h1 f1b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xme1p h1 f1b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xfb1n P1EB h1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb1p P1EB h1 VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* -- D1: two inverters, L = 1.1 um, from the loaded P1E: P1 falls 1.23 ns after P1E (ff, -20 C) --
xd1an d1a P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1ap d1a P1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1bn d1 d1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1bp d1 d1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* -- x1 = NOR(e1, d1) = not P1 --
xx1na x1 e1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1nb x1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1pa x1 e1 x1m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx1pb x1m d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* -- P1: three stages from x1 (1.5 pF: 20/60 um final, fan-out 4) --
xpa1n pa1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xpa1p pa1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xpb1n pb1 pa1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb1p pb1 pa1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpf1n P1 pb1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpf1p P1 pb1 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* -- P1B: two stages from x1 (skew to P1 0.07 to 0.13 ns) --
xqa1n qa1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqa1p qa1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xqf1n P1B qa1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqf1p P1B qa1 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* -- D2: two inverters, L = 0.75 um, from the loaded P1EB: S1 rises 0.63 ns after P1E falls (ff, -20 C) --
xd2an g1a P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2ap g1a P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2bn g1 g1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2bp g1 g1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
* -- s1b = NAND(ckb, g1); S1 three stages from it (0.3 pF: 5/15 um final) --
xs1na s1b ckb s1m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nb s1m g1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pa s1b ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pb s1b g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1n sa1 s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa1p sa1 s1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xsb1n sb1 sa1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsb1p sb1 sa1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xsf1n S1 sb1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsf1p S1 sb1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ================= phase 2: phase 1 with ck and ckb, 1 and 2 exchanged =================
xn2an n2a P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2ap n2a P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2bn n2b n2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2bp n2b n2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2cn n1off n2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2cp n1off n2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe2na e2b ckb e2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2nb e2m n1off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2pa e2b ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2pb e2b n1off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2n e2 e2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2p e2 e2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2na f2b e2 f2m VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf2nb f2m P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf2pa f2b e2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xf2pb f2b P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xfe2n P2E f2b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfe2p P2E f2b VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xme2n h2 f2b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xme2p h2 f2b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xfb2n P2EB h2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb2p P2EB h2 VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd3an d2a P2E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3ap d2a P2E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3bn d2 d2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3bp d2 d2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xx2na x2 e2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2nb x2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2pa x2 e2 x2m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2pb x2m d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2n pa2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xpa2p pa2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xpb2n pb2 pa2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb2p pb2 pa2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpf2n P2 pb2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpf2p P2 pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xqa2n qa2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqa2p qa2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xqf2n P2B qa2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqf2p P2B qa2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xd4an g2a P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4ap g2a P2EB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4bn g2 g2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4bp g2 g2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2na s2b ck s2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb s2m g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa s2b ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb s2b g2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2n sa2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa2p sa2 s2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xsb2n sb2 sa2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsb2p sb2 sa2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xsf2n S2 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsf2p S2 sb2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends clkgen
