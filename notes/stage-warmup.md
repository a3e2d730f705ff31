# stage: the first conversions after power-up came out wrong

**Seen.** With the real `ota` (cells/ota.spice) in `benches/stage.sp`, conversions 1, 3 and 4
(residues of 0.3 to 0.5 V) missed 2 Vin - d VR by 85 to 420 mV at tt, while conversion 2 (residue
near 0) and every conversion from the sixth on were within 0.3 mV. With behavioural OTAs every
conversion was within 0.3 mV. The first settle runs likewise gave 19 to 38 LSB.

**Cause.** The OTA's output common mode starts near VDD: the operating point leaves the SC CMFB's
capacitors with arbitrary charge, the CMFB devices on, and the outputs at 1.76 V. It falls to VCM
over about eight 200 ns cycles (1.76, 1.75, 1.75, 1.72, 1.63, 1.33, 1.05, 0.95, 0.92, 0.91 V at
the ends of amplify), and until then a residue that needs more than a few hundred mV of swing on
one side clips at the rail. The stage is not at fault: its residues are right once the common mode
is in range.

**Fix.** The stage and settle benches run eight conversions at 0 V before the first one they
judge, and the stage bench prints the output common mode's distance from VCM at the end
(vocm_mv: 3.0 mV at tt). The start-up itself is the OTA's (benches/startup.sp), and the whole-ADC benches pay
the same cycles (notes/sim-clkgen.md).
