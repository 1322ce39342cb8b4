"""Tables of make thd-level from the values.csv of signoff run runs/thd_level.toml."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet_table import DatasheetError, read_values  # noqa: E402

VALUES = "build/signoff/renflo-thd-level/spec/values.csv"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]

# (level in dB of full scale, frequency in Hz), in the order of the table
POINTS = [(-20, 1000), (-6, 1000), (0, 1000), (3, 1000), (0, 5000), (0, 10000), (0, 20000)]

ROW = re.compile(r"thd_([mp])(\d+)db_(\d+)khz")
SUFFIXES = {"k": 1e3, "meg": 1e6}


class TableError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|k)?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def point_of(row):
    """(level_db, frequency_hz) that a row's name stands for."""
    match = ROW.fullmatch(row)
    if not match:
        raise TableError(f"row {row} is not a thd_LEVELdb_FREQUENCYkhz row")
    sign = -1 if match.group(1) == "m" else 1
    return sign * int(match.group(2)), int(match.group(3)) * 1000


def settings_of(path, row, where):
    """Corner and the deck's level and freq from a where field such as 'tt freq=1k level=-20'."""
    corner, *words = where.split()
    settings = {}
    for word in words:
        name, equals, text = word.partition("=")
        try:
            settings[name] = spice_number(text)
        except ValueError:
            raise TableError(f"{path}: row {row}: can't read {word!r} in {where!r}") from None
        if not equals:
            raise TableError(f"{path}: row {row}: can't read {word!r} in {where!r}")
    if set(settings) != {"level", "freq"}:
        raise TableError(f"{path}: row {row}: {where!r} does not set exactly level and freq")
    return corner, settings["level"], settings["freq"]


def read_points(path):
    """{(corner, level_db, frequency_hz): thd_db} from a values.csv of runs/thd_level.toml."""
    try:
        values = read_values(path)
    except DatasheetError as error:
        raise TableError(str(error)) from None

    points = {}
    for row, where, value, unit in values:
        if unit != "dB":
            raise TableError(f"{path}: row {row} at {where!r} is in {unit!r}, expected 'dB'")
        level, frequency = point_of(row)
        corner, run_level, run_frequency = settings_of(path, row, where)
        # The row's name and the deck parameters it ran at must agree, so a slip in
        # the configuration's `at` can't file a figure under another point.
        if not (math.isclose(run_level, level) and math.isclose(run_frequency, frequency)):
            raise TableError(f"{path}: row {row} ran at {where!r}")
        if (corner, level, frequency) in points:
            raise TableError(f"{path}: row {row} at {corner} appears twice")
        points[corner, level, frequency] = value
    if not points:
        raise TableError(f"{path}: no rows")
    return points


def frequency_label(frequency):
    return f"{frequency // 1000} kHz"


def write_tables(values_path, csv_path, markdown_path, run):
    """Writes both tables; returns the points of the five corners that the run left out."""
    points = read_points(values_path)

    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_db", "frequency_hz", "thd_db", "corner"])
        for corner in CORNERS:
            for level, frequency in POINTS:
                if (corner, level, frequency) in points:
                    writer.writerow([level, frequency, points[corner, level, frequency], corner])

    lines = [f"Written by make thd-level from {run} (extracted core).", "",
             "THD of Vod into the standard load (20 kOhm || 100 pF per leg), transistors. "
             "The limit of the specification's thd row is at most -70 dB at full scale and 1 kHz.", "",
             "| Level (dB of full scale) | Frequency | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    missing = []
    for level, frequency in POINTS:
        cells = []
        for corner in CORNERS:
            if (corner, level, frequency) in points:
                cells.append(f"{points[corner, level, frequency]:.1f} dB")
            else:
                cells.append("not run")
                missing.append(f"{level:+d} dB at {frequency_label(frequency)}, {corner}")
        lines.append(f"| {level:+d} | {frequency_label(frequency)} | " + " | ".join(cells) + " |")
    Path(markdown_path).parent.mkdir(parents=True, exist_ok=True)
    Path(markdown_path).write_text("\n".join(lines) + "\n")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of make thd-level")
    parser.add_argument("--values", default=VALUES, help=f"values.csv of the run (default {VALUES})")
    parser.add_argument("--csv", default="runs/thd_level.csv")
    parser.add_argument("--markdown", default="runs/thd_level.md")
    parser.add_argument("--run", required=True, help="the run and its date, for the first line")
    args = parser.parse_args(argv)

    try:
        missing = write_tables(args.values, args.csv, args.markdown, args.run)
    except (TableError, OSError) as error:
        print(f"thd_level: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"thd_level: the run has no figure for {'; '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
