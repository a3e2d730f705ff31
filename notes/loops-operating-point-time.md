# loops: each holds-closed operating point spent a minute in failed gmin stepping

**Seen.** A loops run took 20 minutes at tt, 11 of them in the transient and 7 in the five
operating points solved after it (the plain op and the one that each of the four AC runs solves
again), 68 to 99 s each. The log of every one of them reads the same: the plain Newton start
fails, dynamic gmin stepping runs for 35 to 85 s and fails, and true gmin stepping then solves
the point in 2 to 15 s. ss_cold and ff_hot behave alike (45 to 80 s a point).

**Cause.** ngspice 45 cannot start these points from the transient's levels. A `.nodeset` is
read only when the deck is parsed, and every AC run of a nonlinear circuit solves its operating
point again from scratch (`noopac` acts on linear circuits only). What is left is the way the
point is solved. On scratch decks at tt (one cycle of transient, then the holds closed), with
the default itl1 of 100 the dynamic gmin stepping failed every time, while with itl1 at 300 or
1000 the same stepping completed in 11 to 12 s. The plain Newton start failed even with 1000
iterations. Other settings did not help:

| setting | result |
|---|---|
| gminsteps = 10 (SPICE3 gmin stepping) | fails in 8 s, then source stepping fails and the transient op runs for minutes |
| gminsteps = 0 (source stepping only) | fails after 64 s, then the transient op as above |
| KLU | every method fails already on the first op (singular matrix at on_s37) |

The two ways differ in one place only. True gmin stepping left stage 1's force flip-flops
(`s1_dff`: HQ, HQB, LQ, LQB) metastable at 0.883 V, while dynamic gmin stepping latches them
(HQ = LQ = 0). Every other node agreed within 0.1 mV, and every node of the OTAs, the bias and
the outputs within 1e-9 V.

**Fix.** After the transient, the deck sets `option noopiter itl1=1000`, so the holds-closed
points skip the Newton start and dynamic gmin stepping gets room for its Newton solves. The
operating point before the transient and the transient's own are solved as before. The deck also
sets `option keepopinfo` and reads the DC figures from run 1's operating point (plot `op1`)
instead of solving a separate op. Each point now takes 15 to 25 s. The runs below used
`signoff sim`, one ngspice each on a machine shared with other work, so the transient's time
moves with the load although the transient itself is unchanged:

| corner | run before / after, min | CPU before / after, s | transient before / after, s | points after it before / after, s |
|---|---|---|---|---|
| tt | 20.0 / 11.5 | 1,180 / 687 | 655 / 552 | 410 / 80 |
| ss_cold | 14.7 / 11.3 | 881 / 680 | 555 / 558 | 270 / 83 |
| ff_hot | 14.9 / 11.5 | 890 / 686 | 454 / 551 | 363 / 71 |

Every printed figure is unchanged. The largest moves are 2e-5 deg in a CMFB phase margin and
10 Hz in a crossover frequency.
