megaron-pipe stage: stage 1 residue and digits at DC inputs, with test-mode force
.include ../cells/switches.spice
.include ../cells/stage1.spice
.include ../cells/ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.options method=gear
.param per=200n

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 20u
xbias ibias vbn vbnc vbp vbpc vcmx vddb 0 bias
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* phases
vp1   p1   0 pulse(0 {vdd} 3.5n 0.2n 0.2n 97.3n {per})
vp1b  p1b  0 pulse({vdd} 0 3.5n 0.2n 0.2n 97.3n {per})
vp1e  p1e  0 pulse(0 {vdd} 3.5n 0.2n 0.2n 96.3n {per})
vp1eb p1eb 0 pulse({vdd} 0 3.5n 0.2n 0.2n 96.3n {per})
* S1 from 4250 ns rises 2 ns after P2 (late digits of conversions 14 to 16)
vs1r  s1r  0 pulse(0 {vdd} 100.5n 0.2n 0.2n 99.3n {per})
vs1l  s1l  0 pulse(0 {vdd} 105.7n 0.2n 0.2n 94.1n {per})
bs1   s1   0 v = time < 4250n ? v(s1r) : v(s1l)
vp2   p2   0 pulse(0 {vdd} 103.5n 0.2n 0.2n 97.3n {per})
vp2b  p2b  0 pulse({vdd} 0 103.5n 0.2n 0.2n 97.3n {per})
vp2e  p2e  0 pulse(0 {vdd} 103.5n 0.2n 0.2n 96.3n {per})

* input, one level a conversion (changed at 150 ns of each period): eight at 0 V to settle the
* CMFB, then conversions 1 to 16
vid vid 0 pwl(0 0 1550n 0 1550.2n -0.55 1750n -0.55 1750.2n -0.3 1950n -0.3 1950.2n -0.16 2150n
+ -0.16 2150.2n -0.14 2350n -0.14 2350.2n -0.05 2550n -0.05 2550.2n 0.05 2750n 0.05 2750.2n
+ 0.14 2950n 0.14 2950.2n 0.16 3150n 0.16 3150.2n 0.3 3350n 0.3 3350.2n 0.55 3550n 0.55 3550.2n
+ 0.16 3750n 0.16 3750.2n -0.14 3950n -0.14 3950.2n 0.14 4150n 0.14 4150.2n -0.05 4350n -0.05
+ 4350.2n 0.16 4550n 0.16 4550.2n -0.3)
einp inp 0 vol='v(vcm) + v(vid)/2'
einn inn 0 vol='v(vcm) - v(vid)/2'
* test mode for conversions 11 to 13: forced 0, -1, +1; changed 0.1 ns after each period start,
* as adc_logic does
vfo force 0 pwl(0 0 3600.1n 0 3600.3n {vdd} 4200.1n {vdd} 4200.3n 0)
vfh fdh 0 pwl(0 0 4000.1n 0 4000.3n {vdd})
vfl fdl 0 pwl(0 0 3600.1n 0 3600.3n {vdd} 3800.1n {vdd} 3800.3n 0 4000.1n 0 4000.3n {vdd})
x1 inp inn vop von vop von vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e
+ force fdh fdl dh dl vdd 0 stage1
cl1 vop 0 0.5p
cl2 von 0 0.5p

.tran 0.1n 4802n 0 0.5n

.control
run
* scalars (bare names of nodes such as vdd would be their whole waveforms here)
meas tran iavg avg i(vdd) from=1600n to=4200n
meas tran vrhi find v(vrefp) at=100n
meas tran vrlo find v(vrefn) at=100n
let vrr = vrhi - vrlo
meas tran vhalf find v(vdd) at=100n
let vhalf = vhalf / 2
let vres = v(vop) - v(von)
let vi = v(inp) - v(inn)
let worst = 0
let wrong = 0
let reset = 0

