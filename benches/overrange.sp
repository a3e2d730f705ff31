megaron-pipe overrange bench: inputs beyond full scale must read at the rails, never wrapped
* A bright pixel must never read dark. The ADC powers up (supply ramp, every node from 0 V: no
* operating point, notes/sim-powerup.md); after the bias and CMFB loops settle, DC inputs held one
* conversion each: +105 %, -105 %, +120 %, -120 % of full scale (two conversions each), then
* +120 % for three conversions and a step to -120 % for three. Input levels change while CLK is
* low, when stage 1 is not sampling. benches/overrange_post.py prints wrap_count (codes on the
* wrong side of mid-scale) and rail_miss_count (codes not exactly at 1023 or 0).
.include ../netlist/adc.spice
.param per=200n fs=0.6 n0=12
.param a1={1.05*fs/2} a2={1.2*fs/2}

vdd vdd 0 pwl(0 0 20n {vdd})
vbias_sup vb_sup 0 {vdd}
ib vb_sup ibias 20u
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
* half the differential level on each side; sample n is taken while CLK is high in cycle n
* (n = n0..n0+13 carry the pattern, levels switch at n*per - 80n)
einp vinp vcm lev 0 1
einn vinn vcm 0 lev 1
vlev lev 0 pwl(0 0 {(n0+0)*per-80n} 0 {(n0+0)*per-79n} {a1} {(n0+2)*per-80n} {a1} {(n0+2)*per-79n} {-a1}
+ {(n0+4)*per-80n} {-a1} {(n0+4)*per-79n} {a2} {(n0+6)*per-80n} {a2} {(n0+6)*per-79n} {-a2}
+ {(n0+8)*per-80n} {-a2} {(n0+8)*per-79n} {a2} {(n0+11)*per-80n} {a2} {(n0+11)*per-79n} {-a2} {(n0+14)*per-80n} {-a2} {(n0+14)*per-79n} 0)
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {per/2-0.2n} {per})
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vten test_en 0 0
vtsel test_sel 0 0
xadc vinp vinn clk ibias vrefp vrefn vcm rst_n test_en test_sel
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dsel valid vdd 0 adc

.options method=gear klu xtrtol=7
.tran 10n {(n0+20)*per+40n} 0 2n uic
.control
run
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
wrdata codes.txt v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
