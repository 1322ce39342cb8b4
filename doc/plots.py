"""Datasheet plots of the sign-off runs and the model, into doc/plots/."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from datasheet_table import DatasheetError, read_values

matplotlib.use("Agg")

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_high", "ff_hot_low"]
LOOP_FOLDER = "build/signoff/renflo/spec/loop"
VALUES = "build/signoff/renflo/spec/values.csv"
LIGHT_VALUES = "build/signoff/renflo-light-load/spec/values.csv"
THD_LEVEL = "model/thd_level.csv"
THD_FREQUENCY = "model/thd_frequency.csv"
THD_TRANSISTORS = "runs/thd_level.csv"
CLIP_TRANSISTOR = "build/model/clip_wave_tt_transistor.txt"
CLIP_MODEL = "build/model/clip_wave_tt_model.txt"
PLOTS = "doc/plots"

WINDOW_V = 0.5
CLIP_LIMIT_UA = 300
THD_LIMIT_DB = -70
AGREEMENT_LIMIT_DB = 3


class PlotError(Exception):
    pass


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {text!r} is not finite")
    return value


def lines_of(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path, path.read_text().splitlines()


def columns_of(path, numbered, width, what):
    """Rows of width numbers from (line number, text) pairs, the first column rising."""
    rows = []
    for line, content in numbered:
        fields = content.split()
        if not fields:
            continue
        if len(fields) != width:
            raise PlotError(f"{path}:{line}: expected {width} columns, found {len(fields)}")
        rows.append([number(path, line, field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two {what}")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: {what} do not rise")
    return data


# loop gain

def read_loop_gain(path, columns):
    """frequency, magnitude in dB and phase in degrees from a wrdata file of the loop bench."""
    path, text = lines_of(path)
    header = text[0].split() if text else []
    if header != ["frequency"] + columns:
        raise PlotError(f"{path}:1: header {header!r}, expected {['frequency'] + columns!r}")

    data = columns_of(path, enumerate(text[1:], start=2), 3, "frequencies")
    return data[:, 0], data[:, 1], data[:, 2]


def plot_loop_gain(folder, corners, run, netlist, output):
    loops = [
        ("Differential", "loop_differential.txt", ["tdm_db", "tdm_ph"]),
        ("Common mode", "loop_common_mode.txt", ["tcm_db1", "tcm_ph1"]),
    ]
    curves = {}
    for corner in corners:
        for title, name, columns in loops:
            curves[corner, title] = read_loop_gain(Path(folder) / corner / name, columns)

    figure, axes = plt.subplots(2, 2, figsize=(6, 4), dpi=100, sharex=True)
    for column, (title, _name, _columns) in enumerate(loops):
        magnitude, phase = axes[0, column], axes[1, column]
        for corner in corners:
            frequency, gain_db, phase_deg = curves[corner, title]
            magnitude.semilogx(frequency, gain_db, linewidth=0.9, label=corner)
            phase.semilogx(frequency, phase_deg, linewidth=0.9)
        magnitude.axhline(0, color="black", linewidth=0.5)
        phase.axhline(-180, color="black", linewidth=0.5)
        magnitude.set_title(title, fontsize=8)
        phase.set_xlabel("Frequency (Hz)", fontsize=7)
    axes[0, 0].set_ylabel("Gain (dB)", fontsize=7)
    axes[1, 0].set_ylabel("Phase (deg)", fontsize=7)
    axes[0, 1].legend(fontsize=6, loc="upper right")
    finish(figure, axes.flat, "Loop gain, 20 kOhm || 100 pF per leg", f"{run}, {netlist}", output)


# output common mode over mismatch

def common_mode_samples(values, rows):
    """Sample values of each named row, in file order."""
    found = {row: [] for row in rows}
    for row, _where, value, unit in values:
        if row in found:
            if unit != "V":
                raise PlotError(f"row {row} is in {unit!r}, expected 'V'")
            found[row].append(value)
    for row, samples in found.items():
        if not samples:
            raise PlotError(f"row {row} has no values")
    return found


def light_load_rows(values):
    rows = []
    for row, _where, _value, _unit in values:
        if row not in rows:
            if not row.startswith("common_mode_"):
                raise PlotError(f"light-load row {row} is not a common_mode_LOAD row")
            rows.append(row)
    if not rows:
        raise PlotError("the light-load values hold no rows")
    return rows


def plot_common_mode(values_path, light_path, run, light_run, netlist, light_netlist, output):
    standard = common_mode_samples(read_values(values_path), ["offset_common_mode"])
    light_values = read_values(light_path)
    light = common_mode_samples(light_values, light_load_rows(light_values))

    groups = [(f"20k\n{netlist}", standard["offset_common_mode"])]
    for row, samples in light.items():
        load = row.removeprefix("common_mode_").replace("meg", "M")
        groups.append((f"{load}\n{light_netlist}", samples))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.axhspan(-WINDOW_V, WINDOW_V, color="0.9", zorder=0)
    for edge in (-WINDOW_V, WINDOW_V):
        axis.axhline(edge, color="black", linewidth=0.6, linestyle="--")
    for position, (_label, samples) in enumerate(groups):
        spread = np.linspace(-0.15, 0.15, len(samples))
        axis.plot(position + spread, samples, ".", markersize=4, color="C0")
    axis.set_xticks(range(len(groups)), [label for label, _samples in groups], fontsize=7)
    axis.set_xlabel("Load per leg to AGND (Ohm), each with 100 pF", fontsize=7)
    axis.set_ylabel("Output common mode from AGND (V)", fontsize=7)
    caption = f"{run}; {light_run}"
    finish(figure, [axis], "Output common mode, 30 mismatch samples at tt", caption, output)


# THD against level and frequency

def table_rows(path, header):
    """(line, fields) of a csv table with the given header, each row complete to its last field."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise PlotError(f"{path}:1: header {first!r}, expected {','.join(header)}")
        rows = [(reader.line_num, fields) for fields in reader if fields]
    for line, fields in rows:
        if len(fields) != len(header) or not fields[-1]:
            raise PlotError(f"{path}:{line}: can't parse {','.join(fields)!r}")
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def read_thd_level(path, first="level_db"):
    """{corner: (level_db or frequency_hz, thd_db)} of the model, sorted by the first column."""
    found = {}
    for line, fields in table_rows(path, [first, "thd_db", "corner"]):
        level, thd = number(path, line, fields[0]), number(path, line, fields[1])
        found.setdefault(fields[2], []).append((level, thd))

    curves = {}
    for corner, points in found.items():
        points.sort()
        curves[corner] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return curves