* residue and digit of conversions 1 to 13; expected digits (9: within 10 mV of a threshold)
compose dexp values (-1) (-1) 9 9 0 0 9 9 1 1 0 (-1) 1
let k = 1
while k < 14
  let tk = (k + 8) * 200n - 0.1n
  let ts = (k + 7) * 200n + 100n
  meas tran rk find vres at=$&tk
  meas tran vk find vi at=$&ts
  let tr = (k + 7) * 200n + 99.5n
  meas tran ok find vres at=$&tr
  if abs(ok) * 1e3 > reset
    let reset = abs(ok) * 1e3
  end
  meas tran hk find v(dh) at=$&tk
  meas tran lk find v(dl) at=$&tk
  let dk = 0
  if hk > vhalf
    let dk = dk + 1
  end
  if lk > vhalf
    let dk = dk + 1
  end
  let dk = dk - 1
  let ek = (rk - (2 * vk - dk * vrr)) * 1e3
  if abs(ek) > worst
    let worst = abs(ek)
  end
  let de = dexp[k-1]
  if de < 5
    if abs(de - dk) > 0.5
      let wrong = wrong + 1
    end
  end
  echo "d_c$&k = $&dk"
  echo "err_mv_c$&k = $&ek"
  let k = k + 1
end
* output CM at the end of conversion 13, worst residue error, misread digits, supply current
meas tran vcmo find v(vcm) at=4199.9n
meas tran vop_e find v(vop) at=4199.9n
meas tran von_e find v(von) at=4199.9n
let vocm = ((vop_e + von_e) / 2 - vcmo) * 1e3
echo "vocm_mv = $&vocm"
let idd = -iavg * 1e6
echo "res_err_mv = $&worst"
echo "digits_wrong = $&wrong"
echo "idd_ua = $&idd"
echo "reset_mv = $&reset"

* digits of conversions 14 to 16, strobed 2 ns after P2 rise (0, not judged, -1)
compose dlate values 0 9 (-1)
let k = 14
while k < 17
  let tk = (k + 8) * 200n - 0.1n
  meas tran hk find v(dh) at=$&tk
  meas tran lk find v(dl) at=$&tk
  let dk = 0
  if hk > vhalf
    let dk = dk + 1
  end
  if lk > vhalf
    let dk = dk + 1
  end
  let dk = dk - 1
  let de = dlate[k-14]
  if de < 5
    if abs(de - dk) > 0.5
      let wrong = wrong + 1
    end
  end
  echo "d_c$&k = $&dk"
  let k = k + 1
end

