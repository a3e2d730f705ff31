* megaron-pipe flash2: the 2-bit flash after stage 8. Three comparators on its input with
* thresholds -VR/2, 0, +VR/2 (-0.3, 0, +0.3 V differential):
*   T0 = (VIP - VIN > -0.3), T1 = (VIP - VIN > 0), T2 = (VIP - VIN > +0.3).
* Strobe: CLK (S1). Each T holds from its strobe to the next (the comparator's latch), and like
* every comparator here it reads 0 at each CLK rise until a resolved "above" sets it.
*
* comparator_f is the stage comparator's circuit (cells/comparator.spice, where the choices
* are explained) with the reference pair at half the signal pair's fingers:
*   OP = 1 when (VIP - VIN) > (VRP - VRN)/2.
* References centred on VCM, as for the stages: (VREFP, VREFN) gives +0.3, (VREFN, VREFP) gives
* -0.3, (VCM, VCM) gives 0. No redundancy follows the flash, so it is larger than the stage
* comparator: 3 sigma + systematic <= 30 mV (architecture section 5); here at most
* 10.8 + 3 x 3.6 = 22 mV (T0, T2) and 3 x 2.5 = 8 mV (T1) at tt, ss_cold, ff_hot.
* 37 devices a comparator, 111 in all.

.subckt flash2 VIP VIN VREFP VREFN VCM CLK T0 T1 T2 VDD VSS
xc0 VIP VIN VREFN VREFP CLK T0 t0n VDD VSS comparator_f
xc1 VIP VIN VCM VCM CLK T1 t1n VDD VSS comparator_f
xc2 VIP VIN VREFP VREFN CLK T2 t2n VDD VSS comparator_f
.ends flash2

.subckt comparator_f VIP VIN VRP VRN CLK OP ON VDD VSS
* ---- local clock (as in comparator) ----
xib1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives 12 um of tail fingers (L = 0.3 um) and 2 um of precharge devices
xib2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- input devices: signal 4 fingers, reference 2 fingers (ratio 1/2); L = 2 um: the
* reference pair swings 0.6 V and the signal 0.3 V, and long devices keep the ratio's corner
* spread small (27 mV at L = 1 um, 21 mV here: -10.8, +10.3, -4.7 mV at tt, ss_cold,
* ff_hot); 1.027 um reference fingers centre it ----
xsa da VIP sa VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb db VIN sb VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra db VRP ra VSS sky130_fd_pr__nfet_01v8 w=2.054 l=2 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69
xrb da VRN rb VSS sky130_fd_pr__nfet_01v8 w=2.054 l=2 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69
* tail fingers, one 1/0.3 um finger per 1 um of input: the same degeneration as the stage
* comparator's 0.5/0.15 um fingers, four times the area (their mismatch set the 0.3 V
* threshold's spread: sigma 6.3 mV with 0.5/0.15 um, 3.6 mV with these)
xtsa sa ck VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsb sb ck VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtra ra ck VSS VSS sky130_fd_pr__nfet_01v8 w=2.054 l=0.3 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69
xtrb rb ck VSS VSS sky130_fd_pr__nfet_01v8 w=2.054 l=0.3 nf=2 ad=0.60 as=0.60 pd=4.69 ps=4.69

* ---- regenerative latch: 2/0.3 um devices, four times the stage comparator's nfet area and
* twice its pfet width, for offset (sigma 2.5 mV at the 0 V threshold, 3.6 mV at 0.3 V, tt);
* slower (about 2.4 ns for 1 mV at ss_cold), which the flash can afford: it is read at the
* next CLK rise ----
xna xa xb da VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb xb xa db VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa xa xb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb xb xa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcb xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcc da ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcd db ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- detection, output latch, keeper and outputs: as in comparator ----
xdan ya xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdap ya xa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbn yb xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbp yb xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xla hm ya VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb hn ckb hm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlc hn ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldp hd yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xldn hd yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkn1 hn OP kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 kn ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp1 hn OP kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp2 kp ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoan OP hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoap OP hn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xobn ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobp ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends comparator_f
