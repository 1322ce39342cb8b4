"""Fits that turn block-simulation data into parameters of model/renflo.va."""

import math

import numpy as np


class FitError(ValueError):
    pass


def require(condition, message):
    if not condition:
        raise FitError(message)


def crossing(x, y, level):
    """First x at which y crosses level, by linear interpolation."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    require(len(x) == len(y) and len(x) >= 2, "crossing: need two or more points")
    sign = np.sign(y)
    for index in range(len(y) - 1):
        if y[index] == 0:
            return float(x[index])
        if sign[index] * sign[index + 1] < 0:
            fraction = y[index] / (y[index] - y[index + 1])
            return float(x[index] + fraction * (x[index + 1] - x[index]))
    if y[-1] == 0:
        return float(x[-1])
    raise FitError(f"crossing: never reaches {level:g}")


def slope_at(x, y, at):
    """Slope of y(x) at x = at, from the two samples either side."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    require(len(x) == len(y) and len(x) >= 2, "slope: need two or more points")
    require(np.all(np.diff(x) > 0), "slope: x must rise")
    require(np.all(np.isfinite(y)), "slope: y must be finite")
    index = int(np.clip(np.searchsorted(x, at), 1, len(x) - 1))
    return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))


def fit_tanh_pair(vid, difference):
    """Gm1 as difference = 2 i1max tanh((vid - vos) / vlin); returns i1max, vlin, vos.

    vos is where the difference crosses zero, which is the pair's balance. At the cold
    corners the two saturated levels differ by about 2 %, and the midpoint between them
    lies about 1 mV away from the balance.
    """
    vid = np.asarray(vid, float)
    difference = np.asarray(difference, float)
    require(np.all(np.diff(vid) > 0), "tanh pair: vid must rise")
    require(np.all(np.isfinite(difference)), "tanh pair: values that are not finite")
    high, low = difference.max(), difference.min()
    require(high > 0 > low, "tanh pair: the difference must change sign")
    i1max = (high - low) / 4
    vos = crossing(vid, difference, 0.0)
    gm = slope_at(vid, difference, vos)
    require(gm > 0, "tanh pair: falling transfer")
    return i1max, 2 * i1max / gm, vos


def softplus(z):
    z = np.asarray(z, float)
    return np.where(z > 30, z, np.log1p(np.exp(np.minimum(z, 30))))


def device_current(v, law):
    """An output device's saturation current against the gate-drive node."""
    scale, threshold, knee, power, floor, sign = law
    return scale * softplus(sign * (np.asarray(v, float) - threshold) / knee) ** power + floor


def fit_device(v, current, sign, floor=0.0):
    """I = scale ln(1 + exp(sign (v - vt) / vk))^power + floor, least squares in log I.

    This is the EKV interpolation from weak to strong inversion, with the power free
    between 1 and 2 to follow velocity saturation. Returns (scale, vt, vk, power, floor,
    sign) for device_current, and the RMS error of ln I.
    """
    v = np.asarray(v, float)
    current = np.asarray(current, float)
    require(len(v) == len(current) and len(v) >= 10, "device: need ten or more points")
    require(np.all(current > floor), "device: currents must lie above the floor")
    target = np.log(current - floor)
    thresholds = np.linspace(v.min() - 0.6, v.max() + 0.3, 181)
    best = None
    for knee in np.geomspace(0.02, 0.6, 40):
        logs = np.log(softplus(sign * (v[None, :] - thresholds[:, None]) / knee) + 1e-300)
        for power in (1.0, 1.2, 1.4, 1.6, 1.8, 2.0):
            residual = target[None, :] - power * logs
            offset = residual.mean(axis=1)
            error = ((residual - offset[:, None]) ** 2).mean(axis=1)
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (error[index], math.exp(offset[index]), thresholds[index], knee, power)
    error, scale, threshold, knee, power = best
    return (scale, float(threshold), float(knee), power, floor, sign), math.sqrt(error)


def triode_conductance(v_triode, current_triode, current_saturated):
    """Channel conductance Isat / vsat of I = Isat tanh(V / vsat) at each triode point."""
    current_triode = np.asarray(current_triode, float)
    current_saturated = np.asarray(current_saturated, float)
    require(v_triode > 0, "triode: the drain voltage must be positive")
    require(current_triode.shape == current_saturated.shape and current_triode.size >= 1, "triode: lengths differ")
    share = current_triode / current_saturated
    require(np.all((share > 0) & (share < 1)), "triode: every share must lie in (0, 1)")
    return current_saturated * np.arctanh(share) / v_triode


