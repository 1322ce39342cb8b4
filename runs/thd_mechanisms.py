#!/usr/bin/env python3
"""Table of the THD mechanism study from the values.csv of runs/thd_mechanisms.toml."""
import argparse
import csv
import datetime
import math
import pathlib
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
FIGURES = {"thd": "THD", "h2": "H2", "h3": "H3"}

# the configuration's binding row, which this table leaves to the run's own report
CHECK_ROWS = {"thd_limit"}

# copies in the order of the study, with what each takes out
COPIES = {
    "base": "nothing: bench/thd.spice as it is",
    "balanced_source": "the input common mode: half the EMF on each input, each through 100 ohm",
    "pair_body": "the input pair's body effect: its bodies on the tail node",
    "pair_linear": "the input pair and tail: a linear transconductor at the pair's own gm",
    "feedback_ideal": "the feedback resistors' model: ideal resistors of the kit's value",
    "buildout_ideal": "the build-out's model: an ideal resistor of the kit's value",
    "legs_linear": "the output pairs: linear devices at their operating point",
    "folding_ideal": "Gm1's cascodes: ideal current buffers at their operating point",
    "clamps_off": "the gate-drive clamps: both diode stacks of each output leg left out",
}


class StudyError(Exception):
    pass


def read_values(path):
    """Figures by (copy, figure, corner, level) from a values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: not a values.csv")
        for record in reader:
            if record["row"] in CHECK_ROWS:
                continue
            row = re.fullmatch(r"(\w+)_(thd|h2|h3)", record["row"] or "")
            where = re.fullmatch(r"(\w+) level=(-?\d+(?:\.\d+)?)", record["where"] or "")
            if not row or row.group(1) not in COPIES:
                raise StudyError(f"{path}: unexpected row {record['row']!r}")
            if not where:
                raise StudyError(f"{path}: unexpected place {record['where']!r} of row {record['row']}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: row {record['row']} at {record['where']} has no number") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {record['row']} at {record['where']} is {value}")
            values[row.group(1), row.group(2), where.group(1), float(where.group(2))] = value
    if not values:
        raise StudyError(f"{path}: no figures")
    return values


def harmonic_power(h2_db, h3_db):
    """H2 and H3 power against the fundamental's, in linear terms."""
    return 10 ** (h2_db / 10) + 10 ** (h3_db / 10)


def shares(values):
    """Each copy's share of the base copy's H2 plus H3 power, by (copy, corner, level)."""
    found = {}
    places = sorted({(corner, level) for _, _, corner, level in values})
    for corner, level in places:
        try:
            base = harmonic_power(values["base", "h2", corner, level], values["base", "h3", corner, level])
        except KeyError:
            raise StudyError(f"no base H2 and H3 at {corner}, level {level:g} dB") from None
        for copy in COPIES:
            if copy != "base" and (copy, "h2", corner, level) in values and (copy, "h3", corner, level) in values:
                power = harmonic_power(values[copy, "h2", corner, level], values[copy, "h3", corner, level])
                found[copy, corner, level] = 1 - power / base
    return found


def corners_of(values):
    present = {corner for _, _, corner, _ in values}
    return [corner for corner in CORNERS if corner in present] + sorted(present - set(CORNERS))


def level_name(level):
    return "full scale" if level == 0 else f"{level:+g} dB"


def markdown(values, date):
    corners = corners_of(values)
    levels = sorted({level for *_, level in values})
    copies = [copy for copy in COPIES if any(key[0] == copy for key in values)]
    found = shares(values)
    header = "| " + " | ".join(corners) + " |"
    rule = "|---" * len(corners) + "|"

    lines = [
        "# THD mechanisms of the driver",
        "",
        f"Written by `make thd-mechanisms` from `signoff run runs/thd_mechanisms.toml` (schematic, "
        f"the five corners), {date}.",
        "",
        "Each copy of the THD bench (1 kHz, single-ended source on INP, 20 kOhm || 100 pF per leg) "
        "takes one mechanism out. H2 and H3 are against the fundamental of Vod over the last period "
        "of a 3 ms run.",
        "",
        "| Copy | Takes out |",
        "|---|---|",
    ]
    lines += [f"| {copy} | {COPIES[copy]} |" for copy in copies]

    lines += [
        "",
        "## Share of the harmonic power",
        "",
        "The share of a copy is 1 - P(copy) / P(base), with P the power of H2 plus H3 against the "
        "fundamental. A share near 100 % means that the mechanism sets the distortion there, and a "
        "negative share means that taking it out made the distortion worse.",
        "",
        "| Copy | Level " + header,
        "|---|---" + rule,
    ]
    for copy in copies[1:]:
        for level in levels:
            cells = [f"{100 * found[copy, corner, level]:.1f} %" if (copy, corner, level) in found else "no figure"
                     for corner in corners]
            lines.append(f"| {copy} | {level_name(level)} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Harmonics",
        "",
        "| Copy | Level | Figure " + header,
        "|---|---|---" + rule,
    ]
    for copy in copies:
        for level in levels:
            for figure, word in FIGURES.items():
                cells = [f"{values[copy, figure, corner, level]:.1f} dB" if (copy, figure, corner, level) in values
                         else "no figure" for corner in corners]
                lines.append(f"| {copy} | {level_name(level)} | {word} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write(values_path, markdown_path):
    values = read_values(values_path)
    stamp = pathlib.Path(values_path).stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    pathlib.Path(markdown_path).write_text(markdown(values, date))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of signoff run runs/thd_mechanisms.toml")
    parser.add_argument("markdown", help="table to write")
    args = parser.parse_args(argv)
    try:
        write(args.values, args.markdown)
    except (OSError, StudyError) as error:
        print(f"thd_mechanisms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
