#!/usr/bin/env python3
"""Command bench trim_search: the common-mode trim's search on transistors.

The whole driver, with the trim's DAC, comparator, search load and level shifters in
transistors, and the controller rtl/renflo_trim.sv in Icarus through ngspice's d_cosim,
fed by bridges with 2 ns edges through 200 ohm into the TRIM pins.

    trim_search.py                  search at 27 C with 1 MOhm || 100 pF per leg, then
                                    the code held and read at -40, 27 and 85 C with that
                                    load and with the standard load
    trim_search.py --cload 1n       the same with 10 m of cable on each leg
    trim_search.py --clock 500k     a slower clock, for longer trials

d_cosim loses its Icarus ports on a second analysis in the same ngspice process
(a `reset` or a second `tran` leaves it with 0 inputs and 0 outputs), so each analysis
is its own process from the same deck: the same devices in the same order under the same
seed, and so the same mismatch. The read at 27 C with the light load starts from the
search's operating point, and the bench fails unless the two untrimmed common modes there
agree within AGREEMENT_V.

Run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_VCCD are the corner's. Prints "name = value" figures; exits non-zero when any
simulation or reading fails.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import extract  # noqa: E402
from extract import ROOT, SimulationError, run_deck  # noqa: E402

RTL = ROOT / "rtl" / "renflo_trim.sv"
SUPPLY = ROOT / "bench" / "supply.spice"

# controller timing, from rtl/renflo_trim.sv at its default TRIAL_CLOCKS
TRIAL_CLOCKS = 256
TRIALS = 7                      # the MSB trial is two trials long
T_RESET = 5e-6                  # rst_n released
T_START = 20e-6                 # start (search) or load (read) rises
T_PULSE = 5e-6                  # load's width in a read
SOURCE_OHMS = 200               # between each bridge and its pin

# After a written code's settling phase the common mode settles for this long. With the
# light load the slowest sample's time constant is about 460 us at -40 C, so 3 ms is six
# and a half of them.
SETTLE = {"light": 3.0e-3, "standard": 0.4e-3}
LOADS = {"light": "1meg", "standard": "20k"}
WINDOW = 0.1e-3                 # the average at the end of a transient
CLOCK_SPARE = 10e-6             # a read's clock runs this long past its settling phase
# Longest step. A search's is 0.4 of a clock period, so that no step holds more than one
# clock edge (see reversal_tolerated). A read's clock only times the settling phase, and
# after it stops the common mode moves with time constants of 20 us and more.
SEARCH_STEP = 0.4               # of a clock period
READ_STEP = 5e-6
AGREEMENT_V = 1e-3              # untrimmed common mode, search against the read at 27 C
TEMPERATURES = (-40, 27, 85)
MEASURED = ("vcm_untrimmed", "vcm_end", "vcm_before", "busy_end", "done_end",
            "pin5", "pin4", "pin3", "pin2", "pin1", "pin0", "enable_end")


def temperature_name(temp):
    """-40 -> m40, 27 -> 27: a figure's suffix."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def code_from_pins(volts, vccd):
    """Two's-complement code from the six TRIM pin voltages, TRIM5 first.

    A pin between 30 and 70 % of VCCD is neither level, and fails.
    """
    if len(volts) != 6:
        raise SimulationError(f"code: expected 6 pin voltages, got {len(volts)}")
    bits = []
    for index, volt in enumerate(volts):
        if not math.isfinite(volt):
            raise SimulationError(f"code: TRIM{5 - index} is not a number")
        if volt > 0.7 * vccd:
            bits.append(1)
        elif volt < 0.3 * vccd:
            bits.append(0)
        else:
            raise SimulationError(f"code: TRIM{5 - index} at {volt:.3f} V is neither low nor high")
    value = sum(bit << (5 - index) for index, bit in enumerate(bits))
    return value - 64 if bits[0] else value


