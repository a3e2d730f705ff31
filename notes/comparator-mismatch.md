# comparator mismatch: thresholds over 30 draws

The mismatch bench holds the stage-1 DH and DL comparators and the flash's three comparators,
each a separate instance connected as in the converter. It bisects all five thresholds at once,
one strobe from precharge a step, 8 steps over +/-48 mV (0.4 mV resolution). Each draw takes
about 8 s of ngspice at tt, and the 30 draws of one CI run about 4.3 core-minutes
(`signoff sim signoff/megaron.toml mismatch --corner tt -j 3`).

| row | statistic | figure at tt | limit |
|---|---|---|---|
| offset_dh | sigma | 7.19 mV | <= 10 mV |
| offset_dl | sigma | 7.11 mV | <= 10 mV |
| flash_t0 | mean +/- 3 sigma | -1.6 to +23.2 mV | +/-30 mV |
| flash_t1 | mean +/- 3 sigma | -9.8 to +10.4 mV | +/-30 mV |
| flash_t2 | mean +/- 3 sigma | -24.8 to +3.9 mV | +/-30 mV |
| flash_worst | every draw | 25.3 mV (draw 10) | <= 30 mV |

**Trap.** signoff's "3sigma" statistic gives two values, the mean minus and plus three sigma. A
row with a lone max judged only the upper one, so flash T2, whose systematic error is negative
(-10.8 mV at tt), passed at +3.9 mV while its lower value was -24.8 mV. The flash rows carry
both min and max.

**Step size.** With TMAX = 20 ps and a 3.5 ns window each draw runs in half the time of
TMAX = 10 ps and 4 ns. A draw's thresholds moved by at most 1.1 mV, and the rows' figures by
less than 0.1 mV.

**Open: the flash at ff, 1.62 V, 85 C.** The same 30 draws at the ff_hot_lv crossing
(`signoff sim tools/crossings.toml mismatch --corner ff_hot_lv -j 2`) miss the flash budget:
T0 +3.1 to +30.2 mV, T2 -32.4 to -0.2 mV (mean +/- 3 sigma), worst draw 32.8 mV. The stage
comparators hold (sigma 7.41 and 7.42 mV). At that crossing the ratio's systematic error is
+16.6 / -16.7 mV (T0 / T2) against +/-10.8 mV at tt, and sigma is 4.5 / 5.4 mV. Re-centring the
reference fingers over all nine corners (-14.0 to +16.6 mV for T0) gains only 1.3 mV, so a
mend needs less spread of the ratio or larger comparator_f devices (four times the area halves
sigma).