def read_thd_transistors(path):
    """{(corner, level_db, frequency_hz): thd_db} from the table of make thd-level."""
    found = {}
    for line, fields in table_rows(path, ["level_db", "frequency_hz", "thd_db", "corner"]):
        key = (fields[3], number(path, line, fields[0]), number(path, line, fields[1]))
        if key in found:
            raise PlotError(f"{path}:{line}: {key[0]} at {fields[0]} dB and {fields[1]} Hz appears twice")
        found[key] = number(path, line, fields[2])
    return found


def transistor_points(found, corner, points):
    """THD of one corner at each (level_db, frequency_hz); every point must be there."""
    missing = [point for point in points if (corner, *point) not in found]
    if missing:
        listed = ", ".join(f"{level:+g} dB at {frequency:g} Hz" for level, frequency in missing)
        raise PlotError(f"the transistor table has no figure for {corner} at {listed}")
    return np.array([found[(corner, *point)] for point in points])


def agreement(values, row, corners):
    """{corner: value} of one model_thd agreement row, exactly once at every corner."""
    found = {}
    for name, where, value, unit in values:
        if name != row:
            continue
        if unit != "dB":
            raise PlotError(f"row {row} is in {unit!r}, expected 'dB'")
        if where in found:
            raise PlotError(f"row {row} has two values at {where}")
        found[where] = value
    for corner in corners:
        if corner not in found:
            raise PlotError(f"row {row} has no value at {corner}")
    return found


def model_corners(values, rows, corners):
    """The corners at which every one of the agreement rows is met."""
    figures = [agreement(values, row, corners) for row in rows]
    return [corner for corner in corners if all(found[corner] <= AGREEMENT_LIMIT_DB for found in figures)]


