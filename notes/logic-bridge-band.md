# logic: a slow CLK edge clocked adc_logic twice

**Seen.** The whole-ADC testbenches drove CLK from the board's two inverters straight into the
pin, with edges far faster than the 1 ns that the board requirements allow. With 1 ns edges at
the pin, a whole-ADC run at ss_cold put time points within 10 mV of VDD/2 on CLK at some edges,
and after two of those rises the codes came out one conversion off, with VALID rising one CLK
rise early (a run of the top outside this project's testbenches). `benches/bridge.py` shows it
with the top's bridge and logic lines alone: CLK with 1 ns (10-90 %) edges and 2 ps time steps,
RST_N released before the first rise, the flash's lowest bit toggling every conversion. On the
old top at tt, 347 CLK points fell within 10 mV of VDD/2, VALID rose at the 4th CLK rise instead
of the 7th, and all 16 read rises differed from the same run with instant edges (signoff sim).

**Cause.** netlist/adc.spice fed CLK and every digit to adc_logic through an adc_bridge with
in_low = VDD/2 - 10 mV and in_high = VDD/2 + 10 mV. A time point inside that band makes the
bridge output unknown, and 0 -> X -> 1 is two rising edges to the logic's flops, so the pipeline
advanced twice on one CLK rise. On a 1 ns edge the band lasts about 12 ps, which the ADC's own
time steps near an edge hit at some edges of a long run.

**Fix.** in_low = in_high = VDD/2, for CLK and every line that a flop samples; the 10 ps delays
stay. The bridge testbench then gives VALID at the 7th rise and no slip at tt, ss_cold and ff_hot
(signoff sim, and CI of b0db59d). The planted fault signoff/faults/bridge_band.patch puts the band
back; its catch is tests/test_bridge.py, the same testbench at tt, because signoff does not judge a
stretch row alone (a first CI run that named the row ended "the check judged nothing"). The
whole-ADC testbenches now drive the CLK pin through a series resistor into 200 fF of routing after
the two inverters. With 1.6 kohm the sine's runs printed rises of 0.96 / 1.00 / 0.93 ns at the pin
(tt / ss_cold / ff_hot; fit 0.56 / 0.77 / 0.58 LSB, ENOB 9.81 / 9.49 / 9.97, signoff sim), 2 ps
over the requirement at ss_cold; 1.55 kohm gives 0.90 / 0.97 / 0.87 ns rising and 0.79 / 0.80 /
0.79 ns falling on clkgen alone (a scratch deck at 5 ps steps), and each whole-ADC run prints the
edges it made at the pin: slowest rise 0.94 / 0.99 / 0.92 ns, fall 0.82 / 0.80 / 0.85 ns in the CI
of b0db59d, where the sine fit within 0.69 / 0.76 / 0.58 LSB.

**On the way.** The first sine runs with the clock measures failed at their end: the measures
came after `linearize`, whose new plot holds only the code vectors, so v(clk) was missing. They
now follow `run` directly.
