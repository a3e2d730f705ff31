# megaron-pipe

A 10-bit, 5 MS/s fully differential pipelined ADC hard IP in SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1; 1.62 to 1.98 V, -20 to 85 C) for pixel read-out, where a missing code shows as
banding in dark frames. Eight 1.5-bit stages with commutated feedback-capacitor switching
(CFCS: the stage digit chooses which of two equal capacitors feeds back, so capacitor mismatch
moves INL rather than DNL) and a 2-bit flash; full scale 1.2 Vpp differential.

```
 VINP/VINN ─►[stage1]─res─►[stage2]─res─►[stage_lsb x6: stages 3..8]─res─►[flash2]
   2x0.5 pF    │ DH DL    2x0.25 pF │       2x0.125 pF      │ DH DL          │ T2..T0
   per side    ▼          per side  ▼       per side        ▼                ▼
            ┌──────────── adc_logic (SystemVerilog): align, correct, test mode ──► D[9:0]
  CLK 5 MHz─►[clkgen]─► P1 P1E S1 P2 P2E S2 (+ complements) to every stage
  IBIAS 20 uA─►[bias]─► VBN VBNC VBP VBPC VCMX to every OTA
  VREFP VREFN VCM: from the bench (VCM = VDD/2, VREFP/N = VCM +/- 0.3 V)
```

Each stage: a pfet-input folded-cascode OTA with switched-capacitor CMFB (input common mode
VCMX = 0.2 V), bootstrapped transmission gates for every mid-rail switch, a StrongARM
comparator pair with a latch that starts each decision at "below", and CMOS decode gated by the
amplify phase. Stage 1 latches the test-mode force at its strobe.

## Results

Status of the locked rows of the specification. "CI signoff run" figures come from `.ci/run`
on a clean clone of commit f28c244 (2026-12-20, 31 minutes on 8 cores; later commits change
documents, comments and pending reasons only), whose last line was
SIGNOFF OPEN: not signed off, everything that failed is on `signoff/pending`. "sim" figures come
from `signoff sim signoff/megaron.toml BENCH --corner C` on the same cells (tt / ss_cold /
ff_hot).

| row | limit | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| pm_amplify: amplify-loop phase margin, lowest stage type | >= 60 deg | 82.2 / 84.7 / 81.7 deg (stage 8 lowest) | CI signoff run | met |
| pm_cmfb: CMFB-loop phase margin, lowest | >= 45 deg | 84.8 / 73.4 / 86.9 deg | CI signoff run | met |
| noise: input-referred, .noise estimate at 85 C | <= 350 uV | 249 / 245 / 253 uV | CI signoff run | met (an estimate) |
| settling: stage-1 residue at end of amplify, ss_cold, -20 and 85 C | <= 0.25 LSB | 0.0018 LSB at -20 C, 0.0028 LSB at 85 C | CI signoff run | met |
| sine_fit: 64-sample sine against its fit | <= 2 LSB | not finished: see below | sine | pending |
| enob | >= 8.5 bits | not finished | sine | pending |
| power at tt | <= 4 mW | not finished | sine | pending |
| transition_dnl: test-mode DNL at the stage-1 transitions | <= 0.5 LSB | not finished | steps | pending |
| dnl_max, missing_codes, model_match, sndr (model) | | model not built yet | model | pending |
| logic bench, reset test, flow | | not built yet | logic, flow | pending |

The whole ADC in transistors with ideal phase sources in place of the clock generator converted
the sine at tt in a scratch run (not a sign-off): fit error 0.52 LSB, ENOB 9.89 bits. With the
transistor clock generator ngspice needs 4 to 8 minutes a simulated microsecond (the CI run's
sine at tt got past conversion 10 of 88, short of 20), so the sine, steps and overrange benches stop at their
15-minute limit in CI (notes/sim-clkgen.md).

Block figures (sim runs, tt / ss_cold / ff_hot):