# what each THD plot draws: the model's curve, the rows that admit it, and the
# transistor points in its place
THD_PLOTS = {
    "thd-level": {
        "first": "level_db",
        "rows": ["model_thd_agreement"],
        "points": [(-20, 1000), (-6, 1000), (0, 1000), (3, 1000)],
        "axis": 0,
        "log": False,
        "xlabel": "Level (dB from full scale, 1 V peak at the input)",
        "ylabel": "THD at 1 kHz (dB)",
        "title": "THD against level, balanced load",
    },
    "thd-frequency": {
        "first": "frequency_hz",
        "rows": ["model_thd_agreement", "model_thd_agreement_20k"],
        "points": [(0, 1000), (0, 5000), (0, 10000), (0, 20000)],
        "axis": 1,
        "log": True,
        "xlabel": "Frequency (Hz)",
        "ylabel": "THD at full scale (dB)",
        "title": "THD against frequency, balanced load",
    },
}


def thd_choice(plot, model_path, transistor_path, values_path, corners):
    """Per corner, ("model", x, thd) where the agreement rows are met, else ("transistors", x, thd)."""
    kind = THD_PLOTS[plot]
    met = model_corners(read_values(values_path), kind["rows"], corners)
    curves = read_thd_level(model_path, kind["first"])
    found = read_thd_transistors(transistor_path)

    chosen = {}
    for corner in corners:
        if corner in met:
            if corner not in curves:
                raise PlotError(f"{model_path}: no curve at {corner}")
            chosen[corner] = ("model", *curves[corner])
        else:
            x = np.array([point[kind["axis"]] for point in kind["points"]], dtype=float)
            chosen[corner] = ("transistors", x, transistor_points(found, corner, kind["points"]))
    return chosen


def plot_thd(plot, model_path, transistor_path, values_path, corners, runs, output):
    kind = THD_PLOTS[plot]
    chosen = thd_choice(plot, model_path, transistor_path, values_path, corners)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, corner in enumerate(corners):
        source, x, thd = chosen[corner]
        if source == "model":
            axis.plot(x, thd, linewidth=0.9, color=f"C{index}", label=f"{corner}, model")
        else:
            axis.plot(x, thd, "o", markersize=4, fillstyle="none", color=f"C{index}",
                      label=f"{corner}, transistors, extracted core")
    if kind["log"]:
        axis.set_xscale("log")
    axis.axhline(THD_LIMIT_DB, color="black", linewidth=0.6, linestyle="--")
    axis.text(axis.get_xlim()[0], THD_LIMIT_DB, " limit at full scale and 1 kHz", fontsize=6, va="bottom")
    axis.set_xlabel(kind["xlabel"], fontsize=7)
    axis.set_ylabel(kind["ylabel"], fontsize=7)
    axis.legend(fontsize=6)

    sources = {source for source, _x, _thd in chosen.values()}
    caption = []
    if "model" in sources:
        caption.append(f"model: {runs['model']}")
    if "transistors" in sources:
        caption.append(f"transistors: {runs['transistors']}")
    caption = "; ".join(caption) + f"\nmodel where {' and '.join(kind['rows'])} at most {AGREEMENT_LIMIT_DB} dB " \
        f"in {runs['agreement']}"
    finish(figure, [axis], kind["title"], caption, output)


# clip waveform

def read_clip_wave(path):
    """time in s and common-mode current in A; an optional header names the two columns."""
    path, text = lines_of(path)
    numbered = enumerate(text, start=1)
    if text and text[0].split() == ["time_s", "i_common_a"]:
        numbered = enumerate(text[1:], start=2)
    data = columns_of(path, numbered, 2, "times")
    return data[:, 0], data[:, 1]


