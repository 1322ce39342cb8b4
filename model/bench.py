#!/usr/bin/env python3
"""Command benches of the Verilog-A model: model_clip and model_agreement.

    bench.py clip        parameters, then the long clip record on the model
    bench.py agreement   the clip bench on the model and on the transistors

Both run under `signoff run`, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_VDD for the corner, and both exit non-zero when a simulation fails.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path


import extract
from extract import ROOT, SimulationError, run_deck
from fit import FitError, require

OSDI = ROOT / "build" / "model" / "renflo.osdi"
CLIP_BENCH = ROOT / "bench" / "clip.spice"
THD_BENCH = ROOT / "bench" / "thd.spice"

# lines of the clip bench that the model runs change
TOP_INCLUDE = ".include netlist/renflo.spice"
SUPPLY_INCLUDE = ".include bench/supply.spice"
TRAN = "tran 1u 3m 0 1u"
WINDOW = "from=1m to=3m"
COMMON = "let common = abs(i(vsensep) + i(vsensen))"


def rewrite(bench, replacements):
    """A bench's text with each given line replaced; every line must occur exactly once."""
    text = bench.read_text()
    for old, new in replacements:
        require(text.count(old) == 1, f"{bench.name}: expected one '{old}'")
        text = text.replace(old, new)
    return text


def clip_deck(cell_text, stop_ms=3, held_at="VSS"):
    """bench/clip.spice around the given renflo cell, over stop_ms, with its waveform written."""
    return rewrite(CLIP_BENCH, [
        (TOP_INCLUDE, cell_text),
        (SUPPLY_INCLUDE, f".include {ROOT / 'bench' / 'supply.spice'}"),
        (TRAN, f"tran 1u {stop_ms:g}m 0 1u"),
        (WINDOW, f"from=1m to={stop_ms:g}m"),
        (COMMON, COMMON + "\nwrdata clip_wave.txt common"),
        ("vsensen OUTN VSS 0", f"vsensen OUTN {held_at} 0"),
    ])


def thd_deck(cell_text, level_db=0.0, frequency=1e3):
    """bench/thd.spice around the cell, level_db from full scale at the given frequency.

    Three periods at a 2000th of a period per step, as the bench runs at 1 kHz.
    """
    amplitude = 10 ** (level_db / 20)
    period = 1 / frequency
    return rewrite(THD_BENCH, [
        (TOP_INCLUDE, cell_text),
        (SUPPLY_INCLUDE, f".include {ROOT / 'bench' / 'supply.spice'}"),
        ("vemf EMF AGND dc 0 sin(0 1 1k)", f"vemf EMF AGND dc 0 sin(0 {amplitude:.6g} {frequency:g})"),
        ("tran 0.5u 3m 0 0.5u", f"tran {period / 2000:.6g} {3 * period:.6g} 0 {period / 2000:.6g}"),
        ("fourier 1k vod", f"fourier {frequency:g} vod"),
    ])


# the model_thd cases: full scale and 3 dB over at 1 kHz, full scale at 20 kHz
THD_CASES = (("", 0.0, 1e3), ("_over", 3.0, 1e3), ("_20k", 0.0, 20e3))

# below this both sides count as equal: 40 dB inside the specification's limit, a
# difference no longer changes what the datasheet tells a user
THD_FLOOR_DB = -110.0


def thd_error_db(model_db, transistor_db, floor_db=THD_FLOOR_DB):
    """Distance between the model's and the transistors' THD, each raised to the floor."""
    require(all(map(math.isfinite, (model_db, transistor_db))), "THD error: figures must be finite")
    require(model_db < 0 and transistor_db < 0, "THD error: THD in dB must be negative")
    return abs(max(model_db, floor_db) - max(transistor_db, floor_db))


def thd(values, name):
    if "thd_db" not in values:
        raise SimulationError(f"{name}: the THD bench printed no thd_db")
    return values["thd_db"]


def peak(values):
    if "peak_cm_ua" not in values:
        raise SimulationError("the clip bench printed no peak_cm_ua")
    return values["peak_cm_ua"]


def model_text(parameters, vdd):
    require(OSDI.is_file(), f"{OSDI} is missing: run make model")
    # Gear integration: trapezoidal steps ring on the model's stiff PI and gate nodes.
    # The model leaves the trim pins open, so VCCD only needs a value for the supply file.
    vccd = os.environ.get("SIGNOFF_VCCD", "1.8")
    return f".param vdd={vdd} vccd={vccd}\n.options method=gear\n" + extract.model_cell(parameters)


def model_run(folder, parameters, stop_ms, vdd, held_at="VSS"):
    deck = clip_deck(model_text(parameters, vdd), stop_ms, held_at)
    values, _ = run_deck(folder, "clip_model", deck, osdi=OSDI)
    return peak(values)


def transistor_cell(header, netlist):
    return f".include {header}\n.include {netlist}\n{extract.top_cell()}\n"


def transistor_run(folder, header, netlist):
    values, _ = run_deck(folder, "clip_transistors", clip_deck(transistor_cell(header, netlist)))
    return peak(values)


def thd_runs(folder, parameters, header, netlist, vdd):
    """Model and transistor THD at each case, printed with their distance."""
    model = model_text(parameters, vdd)
    transistors = transistor_cell(header, netlist)
    for suffix, level_db, frequency in THD_CASES:
        name = f"thd{suffix}"
        values, _ = run_deck(folder / "model", name, thd_deck(model, level_db, frequency), osdi=OSDI)
        model_db = thd(values, f"model {name}")
        values, _ = run_deck(folder / "transistors", name, thd_deck(transistors, level_db, frequency))
        transistor_db = thd(values, f"transistors {name}")
        print(f"model_thd{suffix}_db = {model_db:.4g}")
        print(f"transistor_thd{suffix}_db = {transistor_db:.4g}")
        print(f"error{suffix}_db = {thd_error_db(model_db, transistor_db):.4g}")


def clip_error_pct(model_ua, transistor_ua):
    """Model error as a share of the larger of 20 % of the transistor figure and 30 uA."""
    require(model_ua >= 0 and transistor_ua >= 0, "clip error: negative peak")
    allowance = max(0.2 * transistor_ua, 30.0)
    return 100 * abs(model_ua - transistor_ua) / allowance


def parameters_for(folder, header, netlist, vdd):
    parameters, state = extract.extract(folder / "extract", header, netlist, vdd)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("clip", "agreement", "thd"))
    parser.add_argument("--stop-ms", type=float, default=20, help="length of the clip record")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = extract.environment()
        parameters = parameters_for(folder, header, netlist, vdd)
        if arguments.bench == "clip":
            require(arguments.stop_ms >= 20, "the clip record must be 20 ms or longer")
            model_ua = model_run(folder / "record", parameters, int(arguments.stop_ms), vdd)
            print(f"peak_cm_ua = {model_ua:.4g}")
        elif arguments.bench == "thd":
            thd_runs(folder, parameters, header, netlist, vdd)
        else:
            model_ua = model_run(folder / "model", parameters, 3, vdd)
            transistor_ua = transistor_run(folder / "transistors", header, netlist)
            print(f"model_peak_ua = {model_ua:.4g}")
            print(f"transistor_peak_ua = {transistor_ua:.4g}")
            print(f"clip_error_pct = {clip_error_pct(model_ua, transistor_ua):.4g}")
    except (SimulationError, FitError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
