# whole ADC: the operating point failed or converged by chance

**Seen.** The overrange deck at tt stopped with "Transient op failed, timestep too small"
after dynamic gmin, true gmin and source stepping had all failed. The sine deck, differing only
in its input source, converged by dynamic gmin stepping; the first steps deck only by true gmin
stepping. Replacing the overrange deck's B-sources by linear E-sources did not help.

**Cause.** The whole ADC has many bistable nodes (19 comparator latches, the flip-flops of the
stage-1 force, the clock generator's gates, the d_cosim bridges) and floating capacitor
chains (boost capacitors, sampling and CMFB capacitors). Newton's method from zero finds one of
several solutions or none, and which depends on small differences of the deck.

**Fix.** The whole-ADC decks (sine, overrange, steps) simulate power-up instead: `.tran ... uic`
with every node at 0 V and the supply ramped from 0 to VDD in 20 ns; the logic is held in reset
for 100 ns. The bias block starts by itself (its start-up path, cells/bias.spice) and the CMFB
loops settle from outputs at 0 V (the startup bench shows both); 8 conversions are given to
settling before the first sample that counts (notes/sim-clkgen.md).
