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
    """Gm1 as difference = 2 i1max tanh((vid - vos) / vlin); returns i1max, vlin, vos."""
    vid = np.asarray(vid, float)
    difference = np.asarray(difference, float)
    require(np.all(np.diff(vid) > 0), "tanh pair: vid must rise")
    high, low = difference.max(), difference.min()
    require(high > 0 > low, "tanh pair: the difference must change sign")
    i1max = (high - low) / 4
    centre = (high + low) / 2
    vos = crossing(vid, difference, centre)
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


def fit_saturation(v_triode, current_triode, current_saturated):
    """Saturation voltage of I = Isat tanh(V / vsat) from one triode point."""
    require(v_triode > 0 and current_saturated > 0, "saturation: bad inputs")
    share = current_triode / current_saturated
    require(0 < share < 1, f"saturation: triode share {share:g} outside (0, 1)")
    return v_triode / math.atanh(share)


def fit_saturation_law(points):
    """vsat0 and k of vsat^2 = vsat0^2 + k I from (current, vsat) points."""
    require(len(points) == 2, "saturation law: need two points")
    require(all(math.isfinite(value) and value > 0 for point in points for value in point),
            "saturation law: currents and voltages must be positive")
    (current_a, vsat_a), (current_b, vsat_b) = sorted(points)
    require(current_b > current_a, "saturation law: equal currents")
    k = max(0.0, (vsat_b ** 2 - vsat_a ** 2) / (current_b - current_a))
    floor = vsat_a ** 2 - k * current_a
    if floor <= (0.2 * vsat_a) ** 2:
        floor = (0.2 * vsat_a) ** 2
        k = max(0.0, (vsat_a ** 2 - floor) / current_a)
    return math.sqrt(floor), k


def fit_clamp(voltage, current, low_level, high_level):
    """Exponential clamp I = low_level exp((V - v_knee) / v_slope) through two current levels.

    Returns v_knee, the voltage at low_level, and v_slope, the volts per e-fold (negative
    for a clamp whose current rises as the voltage falls).
    """
    require(0 < low_level < high_level, "clamp: levels must rise")
    v_low = crossing(voltage, current, low_level)
    v_high = crossing(voltage, current, high_level)
    require(v_high != v_low, "clamp: no slope")
    return v_low, (v_high - v_low) / math.log(high_level / low_level)


def fit_leak(voltage, leaving, v_start, v_clamp):
    """A current into the node between v_start and the clamp, as a bump of two tanh edges.

    leaving is the current out of the node, rising voltage. The bump's height is the
    deepest negative value in (v_start, v_clamp); each edge's half point is where it
    stands at 50 % of that, and its width follows from its slope there. An edge that the sweep does not show
    on the low side is put 0.3 V below v_start. No negative value gives no leak.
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

    v_fall, w_fall = edge(slice(deepest, int(index[-1]) + 1))
    try:
        v_rise, w_rise = edge(slice(int(index[0]), deepest + 1))
    except FitError:
        v_rise, w_rise = v_start - 0.3, 0.1
    return depth, v_rise, w_rise, v_fall, w_fall


def fit_softplus_transconductor(v_drive, current):
    """Output transconductor I = min(vk / r ln(1 + exp((v_drive - vt) / vk)), i_max).

    v_drive is VDD - V(PI). The slope and intercept come from the band between 45 and
    80 % of the largest current, the knee vk from the point at 20 %.
    """
    v_drive = np.asarray(v_drive, float)
    current = np.asarray(current, float)
    order = np.argsort(v_drive)
    v_drive, current = v_drive[order], current[order]
    top = float(current.max())
    require(top > 0, "transconductor: no current")
    band = (current > 0.45 * top) & (current < 0.8 * top)
    require(band.sum() >= 3, "transconductor: too few points in the linear band")
    slope, intercept = np.polyfit(v_drive[band], current[band], 1)
    require(slope > 0, "transconductor: current must rise with drive")
    resistance = 1 / slope
    v_t = -intercept / slope
    v_low = crossing(v_drive, current, 0.2 * top)

    def at_low(knee):
        return knee / resistance * math.log1p(math.exp((v_low - v_t) / knee))

    # a knee under 20 mV only sharpens the corner and stalls the model's time steps
    low, high = 0.02, 2.0
    require(0.2 * top < at_low(high), "transconductor: no knee fits the low end")
    if at_low(low) >= 0.2 * top:
        return resistance, v_t, low, top
    for _ in range(80):
        middle = math.sqrt(low * high)
        if at_low(middle) < 0.2 * top:
            low = middle
        else:
            high = middle
    return resistance, v_t, math.sqrt(low * high), top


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
