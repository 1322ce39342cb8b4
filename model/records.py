#!/usr/bin/env python3
"""Long records on the model at one corner: THD against level and the clip records.

Run by `make model-records` through model/records.toml, outside CI; with
--tables VALUES CSV MARKDOWN it writes that run's tables.
"""

import csv
import re
import sys
from pathlib import Path

import bench
import extract
from extract import ROOT, SimulationError, run_deck
from fit import FitError, require

LEVELS_DB = (-40, -30, -20, -12, -9, -6, -3, -2, -1, 0, 1, 2, 3)
THD_BENCH = ROOT / "bench" / "thd.spice"


def level_name(level):
    return f"thd_{'m' if level < 0 else 'p'}{abs(level)}db"


def thd_deck(cell_text, level_db):
    """bench/thd.spice around the cell with the source at level_db of full scale."""
    amplitude = 10 ** (level_db / 20)
    return bench.rewrite(THD_BENCH, [
        (bench.TOP_INCLUDE, cell_text),
        (bench.SUPPLY_INCLUDE, f".include {ROOT / 'bench' / 'supply.spice'}"),
        ("vemf EMF AGND dc 0 sin(0 1 1k)", f"vemf EMF AGND dc 0 sin(0 {amplitude:.6g} 1k)"),
    ])


def tables(values_path):
    """THD against level and the clip records from a values.csv of model/records.toml."""
    thd, clips = [], []
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        require(reader.fieldnames is not None and {"row", "where", "value"} <= set(reader.fieldnames),
                f"{values_path}: not a values.csv")
        for record in reader:
            value = float(record["value"])
            level = re.fullmatch(r"thd_([mp])(\d+)db", record["row"])
            if level:
                sign = -1 if level.group(1) == "m" else 1
                thd.append((record["where"], sign * int(level.group(2)), value))
            elif record["row"].startswith("clip_record_"):
                clips.append((record["where"], record["row"], value))
            else:
                raise FitError(f"{values_path}: unexpected row {record['row']}")
    require(thd and clips, f"{values_path}: no records")
    return sorted(thd, key=lambda item: (item[0], item[1])), clips


def write_tables(values_path, csv_path, markdown_path, run):
    thd, clips = tables(values_path)
    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_db", "thd_db", "corner"])
        for corner, level, value in thd:
            writer.writerow([level, value, corner])
    corners = sorted({corner for corner, _, _ in thd})
    lines = [f"Written by make model-records from {run} (model, parameters from the extracted core).", "",
             "| Level (dB of full scale) | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for level in LEVELS_DB:
        cells = [next((f"{value:.1f} dB" for c, l, value in thd if c == corner and l == level), "not run")
                 for corner in corners]
        lines.append(f"| {level:+d} | " + " | ".join(cells) + " |")
    lines += ["", "| Clip record, 20 ms | Corner | Peak abs(I(OUT+) + I(OUT-)) | Limit |", "|---|---|---|---|"]
    for corner, row, value in clips:
        held = "OUT- at VSS" if row.endswith("vss") else "OUT- at AGND"
        lines.append(f"| {held} | {corner} | {value:.1f} uA | at most 300 uA |")
    Path(markdown_path).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--tables":
        try:
            write_tables(sys.argv[2], sys.argv[3], sys.argv[4], "signoff run model/records.toml")
        except (FitError, OSError, ValueError, KeyError) as error:
            print(f"model_records: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        folder, header, netlist, vdd = extract.environment()
        parameters = bench.parameters_for(folder, header, netlist, vdd)
        cell = bench.model_text(parameters, vdd)
        for level in LEVELS_DB:
            values, _ = run_deck(folder / "thd", level_name(level), thd_deck(cell, level), osdi=bench.OSDI)
            require("thd_db" in values, f"THD at {level} dB: no figure")
            print(f"{level_name(level)} = {values['thd_db']:.4g}")
        for held_at, name in (("VSS", "clip_record_vss_ua"), ("AGND", "clip_record_agnd_ua")):
            peak = bench.model_run(folder / name, parameters, 20, vdd, held_at)
            print(f"{name} = {peak:.4g}")
    except (SimulationError, FitError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