def clip_window(time, current, start, stop):
    """Time in ms and |current| in uA over start to stop (s); the record must span the window."""
    if time[0] > start or time[-1] < stop:
        raise PlotError(f"the record spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    return time[inside] * 1e3, np.abs(current[inside]) * 1e6


def plot_clip_wave(transistor_path, model_path, start, stop, run, netlist, output):
    traces = [
        (f"transistors, {netlist}", read_clip_wave(transistor_path)),
        ("model", read_clip_wave(model_path)),
    ]

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for label, (time, current) in traces:
        time_ms, current_ua = clip_window(time, current, start, stop)
        axis.plot(time_ms, current_ua, linewidth=0.8, label=label)
    axis.axhline(CLIP_LIMIT_UA, color="black", linewidth=0.6, linestyle="--")
    axis.text(start * 1e3, CLIP_LIMIT_UA, " limit", fontsize=6, va="bottom")
    axis.set_xlabel("Time (ms)", fontsize=7)
    axis.set_ylabel("|I(OUT+) + I(OUT-)| (uA)", fontsize=7)
    axis.legend(fontsize=6)
    finish(figure, [axis], "Common-mode current, OUT- grounded, clipping, tt", run, output)


def finish(figure, axes, title, caption, output):
    for axis in axes:
        axis.tick_params(labelsize=6)
        axis.grid(True, linewidth=0.3, color="0.8")
    figure.suptitle(title, fontsize=9)
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=6)
    figure.tight_layout(rect=(0, 0.04 * (caption.count("\n") + 1), 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{output}: {output.stat().st_size} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    plots = parser.add_subparsers(dest="plot", required=True)

    loop = plots.add_parser("loop-gain", help="differential and common-mode loop gain at the corners")
    loop.add_argument("--folder", default=LOOP_FOLDER, help=f"the loop bench's run folders (default {LOOP_FOLDER})")
    loop.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    loop.add_argument("--netlist", default="extracted core")
    loop.add_argument("--output", default=f"{PLOTS}/loop_gain.png")

    common = plots.add_parser("common-mode", help="output common mode over the mismatch run")
    common.add_argument("--values", default=VALUES, help=f"values.csv with offset_common_mode (default {VALUES})")
    common.add_argument("--light-values", default=LIGHT_VALUES, help=f"values.csv of make light-load (default {LIGHT_VALUES})")
    common.add_argument("--light-run", required=True, help="the light-load run, for the caption")
    common.add_argument("--netlist", default="extracted core")
    common.add_argument("--light-netlist", default="schematic")
    common.add_argument("--output", default=f"{PLOTS}/common_mode_mismatch.png")

    thd = plots.add_parser("thd-level", help="THD against level, model or transistors per corner")
    thd.add_argument("--input", default=THD_LEVEL, help=f"level_db,thd_db,corner CSV of the model (default {THD_LEVEL})")
    thd.add_argument("--output", default=f"{PLOTS}/thd_level.png")

    spectrum = plots.add_parser("thd-frequency", help="THD against frequency, model or transistors per corner")
    spectrum.add_argument("--input", default=THD_FREQUENCY,
                          help=f"frequency_hz,thd_db,corner CSV of the model (default {THD_FREQUENCY})")
    spectrum.add_argument("--output", default=f"{PLOTS}/thd_frequency.png")

    for each in (thd, spectrum):
        each.add_argument("--transistors", default=THD_TRANSISTORS,
                          help=f"table of make thd-level (default {THD_TRANSISTORS})")
        each.add_argument("--values", default=VALUES, help=f"values.csv with the model_thd agreement rows (default {VALUES})")
        each.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
        each.add_argument("--transistor-run", required=True, help="the run of the transistor table, for the caption")
        each.add_argument("--agreement-run", required=True, help="the run of the values.csv, for the caption")

    clip = plots.add_parser("clip-waveform", help="common-mode current while clipping, transistors against the model")
    clip.add_argument("--transistor", default=CLIP_TRANSISTOR, help=f"default {CLIP_TRANSISTOR}")
    clip.add_argument("--model", default=CLIP_MODEL, help=f"default {CLIP_MODEL}")
    clip.add_argument("--start", type=float, default=1e-3, help="window start in s")
    clip.add_argument("--stop", type=float, default=3e-3, help="window end in s")
    clip.add_argument("--netlist", default="extracted core")
    clip.add_argument("--output", default=f"{PLOTS}/clip_waveform.png")

    for each in (loop, common, thd, spectrum, clip):
        each.add_argument("--run", required=True, help="the run that made the input, for the caption")
    args = parser.parse_args(argv)

    try:
        if args.plot == "loop-gain":
            corners = [corner for corner in args.corners.split(",") if corner]
            plot_loop_gain(args.folder, corners, args.run, args.netlist, args.output)
        elif args.plot == "common-mode":
            plot_common_mode(
                args.values, args.light_values, args.run, args.light_run,
                args.netlist, args.light_netlist, args.output,
            )
        elif args.plot in THD_PLOTS:
            corners = [corner for corner in args.corners.split(",") if corner]
            runs = {"model": args.run, "transistors": args.transistor_run, "agreement": args.agreement_run}
            plot_thd(args.plot, args.input, args.transistors, args.values, corners, runs, args.output)
        else:
            plot_clip_wave(args.transistor, args.model, args.start, args.stop, args.run, args.netlist, args.output)
    except (PlotError, DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