def rail_span(current, level, at_end):
    """Points at one end of a sweep, as far as the current stays at or above level."""
    current = np.asarray(current, float)
    require(current.ndim == 1 and current.size >= 1, "span: no points")
    require(np.all(np.isfinite(current)), "span: values that are not finite")
    below = current < level
    ordered = below[::-1] if at_end else below
    count = int(np.argmax(ordered)) if ordered.any() else current.size
    span = np.zeros(current.size, bool)
    if at_end:
        span[current.size - count:] = True
    else:
        span[:count] = True
    return span


def gate_shift(gate, reference, shifted, levels):
    """Mean gate distance from the reference curve to the shifted one at equal currents."""
    require(len(levels) >= 1, "gate shift: no levels")
    distances = [crossing(gate, shifted, level) - crossing(gate, reference, level) for level in levels]
    return float(np.mean(distances))


def fit_leak(voltage, leaving, v_start, v_clamp):
    """A current into the node between v_start and the clamp, as a bump of two tanh edges.

    leaving is the current out of the node, rising voltage. The bump's height is the
    deepest negative value in (v_start, v_clamp); each edge's half point is where it
    stands at 50 % of that, and its width follows from its slope there. An edge that the sweep does not show
    on the low side is put 0.3 V below v_start. No negative value, or a dip that does
    not come back up before the clamp, gives no leak.
    Returns (height, v_rise, w_rise, v_fall, w_fall).
    """
    voltage = np.asarray(voltage, float)
    leaving = np.asarray(leaving, float)
    require(len(voltage) >= 10 and np.all(np.diff(voltage) > 0), "leak: need a rising sweep")
    inside = (voltage > v_start) & (voltage < v_clamp)
    require(inside.sum() >= 5, "leak: too few points below the clamp")
    index = np.flatnonzero(inside)
    deepest = int(index[np.argmin(leaving[inside])])
    depth = -float(leaving[deepest])
    if depth <= 0:
        return 0.0, v_start - 0.3, 0.1, float(v_clamp), 0.1


    # each edge's width from its slope at the half point: a tanh step of height h and
    # width w has slope h / (2 w) there
    def edge(part):
        half = crossing(voltage[part], leaving[part], -0.5 * depth)
        near = (voltage[part] > half - 0.03) & (voltage[part] < half + 0.03)
        require(near.sum() >= 3, "leak: too few points at an edge")
        slope = abs(np.polyfit(voltage[part][near], leaving[part][near], 1)[0])
        require(slope > 0, "leak: flat edge")
        return half, max(depth / (2 * slope), 0.01)

    # A dip that never comes back up before the clamp has no falling edge in the sweep.
    # It is the clamp law's own error at its knee, not a well current, as with a
    # floating PMOS whose well sits on its source.
    try:
        v_fall, w_fall = edge(slice(deepest, int(index[-1]) + 1))
    except FitError:
        return 0.0, v_start - 0.3, 0.1, float(v_clamp), 0.1
    try:
        v_rise, w_rise = edge(slice(int(index[0]), deepest + 1))
    except FitError:
        v_rise, w_rise = v_start - 0.3, 0.1
    return depth, v_rise, w_rise, v_fall, w_fall


def leak_current(voltage, height, v_rise, w_rise, v_fall, w_fall):
    """The bump of fit_leak as the current leaving the node."""
    voltage = np.asarray(voltage, float)
    return -height * 0.5 * (np.tanh((voltage - v_rise) / w_rise) - np.tanh((voltage - v_fall) / w_fall))


