#!/usr/bin/env python3
"""Record of the trim search over the mismatch run, from the spec folders of signoff runs."""

import argparse
import csv
import dataclasses
import datetime
import math
import re
import statistics
import sys
from pathlib import Path

TEMPERATURES = (("m40", "-40 C"), ("27", "27 C"), ("85", "85 C"))
LOADS = {"light": "1 MOhm", "standard": "20 kOhm"}
FIGURES = ("code", "search_us", "vcm_untrimmed_v",
           *(f"vcm_{load}_{suffix}_v" for load in LOADS for suffix, _ in TEMPERATURES),
           *(f"vcm_{load}_v" for load in LOADS))
LARGEST = 5


@dataclasses.dataclass(frozen=True)
class Configuration:
    bench: str
    title: str
    rows: dict


CONFIGURATIONS = (
    Configuration("trim_search", "100 pF per leg, 1 MHz clock",
                  {"light": "trim_common_mode_light", "standard": "trim_common_mode_standard"}),
    Configuration("trim_cable", "10 m of cable (1 nF per leg), 1 MHz clock",
                  {"light": "trim_cable_light", "standard": "trim_cable_standard"}),
    Configuration("trim_cable_500k", "10 m of cable (1 nF per leg), 500 kHz clock",
                  {"light": "trim_cable_500k_light", "standard": "trim_cable_500k_standard"}),
)


class RecordError(Exception):
    pass


@dataclasses.dataclass
class Run:
    command: str
    folder: Path
    date: str
    extracted: list
    schematic: list
    statuses: dict = dataclasses.field(default_factory=dict)
    samples: dict = dataclasses.field(default_factory=dict)
    failed: dict = dataclasses.field(default_factory=dict)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is no finite number")
    return value


def read_values(path):
    """{row: [(where, value)]} from a values.csv, for every row in it."""
    if not path.is_file():
        raise RecordError(f"{path}: not found")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values.csv")
        for record in reader:
            if not record["row"] or not record["where"]:
                raise RecordError(f"{path}: line {reader.line_num} has no row or place")
            value = number(record["value"], f"{path}: row {record['row']} at {record['where']}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def read_table(path):
    """The lines of a table.md, each as {column: text}."""
    if not path.is_file():
        raise RecordError(f"{path}: not found")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]

    # "\|" stands for a bar inside a cell
    def cells(line):
        return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]

    if len(lines) < 2 or "Status" not in cells(lines[0]):
        raise RecordError(f"{path}: not a table.md")
    header = cells(lines[0])
    return [dict(zip(header, cells(line))) for line in lines[2:]]


def status_of(table, row, values, path):
    """The table's line for a row with a lone max.

    A row with values is found by its worst, place and least. A row without any has an
    empty line, told from the others only by its words, so it takes the status that all
    the empty lines share.
    """
    if not values:
        statuses = {line.get("Status") for line in table if not line.get("Worst")}
        if len(statuses) != 1:
            raise RecordError(f"{path}: no single status for row {row}, which has no values")
        return {"Status": statuses.pop()}
    worst = f"{max(value for _, value in values):.5g}"
    least = f"{min(value for _, value in values):.5g}"
    places = {where for where, value in values if f"{value:.5g}" == worst}
    for line in table:
        if line.get("Worst") == worst and line.get("Where") in places and line.get("Least") == least:
            return line
    raise RecordError(f"{path}: no line for row {row}")


def read_sample(path):
    """The bench's figures from a sample's command.log, or None and the bench's last words."""
    if not path.is_file():
        raise RecordError(f"{path}: not found")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    if not figures:
        return None, lines[-1] if lines else "an empty log"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if figures["code"] != int(figures["code"]) or not -32 <= figures["code"] <= 31:
        raise RecordError(f"{path}: code {figures['code']:g} is no 6-bit code")
    figures["code"] = int(figures["code"])
    return figures, ""


def sample_number(where):
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    if not match:
        raise RecordError(f"{where!r} is not a mismatch sample")
    return int(match.group(2))


