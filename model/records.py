#!/usr/bin/env python3
"""Long records on the model at one corner: THD against level and frequency, and the clip records.

Run by `make model-records` through model/records.toml, outside CI; with
--tables VALUES LEVEL_CSV MARKDOWN [FREQUENCY_CSV] it writes that run's tables.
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
FREQUENCIES_HZ = (20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000)


def level_name(level):
    return f"thd_{'m' if level < 0 else 'p'}{abs(level)}db"


def frequency_name(frequency):
    if frequency >= 1000 and frequency % 1000 == 0:
        return f"thd_f{frequency // 1000}khz"
    return f"thd_f{frequency}hz"


def tables(values_path):
    """THD against level, THD against frequency and the clip records from a values.csv of model/records.toml."""
    thd, spectrum, clips = [], [], []
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        require(reader.fieldnames is not None and {"row", "where", "value"} <= set(reader.fieldnames),
                f"{values_path}: not a values.csv")
        for record in reader:
            value = float(record["value"])
            level = re.fullmatch(r"thd_([mp])(\d+)db", record["row"])
            frequency = re.fullmatch(r"thd_f(\d+)(k?)hz", record["row"])
            if level:
                sign = -1 if level.group(1) == "m" else 1
                thd.append((record["where"], sign * int(level.group(2)), value))
            elif frequency:
                hertz = int(frequency.group(1)) * (1000 if frequency.group(2) else 1)
                require(hertz in FREQUENCIES_HZ and frequency_name(hertz) == record["row"],
                        f"{values_path}: unexpected row {record['row']}")
                spectrum.append((record["where"], hertz, value))
            elif record["row"].startswith("clip_record_"):
                clips.append((record["where"], record["row"], value))
            else:
                raise FitError(f"{values_path}: unexpected row {record['row']}")
    require(thd and spectrum and clips, f"{values_path}: no records")
    return sorted(thd), sorted(spectrum), clips


def write_csv(path, first, records):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([first, "thd_db", "corner"])
        for corner, point, value in records:
            writer.writerow([point, value, corner])


def thd_table(records, heading, points, label):
    corners = sorted({corner for corner, _, _ in records})
    lines = [f"| {heading} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for point in points:
        cells = [next((f"{value:.1f} dB" for c, p, value in records if c == corner and p == point), "not run")
                 for corner in corners]
        lines.append(f"| {label(point)} | " + " | ".join(cells) + " |")
    return lines


def frequency_label(hertz):
    return f"{hertz // 1000} kHz" if hertz >= 1000 else f"{hertz} Hz"


def write_tables(values_path, csv_path, markdown_path, run, frequency_csv_path=None):
    thd, spectrum, clips = tables(values_path)
    if frequency_csv_path is None:
        frequency_csv_path = Path(csv_path).parent / "thd_frequency.csv"
    write_csv(csv_path, "level_db", thd)
    write_csv(frequency_csv_path, "frequency_hz", spectrum)

    lines = [f"Written by make model-records from {run} (model, parameters from the extracted core).", "",
             "THD of Vod at 1 kHz against level:", ""]
    lines += thd_table(thd, "Level (dB of full scale)", LEVELS_DB, lambda level: f"{level:+d}")
    lines += ["", "THD of Vod at full scale against frequency:", ""]
    lines += thd_table(spectrum, "Frequency", FREQUENCIES_HZ, frequency_label)
    lines += ["", "| Clip record, 20 ms | Corner | Peak abs(I(OUT+) + I(OUT-)) | Limit |", "|---|---|---|---|"]
    for corner, row, value in clips:
        held = "OUT- at VSS" if row.endswith("vss") else "OUT- at AGND"
        lines.append(f"| {held} | {corner} | {value:.1f} uA | at most 300 uA |")
    Path(markdown_path).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) in (5, 6) and sys.argv[1] == "--tables":
        try:
            write_tables(*sys.argv[2:5], "signoff run model/records.toml", *sys.argv[5:])
        except (FitError, OSError, ValueError, KeyError) as error:
            print(f"model_records: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        folder, header, netlist, vdd = extract.environment()
        parameters = bench.parameters_for(folder, header, netlist, vdd)
        cell = bench.model_text(parameters, vdd)
        for level in LEVELS_DB:
            values, _ = run_deck(folder / "thd", level_name(level), bench.thd_deck(cell, level), osdi=bench.OSDI)
            require("thd_db" in values, f"THD at {level} dB: no figure")
            print(f"{level_name(level)} = {values['thd_db']:.4g}")
        for frequency in FREQUENCIES_HZ:
            name = frequency_name(frequency)
            values, _ = run_deck(folder / "thd", name, bench.thd_deck(cell, 0, frequency), osdi=bench.OSDI)
            require("thd_db" in values, f"THD at {frequency} Hz: no figure")
            print(f"{name} = {values['thd_db']:.4g}")
        for held_at, name in (("VSS", "clip_record_vss_ua"), ("AGND", "clip_record_agnd_ua")):
            peak = bench.model_run(folder / name, parameters, 20, vdd, held_at)
            print(f"{name} = {peak:.4g}")
    except (SimulationError, FitError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
