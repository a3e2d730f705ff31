# stage: the settle bench's long-phase reference moved with the shared bias lines

**Seen.** `benches/settle.sp` with its three chains (d = +1, 0, -1) on one bias cell gave
0.099 LSB at ss 1.62 V 85 C (0.005 LSB at -20 C), with the error still shrinking 400 ns into the
held amplify phase. One chain alone on the same bias cell: 0.003 LSB.

**Cause.** Not the stage's settling. Every phase edge kicks the bias lines through the OTAs'
gate-drain capacitance (three stage-1 OTAs of 320 uA here), and the lines recover slowly:
VBN, VBNC, VBP and VBPC were 1.4 to 2.4 mV from their final values at the normal end of
amplify and took about 150 ns to relax once the clock stopped. The OTA's gain follows its bias,
so the residue drifted with them, by 0.1 LSB, and the held phase's "final value" is that of a
bias that has stopped being kicked, not of the clocked steady state.

**Fix.** The bench gives each chain its own bias cell, as one stage 1 with its stage 2 sees it:
0.003 LSB at ss 85 C for the chain that had 0.099. The sensitivity itself belongs to the bias
and OTA blocks: in the ADC one bias cell feeds eight OTAs, four of them switching at each edge;
the recovery time above is for the sine and steps benches to watch.
