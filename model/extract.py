"""Parameters of model/renflo.va from block simulations of the netlists being judged.

Each block deck includes the sign-off header (corner models, temperature, supply) and
the cells' netlists, so the parameters belong to that corner and, for renflo_core, to
its extracted layout.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import fit
from fit import FitError, require

ROOT = Path(__file__).resolve().parent.parent

# the sign-off command's own ngspice settings, so that both sides of a comparison agree
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

VALUE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def run_deck(folder, name, text, osdi=None, transient_op=False, tolerated=None):
    """Runs one deck in folder on one thread; returns its printed values and log.

    A log line that starts with "error" fails the run, unless tolerated(line) is true;
    tolerated may itself raise SimulationError for a line it knows but can't accept.
    """
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    (folder / ".spiceinit").write_text(init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {run.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") and tolerated is not None and tolerated(line):
            continue
        if lowered.startswith("error") or "simulation interrupted" in lowered or "no such vector" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
        if not transient_op and ("transient op" in lowered or "transient operating point" in lowered):
            raise SimulationError(f"{name}: operating point fell back to a transient")
    return {key: float(value) for key, value in VALUE.findall(log)}, log


def read_columns(path, count):
    """Columns of a wrdata file: x, then one value per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path.name}: {error}") from error
    require(data.shape[1] == 2 * count and data.shape[0] >= 2, f"{path.name}: expected {count} vectors")
    require(np.all(np.isfinite(data)), f"{path.name}: values that are not finite")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return [values[name] for name in names]


def shown(**figures):
    """Control lines that print each figure as "name = value" after an op or AC run."""
    return "\n".join(f'let {name}_value = {expression}\necho "{name} = $&{name}_value"'
                     for name, expression in figures.items())


def shown_at(time, **figures):
    """Control lines that print each figure's value at a time of the last transient."""
    return "\n".join(f'meas tran {name}_value find {expression} at={time}\necho "{name} = $&{name}_value"'
                     for name, expression in figures.items())


# quasi-static sweeps: with the sign-off's ngspice settings a DC sweep of these
# cells needs gmin stepping at every point, so each sweep is a slow transient ramp
SETTLE = 20e-6
RAMP = 300e-6
STEP = 0.5e-6
TRAN = f"tran {STEP:g} {SETTLE + RAMP:g} 0 {STEP:g}"


def ramp(low, high):
    return f"pwl(0 {low:.9g} {SETTLE:g} {low:.9g} {SETTLE + RAMP:g} {high:.9g})"


def settled(columns):
    """The ramp part of a transient sweep's columns."""
    keep = columns[0] >= SETTLE
    require(keep.sum() >= 10, "sweep: too few points after settling")
    return [column[keep] for column in columns]


def top_cell():
    """The levels above the leaf cells without their .include lines, for the cells in the netlist."""
    text = "\n".join((ROOT / "netlist" / name).read_text() for name in ("renflo_trim_analog.spice", "renflo.spice"))
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


class Netlist:
    """renflo_core as the configuration simulates it, and a copy with its PI node as a port.

    The PI node is the only inner net that a block deck drives, because it is an
    integrator's node and a DC sweep with it free has no stable operating point.
    """

    def __init__(self, path):
        self.path = Path(path)
        text = re.sub(r"\n\+", " ", self.path.read_text())
        blocks = dict(re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I))
        require("renflo_core" in blocks, f"{path}: no renflo_core")
        self.extracted = "xgm2_pi" in blocks["renflo_core"]
        if self.extracted:
            self.probe = ".subckt renflo_core_probe" + blocks["renflo_core"].replace("\n", " xgm2_pi\n", 1) + ".ends\n"
        else:
            require("renflo_cm_gm" in blocks, f"{path}: no renflo_cm_gm")
            cm_gm = ".subckt renflo_cm_gm_probe" + blocks["renflo_cm_gm"].replace("\n", " PI\n", 1) + ".ends\n"
            core = blocks["renflo_core"].replace("\n", " PIPROBE\n", 1)
            core, count = re.subn(r"^(xgm2\s.*?)\s+renflo_cm_gm\s*$", r"\1 PIPROBE renflo_cm_gm_probe", core, flags=re.M)
            require(count == 1, f"{path}: no xgm2 instance in renflo_core")
            self.probe = cm_gm + ".subckt renflo_core_probe" + core + ".ends\n"

    def net(self, instance, name):
        if name in ("sump", "sumn"):
            return f"{instance}.{name}"
        return f"{instance}.xgm2_{name}" if self.extracted else f"{instance}.xgm2.{name}"


def header(context):
    return f"""* {{title}}
.include {context['header']}
.include {context['netlist']}
vdd VDD 0 {{vdd}}
vagnd AGND 0 {{vdd/2}}
iref VDD IREF 10u
rref VDD IREF 10meg
xbias VDD 0 IREF NBIAS NCASC PBIAS PCASC ABP ABN renflo_bias
"""


# the whole driver's rest state that the block decks hold their ports at
REST = {
    "agnd": "v(agnd)", "gpp": "v(gpp)", "gnp": "v(gnp)", "gpn": "v(gpn)", "gnn": "v(gnn)",
    "icmp": "v(icmp)", "icmn": "v(icmn)", "stagep": "v(stagep)", "stagen": "v(stagen)",
    "pi": "v({pi})", "icm_p": "i(vcmp)", "icm_n": "i(vcmn)",
}


