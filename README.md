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

Each stage has a pfet-input folded-cascode OTA with switched-capacitor CMFB (input common mode
VCMX = 0.2 V), a StrongARM comparator pair with a latch that starts each decision at "below",
and CMOS decode gated by the amplify phase. Stage 1 samples the moving input through
bootstrapped transmission gates, and every switch inside an amplify loop is bootstrapped too.
Stages 2 to 8 sample a level that the stage before holds, through plain transmission gates sized
to settle it, and every OTA's outputs are reset to VCM by plain gates. Stage 1 latches the
test-mode force at its strobe.

## Results

Status of the locked rows of the specification. "CI" figures come from `.ci/run` on a clean
clone of commit 5f47cad (2026-12-20, 52 minutes on 8 cores; later commits change documents,
comments and local names only), whose last line was SIGNOFF OPEN: everything that failed is on `signoff/pending`. "sim"
figures come from `signoff sim signoff/megaron.toml BENCH --corner C` on the same cells. Every
figure is from the schematic; stage 1 is not drawn yet.

| row | limit | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| pm_amplify: amplify-loop phase margin, lowest stage type | >= 60 deg | 82.2 / 84.7 / 81.7 deg (stage 8 lowest) | CI | met |
| pm_cmfb: CMFB-loop phase margin, lowest | >= 45 deg | 84.6 / 73.3 / 86.5 deg | CI | met |
| noise: input-referred, .noise estimate at 85 C | <= 350 uV | 249 / 245 / 253 uV | CI | met (an estimate) |
| settling: stage-1 residue at end of amplify, ss_cold, -20 and 85 C | <= 0.25 LSB | 0.0134 LSB at -20 C, 0.0032 LSB at 85 C | CI | met |
| startup: output CM error of each OTA size 10 cycles from power-up, outputs from 0 V and VDD | <= 20 mV | 4.7 / 3.2 / 8.2 mV | CI | met |
| sine_fit: 64-sample coherent sine against its fit | <= 2 LSB | 0.53 / 0.75 / 0.52 LSB | CI | met |
| enob, tt | >= 8.5 bits | 9.90 bits (ss_cold 9.29, ff_hot 10.04) | CI | met |
| power at tt, converting the sine | <= 4 mW | 1.97 mW | CI | met |
| transition_dnl: test-mode DNL at the stage-1 transitions | <= 0.5 LSB | 0.25 / 0.25 / 0.25 LSB (on the 1/8 LSB grid) | CI | met |
| dnl_max, missing_codes, model_match, sndr (model) | | the model is not built yet | model | pending |
| logic bench, reset test, flow | | not built yet | logic, flow | pending |

The project's own rows (goals, held at every corner where they run):

| row | goal | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| edge_dnl: normal-mode staircase DNL at the stage-1 transitions (design review DR-3) | <= 0.5 LSB | 0.125 / 0.625 / 0.125 LSB | CI | pending at ss_cold |
| overrange_wrap: overrange codes on the wrong side of mid-scale, tt | 0 | 0 (every code at its rail) | CI | met |
| output_cm, tail_current (loop run) | <= 20 mV, >= 120 uA | 3.1 / 1.6 / 6.0 mV; 163 / 161 / 165 uA | CI | met |

Block figures (tt / ss_cold / ff_hot):

