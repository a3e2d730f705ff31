# Stage 1 layout

import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICE_DIR = os.path.join(ROOT, "build", "devices")
GDS_DIR = os.path.join(ROOT, "build", "gds")

NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
PIN = {MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}
LABEL = {MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

KIND = {"n": "nfet_01v8", "p": "pfet_01v8", "c": "cap_mim_m3_1",
        "pt": "pfet_01v8", "ce": "cap_mim_m3_1"}
# Variants: the input pair takes its gate contact above the channel, and the array's units a
# top-plate contact strip along one edge only (see cap_array)
VARIANT = {"pt": ("top", "topc 1 botc 0"), "ce": ("edge5", "ccov -5")}
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
SLOT_GAP = 1.45


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, w, h):
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ---- contacts and vias ----

def via1(cell, x, y):
    box(cell, VIA1, x, y, 0.15, 0.15)
    box(cell, MET1, x, y, 0.26, 0.32)
    box(cell, MET2, x, y, 0.26, 0.32)


def via2(cell, x, y):
    box(cell, VIA2, x, y, 0.2, 0.2)
    box(cell, MET2, x, y, 0.28, 0.37)
    box(cell, MET3, x, y, 0.38, TRACK_WIDTH)


def via3(cell, x, y):
    box(cell, VIA3, x, y, 0.2, 0.2)
    box(cell, MET3, x, y, 0.4, TRACK_WIDTH)
    box(cell, MET4, x, y, 0.34, 0.34)


def tap(cell, x, y, well):
    box(cell, TAP, x, y, 0.41, 0.41)
    box(cell, NSDM if well else PSDM, x, y, 0.66, 0.66)
    box(cell, LICON, x, y, 0.17, 0.17)
    box(cell, LI, x, y, 0.33, 0.33)
    box(cell, MCON, x, y, 0.17, 0.17)
    box(cell, MET1, x, y, 0.32, 0.32)
    via1(cell, x, y)


# ---- kit devices from Magic ----

def size_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def device_name(kind, w, l):
    suffix = "_" + VARIANT[kind][0] if kind in VARIANT else ""
    return f"{KIND[kind]}_w{size_text(w)}_l{size_text(l)}{suffix}"


class Devices:
    """Device cells drawn by Magic's generators, read back as gdstk cells."""

    def __init__(self):
        self.wanted = {}
        self.cells = {}
        self.recording = False

    def want(self, kind, w, l):
        options = VARIANT[kind][1] if kind in VARIANT else ""
        self.wanted[device_name(kind, w, l)] = (KIND[kind], w, l, options)

    def generate(self):
        os.makedirs(DEVICE_DIR, exist_ok=True)
        missing = {name: spec for name, spec in self.wanted.items()
                   if not os.path.exists(os.path.join(DEVICE_DIR, name + ".gds"))}
        if missing:
            with open(os.path.join(DEVICE_DIR, "devices.txt"), "w") as listing:
                for name, (kind, w, l, options) in sorted(missing.items()):
                    listing.write(f"{name} {kind} {w:.3f} {l:.3f} {options}\n")
            rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic",
                                  "sky130A.magicrc")
            print(f"stage1: Magic draws {len(missing)} device cells", flush=True)
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                            os.path.join(ROOT, "layout", "devices.tcl")],
                           env=dict(os.environ, DEVICE_DIR=DEVICE_DIR), check=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, cwd=DEVICE_DIR)
        for name in self.wanted:
            library = gdstk.read_gds(os.path.join(DEVICE_DIR, name + ".gds"))
            self.cells[name] = [c for c in library.cells if c.name == name][0]

    def get(self, kind, w, l):
        return self.cells[device_name(kind, w, l)]


DEVICES = Devices()


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons
            if (p.layer, p.datatype) == layer]


# ---- leaf cells: one row of devices, one track a net above it ----

class Block:
    """A placed cell with the exit point of each port net."""

    def __init__(self, cell, exits, ports):
        self.cell = cell
        self.exits = exits
        self.ports = ports


def expand(devices):
    """Split multi-finger devices into single-finger slots."""
    slots = []
    for device in devices:
        if device[1] == "c":
            slots.append(device)
            continue
        name, kind, d, g, s, b, w, l, nf = (list(device) + [1])[:9]
        for finger in range(nf):
            first, second = (d, s) if finger % 2 == 0 else (s, d)
            slots.append((f"{name}_{finger}", kind, first, g, second, b, w / nf, l))
    return slots


def channel(cell, drops, order, ports, y_start):
    """Draw one met3 track a net above y_start and drop each terminal onto it."""
    # An empty slot (None) in the order leaves a track free, to space sensitive nets
    nets = []
    for net in order:
        if net is None or net not in nets:
            nets.append(net)
    nets += sorted({net for net, *_ in drops} - set(order))
    track_y = {net: y_start + TRACK_PITCH * (i + 0.5) for i, net in enumerate(nets) if net}
    nets = [net for net in nets if net]
    span = {}
    for net, x, y, layer in drops:
        ty = track_y[net]
        if layer == MET2:
            rect(cell, MET2, x - 0.1, y, x + 0.1, ty)
            via2(cell, x, ty)
        else:
            rect(cell, MET4, x - 0.17, y, x + 0.17, ty)
            via3(cell, x, ty)
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))

    # Place exits as a staircase: the lowest track leaves furthest right, so a parent's
    # riser never crosses a track of this cell.
    right = max(high for low, high in span.values()) + 1.2
    port_nets = [net for net in nets if net in ports]
    exits = {}
    for rank, net in enumerate(reversed(port_nets)):
        x = right + TRACK_PITCH * rank
        exits[net] = (x, track_y[net])
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    for net, (low, high) in span.items():
        if high - low < 1.0:
            high = low + 1.0
        rect(cell, MET3, low - 0.2, track_y[net] - TRACK_WIDTH / 2,
             high + 0.2, track_y[net] + TRACK_WIDTH / 2)
    channel.span = span
    return exits, track_y