def rest(context):
    """The whole driver at rest with the standard load."""
    figures = {name: expression.format(pi=context["pi"]) for name, expression in REST.items()}
    deck = header(context).replace("{title}", "renflo model extraction: operating point") + f"""
xcore VDD 0 AGND INP INN STAGEP STAGEN STAGEP STAGEN STAGEP STAGEN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE renflo_core
vcmp CMOP ICMP 0
vcmn CMON ICMN 0
xoutp VDD 0 GPP GNP ABP ABN STAGEP OUTP renflo_output
xoutn VDD 0 GPN GNN ABP ABN STAGEN OUTN renflo_output
rsource AGND INP 100
vinn INN AGND 0
rlp OUTP AGND 20k
rln OUTN AGND 20k
.control
* The rest is the end of a 200 us transient: a driver whose common mode has no
* authority (the Gm2 tail fault) has no operating point that Newton finds, and
* the transient settles it from wherever the operating point left it.
tran 0.2u 200u 0 0.2u
{shown_at("199u", **figures)}
.endc
.end
"""
    values, _ = run_deck(context["folder"], "rest", deck, transient_op=True)
    state = dict(zip(REST, need(values, *REST)))
    require(state["icm_p"] > 0 and state["icm_n"] > 0, "rest: Gm2 sources no current")
    return state


def core_deck(context, state, title, body, held_cm=True):
    """renflo_core alone with its gate-drive nodes and PI node held at rest."""
    held = f"""
vgpp GPP 0 {state['gpp']}
vgnp GNP 0 {state['gnp']}
vgpn GPN 0 {state['gpn']}
vgnn GNN 0 {state['gnn']}
"""
    cm = f"""
vcmop CMOP 0 {state['icmp']}
vcmon CMON 0 {state['icmn']}
""" if held_cm else ""
    pi = "" if "vpi PI" in body else f"vpi PI 0 {state['pi']}\n"
    return header(context).replace("{title}", title) + f"""{context['netlist_info'].probe}
xcore VDD 0 AGND INP INN STAGEP STAGEN FBP FBN MILLP MILLN OUTP OUTN
+ GPP GNP GPN GNN CMOP CMON ICMP ICMN NBIAS NCASC PBIAS PCASC TRIMA TRIMB SENSE PI renflo_core_probe
{held}{cm}{pi}{body}
.end
"""


def feedback(context, state):
    """Rin, Rf and the ground returns by two operating points, and the summing-node capacitance."""
    body = f"""
vinp INP AGND dc 0 ac 0
vinn INN AGND dc 0
vfbp FBP AGND dc 0
vfbn FBN AGND dc 0
{held_outputs(state, "vfbp", "vfbn")}
.control
alter vinp dc = 1
alter vinn dc = -1
op
{shown(s1p="v(xcore.sump)", s1n="v(xcore.sumn)", a1="v(agnd)", i1p="i(vinp)", i1n="i(vinn)")}
alter vinp dc = 0
alter vinn dc = 0
alter vfbn dc = 1
alter vfbp dc = -1
op
{shown(s2p="v(xcore.sump)", s2n="v(xcore.sumn)", i2p="i(vfbn)", i2n="i(vfbp)")}
alter vfbn dc = 0
alter vfbp dc = 0
alter vinp ac = 1
ac lin 1 1meg 1meg
{shown(hr="real(v(xcore.sump))", hi="imag(v(xcore.sump))")}
.endc
"""
    deck = core_deck(context, state, "renflo model extraction: feedback network", body)
    values, _ = run_deck(context["folder"], "feedback", deck)
    s1p, s1n, a1, i1p, i1n, s2p, s2n, i2p, i2n, hr, hi = need(
        values, "s1p", "s1n", "a1", "i1p", "i1n", "s2p", "s2n", "i2p", "i2n", "hr", "hi")
    s1p, s1n, s2p, s2n = s1p - a1, s1n - a1, s2p - a1, s2n - a1
    rin_p = (1 - s1p) / -i1p
    rin_n = (-1 - s1n) / -i1n
    rf_p = (1 - s2p) / -i2p
    rf_n = (-1 - s2n) / -i2n
    rf = (rf_p + rf_n) / 2
    rg_p = s1p / (-i1p - s1p / rf_p)
    rg_n = s1n / (-i1n - s1n / rf_n)
    rg = (rg_p + rg_n) / 2
    for name, value in (("rin_p", rin_p), ("rin_n", rin_n), ("rf", rf), ("rg", rg)):
        require(1e3 < value < 1e6, f"feedback: {name} = {value:g}")
    omega = 2 * math.pi * 1e6
    admittance = (1 / rin_p) / complex(hr, hi) - (1 / rin_p + 1 / rf_p + 1 / rg_p)
    c_sum = max(0.0, admittance.imag / omega)
    return {"rin_p": rin_p, "rin_n": rin_n, "rf": rf, "rg": rg, "c_sum": c_sum}


