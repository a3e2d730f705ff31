# loops: the loop bench runs the stage cells themselves

The loop bench used to rebuild each OTA from `ota_fc` and `ota_cmfb` with ideal capacitors and
bench switches, so an extracted stage could never take its place. It now instantiates the stage
cells: stage 1 loaded by stage 2, stage 2 by a `stage_lsb`, a `stage_lsb` (stages 3 to 7) by a
`stage_lsb`, and stage 8 by the flash. Each stage under test is cut at VOP/FBP and VON/FBN. The
feedback switches and the CMFB sense sit on FBP/FBN, so differential injection gives the amplify
loop and common-mode injection the whole common-mode loop.

## Operating point

The bench first runs every chain as switched-capacitor stages at zero input, so each stage
under test takes d = 0 from its own comparators. The amplify-phase operating point is then
solved with DC holds (1 GH from a source, closed only for that point) at the values of the last
transient point. Besides the summing nodes and the CMFB capacitors, two more kinds of node need
a hold:

| node | why |
|---|---|
| boosted gate G of each feedback and VCM switch | it floats on its boost capacitor while on; left to the solver it settles near VDD instead of V(A) + 0.9 VDD, and the switch's Ron in the loop is wrong |
| comparator outputs (and the force flip-flop outputs of stage 1) | a latch has two DC solutions; the decode must see the digit the transient set |
| the load stage's CMC and digits | the same floating node and latches in the next stage |

The CMFB node of each OTA is held at the sensed output CM plus the transient's offset u, as
before (see the note "ota: the loop bench's DC holds found a false operating point or stopped
the transient").

## Two bench failures on the way

A hold that carries current at the transient's start stopped the first step ("timestep too
small", at node ibias) once the decode had changed. The gate and digit holds now start at the
levels of a plain operating point solved just before the transient, so they carry no current.
That extra operating point also renumbered ngspice's plots (the AC runs became ac2 to ac5), so
the bench destroys it before the transient.

## Figures

Phase margins of the stage cells (lowest of the four cases, deg) and the output CM error, from
runs of the loop bench before and after the change:

| corner | pm_amp_deg before / after | pm_cmfb_deg before / after | vocm_err_mv before / after |
|---|---|---|---|
| tt | 82.2 / 81.8 | 84.6 / 85.5 | 3.1 / 132 |
| ss_cold | 84.7 / 84.0 | 73.3 / 71.1 | 1.6 / 14.4 |
| ff_hot | 81.7 / 81.4 | 86.5 / 87.4 | 6.0 / 247 |

The margins barely move. The output CM does: the rebuilt OTAs had ideal loads, while the cells
are loaded by the next stage's comparators, which strobe 0.5 ns before the amplify phase ends
and kick the outputs while the CMFB still senses them. With those strobes held off (a scratch
run at tt) the CM error of stages 2 to 8 fell from 20, 31 and 132 mV to 3.8, 4.1 and 2.8 mV.
Stage 8 is worst because the flash hangs three comparators on its outputs. This is a property
of the circuit, not of the bench, and is still open.

The run takes 15 to 18 minutes at each corner on a shared machine (8 cycles of transient).

## Tail current without a device probe

With stage 1's extraction in place of its schematic, loops stopped on its device probe of the
stage-1 tail current, because the extraction renumbers devices. The tail current is now read
from a copy of the tail device in the testbench, on a supply of its own, with its gate and drain
driven to the voltages of the tail device's own gate (VBP) and drain (the tail node) by B sources,
so nothing loads the stage. At tt (`signoff sim`, one run) the copy gave 163.294 uA, the same as
the device probe in that run.