def leaf(name, ports, devices, order=(), below=()):
    """One row of kit devices, each terminal dropped straight onto its net's track. Nets in
    below take tracks under the row, lowest first, the nearest to the row a whole number of
    pitches under the lowest track above; a net that has a track above too is dropped both
    ways."""
    cell = gdstk.Cell(name)
    if DEVICES.recording:
        for slot in expand(devices):
            DEVICES.want(slot[1], *((slot[4], slot[4]) if slot[1] == "c" else slot[6:8]))
        return Block(cell, {port: (0, 0) for port in ports}, ports)
    drops = []
    x0 = -SLOT_GAP
    well = None
    well_end = 0.0
    for slot in expand(devices):
        if slot[1] == "c":
            _, _, top, bottom, side = slot
            device = DEVICES.get("c", side, side)
            x0 += SLOT_GAP
            (bx0, by0), (bx1, by1) = device.bounding_box()
            ox, oy = x0 - bx0, -(by0 + by1) / 2
            cell.add(gdstk.Reference(device, (ox, oy)))
            plates = sorted(shapes(device, MET4), key=lambda r: r[0][0])
            for (px0, py0), (px1, py1), net in ((*plates[0], top), (*plates[1], bottom)):
                drops.append((net, ox + (px0 + px1) / 2, oy + py1 - 0.3, MET4))
            x0 = ox + bx1
            well = None
            continue

        _, kind, d, g, s, b, w, l = slot
        # Slots of one kind sit close; pfets on one body share their n-well
        x0 += 0.35 if (kind[0], b) == well else SLOT_GAP
        device = DEVICES.get(kind, w, l)
        (dx0, dy0), (dx1, dy1) = shapes(device, (65, 20))[0]
        metal = shapes(device, MET1)
        outside = [r for r in metal if r[1][1] <= dy0 + 0.1 or r[0][1] >= dy1 - 0.1]
        strips = sorted([r for r in metal if r not in outside], key=lambda r: r[0][0])
        gate = outside[0]
        x_tap, x_gate = x0 + 0.3, x0 + 0.9
        ox = x_gate + 0.45 - (strips[0][0][0] + strips[0][1][0]) / 2
        oy = -(dy0 + dy1) / 2
        cell.add(gdstk.Reference(device, (ox, oy)))

        tap(cell, x_tap, 0, kind[0] == "p")
        drops.append((b, x_tap, 0, MET2))
        gy = oy + (gate[0][1] + gate[1][1]) / 2
        rect(cell, MET1, x_gate - 0.13, oy + gate[0][1], ox + gate[1][0], oy + gate[1][1])
        via1(cell, x_gate, gy)
        drops.append((g, x_gate, gy, MET2))
        for strip, net in zip(strips, (d, s)):
            sx = ox + (strip[0][0] + strip[1][0]) / 2
            via1(cell, sx, 0)
            drops.append((net, sx, 0, MET2))
        if kind[0] == "p":
            y_low = min(oy + dy0 - 0.18, -0.45)
            y_high = max(oy + dy1 + 0.18, 0.45)
            well_start = x_tap - 0.385 if well != (kind[0], b) else well_end
            rect(cell, NWELL, well_start, y_low, ox + dx1 + 0.18, y_high)
            well_end = ox + dx1 + 0.18
        well = (kind[0], b)
        x0 = ox + dx1 + 0.18

    # Tracks keep 1.2 um from a MIM's bottom plate (capm.2b)
    (_, bottom), (_, top) = cell.bounding_box()
    clearance = 1.3 if any(slot[1] == "c" for slot in devices) else 0.6
    under = [drop for drop in drops if drop[0] in below]
    drops = [drop for drop in drops if drop[0] not in below or drop[0] in order]
    exits, track_y = channel(cell, drops, order, ports, top + clearance)
    span = dict(channel.span)
    if under:
        lowest = min(track_y.values())
        steps = math.ceil((lowest - bottom + clearance + TRACK_PITCH * (len(below) - 0.5))
                          / TRACK_PITCH)
        _, under_y = channel(cell, under, list(below), (),
                             lowest - (steps + len(below) - 1) * TRACK_PITCH - TRACK_PITCH / 2)
        track_y.update(under_y)
        span.update(channel.span)
    block = Block(cell, exits, ports)
    block.track_y = track_y
    block.span = span
    return block


# ---- parent cells: children in a row, one track a net above them ----

def parent(name, ports, children, order=(), gap=2.0, space=None):
    """Children side by side; each child port rises on met4 to its net's track. A child
    given with a third item True is mirrored left to right; space maps a child's index to
    extra room before it."""
    cell = gdstk.Cell(name)
    if any(child[0].cell.bounding_box() is None for child in children):
        return Block(cell, {port: (0, 0) for port in ports}, ports)
    drops = []
    placed = []
    x0 = 0.0
    top = 0.0
    for index, (block, nets, *mirror) in enumerate(children):
        x0 += (space or {}).get(index, 0.0)
        (bx0, by0), (bx1, by1) = block.cell.bounding_box()
        flip = bool(mirror and mirror[0])
        if flip:
            ox, oy = x0 + bx1, -by0
            cell.add(gdstk.Reference(block.cell, (ox, oy), rotation=3.141592653589793,
                                     x_reflection=True))
        else:
            ox, oy = x0 - bx0, -by0
            cell.add(gdstk.Reference(block.cell, (ox, oy)))
        placed.append((ox, oy))
        for port, net in zip(block.ports, nets.split()):
            ex, ey = block.exits[port]
            x = ox - ex if flip else ox + ex
            via3(cell, x, oy + ey)
            drops.append((net, x, oy + ey, MET4))
        x0 += (bx1 - bx0) + gap
        top = max(top, oy + by1)
    exits, track_y = channel(cell, drops, order, ports, top + 0.6)
    block = Block(cell, exits, ports)
    block.track_y = track_y
    block.placed = placed
    return block


