"""One-device test cells that prove each primitive in devices.py through DRC and LVS."""

from pathlib import Path

import klayout.db as db

import devices

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def pin(cell, text, terminal):
    """Label a terminal on its own metal, in the top cell."""
    box = terminal.box
    center = db.Box(round(box.left * 1000), round(box.bottom * 1000),
                    round(box.right * 1000), round(box.top * 1000))
    devices.label(cell, terminal.layer, text, center)


def unit_nfet(cell):
    device = devices.nfet(cell, 0, 0, 4, 1, nf=2)
    for text, key in (("D", "d"), ("G", "g"), ("S", "s"), ("B", "b")):
        pin(cell, text, device[key])
    return device


def unit_pfet(cell):
    device = devices.pfet(cell, 0, 0, 4, 1, nf=2)
    for text, key in (("D", "d"), ("G", "g"), ("S", "s"), ("B", "b")):
        pin(cell, text, device[key])
    return device


def unit_res(cell):
    device = devices.res_high_po(cell, 0, 0, 1, 20, units=2)
    body = devices.tap(cell, -3, 0, 0.6, 2, "p", hv=False)
    pin(cell, "A", device["a"])
    pin(cell, "B", device["b"])
    pin(cell, "SUB", body)
    return device


def unit_cap(cell):
    device = devices.cap_mim_m3_1(cell, 0, 0, 10, 10)
    pin(cell, "TOP", device["top"])
    pin(cell, "BOT", device["bottom"])
    return device


def abutted(cell, kind):
    """Two fingered devices edge to edge without rings, sharing a tap from tap()."""
    first = devices.mos(cell, 0, 0, 10, 1, 2, kind, ring=False)
    margin = -first["extent"].left
    second = devices.mos(cell, first["extent"].right + margin, 0, 10, 1, 2, kind, ring=False)

    # The n tap draws its own well, overlapping the devices' well to merge with it.
    edge = first["extent"].left
    if kind == "n":
        body = devices.tap(cell, round(edge - 1.5, 3), 0, 0.6, 4, "p")
    else:
        body = devices.tap(cell, round(edge - 0.6, 3), 0, 0.6, 4, "n", well=True)

    for index, device in enumerate((first, second), 1):
        for text, key in (("D", "d"), ("G", "g"), ("S", "s")):
            pin(cell, "%s%d" % (text, index), device[key])
    pin(cell, "B", body)
    return first


def unit_npair(cell):
    return abutted(cell, "n")


def unit_ppair(cell):
    return abutted(cell, "p")


UNITS = {
    "unit_nfet": unit_nfet,
    "unit_pfet": unit_pfet,
    "unit_res": unit_res,
    "unit_cap": unit_cap,
    "unit_npair": unit_npair,
    "unit_ppair": unit_ppair,
}


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, draw in UNITS.items():
        layout, cell = new_cell(name)
        device = draw(cell)
        layout.write(str(OUTPUT / (name + ".gds")))
        print(name, device.get("junctions", ""))


if __name__ == "__main__":
    main()
