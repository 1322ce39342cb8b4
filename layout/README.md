# Layout primitives

The devices of the Renflo core are drawn by `devices.py` with klayout.db straight from the sky130A GDS layers, because the kit's KLayout PCells need gdsfactory. Each function draws one device into a given cell at a given position in um and returns its terminals as `Terminal(layer, box)` pairs in um, so the core script can route to them by hand. Every coordinate must sit on the 5 nm grid, and a function raises `ValueError` when a size does not.

| Function | Device | Terminals |
| --- | --- | --- |
| `nfet(cell, x, y, w, l, nf=1, ring=True)` | `sky130_fd_pr__nfet_g5v0d10v5` | `d`, `s` on met2, `g` on met1, `b` on met1 (substrate ring) |
| `pfet(cell, x, y, w, l, nf=1, ring=True)` | `sky130_fd_pr__pfet_g5v0d10v5` in its own n-well | as for `nfet`, with `b` on the n-well ring |
| `res_high_po(cell, x, y, w, l, units=1)` | `sky130_fd_pr__res_high_po` | `a`, `b` on met1 |
| `cap_mim_m3_1(cell, x, y, w, l, columns=1, rows=1)` | `sky130_fd_pr__cap_mim_m3_1` | `top` on met4, `bottom` on met3 |
| `tap(cell, x, y, width, height, kind, hv=True, well=False)` | p or n tap | the tap's met1 |

A MOS device is drawn with its fingers side by side, and `w` is the total width. The strips alternate source and drain from the left, so the source has both ends when nf is even. The drain bus crosses the top of the diffusion on met2, the source bus runs just below it on met2, and the gates are joined by a poly bar above the diffusion with a met1 strap. A tap ring encloses the device, which also gets its thick-oxide marker (HVI) and, for the pfet, its n-well. With `ring=False` the well and marker keep their size, so devices placed edge to edge at their `extent` share them, and the caller adds a `tap()`. Each MOS also returns `junctions` (ad, as, pd, ps), counted the way Magic counts them, so the schematic line can copy them.

A long resistor is split into `units` straight bodies of equal length that stand side by side and are joined in series on met1. Magic extracts one `res_high_po` per body with its drawn `w` and `l`, and LVS merges them back into the schematic's single line. A large MIM capacitor is split into `columns` by `rows` units at most 30 um on a side, on one met3 bottom plate and under one met4 top plate. LVS compares the total area, so the schematic can keep one line of the full size.

## Test cells

`units.py` writes one test cell per device kind to `build/gds/`, with every port labelled on metal in the top cell. The hand-written schematics are in `tests/cases/layout_units/`, and `runs/layout_units.toml` checks them (DRC in KLayout and Magic, LVS in Netgen, and a small testbench on the extracted netlists at three corners).

```
$PYTHON_EXE layout/units.py
signoff run runs/layout_units.toml
```

| Cell | Contents |
| --- | --- |
| `unit_nfet` | nfet w=4 l=1, two fingers, substrate ring |
| `unit_pfet` | pfet w=4 l=1, two fingers, n-well ring |
| `unit_res` | res_high_po w=1 l=20 as two units of 10 um, with a p tap for the body |
| `unit_cap` | cap_mim_m3_1 w=10 l=10 |
| `unit_npair` | two nfets w=10 l=1 edge to edge without rings, one p tap |
| `unit_ppair` | two pfets w=10 l=1 in one n-well, one n tap |

## Kit notes

- Magic reads a `res_high_po` body as poly under the poly-resistor marker (66/13), RPM (86/20), PSDM and NPC. It extracts the marker's length as `l` and the poly width as `w`. Any width from 0.35 um is extracted as the generic device, so w = 1 and 2 need no fixed-width cell. The third terminal is the substrate under the resistor.
- The contact heads of the resistor use 0.19 by 2.0 um licon slots 0.52 um apart, with 0.08 um of poly beyond them. RPM must be at least 1.27 um wide.
- Separate thick-oxide n-wells must be 2.0 um apart, and every n-well needs a tap with metal on it (Magic's nwell.4). Overlap the wells of neighbouring pfets instead.
- A MIM's top plate is the first terminal. Magic's own generator stops at 30 um per side, which is why larger capacitors are split.
