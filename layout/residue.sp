stage 1 residue gain at a forced d = 0, extracted layout
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../benches/board.spice
.options method=gear klu
.param per=200n

* supply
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

* input +0.1 V in odd conversions, -0.1 V in even ones, changed at 150 ns of each period,
* through 200 ohm a side; conversions 11 and 12 are measured, once the CMFB has settled
vinp inp_src 0 pulse({vcm + 0.05} {vcm - 0.05} 150n 0.2n 0.2n {per - 0.2n} {2*per})
vinn inn_src 0 pulse({vcm - 0.05} {vcm + 0.05} 150n 0.2n 0.2n {per - 0.2n} {2*per})
r_vinp inp_src inp 200
r_vinn inn_src inn 200

* test mode forces d = 0 from the first strobe
vfo force 0 {vdd}
vfh fdh 0 0
vfl fdl 0 {vdd}

* stage 1 into stage 2 into stage 3, digit lines loaded as in the ADC
x1 inp inn vop von vop von vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ force fdh fdl dh dl vdd 0 stage1
x2 vop von r2p r2n r2p r2n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh2 dl2 vdd 0 stage2
x3 r2p r2n r3p r3n r3p r3n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ dh3 dl3 vdd 0 stage_lsb
cw_dh1 dh 0 20f
cw_dl1 dl 0 20f
cw_dh2 dh2 0 20f
cw_dl2 dl2 0 20f
cw_dh3 dh3 0 20f
cw_dl3 dl3 0 20f

.save v(vop) v(von) v(inp) v(inn) v(dh) v(dl) v(vcm) v(p1e) v(p2e) v(vdd)
* 2 ns step cap: gain_err_mv stays within 0.002 mV of a 0.5 ns cap at tt and ss_cold, and the
* run takes 85 % of the time
.tran 0.1n 2410n 0 2n

.control
run
meas tran vhalf find v(vdd) at=100n
let vhalf = vhalf / 2
let vres = v(vop) - v(von)
let vi = v(inp) - v(inn)

* Read the input 1 ns before the P1E fall that ends sampling, and the residue 1 ns before the
* P2E fall that ends amplify. By the middle of its fall the P2E edge has already moved the
* residue by up to 0.4 mV; edge_step_mv is what that does to the step.
meas tran ts11 when v(p1e)=$&vhalf fall=1 td=2050n
meas tran ts12 when v(p1e)=$&vhalf fall=1 td=2250n
meas tran te11 when v(p2e)=$&vhalf fall=1 td=2150n
meas tran te12 when v(p2e)=$&vhalf fall=1 td=2350n
let tv11 = ts11 - 1n
let tv12 = ts12 - 1n
let tr11 = te11 - 1n
let tr12 = te12 - 1n
meas tran v11 find vi at=$&tv11
meas tran v12 find vi at=$&tv12
meas tran r11 find vres at=$&tr11
meas tran r12 find vres at=$&tr12
meas tran r11mid find vres at=$&te11
meas tran r12mid find vres at=$&te12
meas tran h12 find v(dh) at=$&tr12
meas tran l12 find v(dl) at=$&tr12
meas tran vop12 find v(vop) at=$&tr12
meas tran von12 find v(von) at=$&tr12
meas tran vcm12 find v(vcm) at=$&tr12
let gain_err = abs((r11 - r12) - 2 * (v11 - v12)) * 1e3
let offset = (r11 + r12) / 2 * 1e3
let vocm = ((vop12 + von12) / 2 - vcm12) * 1e3
let edge_step = ((r11mid - r12mid) - (r11 - r12)) * 1e3
echo "edge_step_mv = $&edge_step"
echo "gain_err_mv = $&gain_err"
echo "residue_offset_mv = $&offset"
echo "vocm_mv = $&vocm"
echo "dh_v = $&h12"
echo "dl_v = $&l12"
.endc
.end
