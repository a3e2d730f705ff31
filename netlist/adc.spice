* megaron-pipe top: the whole ADC
.subckt adc VINP VINN CLK IBIAS VREFP VREFN VCM RST_N TEST_EN TEST_SEL
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DSEL VALID VDD VSS
xbias IBIAS vbn vbnc vbp vbpc vcmx VDD VSS bias
xclk CLK p1 p1b p1e p1eb s1 p2 p2b p2e p2eb s2 VDD VSS clkgen
* stage 1 samples the input in P1 and amplifies in P2; every stage's FBP/FBN joins its VOP/VON here
x1 VINP VINN r1p r1n r1p r1n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e force fdh fdl dh1 dl1 VDD VSS stage1
* stage 2 samples stage 1's residue in P2 and amplifies in P1
x2 r1p r1n r2p r2n r2p r2n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e dh2 dl2 VDD VSS stage2
x3 r2p r2n r3p r3n r3p r3n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e dh3 dl3 VDD VSS stage_lsb
x4 r3p r3n r4p r4n r4p r4n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e dh4 dl4 VDD VSS stage_lsb
x5 r4p r4n r5p r5n r5p r5n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e dh5 dl5 VDD VSS stage_lsb
x6 r5p r5n r6p r6n r6p r6n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e dh6 dl6 VDD VSS stage_lsb
x7 r6p r6n r7p r7n r7p r7n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p1 p1b p1e p1eb s1 p2 p2b p2e dh7 dl7 VDD VSS stage_lsb
x8 r7p r7n r8p r8n r8p r8n VREFP VREFN VCM vcmx vbn vbnc vbp vbpc p2 p2b p2e p2eb s2 p1 p1b p1e dh8 dl8 VDD VSS stage_lsb
* the flash samples stage 8's residue in P1 and decides at S1, like an odd stage
xflash r8p r8n VREFP VREFN VCM s1 t0 t1 t2 VDD VSS flash2
* estimated wire loads of the digit lines to adc_logic, which runs in a strip beside the stages
* (150 um of met3 at 0.13 fF/um each)
cw_dh1 dh1 VSS 20f
cw_dh2 dh2 VSS 20f
cw_dh3 dh3 VSS 20f
cw_dh4 dh4 VSS 20f
cw_dh5 dh5 VSS 20f
cw_dh6 dh6 VSS 20f
cw_dh7 dh7 VSS 20f
cw_dh8 dh8 VSS 20f
cw_dl1 dl1 VSS 20f
cw_dl2 dl2 VSS 20f
cw_dl3 dl3 VSS 20f
cw_dl4 dl4 VSS 20f
cw_dl5 dl5 VSS 20f
cw_dl6 dl6 VSS 20f
cw_dl7 dl7 VSS 20f
cw_dl8 dl8 VSS 20f
cw_t0 t0 VSS 20f
cw_t1 t1 VSS 20f
cw_t2 t2 VSS 20f
*
* adc_logic by d_cosim: one input vector and one output vector, most significant bit first
* (rtl/adc_logic_cosim.sv). The input bridges switch at VDD/2 with 10 ps delays and no band
* between their levels: a time point inside a band would read as unknown, and 0 -> X -> 1 is two
* rising edges to the logic's flops. The logic sees each digit and clock edge as the transistors
* make it; its outputs rise and fall in 100 ps.
abr [RST_N TEST_EN TEST_SEL t2 t1 t0 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 CLK]
+ [l_rst_n l_test_en l_test_sel l_t2 l_t1 l_t0 l_dh8 l_dh7 l_dh6 l_dh5 l_dh4 l_dh3 l_dh2 l_dh1 l_dl8 l_dl7 l_dl6 l_dl5 l_dl4 l_dl3 l_dl2 l_dl1 l_clk] bridge_in
alogic [l_rst_n l_test_en l_test_sel l_t2 l_t1 l_t0 l_dh8 l_dh7 l_dh6 l_dh5 l_dh4 l_dh3 l_dh2 l_dh1 l_dl8 l_dl7 l_dl6 l_dl5 l_dl4 l_dl3 l_dl2 l_dl1 l_clk]
+ [q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dsel q_valid q_force q_fdh q_fdl] null logic
abo [q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dsel q_valid q_force q_fdh q_fdl]
+ [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DSEL VALID force fdh fdl] bridge_out
.model bridge_in adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic.vvp"]
.ends adc