def stack(name, ports, children, order=(), gap=2.0, space=None):
    """Children stacked bottom to top. Each child's exits are carried right, past every child
    above it, so its risers climb beside the upper children to the tracks on top. space maps a
    child's index to extra room below it."""
    cell = gdstk.Cell(name)
    if any(block.cell.bounding_box() is None for block, _ in children):
        return Block(cell, {port: (0, 0) for port in ports}, ports)
    placed = []
    y0 = 0.0
    for index, (block, nets) in enumerate(children):
        y0 += (space or {}).get(index, 0.0)
        (bx0, by0), (bx1, by1) = block.cell.bounding_box()
        ox, oy = -bx0, y0 - by0
        cell.add(gdstk.Reference(block.cell, (ox, oy)))
        placed.append((block, nets, ox, oy, ox + bx1))
        y0 = oy + by1 + gap

    drops = []
    right = 0.0
    for block, nets, ox, oy, edge in reversed(placed):
        start = max(right + 1.5, edge) if right else edge
        exits = sorted(((block.exits[port], net) for port, net in zip(block.ports, nets.split())),
                       key=lambda item: item[0][0])
        for i, ((ex, ey), net) in enumerate(exits):
            x = start + TRACK_PITCH * i if right else ex
            if right:
                rect(cell, MET3, ox + ex - 0.2, oy + ey - TRACK_WIDTH / 2,
                     x + 0.2, oy + ey + TRACK_WIDTH / 2)
            via3(cell, x, oy + ey)
            drops.append((net, x, oy + ey, MET4))
        right = max(right, edge, max(d[1] for d in drops[-len(exits):]) + 0.5)
    (_, _), (_, top) = cell.bounding_box()
    exits, track_y = channel(cell, drops, order, ports, top + 0.6)
    block = Block(cell, exits, ports)
    block.placed = [(ox, oy) for _, _, ox, oy, _ in placed]
    return block


def labelled(block, name):
    """A top cell that holds one block and labels its ports on their tracks."""
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(block.cell))
    for port in block.ports:
        x, y = block.exits[port]
        box(top, PIN[MET3], x, y, 0.3, 0.3)
        top.add(gdstk.Label(port, (x, y), layer=LABEL[MET3][0], texttype=LABEL[MET3][1]))
    return top


