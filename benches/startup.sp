megaron-pipe startup: output CM from both rails
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.options method=gear klu reltol=2e-3

vdd vdd 0 {vdd}

* drive the references through 10 ohm, 100 nF at each pin
v_vrefp vrefp_src 0 {vrefp}
r_vrefp vrefp_src vrefp 10
c_vrefp vrefp 0 100n ic={vrefp}
v_vrefn vrefn_src 0 {vrefn}
r_vrefn vrefn_src vrefn 10
c_vrefn vrefn 0 100n ic={vrefn}
v_vcm vcm_src 0 {vcm}
r_vcm vcm_src vcm 10
c_vcm vcm 0 100n ic={vcm}

* buffer the clock as the board does: 1 ns edges into two inverters on their own supply
vclk_sup clk_sup 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {100n-1n} 200n)
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
.include $ROOT/benches/board.spice
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* hold the input at +0.1 V differential, 200 ohm a side
vinp inp_src 0 {vcm+0.05}
vinn inn_src 0 {vcm-0.05}

* Each chain is stage 1, stage 2 and two stage_lsb, phased and loaded as in the ADC, with a
* bias cell and a 20 uA bias input of its own. The last stage_lsb is only a load.

* ---- chain z, outputs from 0 V ----
ibz vdd ibiasz 20u
ribz vdd ibiasz 10Meg
cibz ibiasz 0 2p
xbiasz ibiasz vbnz vbncz vbpz vbpcz vcmxz vdd 0 bias
r_inpz inp_src inpz 200
r_innz inn_src innz 200
x1z inpz innz r1pz r1nz r1pz r1nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p1 p1b p1e p1eb s1 p2 p2b p2e
+ 0 0 0 dh1z dl1z vdd 0 stage1
x2z r1pz r1nz r2pz r2nz r2pz r2nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh2z dl2z vdd 0 stage2
x3z r2pz r2nz r3pz r3nz r3pz r3nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p1 p1b p1e p1eb s1 p2 p2b p2e
+ dh3z dl3z vdd 0 stage_lsb
x4z r3pz r3nz r4pz r4nz r4pz r4nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh4z dl4z vdd 0 stage_lsb
* load each digit line with the ADC's 20 fF of wiring
cdh1z dh1z 0 20f
cdl1z dl1z 0 20f
cdh2z dh2z 0 20f
cdl2z dl2z 0 20f
cdh3z dh3z 0 20f
cdl3z dl3z 0 20f
cdh4z dh4z 0 20f
cdl4z dl4z 0 20f
.ic v(r1pz)=0 v(r1nz)=0 v(r2pz)=0 v(r2nz)=0 v(r3pz)=0 v(r3nz)=0 v(r4pz)=0 v(r4nz)=0

* ---- chain v, outputs from VDD ----
ibv vdd ibiasv 20u
ribv vdd ibiasv 10Meg
cibv ibiasv 0 2p
xbiasv ibiasv vbnv vbncv vbpv vbpcv vcmxv vdd 0 bias
r_inpv inp_src inpv 200
r_innv inn_src innv 200
x1v inpv innv r1pv r1nv r1pv r1nv vrefp vrefn vcm vcmxv vbnv vbncv vbpv vbpcv p1 p1b p1e p1eb s1 p2 p2b p2e
+ 0 0 0 dh1v dl1v vdd 0 stage1
x2v r1pv r1nv r2pv r2nv r2pv r2nv vrefp vrefn vcm vcmxv vbnv vbncv vbpv vbpcv p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh2v dl2v vdd 0 stage2
x3v r2pv r2nv r3pv r3nv r3pv r3nv vrefp vrefn vcm vcmxv vbnv vbncv vbpv vbpcv p1 p1b p1e p1eb s1 p2 p2b p2e
+ dh3v dl3v vdd 0 stage_lsb
x4v r3pv r3nv r4pv r4nv r4pv r4nv vrefp vrefn vcm vcmxv vbnv vbncv vbpv vbpcv p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh4v dl4v vdd 0 stage_lsb
* load each digit line with the ADC's 20 fF of wiring
cdh1v dh1v 0 20f
cdl1v dl1v 0 20f
cdh2v dh2v 0 20f
cdl2v dl2v 0 20f
cdh3v dh3v 0 20f
cdl3v dl3v 0 20f
cdh4v dh4v 0 20f
cdl4v dl4v 0 20f
.ic v(r1pv)={vdd} v(r1nv)={vdd} v(r2pv)={vdd} v(r2nv)={vdd} v(r3pv)={vdd} v(r3nv)={vdd}
+ v(r4pv)={vdd} v(r4nv)={vdd}

