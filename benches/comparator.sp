comparator bench: thresholds, 1 mV decision time, start state, supply current, kickback

.include ../cells/comparator.spice
.include ../cells/flash2.spice

.csparam pvdd={vdd}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
* input common modes 20 mV above VCM (the DH copy xc and the flash copies) and 20 mV below
* (the flash copies)
vc20 cm20 vcm 0.02
vclo cmlo vcm -0.02
* CLK: strobes at 1 ns and 21 ns (the start-state run), 9.7 ns high
vclk clk 0 pulse(0 {vdd} 1n 0.3n 0.3n 9.7n 20n)

* start-state input: +0.45 V (above every threshold) for the first strobe, 0 V for the second;
* set to 0 for the bisections
vs vs 0 pwl(0 0.45 10n 0.45 10.5n 0)

* differential inputs: each device under test gets v(vd_x) + v(vs); v(vd_x) = 0 for the start
* state, set by the bisections after it
vdh dh 0 0
vdl dl 0 0
vdc dc 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
bh hd 0 v=v(dh)+v(vs)
bl ld 0 v=v(dl)+v(vs)
bc cd 0 v=v(dc)+v(vs)
b0 f0d 0 v=v(d0)+v(vs)
b1 f1d 0 v=v(d1)+v(vs)
b2 f2d 0 v=v(d2)+v(vs)
ehp hp vcm hd 0 0.5
ehn hn vcm hd 0 -0.5
elp lp vcm ld 0 0.5
eln ln vcm ld 0 -0.5
ecp cp cm20 cd 0 0.5
ecn cn cm20 cd 0 -0.5
emp mp vcm vs 0 0.5
emn mn vcm vs 0 -0.5
e0p f0p vcm f0d 0 0.5
e0n f0n vcm f0d 0 -0.5
e1p f1p vcm f1d 0 0.5
e1n f1n vcm f1d 0 -0.5
e2p f2p vcm f2d 0 0.5
e2n f2n vcm f2d 0 -0.5
efp fp vcm vs 0 0.5
efn fn vcm vs 0 -0.5

* flash copies at VCM - 20 mV and VCM + 20 mV, set by the bisections
vd0lo d0lo 0 0
vd1lo d1lo 0 0
vd2lo d2lo 0 0
vd0hi d0hi 0 0
vd1hi d1hi 0 0
vd2hi d2hi 0 0
e0lop f0lop cmlo d0lo 0 0.5
e0lon f0lon cmlo d0lo 0 -0.5
e1lop f1lop cmlo d1lo 0 0.5
e1lon f1lon cmlo d1lo 0 -0.5
e2lop f2lop cmlo d2lo 0 0.5
e2lon f2lon cmlo d2lo 0 -0.5
e0hip f0hip cm20 d0hi 0 0.5
e0hin f0hin cm20 d0hi 0 -0.5
e1hip f1hip cm20 d1hi 0 0.5
e1hin f1hin cm20 d1hi 0 -0.5
e2hip f2hip cm20 d2hi 0 0.5
e2hin f2hin cm20 d2hi 0 -0.5

* clock of the flash copies, held low until their runs
vclkf clkf 0 pulse(0 0 1n 0.3n 0.3n 9.7n 20n)

* ---- devices under test; each on its own supply ammeter ----
* DH, with ammeters on its inputs for the kickback charge
vkhp hp hpi 0
vkhn hn hni 0
vsh vdd vddh 0
xh hpi hni vrefp vrefn clk oph onh vddh 0 comparator
* DL
vsl vdd vddl 0
xl lp ln vrefn vrefp clk opl onl vddl 0 comparator
* DH with its input common mode 20 mV high
vsc vdd vddc 0
xc cp cn vrefp vrefn clk opc onc vddc 0 comparator
* balanced: references equal, input 0 V in the second strobe (metastable)
vsm vdd vddm 0
xm mp mn vcm vcm clk opm onm vddm 0 comparator
* the flash's three comparators, one input each, for the bisections
x0 f0p f0n vrefn vrefp clk o0 o0n vdd 0 comparator_f
x1 f1p f1n vcm vcm clk o1 o1n vdd 0 comparator_f
x2 f2p f2n vrefp vrefn clk o2 o2n vdd 0 comparator_f
* flash2 as the ADC uses it, for the start state and its current
vsf vdd vddf 0
xf fp fn vrefp vrefn vcm clk t0 t1 t2 vddf 0 flash2
* the flash's comparators at VCM - 20 mV and VCM + 20 mV
x0lo f0lop f0lon vrefn vrefp clkf o0lo o0lon vdd 0 comparator_f
x1lo f1lop f1lon vcm vcm clkf o1lo o1lon vdd 0 comparator_f
x2lo f2lop f2lon vrefp vrefn clkf o2lo o2lon vdd 0 comparator_f
x0hi f0hip f0hin vrefn vrefp clkf o0hi o0hin vdd 0 comparator_f
x1hi f1hip f1hin vcm vcm clkf o1hi o1hin vdd 0 comparator_f
x2hi f2hip f2hin vrefp vrefn clkf o2hi o2hin vdd 0 comparator_f

