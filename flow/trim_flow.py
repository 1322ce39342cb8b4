"""Runs renflo_trim through the stock OpenROAD flow and prints its violations and slack."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def route_drc_count(text, name="5_route_drc.rpt"):
    # The router leaves the file empty when it is clean.
    if not text.strip():
        return 0
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0:
        raise ReportError(f"{name}: text but no 'violation type:' entry")
    return count


def antenna_count(text, name="5_2_route.log"):
    # The last check in the log is the one after antenna repair.
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.", text, re.MULTILINE)
    if not found:
        raise ReportError(f"{name}: no antenna check (ANT-0002)")
    if not found[-1].isdigit():
        raise ReportError(f"{name}: unreadable antenna count '{found[-1]}'")
    return int(found[-1])


def read_signoff_report(text, name="6_trim_signoff.rpt"):
    """Worst slack of each corner and side, and the unrouted nets, from the final hook's report."""
    slack = {}
    unrouted = None
    section = None
    in_summary = False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("corner "):
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in ("max", "min"):
                raise ReportError(f"{name}: unreadable section line '{line}'")
            section = (words[1], words[2])
            if section in slack:
                raise ReportError(f"{name}: section '{line}' twice")
            slack[section] = []
            in_summary = False
        elif line.startswith("unrouted nets"):
            if len(words) != 3 or not words[2].isdigit():
                raise ReportError(f"{name}: unreadable line '{line}'")
            unrouted = int(words[2])
        elif section and words[:2] == ["Group", "Slack"]:
            in_summary = True
        elif in_summary and line.startswith("---"):
            continue
        elif in_summary and words:
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise ReportError(f"{name}: unreadable slack line '{line}'")
            slack[section].append(float(words[1]))
        else:
            in_summary = False

    for corner in CORNERS:
        for side in ("max", "min"):
            if not slack.get((corner, side)):
                raise ReportError(f"{name}: no {side} slack at the {corner} corner")
    if unrouted is None:
        raise ReportError(f"{name}: no unrouted net count")
    worst = {key: min(values) for key, values in slack.items()}
    return worst, unrouted


def check_derate(text, name="6_1_fill.sdc"):
    """The constraints of the final timing must derate by at least 5% both ways."""
    early = re.findall(r"^set_timing_derate -early (" + NUMBER + r")\s*$", text, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late (" + NUMBER + r")\s*$", text, re.MULTILINE)
    if not early or not late:
        raise ReportError(f"{name}: no early and late set_timing_derate on cells and nets")
    if max(float(value) for value in early) > 0.95 or min(float(value) for value in late) < 1.05:
        raise ReportError(f"{name}: derate under 5% (early {early}, late {late})")


def read_cells(text, name="6_report.log"):
    """Placed cells other than fill and taps, and the design area in um2."""
    counts = {}
    for kind, count in re.findall(r"^\s+(Fill cell|Tap cell|Total)\s+(\d+)\s+" + NUMBER + r"\s*$",
                                  text, re.MULTILINE):
        counts[kind] = int(count)
    area = re.findall(r"^Design area (" + NUMBER + r") um\^2", text, re.MULTILINE)
    if "Total" not in counts or not area:
        raise ReportError(f"{name}: no cell type report or design area")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    return cells, float(area[-1])


def read_flow(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    check_derate(read_text(results / "6_1_fill.sdc"))
    drc = route_drc_count(read_text(reports / "5_route_drc.rpt"))
    antennas = antenna_count(read_text(logs / "5_2_route.log"))
    worst, unrouted = read_signoff_report(read_text(reports / "6_trim_signoff.rpt"))
    cells, area = read_cells(read_text(logs / "6_report.log"))
    figures = {
        "violations": drc + antennas + unrouted,
        "route_drc": drc,
        "antenna_nets": antennas,
        "unrouted_nets": unrouted,
        "setup_slack_ns": min(worst[(corner, "max")] for corner in CORNERS),
        "hold_slack_ns": min(worst[(corner, "min")] for corner in CORNERS),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst[(corner, "max")]
        figures[f"hold_slack_{corner}_ns"] = worst[(corner, "min")]
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures


def run_flow(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} not found")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise ReportError(f"{variable} is not set")

    # A failed step leaves its log behind, and make then takes the step as done, so
    # every run starts from an empty folder.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}"]
    began = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with status {result.returncode}, see {work / 'make.log'}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path,
                        help="read the reports, logs and final SDC in this folder instead of running the flow")
    options = parser.parse_args(argv)

    try:
        if options.reports:
            reports = logs = results = options.reports
        else:
            run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
            work = run_dir / "trim_flow"
            seconds = run_flow(work)
            print(f"flow_seconds = {seconds:.0f}")
            reports = work / "reports" / "sky130hd" / "renflo_trim" / "base"
            logs = work / "logs" / "sky130hd" / "renflo_trim" / "base"
            results = work / "results" / "sky130hd" / "renflo_trim" / "base"
        figures = read_flow(reports, logs, results)
    except ReportError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
