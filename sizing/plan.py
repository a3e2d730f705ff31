"""Every device of cells/, with the rule that sizes it and why (read by sizing/size.py).

Analog devices are sized by rules on the tables: current density (equivalent to a gm/ID, which
size.py prints), switch conductance against an Ron*C budget, and capacitance. Logic, drivers and
helper devices are set by drive and the kit's minimum (Fixed), each with its reason. Symmetric
devices (the two sides, the two phases) share an entry written once and named for both.
"""

from rules import Cap, Density, Device, Fixed, Like, Param, Ron

UA = 1e-6
PLAN = []


def add(cell, names, kind, length, rule, reason):
    for name in names.split():
        PLAN.append(Device(cell, name, kind, length, rule, reason))


# ---------------- OTA (cells/ota.spice): ota_fc at k = 1, one 80 uA unit; ota k = 4 (stage 1),
# ota_s2 k = 2, ota_lsb k = 1 multiply every width of ota_fc ----------------
add("ota_fc", "xmt", "p", 1, Density(40 * UA, 0.5e-6), "tail, 40 uA a unit; L 1 for output resistance; 10 um fingers at 5 uA (the bias copies the finger)")
add("ota_fc", "xmi1 xmi2", "p", 0.5, Density(20 * UA, 0.5e-6), "input pair, 20 uA a side a unit, weak inversion for gm/ID; L 0.5 keeps Cgs small on the summing node")
add("ota_fc", "xmn1 xmn2", "n", 2, Density(40 * UA, 1e-6), "folding sinks, 40 uA (input + cascode); L 2: their ro sets half the output resistance")
add("ota_fc", "xmc1 xmc2", "n", 1, Density(20 * UA, 2e-6), "nfet cascodes, 20 uA; fast folding-node pole (near 1 GHz)")
add("ota_fc", "xmp1 xmp2 xmf1 xmf2", "p", 1, Density(10 * UA, 0.5e-6), "pfet loads, 10 uA fixed (VBP) and 10 uA CMFB (CMC) a side; Vdsat 0.12 V")
add("ota_fc", "xmq1 xmq2", "p", 1, Density(20 * UA, 0.5e-6), "pfet cascodes, 20 uA; leave VCM + 0.35 V at ss with Vsd 0.2 V")
add("ota_fc", "xcd1 xcd2", "", 0, Cap(31.25e-15), "31 fF a unit, two MIMs between VOP and VON with their plates crossed: a differential load that narrows the noise bandwidth (notes/ota-noise-bandwidth.md)")
add("ota_cmfb", "xcc1 xcc2", "", 0, Param("cc"), "Cc, from each output to the CMFB node; per OTA size (ota: xcm:cc)")
add("ota_cmfb", "xcs1 xcs2", "", 0, Param("cs"), "Cs, refreshed between VCM and VBP in CK1; per OTA size (ota: xcm:cs)")
add("ota_cmfb", "xa1n xa2n", "n", 0.15, Param("wv"), "TG to VCM, nfet (wv per OTA size)")
add("ota_cmfb", "xa1p xa2p", "p", 0.15, Param("wv", 2), "TG to VCM, pfet twice the nfet")
add("ota_cmfb", "xc1n xc2n", "n", 0.15, Param("wo"), "TG to the output, nfet (wo per OTA size)")
add("ota_cmfb", "xc1p xc2p", "p", 0.15, Param("wo", 2), "TG to the output, pfet twice the nfet")
add("ota_cmfb", "xb1 xb2 xd1 xd2", "n", 0.15, Fixed(1), "bottom plates swing between VBP and CMC (0.4..1.0 V): one nfet, gate at VDD, 0.4 fC of kick")
for cell, k, cc, cs, wv, wo in (("ota", 4, 3.01, 6.92, 4, 8), ("ota_s2", 2, 2.09, 4.85, 2, 4), ("ota_lsb", 1, 1.43, 3.39, 1, 2)):
    where = "stage 1" if k == 4 else "stage 2" if k == 2 else "stages 3 to 8"
    c_c, c_s = 2e-15 * (cc + 0.15) ** 2, 2e-15 * (cs + 0.15) ** 2
    add(cell, "xfc:k", "", 0, Fixed(k), f"{80 * k} uA, {k} units of ota_fc: {where}")
    add(cell, "xcm:cc", "", 0, Cap(c_c), f"Cc {c_c * 1e15:.0f} fF a side ({where}): CMFB loop gain against the load")
    add(cell, "xcm:cs", "", 0, Cap(c_s), f"Cs {c_s * 1e15:.0f} fF a side, about 2.3 Cc: charge error shrinks by Cc/(Cc+Cs) a cycle")
    add(cell, "xcm:wv", "n", 0.15, Fixed(wv), "Ron*Cs below 7 ns at ss -20 C 1.62 V: Cs refreshes in a 95 ns phase")
    add(cell, "xcm:wo", "n", 0.15, Fixed(wo), "output-side Ron*Cs <= 3.4 ns: its pole four times above the CMFB crossover")

