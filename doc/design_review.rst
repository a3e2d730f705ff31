Design review: cases of the second review of the plan
=====================================================

Cases found by reading the plan and the specification (nothing was simulated by the review),
each with what this project did about it.

1. One mismatch seed shared by separate block runs
--------------------------------------------------

Held for the plan. If stage 1, stage 2 and the shared later-stage cell were each simulated as a
block with the same fixed seed, corresponding capacitors of stages of the same topology would
draw the same normalised errors. Stage 2's capacitor error is then a fixed multiple of stage 1's,
and the stage-1 transition DNL, 256 (delta2 - delta1), shrinks from about 0.066 to 0.016 LSB
sigma: the model would pass the 0.6 LSB row on a design whose true worst DNL is higher, and
stages 3 to 8 would share one set of errors.

Rule for the model (not built yet; listed in signoff/pending): each mismatch draw takes its
parameters from one deck that instantiates all eight stages and the flash as separate
instances, so every capacitor and comparator draws its own error; the model's bench checks that
delta1 to delta8 are uncorrelated over the 20 draws.

2. The edge on which FORCE, FDH and FDL change
----------------------------------------------

Held for the plan. Stage 1 amplifies while CLK is low and stage 2 samples that residue until
P2E falls, a clock-generator delay after CLK rises. Logic that changes FDH/FDL at CLK rise, into
a stage that used them directly, would swap stage 1's feedback capacitor and DAC level while
stage 2 is still sampling, and the d_cosim bridge delay would decide the race in simulation.

Fixed: adc_logic changes FORCE, FDH and FDL only at CLK rise (rtl/adc_logic.sv); stage 1
latches them in flip-flops at the rise of its strobe SS, just after CLK falls, and holds them to
the next SS rise (cells/stage1.spice), so they apply to the sample taken in that cycle and stay
still through the whole amplify phase. The logic also carries each sample's test flag down its
pipeline, so the format of each code follows its own sample. tests/test_logic.py runs the
logic against an ideal pipeline that follows the latched force as stage 1 does.