| block | figure | value | budget |
|---|---|---|---|
| ota (stage 1) | DC gain at +/-0.15 V per side | 74.9 / 75.0 / 74.2 dB | >= 72 dB |
| ota (stage 1) | DC gain at +/-0.35 V per side | 71.5 / 68.2 / 72.1 dB | >= 61 dB |
| ota_s2, ota_lsb | DC gain at +/-0.15 V | 74.9 / 75.0 / 74.2 dB | >= 66, 60 dB |
| ota | output CM error, CMFB start-up after 10 cycles (CI signoff run) | 4.7 / 3.2 / 8.2 mV | goal <= 20 mV |
| ota | output CM error and stage-1 tail current in the loop run (CI signoff run) | 3.0 / 1.7 / 6.0 mV; 163 / 161 / 165 uA | goals <= 20 mV, >= 120 uA |
| comparator | threshold error at +/-VR/4 | -7.9 / 7.9 / 1.4 mV | redundancy +/-150 mV |
| comparator | decision for 1 mV | 0.66 / 1.23 / 0.46 ns | <= 2 ns |
| flash2 | threshold errors at -VR/2, 0, +VR/2 | within 10.8 mV | <= 30 mV with 3 sigma |
| clkgen | non-overlap / PxE to Px / PxE to Sx / Sx to Py | 4.1, 1.7, 0.85, 5.0 ns (tt); 3.3, 1.4, 0.67, 4.1 ns (ff_hot) | 2.5, 1, 0.5, 3 ns |
| switches | stage-1 sampling path (both TGs and the summing switch on Ca + Cb), Ron*C | 0.23 / 0.29 / 0.23 ns | <= 0.3 ns |
| switches | the same at ss, 1.62 V, 85 C (`make switches` only) | 0.37 to 0.40 ns | <= 0.3 ns: open, see docs/review.md |
| switches | in-loop Ron*C, stage 1 | 0.23 / 0.35 / 0.18 ns | <= 0.8 ns |


## Commands

    make sim     # the whole ADC, transistors and logic, converting the 64-sample sine at tt
    make test    # pytest, then `signoff run` on each configuration in signoff/ (what CI runs)

Also: `make sizes` (gm/ID tables from ngspice, then every device's W/L with its reason),
`make switches` (Ron against level over tt, ss, ff, sf, fs x 1.62/1.98 V x -20/85 C, written to
docs/switches.md; not run in CI), `make rtl` (the logic for d_cosim).

## Tools it needs

- `signoff`, the project's sign-off command (installed on the chip machine). Its last line is
  the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, the SKY130
  kit in $PDK_ROOT, Python 3 with numpy and pytest (`.ci/run` installs what is missing).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, clkgen, ota, comparator, stage1, stage2, stage_lsb, flash2, switches |
| netlist/adc.spice | the whole ADC, the top that benches include |
| rtl/ | adc_logic.sv (alignment, correction, test mode) and its d_cosim wrapper |
| benches/ | ngspice decks and the post-processing of each bench |
| measure/ | Python measurement: sine fit, ENOB, histogram and test-mode DNL, power |
| sizing/ | gm/ID and switch tables from ngspice sweeps, and the sizing of every device |
| signoff/ | megaron.toml (benches, cells, own rows and goals), the locked limits, pending |
| docs/ | the block contract (design.md), review table (review.md), switch sweep (switches.md) |
| notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | pytest tests and the cases they read (tests/cases/) |

## Simulation time

Measured on the 8-core machine of 2026-12-20, one ngspice thread a run, while other runs shared
the machine (so these are upper figures):

| run | ngspice time | per simulated us |
|---|---|---|
| whole ADC, ideal phase sources, tt, 15.04 us (scratch deck) | 1,806 s | 120 s |
| whole ADC with cells/clkgen.spice, tt, first 120 ns from power-up (scratch deck) | about 480 s | |
| whole ADC with cells/clkgen.spice, tt, sine bench in the CI run: 1.8 to 3.8 us by its limit | 900 s (limit) | 240 to 480 s |
| loops, ota_gain, startup, noise (each, each corner) | 20 to 25 s | |
| comparator, clkgen (each corner) | under 1 minute | |
| settle (ss_cold, each temperature) | about 11 minutes | |
| CI, `.ci/run` whole on a clean clone (commit f28c244) | 1,883 s wall | |

The whole-ADC benches (sine 17.6 us, steps 2 x 11.8 us, overrange 6.4 us) stop at 15 minutes a
run in CI until the clock generator's cost in the whole ADC is mended (notes/sim-clkgen.md).

