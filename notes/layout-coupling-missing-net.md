# layout: the summing-charge figure read a missing digit net as no coupling

**Seen.** Review finding L-16. `layout/coupling.py` looked up each digit-dependent net's
coupling to xp and xn with a default of zero, so a net it could not find in the extraction
added nothing. With DH renamed in a small test netlist, the script still printed a charge at
the 0/+1 transition (7.56 aC against 34.56 aC with DH present) and exited 0, so
summing_charge would have passed. No test fed the script a known coupling.

**Cause.** Both cases look the same to the script: a net that exists but has no capacitor to
either summing node (a true zero), and a net that the extraction does not contain at all
(a renamed or merged net, or the wrong netlist).

**Fix.** The script now collects every net named in the netlist (subcircuit ports and device
terminals, case folded) and stops with an Error line and a non-zero exit if xp, xn or any
summed net is absent. The extraction names these nets flat and as in the schematic (DH,
xch_xa, xfap_g), and every one of them is present. `tests/test_coupling.py` checks both
transitions' signed charge on `tests/cases/coupling_stage1.spice` and the failure on a copy
with DH renamed.
