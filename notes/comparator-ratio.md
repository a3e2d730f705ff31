# comparator: the width ratio alone does not set the threshold

**Seen.** With the reference pair centred on VCM and a quarter of the signal pair's width
(signal 4 um, reference 1 um, one shared tail) the DH threshold came out at 136, 207 and 130 mV
(tt, ss_cold, ff_hot) for 150 mV; with L = 0.15 um 73 and 238 mV, with L = 0.5 um 208 mV at tt.

**Cause.** Two things. (1) The model bins by finger width: a 1 um device carries 20 % more
current per micron than a 4 um one at the same bias (narrow-width effect), so a 1:4 width ratio
is not a 1:4 current ratio. (2) With one tail, the common source node moves with the total
current; the reference pair swings 0.6 V and its low device (0.51 V at ss_cold) is below
threshold while the signal devices work in moderate inversion, so the large-signal currents of
the two pairs do not keep the small-signal ratio.

**Fix.** (1) Every input finger is 1 um wide (nf = 4 for the signal devices, 1 for the
reference ones), so the ratio is exact in the model. (2) Each input device has its own tail
finger switched by the clock (0.5 um of tail per 1 um of input): source degeneration makes each
branch current a nearly linear function of its gate voltage. Spread over the corners then
15 mV, centred by the reference finger width (1.09 um): errors within +/-8 mV. The flash's
ratio 1/2 variant needs L = 2 um for the same (its reference pair and its signal both swing
twice as far) and larger tail fingers (1/0.3 um) for matching: -10.8, +10.3, -4.7 mV at tt,
ss_cold, ff_hot, centred with 1.027 um reference fingers.
Remaining sensitivity: the threshold moves with the input common mode, -0.9 mV per mV at
ss_cold (thr_h_cm_mv = -18.8 mV for +20 mV), -0.3 mV/mV at tt, -0.16 at ff_hot, because the
reference pair stays at VCM while the signal pair's transconductance follows its own common
mode. The stage outputs' CMFB must hold the common mode to a few mV.