| block | figure | value | budget | run |
|---|---|---|---|---|
| ota (stage 1) | DC gain at +/-0.15 V per side | 74.9 / 75.0 / 74.2 dB | >= 72 dB | sim |
| ota (stage 1) | DC gain at +/-0.35 V per side | 71.5 / 68.2 / 72.1 dB | >= 61 dB | sim |
| ota_s2, ota_lsb | DC gain at +/-0.15 V | 74.9 / 75.0 / 74.2 dB | >= 66, 60 dB | sim |
| comparator | threshold error at +/-VR/4 | -7.9 / 7.9 / 1.4 mV | redundancy +/-150 mV | sim |
| comparator | decision for 1 mV | 0.66 / 1.23 / 0.46 ns | <= 2 ns | sim |
| flash2 | threshold errors at -VR/2, 0, +VR/2 | within 10.8 mV | <= 30 mV with 3 sigma | sim |
| clkgen | non-overlap / PxE to Px / PxE to Sx / Sx to Py | 4.1, 1.7, 0.85, 5.0 ns (tt); 3.3, 1.4, 0.67, 4.1 ns (ff_hot) | 2.5, 1, 0.5, 3 ns | sim |
| switches | stage-1 sampling path (both TGs and the summing switch on Ca + Cb), Ron*C | 0.22 / 0.27 / 0.23 ns | <= 0.3 ns | sim |
| switches | the same at ss, 1.62 V, 85 C (`make switches` only) | 0.37 ns | <= 0.3 ns: open (doc/design_review.rst, DR-1) | make switches |
| switches | plain sampling TGs of stages 2 and 3 to 8: worst Ron*C, and time constants in a 95 ns phase | 7.4 and 8.3 ns at ss_cold (0.90 V): 12.9 and 11.5 | >= 12 and 10 | sim |
| switches | in-loop Ron*C, stage 1 | 0.23 / 0.35 / 0.18 ns | <= 0.8 ns | sim |

## Commands

    make sim     # the whole ADC, transistors and logic, converting the 64-sample sine at tt
    make test    # pytest, then `signoff run` on each configuration in signoff/ (what CI runs)

Also: `make sizes` (gm/ID tables from ngspice, then every device's W/L with its reason),
`make switches` (Ron against level over tt, ss, ff, sf, fs x 1.62/1.98 V x -20/85 C, written to
doc/switches.md; not run in CI), `make rtl` (the logic for d_cosim).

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
| benches/ | ngspice decks of the block benches; the whole-ADC benches (sine, steps, overrange) in Python on benches/adc_bench.py |
| measure/ | Python measurement: sine fit, ENOB, histogram and test-mode DNL, power |
| sizing/ | gm/ID and switch tables from ngspice sweeps, and the sizing of every device |
| signoff/ | megaron.toml (benches, cells, own rows and goals), the locked limits, pending |
| doc/ | the design review table (design_review.rst) |
| doc/ | the block contract (design.md), the switch sweep (switches.md, made by `make switches`) |
| notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | pytest tests and the cases they read (tests/cases/) |

## Simulation time

The whole-ADC benches run each record as several ngspice runs side by side, one thread each.
Each run powers up, converts eight warm-up conversions and then its part of the record, at most
32 conversions (22 at ss_cold), with `reltol = 2e-3` (notes/sim-clkgen.md). The runs of all
whole-ADC benches share one count of slots, one a core and at most one per 2.5 GB of memory, so
a bench's time includes its wait for slots.

Times of the CI run named above (ngspice's own analysis time, without its 30 s of set-up; the
machine ran eight whole-ADC runs at once):

| bench | runs a corner | simulated us a run | ngspice s a simulated us (tt / ss_cold / ff_hot) | longest run |
|---|---|---|---|---|
| sine | 2 (3 at ss_cold) | 9.05 (6.65 to 7.05 at ss_cold) | 114 / 157 / 104 | 1,115 s (ss_cold) |
| steps | 4 (6 at ss_cold) | 5.85 and 7.65 (5.05 to 5.85 at ss_cold) | 113 / 171 / 124 | 1,025 s (ss_cold) |
| overrange | 1, tt only | 5.45 | 116 | 632 s |
| settle | 1 a temperature, ss_cold | 2.4 | | 644 s, with set-up |
| loops, noise, startup | 1 | | | 15 to 38 s, with set-up |

Newton iterations a simulated us: about 7,300 at tt and 6,750 to 7,200 at ff_hot and 10,300 at
ss_cold, against 11,359 at tt on the first landing's circuit with reltol 1e-3 (measured for the
plan, "What the whole-ADC transient costs, and what makes it faster"). The whole-ADC runs
of one CI run add up to 330 core-minutes, and `.ci/run` whole on a clean clone took 3,116 s on 8
cores. A bench's own time includes its wait for slots (steps at tt: 3,044 s). The aim of the
specification, 30 minutes of CI, is not reached.