def folder_of(where):
    """The sample's run folder, named as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_netlists(folder):
    """Cells extracted and cells from schematics, from the netlists that the run used."""
    if not folder.is_dir():
        raise RecordError(f"{folder}: not found")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        name, _, kind = path.name.removesuffix(".spice").partition(".")
        (schematic if kind == "schematic" else extracted).append(name)
    return extracted, schematic


def read_bench(folder):
    """{where: figures} of the samples that ran and {number: last words} of those that failed."""
    samples, failed = {}, {}
    for sample in folder.iterdir():
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", sample.name)
        if not sample.is_dir() or not match:
            continue
        figures, words = read_sample(sample / "command.log")
        if figures is None:
            failed[int(match.group(2))] = words
        else:
            samples[f"{match.group(1)} sample {match.group(2)}"] = figures
    ordered = dict(sorted(samples.items(), key=lambda item: sample_number(item[0])))
    return ordered, dict(sorted(failed.items()))


def read_run(spec, command):
    """The configurations that one run's spec folder holds."""
    spec = Path(spec)
    values_path = spec / "values.csv"
    values = read_values(values_path)
    table = read_table(spec / "table.md")
    stamp = values_path.stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    run = Run(command, spec, date, *read_netlists(spec.parent / "netlists"))

    for configuration in CONFIGURATIONS:
        folder = spec / configuration.bench
        if not folder.is_dir():
            continue
        samples, failed = read_bench(folder)
        if not samples and not failed:
            raise RecordError(f"{folder}: no samples")

        # values.csv holds the rows only when every sample ran
        for load, row in configuration.rows.items():
            pairs = values.get(row, [])
            run.statuses[row] = status_of(table, row, pairs, spec / "table.md")
            if pairs and {where for where, _ in pairs} != set(samples):
                raise RecordError(f"{values_path}: row {row} holds other samples than {folder}")
            for where, value in pairs:
                printed = samples[where][f"vcm_{load}_v"]
                if not math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-9):
                    raise RecordError(f"{folder / folder_of(where)}: vcm_{load}_v is {printed:g}, "
                                      f"values.csv has {value:g} for row {row}")
        run.samples[configuration.bench] = samples
        run.failed[configuration.bench] = failed
    if not run.samples:
        raise RecordError(f"{spec}: no bench of the trim search")
    return run


def spread(samples, figure):
    """Worst (largest magnitude, signed) with its sample, least, greatest and sigma of one figure."""
    pairs = [(where, figures[figure]) for where, figures in samples.items()]
    worst = max(pairs, key=lambda pair: abs(pair[1]))
    values = [value for _, value in pairs]
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return {"worst": worst[1], "where": worst[0], "least": min(values), "greatest": max(values), "sigma": sigma}


def largest_offsets(samples, count=LARGEST):
    """The samples with the largest abs(code), ties broken by the larger abs(vcm_untrimmed_v)."""
    ranked = sorted(samples.items(), key=lambda item: (abs(item[1]["code"]), abs(item[1]["vcm_untrimmed_v"])),
                    reverse=True)
    return ranked[:count]


def codes_found(samples):
    counts = {}
    for figures in samples.values():
        counts[figures["code"]] = counts.get(figures["code"], 0) + 1
    return ", ".join(f"{code} ({counts[code]})" for code in sorted(counts))


def millivolts(value):
    return f"{1e3 * value:.1f}"


def escaped(text):
    return text.replace("|", "\\|")


def sample_name(where):
    return str(sample_number(where))


def netlists_of(run):
    parts = []
    if run.extracted:
        parts.append(f"{', '.join(run.extracted)} extracted from the layout")
    if run.schematic:
        parts.append(f"{', '.join(run.schematic)} from their schematics")
    return " and ".join(parts)