def sense(context, state):
    """Both level shifts by operating points, and their capacitors from an AC run."""
    snss, snso = context["snss"], context["snso"]
    body = f"""
vst STAGEP AGND dc 0 ac 0
est STAGEN AGND STAGEP AGND 1
vpin OUTP AGND dc 0 ac 0
epin OUTN AGND OUTP AGND 1
vfbp FBP AGND 0
vfbn FBN AGND 0
vmp MILLP AGND 0
vmn MILLN AGND 0
vinp INP AGND 0
vinn INN AGND 0
.control
alter vst dc = 0.5
op
{shown(a="v(agnd)", ss=f"v({snss})", ist="i(vst)")}
alter vst dc = 0
alter vpin dc = 0.5
op
{shown(so=f"v({snso})", ipin="i(vpin)")}
alter vpin dc = 0
alter vst ac = 1
ac lin 4 0.5meg 2meg
let hs = (v({snss}) - v(agnd)) / (v(stagep) - v(agnd))
let hsr = real(hs)
let hsi = imag(hs)
wrdata stage_ac.txt hsr hsi
alter vst ac = 0
alter vpin ac = 1
ac lin 4 0.5meg 2meg
let ho = (v({snso}) - v(agnd)) / (v(outp) - v(agnd))
let hor = real(ho)
let hoi = imag(ho)
wrdata pin_ac.txt hor hoi
.endc
"""
    deck = core_deck(context, state, "renflo model extraction: sense networks", body)
    values, _ = run_deck(context["folder"], "sense", deck)
    agnd, ss, ist, so, ipin = need(values, "a", "ss", "ist", "so", "ipin")

    # each top resistor carries its own source's current, the bottom one both
    ss, so = ss - agnd, so - agnd
    ist_half = -ist
    ipin_half = -ipin
    rs_top = (0.5 - ss) / ist_half
    rs_bot = ss / (2 * ist_half)
    ro_top = (0.5 - so) / ipin_half
    ro_bot = so / (2 * ipin_half)
    for name, value in (("rs_top", rs_top), ("rs_bot", rs_bot), ("ro_top", ro_top), ("ro_bot", ro_bot)):
        require(1e3 < value < 1e6, f"sense: {name} = {value:g}")

    frequency, real, imag = read_columns(context["folder"] / "stage_ac.txt", 2)
    cs_top, cs_node = fit.fit_divider_caps(frequency, real + 1j * imag, rs_top, rs_bot)
    frequency, real, imag = read_columns(context["folder"] / "pin_ac.txt", 2)
    _, c3 = fit.fit_divider_caps(frequency, real + 1j * imag, ro_top, ro_bot)
    return {"rs_top": rs_top, "rs_bot": rs_bot, "cs_top": cs_top, "cs_node": cs_node,
            "ro_top": ro_top, "ro_bot": ro_bot, "c3": c3}


HELD_OUTPUTS = {"vfbp": "FBP", "vfbn": "FBN", "vmp": "MILLP", "vmn": "MILLN",
                "vsp": "STAGEP", "vsn": "STAGEN", "vop": "OUTP", "von": "OUTN"}


def held_outputs(state, *own):
    """Gm1's blocks with every stage-side port at AGND and Gm2's rest current into the
    folding nodes, less the sources a deck names as its own."""
    lines = [f"{name} {port} AGND 0" for name, port in HELD_OUTPUTS.items() if name not in own]
    lines += [f"iicp VDD ICMP {state['icm_p']}", f"iicn VDD ICMN {state['icm_n']}"]
    return "\n".join(lines)


def gm1(context, state):
    """Gm1's transfer into the held gate-drive nodes, and the Miller capacitance."""
    body = f"""
vinp INP AGND {ramp(-1.5, 1.5)}
vinn INN AGND dc 0
vmp MILLP AGND dc 0 ac 0
{held_outputs(state, "vmp")}
.control
{TRAN}
let vid = v(xcore.sump) - v(xcore.sumn)
let cascode_p = -i(vgnp)
let cascode_n = -i(vgnn)
let branch_p = i(vgpp)
let branch_n = i(vgpn)
wrdata gm1_dc.txt vid cascode_p cascode_n branch_p branch_n
alter vmp ac = 1
ac lin 1 1meg 1meg
{shown(miller_p="imag(i(vgpp))", miller_n="imag(i(vgnp))")}
.endc
"""
    deck = core_deck(context, state, "renflo model extraction: Gm1", body)
    values, _ = run_deck(context["folder"], "gm1", deck)
    _, vid, cascode_p, cascode_n, branch_p, branch_n = settled(read_columns(context["folder"] / "gm1_dc.txt", 5))
    order = np.argsort(vid)
    vid, cascode_p, cascode_n = vid[order], cascode_p[order], cascode_n[order]
    branch_p, branch_n = branch_p[order], branch_n[order]
    i1max, vlin1, vos1 = fit.fit_tanh_pair(vid, cascode_p - cascode_n)

    # at balance each cascode carries i_fold less half the tail and Gm2's current
    middle = int(np.argmin(abs(vid - vos1)))
    icm = (state["icm_p"] + state["icm_n"]) / 2
    i_fold = (cascode_p[middle] + cascode_n[middle]) / 2 + i1max + icm
    i_branch = float((branch_p[middle] + branch_n[middle]) / 2)
    miller_p, miller_n = need(values, "miller_p", "miller_n")
    c_mp = abs(miller_p) / (2 * math.pi * 1e6)
    c_mn = abs(miller_n) / (2 * math.pi * 1e6)
    require(1e-13 < c_mp < 1e-10 and 1e-13 < c_mn < 1e-10, f"Gm1: Miller capacitances {c_mp:g}, {c_mn:g}")
    k1_cm, k2_cm = gm1_common_mode(context, state)
    return {"i1max": i1max, "vlin1": vlin1, "vos1": vos1, "i_fold": i_fold,
            "i_branch": i_branch, "c_mp": c_mp, "c_mn": c_mn, "k1_cm": k1_cm, "k2_cm": k2_cm}


# small differential step at the inputs, and the summing nodes' common-mode span
GM1_STEP = 5e-3
GM1_CM_SPAN = 0.4


