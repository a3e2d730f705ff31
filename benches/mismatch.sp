comparator mismatch: stage-1 and flash thresholds of one draw

.include ../cells/comparator.spice
.include ../cells/flash2.spice

.csparam pvdd={vdd}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vcmlo cmlo vcm -0.02
vcmhi cmhi vcm 0.02

* strobe once, 0.5 ns after the start
vclk clk 0 pulse(0 {vdd} 0.5n 0.3n 0.3n 9.7n 20n)

* differential inputs about VCM, one a comparator, set by the search
vdh dh 0 0
vdl dl 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
ehp hp vcm dh 0 0.5
ehn hn vcm dh 0 -0.5
elp lp vcm dl 0 0.5
eln ln vcm dl 0 -0.5
e0p f0p vcm d0 0 0.5
e0n f0n vcm d0 0 -0.5
e1p f1p vcm d1 0 0.5
e1n f1n vcm d1 0 -0.5
e2p f2p vcm d2 0 0.5
e2n f2n vcm d2 0 -0.5

* the flash's inputs at VCM - 20 mV and VCM + 20 mV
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
e0hip f0hip cmhi d0hi 0 0.5
e0hin f0hin cmhi d0hi 0 -0.5
e1hip f1hip cmhi d1hi 0 0.5
e1hin f1hin cmhi d1hi 0 -0.5
e2hip f2hip cmhi d2hi 0 0.5
e2hin f2hin cmhi d2hi 0 -0.5

* stage-1 DH and DL, connected as the stage connects them
xh hp hn vrefp vrefn clk oph onh vdd 0 comparator
xl lp ln vrefn vrefp clk opl onl vdd 0 comparator

* flash T0, T1, T2, connected as flash2 connects them
* Separate instances, so every comparator draws its own mismatch as in the converter.
x0 f0p f0n vrefn vrefp clk o0 o0n vdd 0 comparator_f
x1 f1p f1n vcm vcm clk o1 o1n vdd 0 comparator_f
x2 f2p f2n vrefp vrefn clk o2 o2n vdd 0 comparator_f

* the same at VCM - 20 mV and VCM + 20 mV, each a draw of its own
x0lo f0lop f0lon vrefn vrefp clk o0lo o0lon vdd 0 comparator_f
x1lo f1lop f1lon vcm vcm clk o1lo o1lon vdd 0 comparator_f
x2lo f2lop f2lon vrefp vrefn clk o2lo o2lon vdd 0 comparator_f
x0hi f0hip f0hin vrefn vrefp clk o0hi o0hin vdd 0 comparator_f
x1hi f1hip f1hin vcm vcm clk o1hi o1hin vdd 0 comparator_f
x2hi f2hip f2hin vrefp vrefn clk o2hi o2hin vdd 0 comparator_f

* load every output with about 10 fF of gates
coph oph 0 10f
conh onh 0 10f
copl opl 0 10f
conl onl 0 10f
co0 o0 0 10f
co0n o0n 0 10f
co1 o1 0 10f
co1n o1n 0 10f
co2 o2 0 10f
co2n o2n 0 10f
co0lo o0lo 0 10f
co0lon o0lon 0 10f
co1lo o1lo 0 10f
co1lon o1lon 0 10f
co2lo o2lo 0 10f
co2lon o2lon 0 10f
co0hi o0hi 0 10f
co0hin o0hin 0 10f
co1hi o1hi 0 10f
co1hin o1hin 0 10f
co2hi o2hi 0 10f
co2hin o2hin 0 10f

.control
set noaskquit
let vh = pvdd/2

* set the search bounds, nominal threshold +/- 48 mV
let lh = 0.102
let hh = 0.198
let ll = -0.198
let hl = -0.102
let l0 = -0.348
let h0 = -0.252
let l1 = -0.048
let h1 = 0.048
let l2 = 0.252
let h2 = 0.348

* widen the flash's bounds at VCM +/- 20 mV to +/- 96 mV
* Their thresholds move by up to 2 mV per mV of common mode (flash_cm_err_mv of the comparator
* bench), so +/- 48 mV would cut off whole draws.
let l0lo = -0.396
let h0lo = -0.204
let l1lo = -0.096
let h1lo = 0.096
let l2lo = 0.204
let h2lo = 0.396
let l0hi = -0.396
let h0hi = -0.204
let l1hi = -0.096
let h1hi = 0.096
let l2hi = 0.204
let h2hi = 0.396

