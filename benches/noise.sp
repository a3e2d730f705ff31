megaron-pipe noise: input-referred noise from .noise
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/stage_lsb.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.options method=gear klu reltol=3e-3 trtol=10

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

* feed the bias cell 20 uA with the board's 10 Mohm and 2 pF
ib vdd ibias 20u
rib vdd ibias 10Meg
cib ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vcmx vdd 0 bias

* buffer the clock as the board does: 1 ns edges into two inverters on their own supply. The
* pulse is 0 V at an operating point, so vclkset sets the level there (VDD for P1, 0 for P2).
vclk_sup clk_sup 0 {vdd}
vclk clk_pulse 0 pulse(0 {vdd} 0 1n 1n {100n-1n} 200n)
vclkset clk_src clk_pulse 0
xclk1 clk_src clk_mid clk_sup board_inverter w=1
xclk2 clk_mid clk clk_sup board_inverter w=4
.include $ROOT/benches/board.spice
xcg clk p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 vdd 0 clkgen

* hold the input at VCM through 200 ohm a side (vinp is the noise runs' reference)
vinp inp_src 0 dc {vcm} ac 1
vinn inn_src 0 {vcm}
r_inp inp_src inp 200
r_inn inn_src inn 200

* chain the stages as in the ADC, the last stage_lsb only as a load
x1 inp inn r1p r1n r1p r1n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ 0 0 0 dh1 dl1 vdd 0 stage1
x2 r1p r1n r2p r2n r2p r2n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh2 dl2 vdd 0 stage2
x3 r2p r2n r3p r3n r3p r3n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ dh3 dl3 vdd 0 stage_lsb
x4 r3p r3n r4p r4n r4p r4n vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e
+ dh4 dl4 vdd 0 stage_lsb
* load each digit line with the ADC's 20 fF of wiring
cdh1 dh1 0 20f
cdl1 dl1 0 20f
cdh2 dh2 0 20f
cdl2 dl2 0 20f
cdh3 dh3 0 20f
cdl3 dl3 0 20f
cdh4 dh4 0 20f
cdl4 dl4 0 20f

* take each stage's sampled voltage, P side less N side (VCMX and VCM cancel)
ed1 d1 0 vol='0.5*(v(x1.ap) + v(x1.bp)) - v(x1.xp) - 0.5*(v(x1.an) + v(x1.bn)) + v(x1.xn)'
ed2 d2 0 vol='0.5*(v(x2.ap) + v(x2.bp)) - v(x2.xp) - 0.5*(v(x2.an) + v(x2.bn)) + v(x2.xn)'
ed3 d3 0 vol='0.5*(v(x3.ap) + v(x3.bp)) - v(x3.xp) - 0.5*(v(x3.an) + v(x3.bn)) + v(x3.xn)'

* DC holds: 1 GH in series with a bench switch (100 ohm closed) and a source, so they set DC
* levels and nothing above a few Hz. The switches are open in the transient. on1 closes those
* of the P1 point, on2 those of the P2 point, onb those of both. The switch is a switch element
* because B-source switches doubled the transient's time.
von1 on1 0 0
von2 on2 0 0
vonb onb 0 0
.subckt hold n h c
l1 n k 1G
s1 k h c 0 hold_switch
.ends hold
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* hold each feedback capacitor (Cb at d = 0) from summing node to bottom plate, at the amplify
* point only
xhx1.xp x1.xp hx1.xp on2 hold
vhx1.xp hx1.xp x1.bp 0
xhx1.xn x1.xn hx1.xn on2 hold
vhx1.xn hx1.xn x1.bn 0
xhx2.xp x2.xp hx2.xp on1 hold
vhx2.xp hx2.xp x2.bp 0
xhx2.xn x2.xn hx2.xn on1 hold
vhx2.xn hx2.xn x2.bn 0
xhx3.xp x3.xp hx3.xp on2 hold
vhx3.xp hx3.xp x3.bp 0
xhx3.xn x3.xn hx3.xn on2 hold
vhx3.xn hx3.xn x3.bn 0
xhx4.xp x4.xp hx4.xp on1 hold
vhx4.xp hx4.xp x4.bp 0
xhx4.xn x4.xn hx4.xn on1 hold
vhx4.xn hx4.xn x4.bn 0

* hold each CMFB control node at the outputs' CM plus the transient's offset
xhx1.xota.cmc x1.xota.cmc hc1 onb hold
ehc1 hc1 0 vol='0.5*v(r1p) + 0.5*v(r1n) + v(u1)'
vu1 u1 0 0
xhx2.xota.cmc x2.xota.cmc hc2 onb hold
ehc2 hc2 0 vol='0.5*v(r2p) + 0.5*v(r2n) + v(u2)'
vu2 u2 0 0
xhx3.xota.cmc x3.xota.cmc hc3 onb hold
ehc3 hc3 0 vol='0.5*v(r3p) + 0.5*v(r3n) + v(u3)'
vu3 u3 0 0
xhx4.xota.cmc x4.xota.cmc hc4 onb hold
ehc4 hc4 0 vol='0.5*v(r4p) + 0.5*v(r4n) + v(u4)'
vu4 u4 0 0

* hold these node levels at both points: boosted gates, comparator latches and digits, and
* stage 1's force flip-flops
xhx1.xsp.g x1.xsp.g hx1.xsp.g onb hold
vhx1.xsp.g hx1.xsp.g 0 0
xhx1.xsn.g x1.xsn.g hx1.xsn.g onb hold
vhx1.xsn.g hx1.xsn.g 0 0
xhx1.xfap.g x1.xfap.g hx1.xfap.g onb hold
vhx1.xfap.g hx1.xfap.g 0 0
xhx1.xfan.g x1.xfan.g hx1.xfan.g onb hold
vhx1.xfan.g hx1.xfan.g 0 0
xhx1.xfbp.g x1.xfbp.g hx1.xfbp.g onb hold
vhx1.xfbp.g hx1.xfbp.g 0 0
xhx1.xfbn.g x1.xfbn.g hx1.xfbn.g onb hold
vhx1.xfbn.g hx1.xfbn.g 0 0
xhx1.xva.g x1.xva.g hx1.xva.g onb hold
vhx1.xva.g hx1.xva.g 0 0
xhx1.xch.xa x1.xch.xa hx1.xch.xa onb hold
vhx1.xch.xa hx1.xch.xa 0 0
xhx1.xch.p x1.xch.p hx1.xch.p onb hold
vhx1.xch.p hx1.xch.p 0 0
xhx1.xcl.xa x1.xcl.xa hx1.xcl.xa onb hold
vhx1.xcl.xa hx1.xcl.xa 0 0
xhx1.xcl.p x1.xcl.p hx1.xcl.p onb hold
vhx1.xcl.p hx1.xcl.p 0 0
xhx1.chp x1.chp hx1.chp onb hold
vhx1.chp hx1.chp 0 0
xhx1.chn x1.chn hx1.chn onb hold
vhx1.chn hx1.chn 0 0
xhx1.clp x1.clp hx1.clp onb hold
vhx1.clp hx1.clp 0 0
xhx1.cln x1.cln hx1.cln onb hold
vhx1.cln hx1.cln 0 0
xhx1.fq x1.fq hx1.fq onb hold
vhx1.fq hx1.fq 0 0
xhx1.fqb x1.fqb hx1.fqb onb hold
vhx1.fqb hx1.fqb 0 0
xhx1.hqb x1.hqb hx1.hqb onb hold
vhx1.hqb hx1.hqb 0 0
xhx1.lqb x1.lqb hx1.lqb onb hold
vhx1.lqb hx1.lqb 0 0
xhx2.xfap.g x2.xfap.g hx2.xfap.g onb hold
vhx2.xfap.g hx2.xfap.g 0 0
xhx2.xfan.g x2.xfan.g hx2.xfan.g onb hold
vhx2.xfan.g hx2.xfan.g 0 0
xhx2.xfbp.g x2.xfbp.g hx2.xfbp.g onb hold
vhx2.xfbp.g hx2.xfbp.g 0 0
xhx2.xfbn.g x2.xfbn.g hx2.xfbn.g onb hold
vhx2.xfbn.g hx2.xfbn.g 0 0
xhx2.xva.g x2.xva.g hx2.xva.g onb hold
vhx2.xva.g hx2.xva.g 0 0
xhx2.xch.xa x2.xch.xa hx2.xch.xa onb hold
vhx2.xch.xa hx2.xch.xa 0 0
xhx2.xch.p x2.xch.p hx2.xch.p onb hold
vhx2.xch.p hx2.xch.p 0 0
xhx2.xcl.xa x2.xcl.xa hx2.xcl.xa onb hold
vhx2.xcl.xa hx2.xcl.xa 0 0
xhx2.xcl.p x2.xcl.p hx2.xcl.p onb hold
vhx2.xcl.p hx2.xcl.p 0 0
xhdh2 dh2 hdh2 onb hold
vhdh2 hdh2 0 0
xhdl2 dl2 hdl2 onb hold
vhdl2 hdl2 0 0
xhx2.dhn x2.dhn hx2.dhn onb hold
vhx2.dhn hx2.dhn 0 0
xhx2.dln x2.dln hx2.dln onb hold
vhx2.dln hx2.dln 0 0
xhx3.xfap.g x3.xfap.g hx3.xfap.g onb hold
vhx3.xfap.g hx3.xfap.g 0 0
xhx3.xfan.g x3.xfan.g hx3.xfan.g onb hold
vhx3.xfan.g hx3.xfan.g 0 0
xhx3.xfbp.g x3.xfbp.g hx3.xfbp.g onb hold
vhx3.xfbp.g hx3.xfbp.g 0 0
xhx3.xfbn.g x3.xfbn.g hx3.xfbn.g onb hold
vhx3.xfbn.g hx3.xfbn.g 0 0
xhx3.xva.g x3.xva.g hx3.xva.g onb hold
vhx3.xva.g hx3.xva.g 0 0
xhx3.xch.xa x3.xch.xa hx3.xch.xa onb hold
vhx3.xch.xa hx3.xch.xa 0 0
xhx3.xch.p x3.xch.p hx3.xch.p onb hold
vhx3.xch.p hx3.xch.p 0 0
xhx3.xcl.xa x3.xcl.xa hx3.xcl.xa onb hold
vhx3.xcl.xa hx3.xcl.xa 0 0
xhx3.xcl.p x3.xcl.p hx3.xcl.p onb hold
vhx3.xcl.p hx3.xcl.p 0 0
xhdh3 dh3 hdh3 onb hold
vhdh3 hdh3 0 0
xhdl3 dl3 hdl3 onb hold
vhdl3 hdl3 0 0
xhx3.dhn x3.dhn hx3.dhn onb hold
vhx3.dhn hx3.dhn 0 0
xhx3.dln x3.dln hx3.dln onb hold
vhx3.dln hx3.dln 0 0
xhx4.xfap.g x4.xfap.g hx4.xfap.g onb hold
vhx4.xfap.g hx4.xfap.g 0 0
xhx4.xfan.g x4.xfan.g hx4.xfan.g onb hold
vhx4.xfan.g hx4.xfan.g 0 0
xhx4.xfbp.g x4.xfbp.g hx4.xfbp.g onb hold
vhx4.xfbp.g hx4.xfbp.g 0 0
xhx4.xfbn.g x4.xfbn.g hx4.xfbn.g onb hold
vhx4.xfbn.g hx4.xfbn.g 0 0
xhx4.xva.g x4.xva.g hx4.xva.g onb hold
vhx4.xva.g hx4.xva.g 0 0
xhx4.xch.xa x4.xch.xa hx4.xch.xa onb hold
vhx4.xch.xa hx4.xch.xa 0 0
xhx4.xch.p x4.xch.p hx4.xch.p onb hold
vhx4.xch.p hx4.xch.p 0 0
xhx4.xcl.xa x4.xcl.xa hx4.xcl.xa onb hold
vhx4.xcl.xa hx4.xcl.xa 0 0
xhx4.xcl.p x4.xcl.p hx4.xcl.p onb hold
vhx4.xcl.p hx4.xcl.p 0 0
xhdh4 dh4 hdh4 onb hold
vhdh4 hdh4 0 0
xhdl4 dl4 hdl4 onb hold
vhdl4 hdl4 0 0
xhx4.dhn x4.dhn hx4.dhn onb hold
vhx4.dhn hx4.dhn 0 0
xhx4.dln x4.dln hx4.dln onb hold
vhx4.dln hx4.dln 0 0

.control
* run 11 cycles from power-up, every node from 0 V as in the ADC
tran 0.5n 2202n 0 4n uic

* Both points are read from the transient about 1 ns before an early phase falls (early_ns):
* P1 at 2100 ns, where stages 2 and 4 amplify and 1 and 3 sample, and P2 at 2200 ns.
meas tran vsup find v(vdd) at=100n
let vhalf = vsup/2
meas tran tp1 when v(p1e)=$&vhalf fall=1 td=2000n
meas tran tp2 when v(p2e)=$&vhalf fall=1 td=2100n
let early_ns = 1e9*min(tp1 - 2100n, tp2 - 2200n)
echo "early_ns = $&early_ns"
set supply = "$&vsup"
set early = "$&early_ns"
linearize
set tplot = $curplot
let vsup = $supply
let early_ns = $early
let vhalf = vsup/2
let i1 = 4200
let i2 = 4400

* check that every stage amplifies with d = 0, where Cb is the feedback capacitor
let vx = v(dh1)
let vy = v(dl1)
let dg1 = (vx[i2] gt vhalf) + (vy[i2] gt vhalf) - 1
let vx = v(dh2)
let vy = v(dl2)
let dg2 = (vx[i1] gt vhalf) + (vy[i1] gt vhalf) - 1
let vx = v(dh3)
let vy = v(dl3)
let dg3 = (vx[i2] gt vhalf) + (vy[i2] gt vhalf) - 1
let vx = v(dh4)
let vy = v(dl4)
let dg4 = (vx[i1] gt vhalf) + (vy[i1] gt vhalf) - 1
let digits_off = abs(dg1) + abs(dg2) + abs(dg3) + abs(dg4)
echo "digits_off = $&digits_off"

* read each stage's output CM where it amplifies
let vx = (v(r1p) + v(r1n))/2
let tr1 = vx[i2]
let vx = (v(r2p) + v(r2n))/2
let tr2 = vx[i1]
let vx = (v(r3p) + v(r3n))/2
let tr3 = vx[i2]
let vx = (v(r4p) + v(r4n))/2
let tr4 = vx[i1]

* read the node levels of both points (P1 in q1, P2 in q2)
set levels = ( x1.xsp.g x1.xsn.g x1.xfap.g x1.xfan.g x1.xfbp.g x1.xfbn.g x1.xva.g
+ x1.xch.xa x1.xch.p x1.xcl.xa x1.xcl.p x1.chp x1.chn x1.clp x1.cln x1.fq x1.fqb x1.hqb x1.lqb
+ x2.xfap.g x2.xfan.g x2.xfbp.g x2.xfbn.g x2.xva.g x2.xch.xa x2.xch.p x2.xcl.xa x2.xcl.p
+ dh2 dl2 x2.dhn x2.dln
+ x3.xfap.g x3.xfan.g x3.xfbp.g x3.xfbn.g x3.xva.g x3.xch.xa x3.xch.p x3.xcl.xa x3.xcl.p
+ dh3 dl3 x3.dhn x3.dln
+ x4.xfap.g x4.xfan.g x4.xfbp.g x4.xfbn.g x4.xva.g x4.xch.xa x4.xch.p x4.xcl.xa x4.xcl.p
+ dh4 dl4 x4.dhn x4.dln )
let q1 = vector(60)
let q2 = vector(60)
let k = 0
foreach n $levels
  let vx = v($n)
  let q1[k] = vx[i1]
  let q2[k] = vx[i2]
  let k = k + 1
end

* set the voltage across each feedback capacitor
let vx = v(x1.xp) - v(x1.bp)
let hold = vx[i2]
alter vhx1.xp dc = hold
let vx = v(x1.xn) - v(x1.bn)
let hold = vx[i2]
alter vhx1.xn dc = hold
let vx = v(x2.xp) - v(x2.bp)
let hold = vx[i1]
alter vhx2.xp dc = hold
let vx = v(x2.xn) - v(x2.bn)
let hold = vx[i1]
alter vhx2.xn dc = hold
let vx = v(x3.xp) - v(x3.bp)
let hold = vx[i2]
alter vhx3.xp dc = hold
let vx = v(x3.xn) - v(x3.bn)
let hold = vx[i2]
alter vhx3.xn dc = hold
let vx = v(x4.xp) - v(x4.bp)
let hold = vx[i1]
alter vhx4.xp dc = hold
let vx = v(x4.xn) - v(x4.bn)
let hold = vx[i1]
alter vhx4.xn dc = hold

* read the CMFB offsets of both points
let vx = v(x1.xota.cmc) - (v(r1p) + v(r1n))/2
let ua1 = vx[i1]
let ub1 = vx[i2]
let vx = v(x2.xota.cmc) - (v(r2p) + v(r2n))/2
let ua2 = vx[i1]
let ub2 = vx[i2]
let vx = v(x3.xota.cmc) - (v(r3p) + v(r3n))/2
let ua3 = vx[i1]
let ub3 = vx[i2]
let vx = v(x4.xota.cmc) - (v(r4p) + v(r4n))/2
let ua4 = vx[i1]
let ub4 = vx[i2]

* The noise runs need the sparse solver (KLU is for the transient only). Skip the plain Newton
* start and give dynamic gmin stepping 1000 iterations, as loops does: that solves each point
* in seconds, where the defaults fall back to true gmin stepping for over a minute.
option sparse noopiter itl1=1000

* ---- P1 point: stage 1 samples, stage 2 amplifies into stage 3 ----
* close the holds of P1 at its levels
alter vclkset dc = vsup
alter von1 dc = vsup
alter vonb dc = vsup
alter vu1 dc = ua1
alter vu2 dc = ua2
alter vu3 dc = ua3
alter vu4 dc = ua4
let k = 0
foreach n $levels
  let hold = q1[k]
  alter vh$n dc = hold
  let k = k + 1
end

* solve the point and keep the amplifying stages' output CM
op
let cm = (v(r2p) + v(r2n))/2
set cm2 = "$&cm"
let cm = (v(r4p) + v(r4n))/2
set cm4 = "$&cm"

* integrate stage 1's sample, stage 2's output and stage 3's sample
noise v(d1) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set samp1 = "$&sq"
noise v(r2p,r2n) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set amp2 = "$&sq"
noise v(d3) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set total3 = "$&sq"

* Stage 3's sampling term is the share of its input switches and summing-node switches, from
* their device contributions: the whole sampled noise also carries stage 2's amplify noise,
* which amp2 counts.
let sq = 0
foreach dev xsp.xmn1.msky130_fd_pr__nfet_01v8 xsp.xmp1.msky130_fd_pr__pfet_01v8
+ xsp.xmn2.msky130_fd_pr__nfet_01v8 xsp.xmp2.msky130_fd_pr__pfet_01v8
+ xsn.xmn1.msky130_fd_pr__nfet_01v8 xsn.xmp1.msky130_fd_pr__pfet_01v8
+ xsn.xmn2.msky130_fd_pr__nfet_01v8 xsn.xmp2.msky130_fd_pr__pfet_01v8
+ xmxp.msky130_fd_pr__nfet_01v8 xmxn.msky130_fd_pr__nfet_01v8
  let sq = sq + onoise_total.m.x3.$dev^2
end
set samp3 = "$&sq"

* ---- P2 point: stage 1 amplifies into stage 2, stage 3 into stage 4 ----
* close the holds of P2 at its levels
setplot $tplot
alter vclkset dc = 0
alter von1 dc = 0
alter von2 dc = vsup
alter vu1 dc = ub1
alter vu2 dc = ub2
alter vu3 dc = ub3
alter vu4 dc = ub4
let k = 0
foreach n $levels
  let hold = q2[k]
  alter vh$n dc = hold
  let k = k + 1
end

* solve the point and keep the amplifying stages' output CM
op
let cm = (v(r1p) + v(r1n))/2
set cm1 = "$&cm"
let cm = (v(r3p) + v(r3n))/2
set cm3 = "$&cm"

* integrate stage 1's output, stage 2's sample and stage 3's output
noise v(r1p,r1n) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set amp1 = "$&sq"
noise v(d2) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set total2 = "$&sq"

* take stage 2's sampling term from its switches, as for stage 3
let sq = 0
foreach dev xsp.xmn1.msky130_fd_pr__nfet_01v8 xsp.xmp1.msky130_fd_pr__pfet_01v8
+ xsp.xmn2.msky130_fd_pr__nfet_01v8 xsp.xmp2.msky130_fd_pr__pfet_01v8
+ xsn.xmn1.msky130_fd_pr__nfet_01v8 xsn.xmp1.msky130_fd_pr__pfet_01v8
+ xsn.xmn2.msky130_fd_pr__nfet_01v8 xsn.xmp2.msky130_fd_pr__pfet_01v8
+ xmxp.msky130_fd_pr__nfet_01v8 xmxn.msky130_fd_pr__nfet_01v8
  let sq = sq + onoise_total.m.x2.$dev^2
end
set samp2 = "$&sq"
noise v(r3p,r3n) vinp dec 10 10k 10G 1
let sq = onoise_total^2
set amp3 = "$&sq"

* compare each stage's output CM at its point with the transient's
setplot $tplot
let vocm_op_s1 = $cm1
let vocm_op_s2 = $cm2
let vocm_op_s3 = $cm3
let vocm_op_s4 = $cm4
let vocm_tr_s1 = tr1
let vocm_tr_s2 = tr2
let vocm_tr_s3 = tr3
let vocm_tr_s4 = tr4
echo "vocm_op_s1 = $&vocm_op_s1"
echo "vocm_tr_s1 = $&vocm_tr_s1"
echo "vocm_op_s2 = $&vocm_op_s2"
echo "vocm_tr_s2 = $&vocm_tr_s2"
echo "vocm_op_s3 = $&vocm_op_s3"
echo "vocm_tr_s3 = $&vocm_tr_s3"
echo "vocm_op_s4 = $&vocm_op_s4"
echo "vocm_tr_s4 = $&vocm_tr_s4"
let dcm1 = vocm_op_s1 - tr1
let dcm2 = vocm_op_s2 - tr2
let dcm3 = vocm_op_s3 - tr3
let dcm4 = vocm_op_s4 - tr4
compose vocmd values dcm1 dcm2 dcm3 dcm4
let vocm_op_tr_mv = 1000*vecmax(abs(vocmd))
echo "vocm_op_tr_mv = $&vocm_op_tr_mv"

* refer the terms to the input (stage gain 2, stages 3 to 8 summed)
let samp1_uv = 1e6*sqrt($samp1)
let out_amp1_uv = 1e6*sqrt($amp1)
let samp2_uv = 1e6*sqrt($samp2)
let out_amp2_uv = 1e6*sqrt($amp2)
let samp3_uv = 1e6*sqrt($samp3)
let out_amp3_uv = 1e6*sqrt($amp3)
let sampled2_uv = 1e6*sqrt($total2)
let sampled3_uv = 1e6*sqrt($total3)
let in_samp1_uv = samp1_uv
let in_amp1_uv = out_amp1_uv/2
let in_stage2_uv = sqrt(samp2_uv^2/4 + out_amp2_uv^2/16)
let in_rest_uv = sqrt(samp3_uv^2*0.083313 + out_amp3_uv^2*0.020828)
echo "samp1_uv = $&samp1_uv"
echo "out_amp1_uv = $&out_amp1_uv"
echo "samp2_uv = $&samp2_uv"
echo "out_amp2_uv = $&out_amp2_uv"
echo "samp3_uv = $&samp3_uv"
echo "out_amp3_uv = $&out_amp3_uv"
echo "sampled2_uv = $&sampled2_uv"
echo "sampled3_uv = $&sampled3_uv"
echo "in_samp1_uv = $&in_samp1_uv"
echo "in_amp1_uv = $&in_amp1_uv"
echo "in_stage2_uv = $&in_stage2_uv"
echo "in_rest_uv = $&in_rest_uv"

* print the figure only if the points came before the early phases fell, every stage took
* d = 0, and the points' output CM is within 5 mV of the transient's
let faults = (early_ns le 0) + (digits_off ne 0) + (vocm_op_tr_mv ge 5)
if faults eq 0
  let input_uvrms = sqrt(in_samp1_uv^2 + in_amp1_uv^2 + in_stage2_uv^2 + in_rest_uv^2)
  echo "input_uvrms = $&input_uvrms"
else
  echo "noise: no figure, see early_ns, digits_off and vocm_op_tr_mv"
end
.endc
.end