def gm1_common_mode(context, state):
    """Gm1's transconductance against its input common mode.

    A single-ended source swings both summing nodes by about a fifth of the output, and
    the pair's transconductance follows (its well is at VDD), so this sets the even
    harmonics. Both inputs ramp together with a small differential step of either sign,
    and the difference of the two runs is the transconductance at each common mode.
    """
    body = f"""
vcm CMX AGND {ramp(-1.25, 1.25)}
vdp INP CMX dc {GM1_STEP}
vdn INN CMX dc {-GM1_STEP}
{held_outputs(state)}
.control
{TRAN}
let vic = (v(xcore.sump) + v(xcore.sumn)) / 2 - v(agnd)
let vid = v(xcore.sump) - v(xcore.sumn)
let steer = i(vgnn) - i(vgnp)
wrdata gm1_cm_rising.txt vic vid steer
alter vdp dc = {-GM1_STEP}
alter vdn dc = {GM1_STEP}
{TRAN}
let vic = (v(xcore.sump) + v(xcore.sumn)) / 2 - v(agnd)
let vid = v(xcore.sump) - v(xcore.sumn)
let steer = i(vgnn) - i(vgnp)
wrdata gm1_cm_falling.txt vic vid steer
.endc
"""
    deck = core_deck(context, state, "renflo model extraction: Gm1 against common mode", body)
    run_deck(context["folder"], "gm1_cm", deck)
    _, vic_a, vid_a, steer_a = settled(read_columns(context["folder"] / "gm1_cm_rising.txt", 3))
    _, vic_b, vid_b, steer_b = settled(read_columns(context["folder"] / "gm1_cm_falling.txt", 3))
    require(np.all(np.diff(vic_b) > 0), "Gm1: the common mode must rise along the ramp")
    vid_b = np.interp(vic_a, vic_b, vid_b)
    steer_b = np.interp(vic_a, vic_b, steer_b)
    step = vid_a - vid_b
    require(np.all(abs(step) > 0.5 * GM1_STEP * 0.2), "Gm1: the differential step does not reach the pair")
    return fit.fit_common_mode_gain(vic_a, (steer_a - steer_b) / step, GM1_CM_SPAN)


def gm2(context, state):
    """Gm2 with its PI node held: preamplifier and output transconductor by DC sweeps, PI network by AC."""
    snss, snso = context["snss"], context["snso"]
    vdd = context["vdd"]

    # A driver latched at a rail (the Gm2 tail fault) rests with PI at a rail, where the
    # preamplifier's output devices are in triode; its blocks are measured 1 V inside.
    pi_rest = min(max(state["pi"], 1.0), vdd - 1.0)

    def deck(name, control, stage="dc 0", pi_source=f"dc {pi_rest}"):
        body = f"""
vst STAGEP AGND {stage}
est STAGEN AGND STAGEP AGND 1
vop OUTP AGND 0
von OUTN AGND 0
vfbp FBP AGND 0
vfbn FBN AGND 0
vmp MILLP AGND 0
vmn MILLN AGND 0
vinp INP AGND 0
vinn INN AGND 0
vpi PI 0 {pi_source}
.control
{control}
.endc
"""
        run_deck(context["folder"], name, core_deck(context, state, f"renflo model extraction: {name}", body))

    # preamplifier: its output current into the held PI node against its input
    deck("gm2_preamp", f"""{TRAN}
let vpre = v({snss}) - v({snso})
let ipre = i(vpi)
let stage = v(stagep) - v(agnd)
wrdata gm2_preamp.txt stage vpre ipre""", stage=ramp(-0.1, 0.1))
    _, stage, v_pre, i_pre = settled(read_columns(context["folder"] / "gm2_preamp.txt", 3))
    stage_balance = fit.crossing(stage, i_pre, 0.0)
    order = np.argsort(v_pre)
    v_pre, i_pre = v_pre[order], i_pre[order]
    vos2 = fit.crossing(v_pre, i_pre, 0.0)
    gm_pre = -fit.slope_at(v_pre, i_pre, vos2)
    require(gm_pre > 0, "Gm2: the preamplifier must pull PI down as the stage tap rises")
    ipre_up, ipre_dn = float(i_pre.max()), float(-i_pre.min())

    # output transconductor and the PI node's own conductance against V(PI)
    deck("gm2_output", f"""{TRAN}
let cm = i(vcmop)
let ipi = i(vpi)
wrdata gm2_output.txt v(pi) cm ipi""", stage=f"dc {stage_balance:.9f}", pi_source=ramp(0.1, vdd - 0.1))
    _, v_pi, current, i_node = settled(read_columns(context["folder"] / "gm2_output.txt", 3))
    # The driver works PI from 0.8 V below rest (a clipped leg) to a little above it,
    # where Gm2 gives a tenth to a third of its largest current, so the law is fitted
    # there and the largest current only sets the limit.
    icm_max = float(current.max())
    r_deg2, v_t2, v_k2 = fit.fit_softplus_band(vdd - v_pi, current, vdd - pi_rest - 0.4, vdd - pi_rest + 0.8)
    r_pre = -1 / fit.slope_at(v_pi, i_node, pi_rest)
    require(r_pre > 0, "Gm2: negative PI-node output resistance")

    # PI swing: where the saturated preamplifier's current has fallen to half
    swings = {}
    for name, stage, limit in (("hi", -0.1, ipre_up), ("lo", 0.1, -ipre_dn)):
        deck(f"gm2_swing_{name}", f"""{TRAN}
let ipi = i(vpi)
wrdata gm2_swing_{name}.txt v(pi) ipi""", stage=f"dc {stage_balance + stage:.9f}", pi_source=ramp(0.05, vdd - 0.05))
        _, v_sweep, i_sweep = settled(read_columns(context["folder"] / f"gm2_swing_{name}.txt", 2))
        if name == "hi":
            upper = v_sweep > pi_rest
            swings[name] = vdd - fit.crossing(v_sweep[upper], i_sweep[upper], limit / 2)
        else:
            lower = v_sweep < pi_rest
            swings[name] = fit.crossing(v_sweep[lower][::-1], i_sweep[lower][::-1], limit / 2)

    # PI network by its admittance at the held node
    deck("gm2_ac", """ac dec 10 100 10meg
let y = -i(vpi)
let yr = real(y)
let yi = imag(y)
wrdata gm2_ac.txt yr yi""", stage=f"dc {stage_balance:.9f}", pi_source=f"dc {pi_rest} ac 1")
    frequency, real, imag = read_columns(context["folder"] / "gm2_ac.txt", 2)
    picks = [int(np.argmin(abs(frequency - target))) for target in (1e3, 2e6)]
    r_z, c_i, c_pi = fit.fit_pi_admittance(frequency[picks], (real + 1j * imag)[picks], r_pre)
    return {"gm_pre": gm_pre, "ipre_up": ipre_up, "ipre_dn": ipre_dn, "vos2": vos2,
            "r_pre": r_pre, "v_pi_ref": pi_rest, "r_z": r_z, "c_i": c_i, "c_pi": c_pi, "v_pi_lo": swings["lo"],
            "v_pi_hi": swings["hi"], "r_deg2": r_deg2, "v_t2": v_t2, "v_k2": v_k2, "icm_max": icm_max}


