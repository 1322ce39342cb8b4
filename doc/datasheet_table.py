"""Writes the datasheet's performance table from a sign-off values.csv and the limits."""

import argparse
import csv
import math
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = "build/signoff/renflo/spec/values.csv"
CONFIG = "signoff/renflo.toml"
OUTPUT = "doc/datasheet_rows.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit) in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")

    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != HEADER:
            raise DatasheetError(f"{path}: line 1 is {first!r}, expected the header {','.join(HEADER)}")
        for fields in reader:
            line = reader.line_num
            if not fields:
                continue
            if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
                raise DatasheetError(f"{path}:{line}: can't parse {','.join(fields)!r}")
            row, where, text, unit, _netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {text!r} of row {row} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {text!r} of row {row} is not finite")
            values.append((row, where, value, unit))
    return values


def read_limits(config):
    """[[spec]] rows of a configuration and the files it includes, included ones first."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: no such file")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}") from None

    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for name in included:
        rows += read_limits(ROOT / name)

    for spec in data.get("spec", []):
        name = spec.get("name")
        if not name:
            raise DatasheetError(f"{config}: a [[spec]] row has no name")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{config}: row {name} has neither min nor max")
        rows.append(spec)
    return rows


def margin(spec, value):
    """Distance from value to the nearer limit, negative past it."""
    room = []
    if "min" in spec:
        room.append(value - spec["min"])
    if "max" in spec:
        room.append(spec["max"] - value)
    return min(room)


def worst(spec, measured):
    """The (where, value) with the least margin; the first one wins a tie."""
    pick = None
    for where, value in measured:
        if pick is None or margin(spec, value) < margin(spec, pick[1]):
            pick = (where, value)
    return pick


def number(value):
    text = f"{value:.4g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return text


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        words = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "min" in spec:
        words = f"at least {number(spec['min'])}"
    else:
        words = f"at most {number(spec['max'])}"
    return f"{words} {unit}".strip()


def row_netlists(pairs, specs):
    """{row: label} from ROW=LABEL pairs, each naming a row of the limits."""
    names = {spec["name"] for spec in specs}
    labels = {}
    for pair in pairs:
        row, equals, label = pair.partition("=")
        row, label = row.strip(), label.strip()
        if not equals or not row or not label:
            raise DatasheetError(f"--row-netlist {pair!r}: expected ROW=LABEL")
        if row not in names:
            raise DatasheetError(f"--row-netlist {pair!r}: the limits have no row {row}")
        if row in labels:
            raise DatasheetError(f"--row-netlist {pair!r}: row {row} is labelled twice")
        labels[row] = label
    return labels


def table_rows(specs, values, netlist, run, labels=None):
    """One list of cells per limit row, in the limits' order; labels overrides netlist per row."""
    labels = labels or {}
    names = {spec["name"] for spec in specs}
    measured = {}
    for row, where, value, unit in values:
        if row not in names:
            raise DatasheetError(f"row {row} of the values has no limit")
        spec = next(spec for spec in specs if spec["name"] == row)
        if unit != spec.get("unit", ""):
            raise DatasheetError(f"row {row} at {where} is in {unit!r}, the limits say {spec.get('unit', '')!r}")
        measured.setdefault(row, []).append((where, value))

    rows = []
    for spec in specs:
        name = spec["name"]
        if name not in measured:
            rows.append([name, limit_text(spec), "", "", "not measured", "", ""])
            continue

        where, value = worst(spec, measured[name])
        status = "met" if margin(spec, value) >= 0 else "not met"
        if spec.get("stretch"):
            status += " (stretch)"
        elif status == "not met" and spec.get("out_of_reach"):
            status += " (out of reach)"
        figure = f"{number(value)} {spec.get('unit', '')}".strip()
        rows.append([name, limit_text(spec), figure, where, status, labels.get(name, netlist), run])
    return rows


def list_table(rows, command):
    heads = ["Row", "Limit", "Worst", "Where", "Status", "Netlist", "Run"]
    lines = [
        f".. Generated by {command}; edits here are overwritten.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 14 12 14 12 12 14",
        "",
    ]
    for cells in [heads] + rows:
        lines.append(f"   * - {cells[0]}".rstrip())
        for cell in cells[1:]:
            lines.append(f"     - {cell}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Datasheet performance table from a sign-off run")
    parser.add_argument("--values", default=VALUES, help=f"values.csv of the run (default {VALUES})")
    parser.add_argument("--config", default=CONFIG, help=f"configuration with the limits (default {CONFIG})")
    parser.add_argument("--output", default=OUTPUT, help=f"RST list-table to write (default {OUTPUT})")
    parser.add_argument("--run", required=True, help='the run, e.g. "signoff run signoff/renflo.toml, 2026-12-25"')
    # values.csv labels every row "schematic" even where the run simulates
    # renflo_core from its extracted layout, so the label is given here.
    parser.add_argument("--netlist", default="extracted core", help="netlist label for every row")
    # Rows whose benches simulate one block alone, or no netlist at all, say so here.
    parser.add_argument("--row-netlist", action="append", default=[], metavar="ROW=LABEL",
                        help="netlist label of one row in place of --netlist")
    args = parser.parse_args(argv)

    try:
        specs = read_limits(args.config)
        values = read_values(args.values)
        labels = row_netlists(args.row_netlist, specs)
        rows = table_rows(specs, values, args.netlist, args.run, labels)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "doc/datasheet_table.py"] + argv)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(list_table(rows, command))
    print(f"{output}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
