# stage: a late digit closed the new path before the old one opened

**Seen.** With the comparator strobe moved 2 ns after P2 rise (stage bench, conversions 14 to
16), the digit changes during amplify and two conflicting paths conducted together (gate drive
past 0.3 V on both) for 0.22, 0.21 and 0.05 ns at tt: 0.48 ns in all (overlap_ns). This is
design review DR-14: when DH resolves after PA with DL = 1, PPB falls one gate after DH and puts
VREFP on Cb while ZZ, two gates and a boost discharge behind, still holds Cb on VOP.

**Cause.** The decode had one NAND per output from PA and the digit, so every output followed
the digit with its own delay. A reference switch (a gate from a NAND) is faster than a boosted
feedback switch, which opens only once MGD has emptied its gate into the falling EN.

**Fix.** Each NAND of the switch control takes a third input, a clear from a slow gate (L 0.5 um)
of the outputs it conflicts with: FA with ZZ, ZZ with FA, PP and MM, PP with ZZ and MM, MM with
ZZ and PP. A new path makes only after the old output has fallen and the clear has risen. At PA
rise all four outputs have been low for about 100 ns, so the clears are already high and the
normal make is still one NAND and one driver from PA (make_ns in the stage bench).

The first cut used 1.5 um nfets in the three-input NANDs and made 7 to 10 % slower from PA rise
(0.244 against 0.227 ns at tt). With 2 um nfets the make is as fast as before.

## Figures

From the stage bench, the same cells with the old and the new switch control:

| corner | overlap_ns old / new | cross_drive_v old / new | make_ns old / new | res_err_mv old / new |
|---|---|---|---|---|
| tt | 0.478 / 0 | 1.04 / -0.56 | 0.227 / 0.225 | 0.284 / 0.285 |
| ss_cold | 0.670 / 0 | 1.07 / -0.48 | 0.314 / 0.301 | 0.331 / 0.330 |
| ff_hot | 0.452 / 0 | 1.15 / -0.65 | 0.183 / 0.180 | 0.288 / 0.288 |

cross_drive_v is the largest gate drive that two conflicting paths have at the same time during
the late-digit conversions. A path counts as conducting above 0.3 V.