def refine_leak(voltage, leaving, guess, iterations=200):
    """fit_leak's bump refined by least squares (Levenberg-Marquardt) over the given points.

    The half-point rule takes the height from the deepest point, so where the two edges
    overlap the bump never reaches it and its slope near rest comes out low. Heights stay
    at or above zero and widths at or above 10 mV. A guess with no height is returned.
    """
    voltage = np.asarray(voltage, float)
    leaving = np.asarray(leaving, float)
    require(len(voltage) == len(leaving) and len(voltage) >= 10, "leak: need ten or more points")
    require(np.all(np.isfinite(leaving)), "leak: values that are not finite")
    require(len(guess) == 5 and all(math.isfinite(value) for value in guess), "leak: the guess needs five numbers")
    if guess[0] <= 0:
        return tuple(float(value) for value in guess)
    lower = np.array([0.0, -np.inf, 0.01, -np.inf, 0.01])
    scale = float(np.max(np.abs(leaving)))
    require(scale > 0, "leak: no current")

    def residual(parameters):
        return (leak_current(voltage, *parameters) - leaving) / scale

    parameters = np.maximum(np.array(guess, float), lower)
    error = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(voltage), 5))
        for index in range(5):
            step = np.zeros(5)
            step[index] = 1e-6 * max(abs(parameters[index]), 1e-3)
            jacobian[:, index] = (residual(parameters + step) - error) / step[index]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            change = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient, rcond=None)[0]
            trial = np.maximum(parameters + change, lower)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                parameters, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved:
            break
    return tuple(float(value) for value in parameters)


def fit_softplus_band(v_drive, current, low, high):
    """Output transconductor I = vk / r ln(1 + exp((v_drive - vt) / vk)) over a band.

    v_drive is VDD - V(PI). r, vt and vk are the least-squares fit of the points with
    low < v_drive < high, leaving out those above 90 % of the largest current, where the
    transconductor saturates. Where fewer than ten points are left, the rising part of the
    whole sweep (2 to 90 % of the largest current) is fitted instead. The knee is searched
    from 20 mV to 1 V.
    """
    v_drive = np.asarray(v_drive, float)
    current = np.asarray(current, float)
    require(len(v_drive) == len(current), "transconductor: lengths differ")
    require(np.all(np.isfinite(current)) and np.all(np.isfinite(v_drive)), "transconductor: values that are not finite")
    top = float(current.max()) if current.size else 0.0
    require(top > 0, "transconductor: no current")
    inside = (v_drive > low) & (v_drive < high)
    require(inside.sum() >= 10, "transconductor: fewer than ten points in the band")
    band = inside & (current < 0.9 * top)
    if band.sum() < 10:
        # a tail-limited transconductor is saturated over most of the band, so its law
        # comes from the rising part of the whole sweep
        band = (current > 0.02 * top) & (current < 0.9 * top)
    require(band.sum() >= 10, "transconductor: fewer than ten points below saturation")
    order = np.argsort(v_drive[band])
    drive, target = v_drive[band][order], current[band][order]
    require(target[-1] - target[0] > 0.1 * top, "transconductor: the current must rise over the band")
    best = None
    thresholds = np.linspace(drive.min() - 1.0, drive.max(), 201)
    for knee in np.geomspace(0.02, 1.0, 60):
        shapes = knee * softplus((drive[None, :] - thresholds[:, None]) / knee)
        norms = (shapes * shapes).sum(axis=1)
        gains = (shapes @ target) / np.where(norms > 0, norms, np.inf)
        errors = ((gains[:, None] * shapes - target[None, :]) ** 2).sum(axis=1)
        index = int(np.argmin(errors))
        if gains[index] > 0 and (best is None or errors[index] < best[0]):
            best = (errors[index], 1 / gains[index], float(thresholds[index]), float(knee))
    require(best is not None, "transconductor: current must rise with drive")
    miss = math.sqrt(best[0] / len(target))
    require(miss < 0.2 * (target[-1] - target[0]), f"transconductor: the law misses by {miss:.3g} A")
    return best[1], best[2], best[3]


def fit_divider_caps(frequencies, transfer, r_top, r_bottom, top_count=2):
    """Capacitance across each top resistor and at the tap, from an AC divider transfer.

    transfer is V(tap) / V(top ends), with the bottom end at AC ground. Returns
    (c_top, c_node), least squares over the frequencies.
    """
    require(len(frequencies) == len(transfer) and len(frequencies) >= 1, "divider: no points")
    require(all(np.isfinite(h) and h != 0 for h in transfer), "divider: transfer must be finite")
    rows, values = [], []
    for frequency, h in zip(frequencies, transfer):
        omega = 2 * math.pi * frequency
        k = (1 - h) / h
        rows.append([top_count * omega * k.imag, 0.0])
        values.append(top_count * k.real / r_top - 1 / r_bottom)
        rows.append([-top_count * omega * k.real, omega])
        values.append(top_count * k.imag / r_top)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return max(0.0, float(solution[0])), max(0.0, float(solution[1]))


