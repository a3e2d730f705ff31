* megaron-pipe comparator: StrongARM latch with a signal pair and a reference pair, then a
* latch that starts every decision at "below" and is set only by a resolved "above".
*
* OP = 1 when (VIP - VIN) > (VRP - VRN)/4, decided at CLK rise; ON is its complement.
* Stages connect (VRP, VRN) = (VREFP, VREFN) for DH at +VR/4 and (VREFN, VREFP) for DL at
* -VR/4: a reference pair centred on VCM, like the signal (notes/comparator-reference-cm.md:
* the contract's (VREFP, VCM) / 2 connection misses by up to 140 mV at ss_cold).
* CLK high: evaluate; CLK low: precharge, while the output latch holds the digit.
* At every CLK rise OP goes to 0 (ON to 1) before the StrongARM starts; only "above" sets it.
*
* How the threshold comes out of the device ratio. Each input device has its own clocked tail
* finger (source degeneration, 0.5 um tail per 1 um of input), so each branch current is a
* nearly linear function of its own gate voltage; the reference devices have a quarter of the
* signal devices' fingers, so the pair's currents balance at (VIP - VIN) = (VRP - VRN)/4.
* Every finger of the input devices is 1 um x 0.5 um (nf) so the model bins them alike.
* Residual error of the ratio (large-signal compression of the reference pair, which swings
* 0.6 V) is centred over the corners by the reference width (1.09 um for 1 um).
*
* Node names: ck/ckb local clocks; da/db drains of the input devices (VIP side / VIN side);
* xa/xb StrongARM outputs (xa falls for "above"); ya/yb their low-trip inversions;
* hn the latch node (low = above); sa, sb, ra, rb sources of the input devices.
* 37 devices.

.subckt comparator VIP VIN VRP VRN CLK OP ON VDD VSS

* ---- local clock: the StrongARM runs two gate delays after CLK, so the output latch is
* opened (reset to below) before evaluation starts and closed before precharge begins ----
* first inverter small: it is all the load the comparator puts on CLK (about 2 fF)
xib1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* second inverter drives the tail fingers (4.5 um) and precharge devices (2 um): 0.1 ns at ss
xib2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- input devices: signal 4 fingers, reference 1 finger; L = 0.5 um for matching. Offset
* sigma at tt (tt_mm, 30 seeds): 7.2 mV at the 150 mV threshold, 5.0 mV balanced, mostly
* these and the latch nfets. At the start of integration each signal device carries 77 uA
* (gm/ID 6.6 /V) at tt, 34 uA (10.6 /V) at ss_cold, 124 uA (4.6 /V) at ff_hot ----
xsa da VIP sa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb db VIN sb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra db VRP ra VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.5 ad=0.32 as=0.32 pd=2.76 ps=2.76
xrb da VRN rb VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.5 ad=0.32 as=0.32 pd=2.76 ps=2.76
* tail fingers, one per input device, switched by ck: 0.5 um per 1 um of input degenerates
* each branch (nearly linear current against gate voltage) yet keeps 1 mV decisions at
* 1.2 ns (ss_cold)
xtsa sa ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsb sb ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra ra ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.16 as=0.16 pd=1.67 ps=1.67
xtrb rb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.16 as=0.16 pd=1.67 ps=1.67

* ---- regenerative latch ----
* nfets 2 um: their mismatch is the latch's share of the offset (1 um: 7.2 mV balanced in
* all, 2 um: 6.7 mV; 2/0.3 um slowed the 1 mV decision to 2.0 ns at ss_cold)
xna xa xb da VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb xb xa db VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfets 1 um: regeneration to VDD, light load on xa/xb
xpa xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and input drains to VDD while ck is low (no memory of the last cycle)
xca xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcb xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcc da ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcd db ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- detection: identical low-trip inverters on xa and xb (equal loads: unequal latch stacks
* here moved the threshold by 15 mV, notes/comparator-load-symmetry.md); ya rises only once xa is well below mid-rail, so a
* metastable StrongARM (both outputs near mid-rail) reads "below" ----
xdan ya xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdap ya xa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbn yb xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbp yb xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output latch: hn = not ya while CLK is high (ckb low), held while CLK is low ----
* At CLK rise ya is 0 (xa precharged), so hn is pulled high: OP = 0, "below", one gate delay
* before the StrongARM runs. At CLK fall it closes (ckb high) one gate delay before ck starts
* the precharge, and two before ya can fall.
xla hm ya VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb hn ckb hm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlc hn ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* dummy load on yb equal to ya's, so xa and xb see the same Miller load
xldp hd yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn hd yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper: clocked inverter from OP back to hn, on only while the clock is low (no ratioed fight
* with the reset at ss_cold, where a static keeper held hn at 0.56 V)
xkn1 hn OP kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 kn ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp1 hn OP kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 kp ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- outputs: OP = not hn, ON = not OP; 0.84/1.68 um: 10-90 % edges of 0.16 ns on 10 fF at
* ss_cold; OP returns to 0 0.41 ns after CLK rises (ss_cold) ----
xoan OP hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoap OP hn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xobn ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobp ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
