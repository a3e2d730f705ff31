comparator history through the source resistance

.include ../cells/comparator.spice

.csparam pvdd={vdd}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* history inputs: the previous strobe's input, then the tested one, each side through the
* board's 200 ohm
vha ha 0 pwl(0 0 1n 0)
vhb hb 0 pwl(0 0 1n 0)
vla la 0 pwl(0 0 1n 0)
vlb lb 0 pwl(0 0 1n 0)
ehap hasp vcm ha 0 0.5
ehan hasn vcm ha 0 -0.5
ehbp hbsp vcm hb 0 0.5
ehbn hbsn vcm hb 0 -0.5
elap lasp vcm la 0 0.5
elan lasn vcm la 0 -0.5
elbp lbsp vcm lb 0 0.5
elbn lbsn vcm lb 0 -0.5
rhap hasp hap 200
rhan hasn han 200
rhbp hbsp hbp 200
rhbn hbsn hbn 200
rlap lasp lap 200
rlan lasn lan 200
rlbp lbsp lbp 200
rlbn lbsn lbn 200

* strobe of the history comparators: single short strobes for the first search, then as in the ADC
vclkh clkh 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)

* time-step grids of the history runs, one a strobe, set in the runs
vgrid1 grid1 0 pwl(0 0 1n 0)
vgrid2 grid2 0 pwl(0 0 1n 0)

* stage-1 DH and DL for the history, after an "above" (xha, xla) and after a "below" (xhb, xlb)
xha hap han vrefp vrefn clkh opha onha vdd 0 comparator
xhb hbp hbn vrefp vrefn clkh ophb onhb vdd 0 comparator
xla lap lan vrefn vrefp clkh opla onla vdd 0 comparator
xlb lbp lbn vrefn vrefp clkh oplb onlb vdd 0 comparator

copha opha 0 10f
conha onha 0 10f
cophb ophb 0 10f
conhb onhb 0 10f
copla opla 0 10f
conla onla 0 10f
coplb oplb 0 10f
conlb onlb 0 10f

.control
set noaskquit
let vh = pvdd/2
let vlo = pvdd*0.1
let vhi = pvdd*0.9

* ---- thresholds from precharge: one strobe a step, 12 steps over +/-100 mV (49 uV) ----
let lh = 0.05
let hh = 0.25
let ll = -0.25
let hl = -0.05
repeat 12
  let mh = (lh+hh)/2
  let ml = (ll+hl)/2
  alter @vha[pwl] = [ 0 $&mh 1n $&mh ]
  alter @vla[pwl] = [ 0 $&ml 1n $&ml ]
  tran 10p 5n 0 10p
  let n = length(time)-1
  if v(opha)[n] > vh
    let hh = mh
  else
    let lh = mh
  end
  if v(opla)[n] > vh
    let hl = ml
  else
    let ll = ml
  end
  destroy all
end

* ---- history: DH and DL behind 200 ohm, strobed as in the ADC ----
* Strobes rise at 1 ns and 201 ns and stay high for 100 ns. The first decides 5 mV beyond the
* tested threshold, above it for xha and xla and below it for xhb and xlb, and the second is
* read 4 ns after its rise. Each previous input sits 5 mV past the bound of its own bracket, so
* it is on its side of the threshold at every step and ends 5 mV from it. 8 steps over
* +/-6 mV about the thresholds found above resolve 47 uV.
alter @vclkh[pulse] = [ 0 $&pvdd 1n 0.2n 0.2n 99.8n 200n ]

* place a breakpoint every 20 ps over each strobe's first 2.6 ns
* The breakpoints stand in for TMAX = 10 ps, which only the integration needs, and cut the run
* to about a seventh. The differences matched TMAX = 10 ps (tt) and a 10 ps grid over 4.1 ns
* (tt, ss_cold) within 0.05 mV, and the thresholds moved by up to 0.13 mV. Without the grid in
* the first strobe the difference changed by 0.6 mV. alter drops a list of more than about
* 800 values without a word, so the runs check their step counts.
let index = vector(262)
let even = 1 - (index - 2*floor(index/2))
let grid = even*(0.9e-9 + 20e-12*floor(index/2))
alter @vgrid1[pwl] = [ $&grid ]
let grid = even*(200.9e-9 + 20e-12*floor(index/2))
alter @vgrid2[pwl] = [ $&grid ]

