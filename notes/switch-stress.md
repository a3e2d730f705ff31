# switch: drain-source peaks in the bootstrap at its edges

**Seen.** `benches/switch.sp` reads every pair of terminals of every device of a stage-1
feedback bsw passing VCM + 0.35 V. At rest, on and off, no pair exceeds VDD (stress_v = vdd at
every corner: the boost capacitor holds at most VDD, and every device at rest has VDD or less
across it). At the edges, with MGD 1 um: 1.91 V between G and EN (MGD drain-source) at ss,
1.62 V, -20 C, for about 0.2 ns after EN falls; 1.70 V between Z and B (MZA, MZB drain-source)
for under 0.1 ns after EN rises; at ff 1.98 V 85 C the edge peaks were 2.02 V (Z 40 mV above VDD
from EN's coupling).

**Cause.** MGD is the cascode of Abo and Gray's turn-off path (gate at VDD) with the EN driver
as its lower device. When EN falls in 0.2 ns, G is still at V + kVDD and must be emptied,
together with T through MTG (MTG stays on until T falls within |Vtp| of VDD), through MGD
alone: G lags EN and MGD carries the whole difference for a moment. Z is lifted above VDD by
the gate overlaps of MZ1 and MZA as EN rises, before MZA pulls it to B.

**Fix.** MGD widened to 2 um: the G-EN peak falls to 1.75 V at ss_cold (it empties G faster);
a wider MGD gains little more (3 um: 1.80 V, with the extra drain capacitance on G).
What remains is a drain-source excursion of 0.1 to 0.3 V above VDD for a fraction of a
nanosecond, with the device conducting; no gate-oxide pair exceeds VDD by more than the 40 mV
coupling overshoot of Z. The bench prints both figures (stress_v at rest, stress_peak_v with
the edges) so a change that makes it worse shows. A full fix would need a second bootstrapped
level to discharge G towards B first; not taken, for the device count.
