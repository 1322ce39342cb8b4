"""SKY130 device primitives for the Renflo core, drawn straight from the kit's GDS layers."""

from collections import namedtuple

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}

LABELS = {
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

Terminal = namedtuple("Terminal", "layer box")

# Cut sizes and pitches, nm
LICON, LICON_PITCH = 170, 340
MCON, MCON_PITCH = 170, 360
VIA1, VIA1_PITCH = 150, 320
VIA2, VIA2_PITCH = 200, 400
VIA3, VIA3_PITCH = 200, 400

# Thick-oxide MOS, nm
SD_WIDTH = 290          # contacted source/drain strip between gates
CONTACT_TO_DIFF_END = 65
GATE_BAR_GAP = 250      # diffusion to the poly bar that joins the gates
GATE_BAR = 330
ENDCAP = 130
RING = 290              # tap ring width
RING_GAP = 380          # tap ring to diffusion and poly
HVI_OVER_TAP = 185
HVNTM_OVER_DIFF = 185
IMPLANT_OVER_DIFF = 125
NWELL_OVER_TAP = 330
SOURCE_BUS_GAP = 140    # diffusion to the source bus below it
BUS = 320


def nm(value):
    """Microns to database units (1 nm), on the 5 nm grid."""
    units = round(value * 1000)
    if units % 5:
        raise ValueError("%g um is off the 5 nm grid" % value)
    return units


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def rect(cell, name, left, bottom, right, top):
    """One rectangle in nm on a named layer, returned as a db.Box."""
    layout = cell.layout()
    box = db.Box(left, bottom, right, top)
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def label(cell, name, text, box):
    """A text at the centre of box (nm) on the label purpose of a metal."""
    layout = cell.layout()
    center = box.center()
    cell.shapes(layout.layer(*LABELS[name])).insert(db.Text(text, db.Trans(center.x, center.y)))


def cuts(cell, name, size, pitch, left, bottom, right, top):
    """Centred array of square cuts that fits inside the given span."""
    if right - left < size or top - bottom < size:
        raise ValueError("no room for a %s cut" % name)
    columns = (right - left - size) // pitch + 1
    rows = (top - bottom - size) // pitch + 1
    x0 = left + ((right - left - size - (columns - 1) * pitch) // 10) * 5
    y0 = bottom + ((top - bottom - size - (rows - 1) * pitch) // 10) * 5
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


def ring(cell, left, bottom, right, top, width, layers):
    """Four sides of a frame whose outer edge is the given box."""
    for name in layers:
        rect(cell, name, left, bottom, right, bottom + width)
        rect(cell, name, left, top - width, right, top)
        rect(cell, name, left, bottom + width, left + width, top - width)
        rect(cell, name, right - width, bottom + width, right, top - width)


# Taps

def tap_ring(cell, left, bottom, right, top, kind):
    """Contacted tap ring, outer edge given in nm; kind is "p" (substrate) or "n" (well).

    Only the bottom side carries metal1, so signals can leave the ring on metal1
    elsewhere without touching it.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    ring(cell, left, bottom, right, top, RING, ["tap"])
    grow = IMPLANT_OVER_DIFF
    ring(cell, left - grow, bottom - grow, right + grow, top + grow, RING + 2 * grow, [implant])

    # li and contacts along each side
    inset = (RING - LICON) // 2
    rect(cell, "li", left + inset, bottom + inset, right - inset, bottom + inset + LICON)
    rect(cell, "li", left + inset, top - inset - LICON, right - inset, top - inset)
    rect(cell, "li", left + inset, bottom + inset, left + inset + LICON, top - inset)
    rect(cell, "li", right - inset - LICON, bottom + inset, right - inset, top - inset)
    end = inset + 80
    cuts(cell, "licon", LICON, LICON_PITCH, left + end, bottom + inset, right - end, bottom + inset + LICON)
    cuts(cell, "licon", LICON, LICON_PITCH, left + end, top - inset - LICON, right - end, top - inset)
    side = RING + LICON - inset + 80
    cuts(cell, "licon", LICON, LICON_PITCH, left + inset, bottom + side, left + inset + LICON, top - side)
    cuts(cell, "licon", LICON, LICON_PITCH, right - inset - LICON, bottom + side, right - inset, top - side)

    # metal1 on the bottom side
    metal = rect(cell, "met1", left, bottom, right, bottom + RING)
    cuts(cell, "mcon", MCON, MCON_PITCH, left + inset + 30, bottom + inset, right - inset - 30, bottom + inset + MCON)
    return Terminal("met1", um(metal))


def tap(cell, x, y, width, height, kind, hv=True, well=False):
    """Contacted tap at (x, y) in um with metal1 on top; kind "p" or "n".

    An n tap can draw its own n-well (well=True). With hv the thick-oxide marker
    covers it, which it must whenever it sits next to 5 V devices.
    """
    left, bottom = nm(x), nm(y)
    right, top = left + nm(width), bottom + nm(height)
    rect(cell, "tap", left, bottom, right, top)
    grow = IMPLANT_OVER_DIFF
    rect(cell, "psdm" if kind == "p" else "nsdm", left - grow, bottom - grow, right + grow, top + grow)
    cuts(cell, "licon", LICON, LICON_PITCH, left + 120, bottom + 120, right - 120, top - 120)
    rect(cell, "li", left, bottom, right, top)
    cuts(cell, "mcon", MCON, MCON_PITCH, left + 60, bottom + 60, right - 60, top - 60)
    metal = rect(cell, "met1", left, bottom, right, top)
    outer = db.Box(left, bottom, right, top)
    if well:
        outer = outer.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        rect(cell, "nwell", outer.left, outer.bottom, outer.right, outer.top)
    if hv:
        grow = 0 if well else HVI_OVER_TAP
        rect(cell, "hvi", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    return Terminal("met1", um(metal))


# Thick-oxide MOS

def mos(cell, x, y, w, l, nf=1, kind="n", ring=True):
    """A g5v0d10v5 nfet or pfet with nf gate fingers, lower left of its diffusion at (x, y) um.

    Width w is the total over all fingers. Strips alternate source, drain, source
    from the left. The drain bus (metal2) crosses the top of the diffusion, the
    source bus (metal2) runs just below it, and the gates join in a poly bar above
    it with a metal1 strap. A tap ring closes round the device: substrate for the
    nfet, and an n-well tap for the pfet, whose well and ring it draws too.
    With ring=False the ring is left out but the well and marker keep their size,
    so devices placed edge to edge at their extents share one well and marker and
    the caller adds the taps ("b" is then None).

    Returns a dict of Terminals (d, g, s, b), the device's outer box in um under
    "extent", and its junction sizes (ad, as, pd, ps) for the schematic line.
    """
    finger = nm(w / nf)
    length = nm(l)
    if finger * nf != nm(w):
        raise ValueError("w / nf must sit on the 5 nm grid")
    left, bottom = nm(x), nm(y)
    pitch = length + SD_WIDTH
    right = left + nf * pitch + SD_WIDTH
    top = bottom + finger

    # diffusion and implants
    rect(cell, "diff", left, bottom, right, top)
    grow = IMPLANT_OVER_DIFF
    rect(cell, "nsdm" if kind == "n" else "psdm", left - grow, bottom - grow, right + grow, top + grow)
    if kind == "n":
        grow = HVNTM_OVER_DIFF
        rect(cell, "hvntm", left - grow, bottom - grow, right + grow, top + grow)

    # gates and the poly bar
    bar_bottom = top + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR
    for index in range(nf):
        gate = left + SD_WIDTH + index * pitch
        rect(cell, "poly", gate, bottom - ENDCAP, gate + length, bar_bottom)
    bar_left = left + SD_WIDTH
    bar_right = right - SD_WIDTH
    rect(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    rect(cell, "li", bar_left, bar_bottom, bar_right, bar_top)
    cuts(cell, "licon", LICON, LICON_PITCH, bar_left + 80, bar_bottom + 80, bar_right - 80, bar_top - 80)
    rect(cell, "npc", bar_left - 20, bar_bottom - 20, bar_right + 20, bar_top + 20)
    strap_bottom = bar_bottom + 20
    strap_top = bar_top - 20
    cuts(cell, "mcon", MCON, MCON_PITCH, bar_left + 30, strap_bottom + 60, bar_right - 30, strap_top - 60)
    gate_strap = rect(cell, "met1", bar_left, strap_bottom, bar_right, strap_top)

    # source and drain strips
    source_bus = db.Box(left, bottom - SOURCE_BUS_GAP - BUS, right, bottom - SOURCE_BUS_GAP)
    drain_bus = db.Box(left, top - 40 - BUS, right, top - 40)
    rect(cell, "met2", source_bus.left, source_bus.bottom, source_bus.right, source_bus.top)
    rect(cell, "met2", drain_bus.left, drain_bus.bottom, drain_bus.right, drain_bus.top)
    strip_metal = VIA1 + 2 * 55
    for index in range(nf + 1):
        strip = left + index * pitch
        center = strip + SD_WIDTH // 2
        contact_left = center - LICON // 2
        cuts(cell, "licon", LICON, LICON_PITCH, contact_left, bottom + CONTACT_TO_DIFF_END,
             contact_left + LICON, top - CONTACT_TO_DIFF_END)
        rect(cell, "li", contact_left, bottom - 15, contact_left + LICON, top + 15)
        cuts(cell, "mcon", MCON, MCON_PITCH, contact_left, bottom + 85, contact_left + MCON, top - 85)
        metal_left = center - strip_metal // 2
        bus = drain_bus if index % 2 else source_bus
        metal_bottom = min(bottom, bus.bottom)
        rect(cell, "met1", metal_left, metal_bottom, metal_left + strip_metal, top)
        via_bottom = (bus.bottom + bus.top - VIA1) // 2
        rect(cell, "via1", metal_left + 55, via_bottom, metal_left + 55 + VIA1, via_bottom + VIA1)

    # tap ring, well and thick-oxide marker
    ring_box = db.Box(left - RING_GAP - RING, source_bus.bottom - 200 - RING,
                      right + RING_GAP + RING, bar_top + RING_GAP + RING)
    body = None
    if ring:
        body = tap_ring(cell, ring_box.left, ring_box.bottom, ring_box.right, ring_box.top,
                        "p" if kind == "n" else "n")
    if kind == "n":
        outer = ring_box.enlarged(HVI_OVER_TAP, HVI_OVER_TAP)
    else:
        outer = ring_box.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
        rect(cell, "nwell", outer.left, outer.bottom, outer.right, outer.top)
    rect(cell, "hvi", outer.left, outer.bottom, outer.right, outer.top)

    # Junctions summed over the strips of each terminal. Magic counts a strip's whole
    # outline, gate edges included, so the schematic line does the same.
    junctions = {}
    for name, first in (("s", 0), ("d", 1)):
        strips = len(range(first, nf + 1, 2))
        junctions["a" + name] = round(strips * SD_WIDTH * finger / 1e6, 4)
        junctions["p" + name] = round(strips * 2 * (SD_WIDTH + finger) / 1e3, 4)

    return {
        "d": Terminal("met2", um(drain_bus)),
        "g": Terminal("met1", um(gate_strap)),
        "s": Terminal("met2", um(source_bus)),
        "b": body,
        "extent": um(outer),
        "junctions": junctions,
    }


def nfet(cell, x, y, w, l, nf=1, ring=True):
    """sky130_fd_pr__nfet_g5v0d10v5; see mos()."""
    return mos(cell, x, y, w, l, nf, "n", ring)


def pfet(cell, x, y, w, l, nf=1, ring=True):
    """sky130_fd_pr__pfet_g5v0d10v5; see mos()."""
    return mos(cell, x, y, w, l, nf, "p", ring)


# High-value poly resistor

RES_HEAD = 2080         # body edge to poly end: a 2.0 um contact slot and 0.08 of poly
RES_SLOT = (190, 2000)
RES_SLOT_SPACE = 520
RES_GAP = 600           # poly to poly between neighbouring units
RPM_OVER_POLY = 200
RPM_MIN = 1270


def res_high_po(cell, x, y, w, l, units=1):
    """sky130_fd_pr__res_high_po of width w as units straight bodies of length l / units.

    The bodies stand vertically side by side, left one's lower head at (x, y) um,
    and metal1 joins their heads in series. Magic extracts each body as one
    res_high_po with its own w and l, and LVS merges them back into one.
    Returns the Terminals "a" (first unit's lower head) and "b" (last unit's end
    head), both metal1, and "extent".
    """
    width = nm(w)
    body = nm(l / units)
    if body * units != nm(l):
        raise ValueError("l / units must sit on the 5 nm grid")
    left, bottom = nm(x), nm(y)
    pitch = width + RES_GAP
    right = left + (units - 1) * pitch + width
    top = bottom + 2 * RES_HEAD + body

    heads = []
    for index in range(units):
        poly_left = left + index * pitch
        poly_right = poly_left + width
        rect(cell, "poly", poly_left, bottom, poly_right, top)
        rect(cell, "polyres", poly_left, bottom + RES_HEAD, poly_right, top - RES_HEAD)
        lower = db.Box(poly_left, bottom, poly_right, bottom + RES_HEAD)
        upper = db.Box(poly_left, top - RES_HEAD, poly_right, top)
        slots = max(1, (width - 160 + RES_SLOT_SPACE) // (RES_SLOT[0] + RES_SLOT_SPACE))
        used = slots * RES_SLOT[0] + (slots - 1) * RES_SLOT_SPACE
        slot_left = poly_left + ((width - used) // 10) * 5
        for head, slot_bottom in ((lower, lower.top - RES_SLOT[1]), (upper, upper.bottom)):
            for slot in range(slots):
                slot_x = slot_left + slot * (RES_SLOT[0] + RES_SLOT_SPACE)
                rect(cell, "licon", slot_x, slot_bottom, slot_x + RES_SLOT[0], slot_bottom + RES_SLOT[1])
            li_box = db.Box(head.left, slot_bottom - 80, head.right, slot_bottom + RES_SLOT[1] + 80)
            rect(cell, "li", li_box.left, li_box.bottom, li_box.right, li_box.top)
            metal = db.Box(head.left + 50, slot_bottom - 55, head.right - 50, slot_bottom + RES_SLOT[1] + 50)
            rect(cell, "met1", metal.left, metal.bottom, metal.right, metal.top)
            cuts(cell, "mcon", MCON, MCON_PITCH, metal.left + 30, metal.bottom + 60,
                 metal.right - 30, metal.top - 60)
            heads.append(metal)

    # series links alternate between the upper and lower heads
    for index in range(units - 1):
        first = heads[2 * index + (1 if index % 2 == 0 else 0)]
        second = heads[2 * (index + 1) + (1 if index % 2 == 0 else 0)]
        rect(cell, "met1", first.left, first.bottom, second.right, first.top)

    # implant, marker and nitride over the whole group
    outer = db.Box(left, bottom, right, top)
    rpm = outer.enlarged(RPM_OVER_POLY, RPM_OVER_POLY)
    if rpm.width() < RPM_MIN:
        grow = ((RPM_MIN - rpm.width()) // 10 + 1) * 5
        rpm = rpm.enlarged(grow, 0)
    rect(cell, "rpm", rpm.left, rpm.bottom, rpm.right, rpm.top)
    rect(cell, "psdm", outer.left - 110, outer.bottom - 110, outer.right + 110, outer.top + 110)
    rect(cell, "npc", outer.left - 95, outer.bottom - 95, outer.right + 95, outer.top + 95)

    last = heads[-1] if units % 2 else heads[-2]
    return {
        "a": Terminal("met1", um(heads[0])),
        "b": Terminal("met1", um(last)),
        "extent": um(rpm),
    }


# MIM capacitor

CAPM_OVER_VIA3 = 300
MET3_OVER_CAPM = 200
MET4_UNDER_CAPM = 195
CAPM_GAP = 1200
BOTTOM_TAB = 1500


def cap_mim_m3_1(cell, x, y, w, l, columns=1, rows=1):
    """sky130_fd_pr__cap_mim_m3_1 units of w by l um, lower left capm at (x, y) um.

    A large capacitor is drawn as columns by rows units in parallel: one metal3
    sheet is their bottom plate and one metal4 sheet, through via3 on each capm,
    their top plate ("top"). The metal3 runs out to the right into a tab
    ("bottom") clear of every capm, where via2 or via3 can land. The schematic
    line is then one unit with m = columns * rows.
    Returns those Terminals and "extent".
    """
    left, bottom = nm(x), nm(y)
    width, length = nm(w), nm(l)
    right = left + columns * width + (columns - 1) * CAPM_GAP
    top = bottom + rows * length + (rows - 1) * CAPM_GAP

    for column in range(columns):
        for row in range(rows):
            unit_left = left + column * (width + CAPM_GAP)
            unit_bottom = bottom + row * (length + CAPM_GAP)
            rect(cell, "capm", unit_left, unit_bottom, unit_left + width, unit_bottom + length)
            margin = CAPM_OVER_VIA3
            cuts(cell, "via3", VIA3, VIA3_PITCH, unit_left + margin, unit_bottom + margin,
                 unit_left + width - margin, unit_bottom + length - margin)

    grow = MET3_OVER_CAPM
    plate = rect(cell, "met3", left - grow, bottom - grow, right + grow + BOTTOM_TAB, top + grow)
    tab = db.Box(right + grow + BOTTOM_TAB // 2, plate.bottom, plate.right, plate.top)
    shrink = MET4_UNDER_CAPM
    upper = rect(cell, "met4", left + shrink, bottom + shrink, right - shrink, top - shrink)
    return {
        "top": Terminal("met4", um(upper)),
        "bottom": Terminal("met3", um(tab)),
        "extent": um(plate),
    }