* every output drives about 10 fF of gates
coph oph 0 10f
conh onh 0 10f
copl opl 0 10f
conl onl 0 10f
copc opc 0 10f
conc onc 0 10f
copm opm 0 10f
conm onm 0 10f
co0 o0 0 10f
co1 o1 0 10f
co2 o2 0 10f
ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
co0lo o0lo 0 10f
co1lo o1lo 0 10f
co2lo o2lo 0 10f
co0hi o0hi 0 10f
co1hi o1hi 0 10f
co2hi o2hi 0 10f

.control
set noaskquit
let vh = pvdd/2
let vlo = pvdd*0.1
let vhi = pvdd*0.9

* ---- start state: first strobe reads "above" everywhere, second strobe at 0 V ----
* Every comparator must give a defined digit 3 ns after the second strobe, the balanced
* (metastable) one at either rail.
tran 10p 25n 0 20p
meas tran s_oph find v(oph) at=24.15n
meas tran s_onh find v(onh) at=24.15n
meas tran s_opl find v(opl) at=24.15n
meas tran s_onl find v(onl) at=24.15n
meas tran s_opm find v(opm) at=24.15n
meas tran s_onm find v(onm) at=24.15n
meas tran s_t0 find v(t0) at=24.15n
meas tran s_t1 find v(t1) at=24.15n
meas tran s_t1n find v(xf.t1n) at=24.15n
meas tran s_t2 find v(t2) at=24.15n
meas tran a_oph find v(oph) at=9n
meas tran a_opl find v(opl) at=9n
meas tran a_opm find v(opm) at=9n
meas tran a_t0 find v(t0) at=9n
meas tran a_t1 find v(t1) at=9n
meas tran a_t2 find v(t2) at=9n
let first_above = (a_oph gt vhi) and (a_opl gt vhi) and (a_opm gt vhi) and (a_t0 gt vhi) and (a_t1 gt vhi) and (a_t2 gt vhi)
let dh_ok = (s_oph lt vlo) and (s_onh gt vhi)
let dl_ok = (s_opl gt vhi) and (s_onl lt vlo)
let m_ok = ((s_opm lt vlo) and (s_onm gt vhi)) or ((s_opm gt vhi) and (s_onm lt vlo))
let f_ok = (s_t0 gt vhi) and (s_t2 lt vlo) and (((s_t1 lt vlo) and (s_t1n gt vhi)) or ((s_t1 gt vhi) and (s_t1n lt vlo)))
let start_ok = first_above and dh_ok and dl_ok and m_ok and f_ok
echo "start_ok = $&start_ok"
echo "start_metastable_op = $&s_opm"
destroy all

