# ota: the output common mode sat 9 to 12 mV off VCM because mirror widths differed

**Seen.** With the SC CMFB settled, Vocm was 8.5 mV below VCM at tt; the CMFB control node
sat 8.5 mV below VBP. The mirrors were ratioed by width: W 100 sinks against a W 20 reference,
W 10 bias pfets against W 50 loads and W 200 tails, all single fingers.

**Cause.** The kit's BSIM4 bins and narrow-width terms give a few % more or less current per
um at 10 um than at 100 um (sink 100.6 uA for 100, bias branch 9.93 uA for 10). The CMFB must
make up the imbalance (4 uA), which offsets its gate from VBP and so the output CM from VCM
(Vocm - VCM = V(CMC) - VBP in a settled SC CMFB).

**Fix.** Every mirror family uses one finger width and one current per finger (nf), in the OTA
and in `bias`: nfet sink 5 um at 5 uA, nfet cascode 5 um at 10 uA, pfets 10 um at 5 uA. The
currents then match to 0.1 %; the remaining offset, 1 to 6 mV, is the tail's Vsd (0.3 to 0.86 V
over the corners against the bias pfet's 0.25 V).
