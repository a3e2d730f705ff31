* megaron-pipe StrongARM comparator

.subckt comparator VIP VIN VRP VRN CLK OP ON VDD VSS

* local clock
* The StrongARM runs two gate delays after CLK, so the latch is cleared before it resolves.
* The first inverter is small because it is the whole load on CLK (about 2 fF).
xib1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* input pairs
* The reference devices have a quarter of the signal fingers, so OP rises when
* (VIP - VIN) > (VRP - VRN)/4. Stages connect (VREFP, VREFN) for DH and (VREFN, VREFP) for DL,
* so both pairs sit at VCM (notes/comparator-reference-cm.md). Every finger is 1 um wide so the
* model bins them alike, and 1.09 um reference fingers centre the residual error over the
* corners (notes/comparator-ratio.md).
xsa da VIP sa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb db VIN sb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra db VRP ra VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.5 ad=0.32 as=0.32 pd=2.76 ps=2.76
xrb da VRN rb VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.5 ad=0.32 as=0.32 pd=2.76 ps=2.76

* tail fingers, one per input device
* Separate fingers degenerate each branch, which keeps its current nearly linear in its own
* gate voltage.
xtsa sa ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsb sb ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra ra ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.16 as=0.16 pd=1.67 ps=1.67
xtrb rb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.16 as=0.16 pd=1.67 ps=1.67

* regenerative pair
* The 2 um nfets set the latch share of the offset; 2/0.3 um slowed the 1 mV decision to
* 2.0 ns at ss_cold.
xna xa xb da VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb xb xa db VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge outputs and input drains
xca xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcb xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcc da ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcd db ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* low-trip detectors, identical loads on xa and xb
* A metastable StrongARM leaves both near mid-rail, so ya and yb stay low and the latch keeps
* its cleared "below". Unequal loads here moved the threshold by 15 mV
* (notes/comparator-load-symmetry.md).
xdan ya xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdap ya xa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbn yb xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbp yb xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector buffers, ya to set and yb to reset
* The latch and the clear take ya and yb through two inverters each, so the flip of p and n by
* the clear at the next strobe cannot reach xa and xb through their gates. Driven straight from
* ya and yb, it moved the threshold after an "above" (notes/comparator-latch-buffer.md).
* first inverters at minimum size: the only load on ya and yb
xb1an setb ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1ap setb ya VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1bn resetb yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1bp resetb yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* second inverters at minimum size: two latch and two clear gates each
xb2an set setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2ap set setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2bn reset resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2bp reset resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clear: high from CLK rise until either side resolves
* When CLK falls, ckb rises two gate delays before the precharge can pull ya or yb down, so the
* clear stays off and the latch holds the digit through precharge.
xrn1 clr ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 clr set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn3 clr reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 r1 ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 r2 set r1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp3 clr reset r2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch: set through set, reset through reset or by the clear (p high for "above")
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

* outputs, 10-90 % edges of 0.16 ns on 10 fF at ss_cold
* The digit lines of stages 2 to 8 now carry 45 to 55 fF of wire-load estimate; these were
* not resized for it.
xoan OP n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoap OP n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xobn ON p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobp ON p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