* bisect all eleven at once, one strobe from precharge a step
* Every step starts from a precharged StrongARM and a cleared latch, so no decision carries
* over into the next. Eight steps resolve 0.4 mV, and 0.75 mV over the wider bounds.
let step = 0
repeat 8
  let mh = (lh + hh)/2
  let ml = (ll + hl)/2
  let m0 = (l0 + h0)/2
  let m1 = (l1 + h1)/2
  let m2 = (l2 + h2)/2
  let m0lo = (l0lo + h0lo)/2
  let m1lo = (l1lo + h1lo)/2
  let m2lo = (l2lo + h2lo)/2
  let m0hi = (l0hi + h0hi)/2
  let m1hi = (l1hi + h1hi)/2
  let m2hi = (l2hi + h2hi)/2
  alter vdh dc = $&mh
  alter vdl dc = $&ml
  alter vd0 dc = $&m0
  alter vd1 dc = $&m1
  alter vd2 dc = $&m2
  alter vd0lo dc = $&m0lo
  alter vd1lo dc = $&m1lo
  alter vd2lo dc = $&m2lo
  alter vd0hi dc = $&m0hi
  alter vd1hi dc = $&m1hi
  alter vd2hi dc = $&m2hi
  tran 20p 3.5n 0 20p
  let n = length(time) - 1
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
  let step = step + 1
  echo "search step $&step of 8"
end

* report errors from the nominal thresholds
let dh_err_mv = 1000*(lh + hh)/2 - 150
let dl_err_mv = 1000*(ll + hl)/2 + 150
let f0_err_mv = 1000*(l0 + h0)/2 + 300
let f1_err_mv = 1000*(l1 + h1)/2
let f2_err_mv = 1000*(l2 + h2)/2 - 300
let flash_err_max_mv = abs(f0_err_mv)
if abs(f1_err_mv) > flash_err_max_mv
  let flash_err_max_mv = abs(f1_err_mv)
end
if abs(f2_err_mv) > flash_err_max_mv
  let flash_err_max_mv = abs(f2_err_mv)
end
echo "dh_err_mv = $&dh_err_mv"
echo "dl_err_mv = $&dl_err_mv"
echo "f0_err_mv = $&f0_err_mv"
echo "f1_err_mv = $&f1_err_mv"
echo "f2_err_mv = $&f2_err_mv"
echo "flash_err_max_mv = $&flash_err_max_mv"

* report the flash at VCM - 20 mV and VCM + 20 mV
* A bracket that kept one of its starting bounds never saw its threshold, so these figures are
* left out and the draw fails.
let cm_found = (l0lo gt -0.396) and (h0lo lt -0.204) and (l1lo gt -0.096) and (h1lo lt 0.096) and (l2lo gt 0.204) and (h2lo lt 0.396)
let cm_found = cm_found and (l0hi gt -0.396) and (h0hi lt -0.204) and (l1hi gt -0.096) and (h1hi lt 0.096) and (l2hi gt 0.204) and (h2hi lt 0.396)
if cm_found
  let f0_cm_lo_err_mv = 1000*(l0lo + h0lo)/2 + 300
  let f1_cm_lo_err_mv = 1000*(l1lo + h1lo)/2
  let f2_cm_lo_err_mv = 1000*(l2lo + h2lo)/2 - 300
  let f0_cm_hi_err_mv = 1000*(l0hi + h0hi)/2 + 300
  let f1_cm_hi_err_mv = 1000*(l1hi + h1hi)/2
  let f2_cm_hi_err_mv = 1000*(l2hi + h2hi)/2 - 300
  let flash_cm_err_max_mv = flash_err_max_mv
  if abs(f0_cm_lo_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f0_cm_lo_err_mv)
  end
  if abs(f1_cm_lo_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f1_cm_lo_err_mv)
  end
  if abs(f2_cm_lo_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f2_cm_lo_err_mv)
  end
  if abs(f0_cm_hi_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f0_cm_hi_err_mv)
  end
  if abs(f1_cm_hi_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f1_cm_hi_err_mv)
  end
  if abs(f2_cm_hi_err_mv) > flash_cm_err_max_mv
    let flash_cm_err_max_mv = abs(f2_cm_hi_err_mv)
  end
  echo "f0_cm_lo_err_mv = $&f0_cm_lo_err_mv"
  echo "f1_cm_lo_err_mv = $&f1_cm_lo_err_mv"
  echo "f2_cm_lo_err_mv = $&f2_cm_lo_err_mv"
  echo "f0_cm_hi_err_mv = $&f0_cm_hi_err_mv"
  echo "f1_cm_hi_err_mv = $&f1_cm_hi_err_mv"
  echo "f2_cm_hi_err_mv = $&f2_cm_hi_err_mv"
  echo "flash_cm_err_max_mv = $&flash_cm_err_max_mv"
else
  echo "error: a flash threshold at VCM +/- 20 mV lies outside its +/- 96 mV search window"
end
.endc
.end