def output_leg(context, state, i_branch):
    """One class-AB leg: gate-drive sweeps with the stage held, then its capacitances."""
    vdd = context["vdd"]
    v_mid = vdd / 2
    levels = (("mid", v_mid), ("low", 0.01), ("high", vdd - 0.01))
    sweeps = "\n".join(f"""vddl{index} VDDL{index} 0 {{vdd}}
xout{index} VDDL{index} 0 GP{index} GN{index} ABP ABN ST{index} ST{index} renflo_output
ib{index} VDD GP{index} {i_branch}
vgn{index} GN{index} 0 {ramp(0.2, vdd - 0.2)}
vst{index} ST{index} 0 {level}""" for index, (_, level) in enumerate(levels))
    saved = " ".join(f"v(gn{index}) i(vst{index}) i(vddl{index}) i(vgn{index}) v(gp{index})" for index in range(len(levels)))
    deck = header(context).replace("{title}", "renflo model extraction: output leg") + f"""
{sweeps}
vddl VDDL 0 {{vdd}}
xout VDDL 0 GP GN ABP ABN STAGE OUT renflo_output
ib VDD GP {i_branch}
vgn GN 0 dc {state['gnp']} ac 0
vst STAGE 0 dc {v_mid}
vout OUT 0 dc {v_mid - 0.1}
.control
{TRAN}
wrdata leg_sweeps.txt {saved}
op
{shown(ibo="i(vout)")}
alter vout dc = {v_mid}
alter vgn ac = 1
ac lin 1 1meg 1meg
{shown(cg="-imag(i(vgn)) / (2 * pi * 1meg)")}
.endc
.end
"""
    values, _ = run_deck(context["folder"], "leg", deck)
    ibo, cg = need(values, "ibo", "cg")
    r_bo = 0.1 / ibo
    require(10 < r_bo < 200, f"leg: build-out {r_bo:g}")

    columns = settled(read_columns(context["folder"] / "leg_sweeps.txt", 5 * len(levels)))
    curves = {}
    for index, (label, _) in enumerate(levels):
        gate, stage, supply, gate_current, gate_p = columns[1 + 5 * index: 6 + 5 * index]
        supply = -supply
        clamp_p = np.maximum(0.0, gate_current - i_branch)
        device_p = supply - clamp_p
        device_n = device_p - stage
        curves[label] = (gate, device_n, device_p, i_branch - gate_current, gate_p)

    gate, device_n, device_p, leaving, gate_p = curves["mid"]
    v_gq = fit.crossing(gate, device_n - device_p, 0.0)

    # clamps, each stack's law over its end of the sweep
    # The PMOS-side stack acts on the PMOS gate, which collapses once the floating pair
    # loses hold, so against the NMOS gate it starts at a sharp knee and an exponential
    # would reach into the class-AB range. Its span stops at 2 % of the branch current,
    # or a quarter of its largest at 4.5 V, where it carries little.
    injected = -leaving
    lower = gate < v_gq
    level_low = min(0.02 * i_branch, 0.25 * float(injected[lower].max()))
    require(level_low > 0, "leg: the PMOS-side clamp carries nothing")
    span_cp = lower & fit.rail_span(injected, level_low, at_end=False)
    law_cp, error_cp = fit.fit_device(gate[span_cp], injected[span_cp], -1)
    upper = gate > v_gq
    span_cn = upper & fit.rail_span(leaving, 0.05 * i_branch, at_end=True)
    law_cn, error_cn = fit.fit_device(gate[span_cn], leaving[span_cn], 1)
    require(error_cp < 0.3 and error_cn < 0.3, f"leg: clamp laws miss by {error_cp:.2f} and {error_cn:.2f} in ln I")
    v_clamp = fit.crossing(gate[upper], leaving[upper], 0.1 * i_branch)
    v_high = fit.crossing(gate[upper], leaving[upper], i_branch)

    # well current of the floating PMOS: what the clamps leave between rest and the
    # NMOS-side clamp, as a bump whose slope near rest is the gate node's conductance
    residual = leaving - fit.device_current(gate, law_cn) + fit.device_current(gate, law_cp)
    guess = fit.fit_leak(gate, residual, v_gq - 0.1, v_clamp)
    window = (gate > v_gq - 0.1) & (gate < v_clamp)
    i_leak, v_rise, w_rise, v_leak, w_leak = fit.refine_leak(gate[window], residual[window], guess)

    # device laws: the NMOS from the PMOS-side clamp to past its own clamp, the PMOS
    # from just below rest, where its gate clamp starts to take over, to where it is off
    span_n = (gate > gate[span_cp].max()) & (gate < v_high + 0.3) & (device_n > 1e-7)
    law_n, error_n = fit.fit_device(gate[span_n], device_n[span_n], 1)
    span_p = (gate > v_gq - 0.1) & (gate < v_gq + 0.5)
    floor_p = 0.9 * float(device_p[span_p].min())
    require(floor_p > 0, "leg: the PMOS current falls to zero")
    law_p, error_p = fit.fit_device(gate[span_p], device_p[span_p], -1, floor_p)
    require(error_n < 0.3 and error_p < 0.6, f"leg: device laws miss by {error_n:.2f} and {error_p:.2f} in ln I")

    # drain-voltage shift of each device: the sweep with the stage 10 mV from the far
    # rail against the one at mid-supply, at currents from a thirtieth of rest to rest
    i_rest = float(np.interp(v_gq, gate, device_p))
    currents = np.geomspace(i_rest / 30, i_rest, 7)
    swing = v_mid - 0.01
    near_p = (gate > v_gq - 0.1) & (gate < v_gq + 0.6)
    dibl_p = fit.gate_shift(gate[near_p], device_p[near_p], curves["low"][2][near_p], currents) / swing
    near_n = (gate > v_gq - 0.3) & (gate < v_gq + 0.6)
    dibl_n = -fit.gate_shift(gate[near_n], device_n[near_n], curves["high"][1][near_n], currents) / swing
    require(-0.05 < dibl_n < 0.05 and -0.05 < dibl_p < 0.05, f"leg: drain-voltage shifts {dibl_n:.4f} and {dibl_p:.4f}")

    # triode: each device's channel conductance 10 mV from its rail, with its own law
    # over the span of its saturated law, so a grounded or clipped leg holds its stage
    # with the real on-resistance at every gate voltage
    saturated_n = fit.device_current(gate + dibl_n * (0.01 - v_mid), law_n)
    triode_n = curves["low"][1]
    usable = span_n & (triode_n > 1e-7) & (triode_n < 0.95 * saturated_n)
    conductance_n = fit.triode_conductance(0.01, triode_n[usable], saturated_n[usable])
    law_gn, error_gn = fit.fit_device(gate[usable], conductance_n, 1)
    saturated_p = fit.device_current(gate - dibl_p * (0.01 - v_mid), law_p)
    triode_p = curves["high"][2]
    usable = span_p & (triode_p > 0) & (triode_p < 0.95 * saturated_p)
    conductance_p = fit.triode_conductance(0.01, triode_p[usable], saturated_p[usable])
    gfloor_p = 0.9 * float(conductance_p.min())
    law_gp, error_gp = fit.fit_device(gate[usable], conductance_p, -1, gfloor_p)
    require(error_gn < 0.3 and error_gp < 0.6, f"leg: triode laws miss by {error_gn:.2f} and {error_gp:.2f} in ln G")

    # the PMOS gate follows the NMOS gate across the class-AB range, stands at a
    # plateau once the PMOS is off, and follows again near the NMOS-side clamp
    v_ab = float(np.interp(v_gq, gate, gate_p)) - v_gq
    v_top = float(np.interp(v_gq + 0.5, gate, gate_p))
    above = gate > v_gq + 0.5
    try:
        rise_low = fit.crossing(gate[above], gate_p[above], v_top + 0.1)
        rise_high = fit.crossing(gate[above], gate_p[above], v_top + 0.3)
        k_follow = 0.2 / (rise_high - rise_low)
        v_follow = v_top + 0.1 - k_follow * rise_low
        plateau_end = rise_low
    except FitError:
        # the PMOS gate stays on its plateau over the whole sweep (5.5 V, hot)
        k_follow, v_follow, plateau_end = 1e-3, v_top - 1.0, vdd
    require(0 < k_follow < 2, f"leg: PMOS gate slope {k_follow:.2f} above the plateau")
    plateau_start = v_top - v_ab
    require(min(plateau_end, v_clamp) > plateau_start + 0.1, "leg: no plateau of the PMOS gate")
    plateau = (plateau_start + min(plateau_end, v_clamp)) / 2
    deck = header(context).replace("{title}", "renflo model extraction: output leg gate") + f"""
vddl VDDL 0 {{vdd}}
xout VDDL 0 GP GN ABP ABN STAGE STAGE renflo_output
ib VDD GP {i_branch}
vgn GN 0 dc {plateau:.6f} ac 1
vst STAGE 0 dc {v_mid}
.control
ac lin 1 1meg 1meg
{shown(cgn="-imag(i(vgn)) / (2 * pi * 1meg)")}
.endc
.end
"""
    values, _ = run_deck(context["folder"], "leg_gate", deck)
    (c_gn,) = need(values, "cgn")
    slope = fit.slope_at(gate, gate_p, v_gq)
    require(slope > 0.2, f"leg: the PMOS gate barely follows at rest (slope {slope:.2f})")
    c_gp = (cg - c_gn) / min(slope, 1.0)

    # The stage-to-gate networks are the model's own elements, so the gate and stage
    # loads measured at 1 MHz with the stage held give back what they carried there.
    lead = stage_gates(context, state)
    at_1meg = {gate: float(fit.stage_gate_admittance([1e6], *lead[gate])[0].imag) / (2 * math.pi * 1e6)
               for gate in ("gp", "gn")}
    c_gn = max(1e-14, c_gn - at_1meg["gn"])
    c_gp = max(0.0, c_gp - at_1meg["gp"])
    leg = {"v_ab": v_ab, "v_top": v_top, "v_follow": v_follow, "k_follow": k_follow, "c_gn": c_gn, "c_gp": c_gp,
            "c_dp": lead["gp"][0], "c_lp": lead["gp"][1], "r_lp": lead["gp"][2],
            "c_dn": lead["gn"][0], "c_ln": lead["gn"][1], "r_ln": lead["gn"][2],
            "is_n": law_n[0], "vt_n": law_n[1], "vk_n": law_n[2], "a_n": law_n[3],
            "is_p": law_p[0], "vt_p": law_p[1], "vk_p": law_p[2], "a_p": law_p[3], "floor_p": floor_p,
            "is_cn": law_cn[0], "vt_cn": law_cn[1], "vk_cn": law_cn[2], "a_cn": law_cn[3],
            "is_cp": law_cp[0], "vt_cp": law_cp[1], "vk_cp": law_cp[2], "a_cp": law_cp[3],
            "i_leak": i_leak, "v_rise": v_rise, "w_rise": w_rise, "v_leak": v_leak, "w_leak": w_leak,
            "dibl_n": dibl_n, "dibl_p": dibl_p, "v_ds_ref": v_mid,
            "gs_n": law_gn[0], "gt_n": law_gn[1], "gk_n": law_gn[2], "ga_n": law_gn[3],
            "gs_p": law_gp[0], "gt_p": law_gp[1], "gk_p": law_gp[2], "ga_p": law_gp[3], "gfloor_p": gfloor_p,
            "r_bo": r_bo, "c_st": lead["c_stage"]}
    leg.update(near_rest(context, state, i_branch, leg))
    return leg


