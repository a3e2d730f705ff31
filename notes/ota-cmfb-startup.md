# ota: 10 cycles after power-up the output CM was still 60 to 90 mV off VCM

**Seen.** startup (six OTAs, bias from 0 V) gave cm_error_mv = 86 at tt after 10 cycles. The
stage bench's first conversions clipped for the same reason (notes/stage-warmup.md).

**Cause.** Two slow parts in series. The bias lines took 1.1 us: VBN and VBP (8 to 12 pF of OTA
gates) were charged by 10 uA branches, and the 1 pF decoupling capacitors on VBNC and VBPC
held those back further. Then the SC CMFB, with Cs = 2 Cc, removed only half of its charge
error a cycle (switch and gate parasitics), from outputs saturated at a rail.

**Fix.** Bias branches C and N at 20 uA (bias total 95 uA), no capacitors on VBNC/VBPC (the
OTA gates are enough), and Cs = 5 Cc at the same total (stage 1: 20 fF + 100 fF): the bias is
up within 0.6 us and the CM error shrinks about 3x a cycle. cm_error_mv after 10 cycles is now
4.7 (tt), 3.2 (ss -20 C), 8.2 (ff 85 C): the settled offset itself (1 to 6 mV) plus under 1 mV.