* ---- bisections, all twelve comparators at once ----
* Each step strobes once from precharge; 12 steps over +/-100 mV resolve 49 uV. Figures are
* errors from +150, -150 mV (DH, DL) and -300, 0, +300 mV (flash T0, T1, T2).
alter @vs[pwl] = [ 0 0 1n 0 ]
alter @vclkf[pulse] = [ 0 $&pvdd 1n 0.3n 0.3n 9.7n 20n ]
let lh = 0.05
let hh = 0.25
let ll = -0.25
let hl = -0.05
let lc = 0.05
let hc = 0.25
let l0 = -0.4
let h0 = -0.2
let l1 = -0.1
let h1 = 0.1
let l2 = 0.2
let h2 = 0.4
let l0lo = -0.4
let h0lo = -0.2
let l1lo = -0.1
let h1lo = 0.1
let l2lo = 0.2
let h2lo = 0.4
let l0hi = -0.4
let h0hi = -0.2
let l1hi = -0.1
let h1hi = 0.1
let l2hi = 0.2
let h2hi = 0.4
repeat 12
  let mh = (lh+hh)/2
  let ml = (ll+hl)/2
  let mc = (lc+hc)/2
  let m0 = (l0+h0)/2
  let m1 = (l1+h1)/2
  let m2 = (l2+h2)/2
  let m0lo = (l0lo+h0lo)/2
  let m1lo = (l1lo+h1lo)/2
  let m2lo = (l2lo+h2lo)/2
  let m0hi = (l0hi+h0hi)/2
  let m1hi = (l1hi+h1hi)/2
  let m2hi = (l2hi+h2hi)/2
  alter vdh dc = $&mh
  alter vdl dc = $&ml
  alter vdc dc = $&mc
  alter vd0 dc = $&m0
  alter vd1 dc = $&m1
  alter vd2 dc = $&m2
  alter vd0lo dc = $&m0lo
  alter vd1lo dc = $&m1lo
  alter vd2lo dc = $&m2lo
  alter vd0hi dc = $&m0hi
  alter vd1hi dc = $&m1hi
  alter vd2hi dc = $&m2hi
  tran 10p 5n 0 10p
  let n = length(time)-1
  if v(oph)[n] > vh
    let hh = mh
  else
    let lh = mh
  end
  if v(opl)[n] > vh
    let hl = ml
  else
    let ll = ml
  end
  if v(opc)[n] > vh
    let hc = mc
  else
    let lc = mc
  end
  if v(o0)[n] > vh
    let h0 = m0
  else
    let l0 = m0
  end
  if v(o1)[n] > vh
    let h1 = m1
  else
    let l1 = m1
  end
  if v(o2)[n] > vh
    let h2 = m2
  else
    let l2 = m2
  end
  if v(o0lo)[n] > vh
    let h0lo = m0lo
  else
    let l0lo = m0lo
  end
  if v(o1lo)[n] > vh
    let h1lo = m1lo
  else
    let l1lo = m1lo
  end
  if v(o2lo)[n] > vh
    let h2lo = m2lo
  else
    let l2lo = m2lo
  end
  if v(o0hi)[n] > vh
    let h0hi = m0hi
  else
    let l0hi = m0hi
  end
  if v(o1hi)[n] > vh
    let h1hi = m1hi
  else
    let l1hi = m1hi
  end
  if v(o2hi)[n] > vh
    let h2hi = m2hi
  else
    let l2hi = m2hi
  end
  destroy all
end
alter @vclkf[pulse] = [ 0 0 1n 0.3n 0.3n 9.7n 20n ]
let thr_h_mv = 1000*(lh+hh)/2 - 150
let thr_l_mv = 1000*(ll+hl)/2 + 150
let thr_h_cm_mv = 1000*((lc+hc)/2 - (lh+hh)/2)
let thr_f0_mv = 1000*(l0+h0)/2 + 300
let thr_f1_mv = 1000*(l1+h1)/2
let thr_f2_mv = 1000*(l2+h2)/2 - 300
echo "thr_h_mv = $&thr_h_mv"
echo "thr_l_mv = $&thr_l_mv"
echo "thr_h_cm_mv = $&thr_h_cm_mv"
echo "thr_f0_mv = $&thr_f0_mv"
echo "thr_f1_mv = $&thr_f1_mv"
echo "thr_f2_mv = $&thr_f2_mv"
* keep the worse of DH and DL
let thr_err_mv = abs(thr_h_mv)
if abs(thr_l_mv) > thr_err_mv
  let thr_err_mv = abs(thr_l_mv)
end
echo "thr_err_mv = $&thr_err_mv"

