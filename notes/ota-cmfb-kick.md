# ota: the CMFB stored the next stage's comparator kick

**Seen.** Once the loop bench ran the real stage cells, every stage's output common mode sat
115 / 12 / 216 mV from VCM at tt / ss_cold / ff_hot (CI of b07ef0c and of cae0529, stage 8 the
worst). With the next stage's strobes held low it was 2.8 to 4.1 mV.

**Cause.** The CMFB's sensing switches were driven by the whole amplify phase. The clock
generator raises the next stage's strobe 0.6 to 1.25 ns before the amplify phase ends, and the
next stage's comparators (three for the flash) kick 4.9 / 6.8 / 8.9 fC of common-mode charge
into the outputs at ss / tt / ff. The sensing capacitor Cs took that kick into its charge every
cycle, and the loop then settled the output CM to the value that made the kicked level right.
At ff, 1.62 V, 85 C, +0.2 V of CM takes the OTA's cascodes out of saturation.

**Fix.** Cs's bottom-plate switch to the CMFB control node now takes the early amplify phase
(pin CK2E of the OTA, PAE of the stage cells). When it opens, Cs floats, so the kick no longer
changes its charge, and the control node, at a fixed level, receives the same channel charge
every cycle. The output-side sense switches still open with the amplify phase itself, after the
next stage has sampled, so their level-dependent channel charge never reaches that sample
(design review DR-15).

The loop bench now takes its phases from the clock generator behind the board's clock buffer and
prints the output CM where the early amplify phase falls, the instant the next stage samples.

**A bench failure on the way.** The first runs of the changed bench started the transient from
an operating point in which each CMFB control node was left to gmin, with the outputs at a rail
(CMC started at VDD - 1.1 V by `.ic`). At tt and ss_cold four cycles settled them, but at
ff_hot the output CM read 23.8 mV from VCM and was still falling: a deck of stage 8 alone gave
901, 714, 154, 39, 19.4, 16.2 and 15.7 mV at the first seven falls of P2E, settling at
15.6 mV. Two changes of the OTA's load split were tried on those unsettled runs (the CMFB half
at three quarters and at one quarter of the load instead of half: 28.2 and 26.3 mV at ff_hot)
and were not adopted, because the runs were not comparable. The bench now holds each CMFB node
at its outputs' CM plus VBP - VCM, the balance of the switched-capacitor CMFB, until 1 ns into
the transient, so the loops start near their settled state; the `.ic` on those nodes was
dropped, because against the hold it left a current in the hold's inductor that then pulled
the node to -1.3 V.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| before (CI of cae0529, ideal phases, CM at the operating point) | 115 mV | 12 mV | 216 mV |
| after (loops, sim, CM at P2E's fall, stage 8 the worst) | 9.9 mV | 6.9 mV | 13.4 mV |

The operating point of the loop runs then holds each output CM within 0.17 mV of the
transient's (vocm_op_tr_mv).
