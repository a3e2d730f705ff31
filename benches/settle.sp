megaron-pipe settle bench: stage-1 residue at the end of amplify, with stage 2 as its load
* Architecture section 5 and design review DR-6. Three copies of stage 1 driving a stage 2 each
* (its own load: stage 3's sampling capacitors, 2 x 0.125 pF per side), one per digit of the
* judged conversion: d = +1, 0, -1. Ideal phases as docs/design.md draws them, T = 200 ns; a
* bias cell for each chain, on a supply of their own. Conversions 0..7 (input 0) start the loops
* (the OTAs' SC CMFB needs about eight cycles from power-up); conversion 8 leaves stage 2 at the opposite
* full scale (its capacitors return to stage 1's output holding up to 0.3 V per side of the
* other sign); conversion 9 is judged:
*   case p: conversion 8 at -0.58 V, conversion 9 at +0.58 V (d = +1, residue +0.56 V)
*   case z: conversion 8 at -0.58 V, conversion 9 at +0.12 V (d =  0, residue +0.24 V)
*   case m: conversion 8 at +0.58 V, conversion 9 at -0.58 V (d = -1, residue -0.56 V)
* The amplify phase of conversion 9 (P2) is held 400 ns longer than usual. Up to its usual end
* (P2E fall at 2000 ns, where stage 2 samples) the circuit does exactly what it does in a
* normal conversion; 400 ns later it has settled. The error is the difference, VOP - VON, in
* LSB of 1.172 mV counted at the residue (not divided by 2). The same difference is read on
* stage 2's sampled level (Ca bottom plates, behind its plain sampling TGs), counted the same way.
* Figures: error_lsb (worst of the three), err_lsb_p, err_lsb_z, err_lsb_m, the residues
* res_p_v, res_z_v, res_m_v, and samp_err_lsb (worst sampled-level error of stage 2).
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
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

* phases: regular pulses to the judged conversion's amplify; from 1950 ns (its P2 high) the
* P2 set (P2, P2E, S1) holds high and the P1 set (P1, P1E, S2) low, to the end at 2400 ns
.param tcut=1950n
vp1r p1r 0 pulse(0 {vdd} 3.5n 0.2n 0.2n 97.3n 200n)
vp1er p1er 0 pulse(0 {vdd} 3.5n 0.2n 0.2n 96.3n 200n)
vs1r s1r 0 pulse(0 {vdd} 100.5n 0.2n 0.2n 99.3n 200n)
vp2r p2r 0 pulse(0 {vdd} 103.5n 0.2n 0.2n 97.3n 200n)
vp2er p2er 0 pulse(0 {vdd} 103.5n 0.2n 0.2n 96.3n 200n)
vs2r s2r 0 pulse(0 {vdd} 200.5n 0.2n 0.2n 99.3n 200n)
bp1 p1 0 v = time < tcut ? v(p1r) : 0
bp1e p1e 0 v = time < tcut ? v(p1er) : 0
bs2 s2 0 v = time < tcut ? v(s2r) : 0
bs1 s1 0 v = time < tcut ? v(s1r) : v(vdd)
bp2 p2 0 v = time < tcut ? v(p2r) : v(vdd)
bp2e p2e 0 v = time < tcut ? v(p2er) : v(vdd)
bp1b p1b 0 v = v(vdd) - v(p1)
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp2b p2b 0 v = v(vdd) - v(p2)
bp2eb p2eb 0 v = v(vdd) - v(p2e)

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
x1p inpp innp r1pp r1np vrefp vrefn vcm vcmxp vbnp vbncp vbpp vbpcp p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1p dl1p vdd 0 stage1
x2p r1pp r1np r2pp r2np vrefp vrefn vcm vcmxp vbnp vbncp vbpp vbpcp p2 p2b p2e p2eb s2 p1 p1b
+ dh2p dl2p vdd 0 stage2
c3pp r2pp 0 0.25p
c3np r2np 0 0.25p
x1z inpz innz r1pz r1nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1z dl1z vdd 0 stage1
x2z r1pz r1nz r2pz r2nz vrefp vrefn vcm vcmxz vbnz vbncz vbpz vbpcz p2 p2b p2e p2eb s2 p1 p1b
+ dh2z dl2z vdd 0 stage2
c3pz r2pz 0 0.25p
c3nz r2nz 0 0.25p
x1m inpm innm r1pm r1nm vrefp vrefn vcm vcmxm vbnm vbncm vbpm vbpcm p1 p1b p1e p1eb s1 p2 p2b
+ zero zero zero dh1m dl1m vdd 0 stage1
x2m r1pm r1nm r2pm r2nm vrefp vrefn vcm vcmxm vbnm vbncm vbpm vbpcm p2 p2b p2e p2eb s2 p1 p1b
+ dh2m dl2m vdd 0 stage2
c3pm r2pm 0 0.25p
c3nm r2nm 0 0.25p

.save v(r1pp) v(r1np) v(r1pz) v(r1nz) v(r1pm) v(r1nm) v(dh1p) v(dl1p) v(dh1z) v(dl1z) v(dh1m) v(dl1m)
.save v(x2p.ap) v(x2p.an) v(x2z.ap) v(x2z.an) v(x2m.ap) v(x2m.an)
.tran 0.1n 2400n 0 0.5n

.control
run
let dp = v(r1pp) - v(r1np)
let dz = v(r1pz) - v(r1nz)
let dm = v(r1pm) - v(r1nm)
meas tran rp find dp at=1999.9n
meas tran rpl find dp at=2399.9n
meas tran rz find dz at=1999.9n
meas tran rzl find dz at=2399.9n
meas tran rm find dm at=1999.9n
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
meas tran qp find sp at=1999.9n
meas tran qpl find sp at=2399.9n
meas tran qz find sz at=1999.9n
meas tran qzl find sz at=2399.9n
meas tran qm find sm at=1999.9n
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