# ---------------- bias (cells/bias.spice): every mirror device at its OTA role's finger and density ----------------
add("bias", "xna", "n", 2, Density(20 * UA, 1e-6), "A: IBIAS diode, 20 uA, the sink's density (L 2, 1 uA/um)")
add("bias", "xnca", "n", 1, Density(20 * UA, 2e-6), "A: its low-voltage cascode, the nfet cascode's density")
add("bias", "xnb1", "n", 2, Density(5 * UA, 1e-6), "B': start-up path, 5 uA copy of IBIAS")
add("bias", "xpb1 xpb2", "p", 1, Density(5 * UA, 0.5e-6), "B', B: pfet diode and its copy, 5 uA")
add("bias", "xnb2", "n", 2, Fixed(0.42), "B: VBNC diode, weak (0.42/2, near the cascode's length so it tracks) so VBNC sits 0.28 V above the cascode's Vgs")
add("bias", "xnc1 xnn", "n", 2, Density(20 * UA, 1e-6), "C, N: 20 uA copies; they charge the VBP and VBN lines (8 and 10 pF of OTA gates)")
add("bias", "xncc xncn", "n", 1, Density(20 * UA, 2e-6), "C, N: cascodes at the nfet cascode's density")
add("bias", "xpcc xpa xpn xpnc", "p", 1, Density(20 * UA, 0.5e-6), "C, N: pfet diode, cascode and copy at the pfet load's density, 20 uA")
add("bias", "xnd1", "n", 2, Density(10 * UA, 1e-6), "D: 10 uA copy for VBPC, straight into the VBPC diode")
add("bias", "xpd", "p", 1, Fixed(1.2), "D: VBPC diode, 1.2/1 at 10 uA: Vsg = cascode Vsg + 0.27 V")
add("bias", "xpe xpec", "p", 1, Density(5 * UA, 0.5e-6), "E: 5 uA into the VCMX reference diode")
add("bias", "xnea", "n", 2, Fixed(1), "E: strong-inversion diode, 1/2 at 5 uA (Vov 0.3 V)")
add("bias", "xneb", "n", 1, Fixed(20), "E: follower, 20/1 in weak inversion at 10 uA: VCMX = 0.20 V")
add("bias", "xnes", "n", 2, Density(10 * UA, 1e-6), "E: follower's 10 uA sink, the sink's density")
add("bias", "xcx", "", 0, Fixed(31.5), "VCMX decoupling, 31.5 um square, 2 pF: the reset level of 16 summing nodes")

# ---------------- switches (cells/switches.spice) ----------------
for cell in ("bsw", "bsw2"):
    add(cell, "xcb", "", 0, Param("cw"), "boost capacitor (side cw): charged to VDD while off")
    add(cell, "xmt xmtg", "p", 0.15, Fixed(1), "boost charger and capacitor-to-gate pfets: charge 30..60 fF in well under 1 ns")
    add(cell, "xmz1 xmza xmzb", "", 0.15, Fixed(0.42), "gate control of the capacitor-to-gate pfet: minimum")
    add(cell, "xmb xmin", "n", 0.15, Fixed(1), "bottom plate to VSS while off, to the level while on")
    add(cell, "xmgd", "n", 0.15, Fixed(2), "turn-off cascode: 2 um empties the gate fast (edge stress, notes/switch-stress.md)")
