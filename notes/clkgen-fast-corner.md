# clkgen: ff_hot is not the fastest corner of the delay lines

**Seen.** Sized to meet the rules at ff_hot with 10 % margin, the generator gave at ff,
1.98 V, -20 C: non-overlap 2.34 ns (rule 2.5), strobe to next phase 2.92 ns (rule 3). Also,
PxE rose 0.3 ns before Px, so the next phase's early switch closed 0.3 ns inside the
non-overlap.

**Cause.** The delay lines are inverters of long devices driven by the full supply; cold raises
mobility more than it raises the threshold there, so ff at -20 C is about 10 % faster than
ff_hot. PxE came from the phase's enable by one stage, Px by four.

**Fix.** Delays sized at ff, 1.98 V, -20 C (Dn L = 1.7 um, D1 L = 1.1 um, D2 L = 0.75 um); the
rules hold at tt, ss_cold, ff_hot, ff and fs/sf at -20 C and ss at 85 C (least non-overlap
2.79 ns, early 1.23, strobe 0.59, strobe to phase 3.44; CLK edge to next phase at most 9.5 ns,
ss 85 C). PxE = ex AND Px: it rises after Px and still falls first.
