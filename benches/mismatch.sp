comparator mismatch: stage-1 and flash thresholds of one draw

.include ../cells/comparator.spice
.include ../cells/flash2.spice

.csparam pvdd={vdd}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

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

* stage-1 DH and DL, connected as the stage connects them
xh hp hn vrefp vrefn clk oph onh vdd 0 comparator
xl lp ln vrefn vrefp clk opl onl vdd 0 comparator

* flash T0, T1, T2, connected as flash2 connects them
* Separate instances, so every comparator draws its own mismatch as in the converter.
x0 f0p f0n vrefn vrefp clk o0 o0n vdd 0 comparator_f
x1 f1p f1n vcm vcm clk o1 o1n vdd 0 comparator_f
x2 f2p f2n vrefp vrefn clk o2 o2n vdd 0 comparator_f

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

* bisect all five at once, one strobe from precharge a step
* Every step starts from a precharged StrongARM and a cleared latch, so no decision carries
* over into the next. Eight steps resolve 0.4 mV.
let step = 0
repeat 8
  let mh = (lh + hh)/2
  let ml = (ll + hl)/2
  let m0 = (l0 + h0)/2
  let m1 = (l1 + h1)/2
  let m2 = (l2 + h2)/2
  alter vdh dc = $&mh
  alter vdl dc = $&ml
  alter vd0 dc = $&m0
  alter vd1 dc = $&m1
  alter vd2 dc = $&m2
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
.endc
.end