add("bsw", "xmn", "n", 0.15, Param("wn"), "TG nfet, bootstrapped (wn per instance)")
add("bsw", "xmp", "p", 0.15, Param("wp"), "TG pfet (wp per instance)")
add("bsw2", "xmn1 xmn2", "n", 0.15, Param("wn"), "TG nfets, one boost for both")
add("bsw2", "xmp1 xmp2", "p", 0.15, Param("wp"), "TG pfets")
add("tg2", "xmn1 xmn2", "n", 0.15, Param("wn"), "plain TG nfets, gate on EN")
add("tg2", "xmp1 xmp2", "p", 0.15, Param("wp"), "plain TG pfets, gate on ENB")
add("sw_inv", "xn", "n", 0.15, Param("wn"), "inverter nfet (wn per instance)")
add("sw_inv", "xp", "p", 0.15, Param("wp"), "inverter pfet (wp per instance)")
add("sw_nand2", "xpa xpb xna xnb", "", 0.15, Fixed(1), "decode NAND: drives the switch-control inverters")
add("sw_nor2", "xpa xpb", "p", 0.15, Fixed(0.84), "digit NOR, pfets twice the nfets")
add("sw_nor2", "xna xnb", "n", 0.15, Fixed(0.42), "digit NOR, minimum nfets")
add("sw_inv_slow", "xn xp", "", 0.5, Fixed(0.42), "break-before-make delay: L 0.5 um, a clear rises only after the old output has fallen")
for cell in ("sw_nor2_slow", "sw_nor3_slow"):
    add(cell, "xpa xpb xna xnb", "", 0.5, Fixed(0.42), "break-before-make clear of the conflicting outputs: L 0.5 um")
add("sw_nand3", "xpa xpb xpc", "p", 0.15, Fixed(1), "decode NAND3 with the clear: pfets as the NAND2's")
add("sw_nand3", "xna xnb xnc", "n", 0.15, Fixed(2), "decode NAND3, three nfets in series at 2 um (1.5 um made the normal make 7 % slower)")
add("sw_nor3_slow", "xpc xnc", "", 0.5, Fixed(0.42), "break-before-make clear, third input")
add("swctl", "xzn:wn", "n", 0.15, Fixed(0.42), "digit inverter: minimum")
add("swctl", "xzn:wp", "p", 0.15, Fixed(0.84), "digit inverter: pfet twice")
add("swctl", "xfa2:wn xzz2:wn xpp2:wn xmm2:wn", "n", 0.15, Fixed(1), "switch-control drivers: each drives the EN of one to four switch gates")
add("swctl", "xfa2:wp xzz2:wp xpp2:wp xmm2:wp", "p", 0.15, Fixed(2), "switch-control drivers: pfet twice")

