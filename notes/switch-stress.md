# switch: drain-source peaks in the bootstrap at its edges

**Seen.** `benches/switch.sp` reads every pair of terminals of every device of a stage-1
feedback bsw passing VCM + 0.35 V (above any level it meets). At rest, on and off, no pair
exceeds VDD at any corner (stress_v = vdd: the boost capacitor holds at most VDD, and every
device at rest has VDD or less across it). At the edges, with MGD 1 um, G - EN (MGD's
drain-source) reached 1.91 V at ss 1.62 V -20 C for about 0.2 ns after EN falls, Z - B (MZA and
MZB drain-source) 1.70 V for under 0.1 ns after EN rises, and at ff 1.98 V 85 C the edge peaks
were 2.02 V (Z lifted 40 mV above VDD by EN's coupling).

**Cause.** MGD is the cascode of Abo and Gray's turn-off path (gate at VDD) with the EN driver
as its lower device. When EN falls in 0.2 ns, G is still at V + kVDD and must be emptied,
together with T through MTG (MTG stays on until T falls within |Vtp| of VDD), through MGD
alone: G lags EN and MGD carries the difference for a moment. Z is lifted above VDD by the gate
overlaps of MZ1 and MZA as EN rises, before MZA pulls it to B.

**Fix.** MGD widened to 2 um, which empties G faster: the G - EN peak is now 1.77 V at ss_cold
(a 3 um MGD gave 1.80 V: its own drain capacitance on G). Printed by the bench as stress_peak_v
(0.01 ns steps): 1.77 V at ss_cold (VDD 1.62), 1.86 V at tt (1.8), 2.02 V at ff_hot (1.98).
What remains is a drain-source excursion of 0.04 to 0.15 V above VDD for a fraction of a
nanosecond, on a device that is conducting; no gate-oxide pair exceeds VDD by more than the
40 mV coupling overshoot of Z. A full fix would need a second bootstrapped level to discharge G
towards B first, at about four more devices a boost; not taken, for the device count.
