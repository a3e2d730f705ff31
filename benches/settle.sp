megaron-pipe settle: stage-1 residue at the end of amplify, stage 2 as its load
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include $ROOT/benches/board.spice
* KLU halves the run, but alone it found no operating point at 85 C: the bootstrap and CMFB
* capacitor nodes float at DC. rshunt puts 1 Tohm from every node to ground (at most 1.6 pA),
* and at -20 C error_lsb is that of the SPARSE run without it (notes/settle-board-stage3.md).
.options method=gear klu rshunt=1e12

vdd vdd 0 {vdd}
vzero zero 0 0

* clock: 1 ns edges into two inverters of kit devices, held low from 1950 ns so the judged
* conversion's amplify phase (P2) lasts 400 ns more
vclk_sup clk_sup 0 {vdd}
vclkr clk_reg 0 pulse(0 {vdd} 0 1n 1n {100n-1n} 200n)
bclk clk_src 0 v = time < 1950n ? v(clk_reg) : 0
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4

* phases for the three chains from one clock generator
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* bias: one cell a chain, as one stage 1 and its stage 2 see it. Three stage-1 OTAs on one
* bias cell kick its lines three times as hard, and the lines' slow recovery (about 150 ns)
* then moves the long-phase reference (notes/stage-settle-bias.md).
vbias_sup vb_sup 0 {vdd}
ibp vb_sup ibiasp 20u
ribp vb_sup ibiasp 10Meg
cibp ibiasp 0 2p
xbiasp ibiasp vbnp vbncp vbpp vbpcp vcmxp vdd 0 bias
ibz vb_sup ibiasz 20u
ribz vb_sup ibiasz 10Meg
cibz ibiasz 0 2p
xbiasz ibiasz vbnz vbncz vbpz vbpcz vcmxz vdd 0 bias
ibm vb_sup ibiasm 20u
ribm vb_sup ibiasm 10Meg
cibm ibiasm 0 2p
xbiasm ibiasm vbnm vbncm vbpm vbpcm vcmxm vdd 0 bias

* references: 10 ohm each with 100 nF at the pin, a set for each chain so that the chains
* do not load one another through them
v_vrefpp vrefp_srcp 0 {vrefp}
r_vrefpp vrefp_srcp vrefpp 10
c_vrefpp vrefpp 0 100n
v_vrefnp vrefn_srcp 0 {vrefn}
r_vrefnp vrefn_srcp vrefnp 10
c_vrefnp vrefnp 0 100n
v_vcmp vcm_srcp 0 {vcm}
r_vcmp vcm_srcp vcmp 10
c_vcmp vcmp 0 100n
v_vrefpz vrefp_srcz 0 {vrefp}
r_vrefpz vrefp_srcz vrefpz 10
c_vrefpz vrefpz 0 100n
v_vrefnz vrefn_srcz 0 {vrefn}
r_vrefnz vrefn_srcz vrefnz 10
c_vrefnz vrefnz 0 100n
v_vcmz vcm_srcz 0 {vcm}
r_vcmz vcm_srcz vcmz 10
c_vcmz vcmz 0 100n
v_vrefpm vrefp_srcm 0 {vrefp}
r_vrefpm vrefp_srcm vrefpm 10
c_vrefpm vrefpm 0 100n
v_vrefnm vrefn_srcm 0 {vrefn}
r_vrefnm vrefn_srcm vrefnm 10
c_vrefnm vrefnm 0 100n
v_vcmm vcm_srcm 0 {vcm}
r_vcmm vcm_srcm vcmm 10
c_vcmm vcmm 0 100n

* inputs through 200 ohm a side: the prepared conversion from 1550 ns, the judged one from
* 1750 ns (each sampled 150 ns later); d = +1, 0, -1
vinpp inp_srcp 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm - 0.29} 1750n {vcm - 0.29} 1750.2n {vcm + 0.29})
vinnp inn_srcp 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm + 0.29} 1750n {vcm + 0.29} 1750.2n {vcm - 0.29})
vinpz inp_srcz 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm - 0.29} 1750n {vcm - 0.29} 1750.2n {vcm + 0.06})
vinnz inn_srcz 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm + 0.29} 1750n {vcm + 0.29} 1750.2n {vcm - 0.06})
vinpm inp_srcm 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm + 0.29} 1750n {vcm + 0.29} 1750.2n {vcm - 0.29})
vinnm inn_srcm 0 pwl(0 {vcm} 1550n {vcm}
+ 1550.2n {vcm - 0.29} 1750n {vcm - 0.29} 1750.2n {vcm + 0.29})
r_vinpp inp_srcp inpp 200
r_vinnp inn_srcp innp 200
r_vinpz inp_srcz inpz 200
r_vinnz inn_srcz innz 200
r_vinpm inp_srcm inpm 200
r_vinnm inn_srcm innm 200

