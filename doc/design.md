# megaron-pipe: design contract of the blocks

This page fixes what every block file in `cells/` promises to the others: ports, levels, phases
and the choices that several blocks share. The budgets behind it are those of the architecture
(megaron-pipe architecture and budgets, sections 1 to 5).

## Levels

| name | value | note |
|---|---|---|
| VDD | 1.62 to 1.98 V | corners tt 1.8 V 27 C, ss_cold 1.62 V -20 C, ff_hot 1.98 V 85 C |
| VCM | VDD/2 | from the bench; output and input common mode of every stage |
| VREFP, VREFN | VCM +/- 0.3 V | from the bench; VR = VREFP - VREFN = 0.6 V, full scale +/-VR differential |
| VCMX | 0.20 V (0.18 to 0.23 V) | from `bias`; OTA input common mode and summing-node reset level (the kit's pfet threshold is 1.1 V at ss -20 C) |
| IBIAS | 20 uA | from the bench, pushed into the IBIAS pin of `bias` |
| 1 LSB | 1.172 mV | of the 10-bit output, 2*VR/1024 |

## Choices shared by several blocks

- OTA: fully differential folded cascode with a pfet input pair, nfet folded branch, switched-
  capacitor CMFB. Its input common mode is VCMX (0.20 V), far below mid-rail, so the
  summing-node switch of each stage is one nfet to VCMX whose gate swings to VDD.
- Switches that pass a level between 0.45 and 1.25 V (inputs, outputs, VCM) are transmission
  gates. In stage 1's sampling switches and in every switch of the amplify loop (feedback, Ca to
  VCM) the nfet gate is bootstrapped to V + VDD while on. At rest no device sees more than VDD
  across its channel or gate oxide; at the switching edges the boost devices and switch-control
  lines overshoot VDD: 2.02 V across a terminal pair of the stage-1 feedback switch at ff_hot
  (VDD 1.98 V) in the switch testbench on the schematic (`signoff sim`); the extracted stage 1,
  whose complementary control lines couple through their wiring, has not been run for this. The
  sampling switches of stages 2 to 8 and the output
  resets of every stage are plain transmission gates (`tg2`, gates at the rails). A plain gate
  barely conducts near mid-rail at ss, 1.62 V, -20 C, but these switches only have to settle a
  level within the phase: stages 2 to 8 sample a residue that the stage before holds, with the
  summing node opened first, and a reset only returns the idle OTA's outputs to VCM. They are
  sized for 12 time constants of the 95 ns phase in stage 2, 10 in stages 3 to 8 and 5 for the
  resets. VREFN and VREFP are passed by the devices that conduct best there, sized to the Ron*C
  budget.
- Comparator: StrongARM with a signal pair and a reference pair, then an SR latch of
  cross-coupled NOR gates. A clear holds the latch at "below" from each strobe rise until one
  side of the StrongARM resolves, so an undecided comparator reads "below".
- Thresholds come from device ratios against the bench references: no resistor in any cell.

## Phases (clkgen)

T = 200 ns. CLK high: P1 (odd stages and the flash sample; even stages amplify). CLK low: P2.

```
CLK   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________/‾‾‾‾
P1E   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________/‾‾   falls first: opens summing switches
S1    ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___   >= 0.5 ns after P1E falls, until CLK rises
P1    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________/‾‾   >= 1 ns after P1E
P2    ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______   >= 2.5 ns after P1 falls; S1 to P2 >= 3 ns
```

P2, P2E and S2 are the same about CLK rise. Every rule holds at every corner. PxB and PxEB are
complements. Strobes are active high: a comparator evaluates while its strobe is high and
precharges while it is low; its latch holds the digit while precharging.

## Ports (one subcircuit a file; names in upper case)

```
.subckt bias IBIAS VBN VBNC VBP VBPC VCMX VDD VSS
.subckt clkgen CLK P1 P1B P1E P1EB S1 P2 P2B P2E P2EB S2 VDD VSS
.subckt ota VIP VIN VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS  (stage 1 size)
.subckt ota_s2 ... , .subckt ota_lsb ...                                           (same ports, in cells/ota.spice)
.subckt comparator VIP VIN VRP VRN CLK OP ON VDD VSS
.subckt stage1 VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+       PS PSB PSE PSEB SS PA PAB PAE FORCE FDH FDL DH DL VDD VSS
.subckt stage2 VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+       PS PSB PSE PSEB SS PA PAB PAE DH DL VDD VSS                               (stage_lsb the same)
.subckt flash2 VIP VIN VREFP VREFN VCM CLK T0 T1 T2 VDD VSS
```

- `ota`: VIP/VIN inputs (summing nodes), VOP/VON outputs, FBP/FBN the far ends of the outputs
  where the CMFB senses them. CMFB holds (VOP+VON)/2 at VCM. CK1 is
  the stage's sampling phase (CMFB capacitors refreshed from VCM and a bias level), CK2 its
  amplify phase and CK2E the early amplify phase. The switches between the refreshed capacitors
  and the CMFB control node open when CK2E falls, before the next stage's strobe, so the
  comparators' kick is never stored; the output-side switches open with CK2, after the next
  stage has sampled, so their level-dependent charge stays out of its sample. Sizes: stage 1 about 300 uA, stage 2 about 150 uA, stages 3 to 8 about 80 uA.
