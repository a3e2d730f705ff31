# whole ADC: too slow for CI with the transistor clock generator

**Seen.** In the first CI run (commit f28c244, six jobs on 8 cores) the sine at tt got past
conversion 10 of 88 but not 20 by its 15-minute limit, and steps and overrange stopped there too:
4 to 8 minutes a simulated microsecond, so the 17.6 us sine would have needed 1 to 2.5 hours.

**Cause.** Measured on scratch decks of the sine at tt (KLU, gear, xtrtol 7, 2 ns step cap, six
runs sharing the machine), in the settled window from 1.2 to 2.4 us:

| variant | Newton iterations a us | ngspice s a us |
|---|---|---|
| first landing (reltol 1e-3) | 11,305 | 185 |
| clock generator's final drivers at half width | 10,930 | 184 |
| plain sampling switches in stages 2 to 8 | 11,024 | 171 |
| both | 10,548 | 166 |
| reltol 2e-3 | 7,071 | 124 |
| both, reltol 2e-3 | 7,053 | 113 |

About a quarter of the time points are rejected for truncation error, most of them at the clock
generator's edges. Halving its drivers' widths removed only 8 % of the rejections, so the edges
were kept as they are. The steps and overrange decks were slower still for another reason: their
input came from E sources (notes/sim-input-sources.md). Starting from power-up cost 12
conversions and a slow first 200 ns in every run.

**Fix.** reltol 2e-3, which keeps the stage-1 residue within 0.1 mV of a run at reltol 5e-4 at
every corner: 0.070 mV at ff_hot in a scratch run of 3.6 us here, and 0.026 mV at tt and
0.089 mV at ss_cold as measured for the plan ("What the whole-ADC transient costs, and what makes
it faster", Simulator settings). The whole 64-sample sine at tt, run by the sine bench once with
reltol 2e-3 and once with the default 1e-3 on the same cells, gave the same 64 codes (fit error
0.528 LSB, ENOB 9.90 bits, power 1.965 mW both), in 874 s against 1,632 s of ngspice a run of
9.05 us. Plain sampling switches in stages 2 to 8 (notes/switch-plain-sampling.md).
Each run powers up with eight warm-up conversions instead of twelve: the 64-sample sine at tt,
cut into three runs, gave the same 64 codes with 8 and with 12. Each record is cut into runs that
go side by side within a count of slots shared by every whole-ADC bench (benches/adc_bench.py).

Starting each run from .ic levels (bias lines from the bias block's own operating point, loop
nodes at their settled levels, the supply up at once) ran the first 200 ns in 35 s against 42 s
for the power-up, but with four warm-up conversions the first three codes of every run were
wrong (by up to 136 codes) and only the fourth on matched the long warm-up. Something in the
ADC needs about seven conversions from either start, so the .ic levels saved nothing and were
dropped.
