"""Drawn layout of renflo_core: Gm1, Gm2 and the feedback resistors in hand-placed rows."""

import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db

import devices
from devices import nm, rect

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "renflo_core.gds"
NETLISTS = ("renflo_ota.spice", "renflo_cm_gm.spice", "renflo_feedback.spice")

TRACK_PITCH = 0.8       # met2 tracks 0.4 wide
TRACK = 0.4
STRAP = 0.5             # met3 straps and spines
STRAP_END = 0.165       # met3 past the centre of a via2
SPINE_PITCH = 1.0
CHANNEL_GAP = 1.5       # row to channel, channel to row
GROUP_GAP = 2.5         # keeps separate 5 V n-wells 2 um apart
PIECE_GAP = {"n": 0.33, "p": 0.0}
RES_GAP = 0.6
CAP_GAP = 2.5
CAP_MAX = 30.0


def grid(value):
    """Round um to the 5 nm grid."""
    return round(value * 200) / 200


# Sizes from the netlists

def read_netlists():
    sizes = {}
    for name in NETLISTS:
        text = re.sub(r"\n\+", " ", (ROOT / "netlist" / name).read_text())
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            sizes[fields[0].lower()] = {key: float(params[key]) for key in ("w", "l") if key in params}
    return sizes


def read_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "netlist" / "renflo_core.spice").read_text())
    return re.search(r"^\.subckt\s+renflo_core\s+(.*)$", text, re.M).group(1).split()


SIZES = read_netlists()
PORTS = read_ports()


# Channels: one met2 track per net, met3 straps up from the terminals below

class Channel:
    def __init__(self):
        self.nets = []
        self.straps = []
        self.bottom = None

    def connect(self, cell, net, layer, x, y):
        """Vias from a terminal at (x, y) up to met3, and a strap from there to the net's track."""
        x, y = grid(x), grid(y)
        if layer == "met1":
            square(cell, "via1", x, y, 0.15)
            square(cell, "met2", x, y, 0.37, 0.28)
        if layer in ("met1", "met2"):
            square(cell, "via2", x, y, 0.2)
        elif layer == "met4":
            square(cell, "via3", x, y, 0.2)
        if net not in self.nets:
            self.nets.append(net)
        self.straps.append((net, x, y))

    def place(self, bottom):
        self.bottom = grid(bottom)
        return self.bottom + len(self.nets) * TRACK_PITCH

    def track(self, net):
        return grid(self.bottom + (self.nets.index(net) + 0.5) * TRACK_PITCH)

    def draw(self, cell, spines):
        spans = {}
        for net, x, y in self.straps:
            top = self.track(net)
            rect(cell, "met3", nm(x - STRAP / 2), nm(y - STRAP_END), nm(x + STRAP / 2), nm(top + STRAP_END))
            square(cell, "via2", x, top, 0.2)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            if net in spines:
                xs.append(spines[net])
                square(cell, "via2", spines[net], self.track(net), 0.2)
            y = self.track(net)
            rect(cell, "met2", nm(min(xs) - 0.3), nm(y - TRACK / 2), nm(max(xs) + 0.3), nm(y + TRACK / 2))


