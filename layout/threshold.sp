stage 1 comparator thresholds through the digit outputs, extracted layout
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../benches/board.spice
* The whole ADC's reltol and 2 ns step cap: at ss_cold the readings stay within one step of the
* default tolerances' and the run takes a fifth less time (notes/layout-benches-board.md).
.options method=gear klu reltol=2e-3
.param per=200n

vdd vdd 0 {vdd}

* references: 10 ohm each, 100 nF at the pin
v_vrefp vrefp_src 0 {vrefp}
r_vrefp vrefp_src vrefp 10
c_vrefp vrefp 0 100n
v_vrefn vrefn_src 0 {vrefn}
r_vrefn vrefn_src vrefn 10
c_vrefn vrefn 0 100n
v_vcm vcm_src 0 {vcm}
r_vcm vcm_src vcm 10
c_vcm vcm 0 100n

* bias: 20 uA with the bench mirror's output resistance and the pin's capacitance
vbias_sup vb_sup 0 {vdd}
ib vb_sup ibias 20u
rib vb_sup ibias 10Meg
cib ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vcmx vdd 0 bias

* clock: 1 ns edges into two inverters of kit devices on their own supply
vclk_sup clk_sup 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* Input ramp, one strobe a conversion: 1 mV a strobe over hcount strobes from hstart, then over
* lcount from lstart. The windows are set on the extraction at each corner (told apart by VDD)
* and hold its thresholds with 2 to 4 mV to spare on each side; a strobe costs about 20 s of
* ngspice.
.param step=1m hcount=8 lcount=8
.param hstart = {vdd < 1.7 ? 0.155 : (vdd > 1.9 ? 0.154 : 0.138)}
.param lstart = {vdd < 1.7 ? -0.157 : (vdd > 1.9 ? -0.154 : -0.140)}
.param hfirst = {per/2}
.param hend = {hfirst + hcount*per}
.param jump = {hend - per/4}
.param hlast = {hstart + (hcount - 0.25)*step}
.param lfirst = {hend}
.param lend = {lfirst + lcount*per}
.csparam hlook = {hfirst + per/2}
.csparam llook = {lfirst + per/2}
.csparam period = {per}
vinp inp_src 0 pwl(0 {vcm + hstart/2} {hfirst} {vcm + hstart/2} {jump} {vcm + hlast/2}
+ {jump + 1n} {vcm + lstart/2} {lfirst} {vcm + lstart/2} {lend} {vcm + (lstart + lcount*step)/2})
vinn inn_src 0 pwl(0 {vcm - hstart/2} {hfirst} {vcm - hstart/2} {jump} {vcm - hlast/2}
+ {jump + 1n} {vcm - lstart/2} {lfirst} {vcm - lstart/2} {lend} {vcm - (lstart + lcount*step)/2})
r_vinp inp_src inp 200
r_vinn inn_src inn 200

* normal mode
vfo force 0 0
vfh fdh 0 0
vfl fdl 0 0

* stage 1 into stage 2 into stage 3, digit lines loaded as in the ADC
x1 inp inn r1p r1n r1p r1n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ force fdh fdl dh dl vdd 0 stage1
x2 r1p r1n r2p r2n r2p r2n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh2 dl2 vdd 0 stage2
x3 r2p r2n r3p r3n r3p r3n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ dh3 dl3 vdd 0 stage_lsb
cw_dh1 dh 0 20f
cw_dl1 dl 0 20f
cw_dh2 dh2 0 20f
cw_dl2 dl2 0 20f
cw_dh3 dh3 0 20f
cw_dl3 dl3 0 20f

.save v(dh) v(dl) v(s1) v(inp_src) v(inn_src) v(vrefp) v(vrefn) v(vdd)
.tran 0.1n {lend - per + 50n} 0 2n

.control
run
meas tran vhalf find v(vdd) at=10n
let vhalf = vhalf / 2
meas tran vrp find v(vrefp) at=10n
meas tran vrn find v(vrefn) at=10n
let quarter = (vrp - vrn) / 4
let vid = v(inp_src) - v(inn_src)

* Read the source's input at the strobe before the first "above" of each window. A rise is
* looked for from half a period after the window's first strobe, so a threshold outside the
* window leaves the measure with nothing to find and voids the run.
meas tran th when v(dh)=$&vhalf rise=1 td=$&hlook
meas tran tl when v(dl)=$&vhalf rise=1 td=$&llook
let th_from = th - period
let tl_from = tl - period
meas tran sh when v(s1)=$&vhalf rise=1 td=$&th_from
meas tran sl when v(s1)=$&vhalf rise=1 td=$&tl_from
meas tran vh find vid at=$&sh
meas tran vl find vid at=$&sl

* Print nothing when the rise found belongs to the window's first strobe
if sh > hlook & sl > llook
  let thr_h = (vh - quarter) * 1e3
  let thr_l = (vl + quarter) * 1e3
  let thr_err = max(abs(thr_h), abs(thr_l))
  let delay_h = (th - sh) * 1e9
  let delay_l = (tl - sl) * 1e9
  echo "thr_h_mv = $&thr_h"
  echo "thr_l_mv = $&thr_l"
  echo "digit_delay_h_ns = $&delay_h"
  echo "digit_delay_l_ns = $&delay_l"
  echo "thr_err_mv = $&thr_err"
else
  echo "threshold: a rise came from the first strobe of its window, so no reading"
end
.endc
.end