.save v(vdd) v(vcm) v(p1e) v(p2e) v(r1pz) v(r1nz) v(r2pz) v(r2nz) v(r3pz) v(r3nz)
.save v(r1pv) v(r1nv) v(r2pv) v(r2nv) v(r3pv) v(r3nv) v(vcmxz) v(vbnz) v(vbpz) v(vcmxv) v(vbnv) v(vbpv)

.control
* start every node but the outputs from 0 V
tran 0.1n 2205n 0 4n uic

* Each stage is read over the second half of its 11th amplify phase (P2 for stage 1 and
* stage_lsb, P1 for stage 2), up to 0.5 ns before the early phase falls and its next stage
* samples. The switches that open on that edge move the output CM by 2 to 4 mV.
meas tran vhalf find v(vdd) at=100n
let vhalf = vhalf/2
meas tran tp1 when v(p1e)=$&vhalf fall=1 td=2000n
meas tran tp2 when v(p2e)=$&vhalf fall=1 td=2100n
let from1 = tp1 - 50n
let to1 = tp1 - 0.5n
let from2 = tp2 - 50n
let to2 = tp2 - 0.5n

* read the CM error of each case
let voc = (v(r1pz) + v(r1nz))/2 - v(vcm)
meas tran hi_s1z max voc from=$&from2 to=$&to2
meas tran lo_s1z min voc from=$&from2 to=$&to2
let voc = (v(r1pv) + v(r1nv))/2 - v(vcm)
meas tran hi_s1v max voc from=$&from2 to=$&to2
meas tran lo_s1v min voc from=$&from2 to=$&to2
let voc = (v(r2pz) + v(r2nz))/2 - v(vcm)
meas tran hi_s2z max voc from=$&from1 to=$&to1
meas tran lo_s2z min voc from=$&from1 to=$&to1
let voc = (v(r2pv) + v(r2nv))/2 - v(vcm)
meas tran hi_s2v max voc from=$&from1 to=$&to1
meas tran lo_s2v min voc from=$&from1 to=$&to1
let voc = (v(r3pz) + v(r3nz))/2 - v(vcm)
meas tran hi_lsbz max voc from=$&from2 to=$&to2
meas tran lo_lsbz min voc from=$&from2 to=$&to2
let voc = (v(r3pv) + v(r3nv))/2 - v(vcm)
meas tran hi_lsbv max voc from=$&from2 to=$&to2
meas tran lo_lsbv min voc from=$&from2 to=$&to2
let cm_err_s1z_mv = 1000*max(abs(hi_s1z), abs(lo_s1z))
let cm_err_s1v_mv = 1000*max(abs(hi_s1v), abs(lo_s1v))
let cm_err_s2z_mv = 1000*max(abs(hi_s2z), abs(lo_s2z))
let cm_err_s2v_mv = 1000*max(abs(hi_s2v), abs(lo_s2v))
let cm_err_lsbz_mv = 1000*max(abs(hi_lsbz), abs(lo_lsbz))
let cm_err_lsbv_mv = 1000*max(abs(hi_lsbv), abs(lo_lsbv))
echo "cm_err_s1z_mv = $&cm_err_s1z_mv"
echo "cm_err_s1v_mv = $&cm_err_s1v_mv"
echo "cm_err_s2z_mv = $&cm_err_s2z_mv"
echo "cm_err_s2v_mv = $&cm_err_s2v_mv"
echo "cm_err_lsbz_mv = $&cm_err_lsbz_mv"
echo "cm_err_lsbv_mv = $&cm_err_lsbv_mv"

* print the worst case and the bias levels
compose cme values cm_err_s1z_mv cm_err_s1v_mv cm_err_s2z_mv cm_err_s2v_mv cm_err_lsbz_mv cm_err_lsbv_mv
let cm_error_mv = vecmax(cme)
echo "cm_error_mv = $&cm_error_mv"
meas tran vcmx_end find v(vcmxz) at=$&to2
meas tran vbn_end find v(vbnz) at=$&to2
meas tran vbp_end find v(vbpz) at=$&to2
.endc
.end