# ---------------- stages: capacitors and switches ----------------
UNIT = 0.125e-12
TG = ("nboot", "pplain")
PLAIN = ("nplain", "pplain")
for cell, units, scale in (("stage1", 4, 1), ("stage2", 2, 0.5), ("stage_lsb", 1, 0.25)):
    names = " ".join(f"xc{side}{k}" for side in ("ap", "bp", "an", "bn") for k in range(1, units + 1))
    names = names.replace("xcap", "xcap")
    add(cell, names.replace("xcap", "xcap"), "", 0, Cap(UNIT), "unit MIM of 0.125 pF, each its own instance (mismatch, common centroid)")
    c_side = 2 * units * UNIT
    if cell == "stage1":
        add(cell, "xsp:wn xsn:wn", "n", 0.15, Ron(300, TG, 0.45, 1.25),
            f"sampling TG on {c_side * 1e12:.2g} pF, the moving input: Ron <= 300 ohm over 0.45..1.25 V, Ron*C <= 0.30 ns (budget 0.3)")
        add(cell, "xsp:wp xsn:wp", "p", 0.15, Like("xsp:wn", 1), "TG pfet as wide as the nfet")
        add(cell, "xsp:cw xsn:cw", "", 0, Fixed(8), "boost capacitor: about 3x the two TG gates it lifts")
    else:
        # a held level: 12 time constants of a 95 ns phase for stage 2 (its error counts half at
        # the input), 10 for stages 3 to 8
        steps = {"stage2": 12, "stage_lsb": 10}[cell]
        limit = 95e-9 / steps / (units * UNIT)
        add(cell, "xsp:wn xsn:wn", "n", 0.15, Ron(round(limit, -2), PLAIN, 0.45, 1.25),
            f"plain sampling TG on {units * UNIT * 1e12:.3g} pF, a held level: Ron <= {limit / 1e3:.1f} kohm over 0.45..1.25 V, "
            f"{steps} time constants of 0.6 V in 95 ns (worst near 0.87 V at ss 1.62 V -20 C)")
        add(cell, "xsp:wp xsn:wp", "p", 0.15, Like("xsp:wn", 1), "TG pfet as wide as the nfet: PS and PSB equally loaded, feedthrough of the two edges cancels")
    if cell == "stage1":
        add(cell, "xmxp xmxn", "n", 0.15, Ron(200, ("nplain",), 0.2, 0.2),
            f"summing node to VCMX (0.2 V), gate swing VDD, in the sampling path: Ron <= 200 ohm, {200 * c_side * 1e9:.2f} ns, "
            "leaving the input TG most of the 0.3 ns")
    else:
        add(cell, "xmxp xmxn", "n", 0.15, Fixed({"stage2": 1, "stage_lsb": 0.5}[cell]),
            "summing node to VCMX behind plain TGs: a quarter of the 0.3 ns sizing, because its charge injection splits with "
            "the TGs' level-dependent Ron (4 um put 0.3 mV on stage 2's residue at ss_cold); still under 1 ns on Ca + Cb")
    c_out = {"stage1": 0.6e-12, "stage2": 0.32e-12, "stage_lsb": 0.175e-12}[cell]
    reset = 95e-9 / 5 / c_out
    add(cell, "xsho:wn", "n", 0.15, Ron(round(reset, -2), PLAIN, 0.81, 0.81),
        f"plain TG, OTA outputs to VCM while sampling: Ron <= {reset / 1e3:.0f} kohm at VCM = 0.81 V, 5 time constants in 95 ns on "
        f"{c_out * 1e12:.3g} pF (its own output load, the differential MIMs counted twice); what it leaves only delays the next amplify")
    add(cell, "xsho:wp", "p", 0.15, Like("xsho:wn", 1), "output reset pfet as wide as the nfet")
    fb = {"stage1": 3, "stage2": 1.5, "stage_lsb": 1}[cell]
    add(cell, "xfap:wn xfan:wn xfbp:wn xfbn:wn xva:wn", "n", 0.15, Fixed(fb),
        f"in-loop TGs (feedback, VCM): Ron*C <= tau/10 = 0.8 ns on {units * UNIT * 1e12:.3g} pF")
    add(cell, "xfap:wp xfan:wp xfbp:wp xfbn:wp xva:wp", "p", 0.15, Fixed(fb), "in-loop TG pfet as wide as the nfet")
    add(cell, "xfap:cw xfan:cw xfbp:cw xfbn:cw xva:cw", "", 0, Fixed({"stage1": 6, "stage2": 4.5, "stage_lsb": 4}[cell]), "boost capacitor of the in-loop TGs")
    ref_p = {"stage1": 720, "stage2": 1450, "stage_lsb": 2900}[cell]
    ref_n = {"stage1": 900, "stage2": 1800, "stage_lsb": 3600}[cell]
    add(cell, "xrpp xrpn", "p", 0.15, Ron(ref_p, ("pwell",), 1.11, 1.11),
        f"VREFP switch, n-well on VREFP (no body effect): Ron <= {ref_p} ohm at 1.11 V, {ref_p * units * UNIT * 1e9:.2f} ns in the loop (budget 0.8)")
    add(cell, "xrnp xrnn", "n", 0.15, Ron(ref_n, ("nplain",), 0.51, 0.51),
        f"VREFN switch, gate to VDD: Ron <= {ref_n} ohm at 0.51 V, {ref_n * units * UNIT * 1e9:.2f} ns in the loop (budget 0.8)")
add("stage1", "xmh1 xmh2 xmh3 xmh4 xml1 xml2 xml3 xml4 xmn1 xmn2 xmn3 xmn4", "", 0.15, Fixed(0.42), "force muxes (TGs into logic loads): minimum")
add("s1_dff", "xt1n xt1p xt2n xt2p xt3n xt3p xt4n xt4p", "", 0.15, Fixed(0.42), "flip-flop transmission gates: minimum")

# ---------------- comparator (cells/comparator.spice) and the flash's comparator_f ----------------
for cell in ("comparator", "comparator_f"):
    add(cell, "xib1n", "n", 0.15, Fixed(0.42), "first clock inverter: the only load on the strobe line besides the latch")
    add(cell, "xib1p", "p", 0.15, Fixed(0.84), "first clock inverter, pfet")
    add(cell, "xib2n", "n", 0.15, Fixed(0.84), "second clock inverter: drives the tail fingers and precharge devices")
    add(cell, "xib2p", "p", 0.15, Fixed(1.68), "second clock inverter, pfet")
