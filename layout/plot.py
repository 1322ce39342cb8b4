"""Renders build/gds/renflo_core.gds to doc/renflo_core_layout.png."""

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "renflo_core.gds"
PNG = ROOT / "doc" / "renflo_core_layout.png"

# layer, fill colour, dither pattern
STYLE = [
    ((64, 20), 0xb0d0ff, 1),    # nwell
    ((65, 20), 0x30b030, 0),    # diff
    ((65, 44), 0x90b030, 0),    # tap
    ((66, 20), 0xd03030, 5),    # poly
    ((68, 20), 0x3060e0, 1),    # met1
    ((69, 20), 0xc040c0, 1),    # met2
    ((70, 20), 0x20b0b0, 1),    # met3
    ((71, 20), 0xa06010, 1),    # met4
    ((89, 44), 0xe0a020, 3),    # capm
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), False)
    view.clear_layers()
    for (layer, datatype), color, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 900, 1080)
    print(PNG.relative_to(ROOT), PNG.stat().st_size, "bytes")


if __name__ == "__main__":
    main()