# Near rest the laws above, fitted from rail to rail, miss the slopes and curvatures
# that set the harmonics, so the leg current and the gate node's current get faded
# polynomial terms fitted within NEAR_REST_SPAN of the rest gate voltage.
NEAR_REST_SPAN = 0.05
REST_WIDTH = 0.1
STAGE_BOUND = 2.0
STAGE_LEVELS = np.linspace(-1.5, 1.5, 7)


def near_rest(context, state, i_branch, leg):
    """The output leg's current and the gate node's current about rest, against the model's laws.

    The leg: the gate-drive node ramped 0.1 V either side of rest at seven stage levels
    over the full-scale swing. The gate node: one ramp up and down 60 mV either side,
    whose mean takes out the capacitive current, with the stage at mid-supply.
    """
    vdd = context["vdd"]
    v_mid = vdd / 2
    rest = state["gnp"]
    legs = "\n".join(f"""vddl{index} VDDL{index} 0 {{vdd}}
xout{index} VDDL{index} 0 GP{index} GN{index} ABP ABN ST{index} ST{index} renflo_output
ib{index} VDD GP{index} {i_branch}
vgn{index} GN{index} 0 {ramp(rest - 0.1, rest + 0.1)}
vst{index} ST{index} 0 {v_mid + level:.6f}""" for index, level in enumerate(STAGE_LEVELS))
    saved = " ".join(f"v(gn{index}) i(vst{index})" for index in range(len(STAGE_LEVELS)))
    deck = header(context).replace("{title}", "renflo model extraction: output leg near rest") + f"""
{legs}
vddl VDDL 0 {{vdd}}
xout VDDL 0 GP GN ABP ABN ST ST renflo_output
ib VDD GP {i_branch}
vgn GN 0 pwl(0 {rest - 0.06:.6f} {SETTLE:g} {rest - 0.06:.6f} {SETTLE + RAMP:g} {rest + 0.06:.6f} {SETTLE + 2 * RAMP:g} {rest - 0.06:.6f})
vst ST 0 {v_mid}
.control
tran {STEP / 10:g} {SETTLE + 2 * RAMP:g} 0 {STEP / 10:g}
wrdata near_rest.txt {saved} v(gn) i(vgn)
.endc
.end
"""
    run_deck(context["folder"], "near_rest", deck, transient_op=True)
    columns = read_columns(context["folder"] / "near_rest.txt", 2 * len(STAGE_LEVELS) + 2)
    time = columns[0]
    rising = (time >= SETTLE) & (time <= SETTLE + RAMP)
    gates, stages, differences = [], [], []
    for index, level in enumerate(STAGE_LEVELS):
        gate, into_stage = columns[1 + 2 * index][rising], columns[2 + 2 * index][rising]
        stage = np.full(len(gate), v_mid + level)
        gates.append(gate - rest)
        stages.append(stage - v_mid)
        differences.append(-into_stage - fit.leg_current(gate, stage, vdd, leg))
    leg_terms = fit.fit_rest_terms(np.concatenate(gates), np.concatenate(stages), np.concatenate(differences),
                                   fit.LEG_TERMS, REST_WIDTH, STAGE_BOUND, NEAR_REST_SPAN)

    gate, into_gate = columns[-2], columns[-1]
    falling = time > SETTLE + RAMP
    require(np.all(np.diff(gate[rising]) > 0) and np.all(np.diff(gate[falling]) < 0), "near rest: the gate ramps are not monotonic")
    up = gate[rising]
    mean = (into_gate[rising] + np.interp(up, gate[falling][::-1], into_gate[falling][::-1])) / 2
    leaving = i_branch - mean
    gate_terms = fit.fit_rest_terms(up - rest, np.zeros(len(up)), leaving - fit.gate_node_current(up, leg),
                                    fit.GATE_TERMS, REST_WIDTH, STAGE_BOUND, NEAR_REST_SPAN)

    terms = {"v_rest": rest, "w_rest": REST_WIDTH, "u_stage": STAGE_BOUND}
    terms.update({f"leg_{i}{j}": value for (i, j), value in zip(fit.LEG_TERMS, leg_terms)})
    terms.update({f"gate_{i}": value for (i, _), value in zip(fit.GATE_TERMS, gate_terms)})
    return terms