def fit_pi_admittance(frequencies, admittance, r_out):
    """Rz, Ci and the node capacitance from the PI node's admittance at two frequencies.

    Y = 1 / r_out + j w c_pi + 1 / (r_z + 1 / (j w c_i)). The low frequency lies well
    below the zero, where Y is nearly j w (c_i + c_pi); the high one well above it,
    where the series branch is nearly 1 / r_z.
    """
    require(len(frequencies) == 2 and frequencies[0] < frequencies[1], "PI node: need a low and a high frequency")
    omega_low, omega_high = (2 * math.pi * frequency for frequency in frequencies)
    low, high = (value - 1 / r_out for value in admittance)
    c_pi, r_z = 0.0, 0.0
    for _ in range(20):
        c_i = low.imag / omega_low - c_pi
        require(c_i > 0, "PI node: no capacitance at the low frequency")
        reactance = 1 / (omega_high * c_i)
        conductance = high.real
        discriminant = 1 - 4 * conductance ** 2 * reactance ** 2
        require(conductance > 0 and discriminant > 0, "PI node: no series Rz fits the high frequency")
        r_z = (1 + math.sqrt(discriminant)) / (2 * conductance)
        series_imag = reactance / (r_z ** 2 + reactance ** 2)
        c_pi = max(0.0, (high.imag - series_imag) / omega_high)
    return r_z, c_i, c_pi


def stage_gate_admittance(frequencies, c_direct, c_lead, r_lead):
    """Admittance from the stage into a held gate: a direct capacitance beside an R-C lead branch."""
    omega = 2 * math.pi * np.asarray(frequencies, float)
    return 1j * omega * c_direct + 1j * omega * c_lead / (1 + 1j * omega * r_lead * c_lead)


def fit_stage_gate(frequencies, admittance):
    """c_direct, c_lead and r_lead from the admittance of a stage-to-gate network.

    Y (1 + j w tau) = j w (c_direct + c_lead) - w^2 tau c_direct is linear in tau,
    c_direct + c_lead and tau c_direct, so least squares over the frequencies, each
    equation scaled by 1 / |Y|, gives all three.
    """
    frequencies = np.asarray(frequencies, float)
    admittance = np.asarray(admittance, complex)
    require(len(frequencies) == len(admittance) and len(frequencies) >= 3, "stage to gate: need three or more points")
    require(np.all(np.isfinite(admittance)) and np.all(admittance != 0), "stage to gate: admittance must be finite")
    require(np.all(np.diff(frequencies) > 0), "stage to gate: frequencies must rise")
    rows, values = [], []
    for frequency, y in zip(frequencies, admittance):
        omega = 2 * math.pi * frequency
        weight = 1 / abs(y)
        rows.append([omega * y.imag * weight, 0.0, -omega ** 2 * weight])
        values.append(y.real * weight)
        rows.append([-omega * y.real * weight, omega * weight, 0.0])
        values.append(y.imag * weight)
    # the unknowns differ by many decades, so the columns are scaled to unit norm
    rows = np.array(rows)
    scale = np.linalg.norm(rows, axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.array(values), rcond=None)
    tau, total, product = solution / scale
    require(tau > 0 and total > 0, "stage to gate: no lead branch fits")
    c_direct = max(0.0, product / tau)
    c_lead = total - c_direct
    require(c_lead > 0, "stage to gate: no lead capacitance")
    fitted = stage_gate_admittance(frequencies, c_direct, c_lead, tau / c_lead)
    miss = float(np.max(abs(fitted - admittance) / abs(admittance)))
    require(miss < 0.1, f"stage to gate: the fit misses by {100 * miss:.0f} %")
    return c_direct, c_lead, tau / c_lead