let centre_h = (lh+hh)/2
let centre_l = (ll+hl)/2
let lha = centre_h - 0.006
let hha = centre_h + 0.006
let lhb = centre_h - 0.006
let hhb = centre_h + 0.006
let lla = centre_l - 0.006
let hla = centre_l + 0.006
let llb = centre_l - 0.006
let hlb = centre_l + 0.006
let history_ok = 1
repeat 8
  let mha = (lha+hha)/2
  let mhb = (lhb+hhb)/2
  let mla = (lla+hla)/2
  let mlb = (llb+hlb)/2
  let pha = hha + 0.005
  let phb = lhb - 0.005
  let pla = hla + 0.005
  let plb = llb - 0.005
  alter @vha[pwl] = [ 0 $&pha 150n $&pha 150.2n $&mha ]
  alter @vhb[pwl] = [ 0 $&phb 150n $&phb 150.2n $&mhb ]
  alter @vla[pwl] = [ 0 $&pla 150n $&pla 150.2n $&mla ]
  alter @vlb[pwl] = [ 0 $&plb 150n $&plb 150.2n $&mlb ]
  tran 10p 205n 0 1n
  let n = length(time)-1
  let first = (time ge 0.9e-9) and (time le 3.5e-9)
  let second = (time ge 200.9e-9) and (time le 203.5e-9)
  let steps_first = mean(first)*length(first)
  let steps_second = mean(second)*length(second)
  meas tran prev_ha find v(opha) at=200n
  meas tran prev_hb find v(ophb) at=200n
  meas tran prev_la find v(opla) at=200n
  meas tran prev_lb find v(oplb) at=200n
  let history_ok = history_ok and (steps_first ge 131) and (steps_second ge 131)
  let history_ok = history_ok and (prev_ha gt vhi) and (prev_hb lt vlo) and (prev_la gt vhi) and (prev_lb lt vlo)
  if v(opha)[n] > vh
    let hha = mha
  else
    let lha = mha
  end
  if v(ophb)[n] > vh
    let hhb = mhb
  else
    let lhb = mhb
  end
  if v(opla)[n] > vh
    let hla = mla
  else
    let lla = mla
  end
  if v(oplb)[n] > vh
    let hlb = mlb
  else
    let llb = mlb
  end
  destroy all
end

* report thresholds after an "above" and after a "below", and the larger difference
let history_ok = history_ok and (lha gt centre_h - 0.006) and (hha lt centre_h + 0.006)
let history_ok = history_ok and (lhb gt centre_h - 0.006) and (hhb lt centre_h + 0.006)
let history_ok = history_ok and (lla gt centre_l - 0.006) and (hla lt centre_l + 0.006)
let history_ok = history_ok and (llb gt centre_l - 0.006) and (hlb lt centre_l + 0.006)
if history_ok
  let thr_h_above_mv = 1000*(lha+hha)/2 - 150
  let thr_h_below_mv = 1000*(lhb+hhb)/2 - 150
  let thr_l_above_mv = 1000*(lla+hla)/2 + 150
  let thr_l_below_mv = 1000*(llb+hlb)/2 + 150
  echo "thr_h_above_mv = $&thr_h_above_mv"
  echo "thr_h_below_mv = $&thr_h_below_mv"
  echo "thr_l_above_mv = $&thr_l_above_mv"
  echo "thr_l_below_mv = $&thr_l_below_mv"
  let hist_mv = abs(thr_h_above_mv - thr_h_below_mv)
  if abs(thr_l_above_mv - thr_l_below_mv) > hist_mv
    let hist_mv = abs(thr_l_above_mv - thr_l_below_mv)
  end
  echo "hist_mv = $&hist_mv"
else
  echo "error: a history run missed its previous decision, its time-step grid or its search window"
end
.endc
.end
