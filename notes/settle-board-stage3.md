# settle: the board and a real stage 3, and an operating point that KLU could not find

The settle testbench runs three chains (d = +1, 0, -1), each stage 1 into stage 2 into a real
stage 3 (stage_lsb), on the board of the whole-ADC testbenches. Each chain's input comes from a
source through 200 ohm a side. Each chain has its own VREFP, VREFN and VCM, each a source
through 10 ohm with 100 nF at the pin, and its own bias cell fed 20 uA with 10 Mohm and 2 pF.
Every digit line carries the 20 fF of netlist/adc.spice. One clkgen behind the board's clock
buffer drives all nine stages. Before this change, stage 1 was driven by E sources, stage 2
was loaded by 0.25 pF in place of stage 3, and the three chains shared ideal references.

**Seen.** With the deck's solver settings unchanged (SPARSE), a run at ss_cold took 19.9 min
of ngspice at -20 C and 25.2 min at 85 C, against about 12 min before. At 85 C the operating
point converged only through ngspice's transient fallback, after dynamic gmin, true gmin and
source stepping had all failed. With KLU alone the 85 C point failed outright (Transient op
failed, timestep too small), and at -20 C it again needed the transient fallback.

**Cause.** The bootstrap capacitors of the feedback switches and the CMFB's switched capacitors
leave nodes with no DC path. In the failed KLU point the CMFB node xcm.b2 of a stage-1 OTA sat
at 35.5 V and the top plate xfan.t of a stage-2 feedback switch at 10.6 V.

**Fix.** `.options klu rshunt=1e12` puts 1 Tohm from every node to ground (at most 1.6 pA a
node). The operating point then converges in dynamic gmin stepping at both temperatures, and a
run takes 10 to 12 min (11.8 min at each temperature with all eight cores busy). At -20 C the
residue errors are those of the SPARSE run without rshunt, and stage 2's sampled level is
within 0.0001 LSB of it. At 85 C the SPARSE run started from the transient fallback's point, so
its last digits differ.

Runs of `signoff sim signoff/megaron.toml settle --corner ss_cold` (schematic cells), error in
LSB of the 10-bit output:

| settings | temperature | error_lsb | d = +1 | d = 0 | d = -1 | samp_err_lsb | ngspice CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| SPARSE | -20 C | 0.0103 | 0.0039 | 0.0103 | -0.0039 | 0.070 | 19.9 min |
| SPARSE | 85 C | 0.0052 | 0.0052 | 0.0038 | -0.0052 | 0.0068 | 25.2 min |
| KLU, rshunt 1e12 | -20 C | 0.0103 | 0.0039 | 0.0103 | -0.0039 | 0.070 | 10.5 min |
| KLU, rshunt 1e12 | 85 C | 0.0041 | 0.0041 | 0.0037 | -0.0041 | 0.0056 | 10.2 min |

The figures before the change were 0.0161 LSB at -20 C and 0.0038 LSB at 85 C (CI). The
settling row stays far inside its 0.25 LSB limit on the schematic. The extraction of stage 1
was not run in this testbench.
