# comparator: unequal loads on the StrongARM outputs shift the threshold

**Seen.** (1) With the reset stack of the output latch on one StrongARM output and the set stack
on the other (equal gate widths, different source nodes), a balanced comparator (VRP = VRN,
no mismatch) had a -15 mV offset at tt. (2) With a clocked inverter hanging directly on the
output xa and a dummy on xb, the offset was -5 mV at tt and -24 mV at ff_hot, and it depended on
the previous decision.

**Cause.** The StrongARM outputs carry a few femtofarads; a femtofarad of difference, or a
kick through the gate-drain capacitance of a latch device whose node swings at the CLK edge
(the latch node being reset from its last state), is a large differential charge early in the
integration.

**Fix.** Identical low-trip inverters on both outputs (xa -> ya, xb -> yb) with identical loads
(yb drives a dummy inverter of the same size as the latch's input devices); the latch works on
ya only. Balanced offset 0.003 mV, no dependence on the last decision above 2 mV (hysteresis
check: threshold 143.4 mV after an "above", 141.2 mV after a "below", tt, 6 ns precharge).