def pin_levels(code):
    """The six code_in bits, code_in[5] first, for a two's-complement code."""
    if not -32 <= code <= 31:
        raise SimulationError(f"code {code} is outside -32 to 31")
    value = code & 0x3F
    return [(value >> (5 - index)) & 1 for index in range(6)]


def max_step(mode, clock_hz):
    """ngspice's longest step in a search or a read."""
    return SEARCH_STEP / clock_hz if mode == "search" else READ_STEP


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise SimulationError("worst: no values")
    for value in values:
        if not math.isfinite(value):
            raise SimulationError("worst: a value is not a number")
    return max(values, key=abs)


def deck(header, netlist, vccd, mode, load, cload, clock_hz, temp, code=0):
    """One analysis: a search (mode "search") or a loaded code held (mode "read")."""
    search = mode == "search"
    trial = TRIAL_CLOCKS / clock_hz
    busy_time = TRIALS * trial if search else 2 * trial
    stop = T_START + busy_time + (2 * WINDOW if search else SETTLE[load]) + 2e-6
    # A read's clock stops CLOCK_SPARE after its settling phase should have ended; a
    # controller still busy at the end of the run fails the read.
    clock_stop = stop if search else T_START + busy_time + CLOCK_SPARE
    step = max_step(mode, clock_hz)
    high = f"{vccd:.6g}"
    start_level = high if search else "0"
    load_wave = (f"pwl(0 0 {T_START:g} 0 {T_START + 10e-9:g} {high} {T_START + T_PULSE:g} {high} "
                 f"{T_START + T_PULSE + 10e-9:g} 0)") if not search else "0"
    code_sources = "\n".join(
        f"vcode{5 - index} code_a{5 - index} 0 {high if bit else 0}"
        for index, bit in enumerate(pin_levels(code)))
    cells = extract.top_cell()
    names = list(MEASURED) + (["t_done"] if search else [])
    shown = "\n".join(f'echo "{name} = $&{name}"' for name in names)
    return f"""* trim {mode}, {LOADS[load]} || {cload} per leg, clock {clock_hz:g} Hz, {temp:g} C
.include {header}
.include {netlist}
{cells}
.include {SUPPLY}

* input at AGND
vemf EMF AGND 0
rsource EMF INP 100
vinn INN AGND 0

xdut VDD VSS AGND IREF INP INN OUTP OUTN VCCD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_EN TRIM_CLK CMP renflo

* load per leg
rloadp OUTP AGND {LOADS[load]}
cloadp OUTP AGND {cload}
rloadn OUTN AGND {LOADS[load]}
cloadn OUTN AGND {cload}

* controller in Icarus; its ports are pins_in[10:0] and pins_out[9:0], MSB first.
* Event nodes share one namespace with the analog nodes, case aside, so each is d_...
vclkctl clk_ctl 0 0
aclk clk_ctl d_osc_out clock
* The clock runs until the search ends or a read's settling phase has ended, then
* stops, so that the rest of a read takes long steps; the registers hold their state.
vrun run_a 0 pwl(0 {high} {clock_stop:.9g} {high} {clock_stop + 10e-9:.9g} 0)
arun [run_a] [d_run] bridge_in
aclkgate [d_osc_out d_run] d_clk clock_gate
.model clock_gate d_and(rise_delay=1e-9 fall_delay=1e-9)
.model clock d_osc(cntl_array=[-1 1] freq_array=[{clock_hz:g} {clock_hz:g}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-9 fall_delay=1e-9)
vrst rst_a 0 pwl(0 0 {T_RESET:g} 0 {T_RESET + 10e-9:g} {high})
vstart start_a 0 pwl(0 0 {T_START:g} 0 {T_START + 10e-9:g} {start_level})
vload load_a 0 {load_wave}
{code_sources}
ain [rst_a start_a load_a code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 CMP]
+ [d_rst_n d_start d_load d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={0.3 * vccd:.6g} in_high={0.7 * vccd:.6g})
actl [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_load d_start d_rst_n d_clk]
+ [d_strobe d_enable d_done d_busy d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] controller
.model controller d_cosim simulation="ivlng" sim_args=["renflo_trim"]
aout [d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_enable d_strobe d_done d_busy] [b5 b4 b3 b2 b1 b0 ben bclk bdone bbusy] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={high} out_undef={0.5 * vccd:.6g} t_rise=2e-9 t_fall=2e-9)
r5 b5 TRIM5 {SOURCE_OHMS}
r4 b4 TRIM4 {SOURCE_OHMS}
r3 b3 TRIM3 {SOURCE_OHMS}
r2 b2 TRIM2 {SOURCE_OHMS}
r1 b1 TRIM1 {SOURCE_OHMS}
r0 b0 TRIM0 {SOURCE_OHMS}
ren ben TRIM_EN {SOURCE_OHMS}
rclk bclk TRIM_CLK {SOURCE_OHMS}

.control
option temp={temp:g}
tran 1u {stop:.9g} 0 {step:g}
let common = (v(outp) + v(outn))/2 - v(agnd)
meas tran vcm_untrimmed avg common from=1u to={T_START - 1e-6:g}
meas tran vcm_end avg common from={stop - WINDOW:.9g} to={stop:.9g}
meas tran vcm_before avg common from={stop - 2 * WINDOW:.9g} to={stop - WINDOW:.9g}
meas tran busy_end find v(bbusy) at={stop:.9g}
meas tran done_end find v(bdone) at={stop:.9g}
meas tran pin5 find v(trim5) at={stop:.9g}
meas tran pin4 find v(trim4) at={stop:.9g}
meas tran pin3 find v(trim3) at={stop:.9g}
meas tran pin2 find v(trim2) at={stop:.9g}
meas tran pin1 find v(trim1) at={stop:.9g}
meas tran pin0 find v(trim0) at={stop:.9g}
meas tran enable_end find v(trim_en) at={stop:.9g}
{"meas tran t_done when v(bdone)=" + f"{0.5 * vccd:.6g}" + " rise=1" if search else ""}
{shown}
.endc
.end
"""


