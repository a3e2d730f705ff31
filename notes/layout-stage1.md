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

## Compact floorplan: the summing nodes off the stage's channel

The capacitor array, the summing-node switches and the OTA now form one block (`core` in
`layout/stage1.py`) that only xp and xn join. The input pair is the top row of the OTA's
stack, and its two gate tracks leave the row's left end. The array sits beside it with its
two lowest tracks (xp, xn) at the same heights, so each summing node is one straight met3 track
from the array's columns to the input pair, with the summing-node switches under the tracks.
No summing-node wire reaches the stage's channel or climbs beside the OTA. Every other port of
the three rises straight to the stage's channel. The stage is now 1589 x 231 um (367,590 um²)
against 1580 x 239 um (377,672 um²) before.

The other changes, and why they were needed:

| change | reason |
| --- | --- |
| The P half of the array faces the OTA (the N half is drawn and mirrored) | the half nearer the OTA must own the lowest track, or the other half's risers cross it |
| VIN's gate track runs under the input row: mi2 keeps its gate contact below the channel, mi1 takes it above (generator parameters `topc`, `botc`) | no gate riser passes the other side's gate track, and every gate riser is short and off the tail well |
| A VSS track 2.8 um above the summing-node tracks | over the far half only that half's bottom-plate tracks exist, and without it the nearer one loaded its summing node 0.8 fF more than the other |
| Unit capacitors contacted along one edge of the top plate (`ccov -5`), and 4.2 um slots in the met5 shield over the riser gaps | the met4 of the top plates and risers under the shield was most of the load to VSS; the slots are too narrow for a met5 wire and its spacing, and every top plate stays covered |
| Each input gate track runs beside the other side's drain (fn1 gets a second track under the row, next to VIN's), and mi1 has its source strip beside the gate strap | see below |
| A supply riser between Q and QB of the flip-flops and between fq and fqb in the mux, and a free track between fq and fqb in the channel | see below |

Extracted wiring capacitance on each summing node, grouped by the net at the other end (from
`python3 layout/summing.py`), in fF:

| other net | xp before | xp after | xn before | xn after |
| --- | --- | --- | --- | --- |
| VSS | 110.3 | 36.6 | 115.9 | 41.8 |
| OTA tail | 31.3 | 8.4 | 23.0 | 17.0 |
| own drain (fn2 for xp, fn1 for xn) | 12.3 | 6.7 | 12.1 | 7.9 |
| other drain | 1.5 | 7.9 | 8.9 | 8.7 |
| the other summing node | 27.7 | 0.9 | 27.7 | 0.9 |
| VDD | 9.2 | 1.2 | 16.2 | 0 |
| VCMX, PSE and the rest | 3.7 | 2.9 | 4.1 | 3.8 |
| total, own bottom plates excluded | 196.0 | 64.6 | 208.0 | 80.0 |
| own bottom plates, Ca / Cb | 60.5 / 60.6 | 17.9 / 18.0 | 54.6 / 54.4 | 27.7 / 27.7 |

Ca and Cb stay loaded alike (0.06 fF apart on the P side, 0.00 fF on the N side). xn carries
15 fF more than xp because its track crosses the P half of the array on its way to the OTA.

### Gate-to-drain coupling of the input pair

With the new floorplan alone the residue error grew (0.303, 0.282 and 0.357 mV at tt, ss_cold
and ff_hot) although the load had fallen by two thirds. A gate's coupling to its own drain
(fn) acts as a second feedback capacitor: fn follows the output through the cascode's finite
gain. The first floorplan had partly cancelled it by chance (8.9 fF from xn to fn2). Each gate
track now runs beside the other side's drain, which follows the opposite output, so the two
couplings nearly cancel (xp: 6.7 fF own, 7.9 fF other; xn: 7.9 fF own, 8.7 fF other). If you
move the input row's tracks, keep the own and other drain couplings equal on both sides.

### FORCE flip-flop at ss_cold

The first extractions of the compact floorplan failed the comparator row at ss_cold: DH and DL
stayed forced, so the deck's measures found no transition. The simulator's operating point
started the FORCE flip-flop with Q high, and at ss_cold its slave (one 0.42 um TG) could not
pull QB across in time: fqb carried 129 fF, 56 fF of it to fq on the neighbouring riser. The
first floorplan's extraction passed the same run, so the state the flip-flop starts in depends
on the netlist and not on the circuit. With a supply riser between the complementary risers,
fq to fqb is 10 fF and the row passes at ss_cold.

### Results

Rows from `signoff run signoff/stage1.toml` on the work tree (DRC and LVS clean, 352 devices
and 28 ports). Residue error in mV at tt / ss_cold / ff_hot, threshold error in mV:

| layout | residue_gain | comparator_threshold | summing_charge (aC) |
| --- | --- | --- | --- |
| first floorplan | 0.245 / 0.220 / 0.322 | 4.1 to 14.9 | 0 |
| compact, own drain coupling not cancelled | 0.303 / 0.282 / 0.357 | 14.9 / 8.9 / 5.1 | 0 |
| compact, as drawn now | 0.259 / 0.242 / 0.284 | 14.1 / 8.9 / 3.1 | 0 |