add("comparator", "xsa xsb", "n", 0.5, Fixed(4), "signal pair, 4 fingers of 1/0.5 um: offset sigma 7.2 mV at the threshold, 5.0 mV balanced, tt (budget 10 mV)")
add("comparator", "xtsa xtsb", "n", 0.15, Fixed(2), "signal tail fingers: 0.5 um per 1 um of input (degeneration: linear branch current)")
add("comparator", "xra xrb", "n", 0.5, Fixed(1.09), "reference pair, a quarter of the signal pair (ratio 1/4), 1.09 um centres the threshold")
add("comparator", "xtra xtrb", "n", 0.15, Fixed(0.545), "reference tail fingers: 0.5 um per 1 um of input")
add("comparator_f", "xsa xsb", "n", 2, Fixed(4), "signal pair, L 2: the reference pair's 0.6 V swing compresses less (17 mV corner spread)")
add("comparator_f", "xra xrb", "n", 2, Fixed(2.054), "reference pair, half the signal pair (ratio 1/2); 2.054 um centres the error over the corners")
add("comparator_f", "xtsa xtsb", "n", 0.3, Fixed(4), "signal tail fingers, as wide as the input, L 0.3 for matching")
add("comparator_f", "xtra xtrb", "n", 0.3, Fixed(2.054), "reference tail fingers, as wide as the reference input, L 0.3")
add("comparator", "xna xnb", "n", 0.15, Fixed(2), "latch nfets, 2 um: their mismatch is the latch's share of the offset (1 um gave 7.2 mV in all)")
add("comparator", "xpa xpb", "p", 0.15, Fixed(1), "latch pfets: regeneration to VDD, light load on the outputs")
add("comparator_f", "xna xnb", "n", 0.3, Fixed(2), "latch nfets 2/0.3: the latch's share of the offset a quarter of the stage comparator's")
add("comparator_f", "xpa xpb", "p", 0.3, Fixed(2), "latch pfets 2/0.3")
for cell in ("comparator", "comparator_f"):
    add(cell, "xca xcb xcc xcd", "p", 0.15, Fixed(0.5), "precharge of outputs and input drains while the clock is low (no memory of the last cycle)")
    add(cell, "xdan xdbn", "n", 0.15, Fixed(0.84), "detection inverters, nfet twice the pfet: low trip, so a metastable latch reads below")
    add(cell, "xdap xdbp", "p", 0.15, Fixed(0.42), "detection inverters, weak pfet")
    add(cell, "xb1an xb1bn", "n", 0.15, Fixed(0.42), "detector buffers, first inverter: minimum, the only load on ya and yb, so the latch's edges stay off xa and xb")
    add(cell, "xb1ap xb1bp", "p", 0.15, Fixed(0.84), "detector buffers, first inverter, pfet twice")
    add(cell, "xb2an xb2bn", "n", 0.15, Fixed(0.42), "detector buffers, second inverter: minimum, drives set or reset (two latch and two clear gates)")
    add(cell, "xb2ap xb2bp", "p", 0.15, Fixed(0.84), "detector buffers, second inverter, pfet twice")
    add(cell, "xrn1 xrn2 xrn3", "n", 0.15, Fixed(0.42), "latch clear, NOR of ckb, set, reset: high from each strobe rise until one side resolves")
    add(cell, "xrp1 xrp2 xrp3", "p", 0.15, Fixed(0.84), "latch clear, series pfets twice the nfets")
    add(cell, "xpn1 xpn2 xpn3 xnn1 xnn2", "n", 0.15, Fixed(0.42), "SR latch, cross-coupled NORs: minimum nfets")
    add(cell, "xpp1 xpp2 xpp3 xnp1 xnp2", "p", 0.15, Fixed(0.84), "SR latch, series pfets twice the nfets")
    add(cell, "xoan xobn", "n", 0.15, Fixed(0.84), "output inverters: 10 fF in 0.1 ns at ss")
    add(cell, "xoap xobp", "p", 0.15, Fixed(1.68), "output inverters, pfet twice")

