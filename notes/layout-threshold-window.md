# layout: threshold testbench on a short window, and a one-step spread in its readings

**Seen.** `layout/threshold.sp` now ramps 1 mV a strobe over 30 strobes about each threshold
(600 ns in all, against 1200 ns). Each window's start is chosen from VDD, the only corner
parameter the deck sees. Thresholds in mV (the input at the first strobe that reads "above"):

| corner | DH schematic | DH extracted, old / new | DL schematic | DL extracted, old / new | DH window | DL window |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 140.9 | 135.9 / 135.9 | -140.1 | -136.1 / -135.1 | 123.9 to 152.9 | -152.1 to -123.1 |
| ss_cold | 157.9 | 158.9 / 157.9 | -157.1 | -150.1 / -151.1 | 143.9 to 172.9 | -168.1 to -139.1 |
| ff_hot | 148.9 | 146.9 / 146.9 | -144.1 | -147.1 / -147.1 | 132.9 to 161.9 | -160.1 to -131.1 |

The schematic reads the same on both decks at every corner. The extraction reads one step
apart in three of the six thresholds.

**Cause.** In the extraction the latch output (chp, clp) does not resolve within one strobe
near the threshold. At ss_cold it rises late in the cycle to 0.5 to 0.9 V for three strobes
in a row (inputs 155.9 to 157.9 mV), and DH creeps across VDD/2 over those strobes. The deck
gives the rise to the strobe before it, so a crossing that falls just before or just after a
strobe edge moves the reading by one step. On the new deck DH crossed at 158.3 ns, 0.7 ns
before the strobe at 159 ns (157.9 mV). On the old deck it crossed at 390.2 ns, 1.2 ns after
the strobe at 389 ns (158.9 mV). Both decks show the same partial decisions at the same
inputs, so the window does not move the threshold itself, only the moment DH passes VDD/2.
Only ss_cold was probed (chp, clp and the comparators' xa, xb saved), and tt's DL step is
taken to have the same cause.

**Fix.** None in the deck: a reading is good to one strobe (1 mV), which is far inside the
30 mV limit. A threshold outside its window leaves no rise after the window's first strobe,
so the measure fails and the row is not measured (checked on the schematic at tt with both
windows moved past the threshold). A latch output that stays near mid-rail for several
strobes is a hazard for the decode, since DH and DL follow it through their muxes and can sit
mid-rail at the decode's inputs for a strobe.
