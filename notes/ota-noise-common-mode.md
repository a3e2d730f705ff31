# ota: the sampled kT/C read 303 uV for 1 pF a side

**Seen.** The noise bench's first stage-1 sampling part, one side doubled in power, gave
303 uV rms where kT/C for 1 pF a side at 85 C is 99 uV differential.

**Cause.** The side's summing-node switch returns to VCMX, whose follower noise lands across
the capacitor on that side; doubling one side counted it as if the two sides' VCMX were
independent. In the ADC both sides share VCMX and it cancels in the difference.

**Fix.** Both sides drawn, and .noise reads their differential capacitor voltage (a noiseless
E source): 90 uV.
