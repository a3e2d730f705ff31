# comparator: a reference pair off the signal's common mode misses by up to 110 mV

**Seen.** With the contract's connection, (VRP, VRN) = (VREFP, VCM) for DH and (VREFN, VCM) for
DL, and the reference devices at half the signal devices' width (threshold (VRP - VRN)/2), the
thresholds measured by bisection were, as errors from +150 / -150 mV (same input stage as the
final cell, per-device tails):

| corner | DH | DL |
|---|---|---|
| tt | +32 mV | +72 mV |
| ss_cold | +111 mV | +111 mV |
| ff_hot | +19 mV | +40 mV |

With a single shared tail it was worse: up to +200 mV at ss_cold (DH at 350 mV, past the
redundancy).

**Cause.** A device ratio sets the threshold only if both pairs have the same transconductance
per unit width. The signal pair sits at VCM; the reference pair (VCM + 0.3, VCM) sits at
VCM + 0.15 for DH and VCM - 0.15 for DL. With square-law devices the error is r^2/(4 a)
(r = 0.3 V, a the overdrive at VCM), the same sign for DH and DL; at ss_cold a is 0.1 to 0.2 V
and VREFN = 0.51 V is below the nfet threshold (0.61 V at ss, -20 C), so the DL reference device
carries no current at all. No width ratio of devices on VREFP and VCM alone cancels it: the
quadratic term needs a gate voltage below VCM.

**Fix.** A reference pair centred on VCM, like the signal: (VRP, VRN) = (VREFP, VREFN) for DH
and (VREFN, VREFP) for DL, with the reference devices at a quarter of the signal devices'
fingers: OP = 1 when (VIP - VIN) > (VRP - VRN)/4. The quadratic terms of the two pairs then
cancel. Each input device also has its own clocked tail finger (notes/comparator-ratio.md).
Errors: -7.9/+7.9 mV at tt, +7.9/-7.9 at ss_cold, +1.4/-1.3 at ff_hot.

**Contract change needed** (docs/design.md, the stages, benches/steps.py): comparator rule
(VRP - VRN)/4; stages connect (VREFP, VREFN) for DH and (VREFN, VREFP) for DL. The flash uses
the same centring with ratio 1/2 (cells/flash2.spice). The ports are unchanged.