* the three chains: stage 1 (P1 samples, P2 amplifies) into stage 2 into stage 3, digit lines
* loaded as in the ADC
x1p inpp innp r1pp r1np r1pp r1np vrefpp vrefnp vcmp vcmxp vbnp vbncp vbpp vbpcp
+ p1 p1b p1e p1eb s1 p2 p2b p2e zero zero zero dh1p dl1p vdd 0 stage1
x2p r1pp r1np r2pp r2np r2pp r2np vrefpp vrefnp vcmp vcmxp vbnp vbncp vbpp vbpcp
+ p2 p2b p2e p2eb s2 p1 p1b p1e dh2p dl2p vdd 0 stage2
x3p r2pp r2np r3pp r3np r3pp r3np vrefpp vrefnp vcmp vcmxp vbnp vbncp vbpp vbpcp
+ p1 p1b p1e p1eb s1 p2 p2b p2e dh3p dl3p vdd 0 stage_lsb
cw_dh1p dh1p 0 20f
cw_dl1p dl1p 0 20f
cw_dh2p dh2p 0 20f
cw_dl2p dl2p 0 20f
cw_dh3p dh3p 0 20f
cw_dl3p dl3p 0 20f
x1z inpz innz r1pz r1nz r1pz r1nz vrefpz vrefnz vcmz vcmxz vbnz vbncz vbpz vbpcz
+ p1 p1b p1e p1eb s1 p2 p2b p2e zero zero zero dh1z dl1z vdd 0 stage1
x2z r1pz r1nz r2pz r2nz r2pz r2nz vrefpz vrefnz vcmz vcmxz vbnz vbncz vbpz vbpcz
+ p2 p2b p2e p2eb s2 p1 p1b p1e dh2z dl2z vdd 0 stage2
x3z r2pz r2nz r3pz r3nz r3pz r3nz vrefpz vrefnz vcmz vcmxz vbnz vbncz vbpz vbpcz
+ p1 p1b p1e p1eb s1 p2 p2b p2e dh3z dl3z vdd 0 stage_lsb
cw_dh1z dh1z 0 20f
cw_dl1z dl1z 0 20f
cw_dh2z dh2z 0 20f
cw_dl2z dl2z 0 20f
cw_dh3z dh3z 0 20f
cw_dl3z dl3z 0 20f
x1m inpm innm r1pm r1nm r1pm r1nm vrefpm vrefnm vcmm vcmxm vbnm vbncm vbpm vbpcm
+ p1 p1b p1e p1eb s1 p2 p2b p2e zero zero zero dh1m dl1m vdd 0 stage1
x2m r1pm r1nm r2pm r2nm r2pm r2nm vrefpm vrefnm vcmm vcmxm vbnm vbncm vbpm vbpcm
+ p2 p2b p2e p2eb s2 p1 p1b p1e dh2m dl2m vdd 0 stage2
x3m r2pm r2nm r3pm r3nm r3pm r3nm vrefpm vrefnm vcmm vcmxm vbnm vbncm vbpm vbpcm
+ p1 p1b p1e p1eb s1 p2 p2b p2e dh3m dl3m vdd 0 stage_lsb
cw_dh1m dh1m 0 20f
cw_dl1m dl1m 0 20f
cw_dh2m dh2m 0 20f
cw_dl2m dl2m 0 20f
cw_dh3m dh3m 0 20f
cw_dl3m dl3m 0 20f

.save v(p2e) v(vdd) v(r1pp) v(r1np) v(r1pz) v(r1nz) v(r1pm) v(r1nm)
.save v(dh1p) v(dl1p) v(dh1z) v(dl1z) v(dh1m) v(dl1m)
.save v(x2p.ap) v(x2p.an) v(x2z.ap) v(x2z.an) v(x2m.ap) v(x2m.an)
.tran 0.1n 2400n 0 0.5n

.control
run

* usual end of the judged amplify: P2E's fall one period after the previous conversion's
meas tran vhalf find v(vdd) at=100n
let vhalf = vhalf / 2
meas tran tfe when v(p2e)=$&vhalf fall=1 td=1790n
let tend = tfe + 200n
let tend_ns = tend * 1e9
echo "tend_ns = $&tend_ns"

let dp = v(r1pp) - v(r1np)
let dz = v(r1pz) - v(r1nz)
let dm = v(r1pm) - v(r1nm)
meas tran rp find dp at=$&tend
meas tran rpl find dp at=2399.9n
meas tran rz find dz at=$&tend
meas tran rzl find dz at=2399.9n
meas tran rm find dm at=$&tend
meas tran rml find dm at=2399.9n
let ep = (rp - rpl) / 1.171875m
let ez = (rz - rzl) / 1.171875m
let em = (rm - rml) / 1.171875m
let worst = abs(ep)
if abs(ez) > worst
  let worst = abs(ez)
end
if abs(em) > worst
  let worst = abs(em)
end
echo "err_lsb_p = $&ep"
echo "err_lsb_z = $&ez"
echo "err_lsb_m = $&em"
echo "res_p_v = $&rp"
echo "res_z_v = $&rz"
echo "res_m_v = $&rm"
echo "error_lsb = $&worst"

* stage 2's sampled level
let sp = v(x2p.ap) - v(x2p.an)
let sz = v(x2z.ap) - v(x2z.an)
let sm = v(x2m.ap) - v(x2m.an)
meas tran qp find sp at=$&tend
meas tran qpl find sp at=2399.9n
meas tran qz find sz at=$&tend
meas tran qzl find sz at=2399.9n
meas tran qm find sm at=$&tend
meas tran qml find sm at=2399.9n
let worst = abs(qp - qpl)
if abs(qz - qzl) > worst
  let worst = abs(qz - qzl)
end
if abs(qm - qml) > worst
  let worst = abs(qm - qml)
end
let worst = worst / 1.171875m
echo "samp_err_lsb = $&worst"
.endc
.end