- `comparator`: OP = 1 when (VIP - VIN) > (VRP - VRN)/4, decided at CLK rise; ON is its
  complement. At every CLK rise OP starts at 0 (ON at 1); an undecided comparator leaves it so.
  The SR latch and its clear take the detector outputs through two inverters each, so the
  latch's flip never reaches the integrating nodes and the next threshold does not depend on
  the last decision.
  Stages connect (VRP, VRN) = (VREFP, VREFN) for the +VR/4 threshold (DH) and (VREFN, VREFP)
  for -VR/4 (DL): a reference pair centred on VCM like the signal (the first contract's
  (VREFP, VCM) with a ratio of 1/2 missed by up to 142 mV at ss_cold, notes/comparator-reference-cm.md).
  `flash2` has its own ratio for thresholds -VR/2, 0, +VR/2 (T0, T1, T2).
- Stage FBP/FBN: the feedback switches and the OTA's CMFB sense sit on FBP/FBN, and the top
  joins them to VOP/VON, so the loop testbench can cut both loops of the real cell there.
- Stage phases: PS/PSB the sampling phase, PSE/PSEB its early copy (summing-node switch), SS its
  strobe, PA/PAB the amplify phase, PAE its early copy (the CMFB's sense). Odd stages: PS = P1,
  PSE = P1E, SS = S1, PA = P2, PAE = P2E. Even stages: the P2 set, PA = P1 and PAE = P1E. The flash takes CLK = S1.
- Digits are thermometer: DH = (Vin > +VR/4), DL = (Vin > -VR/4), d = DH + DL - 1. In amplify,
  per side: d = -1: Ca feeds back, Cb to the VREFN-side level; d = 0: Cb feeds back, Ca to VCM;
  d = +1: Ca feeds back, Cb to the VREFP-side level (P side: VREFP for +1; N side the other).
  Amplify switches are gated by PA and the digit.
- During sampling each OTA's outputs are shorted to VCM and its summing nodes to VCMX.
- Stage 1 latches FORCE, FDH and FDL at SS rise and holds them to the next SS rise; with FORCE
  latched high the latched FDH/FDL replace its comparators' digit, and DH/DL report the digit used.
  adc_logic changes FORCE, FDH and FDL only at CLK rise.

## Bias

The bias cell takes the 20 uA pushed into IBIAS and makes the four cascode-mirror gate voltages
and VCMX for the eight OTAs. Every mirror device has the length and finger width of its role in
the OTA (nfet sink L 2 um, 5 um fingers at 5 uA; nfet cascode L 1 um; pfet load, tail and
cascode L 1 um, 10 um fingers at 5 uA), so the OTA currents copy IBIAS up to mismatch.

| line | made by | level |
|---|---|---|
| VBN | a 20 uA copy of IBIAS into a cascoded diode, which keeps the IBIAS node off the long VBN line | |
| VBNC | 5 uA into a weak diode (0.42/2 um) | sink Vds 0.27 V at ss -20 C, 0.29 V at ff 85 C |
| VBP | cascoded pfet diode at 20 uA | |
| VBPC | 10 uA out of a pfet diode (1.2/1 um) | load Vsd 0.24 V at ss -20 C, 0.29 V at ff 85 C |
| VCMX | Vgs of a strong-inversion diode minus Vgs of a wide follower, 2 pF MIM to VSS | 0.20 V +/- 0.01 V over the three corners |

The cell draws 95 uA including IBIAS. The branches that charge VBP and VBN (8 and 10 pF of OTA
gates in the ADC) run at 20 uA, so the lines settle within 0.6 us from zero and the CMFB loops
within 10 clock cycles. The cell has no state without current: IBIAS is forced, an uncascoded
path starts the VBNC diode if the cascodes are off, and VBP and VBPC are pulled down by nfet
sinks.

## Clock generator

Each phase x is built from CLK (phase 2 is the same with CLK inverted):

| signal | logic | rises | falls |
|---|---|---|---|
| ex | CLK and "Py low for a delay" | | first |
| PxE | ex and Px | after Px | with ex |
| Px | ex or delayed PxE | with ex | one delay after PxE |
| Sx | not CLK and delayed PxEB | one delay after PxEB | with the next CLK edge |

Every delay starts from a loaded output, so each rule of the phase diagram is measured from the
real edge. The delays are inverters of long devices, sized at the fastest corner of the range
(ff, 1.98 V, -20 C), where Px to Py is 2.79 ns, PxE to Px 1.23 ns, PxE to Sx 0.63 ns and Sx to
Py 3.44 ns. At ss_cold a CLK edge reaches Py after 9.4 ns. The final drivers have pfets three
times their nfets and give edges of at most 0.43 ns at ss_cold on the ADC's loads (Px and PxB
1.5 pF, PxE and PxEB 0.4 pF, S1 0.3 pF, S2 0.25 pF).

