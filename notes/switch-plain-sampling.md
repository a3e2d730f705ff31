# switch: plain sampling and reset switches in stages 2 to 8

The sampling switches of stages 2 to 8 and the OTA output resets of every stage are plain
transmission gates (`tg2` in cells/switches.spice, nfet gate on PS, pfet gate on PSB, both
L = 0.15 um) in place of bootstrapped ones. Stage 1 samples the moving input and keeps its
bootstrapped sampling switches. The feedback switches, Ca to VCM and the reference switches are
inside the amplify loop and are unchanged. The change removes 22 bootstraps from the ADC, which
is 198 MOSFETs and 22 MIM capacitors fewer in every whole-ADC run.

A plain gate barely conducts near mid-rail at ss, 1.62 V, -20 C. That is acceptable here
because stages 2 to 8 sample, bottom-plate, a residue that the stage before drives through the
whole phase (not a moving input), and a reset only returns the idle OTA's outputs to VCM. Each switch therefore only needs
enough time constants in the 95 ns phase for a 0.6 V step per side.

## Sizes

Widths in um at L = 0.15 um. The two devices of a TG are equally wide, so PS and PSB carry the
same gate load and the feedthrough of the two edges largely cancels on the driving stage's
output.

| switch | stage 1 | stage 2 | stage_lsb | sized for |
|---|---|---|---|---|
| sampling TGs, per side | bsw2 5/5, cw 8 (unchanged) | tg2 17/17 | tg2 7.5/7.5 | 12 time constants (stage 2), 10 (stages 3 to 8) at the worst level |
| OTA output reset to VCM | tg2 8/8 | tg2 4.5/4.5 | tg2 2.5/2.5 | 5 time constants at VCM on the OTA's own load (0.6, 0.32, 0.175 pF, differential MIMs counted twice) |
| summing nfet to VCMX | 8 (unchanged) | 1 (was 4) | 0.5 (was 2) | see the failure below |

The sizes come from sizing/plan.py on the tables of sizing/ron.py (the kit's `.lib` sections at
1.62 V). The worst plain-TG Ron over 0.45 to 1.25 V is 533 kohm um at 0.87 V at ss -20 C. The
other corners are far better: ss 85 C 37, sf -20 C 301, sf 85 C 25, fs -20 C 121 and
fs 85 C 18 kohm um. The resets pass VCM only (0.81 V at 1.62 V), where ss -20 C gives
244 kohm um.

| switch | worst Ron, tables | time constants, tables | worst Ron, switch bench at ss_cold | time constants, switch bench |
|---|---|---|---|---|
| stage 2 sampling TG | 31.4 kohm at 0.87 V | 12.1 | 29.4 kohm at 0.90 V | 12.9 |
| stage_lsb sampling TG | 71.1 kohm at 0.87 V | 10.7 | 66.1 kohm at 0.90 V | 11.5 |
| stage 1 reset | 30.5 kohm | 5.2 | 9.1 kohm | 17.3 |
| stage 2 reset | 54.3 kohm | 5.5 | 24.8 kohm | 12.0 |
| stage_lsb reset | 97.7 kohm | 5.6 | 52.0 kohm | 10.4 |

The switch bench runs the sign-off corner models, which conduct better near mid-rail than the
`.lib` sections, so the plan stays on the pessimistic side. The time constant is a small-signal
one. Over a large step, one device of the TG always has its source on the far side and gains
drive, so the sampled level approaches faster than the time constant says.

## Clock and driver load

The charge that each edge draws from the phase lines, divided by VDD, was read in a scratch deck
at tt (every switch type on its capacitor, the worse edge counted). The narrower summing
switches take 15 um of nfet gate off P2E and 9 um off P1E.

| line | before, fF | after, fF | change, fF |
|---|---|---|---|
| P1 | 138 | 103 | -35 |
| P1B | 31 | 74 | +44 |
| P2 | 171 | 154 | -17 |
| P2B | 40 | 111 | +72 |

Each phase line carries about 1.5 pF, so the largest change is 5 % on P2B. The plain TGs also add
diffusion to the output of the stage before (68 um on each stage-1 output, 30 um on the later
stages). The loops bench has these devices in its load path.

## Results

Before is commit c383ffe, after is the working tree. Each figure comes from
`signoff sim signoff/megaron.toml BENCH --corner C`.