def fit_common_mode_gain(common_mode, gain, span):
    """k1 and k2 of gain / gain(0) = 1 + k1 v + k2 v^2 over abs(v) <= span."""
    common_mode = np.asarray(common_mode, float)
    gain = np.asarray(gain, float)
    require(len(common_mode) == len(gain) and len(common_mode) >= 5, "common mode: need five or more points")
    require(np.all(np.isfinite(gain)) and np.all(np.isfinite(common_mode)), "common mode: values must be finite")
    inside = abs(common_mode) <= span
    require(inside.sum() >= 5 and common_mode[inside].min() < 0 < common_mode[inside].max(),
            "common mode: the sweep must cross zero with five points inside the span")
    k2, k1, k0 = np.polyfit(common_mode[inside], gain[inside], 2)
    require(k0 > 0, "common mode: the gain must be positive at zero")
    return float(k1 / k0), float(k2 / k0)


# the output leg's terms near rest, (gate power, stage power)
LEG_TERMS = ((0, 1), (0, 2), (0, 3), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (3, 0))
GATE_TERMS = ((1, 0), (2, 0), (3, 0))


def rest_terms(gate, stage, terms, width, bound):
    """Columns gate^i stage^j, each faded by exp(-(gate / width)^2), with the stage bounded by tanh."""
    gate = np.asarray(gate, float)
    stage = bound * np.tanh(np.asarray(stage, float) / bound)
    fade = np.exp(-(gate / width) ** 2)
    return np.stack([gate ** i * stage ** j * fade for i, j in terms], axis=1)


def fit_rest_terms(gate, stage, difference, terms, width, bound, span):
    """Coefficients of the faded terms that best carry difference over abs(gate) <= span.

    The constant is fitted and dropped: the loop sets the rest, so only the slopes
    and curvatures about it count.
    """
    gate = np.asarray(gate, float)
    stage = np.asarray(stage, float)
    difference = np.asarray(difference, float)
    require(len(gate) == len(stage) == len(difference), "rest terms: lengths differ")
    require(np.all(np.isfinite(gate)) and np.all(np.isfinite(stage)) and np.all(np.isfinite(difference)),
            "rest terms: values must be finite")
    inside = abs(gate) <= span
    require(inside.sum() >= 4 * (len(terms) + 1), "rest terms: too few points near rest")
    require(gate[inside].min() < -span / 2 and gate[inside].max() > span / 2, "rest terms: the sweep must cross rest")
    columns = np.hstack([np.ones((int(inside.sum()), 1)), rest_terms(gate[inside], stage[inside], terms, width, bound)])
    scale = np.linalg.norm(columns, axis=0)
    require(np.all(scale > 0), "rest terms: a term is zero over the whole sweep")
    solution, *_ = np.linalg.lstsq(columns / scale, difference[inside], rcond=None)
    return [float(value) for value in (solution / scale)[1:]]


def leg_current(gate, stage, vdd, p):
    """The model's output-leg current into the stage node's NMOS less its PMOS, as in model/renflo.va."""
    gate = np.asarray(gate, float)
    stage = np.asarray(stage, float)
    half = p["v_ds_ref"]
    n_sat = p["is_n"] * softplus((gate + p["dibl_n"] * (stage - half) - p["vt_n"]) / p["vk_n"]) ** p["a_n"]
    p_sat = p["is_p"] * softplus((p["vt_p"] - gate + p["dibl_p"] * (vdd - stage - half)) / p["vk_p"]) ** p["a_p"] \
        + p["floor_p"]
    n_knee = n_sat / (p["gs_n"] * softplus((gate - p["gt_n"]) / p["gk_n"]) ** p["ga_n"] + 1e-12)
    p_knee = p_sat / (p["gs_p"] * softplus((p["gt_p"] - gate) / p["gk_p"]) ** p["ga_p"] + p["gfloor_p"])
    return n_sat * np.tanh(stage / n_knee) - p_sat * np.tanh((vdd - stage) / p_knee)


def gate_node_current(gate, p):
    """The model's clamp and well current out of a gate-drive node, as in model/renflo.va."""
    clamp_n = (p["is_cn"], p["vt_cn"], p["vk_cn"], p["a_cn"], 0.0, 1)
    clamp_p = (p["is_cp"], p["vt_cp"], p["vk_cp"], p["a_cp"], 0.0, -1)
    return device_current(gate, clamp_n) - device_current(gate, clamp_p) \
        + leak_current(gate, p["i_leak"], p["v_rise"], p["w_rise"], p["v_leak"], p["w_leak"])