def section(configuration, run):
    lines = [f"## {configuration.title}", ""]
    if run is None:
        return lines + ["No run of this configuration was given when this record was written.", ""]
    samples = run.samples[configuration.bench]
    failed = run.failed[configuration.bench]
    lines += [
        f"Bench {configuration.bench}, from `{run.command}` of {run.date}, with {netlists_of(run)}. "
        f"{len(samples)} of {len(samples) + len(failed)} samples ran.",
        "",
        "| Row | Worst of the samples that ran | Status in the run's table |",
        "|---|---|---|",
    ]
    for load, row in configuration.rows.items():
        worst = f"{millivolts(max(figures[f'vcm_{load}_v'] for figures in samples.values()))} mV" if samples else "none"
        lines.append(f"| {row} | {worst} | {run.statuses[row].get('Status', '')} |")
    lines.append("")

    if failed:
        lines += [
            "The bench stopped on these samples, and the figures below leave them out:",
            "",
            "| Sample | The bench's last words |",
            "|---|---|",
        ]
        lines += [f"| {number} | {escaped(words)} |" for number, words in failed.items()]
        lines.append("")
    if not samples:
        return lines

    lines += [
        "Trimmed Vcm - AGND, in mV, with the code found at 27 C held:",
        "",
        "| Load per leg | Temperature | Worst | Sample | Least | Greatest | Sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for load, resistance in LOADS.items():
        for suffix, temperature in TEMPERATURES:
            found = spread(samples, f"vcm_{load}_{suffix}_v")
            lines.append(f"| {resistance} | {temperature} | {millivolts(found['worst'])} | "
                         f"{sample_name(found['where'])} | {millivolts(found['least'])} | "
                         f"{millivolts(found['greatest'])} | {millivolts(found['sigma'])} |")

    search = spread(samples, "search_us")
    untrimmed = spread(samples, "vcm_untrimmed_v")
    if math.isclose(search["least"], search["greatest"], rel_tol=1e-6):
        took = f"The search took {search['least']:.1f} us in every sample."
    else:
        took = f"The search took {search['least']:.1f} to {search['greatest']:.1f} us."
    lines += [
        "",
        f"Codes found, with the number of samples at each: {codes_found(samples)}. {took} "
        f"Untrimmed, averaged over the 19 us before the search starts, the common mode was "
        f"{millivolts(untrimmed['least'])} to {millivolts(untrimmed['greatest'])} mV.",
        "",
        "The five samples with the largest offset, by abs(code) and then by the untrimmed common mode "
        "(mV):",
        "",
        "| Sample | Code | Untrimmed | 1 MOhm, -40 C | 1 MOhm, 27 C | 1 MOhm, 85 C | 20 kOhm, -40 C "
        "| 20 kOhm, 27 C | 20 kOhm, 85 C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for where, figures in largest_offsets(samples):
        trimmed = [millivolts(figures[f"vcm_{load}_{suffix}_v"]) for load in LOADS for suffix, _ in TEMPERATURES]
        lines.append(f"| {sample_name(where)} | {figures['code']} | {millivolts(figures['vcm_untrimmed_v'])} | "
                     + " | ".join(trimmed) + " |")
    return lines + [""]


def markdown(runs):
    found = {}
    for run in runs:
        for bench in run.samples:
            if bench in found:
                raise RecordError(f"bench {bench} is in both {found[bench].folder} and {run.folder}")
            found[bench] = run

    lines = [
        "# Common-mode trim over the mismatch run",
        "",
        "Generated by runs/trim_records.py from the spec folders of the runs named below; regenerate it "
        "rather than edit it.",
        "",
        "The controller searches at 27 C with 1 MOhm per leg to AGND beside the configuration's capacitance. "
        "The code it finds is then loaded and held, and the output common mode is read at -40, 27 and 85 C "
        "with that load and with the standard 20 kOhm. The figures are those the trim search bench printed "
        "for each sample of the mismatch run at tt. A sample number draws the same mismatch in every run, "
        "so a sample's figures compare across the configurations.",
        "",
    ]
    for configuration in CONFIGURATIONS:
        lines += section(configuration, found.get(configuration.bench))
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("SPEC", "COMMAND"),
                        help="a run's spec folder and the command that made it")
    parser.add_argument("--markdown", required=True, help="record to write")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(spec, command) for spec, command in args.run]
        text = markdown(runs)
        Path(args.markdown).write_text(text)
    except (OSError, RecordError) as error:
        print(f"trim_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
