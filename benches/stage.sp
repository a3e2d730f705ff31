megaron-pipe stage bench: stage 1 residue and digits at DC inputs, with test-mode force
* Stage 1 (cells/stage1.spice) as an odd stage: PS = P1, PSE = P1E, SS = S1, PA = P2, from ideal
* phases of T = 200 ns drawn as docs/design.md states them (P1E falls at 100 ns, S1 0.5 ns later,
* P1 1 ns after P1E, P2 2.5 ns after P1; the same about 200 ns). Bias levels from the bias cell
* on a supply of its own; stage 2's sampling capacitors (2 x 0.25 pF per side) as the load.
* One DC differential input a conversion, changed in the middle of amplify. Eight conversions
* at 0 V let the OTA's output common mode settle from power-up (its SC CMFB starts with the
* outputs near VDD and needs about eight cycles); then conversions 1..10 at -0.55 -0.30 -0.16
* -0.14 -0.05 +0.05 +0.14 +0.16 +0.30 +0.55 V (thresholds at -/+0.15 V); 11..13 with FORCE
* latched high: +0.16 V forced to d = 0, -0.14 V forced to d = -1, +0.14 V forced to d = +1.
* Residue read at the end of each amplify (P2E fall, where stage 2 samples), digits from DH/DL.
* Figures: res_err_mv, the worst |VOP - VON - (2 Vin - d VR)| over conversions 1..13 with d the
* digit the stage reports; err_mv_cK and d_cK for each; digits_wrong, conversions whose digit
* is not the one expected (the four within 10 mV of a threshold are not judged; the forced ones
* must report the forced digit);
* idd_ua, the stage's mean supply current over conversions 1..13; vocm_mv, the output common
* mode's distance from VCM at the end of the last amplify; reset_mv, the worst |VOP - VON| left
* by the output reset at the end of each sampling phase (P1E fall) of conversions 1..13.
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
vs1   s1   0 pulse(0 {vdd} 100.5n 0.2n 0.2n 99.3n {per})
vp2   p2   0 pulse(0 {vdd} 103.5n 0.2n 0.2n 97.3n {per})
vp2b  p2b  0 pulse({vdd} 0 103.5n 0.2n 0.2n 97.3n {per})

* input, differential about VCM, one level a conversion (changed at 150 ns of each period)
vid vid 0 pwl(0 0 1550n 0 1550.2n -0.55 1750n -0.55 1750.2n -0.3 1950n -0.3 1950.2n -0.16 2150n
+ -0.16 2150.2n -0.14 2350n -0.14 2350.2n -0.05 2550n -0.05 2550.2n 0.05 2750n 0.05 2750.2n
+ 0.14 2950n 0.14 2950.2n 0.16 3150n 0.16 3150.2n 0.3 3350n 0.3 3350.2n 0.55 3550n 0.55 3550.2n
+ 0.16 3750n 0.16 3750.2n -0.14 3950n -0.14 3950.2n 0.14)
einp inp 0 vol='v(vcm) + v(vid)/2'
einn inn 0 vol='v(vcm) - v(vid)/2'
* test mode: changed at CLK rise (0.1 ns after each period start), as adc_logic does
vfo force 0 pwl(0 0 3600.1n 0 3600.3n {vdd})
vfh fdh 0 pwl(0 0 4000.1n 0 4000.3n {vdd})
vfl fdl 0 pwl(0 0 3600.1n 0 3600.3n {vdd} 3800.1n {vdd} 3800.3n 0 4000.1n 0 4000.3n {vdd})
x1 inp inn vop von vrefp vrefn vcm vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b
+ force fdh fdl dh dl vdd 0 stage1
cl1 vop 0 0.5p
cl2 von 0 0.5p

.tran 0.1n 4200n 0 0.5n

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
* expected digit of each conversion (9: not judged)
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
.endc
.end
