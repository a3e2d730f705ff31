# switch: the VREFP pfet with its n-well on VDD was too weak at slow, cold corners

**Seen.** A pfet of 4 um (L = 0.15), gate at VSS, passing VREFP = 1.11 V at 1.62 V supply:
7.4 kOhm at ss -20 C and 10.8 kOhm at sf -20 C. Meeting the in-loop budget (0.8 ns on stage 1's
0.5 pF, 1.6 kOhm) would have taken about 30 um, 45 um for margin at sf.

**Cause.** With the n-well on VDD the source sits 0.51 V below the body; the body effect adds
to a threshold that is already near 0.7 V cold, leaving about 0.4 V of overdrive from
Vsg = 1.11 V.

**Fix.** The n-well of each VREFP switch is tied to VREFP (its source). No node that switch
meets goes above VREFP by more than a residue overshoot (the sampled inputs and the residues
stay within VCM +/- 0.3 V = VREFP), so the drain junction never conducts. With the body effect
gone, 24 um gives 780 Ohm at sf 1.62 V -20 C (0.39 ns on 0.5 pF) and 200 Ohm at ff 1.98 V 85 C;
stage 2 and stage_lsb use 12 and 6 um. doc/switches.md has the sweep.
