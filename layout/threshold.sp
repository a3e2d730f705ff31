stage 1 comparator thresholds through the digit outputs, extracted layout
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.options method=gear

* supplies, references and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* the stage held in sampling (outputs reset to VCM), strobed every 10 ns
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp1e  p1e  0 {vdd}
vp1eb p1eb 0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vs1   s1   0 pulse(0 {vdd} 9n 0.2n 0.2n 4.8n 10n)

* differential input: 1 mV a strobe over 30 strobes about DH near +VR/4, then 30 about DL near
* -VR/4. Each window holds the schematic's and the extraction's threshold at that corner (tt,
* ss_cold, ff_hot told apart by VDD) with at least 10 mV to spare on each side.
.param hstart = {vdd < 1.7 ? 0.143 : (vdd > 1.9 ? 0.132 : 0.123)}
.param lstart = {vdd < 1.7 ? -0.169 : (vdd > 1.9 ? -0.161 : -0.153)}
vid vid 0 pwl(0 {hstart} 299.9n {hstart + 0.02999} 300n {lstart} 600n {lstart + 0.03})
einp inp 0 vol='v(vcm) + v(vid)/2'
einn inn 0 vol='v(vcm) - v(vid)/2'
vfo force 0 0
vfh fdh 0 0
vfl fdl 0 0

x1 inp inn vop von vop von vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ force fdh fdl dh dl vdd 0 stage1
cl1 vop 0 0.5p
cl2 von 0 0.5p

.save v(dh) v(dl) v(vid) v(s1) v(vrefp) v(vrefn) v(vdd)
.tran 0.1n 600n 0 0.5n

.control
run
meas tran vhalf find v(vdd) at=10n
let vhalf = vhalf / 2
meas tran vrp find v(vrefp) at=10n
meas tran vrn find v(vrefn) at=10n
let quarter = (vrp - vrn) / 4

* first strobe that reads "above": the input at that strobe's rise is the threshold (1 mV steps)
* A threshold outside its window leaves no rise after the window's first strobe, so the
* measure fails and voids the run instead of reading the window's end.
meas tran th when v(dh)=$&vhalf rise=1 td=20n
meas tran tl when v(dl)=$&vhalf rise=1 td=320n
let sh = floor((th - 9n) / 10n) * 10n + 9n
let sl = floor((tl - 9n) / 10n) * 10n + 9n
meas tran vh find v(vid) at=$&sh
meas tran vl find v(vid) at=$&sl
let thr_h = (vh - quarter) * 1e3
let thr_l = (vl + quarter) * 1e3
let thr_err = max(abs(thr_h), abs(thr_l))
echo "thr_h_mv = $&thr_h"
echo "thr_l_mv = $&thr_l"
echo "thr_err_mv = $&thr_err"
.endc
.end