def square(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    return rect(cell, layer, nm(x) - nm(width) // 2, nm(y) - nm(height) // 2,
                nm(x) + nm(width) // 2, nm(y) + nm(height) // 2)


class Row:
    """Items placed left to right from x = 2 um, all above start."""

    def __init__(self, cell, start):
        self.cell = cell
        self.start = grid(start)
        self.x = 2.0
        self.top = self.start
        self.channel = Channel()

    def close(self):
        """Places the row's channel above it and returns where the next row may start."""
        return self.channel.place(self.top + CHANNEL_GAP) + CHANNEL_GAP

    def raise_top(self, y):
        self.top = max(self.top, grid(y))


# MOS groups

def fingers(w, l, target):
    """Finger count nearest w / target that keeps the finger on grid and the device 2.6 um wide."""
    guess = max(1, round(w / target))
    for nf in sorted(range(1, 4 * guess + 8), key=lambda n: (abs(n - guess), n)):
        finger = w / nf
        if abs(finger * 200 - round(finger * 200)) < 1e-6 and nf * (l + 0.29) + 0.29 >= 2.6:
            return nf
    raise ValueError("no finger count for w=%g l=%g" % (w, l))


def footprint(kind, w, l, nf):
    """Extent of a device drawn with its diffusion at the origin."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return devices.mos(scratch.create_cell("scratch"), 0, 0, w, l, nf, kind)["extent"]


def mos_group(row, kind, pattern, members, body, finger, pieces=None):
    """Pieces in the order of pattern; each letter is one piece of its member's device.

    members maps a letter to (instance, "drain gate source"). A device that appears
    k times is split into k parallel pieces, so "ABBA" is a common-centroid pair.
    pieces gives a letter's total instead when its other pieces are in another row.
    A met1 bar under the rings takes the body to a strap at the group's left end.
    """
    cell, channel = row.cell, row.channel
    split = {**Counter(pattern), **(pieces or {})}
    base = grid(row.start + 1.4)
    rings = []
    extents = db.DBox()
    for letter in pattern:
        name, nets = members[letter]
        drain, gate, source = nets.split()
        w = SIZES[name]["w"] / split[letter]
        l = SIZES[name]["l"]
        nf = fingers(w, l, finger)
        left = grid(row.x - footprint(kind, w, l, nf).left)
        device = devices.mos(cell, left, base, w, l, nf, kind)
        right = device["s"].box.right
        channel.connect(cell, source, "met2", left + 0.45, device["s"].box.center().y)
        channel.connect(cell, drain, "met2", (left + right) / 2, device["d"].box.center().y)
        channel.connect(cell, gate, "met1", right - 0.45, device["g"].box.center().y)
        rings.append(device["b"].box)
        extents += device["extent"]
        row.x = device["extent"].right + PIECE_GAP[kind]
        row.raise_top(device["extent"].top)

    # Substrate rings sit 0.7 um apart to keep their p implants clear of each other,
    # so one thick-oxide marker covers the whole group.
    if kind == "n":
        rect(cell, "hvi", nm(extents.left), nm(extents.bottom), nm(extents.right), nm(extents.top))
    bar = db.DBox(rings[0].left - 1.0, rings[0].bottom, rings[-1].right, rings[0].top)
    rect(cell, "met1", nm(bar.left), nm(bar.bottom), nm(bar.right), nm(bar.top))
    channel.connect(cell, body, "met1", bar.left + 0.5, bar.center().y)
    row.x = grid(extents.right + GROUP_GAP)


# Resistor arrays

DUMMY = ("dummy", "VSS VSS")


def resistor_units(l, longest):
    """Even number of series bodies, each at most longest um and on grid."""
    units = 2
    while l / units > longest or abs(l / units * 200 - round(l / units * 200)) > 1e-6:
        units += 2
    return units


def resistor_array(row, entries, longest):
    """Resistors side by side in the order given, heads up.

    Each entry is (instance, "a b"). A DUMMY takes the width and body length of its
    neighbour and has both ends on VSS. The resistors are drawn upside down, so both
    ends of an even number of bodies sit at the top.
    """
    cell, channel = row.cell, row.channel
    layout = cell.layout()
    previous = None
    for index, (name, nets) in enumerate(entries):
        first, second = nets.split()
        if name == "dummy":
            neighbour = entries[index + 1 if index + 1 < len(entries) else index - 1][0]
            w = SIZES[neighbour]["w"]
            body = SIZES[neighbour]["l"] / resistor_units(SIZES[neighbour]["l"], longest)
            units, l = 2, 2 * body
        else:
            w, l = SIZES[name]["w"], SIZES[name]["l"]
            units = resistor_units(l, longest)

        scratch = layout.create_cell("res_%s_%d" % (name, layout.cells()))
        device = devices.res_high_po(scratch, 0, 0, w, l, units)
        extent = device["extent"]
        # flipped about the x axis, first poly edge at row.x
        dx = grid(row.x)
        dy = grid(row.start + extent.top)
        cell.insert(db.CellInstArray(scratch.cell_index(), db.Trans(db.Trans.M0, nm(dx), nm(dy))))
        for key, net in (("a", first), ("b", second)):
            head = device[key].box
            channel.connect(cell, net, "met1", dx + head.center().x, dy - head.bottom - 0.4)

        # implant, marker and nitride bridged across the gap to the previous resistor
        height = extent.height() - 0.4
        if previous:
            gap_left, shorter = previous
            for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
                rect(cell, layer, nm(gap_left), nm(row.start + 0.2 - margin), nm(dx),
                     nm(row.start + 0.2 + min(shorter, height) + margin))
        previous = (grid(dx + extent.right - 0.2), height)
        row.x = grid(dx + extent.right - 0.2 + RES_GAP)
        row.raise_top(dy - extent.bottom)
    row.x = grid(row.x - RES_GAP + GROUP_GAP)


# MIM capacitors

def unit_size(area, aspect):
    w = grid(math.sqrt(area * aspect))
    return w, grid(area / w)


def capacitor(row, name, nets, columns=1, rows=1, pieces=1):
    """One piece of a MIM capacitor split into pieces x columns x rows units."""
    cell, channel = row.cell, row.channel
    top, bottom = nets.split()
    w, l = SIZES[name]["w"], SIZES[name]["l"]
    units = pieces * columns * rows
    unit_w, unit_l = (w, l) if units == 1 else unit_size(w * l / units, w / l)
    if max(unit_w, unit_l) > CAP_MAX:
        raise ValueError("%s: %g x %g um units are too large" % (name, unit_w, unit_l))
    left = grid(row.x + 0.2)
    base = grid(row.start + 0.2)
    device = devices.cap_mim_m3_1(cell, left, base, unit_w, unit_l, columns, rows)
    plate = device["extent"]

    # top plate out to a via3 whose met3 keeps 1.34 um from the capm
    x = grid(left + 1.0)
    y = grid(plate.top + 1.5)
    rect(cell, "met4", nm(x - 0.4), nm(device["top"].box.top - 1.0), nm(x + 0.4), nm(y + 0.165))
    channel.connect(cell, top, "met4", x, y)
    channel.connect(cell, bottom, "met3", plate.right - STRAP / 2, plate.top - 0.5)
    row.x = grid(plate.right + CAP_GAP)
    row.raise_top(y + 0.2)


def capacitor_group(row, pattern, members):
    counts = Counter(pattern)
    for letter in pattern:
        name, nets = members[letter]
        capacitor(row, name, nets, pieces=counts[letter])


# Ports and spines

def finish(cell, rows):
    channels = [row.channel for row in rows]
    uses = Counter(net for channel in channels for net in channel.nets)
    shared = PORTS + [net for net in uses if uses[net] > 1 and net not in PORTS]
    spines = {net: grid(-1.0 - index * SPINE_PITCH) for index, net in enumerate(shared)}
    for channel in channels:
        channel.draw(cell, spines)

    lowest = channels[0].bottom
    for net, x in spines.items():
        ys = [channel.track(net) for channel in channels if net in channel.nets] or [lowest]
        bottom, top = min(ys) - STRAP_END, max(max(ys) + STRAP_END, min(ys) + 2.0)
        spine = rect(cell, "met3", nm(x - STRAP / 2), nm(bottom), nm(x + STRAP / 2), nm(top))
        if net in PORTS:
            devices.label(cell, "met3", net, spine)
    cell.flatten(-1, True)


# Floorplan, bottom to top

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("renflo_core")
    rows = []

    def row():
        start = rows[-1].close() if rows else 0.0
        rows.append(Row(cell, start))
        return rows[-1]

    # Gm1 Miller capacitors, common centroid
    passives = row()
    capacitor_group(passives, "ABCDDCBA", {
        "A": ("xcmpp", "MILLP GPP"),
        "B": ("xcmpn", "MILLP GNP"),
        "C": ("xcmnp", "MILLN GPN"),
        "D": ("xcmnn", "MILLN GNN"),
    })

    # Rin and Rf, crossed, Rf pairs about the centre, the AGND returns outside them
    resistor_array(passives, [
        DUMMY,
        ("xrgp", "SUMP AGND"),
        ("xrfp1", "FBN rfp"),
        ("xrfn1", "FBP rfn"),
        ("xrinp", "INP SUMP"),
        ("xrinn", "INN SUMN"),
        ("xrfn2", "rfn SUMN"),
        ("xrfp2", "rfp SUMP"),
        ("xrgn", "SUMN AGND"),
        DUMMY,
    ], longest=65)

    # Gm1 NMOS: folding sources and cascodes
    gm1_n = row()
    mos_group(gm1_n, "n", "ABBA", {
        "A": ("xmfp", "ICMP NBIAS VSS"),
        "B": ("xmfn", "ICMN NBIAS VSS"),
    }, "VSS", finger=17.5)
    mos_group(gm1_n, "n", "AB", {
        "A": ("xmcp", "GNP NCASC ICMP"),
        "B": ("xmcn", "GNN NCASC ICMN"),
    }, "VSS", finger=10)

    # Gm1 PMOS: input pair, tail, branch sources and cascodes
    gm1_p = row()
    mos_group(gm1_p, "p", "ABBA", {
        "A": ("xmina", "ICMP SUMP tail"),
        "B": ("xminb", "ICMN SUMN tail"),
    }, "VDD", finger=20)
    mos_group(gm1_p, "p", "AB", {
        "A": ("xmt", "tailc PBIAS VDD"),
        "B": ("xmtc", "tail PCASC tailc"),
    }, "VDD", finger=10)
    mos_group(gm1_p, "p", "ABBA", {
        "A": ("xmsp", "sp PBIAS VDD"),
        "B": ("xmsn", "sn PBIAS VDD"),
    }, "VDD", finger=20)
    mos_group(gm1_p, "p", "AB", {
        "A": ("xmscp", "GPP PCASC sp"),
        "B": ("xmscn", "GPN PCASC sn"),
    }, "VDD", finger=20)

    # Gm2 level shifts, stage and pin side interleaved
    gm2_r = row()
    resistor_array(gm2_r, [
        DUMMY,
        ("xrsp1", "STAGEP rsp"),
        ("xrop1", "OUTP rop"),
        ("xrop2", "rop SENSE"),
        ("xrsp2", "rsp SNSS"),
        ("xrsn1", "STAGEN rsn"),
        ("xron1", "OUTN ron"),
        ("xron2", "ron SENSE"),
        ("xrsn2", "rsn SNSS"),
        ("xrsb1", "SNSS rsb1"),
        ("xrob1", "SENSE rob1"),
        ("xrob2", "rob1 rob2"),
        ("xrsb2", "rsb1 rsb2"),
        ("xrsb3", "rsb2 AGND"),
        ("xrob3", "rob2 AGND"),
        DUMMY,
    ], longest=100)

    # switch gate bias
    resistor_array(gm2_r, [
        DUMMY,
        ("xrsw", "swg AGND"),
        DUMMY,
    ], longest=100)

    # Gm2 loads, cascode bias, PI zero and output degeneration
    resistor_array(gm2_r, [
        DUMMY,
        ("xrld", "VDD lds"),
        ("xrlo", "VDD los"),
        DUMMY,
    ], longest=100)
    resistor_array(gm2_r, [
        ("xrcg", "VDD lcgs"),
        ("xrz", "PI pz"),
        ("xrop", "VDD cops"),
        ("xron", "VDD cons"),
    ], longest=100)

    # Gm2 NMOS: folding sources as a 2 x 4 common centroid, cascodes, cascode-gate replica
    gm2_n = row()
    mos_group(gm2_n, "n", "ABBA", {
        "A": ("xmfo", "TRIMA NBIAS VSS"),
        "B": ("xmfd", "TRIMB NBIAS VSS"),
    }, "VSS", finger=25, pieces={"A": 4, "B": 4})
    mos_group(gm2_n, "n", "AB", {
        "A": ("xmco", "PI NCASC TRIMA"),
        "B": ("xmcd", "dm NCASC TRIMB"),
    }, "VSS", finger=10)

    # NMOS sense pair, 2 x 4 like the folding sources
    mos_group(gm2_n, "n", "ABBA", {
        "A": ("xmns", "ns SNSS nt"),
        "B": ("xmno", "no SENSE nt"),
    }, "VSS", finger=25, pieces={"A": 4, "B": 4})
    gm2_n = row()
    mos_group(gm2_n, "n", "BAAB", {
        "A": ("xmfo", "TRIMA NBIAS VSS"),
        "B": ("xmfd", "TRIMB NBIAS VSS"),
    }, "VSS", finger=25, pieces={"A": 4, "B": 4})
    mos_group(gm2_n, "n", "A", {
        "A": ("xmcgn", "lcg NBIAS VSS"),
    }, "VSS", finger=10)

    # NMOS sense pair, second row, then the switch diode and the NMOS tail
    mos_group(gm2_n, "n", "BAAB", {
        "A": ("xmns", "ns SNSS nt"),
        "B": ("xmno", "no SENSE nt"),
    }, "VSS", finger=25, pieces={"A": 4, "B": 4})
    mos_group(gm2_n, "n", "ABBA", {
        "A": ("xmnsd", "nsw nsw VSS"),
        "B": ("xmnt", "nt nsw VSS"),
    }, "VSS", finger=20)

    # Gm2 PMOS: sense pair as a 2 x 4 common centroid in its own well on pt, then the
    # VDD devices
    # The current switch shares the pt well. Its four pieces close both ends of each
    # pair row and give the pair pieces matching neighbours.
    gm2_p = row()
    mos_group(gm2_p, "p", "CABBAC", {
        "A": ("xmss", "TRIMA SNSS pt"),
        "B": ("xmso", "TRIMB SENSE pt"),
        "C": ("xmsw", "nsw swg pt"),
    }, "pt", finger=25, pieces={"A": 4, "B": 4, "C": 4})
    mos_group(gm2_p, "p", "ABC", {
        "A": ("xmpt", "ptc PBIAS VDD"),
        "B": ("xmptc", "pt PCASC ptc"),
        "C": ("xmswb", "swg PBIAS VDD"),
    }, "VDD", finger=20)
    mos_group(gm2_p, "p", "ABC", {
        "A": ("xmldc", "dm lcg ldc"),
        "B": ("xmloc", "PI lcg loc"),
        "C": ("xmcgp", "lcg lcg lcgs"),
    }, "VDD", finger=10)
    gm2_p = row()
    mos_group(gm2_p, "p", "CBAABC", {
        "A": ("xmss", "TRIMA SNSS pt"),
        "B": ("xmso", "TRIMB SENSE pt"),
        "C": ("xmsw", "nsw swg pt"),
    }, "pt", finger=25, pieces={"A": 4, "B": 4, "C": 4})
    mos_group(gm2_p, "p", "ABBA", {
        "A": ("xmld", "ldc dm lds"),
        "B": ("xmlo", "loc dm los"),
    }, "VDD", finger=14)

    # NMOS pair mirrors, each diode beside its own mirror
    mos_group(gm2_p, "p", "ABCDDCBA", {
        "A": ("xmpds", "ns ns VDD"),
        "B": ("xmpms", "TRIMB ns VDD"),
        "C": ("xmpmo", "TRIMA no VDD"),
        "D": ("xmpdo", "no no VDD"),
    }, "VDD", finger=20)

    # output transconductor
    mos_group(gm2_p, "p", "ABBA", {
        "A": ("xmop", "CMOP PI cops"),
        "B": ("xmon", "CMON PI cons"),
    }, "VDD", finger=5)

    # Gm2 capacitors: speed-up pair, C3 and the PI capacitor
    gm2_c = row()
    capacitor(gm2_c, "xcap", "STAGEP SNSS")
    capacitor(gm2_c, "xcan", "STAGEN SNSS")
    capacitor(gm2_c, "xc3", "SENSE AGND")
    capacitor(gm2_c, "xci", "pz VDD", columns=12, rows=6)
    gm2_c.close()

    finish(cell, rows)
    return layout


def main():
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout = build()
    box = layout.top_cell().dbbox()
    layout.write(str(OUTPUT))
    print("renflo_core %.1f x %.1f um" % (box.width(), box.height()))


if __name__ == "__main__":
    main()