## Logic timing

The clock period is one conversion. Odd stages and the flash sample while CLK is high and decide
at their strobe just after CLK falls; adc_logic reads their digits at the next CLK rise. Even
stages decide just after CLK rises and are read at CLK fall. Sample n therefore arrives as d1 at
rise n+1, d2 at fall n+1, up to the flash at rise n+5, and its code is registered on D at rise
n+6. In test mode FORCE, FDH and FDL change only at CLK rise; stage 1 latches them at its strobe,
so they apply to the sample taken in that same cycle. Each sample carries its own test flag down
the pipeline, so the format of D follows the sample and the mode may change at any rise.

## Board requirements

The IP expects the board and the sensor around it to meet these figures. The whole-ADC
testbenches (sine with its overrange levels, steps, edges) build exactly this board, each figure
at its worst allowed value.

| input | requirement | testbench |
|---|---|---|
| VINP, VINN | source resistance at most 200 ohm on each side | 200 ohm in series with each source |
| CLK | CMOS levels at VDD, edges of at most 1 ns | two inverters of kit devices (1/2 and 4/8 um) on a supply of their own, then 1.55 kohm into 200 fF of routing: 10-90 % edges of just under 1 ns at the CLK pin, printed by each run as clk_rise_ns and clk_fall_ns |
| VREFP, VREFN, VCM | output resistance at most 10 ohm, at least 100 nF of decoupling at each pin | 10 ohm and 100 nF |
| IBIAS | 20 uA, output resistance at least 10 Mohm, at most 2 pF at the pin | 20 uA with 10 Mohm and 2 pF |

## Benches

Benches are plain ngspice decks run by `signoff sim signoff/megaron.toml BENCH --corner tt`.
A deck has a title line, no `.lib` and no `.temp`: signoff supplies the models, temperature and
the parameters vdd, vcm, vrefp, vrefn. It prints each figure as `name = number`.

The switch bench clocks each bootstrapped gate as in a stage (10 ns off to charge its boost
capacitor, then on) and reads Ron = 1 mV / I 30 ns after turn-on, at levels from 0.45 to 1.25 V
in 0.1 V steps. The plain gates of stages 2 to 8 are read in 25 mV steps because their Ron peaks
sharply near mid-rail, the output resets at VCM, the reference switches at the corner's VREFP and
VREFN, and the summing-node switches at 0.35 V. RC is Ron times the capacitance that the switch
charges. The budgets are 0.3 ns for the stage-1 sampling path (0.1 ns of variation over the
level range), 0.8 ns for a switch inside the amplify loop, and 12, 10 and 5 time constants in
the 95 ns phase for the sampling gates of stage 2, of stages 3 to 8 and for the output resets.
A stress probe reports the largest voltage across any two terminals of a feedback switch that
passes VCM + 0.35 V: stress_v at rest, which is VDD at each corner, and stress_peak_v including
the switching edges, which exceeds VDD (2.02 V at ff_hot). No requirement bounds either.

The OTA gain bench holds each OTA in its amplify state and sweeps its differential input about
VCMX. The gain is d(VOP - VON)/d(vid) at differential outputs of +/-0.3 V and +/-0.7 V, the
lower of the two signs. The SC CMFB has no DC path, so its control node is held by a DC servo
with the settled loop's own relation, V(CMC) = VBP + (Vocm - VCM), which leaves the differential
gain untouched.

The single-block testbenches of the locked rows (startup, noise, settle, loops, and stage 1's
threshold and residue) run the stage cells themselves on the board above: phases from clkgen
behind the board's two clock inverters without the series resistor (faster edges than the
board may give), the input through 200 ohm on each side, the references through
10 ohm with 100 nF and the bias through 10 Mohm with 2 pF. Each stage under test is loaded by its
next stage, with 20 fF on every digit line.

The loop testbench settles each chain for four cycles from an operating point, then reads the
output CM where the early amplify phase falls (the next stage's sample) and the holds 1 ns
before. Until 1 ns into that transient each CMFB control node is held at its outputs' CM plus
VBP - VCM, the balance of the switched-capacitor CMFB, so that the loops start near their
settled state. For the loop runs, DC-only holds (1 GH in series with a switch) keep the voltage
across the capacitor in feedback and across the CMFB capacitors, never a node's level, so both
loops stay closed at DC. The margins are printed only if the operating point puts every output
CM within 5 mV of the transient's.

The noise testbench is an estimate, not a transient noise run. After a settled transient the
board clock is held at DC for a sampling and an amplify operating point, with the boosted gates
and latches held at their transient levels and the same capacitor-voltage holds as the loop
testbench. Each part's noise, the switches' own included, is integrated from 10 kHz to 10 GHz by
.noise, referred to the ADC input and summed in power. Stage k's sampling noise is divided by
2^(k-1) and its amplify noise by 2^k; stages 3 to 8 use stage 3's figures. KLU is not used
because it breaks .noise.
