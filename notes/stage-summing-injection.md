# stage: a wider summing switch put a level-dependent error on the residue

**Seen.** To bring the whole sampling path (both TGs of a side in parallel, in series with the
summing switch, on Ca + Cb) under 0.3 ns at every sweep corner, the summing nfets were widened
from 8 to 14 um (stage 1) and the TGs from 4 to 5 um. `benches/stage.sp` at ff_hot then showed
residue errors of -0.26 mV at Vin = -0.30 V and +0.25 mV at +0.30 V (residue 0, digit -1 and
+1), against -0.08 and +0.09 mV before; tt and ss_cold moved little.

**Cause.** Bottom-plate sampling makes the summing switch's charge injection the only charge
that reaches the floating summing node, and it is meant to be the same on both sides. It is
not quite: while PSE falls (0.2 ns) the injected charge divides between VCMX and the summing
node, whose path to the driven input runs through the sampling TGs, and their Ron depends on
the level (0.84 V on the P side, 1.14 V on the N side here). Probed at ff_hot, the two summing
nodes moved by 4.63 and 4.55 mV: an 80 uV difference, which the stage amplifies to 0.23 mV.
The injected charge grows with the switch's width, the difference with it.

**Fix.** The summing switches are back at 8, 4 and 2 um (stage 1, 2, lsb); the TGs keep 5, 2.5
and 1.5 um. At ff_hot the error at +/-0.30 V is -0.10 / +0.11 mV. A half-width dummy (PSEB,
shorted on the summing node) beside a 14 um switch only brought it to -0.13 / +0.14 mV. The
path RC is then 0.27 ns at ss_cold (0.37 ns at ss 1.62 V 85 C, a sweep corner, where the TG
alone still has 0.15 ns on one capacitor); doc/switches.md lists both readings.