| bench | figure | corner | before | after |
|---|---|---|---|---|
| loops | pm_amp_deg (lowest, stage 8) | tt / ss_cold / ff_hot | 82.2 / 84.7 / 81.7 deg | 82.2 / 84.7 / 81.7 deg |
| loops | pm_amp_s1_deg | tt / ss_cold / ff_hot | 83.6 / 84.8 / 83.4 deg | 86.3 / 91.5 / 85.7 deg |
| loops | pm_amp_s2_deg, pm_amp_s37_deg | ss_cold | 85.4, 86.6 deg | 92.7, 94.9 deg |
| loops | pm_cmfb_deg (lowest, stage 8) | tt / ss_cold / ff_hot | 84.8 / 73.4 / 86.9 deg | 84.6 / 73.3 / 86.5 deg |
| loops | tau_s1_ns | tt / ss_cold / ff_hot | 4.00 / 3.73 / 4.21 ns | 4.30 / 3.82 / 4.59 ns |
| stage | res_err_mv | tt / ss_cold / ff_hot | 0.286 / 0.331 / 0.288 mV | 0.285 / 0.331 / 0.288 mV |
| stage | reset_mv | tt / ss_cold / ff_hot | | 0.000 / 0.92 / 0.000 mV |
| settle | error_lsb | ss_cold, -20 C / 85 C | 0.0018 / 0.0028 LSB (CI signoff run of f28c244) | 0.0134 / 0.0032 LSB |
| settle | samp_err_lsb (stage 2's sampled level) | ss_cold, -20 C / 85 C | | 0.0056 / 0.0061 LSB |
| switch | ntau_samp2, ntau_samp3 | tt / ss_cold / ff_hot | | 387, 348 / 12.9, 11.5 / 1253, 1116 |
| switch | ntau_reset1..3 | ss_cold | | 17.3, 12.0, 10.4 |
| switch | rc_path_ns, rc_sum_ns (stage 1) | tt / ss_cold / ff_hot | | 0.22, 0.12 / 0.27, 0.16 / 0.23, 0.12 ns |
| switch | ron_sum2_ohm, ron_sum3_ohm | tt / ss_cold / ff_hot | | 1.14k, 2.69k / 1.56k, 3.93k / 0.97k, 2.28k ohm |
| switch | stress_peak_v | tt / ss_cold / ff_hot | | 1.86 / 1.86 / 2.02 V |

The loops bench now places the next stage's capacitors behind that stage's plain TGs and
summing switch. The TGs sit at VCM in the amplify operating point, and their resistance in
series with the load raises the phase margin of stages 1 to 7. The stage bench covers stage 1
only, whose sole change is its reset. reset_mv is the largest |VOP - VON| that the reset leaves
at the end of a sampling phase. A reset that is not complete only moves the start of the next
amplify. In the stage 2 and stage_lsb scratch decks below (0.25 pF kept on the outputs, which is
more than the idle OTA carries) the resets left up to 12 and 58 mV at ss_cold, and the residues
at the end of amplify still matched those of the bootstrapped cells. settle error_lsb is counted
at the stage-1 residue, and samp_err_lsb reads the same difference on stage 2's Ca bottom plates,
behind the plain TGs. The -20 C error grew in case z, whose residue puts the P side at 0.93 V,
where stage 2's plain TGs are weak, probably because stage 2's capacitors then still draw a
small current from stage 1 late in the phase. It stays far below the 0.25 LSB row.

## Failure: the summing switch's injection split with the plain TGs' Ron

**Seen.** A scratch deck of stage 2 alone at ss_cold (not kept: the sign-off models of the
corner, ideal phases as in benches/stage.sp, inputs held behind 500 ohm at ten DC levels from
-0.55 to +0.55 V, 0.25 pF on each output, residue read at the end of amplify) gave residue
errors up to 0.59 mV with the plain TGs and the 4 um summing switch, against 0.29 mV with the
bootstrapped switches of c383ffe. The added error is odd in the input and about 0.3 mV for |Vin| >= 0.2 V, so stage 2's error
stepped by 0.64 mV between +0.3 and -0.3 V (0.01 mV before). Those are stage 2's inputs on the
two sides of a stage-1 transition, so the step would be 0.14 LSB of DNL there. The bottom
plates had settled to within 7 uV before PSE fell. The plain TGs with a bootstrapped reset gave
the same errors, and the bootstrapped sampling switches with the plain reset gave the old ones,
so neither settling nor the reset caused it. The same deck on stage_lsb (plain 7.5 um TGs, 2 um
summing switch) gave 0.66 mV and a step of 0.68 mV, against 0.30 and 0.007 mV before.

**Cause.** The mechanism of notes/stage-summing-injection.md, made larger. As PSE falls, the
summing switch's channel charge divides between VCMX and the summing node, whose path to the
driven input runs through the sampling TGs. Near mid-rail at ss -20 C a plain TG's Ron moves
from about 1 to 30 kohm with the level, so the two sides of a stage take different shares.

**Fix.** Stages 2 to 8 no longer need the summing switch in a 0.3 ns path, because the plain TGs
set their sampling time. The summing switches are now 1 um (stage 2) and 0.5 um (stage_lsb),
under 1 ns on Ca + Cb (switch bench: ron_sum2_ohm 1.56 kohm, ron_sum3_ohm 3.93 kohm at
ss_cold). With 1 um the same stage-2 deck gave errors up to 0.32 mV and a step of 0.066 mV
between +/-0.3 V, 0.014 LSB at a stage-1 transition. With 0.5 um the stage_lsb deck gave
0.32 mV and a step of 0.055 mV. The final stage 2 in the same deck at tt gave errors up to
0.34 mV and a step of 0.062 mV (0.27 and 0.051 mV before), and at ff_hot 0.40 and 0.034 mV
(0.33 and 0.060 mV before). The larger errors at +/-0.55 V are smooth in the input, at most
about 0.02 LSB at the ADC input.

## Failure: a loop index inside a vector name in the switch bench

**Seen.** The first switch run stopped with "no such vector as i(v.xa2_)" for every plain-TG
probe.

**Cause.** In ngspice control code, `$&k.vy` is read as the variable `k.vy`, so the index never
reached the probe's name.

**Fix.** The bench writes one `meas` line for each probe and composes the results into a vector,
as it already did for the nine levels of the bootstrapped probes.