# Icarus under d_cosim can't go back in time. When ngspice cuts a step that Icarus has
# already run through, the shim prints this and waits until ngspice catches up.
REVERSAL = re.compile(r"Error: time reversal \(([^()>]*)->([^()]*)\) in Icarus Shim VPI!")


def reversal_tolerated(line, limit):
    """True for the shim's time-reversal notice when Icarus ran ahead by less than limit.

    Icarus runs ahead by at most the step that ngspice cut. In a search the longest step
    is 0.4 of a clock period, so a cut step held at most one edge, and ngspice gives it
    again with the same level: the limit there is half a period. A read's clock only
    times its settling phase, which a clock more or less doesn't change, and the read
    checks the code held and the controller idle at the end; its limit is its longest
    step. A longer reversal fails, and so does a notice whose times can't be read.
    """
    match = REVERSAL.fullmatch(line.strip())
    if match is None:
        return False
    try:
        ahead, target = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SimulationError(f"unreadable time reversal: {line.strip()}") from None
    if not (math.isfinite(ahead) and math.isfinite(target)) or not 0 < ahead - target < limit:
        raise SimulationError(f"time reversal of {limit * 1e6:.3g} us or more: {line.strip()}")
    return True


def simulate(folder, name, text, vccd, temp, limit, transient_op=False):
    """Runs one deck; returns its values, after checking the temperature it ran at.

    limit is the longest time reversal of the Icarus shim that the deck tolerates.
    """
    reversals = []

    def tolerated(line):
        if reversal_tolerated(line, limit):
            reversals.append(line)
            return True
        return False

    values, log = run_deck(folder, name, text, transient_op=transient_op, tolerated=tolerated)
    values["reversals"] = len(reversals)
    wanted = f"TEMP = {temp:.6f}"
    if wanted not in log:
        raise SimulationError(f"{name}: the log has no analysis at {temp:g} C")
    if "mismatched XSPICE/co-simulator" in log:
        raise SimulationError(f"{name}: d_cosim did not find the controller's ports")
    extract.need(values, *MEASURED)
    if values["busy_end"] > 0.3 * vccd or values["enable_end"] > 0.3 * vccd:
        raise SimulationError(f"{name}: the controller is still busy at the end")
    if values["done_end"] < 0.7 * vccd:
        raise SimulationError(f"{name}: done is low at the end")
    return values