def write(top, path):
    library = gdstk.Library("stage1", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    print(f"stage1: wrote {os.path.relpath(path, ROOT)}", flush=True)


# ---- switches ----

def tg2(name, wn, wp):
    return leaf(name, "A Y1 Y2 EN ENB VDD VSS".split(), [
        ("mn1", "n", "A", "EN", "Y1", "VSS", wn, 0.15),
        ("mp1", "p", "A", "ENB", "Y1", "VDD", wp, 0.15),
        ("mn2", "n", "A", "EN", "Y2", "VSS", wn, 0.15),
        ("mp2", "p", "A", "ENB", "Y2", "VDD", wp, 0.15),
    ])


def boost(cw):
    """The bootstrap of bsw and bsw2: capacitor, charger and gate helpers."""
    return [
        ("cb", "c", "T", "B", cw),
        ("mt", "p", "T", "G", "VDD", "T", 1, 0.15),
        ("mtg", "p", "G", "Z", "T", "T", 1, 0.15),
        ("mz1", "p", "Z", "EN", "VDD", "VDD", 0.42, 0.15),
        ("mza", "n", "Z", "EN", "B", "VSS", 0.42, 0.15),
        ("mzb", "n", "Z", "G", "B", "VSS", 0.42, 0.15),
        ("mb", "n", "B", "ENB", "VSS", "VSS", 1, 0.15),
        ("min", "n", "B", "G", "A", "VSS", 1, 0.15),
        ("mgd", "n", "G", "VDD", "EN", "VSS", 2, 0.15),
    ]


def bsw(name, wn, wp, cw):
    return leaf(name, "A Y EN ENB VDD VSS".split(), boost(cw) + [
        ("mn", "n", "A", "G", "Y", "VSS", wn, 0.15),
        ("mp", "p", "A", "ENB", "Y", "VDD", wp, 0.15),
    ])


def bsw2(name, wn, wp, cw):
    return leaf(name, "A Y1 Y2 EN ENB VDD VSS".split(), boost(cw) + [
        ("mn1", "n", "A", "G", "Y1", "VSS", wn, 0.15),
        ("mp1", "p", "A", "ENB", "Y1", "VDD", wp, 0.15),
        ("mn2", "n", "A", "G", "Y2", "VSS", wn, 0.15),
        ("mp2", "p", "A", "ENB", "Y2", "VDD", wp, 0.15),
    ])


# ---- logic gates, flattened into the blocks that use them ----

def inv(tag, a, y, wn=0.42, wp=0.84):
    return [(tag + "n", "n", y, a, "VSS", "VSS", wn, 0.15),
            (tag + "p", "p", y, a, "VDD", "VDD", wp, 0.15)]


def nand2(tag, a, b, y):
    return [(tag + "pa", "p", y, a, "VDD", "VDD", 1, 0.15),
            (tag + "pb", "p", y, b, "VDD", "VDD", 1, 0.15),
            (tag + "na", "n", y, a, tag + "_n1", "VSS", 1, 0.15),
            (tag + "nb", "n", tag + "_n1", b, "VSS", "VSS", 1, 0.15)]


def nor2(tag, a, b, y):
    return [(tag + "pa", "p", tag + "_p1", a, "VDD", "VDD", 0.84, 0.15),
            (tag + "pb", "p", y, b, tag + "_p1", "VDD", 0.84, 0.15),
            (tag + "na", "n", y, a, "VSS", "VSS", 0.42, 0.15),
            (tag + "nb", "n", y, b, "VSS", "VSS", 0.42, 0.15)]


def nand3(tag, a, b, c, y):
    return [(tag + "pa", "p", y, a, "VDD", "VDD", 1, 0.15),
            (tag + "pb", "p", y, b, "VDD", "VDD", 1, 0.15),
            (tag + "pc", "p", y, c, "VDD", "VDD", 1, 0.15),
            (tag + "na", "n", y, a, tag + "_n1", "VSS", 2, 0.15),
            (tag + "nb", "n", tag + "_n1", b, tag + "_n2", "VSS", 2, 0.15),
            (tag + "nc", "n", tag + "_n2", c, "VSS", "VSS", 2, 0.15)]


def slow_nor(tag, inputs, y):
    """The clear gates: L = 0.5 um; one input is an inverter."""
    devices = []
    node = "VDD"
    for i, a in enumerate(inputs):
        drain = y if i == len(inputs) - 1 else f"{tag}_p{i + 1}"
        devices.append((f"{tag}p{i}", "p", drain, a, node, "VDD", 0.42, 0.5))
        devices.append((f"{tag}n{i}", "n", y, a, "VSS", "VSS", 0.42, 0.5))
        node = drain
    return devices


def tgate(tag, a, y, en, enb, w=0.42):
    return [(tag + "n", "n", a, en, y, "VSS", w, 0.15),
            (tag + "p", "p", a, enb, y, "VDD", w, 0.15)]


def swctl(name):
    return leaf(name, "DH DL DLN PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS".split(),
                nor2("z", "DH", "DLN", "zd") + nor2("m", "DH", "DL", "md")
                + inv("zn", "zd", "zdn")
                + slow_nor("cf", ["ZZ"], "fcl") + slow_nor("cz", ["FA", "PP", "MM"], "zcl")
                + slow_nor("cp", ["ZZ", "MM"], "pcl") + slow_nor("cm", ["ZZ", "PP"], "mcl")
                + nand3("fa", "PA", "zdn", "fcl", "FAB") + nand3("zz", "PA", "zd", "zcl", "ZZB")
                + nand3("pp", "PA", "DH", "pcl", "PPB") + nand3("mm", "PA", "md", "mcl", "MMB")
                + inv("fa2", "FAB", "FA", 1, 2) + inv("zz2", "ZZB", "ZZ", 1, 2)
                + inv("pp2", "PPB", "PP", 1, 2) + inv("mm2", "MMB", "MM", 1, 2))


def dff(name):
    """Q and QB climb the stage's height side by side; a supply between them keeps QB light
    enough for the slave's small TG to flip it within one strobe at ss_cold."""
    return leaf(name, "D CK Q QB VDD VSS".split(),
                inv("i0", "CK", "ckb")
                + tgate("t1", "D", "m1", "ckb", "CK")
                + inv("i1", "m1", "m2") + inv("i2", "m2", "m3")
                + tgate("t2", "m3", "m1", "CK", "ckb")
                + tgate("t3", "m2", "QB", "CK", "ckb")
                + inv("i3", "QB", "Q") + inv("i4", "Q", "s3")
                + tgate("t4", "s3", "QB", "ckb", "CK"),
                order=["Q", "VDD", "QB", "VSS", "D", "CK"])


def mux(name):
    """Digit muxes: the latched FDH/FDL when forced, else the comparators. VSS runs between
    fq and fqb, as in the flip-flop."""
    return leaf(name, "fq fqb hq lq lqb chp clp cln DH DL dln VDD VSS".split(),
                tgate("h1", "DH", "hq", "fq", "fqb") + tgate("h3", "DH", "chp", "fqb", "fq")
                + tgate("l1", "DL", "lq", "fq", "fqb") + tgate("l3", "DL", "clp", "fqb", "fq")
                + tgate("n1", "dln", "lqb", "fq", "fqb") + tgate("n3", "dln", "cln", "fqb", "fq"),
                order="DH DL VDD chp cln clp dln fq VSS fqb hq lq lqb".split())


def references(name):
    """Reference and summing-node switches, kept apart so no digit line runs beside xp, xn."""
    if name == "s1_pse_core":
        return leaf(name, "xp xn PSE VCMX VSS".split(), [
            ("mxp", "n", "xp", "PSE", "VCMX", "VSS", 8, 0.15),
            ("mxn", "n", "xn", "PSE", "VCMX", "VSS", 8, 0.15),
        ])
    return leaf(name, "bp bn PPB MMB MM PP VREFP VREFN VSS".split(), [
        ("rnp", "n", "bp", "MM", "VREFN", "VSS", 4, 0.15),
        ("rnn", "n", "bn", "PP", "VREFN", "VSS", 4, 0.15),
        ("rpp", "p", "bp", "PPB", "VREFP", "VREFP", 24, 0.15),
        ("rpn", "p", "bn", "MMB", "VREFP", "VREFP", 24, 0.15),
    ])


# ---- comparator ----

def comparator(name):
    """The devices on da (signal side A) sit left, their twins on db mirrored right, the clock
    and output latch between."""
    side_a = [
        ("sa", "n", "da", "VIP", "sa", "VSS", 4, 0.5, 4),
        ("tsa", "n", "sa", "ck", "VSS", "VSS", 2, 0.15, 4),
        ("rb", "n", "da", "VRN", "rb", "VSS", 1.09, 0.5),
        ("trb", "n", "rb", "ck", "VSS", "VSS", 0.545, 0.15),
        ("na", "n", "xa", "xb", "da", "VSS", 2, 0.15),
        ("dan", "n", "ya", "xa", "VSS", "VSS", 0.84, 0.15),
        ("b1an", "n", "setb", "ya", "VSS", "VSS", 0.42, 0.15),
        ("pa", "p", "xa", "xb", "VDD", "VDD", 1, 0.15),
        ("ca", "p", "xa", "ck", "VDD", "VDD", 0.5, 0.15),
        ("cc", "p", "da", "ck", "VDD", "VDD", 0.5, 0.15),
        ("dap", "p", "ya", "xa", "VDD", "VDD", 0.42, 0.15),
        ("b1ap", "p", "setb", "ya", "VDD", "VDD", 0.84, 0.15),
    ]
    side_b = [
        ("sb", "n", "db", "VIN", "sb", "VSS", 4, 0.5, 4),
        ("tsb", "n", "sb", "ck", "VSS", "VSS", 2, 0.15, 4),
        ("ra", "n", "db", "VRP", "ra", "VSS", 1.09, 0.5),
        ("tra", "n", "ra", "ck", "VSS", "VSS", 0.545, 0.15),
        ("nb", "n", "xb", "xa", "db", "VSS", 2, 0.15),
        ("dbn", "n", "yb", "xb", "VSS", "VSS", 0.84, 0.15),
        ("b1bn", "n", "resetb", "yb", "VSS", "VSS", 0.42, 0.15),
        ("pb", "p", "xb", "xa", "VDD", "VDD", 1, 0.15),
        ("cb", "p", "xb", "ck", "VDD", "VDD", 0.5, 0.15),
        ("cd", "p", "db", "ck", "VDD", "VDD", 0.5, 0.15),
        ("dbp", "p", "yb", "xb", "VDD", "VDD", 0.42, 0.15),
        ("b1bp", "p", "resetb", "yb", "VDD", "VDD", 0.84, 0.15),
    ]
    middle = [
        ("ib1n", "n", "ckb", "CLK", "VSS", "VSS", 0.42, 0.15),
        ("ib2n", "n", "ck", "ckb", "VSS", "VSS", 0.84, 0.15),
        ("b2an", "n", "set", "setb", "VSS", "VSS", 0.42, 0.15),
        ("b2bn", "n", "reset", "resetb", "VSS", "VSS", 0.42, 0.15),
        ("rn1", "n", "clr", "ckb", "VSS", "VSS", 0.42, 0.15),
        ("rn2", "n", "clr", "set", "VSS", "VSS", 0.42, 0.15),
        ("rn3", "n", "clr", "reset", "VSS", "VSS", 0.42, 0.15),
        ("pn1", "n", "p", "reset", "VSS", "VSS", 0.42, 0.15),
        ("pn2", "n", "p", "clr", "VSS", "VSS", 0.42, 0.15),
        ("pn3", "n", "p", "n", "VSS", "VSS", 0.42, 0.15),
        ("nn1", "n", "n", "set", "VSS", "VSS", 0.42, 0.15),
        ("nn2", "n", "n", "p", "VSS", "VSS", 0.42, 0.15),
        ("oan", "n", "OP", "n", "VSS", "VSS", 0.84, 0.15),
        ("obn", "n", "ON", "p", "VSS", "VSS", 0.84, 0.15),
        ("ib1p", "p", "ckb", "CLK", "VDD", "VDD", 0.84, 0.15),
        ("ib2p", "p", "ck", "ckb", "VDD", "VDD", 1.68, 0.15),
        ("b2ap", "p", "set", "setb", "VDD", "VDD", 0.84, 0.15),
        ("b2bp", "p", "reset", "resetb", "VDD", "VDD", 0.84, 0.15),
        ("rp1", "p", "r1", "ckb", "VDD", "VDD", 0.84, 0.15),
        ("rp2", "p", "r2", "set", "r1", "VDD", 0.84, 0.15),
        ("rp3", "p", "clr", "reset", "r2", "VDD", 0.84, 0.15),
        ("pp1", "p", "p1", "n", "VDD", "VDD", 0.84, 0.15),
        ("pp2", "p", "p2", "clr", "p1", "VDD", 0.84, 0.15),
        ("pp3", "p", "p", "reset", "p2", "VDD", 0.84, 0.15),
        ("np1", "p", "n1", "p", "VDD", "VDD", 0.84, 0.15),
        ("np2", "p", "n", "set", "n1", "VDD", 0.84, 0.15),
        ("oap", "p", "OP", "n", "VDD", "VDD", 1.68, 0.15),
        ("obp", "p", "ON", "p", "VDD", "VDD", 1.68, 0.15),
    ]
    # Each twin pair shares neighbouring tracks, so both risers have the same length; the
    # latch nodes take the lowest pair, where the risers are shortest
    order = []
    for a, b in (("xa", "xb"), ("da", "db"), ("ya", "yb"), ("setb", "resetb"), ("sa", "sb"),
                 ("rb", "ra"), ("VIP", "VIN"), ("VRN", "VRP")):
        order += [a, b, None]
    order += spaced("ck ckb CLK clr set reset r1 r2 p1 p2 n1 n p OP ON VDD VSS".split())
    return leaf(name, "VIP VIN VRP VRN CLK OP ON VDD VSS".split(),
                side_a + middle + side_b[::-1], order=order)


# ---- OTA ----

# The input pair's gate tracks leave from the row's left end straight to the capacitor array.
# VIP's is the lowest above the row and VIN's runs under it, so no gate riser of one side
# passes the other side's track. A gate's coupling to its own drain acts as extra feedback
# through the cascode and lowered the residue gain, so each gate track runs beside the other
# side's drain instead (fn1 gets a second track under the row, next to VIN's) and balances it.
INPUT_ORDER = ["VIP", "fn2", None, None, "fn1", None, "tail"]
INPUT_BELOW = ["VIN", None, "fn1"]


def pairs(first, second, count):
    """Two matched devices, finger by finger (ABAB), one finger a slot."""
    devices = []
    for i in range(count):
        devices.append((f"{first[0]}_{i}",) + first[1:])
        devices.append((f"{second[0]}_{i}",) + second[1:])
    return devices


def spaced(nets):
    """A free track between neighbours."""
    order = []
    for net in nets:
        order += [net, None]
    return order


def ota_fc(name, k):
    """Folded cascode, one row a device group, the input pair on top. The block's inputs
    attribute holds the left ends of the VIP and VIN tracks."""
    ports = "VOP VON CMC VBN VBNC VBP VBPC VDDT VDD VSS".split()
    rows = [
        ("sink", "fn1 fn2 VBN VSS", pairs(("mn1", "n", "fn1", "VBN", "VSS", "VSS", 5, 2),
                                          ("mn2", "n", "fn2", "VBN", "VSS", "VSS", 5, 2), 4 * k)),
        ("sink", "fn1 fn2 VBN VSS", pairs(("mn1", "n", "fn1", "VBN", "VSS", "VSS", 5, 2),
                                          ("mn2", "n", "fn2", "VBN", "VSS", "VSS", 5, 2), 4 * k)),
        ("cascode", "fn1 fn2 VON VOP VBNC VSS",
         pairs(("mc1", "n", "VON", "VBNC", "fn1", "VSS", 5, 1),
               ("mc2", "n", "VOP", "VBNC", "fn2", "VSS", 5, 1), 2 * k)
         + [("cd1", "c", "VOP", "VON", 7.755), ("cd2", "c", "VON", "VOP", 7.755)]),
        ("load", "pn1 pn2 VBP CMC VDD",
         pairs(("mp1", "p", "pn1", "VBP", "VDD", "VDD", 10, 1),
               ("mp2", "p", "pn2", "VBP", "VDD", "VDD", 10, 1), 2 * k)
         + pairs(("mf1", "p", "pn1", "CMC", "VDD", "VDD", 10, 1),
                 ("mf2", "p", "pn2", "CMC", "VDD", "VDD", 10, 1), 2 * k)),
        ("pcascode", "pn1 pn2 VON VOP VBPC VDD",
         pairs(("mq1", "p", "VON", "VBPC", "pn1", "VDD", 10, 1),
               ("mq2", "p", "VOP", "VBPC", "pn2", "VDD", 10, 1), 4 * k)),
        ("tail", "tail VBP VDDT VDD",
         [(f"mt_{i}", "p", "tail", "VBP", "VDDT", "VDD", 10, 1) for i in range(8 * k)]),
        # Each gate riser is short and off the tail well: VIP's devices take their gate
        # contact above the channel, VIN's below. VIP's put the source strip, not the drain,
        # beside the gate strap.
        ("input", "fn1 fn2 tail",
         pairs(("mi1", "pt", "tail", "VIP", "fn1", "tail", 10, 0.5),
               ("mi2", "p", "fn2", "VIN", "tail", "tail", 10, 0.5), 4 * k)),
    ]
    # In the cascode rows the outputs run between their own sources, away from the bias gate
    orders = {"cascode": ["VBNC", None, "fn1", None, "VON", None, "VOP", None, "fn2", None],
              "pcascode": ["VBPC", None, "pn1", None, "VON", None, "VOP", None, "pn2", None],
              "input": INPUT_ORDER}
    children = []
    for i, (role, nets, devices) in enumerate(rows):
        net_list = nets.split()
        order = orders.get(role, spaced(net_list))
        below = INPUT_BELOW if role == "input" else []
        children.append((leaf(f"{name}_{role}{i}", net_list, devices, order=order,
                              below=below), nets))
    # Outputs sit either side of CMC (the sense is symmetric), two free tracks from the
    # high-impedance bias lines. VIN's track under the input row keeps 3 um more from the
    # tail row's tracks.
    order = (["VSS", "VDD", None, None, "VOP", "CMC", "VON", None, None]
             + spaced("VBN VBNC VBP VBPC VDDT tail fn1 fn2 pn1 pn2".split()))
    block = stack(name, ports, children, order=order, space={len(rows) - 1: 3.0})
    block.inputs = {}
    if block.cell.bounding_box() is not None:
        row = children[-1][0]
        ox, oy = block.placed[-1]
        for net in ("VIP", "VIN"):
            block.inputs[net] = (ox + row.span[net][0] - 0.2, oy + row.track_y[net])
    return block


def ota_cmfb(name, cc, cs, wv, wo):
    return leaf(name, "FBP FBN CMC VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS".split(), [
        ("cc1", "c", "CMC", "FBP", cc),
        ("cc2", "c", "CMC", "FBN", cc),
        ("cs1", "c", "b1", "t1", cs),
        ("cs2", "c", "b2", "t2", cs),
        ("a1n", "n", "t1", "CK1", "VCM", "VSS", wv, 0.15),
        ("a2n", "n", "t2", "CK1", "VCM", "VSS", wv, 0.15),
        ("b1", "n", "b1", "CK1", "VBP", "VSS", 1, 0.15),
        ("b2", "n", "b2", "CK1", "VBP", "VSS", 1, 0.15),
        ("c1n", "n", "t1", "CK2", "FBP", "VSS", wo, 0.15),
        ("c2n", "n", "t2", "CK2", "FBN", "VSS", wo, 0.15),
        ("d1", "n", "b1", "CK2E", "CMC", "VSS", 1, 0.15),
        ("d2", "n", "b2", "CK2E", "CMC", "VSS", 1, 0.15),
        ("a1p", "p", "t1", "CK1B", "VCM", "VDD", 2 * wv, 0.15),
        ("a2p", "p", "t2", "CK1B", "VCM", "VDD", 2 * wv, 0.15),
        ("c1p", "p", "t1", "CK2B", "FBP", "VDD", 2 * wo, 0.15),
        ("c2p", "p", "t2", "CK2B", "FBN", "VDD", 2 * wo, 0.15),
    ], order=["FBP", "CMC", "FBN", None, None] + spaced("VBP VCM t1 t2 b1 b2".split()))


def ota(name):
    """The folded cascode left of its CMFB; the inputs attribute gives the left ends of the
    VIP and VIN tracks, which are no ports."""
    fc = ota_fc("s1_ota_fc_core", 4)
    block = parent(name, "VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS".split(), [
        (fc, "VOP VON cmc VBN VBNC VBP VBPC VDD VDD VSS"),
        (ota_cmfb("s1_ota_cmfb_core", 3.01, 6.92, 4, 8),
         "FBP FBN cmc VCM VBP CK1 CK1B CK2 CK2B CK2E VDD VSS"),
    ], order=["VSS", "VDD", None, None, "VOP", None, "VON", None, None, "FBP", "cmc", "FBN",
              None, None] + spaced("VBN VBNC VBP VBPC VCM".split()))
    block.inputs = {}
    if block.cell.bounding_box() is not None:
        ox, oy = block.placed[0]
        block.inputs = {net: (ox + x, oy + y) for net, (x, y) in fc.inputs.items()}
    return block


# ---- capacitor array ----

def cap_array(name, side=7.76, spacing=6):
    """Unit MIMs of both sides, common-centroid, dummies around, under a grounded met5 shield.

    The N half is drawn once and mirrored for the P half, which faces the OTA. xp and xn
    take the lowest tracks, spacing pitches apart. Each unit's top plate is contacted along
    one edge only (the generator's ccov), so little met4 of the summing node lies under the
    shield. Each unit's plate and bottom-plate
    strip rise in the gap beside its column; lower rows take the outer risers, so no riser
    crosses another unit's stub.
    """
    ports = "xp xn ap bp an bn VSS".split()
    if DEVICES.recording:
        DEVICES.want("ce", side, side)
        return Block(gdstk.Cell(name), {port: (0, 0) for port in ports}, ports)
    unit = DEVICES.get("ce", side, side)
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    plate, strip = sorted(shapes(unit, MET4), key=lambda r: r[0][0])
    rows, columns = 2, 4
    pitch_y = (uy1 - uy0) + 1.3
    # The outer riser keeps 3 um from the next column's plate, which would otherwise load
    # the three inner strips of a row but not the fourth
    gap = 0.6 + 2 * rows * TRACK_PITCH + 2.5
    pattern = ["abba", "baab"]

    # Column centres of the N half, dummy column first; the P half mirrors them about x = 0
    width = ux1 - ux0
    centres = []
    x = -(ux1 + gap + 0.2)
    for column in range(columns):
        centres.insert(0, x)
        x -= width + gap
    dummy_x = centres[0] - width - 1.5
    half = gdstk.Cell(name + "_half")
    drops = []

    def place(cx, cy, dummy):
        half.add(gdstk.Reference(unit, (cx, cy)))
        if dummy:
            rect(half, MET4, cx + plate[1][0] - 0.3, cy - 0.17, cx + strip[0][0] + 0.3, cy + 0.17)
            box(half, MET4, cx + (plate[0][0] + plate[1][0]) / 2, cy, 1.2, 1.2)
            box(half, VIA4, cx + (plate[0][0] + plate[1][0]) / 2, cy, 0.8, 0.8)

    for row in range(-1, rows + 1):
        cy = row * pitch_y
        place(dummy_x, cy, True)
        for column, cx in enumerate(centres):
            if row in (-1, rows):
                place(cx, cy, True)
                continue
            place(cx, cy, False)
            riser = cx + ux1 + 0.6 + (rows - 1 - row) * 2 * TRACK_PITCH
            plate_x = cx + plate[1][0] - 0.3
            stub_y = cy + uy1 + 0.45
            rect(half, MET4, plate_x - 0.17, cy + plate[1][1] - 0.3, plate_x + 0.17, stub_y + 0.17)
            rect(half, MET4, plate_x - 0.17, stub_y - 0.17, riser + 0.17, stub_y + 0.17)
            rect(half, MET4, cx + strip[1][0] - 0.2, cy - 0.17,
                 riser + TRACK_PITCH + 0.17, cy + 0.17)
            bottom = "a" if pattern[row][column] == "a" else "b"
            drops.append(("x", riser, stub_y))
            drops.append((bottom, riser + TRACK_PITCH, cy))

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=3.141592653589793, x_reflection=True))
    nets = []
    for net, x, y in drops:
        nets.append((net + "n", x, y, MET4))
        nets.append((net + "p", -x, y, MET4))

    # Ground the shield through one riser beside the dummy column
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    shield_x, shield_y = dummy_x - width / 2 - 1.5, cy1 + 1.0
    box(cell, VIA4, shield_x, shield_y, 0.8, 0.8)
    box(cell, MET4, shield_x, shield_y, 1.4, 1.4)
    # The shield is slotted over each column's risers. The slots (4.2 um) leave every top plate
    # covered and are narrower than a met5 wire with its spacing on both sides, so nothing can
    # be routed over the risers, and they take 6 fF a side off the summing nodes' load.
    shield = gdstk.rectangle((cx0 - 2.6, cy0 - 0.5), (cx1 + 2.6, shield_y + 0.8))
    slots = []
    for cx in centres:
        low = cx + ux1 + 0.6 - 0.17 - 0.9
        high = cx + ux1 + 0.6 + (2 * rows - 1) * TRACK_PITCH + 0.17 + 0.9
        for a, b in ((low, high), (-high, -low)):
            slots.append(gdstk.rectangle((a, cy0 + 1.1), (b, cy1)))
    cell.add(*gdstk.boolean(shield, slots, "not", layer=MET5[0], datatype=MET5[1]))
    nets.append(("VSS", shield_x, shield_y, MET4))

    (_, _), (_, top) = cell.bounding_box()
    # The summing nodes take the two lowest tracks, at the OTA's input spacing, and leave right
    # to its input pair. Every bottom-plate riser of a side crosses its own summing-node track
    # once, so Ca and Cb gain alike. The bottom-plate tracks of the P half end at that half,
    # so a VSS track 2.8 um above xn keeps the next one over the N half (an) from loading xn
    # more than bn.
    order = ["xp"] + [None] * (spacing - 1) + ["xn"] + [None] * 3 + "VSS ap bp an bn".split()
    exits, track_y = channel(cell, nets, order, ports, top + 0.6)

    # Carry each Ca riser on past its track to Cb's, so both run beside the summing-node
    # riser for the same length
    for net, x, y, layer in nets:
        if net in ("ap", "an"):
            high = track_y["b" + net[1]]
            rect(cell, MET4, x - 0.17, track_y[net], x + 0.17, high + 0.17)
    return Block(cell, exits, ports)


