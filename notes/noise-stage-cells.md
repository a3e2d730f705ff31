# noise: the noise bench runs the stage cells themselves

The noise bench used to rebuild each OTA from `ota_fc` and `ota_cmfb` with ideal capacitors and
behavioural switches, so the switches' own noise in amplify was missing. It now runs one chain
of the stage cells as the front of the ADC: `stage1`, `stage2`, `stage_lsb`, and a second
`stage_lsb` that is only a load. The board is the ADC's (`board()` in benches/adc_bench.py):
`clkgen` behind the board's clock buffer, the input at VCM through 200 ohm a side, VREFP, VREFN
and VCM through 10 ohm with 100 nF at the pin, and 20 uA with 10 Mohm and 2 pF into `bias`.
Stage 1's FORCE, FDH and FDL are tied low.

The deck first runs 11 cycles from power-up. It then holds the board clock at DC and solves two
operating points, each followed by .noise runs:

| point | clock | stage 1 | stage 2 | stage_lsb | load stage_lsb |
|---|---|---|---|---|---|
| P1 | high | samples | amplifies | samples | amplifies, unloaded |
| P2 | low | amplifies | samples | amplifies | samples |

With zero input every stage takes d = 0, so Cb is the feedback capacitor. The deck checks the
digits and prints no figure otherwise.

## Operating points (design review DR-16)

Each hold is 1 GH in series with a switch element (open in the transient, 100 ohm for the
operating points) and a source, so it sets a DC level and nothing at the noise frequencies.
Values come from the transient 0.9 to 1.1 ns before the early phase of the point falls (P1 at
2100 ns, P2 at 2200 ns, printed as early_ns).

| hold | at | value |
|---|---|---|
| summing node to Cb's bottom plate, floating, each side | the stage's amplify point | the voltage across Cb |
| CMFB control node to the outputs' CM plus an offset (E source, as in loops) | both points | the offset from the transient |
| boosted gates of the sampling, feedback and VCM switches | both points | the node level |
| comparator latches (xa, p) and outputs, stage 1's force flip-flops | both points | the node level |

No hold sets a summing node or a CMFB control node to a level against ground. vocm_op_tr_mv is
the largest difference between a stage's output CM at its amplify point and in the transient.
Above 5 mV the deck prints no input_uvrms. With a 10 mV error planted in stage 1's CMFB offset,
a run at tt in a scratch copy printed vocm_op_tr_mv = 9.87 and no input_uvrms.

## Terms and referral

| term | taken from | referred by |
|---|---|---|
| samp1 | the whole .noise of stage 1's sampled voltage at P1 (bootstrapped switches, summing-node switches, the 200 ohm) | 1 |
| out_amp1 | stage 1's differential output at P2 | 1/2 |
| samp2 | the contributions of stage 2's input and summing-node switches to its sampled voltage at P2 | 1/2 |
| out_amp2 | stage 2's differential output at P1 | 1/4 |
| samp3 | as samp2, for the `stage_lsb` at P1, standing for stages 3 to 8 | power sum 0.083313 |
| out_amp3 | the `stage_lsb` output at P2, standing for stages 3 to 8 | power sum 0.020828 |

The terms are combined as before, and the referral factors are unchanged because they are
right: stage k samples behind a gain of 2^(k-1) and its amplify noise is sampled behind 2^k.
The sampling terms of stages 2 and 3 are taken from device contributions because the whole
noise those stages sample (sampled2_uv, sampled3_uv) also carries the previous stage's amplify
noise, which out_amp1 and out_amp2 already count. The switches' share is below kT/C (stage 2,
99 uV against 140 uV for 0.5 pF a side at 85 C) because the rest comes through the previous
stage's output resistance. The sampled voltage is taken across the sampling capacitors only, as
before, so the charge that the OTA's input capacitance samples from the summing-node switch is
left out of samp1.

## Figures

From `signoff sim signoff/megaron.toml noise --corner CORNER` (schematic, 85 C as the row runs),
in uV:

| corner | samp1 | in_amp1 | in_stage2 | in_rest | input_uvrms | vocm_op_tr_mv | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt | 91.8 | 165.5 | 124.3 | 89.1 | 243.3 | 0.17 | 3.3 min |
| ss_cold | 86.2 | 160.9 | 121.2 | 87.2 | 235.9 | 0.10 | 3.1 min |
| ff_hot | 98.3 | 174.3 | 130.1 | 92.9 | 256.1 | 0.09 | 3.3 min |

The rebuilt deck gave 249 / 245 / 253 uV. The amplify terms now count the switches' own noise,
which adds little (in_amp1 at tt is 165.5 uV against 165.7 before). The sampling terms of
stages 2 and 3 now hold only their own switches' share of kT/C, so in_stage2 and in_rest are
about 6 % lower than before at tt.

## Bench failures on the way

| seen | cause | fix |
|---|---|---|
| "Noise simulation is not (yet) supported with option KLU" | KLU serves the transient only | `option sparse` after the transient |
| each operating point took 45 to 70 s (dynamic gmin stepping failed, then true gmin stepping) | the defaults, as in loops | `option noopiter itl1=1000`, as loops does: 5 to 8 s a point |
| the transient took 178 s for 8 cycles against 74 s without the holds | 68 B-source switches in the holds | a switch element in each hold |
| the operating points' plots could not be found by name after the noise runs | `keepopinfo` numbers them in no fixed order | an explicit `op` before each point's noise runs |

## Simulation time

The deck takes 3.1 to 3.3 minutes of ngspice CPU a corner on a shared machine (2.5 minutes in
a quieter hour at tt). The transient takes 110 to 140 s of it at reltol 3e-3, and the two
operating points and six noise runs (10 points a decade from 10 kHz to 10 GHz) about 50 s. The
transient only sets the holds, so its tolerance is looser than in startup. Against reltol 2e-3
and 20 points a decade, input_uvrms moved by 0.1 % at tt.

