megaron-pipe settle: stage-1 residue at the end of amplify, stage 2 as its load
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.options method=gear

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* one bias cell a chain, as one stage 1 and its stage 2 see it: three stage-1 OTAs on one bias
* cell kick its lines three times as hard, and the lines' slow recovery (about 150 ns) then moves
* the long-phase reference (notes/stage-settle-bias.md)
ibp vddb ibiasp 20u
ibz vddb ibiasz 20u
ibm vddb ibiasm 20u
xbiasp ibiasp vbnp vbncp vbpp vbpcp vcmxp vddb 0 bias
xbiasz ibiasz vbnz vbncz vbpz vbpcz vcmxz vddb 0 bias
xbiasm ibiasm vbnm vbncm vbpm vbpcm vcmxm vddb 0 bias
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vzero zero 0 0

* clock: 1 ns edges into two inverters of kit devices, held low from 1950 ns so the judged
* conversion's amplify phase (P2) lasts 400 ns more
vclk_sup clk_sup 0 {vdd}
vclkr clk_reg 0 pulse(0 {vdd} 0 1n 1n {100n-1n} 200n)
bclk clk_src 0 v = time < 1950n ? v(clk_reg) : 0
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
.include $ROOT/benches/board.spice

* phases for the three chains from one clock generator, as in the ADC
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* inputs: the prepared conversion from 1550 ns, the judged one from 1750 ns (each sampled 150 ns later)
vidp idp 0 pwl(0 0 1550n 0 1550.2n -0.58 1750n -0.58 1750.2n 0.58)
vidz idz 0 pwl(0 0 1550n 0 1550.2n -0.58 1750n -0.58 1750.2n 0.12)
vidm idm 0 pwl(0 0 1550n 0 1550.2n 0.58 1750n 0.58 1750.2n -0.58)
einpp inpp 0 vol='v(vcm) + v(idp)/2'
einnp innp 0 vol='v(vcm) - v(idp)/2'
einpz inpz 0 vol='v(vcm) + v(idz)/2'
einnz innz 0 vol='v(vcm) - v(idz)/2'
einpm inpm 0 vol='v(vcm) + v(idm)/2'
einnm innm 0 vol='v(vcm) - v(idm)/2'

* the three chains: stage 1 (odd: P1 set samples, P2 amplifies), stage 2 (even), stage 3's C
x1p inpp innp r1pp r1np r1pp r1np vrefp vrefn vcm vcmxp vbnp vbncp vbpp vbpcp p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1p dl1p vdd 0 stage1
x2p r1pp r1np r2pp r2np r2pp r2np vrefp vrefn vcm vcmxp vbnp vbncp vbpp vbpcp p2 p2b p2e p2eb s2 p1 p1b
+ dh2p dl2p vdd 0 stage2
c3pp r2pp 0 0.25p
c3np r2np 0 0.25p
x1z inpz innz r1pz r1nz r1pz r1nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1z dl1z vdd 0 stage1
x2z r1pz r1nz r2pz r2nz r2pz r2nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p2 p2b p2e p2eb s2 p1 p1b
+ dh2z dl2z vdd 0 stage2
c3pz r2pz 0 0.25p
c3nz r2nz 0 0.25p
x1m inpm innm r1pm r1nm r1pm r1nm vrefp vrefn vcm vcmxm vbnm vbncm vbpm vbpcm p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1m dl1m vdd 0 stage1
x2m r1pm r1nm r2pm r2nm r2pm r2nm vrefp vrefn vcm vcmxm vbnm vbncm vbpm vbpcm p2 p2b p2e p2eb s2 p1 p1b
+ dh2m dl2m vdd 0 stage2
c3pm r2pm 0 0.25p
c3nm r2nm 0 0.25p

.save v(p2e) v(vdd) v(r1pp) v(r1np) v(r1pz) v(r1nz) v(r1pm) v(r1nm) v(dh1p) v(dl1p) v(dh1z) v(dl1z) v(dh1m) v(dl1m)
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