LEAD_FREQUENCIES = "dec 5 1k 10meg"


def stage_gates(context, state):
    """Each gate's direct capacitance and R-C lead branch from the stage, and the stage's own load.

    Both gates and the pin are held at rest and the stage is driven; what flows into
    each gate's source is that gate's network, and what is left is the stage's
    capacitance to the rails.
    """
    deck = header(context).replace("{title}", "renflo model extraction: stage to gates") + f"""
vddl VDDL 0 {{vdd}}
xout VDDL 0 GP GN ABP ABN STAGE OUT renflo_output
vgp GP 0 dc {state['gpp']}
vgn GN 0 dc {state['gnp']}
vst STAGE 0 dc {state['stagep']} ac 1
vout OUT 0 dc {state['stagep']}
.control
ac {LEAD_FREQUENCIES}
let ygpr = real(i(vgp))
let ygpi = imag(i(vgp))
let ygnr = real(i(vgn))
let ygni = imag(i(vgn))
let ysti = imag(-i(vst) - i(vout) - i(vgp) - i(vgn))
wrdata stage_gates.txt ygpr ygpi ygnr ygni ysti
.endc
.end
"""
    run_deck(context["folder"], "stage_gates", deck)
    frequency, gpr, gpi, gnr, gni, sti = read_columns(context["folder"] / "stage_gates.txt", 5)
    result = {"gp": fit.fit_stage_gate(frequency, gpr + 1j * gpi), "gn": fit.fit_stage_gate(frequency, gnr + 1j * gni)}
    at = int(np.argmin(abs(frequency - 1e6)))
    result["c_stage"] = max(0.0, float(sti[at]) / (2 * math.pi * frequency[at]))
    return result


