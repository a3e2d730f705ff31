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
  VREFP VREFN VCM: from the board (VCM = VDD/2, VREFP/N = VCM +/- 0.3 V)
```

Each stage has a pfet-input folded-cascode OTA with switched-capacitor CMFB (input common mode
VCMX = 0.2 V), two StrongARM comparators with SR latches that start each decision at "below",
and CMOS decode gated by the amplify phase that breaks one switch path before it makes the
next. Stage 1 samples the moving input through bootstrapped transmission gates, and every
switch inside an amplify loop is bootstrapped too. Stages 2 to 8 sample a level that the stage
before holds, through plain transmission gates sized to settle it, and every OTA's outputs are
reset to VCM by plain gates. Stage 1 latches the test-mode force at its strobe. Stage 1 is drawn
(`layout/stage1.py`, below); the other blocks are schematics with estimated wire loads.

The board must meet the requirements in doc/design.md (Board requirements): at most 200 ohm of
source resistance on each input, a CMOS clock with edges of at most 1 ns, references with at
most 10 ohm and 100 nF of decoupling, and the 20 uA bias with at least 10 Mohm. The whole-ADC
testbenches build exactly that board.

## Results

Status of the locked rows of the specification. "CI" figures come from `.ci/run` on a clean
clone of commit b07ef0c (5,081 s, 85 minutes on 8 cores). That run ended SIGNOFF FAIL for one
reason: settle at ss_cold, -20 C had not finished after signoff's default cap of 30 minutes
beside the full machine. Everything else that failed is on the pending list, and
signoff/stage1.toml ended SIGNOFF PASS. settle now has a 60-minute cap; it was run alone after
that (`signoff sim signoff/megaron.toml settle --corner ss_cold`, "sim"), and no whole CI run was
made on the commit that raised the cap. Every figure of the whole ADC and of the block
testbenches is from the schematic: stage 1 is drawn and signed off on its own, but its
extraction is not yet in the whole ADC (below).

| row | limit | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| pm_amplify: amplify-loop phase margin, lowest stage type | >= 60 deg | 82.5 / 84.5 / 82.2 deg | CI | met |
| pm_cmfb: CMFB-loop phase margin, lowest | >= 45 deg | 85.7 / 72.8 / 87.5 deg | CI | met |
| noise: input-referred, .noise estimate at 85 C | <= 350 uV | 249 / 245 / 253 uV | CI | met (an estimate) |
| settling: stage-1 residue at end of amplify, ss_cold, -20 and 85 C | <= 0.25 LSB | 0.0161 LSB at -20 C (sim, 10.5 minutes alone), 0.0038 LSB at 85 C (CI) | sim, CI | met on the schematic |
| startup: output CM error of each OTA size 10 cycles from power-up, outputs from 0 V and VDD | <= 20 mV | 4.7 / 3.2 / 8.2 mV | CI | met |
| sine_fit: 64-sample coherent sine against its fit | <= 2 LSB | 0.68 / 0.74 / 0.59 LSB | CI | met |
| enob, tt | >= 8.5 bits | 9.77 bits (ss_cold 9.72, ff_hot 9.76) | CI | met |
| power at tt, converting the sine | <= 4 mW | 2.00 mW | CI | met |
| transition_dnl: test-mode DNL at the stage-1 transitions | <= 0.5 LSB | 0.25 / 0.375 / 0.25 LSB (on the 1/8 LSB grid) | CI | met |
| dnl_max, missing_codes, model_match, sndr (model) | | the model is not built yet | model | pending |
| logic bench, reset test, flow | | not built yet | logic, flow | pending |

The project's own rows (goals, held at every corner where they run):

| row | goal | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| edge_dnl: normal-mode staircase DNL about stage 1's trip in the converter (design review DR-3) | <= 0.5 LSB | 0.125 / 0.6875 / 0.125 LSB | CI | pending at ss_cold |
| overrange_wrap: overrange codes on the wrong side of mid-scale | 0 | 0 / 0 / 0 (every code at its rail) | CI | met |
| output_cm: output CM of every stage type in the loop run | <= 20 mV | 115 / 12 / 216 mV | CI | pending: the next stage's comparators kick the outputs and the CMFB stores it |
| tail_current (loop run), from a copy of the tail device | >= 120 uA | 163 / 161 / 165 uA | CI | met |
| offset_dh, offset_dl: stage-1 comparator threshold sigma, 30 draws, tt | <= 10 mV | 7.19 (DH), 7.11 (DL) mV | CI | met |
| flash_t0 to flash_t2: mean +/- 3 sigma of the flash thresholds, 30 draws, tt; flash_worst | within +/-30 mV | T0 -1.6 to 23.2, T1 -9.8 to 10.4, T2 -24.8 to 3.9 mV; worst draw 25.3 mV | CI | met |

Stage 1's layout, from `signoff run signoff/stage1.toml` in the same CI run (compact floorplan, extracted):

| item | figure (tt / ss_cold / ff_hot) | limit | status |
|---|---|---|---|
| drc (KLayout deck and Magic), lvs | 0 errors; match (352 devices, 28 ports) | zero errors, a match | met |
| comparator_threshold: larger systematic error of DH and DL | 14.1 / 8.9 / 3.1 mV | <= 30 mV | met |
| summing_charge: digit-dependent charge onto the summing nodes, P minus N (design review DR-12) | 0 / 0 / 0 aC | <= 50 aC | met |
| residue_gain: error of the d = 0 residue step for a 0.2 V input step | 0.259 / 0.242 / 0.284 mV | <= 0.3 mV | met |
| wiring on each summing node, own bottom plates excluded | 64.6 fF (xp), 80.0 fF (xn) | | |
| area | 367,587 um2 (1,589 x 231 um) | | |

The capacitor array, the summing-node switches and the OTA form one block joined only by the
summing nodes, which cut their wiring from about 200 fF to 65 and 80 fF. With this extraction in
a scratch copy of the whole-ADC configuration, `settle` met its row (0.123 and 0.204 LSB at
ss_cold, -20 and 85 C), but `steps` at ss_cold gave a transition DNL of 4.5 LSB: the digit
path from the comparators to the decode was sized for the schematic's 10 fF and now drives 155
to 250 fF of wiring, so the digit arrives late. The whole-ADC rows therefore still simulate stage
1's schematic until the digit path is resized (notes/layout-stage1.md).

![stage 1 layout](doc/stage1_layout.png)

Block figures (tt / ss_cold / ff_hot):

| block | figure | value | budget | run |
|---|---|---|---|---|
| ota (stage 1) | DC gain at +/-0.15 V per side | 74.9 / 75.0 / 74.2 dB | >= 72 dB | sim |
| ota (stage 1) | DC gain at +/-0.35 V per side | 71.5 / 68.2 / 72.1 dB | >= 61 dB | sim |
| comparator | threshold error at +/-VR/4 | -7.9 / 7.9 / 1.9 mV | redundancy +/-150 mV | sim |
| comparator | decision for 1 mV | 0.69 / 1.30 / 0.45 ns | <= 2 ns | sim |
| stage | overlap of conflicting switch controls at a late digit (DR-14) | 0 / 0 / 0 ns | 0 | sim |
| clkgen | non-overlap / PxE to Px / PxE to Sx / Sx to Py, ss_cold | 5.9, 2.5, 1.25, 7.2 ns | 2.5, 1, 0.5, 3 ns | sim |
| switches | stage-1 sampling path (both TGs and the summing switch on Ca + Cb), Ron*C | 0.22 / 0.27 / 0.23 ns | <= 0.3 ns | sim |
| switches | the same at ss, 1.62 V, 85 C (`make switches` only) | 0.37 ns | <= 0.3 ns: open (doc/design_review.rst, DR-1) | make switches |

The crossed corners (ss at 1.98 V, ff at 1.62 V, sf and fs at 1.62 V and -20 C, the passives
against the devices) are in doc/crossings.md, from `make crossings`. It ran while this landing's
cells were being changed, before the wire-load estimates; its misses (the output CM above, the
stage-1 OTA gain and the flash thresholds at ff, 1.62 V, 85 C) are on `signoff/pending`.

## Commands

    make sim     # the whole ADC, transistors and logic, converting the 64-sample sine at tt
    make test    # pytest, then `signoff run` on each configuration in signoff/ (what CI runs)

Either command first makes the Python environment in build/venv (numpy, gdstk, pytest) from the
python3 on PATH; Debian's python3 needs its python3-venv package for that. Also:
`make layout` (stage 1's GDS in build/gds, with Magic's device cells), `make edges` (the
normal-mode staircases about the stage-1 transitions at the three corners, written to
doc/edges.md; not run in CI), `make crossings` (every block testbench at the crossed corners,
written to doc/crossings.md; not run in CI), `make sizes` (gm/ID tables from ngspice, then every
device's W/L with its reason), `make switches` (Ron against level over tt, ss, ff, sf, fs x
1.62/1.98 V x -20/85 C, written to doc/switches.md; not run in CI), `make rtl` (the logic for
d_cosim).

Under make, `tools/bin/ngspice` comes first on PATH, so every ngspice run, signoff's own decks
and the whole-ADC runs alike, waits in one queue for the machine (tools/pool.py). At most one
run a core goes at once, the longest expected run first, and each starts only when the memory
it will take is free. Each run adds a line to build/ngspice-runs.tsv, and `make test` ends by
printing its core-minutes by testbench and corner.

## Tools it needs

- `signoff`, the project's sign-off command (installed on the chip machine). Its last line is
  the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, Magic (device
  generators, extraction) and the SKY130 kit in $PDK_ROOT, and Python 3 with its venv module
  (`.ci/run` installs what is missing; numpy, gdstk and pytest come from PyPI into build/venv).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, clkgen, ota, comparator, stage1, stage2, stage_lsb, flash2, switches |
| netlist/adc.spice | the whole ADC, the top that testbenches include |
| rtl/ | adc_logic.sv (alignment, correction, test mode) and its d_cosim wrapper |
| benches/ | ngspice decks of the block testbenches; the whole-ADC testbenches (sine with its overrange levels, steps, edges) in Python on benches/adc_bench.py |
| layout/ | stage1.py (gdstk), its device generator script, the extracted-layout testbenches and the picture's generator |
| measure/ | Python measurement: sine fit, ENOB, histogram and test-mode DNL, power |
| sizing/ | gm/ID and switch tables from ngspice sweeps, and the sizing of every device |
| signoff/ | megaron.toml and stage1.toml, the locked limits, the planted faults, pending |
| doc/ | the block contract and board requirements (design.md), the design review (design_review.rst), the switch sweep, the crossed corners and the staircases (generated) |
| notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | pytest tests and the cases they read (tests/cases/) |
| tools/ | the pool of ngspice runs, the staircase and crossed-corner runners, the switch sweep, the progress line of `make sim` |

## Simulation time

The whole-ADC testbenches run each record as several ngspice runs side by side, one thread
each. Each run powers up, converts eight warm-up conversions and then its part of the record,
at most 32 conversions (18 at ss_cold), with `reltol = 2e-3` (notes/sim-clkgen.md). The runs of
all whole-ADC testbenches share one count of slots, one a core, and a run starts only when the
machine has 2.3 GB of memory free, so a testbench's time includes its wait for slots.

Times of the CI run named above (ngspice's own analysis time; up to eight whole-ADC runs at once
beside the block testbenches and the stage-1 checks, often 14 ngspice processes on 8 cores):

| testbench | runs a corner | simulated us a run | ngspice time of a run (tt / ss_cold / ff_hot) |
|---|---|---|---|
| sine | 2 (4 at ss_cold) | 9.05 (6.05 at ss_cold) | 1,331 to 1,515 s / 1,081 to 1,161 s / 1,137 s |
| steps | 4 (6 at ss_cold) | 5.85 and 7.65 (5.05 to 5.85 at ss_cold) | 883 to 1,206 s / 1,223 to 2,791 s / 1,477 to 1,924 s |
| overrange | 1 | 5.45 | 874 / 973 / 765 s |
| loops | 1 | 1.7 of transient, then five operating points and four AC runs | 2,278 / 2,014 / 2,129 s |
| settle | 1 a temperature, ss_cold | 2.4 | 85 C: 1,712 s; -20 C: stopped at the 30-minute cap |

The three slowest runs were steps at ss_cold (2,791 s), loops at tt (2,278 s) and steps at
ss_cold again (2,255 s), all past the 25-minute aim because the machine ran far more processes
than cores. CI took 85 minutes against the budget of 60 (the specification aims at 30). The
review's fixes raised the Newton iterations of the whole ADC by 28 % (notes/sim-rate-fixes.md),
and stage 1's extraction will add about 28 % more ngspice time to each whole-ADC run (overrange
at tt, 791 s against 1,016 s side by side, notes/layout-stage1.md). In loops at tt, the 1.7 us
transient that sets the loop run's operating levels takes about 630 s and each of its five
operating points about 80 s (true gmin stepping, a timed scratch run). These, the count of
processes at once and the warm-up of every whole-ADC run are the next things to mend.
