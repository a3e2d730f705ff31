# ota: the loop bench's DC holds found a false operating point or stopped the transient

**Seen.** (1) With the CMFB node held at DC by an E source V(VBP) + Vocm - VCM through a 1 GH
inductor (closed at the transient's start), the tt operating point had VBP = -0.12 V, CMC =
-0.67 V and VCMX = 0.71 V, and the transient that followed went nowhere. (2) With holds that
opened 1 ns into the transient, the transient stopped at 10 to 100 fs, "timestep too small"
at vbp, at one corner or another.

**Cause.** (1) A second, latched solution: with CMC below ground the CMFB's CK1 switch (gate at
0 V) conducts between its capacitor and VBP, pulling VBP down, which the hold turned into a
lower CMC. (2) Opening a switch in series with a 1 GH inductor that carries any current
(pA from the operating point) makes L di/dt of megavolts.

**Fix.** The holds never read a bias line: the summing nodes are held by plain sources and CMC
by Vocm + u, with u and the summing-node levels measured at the end of a 14.5-cycle transient.
The holds stay open for the whole transient (which starts from .ic values instead) and close,
by `alter`, only for the .ac or .noise operating point. vocm_op_tr_mv (0.3 to 0.4 mV) shows the
operating point matches the transient.
