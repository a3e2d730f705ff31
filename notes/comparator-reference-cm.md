# comparator: a reference pair off the signal's common mode misses by up to 140 mV

**Seen.** The final input stage (cells/comparator.spice) with the contract's connection,
(VRP, VRN) = (VREFP, VCM) for DH and (VREFN, VCM) for DL, and two reference fingers instead of
one (threshold (VRP - VRN)/2), gives by bisection, as errors from +150 / -150 mV:

| corner | DH | DL |
|---|---|---|
| tt | +54 mV | +67 mV |
| ss_cold | +142 mV | +106 mV |
| ff_hot | +26 mV | +30 mV |

At ss_cold DH trips at 292 mV, at the edge of the redundancy before any offset. With a single
shared tail it was worse: DH at 350 mV at ss_cold.

**Cause.** A device ratio sets the threshold only if both pairs have the same transconductance
per unit width. The signal pair sits at VCM; the reference pair (VCM + 0.3, VCM) sits at
VCM + 0.15 for DH and VCM - 0.15 for DL. With square-law devices the error is r^2/(4 a)
(r = 0.3 V, a the overdrive at VCM), the same sign for DH and DL; at ss_cold a is 0.1 to 0.2 V
and VREFN = 0.51 V is below the nfet threshold (0.61 V at ss, -20 C), so the DL reference device
carries no current at all. No width ratio of devices on VREFP and VCM alone cancels it: the
quadratic term needs a gate voltage below VCM.

**Fix.** A reference pair centred on VCM, like the signal: (VRP, VRN) = (VREFP, VREFN) for DH
and (VREFN, VREFP) for DL, with the reference devices at a quarter of the signal devices'
fingers: OP = 1 when (VIP - VIN) > (VRP - VRN)/4. Both pairs then share their mean gate level,
and the common-mode term drops out. What is left is the large-signal compression of the
reference pair (its VREFN device carries 0.3 uA against 46 uA in the VREFP one at tt, and
nothing at ss_cold), which the per-device tail fingers make nearly linear and the reference
finger width (1.09 um for 1 um) centres (notes/comparator-ratio.md). Errors: -7.9/+8.0 mV at
tt, +7.9/-7.9 at ss_cold, +1.4/-1.3 at ff_hot; within +/-10.4 mV over tt, ss, ff, sf, fs at
-20 and 85 C.

**Contract change needed** (doc/design.md, the stages, benches/steps.py): comparator rule
(VRP - VRN)/4; stages connect (VREFP, VREFN) for DH and (VREFN, VREFP) for DL. The flash uses
the same centring with ratio 1/2 (cells/flash2.spice). The ports are unchanged.
