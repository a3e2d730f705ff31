# whole ADC: ngspice ran at 10 minutes a simulated microsecond

**Seen.** The first whole-ADC transient (all eight stages, ideal clocks, tt) advanced about
0.1 us a minute: the 15 us sine would have taken two and a half hours.

**Cause.** Three settings, each multiplying the time points or their cost:
- `.tran` with a 0.5 ns TMAX: every 200 ns period took at least 400 points, where the circuit
  between its clock edges only settles exponentially;
- ngspice cuts trtol from 7 to 1 when XSPICE devices are present (the d_cosim logic and its
  bridges), shrinking every step that the truncation error sets;
- the default sparse solver on a matrix of about 1,700 devices.

**Fix.** The whole-ADC decks (sine, overrange, steps) set `.options method=gear klu xtrtol=7`
and a 2 ns TMAX. On a 0.6 us run at tt (scratch, ideal clocks): 0.5 ns TMAX, sparse solver: about
10 min/us; KLU and xtrtol = 7: 125 s for 0.6 us; with a 2 ns TMAX: 79 s, of which the operating
point is about a fifth. Points fall from 1,751 to 925. The noise deck keeps the sparse solver
(KLU breaks .noise).