def check_search_time(seconds, clock_hz):
    """A search lasts its trials' clocks and up to one more, to the first edge after start.

    One clock counted twice or lost makes it a clock shorter or longer, and fails.
    """
    period = 1 / clock_hz
    expected = TRIALS * TRIAL_CLOCKS * period
    if not (math.isfinite(seconds) and expected < seconds <= expected + period * (1 + 1e-6)):
        raise SimulationError(f"search: done rose {seconds * 1e6:.4g} us after start, not within the clock "
                              f"after {expected * 1e6:.6g} us")


def compile_rtl(folder):
    for tool in ("iverilog",):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found")
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["iverilog", "-g2012", "-s", "renflo_trim", "-o", str(folder / "renflo_trim"), str(RTL)],
                         capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise SimulationError("iverilog: " + (run.stdout + run.stderr).strip())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cload", default="100p", help="capacitance per leg, with either load")
    parser.add_argument("--clock", default="1meg", help="controller clock, Hz (SPICE suffixes)")
    parser.add_argument("--reads", default="light,standard", help="loads read after the search")
    args = parser.parse_args()
    clock_hz = extract.spice_number(args.clock)
    reads = [name for name in args.reads.split(",") if name]
    for name in reads:
        if name not in LOADS:
            raise SimulationError(f"unknown load {name}")

    folder, header, netlist, _ = extract.environment()
    try:
        vccd = float(os.environ["SIGNOFF_VCCD"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"SIGNOFF_VCCD: {error}") from error
    compile_rtl(folder)

    period = 1 / clock_hz
    found = simulate(folder, "search", deck(header, netlist, vccd, "search", "light", args.cload, clock_hz, 27),
                     vccd, 27, period / 2)
    code = code_from_pins([found[f"pin{bit}"] for bit in range(5, -1, -1)], vccd)
    if "t_done" not in found:
        raise SimulationError("search: done never rose")
    search = found["t_done"] - T_START
    check_search_time(search, clock_hz)
    reversals = found["reversals"]
    figures = {
        "code": code,
        "search_us": search * 1e6,
        "vcm_untrimmed_v": found["vcm_untrimmed"],
    }
    drifts = []
    for load in reads:
        read = {}
        for temp in TEMPERATURES:
            name = f"read_{load}_{temperature_name(temp)}"
            # The written code and its settling phase set the state that is read, so an
            # operating point that needed ngspice's transient fallback is only a start.
            values = simulate(folder, name, deck(header, netlist, vccd, "read", load, args.cload, clock_hz, temp, code),
                              vccd, temp, READ_STEP, transient_op=True)
            reversals += values["reversals"]
            held = code_from_pins([values[f"pin{bit}"] for bit in range(5, -1, -1)], vccd)
            if held != code:
                raise SimulationError(f"{name}: the register holds {held}, not the loaded {code}")
            read[temp] = values["vcm_end"]
            drifts.append(values["vcm_end"] - values["vcm_before"])
            figures[f"vcm_{load}_{temperature_name(temp)}_v"] = values["vcm_end"]
            if load == "light" and temp == 27 and abs(values["vcm_untrimmed"] - found["vcm_untrimmed"]) > AGREEMENT_V:
                raise SimulationError(f"{name}: untrimmed common mode {values['vcm_untrimmed']:.4f} V against the "
                                      f"search's {found['vcm_untrimmed']:.4f} V: the mismatch was not kept")
        figures[f"vcm_{load}_v"] = abs(worst(list(read.values())))
    figures["settle_drift_mv"] = abs(worst(drifts)) * 1e3
    figures["time_reversals"] = reversals
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, extract.FitError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