* gate drive of each path: its nfets' gate over the lower terminal, its pfets' higher terminal
* over the gate, the largest of its devices
let dn = v(x1.xfap.g) - (v(vop) + v(x1.ap) - abs(v(vop) - v(x1.ap)))/2
let dq = (v(vop) + v(x1.ap) + abs(v(vop) - v(x1.ap)))/2 - v(x1.fab)
let fa_d = (dn + dq + abs(dn - dq))/2
let dn = v(x1.xfan.g) - (v(von) + v(x1.an) - abs(v(von) - v(x1.an)))/2
let dq = (v(von) + v(x1.an) + abs(v(von) - v(x1.an)))/2 - v(x1.fab)
let dr = (dn + dq + abs(dn - dq))/2
let fa_d = (fa_d + dr + abs(fa_d - dr))/2
let dn = v(x1.xfbp.g) - (v(vop) + v(x1.bp) - abs(v(vop) - v(x1.bp)))/2
let dq = (v(vop) + v(x1.bp) + abs(v(vop) - v(x1.bp)))/2 - v(x1.zzb)
let zz_d = (dn + dq + abs(dn - dq))/2
let dn = v(x1.xfbn.g) - (v(von) + v(x1.bn) - abs(v(von) - v(x1.bn)))/2
let dq = (v(von) + v(x1.bn) + abs(v(von) - v(x1.bn)))/2 - v(x1.zzb)
let dr = (dn + dq + abs(dn - dq))/2
let zz_d = (zz_d + dr + abs(zz_d - dr))/2
let dn = v(x1.xva.g) - (v(vcm) + v(x1.ap) - abs(v(vcm) - v(x1.ap)))/2
let dq = (v(vcm) + v(x1.ap) + abs(v(vcm) - v(x1.ap)))/2 - v(x1.zzb)
let dr = (dn + dq + abs(dn - dq))/2
let zz_d = (zz_d + dr + abs(zz_d - dr))/2
let dn = v(x1.xva.g) - (v(vcm) + v(x1.an) - abs(v(vcm) - v(x1.an)))/2
let dq = (v(vcm) + v(x1.an) + abs(v(vcm) - v(x1.an)))/2 - v(x1.zzb)
let dr = (dn + dq + abs(dn - dq))/2
let zz_d = (zz_d + dr + abs(zz_d - dr))/2
let dq = (v(vrefp) + v(x1.bp) + abs(v(vrefp) - v(x1.bp)))/2 - v(x1.ppb)
let dn = v(x1.pp) - (v(vrefn) + v(x1.bn) - abs(v(vrefn) - v(x1.bn)))/2
let pp_d = (dn + dq + abs(dn - dq))/2
let dq = (v(vrefp) + v(x1.bn) + abs(v(vrefp) - v(x1.bn)))/2 - v(x1.mmb)
let dn = v(x1.mm) - (v(vrefn) + v(x1.bp) - abs(v(vrefn) - v(x1.bp)))/2
let mm_d = (dn + dq + abs(dn - dq))/2
* the drive both paths of a conflicting pair have at once; a path conducts past 0.3 V
let c1 = (fa_d + zz_d - abs(fa_d - zz_d))/2
let c2 = (zz_d + pp_d - abs(zz_d - pp_d))/2
let c3 = (zz_d + mm_d - abs(zz_d - mm_d))/2
let c4 = (pp_d + mm_d - abs(pp_d - mm_d))/2
let c12 = (c1 + c2 + abs(c1 - c2))/2
let c34 = (c3 + c4 + abs(c3 - c4))/2
let cross = (c12 + c34 + abs(c12 - c34))/2
let both = cross gt 0.3
let overlap = 0
let crossmax = -10
let k = 14
while k < 17
  let ta = (k + 7) * 200n + 100n
  let tb = (k + 8) * 200n + 2n
  meas tran ok integ both from=$&ta to=$&tb
  meas tran xk max cross from=$&ta to=$&tb
  let ok = ok * 1e9
  let overlap = overlap + ok
  echo "overlap_ns_c$&k = $&ok"
  echo "cross_drive_v_c$&k = $&xk"
  if xk > crossmax
    let crossmax = xk
  end
  let k = k + 1
end
echo "overlap_ns = $&overlap"
echo "cross_drive_v = $&crossmax"

* make delay at normal timing: P2 rise to the rise of FA, MM (conversion 1), ZZ (5), FA, PP (10)
meas tran tp1 when v(p2)=$&vhalf rise=1 td=1700n
meas tran tfa1 when v(x1.fa)=$&vhalf rise=1 td=1700n
meas tran tmm1 when v(x1.mm)=$&vhalf rise=1 td=1700n
meas tran tp5 when v(p2)=$&vhalf rise=1 td=2500n
meas tran tzz5 when v(x1.zz)=$&vhalf rise=1 td=2500n
meas tran tp10 when v(p2)=$&vhalf rise=1 td=3500n
meas tran tfa10 when v(x1.fa)=$&vhalf rise=1 td=3500n
meas tran tpp10 when v(x1.pp)=$&vhalf rise=1 td=3500n
compose mk values (tfa1 - tp1) (tmm1 - tp1) (tzz5 - tp5) (tfa10 - tp10) (tpp10 - tp10)
let make_ns = vecmax(mk) * 1e9
echo "make_ns = $&make_ns"
echo "digits_wrong_all = $&wrong"
.endc
.end
