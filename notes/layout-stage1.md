# Stage 1 layout: wiring that moved the extracted residue

Stage 1 is drawn by `layout/stage1.py` as rows of single-finger kit devices, each terminal
dropped straight onto one met3 track a net above its row. Each block was checked alone before
the top (`layout/blocks.spice` holds the blocks at the sizes stage 1 uses). Residue figures are
from `layout/residue.sp` at tt: the error of the residue step at a forced d = 0 for inputs of
+0.1 and -0.1 V (0.4 V nominal). The first two sections used its first version, which
measured conversions 5 and 6 (see the last section).

## OTA input tracks beside the outputs

The first OTA was one row of 208 fingers, 770 um long, with the port tracks in name order.
The input track (the summing node xn) ran beside VON over the whole row, 51 fF from summing
node to output on the N side only. That is an extra feedback capacitor on one side, so the
extracted residue step was off by 1.5 mV.

Fix: the folded cascode is now a stack of seven rows of about 100 um, with matched devices
finger by finger (ABAB). The inputs take the lowest tracks, split by VSS and VDD, and the input
pair sits next to the exits. Coupling from xn to VON fell to 0.01 fF.

## Capacitor array: Ca and Cb loaded unequally

Routing adds about 45 fF between each summing node and each bottom plate. It must be equal
for Ca and Cb, since a mismatch of 0.4 fF is 0.08 % of 0.5 pF. Two causes were found:

| cause | Cb - Ca on the P side | fix |
| --- | --- | --- |
| the parent's xp track ran just above the array's top track (bp) | 6.4 fF | VSS is the array's top track |
| the outer strip riser of three of the four columns ran 0.9 um from the next column's plate | 1.1 fF | 3 um between the outer riser and the next column |

After both, 0.6 fF was left on the P side and 0.3 fF on the N side. Its cause was the riser
lengths in the channel: a Cb riser passes the summing-node track on its way up, a Ca riser
stops one track below it, so Cb ran beside the summing-node riser for one track pitch more.
Every Ca riser is now carried on, without a via, to the height of Cb's track. What is left is
0.03 fF on the P side and 0.26 fF on the N side (0.05 % of 0.5 pF).

## Digit line beside the summing-node risers

The summing nodes reach the stage's tracks by risers about 150 um tall, beside the OTA's
stack. With the decode placed next to the summing-node switches, the DH riser ran 7.5 um from
the xp riser over that height: 1.8 fF, 3.3 fC at the 0/+1 transition. The flip-flop of FORCE
(static in normal mode) now sits between them, 10 um from the summing-node switches, and the
extraction shows no coupling from any digit, latch or switch-drive net to xp or xn.

## Residue bench too short for the CMFB

The first residue bench measured conversions 5 and 6. The extraction then gave a 5.6 mV error,
with the output common mode at 1.46 V at the end of amplify (VCM 0.9 V) and the residue still
creeping by 0.2 mV in the last 20 ns. The CMFB had not settled from power-up: the schematic
too was 0.12 V high at the same time, but its gain held. The bench now measures conversions
11 and 12 (2.4 us). While this was found, the tracks were also changed so that the CMFB node
runs between FBP and FBN (it ran beside FBN only, 29 fF against a Cc of 20 fF) and two free
tracks separate the outputs from the cascode bias lines (40 and 27 fF, unequal for the two
outputs).

| layout | residue step error at tt (mV) |
| --- | --- |
| schematic | 0.23 |
| extraction, before the riser-length fix | 0.49 |
| extraction, after the riser-length fix | 0.29 |

## Residue at ff_hot and the comparator row

With every fix above, the extracted residue step error was 0.26 mV at tt, 0.28 mV at ss_cold
and 0.35 mV at ff_hot, against 0.23, 0.24 and 0.20 mV for the schematic. At ff_hot that is a
gain error of 8.8e-4, 0.22 LSB of DNL at a stage-1 transition, above the 0.3 mV (0.19 LSB)
that the gain and settling budgets of architecture section 5 allow. The extraction's wiring
capacitors were removed in groups from a copy of the ff_hot netlist to find the cause:

| wiring capacitors removed from the ff_hot extraction | error (mV) |
| --- | --- |
| none | 0.351 |
| summing nodes to VSS and VDD (shield, guard tracks, risers) | 0.291 |
| summing nodes to the OTA's tail and folding nodes | 0.256 |
| summing nodes to every net but the bottom plates | 0.196 |
| all | 0.196 |

So the excess is load on the summing nodes, which lowers the feedback factor where the OTA's
gain is lowest. Of the OTA part, about 30 fF a side is from each input gate to tail, the
contact strips along 160 um of gate on both sides of every finger, which any drawing of these
devices has. The drain risers were moved 1 um further from the gate risers (22 to 12 fF from
xp to fn2), which brought the errors to 0.25 mV at tt, 0.22 mV at ss_cold and 0.32 mV at
ff_hot. The residue row stays a gating row and its miss at ff_hot is on the pending list.
Shorter summing-node wiring needs a more compact
floorplan: the OTA stack is the tallest block, so every riser of the stage climbs its height.

## Comparator tracks

With the comparator's tracks in name order, the extracted DL threshold was 8 mV further from
-VR/4 than the schematic's, and DH 6 mV closer to +VR/4. A mirrored placement with the tracks
in mirror order (each twin at the same distance from the middle) made it worse: DH read
"above" at +120 mV. The
twin nets' risers then differ in length by up to 30 um, and the StrongARM nodes xa and xb
see unequal loads. The twins now take neighbouring tracks (xa and xb lowest, where the risers
are shortest), and the placement stays mirrored.

| layout at tt | DH threshold error (mV) | DL threshold error (mV) |
| --- | --- | --- |
| schematic | -9.1 | +9.9 |
| tracks in name order | -3.1 | +17.9 |
| twins in mirror order | below -30 | |
| twins on neighbouring tracks | -13.1 | +14.9 |

## The extraction in the whole ADC

The extraction was tried in place of stage 1's schematic (the `layout` key of stage 1 in a
scratch copy of the whole-ADC configuration) before it went into CI, and it was kept out:

| run, tt unless named | schematic | extraction |
|---|---|---|
| settle, ss_cold, -20 C / 85 C (error_lsb, limit 0.25) | 0.0180 / 0.0039 | 0.287 / 0.406 |
| stage, res_err_mv | 0.285 | 0.473 |
| sine, Newton iterations a simulated us (first run of two) | about 7,300 | 9,542 |
| loops | runs | stops on the device probe of the stage-1 tail current, which the extraction renumbers |

The settling row is a locked row that the schematic meets, so the extraction would have failed
CI. The cause is the same load on the summing nodes as above: about 317 fF of wiring on each
summing node against 1 pF of Ca + Cb lowers the feedback factor and slows the amplify loop.
The first sine run also needed 1,876 s of ngspice on a loaded machine, which leaves no margin
under the 25-minute cap at ss_cold. The fix is the compact floorplan, and loops must read the
tail current from a supply source of its own instead of a device probe.