def wire_loads():
    """Pin and stage wire loads of the top cell, which is not extracted."""
    loads = {}
    for line in (ROOT / "netlist" / "renflo.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw"):
            loads[fields[1]] = spice_number(fields[3])
    require("OUTP" in loads and "STAGEP" in loads, "top cell: no wire loads on OUTP and STAGEP")
    return loads["OUTP"], loads["STAGEP"]


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    require(match is not None, f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def extract(folder, header_path, netlist_path, vdd):
    """Every parameter of the model at one corner."""
    netlist = Netlist(netlist_path)
    context = {
        "folder": Path(folder), "header": header_path, "netlist": netlist_path, "vdd": vdd,
        "netlist_info": netlist, "pi": netlist.net("xcore", "pi"),
        "snss": netlist.net("xcore", "snss"), "snso": "SENSE",
    }
    state = rest(context)
    state["vdd"] = vdd
    parameters = {}
    parameters.update(feedback(context, state))
    parameters.update(sense(context, state))
    parameters.update(gm1(context, state))
    parameters.update(gm2(context, state))
    parameters.update(output_leg(context, state, parameters["i_branch"]))
    c_pin, c_stage_wire = wire_loads()
    parameters["c_pin"] = c_pin
    parameters["c_st"] += c_stage_wire

    # the output devices' gate-drain capacitances join the Miller capacitors
    parameters["c_mn"] += parameters.pop("c_dn")
    parameters["c_mp"] += parameters.pop("c_dp")
    parameters["i_fold"] = balanced_fold(parameters, state)
    return parameters, state


def balanced_fold(parameters, state):
    """The folding current that puts the model's rest where the transistors' is.

    Each gate node must carry no current at rest, so with the pair balanced, Gm2 at the
    rest voltage of PI and the clamps at the rest voltage of the gate node, the folding
    current is what the branch, half the tail and Gm2 leave over. The Gm1 block alone
    gives it within about a microampere, which moves PI by tens of millivolts.
    """
    p = parameters
    drive = (state["vdd"] - state["pi"] - p["v_t2"]) / p["v_k2"]
    raw = p["v_k2"] / p["r_deg2"] * (drive if drive > 30 else math.log1p(math.exp(drive)))
    i_cm = min(raw, p["icm_max"])
    leaving = float(fit.gate_node_current((state["gnp"] + state["gnn"]) / 2, p))
    return p["i_branch"] + p["i1max"] + i_cm - leaving


def model_cell(parameters, osdi_module="renflo"):
    """A renflo subcircuit around the compiled model, for the same benches as the transistors."""
    fields = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f""".model renflo_va {osdi_module} {fields}
.subckt renflo VDD VSS AGND IREF INP INN OUTP OUTN VCCD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TRIM_EN TRIM_CLK CMP
nmodel VDD VSS AGND IREF INP INN OUTP OUTN renflo_va
.ends renflo
"""


def environment():
    """The sign-off command's settings for this run."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise SimulationError(f"not run by signoff: {error} is not set") from error
