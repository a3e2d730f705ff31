stage 1 residue gain at a forced d = 0, extracted layout
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.options method=gear
.param per=200n

* supplies, references and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* phases as the clock generator gives them: P1 samples, P2 amplifies
vp1   p1   0 pulse(0 {vdd} 3.5n 0.2n 0.2n 97.3n {per})
vp1b  p1b  0 pulse({vdd} 0 3.5n 0.2n 0.2n 97.3n {per})
vp1e  p1e  0 pulse(0 {vdd} 3.5n 0.2n 0.2n 96.3n {per})
vp1eb p1eb 0 pulse({vdd} 0 3.5n 0.2n 0.2n 96.3n {per})
vs1   s1   0 pulse(0 {vdd} 100.5n 0.2n 0.2n 99.3n {per})
vp2   p2   0 pulse(0 {vdd} 103.5n 0.2n 0.2n 97.3n {per})
vp2b  p2b  0 pulse({vdd} 0 103.5n 0.2n 0.2n 97.3n {per})

* input +0.1 V in odd conversions, -0.1 V in even ones, changed at 150 ns of each period;
* conversions 11 and 12 are measured, once the CMFB has settled from power-up
vid vid 0 pulse(0.1 -0.1 150n 0.2n 0.2n 199.8n 400n)
einp inp 0 vol='v(vcm) + v(vid)/2'
einn inn 0 vol='v(vcm) - v(vid)/2'

* test mode forces d = 0 from the first strobe
vfo force 0 {vdd}
vfh fdh 0 0
vfl fdl 0 {vdd}

x1 inp inn vop von vop von vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ force fdh fdl dh dl vdd 0 stage1
cl1 vop 0 0.5p
cl2 von 0 0.5p

.save v(vop) v(von) v(inp) v(inn) v(dh) v(dl) v(vcm)
.tran 0.1n 2400n 0 0.5n

.control
run
let vres = v(vop) - v(von)
let vi = v(inp) - v(inn)
meas tran r11 find vres at=2199.9n
meas tran r12 find vres at=2399.9n
meas tran v11 find vi at=2100n
meas tran v12 find vi at=2300n
meas tran h12 find v(dh) at=2399.9n
meas tran l12 find v(dl) at=2399.9n
meas tran vop12 find v(vop) at=2399.9n
meas tran von12 find v(von) at=2399.9n
meas tran vcm12 find v(vcm) at=2399.9n
let gain_err = abs((r11 - r12) - 2 * (v11 - v12)) * 1e3
let offset = (r11 + r12) / 2 * 1e3
let vocm = ((vop12 + von12) / 2 - vcm12) * 1e3
echo "gain_err_mv = $&gain_err"
echo "residue_offset_mv = $&offset"
echo "vocm_mv = $&vocm"
echo "dh_v = $&h12"
echo "dl_v = $&l12"
.endc
.end
