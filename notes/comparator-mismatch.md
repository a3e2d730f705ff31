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

**Three corners.** The six rows now name tt, ss_cold and ff_hot (review L-21). signoff runs a
row with samples at the typical corner alone unless the row lists its corners, so dropping
`corners` would have kept them at tt. The same 30 draws, one ngspice at a time
(`signoff sim -j 1 signoff/megaron.toml mismatch --corner ss_cold --samples 30`):

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| offset_dh | 7.19 mV | 7.83 mV | 9.25 mV | <= 10 mV |
| offset_dl | 7.11 mV | 7.43 mV | 8.80 mV | <= 10 mV |
| flash_t0 | -1.6 to +23.2 mV | -24.7 to +5.6 mV | -9.4 to +18.8 mV | +/-30 mV |
| flash_t1 | -9.8 to +10.4 mV | -5.7 to +10.5 mV | -13.9 to +14.7 mV | +/-30 mV |
| flash_t2 | -24.8 to +3.9 mV | -5.5 to +28.0 mV | -21.9 to +12.6 mV | +/-30 mV |
| flash_worst | 25.3 mV | 21.6 mV | 22.3 mV | <= 30 mV |
| ngspice, 30 draws | 153 s | 206 s | 150 s | |

Every row is met at the locked corners. At ss_cold the flash's systematic error changes sign
(T2 mean +11.3 mV), so the T2 row reaches +28.0 mV there, 2 mV inside its limit. The miss at
ff, 1.62 V, 85 C above stays open, because no locked corner reaches it.
