* megaron-pipe 2-bit flash

* T0, T1, T2 rise above -VR/2, 0 and +VR/2 (differential). References are centred on VCM as in
* the stages: (VREFN, VREFP) for T0, (VCM, VCM) for T1, (VREFP, VREFN) for T2.
.subckt flash2 VIP VIN VREFP VREFN VCM CLK T0 T1 T2 VDD VSS
xc0 VIP VIN VREFN VREFP CLK T0 t0n VDD VSS comparator_f
xc1 VIP VIN VCM VCM CLK T1 t1n VDD VSS comparator_f
xc2 VIP VIN VREFP VREFN CLK T2 t2n VDD VSS comparator_f
.ends flash2

* stage comparator with a half-ratio reference pair
* OP rises when (VIP - VIN) > (VRP - VRN)/2. No redundancy follows the flash, so every device
* is larger than in comparator, for matching.
.subckt comparator_f VIP VIN VRP VRN CLK OP ON VDD VSS

* local clock
xib1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* input pairs
* L = 2 um keeps the ratio's corner spread small because the reference pair swings 0.6 V
* (27 mV over tt, ss_cold and ff_hot at L = 1 um, 21 mV here, 31 mV with the crossed corners);
* 1.027 um reference fingers centre it.
xsa da VIP sa VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb db VIN sb VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra db VRP ra VSS sky130_fd_pr__nfet_01v8 w=2.054 l=2 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69
xrb da VRN rb VSS sky130_fd_pr__nfet_01v8 w=2.054 l=2 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69

* tail fingers, 1/0.3 um per 1 um of input
* Four times the area of the stage comparator's fingers, whose mismatch set the spread of the
* 0.3 V thresholds (sigma 6.3 mV against 3.6 mV here).
xtsa sa ck VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsb sb ck VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtra ra ck VSS VSS sky130_fd_pr__nfet_01v8 w=2.054 l=0.3 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69
xtrb rb ck VSS VSS sky130_fd_pr__nfet_01v8 w=2.054 l=0.3 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69

* regenerative pair, 2/0.3 um for offset
* Slower than the stage comparator (about 2.4 ns for 1 mV at ss_cold), which the flash can
* afford because it is read at the next CLK rise.
xna xa xb da VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb xb xa db VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge outputs and input drains
xca xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcb xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcc da ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcd db ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* low-trip detectors, buffers, clear, SR latch and outputs as in comparator
xdan ya xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdap ya xa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbn yb xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbp yb xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector buffers at minimum size, ya to set and yb to reset
xb1an setb ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1ap setb ya VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1bn resetb yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1bp resetb yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2an set setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2ap set setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2bn reset resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2bp reset resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clear
xrn1 clr ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 clr set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn3 clr reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 r1 ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 r2 set r1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp3 clr reset r2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch
xpn1 p reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn2 p clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn3 p n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp1 p1 n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp2 p2 clr p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp3 p reset p2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn1 n set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn2 n p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnp1 n1 p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnp2 n set n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* outputs
xoan OP n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoap OP n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xobn ON p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobp ON p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator_f