# ---- stage 1 ----

PORTS = ("VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC PS PSB PSE PSEB SS "
         "PA PAB PAE FORCE FDH FDL DH DL VDD VSS").split()

# The ports of the core's parts that leave it, and the stage's nets on them
CORE_PORTS = {
    "caps": ("ap bp an bn VSS", "ap bp an bn VSS"),
    "pse": ("PSE VCMX VSS", "PSE VCMX VSS"),
    "ota": ("VOP VON FBP FBN VCM VBN VBNC VBP VBPC CK1 CK1B CK2 CK2B CK2E VDD VSS",
            "VOP VON FBP FBN VCM VBN VBNC VBP VBPC PS PSB PA PAB PAE VDD VSS"),
}


def core(name):
    """Capacitor array, summing-node switches and OTA as one block, joined by the summing nodes
    alone. The array's lowest two tracks run on at the height of the input pair's gate tracks,
    and the switches sit under them, so xp and xn never reach the stage's channel. Every other
    port of the three is an exit of this block, its riser climbing clear of the OTA."""
    amplifier = ota("ota_core")
    switches = references("s1_pse_core")
    ports = [f"{part}.{port}" for part, (names, _) in CORE_PORTS.items()
             for port in names.split()]
    cell = gdstk.Cell(name)
    if amplifier.cell.bounding_box() is None:
        cap_array("s1_caps_core")
        block = Block(cell, {port: (0, 0) for port in ports}, ports)
        block.axis = 0.0
        return block

    # OTA at the origin, its input tracks' left ends facing the array
    cell.add(gdstk.Reference(amplifier.cell))
    xn_x, xn_y = amplifier.inputs["VIP"]
    xp_x, xp_y = amplifier.inputs["VIN"]
    array = cap_array("s1_caps_core", spacing=round((xn_y - xp_y) / TRACK_PITCH))

    # Switches under the summing-node tracks, 3 um left of the OTA
    (sx0, sy0), (sx1, sy1) = switches.cell.bounding_box()
    switch_x = -3.0 - sx1
    switch_y = xp_y - 1.2 - sy1
    cell.add(gdstk.Reference(switches.cell, (switch_x, switch_y)))

    # Array left of the switches, its summing-node tracks level with the OTA's
    (ax0, ay0), (ax1, ay1) = array.cell.bounding_box()
    array_x = switch_x + sx0 - 3.0 - ax1
    array_y = xp_y - array.exits["xp"][1]
    cell.add(gdstk.Reference(array.cell, (array_x, array_y)))
    assert abs(array_y + array.exits["xn"][1] - xn_y) < 1e-6

    # Summing nodes: array exit to input pair, the switches' risers climbing from below
    for net, (tx, ty) in (("xp", (xp_x, xp_y)), ("xn", (xn_x, xn_y))):
        ex = array_x + array.exits[net][0]
        rect(cell, MET3, ex - 0.2, ty - TRACK_WIDTH / 2, tx + 0.4, ty + TRACK_WIDTH / 2)
        px, py = switches.exits[net]
        px, py = switch_x + px, switch_y + py
        via3(cell, px, py)
        rect(cell, MET4, px - 0.17, py - 0.17, px + 0.17, ty + 0.17)
        via3(cell, px, ty)

    exits = {}
    for part, block, ox, oy in (("caps", array, array_x, array_y),
                                ("pse", switches, switch_x, switch_y),
                                ("ota", amplifier, 0.0, 0.0)):
        for port in CORE_PORTS[part][0].split():
            ex, ey = block.exits[port]
            exits[f"{part}.{port}"] = (ox + ex, oy + ey)
    block = Block(cell, exits, ports)
    block.axis = array_x
    return block


