# flash: thresholds follow the input common mode at ss_cold (open)

**Seen.** The flash's +/-VR/2 thresholds move with the common mode of its input, the output of
stage 8. With the input at VCM - 20 mV and VCM + 20 mV and no mismatch, the comparator bench
gives (errors from -VR/2, 0 and +VR/2, before the buffer change of
notes/comparator-latch-buffer.md, which moves them by 0.07 mV at most):

| threshold | tt | ss_cold | ff_hot |
|---|---|---|---|
| T0 at VCM - 20 / VCM / VCM + 20 mV | -4.8 / +10.8 / +24.0 mV | -46.6 / -10.3 / +20.5 mV | -2.6 / +4.6 / +11.0 mV |
| T2 at VCM - 20 / VCM / VCM + 20 mV | +4.7 / -10.8 / -24.1 mV | +46.8 / +10.4 / -20.4 mV | +2.6 / -4.7 / -11.0 mV |
| flash_cm_err_mv | 24.1 mV | 46.8 mV | 11.0 mV |

T1 stays within 0.4 mV. At ss_cold the systematic error misses the 30 mV budget by 17 mV. With
mismatch (the mismatch bench, 30 draws) mean +/- 3 sigma reaches -64.3 mV for T0 at VCM - 20 mV
at ss_cold and 36.8 mV for T0 at VCM + 20 mV at tt, so the flash misses at tt as well. The
figures are in the table at the end.

**Cause.** The signal pair sits at the input common mode and the reference pair at VCM. At
ss_cold (VCM 0.81 V) the low side of the signal pair sits at 0.66 V near a threshold of
+VR/2, against an nfet threshold of about 0.62 V at L = 2 um, and the VREFN device (0.51 V)
carries no current. The comparison is then nearly single-ended, I(VIP) against I(VREFP), so
the threshold moves by up to 2 mV per mV of common mode (1.5 to 1.8 mV/mV measured, 0.7 at tt,
0.3 at ff_hot).

**Attempts.** Each was simulated with a copy of comparator_f in a scratch deck that bisects T0
at VCM - 20 mV, VCM and VCM + 20 mV (12 steps over +/-100 mV, TMAX 10 ps, read 4 ns after the
strobe, no mismatch). The copies drop the junction areas of the changed devices, so the
unchanged cell reads -40.4 / -6.0 / +23.2 mV there at ss_cold instead of -46.6 / -10.3 / +20.5.

| attempt | ss_cold | tt | ff_hot | slope at ss_cold |
|---|---|---|---|---|
| unchanged cell | -40.4 / -6.0 / +23.2 mV | -1.0 / +14.0 / +26.8 mV | +0.7 / +7.1 / +12.6 mV | 1.59 mV/mV |
| 1, LVT input and reference devices (nfet_01v8_lvt, L = 2 um) | -1.0 / +17.1 / +32.1 mV | +1.4 / +10.2 / +17.8 mV | +2.8 / +6.3 / +9.1 mV | 0.83 mV/mV |
| 2, attempt 1 with tail fingers of 0.42/2 um | +50.1 / +62.1 / +71.8 mV | | | 0.54 mV/mV |
| 3, attempt 1 with a correction pair, tails of 2 x 1.5/2 um | +11.2 / +26.1 / +38.5 mV | | +2.0 / +5.8 / +8.9 mV | 0.68 mV/mV |

1. LVT devices need 0.51 V instead of 0.62 V of gate for 0.1 uA at W/L = 0.5 (ss_cold), so the
   low side of the signal pair conducts and the slope halves at every corner. It still misses.
   A shift of the reference width that centres the three corners at VCM would leave about
   20 mV at ss_cold and VCM + 20 mV before mismatch, and the flash's sigma of 4 to 6.5 mV then
   takes mean + 3 sigma past 30 mV. LVT devices at L = 1 and 0.5 um gave the same
   slope at ss_cold (0.84 and 0.87 mV/mV). Native devices (nfet_03v3_nvt, L = 0.9 um) reversed
   it, at 2.9 mV/mV.
2. Degenerated tails should make each branch current linear in its gate voltage, so that the
   threshold no longer depends on the overdrive. In a StrongARM the latch's regeneration
   current also runs through the input devices and their tails, so the degeneration slows
   the decision far more than it linearizes the inputs. With 0.42/5 um tail fingers no
   comparator decided within 4 ns. With 0.42/2 um the slope fell only to 0.54 mV/mV and the
   threshold at VCM moved to +62 mV.
3. A second reference pair (0.6 V across it, so fully switched) steers a tail current set by
   two devices on VIP and VIN into the side of the larger reference, and a replica pair with
   its tail on VRP and VRN takes the part at VCM away. This adds a current that rises with the
   input common mode, in the direction that widens the threshold. Sized for 0.75 mV/mV of
   correction, it gave 0.15 mV/mV. The cause was not traced.

Three attempts missed, so the flash is unchanged and this item stays open. Two ways remain,
both outside this change. One is to sample the residue against the references on capacitors,
so that the StrongARM compares against zero. That needs the sampling phase at flash2's ports.
The other is attempt 1 with four times the device area, which halves sigma and leaves the
systematic error of about 20 mV, at four times the flash's load on stage 8.

**Mismatch figures** (`signoff sim signoff/megaron.toml mismatch --corner C --samples 30`, the
buffered cells of notes/comparator-latch-buffer.md, flash otherwise unchanged), mean - 3 sigma
to mean + 3 sigma and the worst draw:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0_cm_lo_err_mv | -20.8 to +12.2 mV | -64.3 to -27.1 mV | -23.0 to +18.7 mV |
| f1_cm_lo_err_mv | -10.8 to +11.2 mV | -4.2 to +14.3 mV | -14.6 to +14.5 mV |
| f2_cm_lo_err_mv | -8.2 to +17.4 mV | +31.7 to +62.0 mV | -13.5 to +18.7 mV |
| f0_cm_hi_err_mv | +9.8 to +36.8 mV | +6.3 to +33.9 mV | -5.9 to +26.4 mV |
| f1_cm_hi_err_mv | -13.4 to +12.5 mV | -9.2 to +10.9 mV | -18.4 to +17.2 mV |
| f2_cm_hi_err_mv | -36.2 to -10.6 mV | -31.8 to -7.1 mV | -27.7 to +6.8 mV |
| flash_cm_err_max_mv, worst draw | 32.6 mV | 60.4 mV | 22.1 mV |

The unchanged cells gave the same picture (worst draws 34.9, 68.6 and 25.1 mV). Their draws
differ from these, because the eight new devices of each comparator take their own random
numbers and move every later instance's draw.

**Bench cost.** The mismatch deck now bisects eleven thresholds a draw instead of five. Each
added comparator costs about as much as one of the five, so a draw takes 14 s of ngspice at tt
on an idle machine against 5.2 s before (2.7 times), and 18 to 26 s on the loaded machine of
these runs (30 draws: 13.1, 15.1 and 11.3 CPU minutes at tt, ss_cold and ff_hot). The copies at
VCM +/- 20 mV are bisected over +/- 96 mV (0.75 mV steps), because at ss_cold their systematic
error alone reaches 47 mV. Wider bounds for them cost nothing, while a ninth step for all
eleven would cost an eighth more.
