megaron-pipe sine bench: the whole ADC converting a 64-sample coherent sine
* Architecture section 7, bench "sine": every analog block in transistors, adc_logic acting by
* d_cosim. Input 13 cycles in 64 samples at 5 MS/s (1.015625 MHz), -1 dBFS, differential about
* VCM. The ADC powers up (supply ramp, every node from 0 V: no operating point,
* notes/sim-powerup.md); samples 12..75 are recorded, after the bias and CMFB loops have settled;
* the code of sample n is on D from the rise that ends conversion n + 6 (adc_logic's latency).
* Figures: power_mw here (supply power over the 64 conversions of the record, excluding the bench's
* references and bias, which have supplies of their own); fit_err_lsb and enob_bits from
* benches/sine_post.py, which reads codes.txt.
.include ../netlist/adc.spice
.param per=200n fin={13/64/per} amp={0.6*10**(-1/20)/2} first=12 count=64 latency=6

vdd vdd 0 pwl(0 0 20n {vdd})
vbias_sup vb_sup 0 {vdd}
ib vb_sup ibias 20u
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vinp vinp 0 sin({vcm} {amp} {fin} 0 0 0)
vinn vinn 0 sin({vcm} {-amp} {fin} 0 0 0)
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {per/2-0.2n} {per})
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vten test_en 0 0
vtsel test_sel 0 0
xadc vinp vinn clk ibias vrefp vrefn vcm rst_n test_en test_sel
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dsel valid vdd 0 adc

.options method=gear klu xtrtol=7
.tran 10n {(first+count+latency)*per+40n} 0 2n uic
.meas tran iavg avg i(vdd) from={first*per} to={(first+count)*per}
.meas tran power_mw param='-iavg*vdd*1e3'
.control
run
linearize v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
wrdata codes.txt v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