* flash thresholds at VCM - 20 mV and VCM + 20 mV
* A bracket that kept one of its starting bounds never saw its threshold, so its figures are
* left out and the run fails.
let cm_found = (l0lo gt -0.4) and (h0lo lt -0.2) and (l1lo gt -0.1) and (h1lo lt 0.1) and (l2lo gt 0.2) and (h2lo lt 0.4)
let cm_found = cm_found and (l0hi gt -0.4) and (h0hi lt -0.2) and (l1hi gt -0.1) and (h1hi lt 0.1) and (l2hi gt 0.2) and (h2hi lt 0.4)
if cm_found
  let thr_f0_cm_lo_mv = 1000*(l0lo+h0lo)/2 + 300
  let thr_f1_cm_lo_mv = 1000*(l1lo+h1lo)/2
  let thr_f2_cm_lo_mv = 1000*(l2lo+h2lo)/2 - 300
  let thr_f0_cm_hi_mv = 1000*(l0hi+h0hi)/2 + 300
  let thr_f1_cm_hi_mv = 1000*(l1hi+h1hi)/2
  let thr_f2_cm_hi_mv = 1000*(l2hi+h2hi)/2 - 300
  echo "thr_f0_cm_lo_mv = $&thr_f0_cm_lo_mv"
  echo "thr_f1_cm_lo_mv = $&thr_f1_cm_lo_mv"
  echo "thr_f2_cm_lo_mv = $&thr_f2_cm_lo_mv"
  echo "thr_f0_cm_hi_mv = $&thr_f0_cm_hi_mv"
  echo "thr_f1_cm_hi_mv = $&thr_f1_cm_hi_mv"
  echo "thr_f2_cm_hi_mv = $&thr_f2_cm_hi_mv"
  let flash_cm_err_mv = abs(thr_f0_cm_lo_mv)
  if abs(thr_f1_cm_lo_mv) > flash_cm_err_mv
    let flash_cm_err_mv = abs(thr_f1_cm_lo_mv)
  end
  if abs(thr_f2_cm_lo_mv) > flash_cm_err_mv
    let flash_cm_err_mv = abs(thr_f2_cm_lo_mv)
  end
  if abs(thr_f0_cm_hi_mv) > flash_cm_err_mv
    let flash_cm_err_mv = abs(thr_f0_cm_hi_mv)
  end
  if abs(thr_f1_cm_hi_mv) > flash_cm_err_mv
    let flash_cm_err_mv = abs(thr_f1_cm_hi_mv)
  end
  if abs(thr_f2_cm_hi_mv) > flash_cm_err_mv
    let flash_cm_err_mv = abs(thr_f2_cm_hi_mv)
  end
  echo "flash_cm_err_mv = $&flash_cm_err_mv"
else
  echo "error: a flash threshold at VCM +/- 20 mV lies outside its 200 mV search window"
end

* ---- decision time at 1 mV above the thresholds; kickback charge of DH ----
let xh1 = hh + 0.001
let xl1 = hl + 0.001
alter vdh dc = $&xh1
alter vdl dc = $&xl1
tran 5p 5n 0 5p
meas tran td_h trig v(clk) val=$&vh rise=1 targ v(oph) val=$&vh rise=1
meas tran td_l trig v(clk) val=$&vh rise=1 targ v(opl) val=$&vh rise=1
let t_decide_ns = 1e9*td_h
if td_l > td_h
  let t_decide_ns = 1e9*td_l
end
echo "t_decide_ns = $&t_decide_ns"
let ikd = i(vkhp) - i(vkhn)
let ikc = (i(vkhp) + i(vkhn))/2
meas tran qd integ ikd from=1n to=4n
meas tran qc integ ikc from=1n to=4n
let q_kick_fc = 1e15*qd
let q_kick_cm_fc = 1e15*qc
echo "q_kick_fc = $&q_kick_fc"
echo "q_kick_cm_fc = $&q_kick_cm_fc"
destroy all

* ---- supply current strobed at 5 MHz: average over one 200 ns period ----
alter @vclk[pulse] = [ 0 $&pvdd 1n 0.3n 0.3n 99.7n 200n ]
alter vdh dc = 0.3
alter vdl dc = 0
tran 0.1n 401n 0 1n
* DH and DL read "above" (150 mV over); the digit must hold through the 99 ns of precharge
meas tran h_end find v(oph) at=100n
meas tran h_hold find v(oph) at=200n
meas tran l_hold find v(opl) at=200n
let hold_ok = (h_end gt vhi) and (h_hold gt vhi) and (l_hold gt vhi)
echo "hold_ok = $&hold_ok"
meas tran ih avg i(vsh) from=200n to=400n
meas tran ifl avg i(vsf) from=200n to=400n
let i_comp_ua = 1e6*ih
let i_flash_ua = 1e6*ifl
echo "i_comp_ua = $&i_comp_ua"
echo "i_flash_ua = $&i_flash_ua"
destroy all

.endc
.end
