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
  VCM) the nfet gate is bootstrapped to V + VDD while on, and no device sees more than VDD
  across its channel or gate oxide. The sampling switches of stages 2 to 8 and the output
  resets of every stage are plain transmission gates (`tg2`, gates at the rails). A plain gate
  barely conducts near mid-rail at ss, 1.62 V, -20 C, but these switches only have to settle a
  level within the phase: stages 2 to 8 sample a residue that the stage before holds, with the
  summing node opened first, and a reset only returns the idle OTA's outputs to VCM. They are
  sized for 12 time constants of the 95 ns phase in stage 2, 10 in stages 3 to 8 and 5 for the
  resets. VREFN and VREFP are passed by the devices that conduct best there, sized to the Ron*C
  budget.
- Comparator: StrongARM with a signal pair and a reference pair, then a latch that starts every
  decision at "below" and is set only by a resolved "above".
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
.subckt ota VIP VIN VOP VON VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B VDD VSS      (stage 1 size)
.subckt ota_s2 ... , .subckt ota_lsb ...                                           (same ports, in cells/ota.spice)
.subckt comparator VIP VIN VRP VRN CLK OP ON VDD VSS
.subckt stage1 VIP VIN VOP VON VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+       PS PSB PSE PSEB SS PA PAB FORCE FDH FDL DH DL VDD VSS
.subckt stage2 VIP VIN VOP VON VREFP VREFN VCM VCMX VBN VBNC VBP VBPC
+       PS PSB PSE PSEB SS PA PAB DH DL VDD VSS                                   (stage_lsb the same)
.subckt flash2 VIP VIN VREFP VREFN VCM CLK T0 T1 T2 VDD VSS
```

- `ota`: VIP/VIN inputs (summing nodes), VOP/VON outputs. CMFB holds (VOP+VON)/2 at VCM. CK1 is
  the stage's sampling phase (CMFB capacitors refreshed from VCM and a bias level), CK2 its
  amplify phase. Sizes: stage 1 about 300 uA, stage 2 about 150 uA, stages 3 to 8 about 80 uA.
- `comparator`: OP = 1 when (VIP - VIN) > (VRP - VRN)/4, decided at CLK rise; ON is its
  complement. At every CLK rise OP starts at 0 (ON at 1); an undecided comparator leaves it so.
  Stages connect (VRP, VRN) = (VREFP, VREFN) for the +VR/4 threshold (DH) and (VREFN, VREFP)
  for -VR/4 (DL): a reference pair centred on VCM like the signal (the first contract's
  (VREFP, VCM) with a ratio of 1/2 missed by up to 142 mV at ss_cold, notes/comparator-reference-cm.md).
  `flash2` has its own ratio for thresholds -VR/2, 0, +VR/2 (T0, T1, T2).
- Stage phases: PS/PSB the sampling phase, PSE/PSEB its early copy (summing-node switch), SS its
  strobe, PA/PAB the amplify phase. Odd stages: PS = P1, PSE = P1E, SS = S1, PA = P2. Even
  stages: the P2 set, and PA = P1. The flash takes CLK = S1.
- Digits are thermometer: DH = (Vin > +VR/4), DL = (Vin > -VR/4), d = DH + DL - 1. In amplify,
  per side: d = -1: Ca feeds back, Cb to the VREFN-side level; d = 0: Cb feeds back, Ca to VCM;
  d = +1: Ca feeds back, Cb to the VREFP-side level (P side: VREFP for +1; N side the other).
  Amplify switches are gated by PA and the digit.
- During sampling each OTA's outputs are shorted to VCM and its summing nodes to VCMX.
- Stage 1 latches FORCE, FDH and FDL at SS rise and holds them to the next SS rise; with FORCE
  latched high the latched FDH/FDL replace its comparators' digit, and DH/DL report the digit used.
  adc_logic changes FORCE, FDH and FDL only at CLK rise.

## Benches

Benches are plain ngspice decks run by `signoff sim signoff/megaron.toml BENCH --corner tt`.
A deck has a title line, no `.lib` and no `.temp`: signoff supplies the models, temperature and
the parameters vdd, vcm, vrefp, vrefn. It prints each figure as `name = number`.