def stage1(name):
    """The N-side switches, flip-flop and comparator mirror the P side's about the axis of
    the capacitor array. Between them sit the decode, the core (array, summing-node switches
    and OTA, joined only by xp and xn) and the shared switches."""
    sampling = bsw2("s1_bsw2s_core", 5, 5, 8)
    feedback = bsw("s1_bsw_core", 3, 3, 6)
    flop = dff("s1_dff_core")
    compare = comparator("comparator_core")
    middle = core("s1_core")
    left = [
        (swctl("s1_swctl_core"), "DH DL dln PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS"),
        (mux("s1_mux_core"), "fq fqb hq lq lqb chp clp cln DH DL dln VDD VSS"),
        (flop, "FORCE SS fq fqb VDD VSS"),
    ]
    right = [
        (tg2("s1_tg2_core", 8, 8), "VCM VOP VON PS PSB VDD VSS"),
        (bsw2("s1_bsw2v_core", 3, 3, 6), "VCM ap an ZZ ZZB VDD VSS"),
        (references("s1_ref_core"), "bp bn PPB MMB MM PP VREFP VREFN VSS"),
    ]
    p_side = [
        (sampling, "VIP ap bp PS PSB VDD VSS"),
        (feedback, "FBP ap FA FAB VDD VSS"),
        (feedback, "FBP bp ZZ ZZB VDD VSS"),
        (flop, "FDH SS hq hqb VDD VSS"),
        (compare, "VIP VIN VREFP VREFN SS chp chn VDD VSS"),
    ]
    n_side = [
        (sampling, "VIN an bn PS PSB VDD VSS", True),
        (feedback, "FBN an FA FAB VDD VSS", True),
        (feedback, "FBN bn ZZ ZZB VDD VSS", True),
        (flop, "FDL SS lq lqb VDD VSS", True),
        (compare, "VIP VIN VREFN VREFP SS clp cln VDD VSS", True),
    ]

    # Pad the shorter side of the middle so the array's axis is the stage's. The flip-flop of
    # FORCE (static in normal mode) sits next to the core, 10 um from it, so no digit line
    # climbs beside the array's edge.
    def width(group):
        return sum(b.cell.bounding_box()[1][0] - b.cell.bounding_box()[0][0] + 2.0
                   for b, *_ in group)
    beside = 10.0
    if middle.cell.bounding_box() is not None:
        (cx0, _), (cx1, _) = middle.cell.bounding_box()
        extra = (width(right) + cx1 - middle.axis) - (width(left) + beside + middle.axis - cx0)
    else:
        extra = 0.0
    nets = " ".join(nets for _, nets in CORE_PORTS.values())
    children = n_side[::-1] + left + [(middle, nets)] + right + p_side
    space = {len(n_side): max(extra, 0.0), len(children) - len(p_side): max(-extra, 0.0),
             len(n_side) + len(left): beside}

    # The stage input takes the top tracks, far from the outputs and their far ends
    inputs = ["VIP", "VIN"]
    internal = ("ap bp an bn fa fab zz zzb pp ppb mm mmb dln fq".split() + [None, "fqb", None]
                + "hq hqb lq lqb chp chn clp cln".split())
    outputs = ["VOP", "FBP", None, None, "FBN", "VON"]
    order = (["VSS", "VDD", None, None] + outputs + [None, None]
             + spaced([port for port in PORTS if port not in inputs + outputs + ["VSS", "VDD"]])
             + internal + [None, None] + spaced(inputs))
    return parent(name, PORTS, children, order=order, space=space)


