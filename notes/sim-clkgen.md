# whole ADC: with the transistor clock generator ngspice crawls

**Seen.** The whole ADC with ideal phase sources (scratch deck, tt, KLU, xtrtol = 7, 2 ns step
cap) converted the 64-sample sine in 30 minutes of ngspice time: fit error 0.52 LSB, ENOB 9.89
bits (a scratch run, not a sign-off; the codes and the deck are not kept). The same deck with
cells/clkgen.spice in place of the ideal phases advanced 0.2 to 0.3 ns of simulated time a
second over its first 120 ns (power-up, on a loaded machine), where the ideal-phase deck
advanced about 3 ns a second on the same machine at the same time. A start from an operating
point (no `uic`) was as slow. In the CI run (commit f28c244, six jobs on 8 cores) the sine at
tt printed its progress line for conversion 10 (1.8 us) but not the one for conversion 20
(3.8 us) before its 15-minute limit: 4 to 8 minutes a simulated microsecond, two to four times
the ideal-phase deck's 2 minutes, so the 17.6 us sine would need 1 to 2.5 hours on one core. The clock generator alone in its own bench
(benches/clkgen.sp, 345 ns with its capacitive loads) takes about 20 s.

**Cause (narrowed, not yet mended).** The slowness comes with the transistor phases driving the
stages, not with the power-up or the logic. A scratch run with the same clock generator loaded
by 1 pF on each output, and ideal unity buffers between it and the stages' phase nets, ran at
about 2 ns a second (316 ns in about 3 minutes, while CI shared the machine), near the
ideal-phase rate: the cost is in the coupling of the generator's drivers with the stage loads.
A likely part: the sampling bootstraps take the global phase lines as their EN inputs, and
their turn-off path (MGD) empties each boosted gate, at V + VDD, into that line's driver, so
every phase edge becomes one coupled nonlinear event across all the stages.

**Fix.** Not yet. Next steps: a local phase buffer in each stage between the clock generator and
its bootstraps (also what a layout would do), then a short whole-ADC run to compare the step
count with the ideal-phase deck. Until then the sine, steps and overrange benches run in CI
with a time limit and stand on signoff/pending.
