# comparator: a static keeper held the latch at "above" at ss_cold

**Seen.** At ss_cold the output latch never reset: after a first "above", OP stayed at 1 for
every input, the latch node hn stuck at 0.56 V.

**Cause.** The reset (two series pfets pulling hn up at CLK rise) fought a static keeper
inverter (nfet 0.42/1 um) holding hn low. At ss, 1.62 V, -20 C the series pfets lost.

**Fix.** The keeper is a clocked inverter, on only while CLK is low (ck low, ckb high); while
CLK is high the latch node is driven by the reset pull-up or by the "above" pull-down alone, and
no device fights another at any corner.