BLOCKS = {
    "s1_tg2": lambda: tg2("s1_tg2_core", 8, 8),
    "s1_bsw": lambda: bsw("s1_bsw_core", 3, 3, 6),
    "s1_bsw2s": lambda: bsw2("s1_bsw2s_core", 5, 5, 8),
    "s1_bsw2v": lambda: bsw2("s1_bsw2v_core", 3, 3, 6),
    "s1_swctl": lambda: swctl("s1_swctl_core"),
    "s1_dff": lambda: dff("s1_dff_core"),
    "s1_mux": lambda: mux("s1_mux_core"),
    "s1_pse": lambda: references("s1_pse_core"),
    "s1_core": lambda: core("s1_core"),
    "s1_ref": lambda: references("s1_ref_core"),
    "comparator": lambda: comparator("comparator_core"),
    "s1_ota_fc": lambda: ota_fc("s1_ota_fc_core", 4),
    "s1_ota_cmfb": lambda: ota_cmfb("s1_ota_cmfb_core", 3.01, 6.92, 4, 8),
    "ota": lambda: ota("ota_core"),
    "s1_caps": lambda: cap_array("s1_caps_core"),
    "stage1": lambda: stage1("stage1_core"),
}


def main():
    names = sys.argv[1:] or ["stage1"]

    # Build once to learn the device sizes, let Magic draw them, then build for real
    DEVICES.recording = True
    for name in names:
        BLOCKS[name]()
    DEVICES.recording = False
    DEVICES.generate()

    for name in names:
        block = BLOCKS[name]()
        write(labelled(block, name), os.path.join(GDS_DIR, name + ".gds"))


if __name__ == "__main__":
    main()
