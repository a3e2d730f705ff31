# ota: stage 1's amplify noise was twice its share of the budget

**Seen.** noise at 85 C: 289 uV at the input, of which stage 1's amplify 202 uV (architecture
share about 110), stage 2 153 uV, the rest 104 uV. The row is 350 uV.

**Cause.** The OTA's noise is thermal, integrated over the closed loop's bandwidth: with tau
2.8 ns the noise bandwidth is about 90 MHz, and the folded branch adds its own: the nfet sinks
carry twice the input device's current at gm/ID 14, so the noise factor is about 3.8 (input 1,
sinks 1.9, loads 0.9).

**Fix.** A differential MIM load inside the OTA (2 x 31 fF per finger unit, anti-parallel):
0.5 pF per side at stage 1 for the differential mode only, which the CMFB loop does not see.
Stage 1 amplify 166 uV, stage 2 132 uV, input 245 to 253 uV at 85 C; tau 2.8 -> 4.0 ns (budget
8 ns). Open: the sinks' share could go with lower gm/ID, which the 0.3 V they get cannot afford
without losing the 72 dB.
