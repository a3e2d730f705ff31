# bias: cascode gate levels moved by 0.2 V across the corners

**Seen.** VBNC from a long diode (W/L 1/8) and VBPC from a W/L 1.1/2 pfet diode left the OTA's
nfet sinks at Vds 0.35, 0.40, 0.45 V (ss -20 C, tt, ff 85 C) and its pfet loads at Vsd 0.30,
0.45, 0.52 V. At tt the pfet cascode had 0.10 V at VCM + 0.35 V and at ss the nfet cascode
0.11 V at VCM - 0.35 V: the swing ends fell out of saturation.

**Cause.** Diodes far from the cascode's length and density have other thresholds and other
mobility and temperature trends; the difference from the cascode's Vgs, which is the mirror
device's Vds, drifted with them.

**Fix.** Diodes of nearly the cascode's length, at a few times its current density: nfet
W/L 0.42/2 at 5 uA, pfet 1.2/1 at 10 uA. Sink Vds 0.27/0.28/0.29 V and load Vsd 0.24/0.27/0.29 V
at ss -20 C/tt/ff 85 C; over every process and -20/85 C, 0.23 to 0.36 V and 0.24 to 0.30 V.
Left: the temperature rise (+0.08 V from -20 to 85 C), which costs the swing's low end at
ss 85 C (50 dB at VCM - 0.35 V; that corner is not in the budget).