# ---------------- clkgen (cells/clkgen.spice): phase 1 written, phase 2 the same by name ----------------
CLK_BUF = [("xcb0n xcb1n", "n", 0.15, 0.84, "CLK buffer: each output drives two NAND inputs"),
           ("xcb0p xcb1p", "p", 0.15, 1.68, "CLK buffer, pfet twice")]
PHASE = [  # names of phase 1 (phase 2: 1 -> 2 in the name; the D delays d1, d2 -> d3, d4)
    ("xn1an xn1bn xn1cn", "n", 1.7, 0.42, "Dn: long inverters (L sets the delay): non-overlap >= 2.5 ns at ff, -20 C"),
    ("xn1ap xn1bp xn1cp", "p", 1.7, 0.84, "Dn: long inverters, pfet twice"),
    ("xe1na xe1nb xe1pa xe1pb", "", 0.15, 1, "e1b = NAND(ck, nyoff)"),
    ("xie1n", "n", 0.15, 1, "e1 = not e1b"),
    ("xie1p", "p", 0.15, 2, "e1 = not e1b, pfet"),
    ("xf1na xf1nb xf1pa xf1pb", "", 0.15, 1.5, "f1b = NAND(e1, P1): PxE rises after Px"),
    ("xfe1n xfb1n", "n", 0.15, 6, "PxE and PxEB drivers, 0.4 pF in under 0.45 ns at ss_cold"),
    ("xfe1p xfb1p", "p", 0.15, 18, "PxE and PxEB drivers, pfet three times (rise and fall alike at ss_cold)"),
    ("xme1n", "n", 0.15, 1.5, "PxEB first stage"),
    ("xme1p", "p", 0.15, 4.5, "PxEB first stage, pfet three times"),
    ("xd1an xd1bn", "n", 1.1, 0.42, "D1: long inverters, Px falls 1.24 ns after PxE at ff, -20 C"),
    ("xd1ap xd1bp", "p", 1.1, 0.84, "D1: pfet twice"),
    ("xx1na xx1nb", "n", 0.15, 1, "x1 = NOR(e1, d1) = not Px"),
    ("xx1pa xx1pb", "p", 0.15, 2, "x1 NOR, pfets"),
    ("xpa1n", "n", 0.15, 1.25, "Px driver chain, fan-out about 4 a stage"),
    ("xpa1p", "p", 0.15, 3.75, "Px driver chain, pfet three times"),
    ("xpb1n xqa1n", "n", 0.15, 5, "Px and PxB second stages"),
    ("xpb1p xqa1p", "p", 0.15, 15, "Px and PxB second stages, pfet three times"),
    ("xpf1n xqf1n", "n", 0.15, 20, "Px and PxB final drivers: 1.5 pF in 0.43 ns at ss_cold"),
    ("xpf1p xqf1p", "p", 0.15, 60, "Px and PxB final drivers, pfet three times"),
    ("xd2an xd2bn", "n", 0.75, 0.42, "D2: long inverters, Sx rises 0.60 ns after PxE falls at ff, -20 C"),
    ("xd2ap xd2bp", "p", 0.75, 0.84, "D2: pfet twice"),
    ("xs1na xs1nb xs1pa xs1pb", "", 0.15, 1, "s1b = NAND(ckb, g1)"),
    ("xsa1n", "n", 0.15, 0.42, "Sx driver chain, first stage"),
    ("xsa1p", "p", 0.15, 0.94, "Sx driver chain, first stage pfet"),
    ("xsb1n", "n", 0.15, 1.25, "Sx driver chain, second stage"),
    ("xsb1p", "p", 0.15, 3.75, "Sx driver chain, second stage pfet"),
    ("xsf1n", "n", 0.15, 5, "Sx final driver: 0.3 pF"),
    ("xsf1p", "p", 0.15, 15, "Sx final driver, pfet three times"),
]


def phase2(names):
    out = []
    for name in names.split():
        name = name.replace("xd1", "xd3").replace("xd2", "xd4")
        out.append(name.replace("1", "2") if not name.startswith(("xd3", "xd4")) else name)
    return " ".join(out)


for names, kind, length, width, reason in CLK_BUF:
    add("clkgen", names, kind, length, Fixed(width), reason)
for names, kind, length, width, reason in PHASE:
    add("clkgen", names + " " + phase2(names), kind, length, Fixed(width), reason)
