# ota: VCMX of 0.35 V left the input pair's tail without headroom at ss -20 C

**Seen.** First sizing, with the pfet input pair at VCMX = 0.35 V as the contract sketched it:
the kit's pfet_01v8 needs Vsg = 1.13 V at ss, -20 C for 0.5 uA/um at L 0.5 (weak inversion;
|Vt| about 1.1 V there, 1.0 V at tt), so the tail node sits at 1.48 V and the tail pfet gets
0.14 V of a 1.62 V supply: at the edge of saturation, with no room for the CMFB or corners.

**Cause.** The plan took a pfet threshold near 0.5 V; this kit's is twice that.

**Fix.** The input pair's n-well is tied to its tail (no body effect), and `bias` makes VCMX
= 0.20 V (0.18 to 0.23 V over process and -20/85 C) from the difference of two nfet Vgs. The
tail keeps 0.30 V at ss -20 C 1.62 V; the input devices stay saturated (their drains are at
0.3 V, far below VCMX + |Vt|), and the summing-node nfet switch to VCMX is stronger for it.
The contract's "about 0.35 V" reads 0.2 V now (doc/design.md).