The residue row now passes at every corner, so its row in `signoff/pending` has nothing under
it and makes the run fail until it is removed.

What is left:

- Its trial in the whole ADC is in the next section.
- Magic extracts no capacitance from the MIM top plate (capm) itself, only from the met4 over
  it, so the narrow contact strip lowers the extracted load to the shield more than the real
  one.
- The shield's slots leave the summing-node risers between shield strips rather than under
  them. If a full cover is required, about 6 fF a side comes back.

## The compact extraction in the whole ADC

The compact floorplan's extraction was tried in the whole-ADC configuration before its `layout`
key went in (`signoff sim` on a scratch copy, one run each):

| run | schematic | first floorplan | compact floorplan |
| --- | --- | --- | --- |
| settle, ss_cold, -20 C / 85 C, error_lsb (limit 0.25) | 0.0161 / 0.0038 (CI) | 0.287 / 0.406 | 0.123 / 0.204 |
| settle, stage 2's sampled level, samp_err_lsb at -20 C / 85 C | 0.104 / 0.0075 (CI) | | 0.873 / 0.098 |
| overrange at tt, ngspice time and Newton iterations (two runs side by side) | 791 s, 49,375 | 1,016 s, 57,731 | |
| loops at tt, stage-1 amplify loop's unity-gain frequency | 37.2 MHz | 21.9 MHz | 24.5 MHz |

The settling row is met with the compact floorplan. The steps testbench at ss_cold on the same
scratch copy was not:

| steps at ss_cold, lo / hi | schematic | compact floorplan |
| --- | --- | --- |
| dnl_tr, test mode (LSB) | -0.375 / -0.375 | -4.5 / -0.75 |
| dnl_edge, staircase (LSB) | -0.5 / -0.6875 | -0.875 / -0.75 |
| reversals | 0 / 1 | 3 / 2 |

In test mode at -VR/4 the two codes of each level are 251 to 252 apart instead of 255 to 256,
and the normal-mode staircase skips a code where stage 1's digit changes. The digit path was
sized for the 10 fF of the schematic: the comparators' SR latches and the test-mode flip-flops
drive DH, DL and dln through 0.42 um transmission-gate muxes, and the drawn wiring puts 229 and
250 fF on DH and DL, 193 to 206 fF on the latch outputs chp, clp and cln and 155 to 161 fF on
hq and lq. At ss_cold, -20 C the digit then reaches the decode late in the amplify phase, which
is the late-digit case of notes/stage-decode-late-digit.md with a slower edge. So the `layout`
key of stage 1 stays out of the whole-ADC configuration until the digit path has drivers sized
for the drawn wiring (a buffer at each latch output and mux, or the decode placed beside the
comparators), and the whole-ADC rows still simulate stage 1's schematic.

Three more things were seen on the way and are not yet mended:

- The settling error sits in the conversion with d = 0, where Cb is in the feedback path with Ca.
  Its residue still moves by 0.5 mV over the 400 ns of the longer phase (first floorplan, 85 C),
  while the output common mode follows VCMX, which recovers from the kick of the three stage-1
  OTAs on one bias line. Making the extraction's summing-node couplings to the OTA's tail and
  folding nodes equal on both sides (a scratch copy of the netlist, 85 C) only took the error
  from 0.425 to 0.369 LSB, so that asymmetry is not the main cause.
- With the compact extraction, stage 2's sampled level at the end of the usual amplify phase is
  1.0 mV (0.87 LSB of the residue scale) from its value 400 ns later at -20 C, although stage 1's
  own residue is within 0.15 mV. Stage 2 samples through plain transmission gates whose Ron
  peaks at mid-rail at ss and -20 C (notes/switch-plain-sampling.md), so a shift of stage 1's
  output common mode moves that lag. No row reads this figure. The sine's fit error at ss_cold
  shows its effect on the converter.
- The compact floorplan shortened the summing nodes only. The stage is still one long row, and
  its other OTA nets climb to the stage's channel: VOP and VON carry 296 and 281 fF of wiring,
  FBP and FBN 181 and 265 fF, the folding nodes 277 and 280 fF and the tail 364 fF. That output
  load is why the amplify loop's unity-gain frequency at tt only rose from 21.9 to 24.5 MHz
  (37.2 MHz on the schematic). A floorplan that keeps the OTA's output, feedback and folding nets
  inside the core block is the next step for settling margin.

## Threshold testbench: an in-run search tried and dropped

To cut the threshold testbench's time (about 800 s a corner on the extraction in CI), its ramp
of 1 mV a strobe was replaced, in a trial, by a binary search inside the run (16 mV halving to
0.125 mV, one step after each strobe), which took 65 s at tt. At ss_cold it gave 16.1 mV against
the ramp's 8.9 mV: near the threshold the decision on DH came up to 8 ns after the strobe, and a
search window 3 ns after the strobe read it as 'below'; with the window 6 ns later it gave
14.1 mV, still not the ramp's figure, and the search had no redundancy to recover an early wrong
step. The ramp stays, since it reads a decision whenever it arrives.
