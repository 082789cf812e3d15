"""Parameter fits of the Verilog-A model"""

import math

import numpy as np

CARRIER_HZ = 1.95e9


class FitError(Exception):
    pass


def _points(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("the two columns differ in length")
    if len(x) < least:
        raise FitError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a point is not a finite number")
    return x, y


def overdrive(vgs, vth, vround):
    """The model's rounded gate overdrive, vround * ln(1 + exp((vgs - vth) / vround))."""
    x = (np.asarray(vgs, dtype=float) - vth) / vround
    return vround * np.logaddexp(0, x)


def fit_channel(vgs, ron):
    """Threshold, conductance per volt of overdrive and rounding, from r_on against the gate.

    The channel conductance is beta * overdrive(vgs), fitted by least squares
    to 1 / r_on. beta follows in closed form for each threshold and rounding,
    and those two are searched on a grid that is refined twice."""
    vgs, ron = _points(vgs, ron, least=3)
    if np.any(ron <= 0):
        raise FitError("an on-resistance is not positive")
    conductance = 1 / ron
    if np.polyfit(vgs, conductance, 1)[0] <= 0:
        raise FitError("the conductance does not rise with the gate")
    thresholds = np.linspace(vgs.min() - 1.0, vgs.max(), 81)
    roundings = np.geomspace(0.005, 0.3, 41)
    best = None
    for _ in range(3):
        for vth in thresholds:
            for vround in roundings:
                shape = overdrive(vgs, vth, vround)
                beta = float(np.dot(shape, conductance) / np.dot(shape, shape))
                residual = float(np.sum((beta * shape - conductance) ** 2))
                if beta > 0 and (best is None or residual < best[0]):
                    best = (residual, float(vth), beta, float(vround))
        step = thresholds[1] - thresholds[0]
        thresholds = np.linspace(best[1] - step, best[1] + step, 41)
        ratio = roundings[1] / roundings[0]
        roundings = np.geomspace(best[3] / ratio, best[3] * ratio, 21)
    return best[1], best[2], best[3]


def fit_saturation(vgs, isat, vth, vround=1e-3):
    """Saturation current law ksat * overdrive^alpha, fitted in logarithms."""
    vgs, isat = _points(vgs, isat)
    if np.any(isat <= 0):
        raise FitError("a saturation current is not positive")
    if np.any(vgs <= vth):
        raise FitError("a gate level lies below the threshold")
    alpha, log_k = np.polyfit(np.log(overdrive(vgs, vth, vround)), np.log(isat), 1)
    return float(math.exp(log_k)), float(alpha)


def channel_current(vds, conductance, isat, slope, knee):
    """Drain current of the model's channel at one gate level."""
    vds = np.asarray(vds, dtype=float)
    limit = isat * (1 + slope * np.abs(vds))
    return conductance * vds / (1 + np.abs(conductance * vds / limit) ** knee) ** (1 / knee)


def fit_output_slope(vds, ids, start=1.5):
    """Saturation current at 0 V and its relative slope, from the output curve beyond start."""
    vds, ids = _points(vds, ids)
    keep = vds >= start
    if keep.sum() < 2:
        raise FitError(f"fewer than two points beyond {start} V")
    rise, intercept = np.polyfit(vds[keep], ids[keep], 1)
    if intercept <= 0:
        raise FitError("the saturated current does not extrapolate to a positive value")
    return float(intercept), float(max(rise, 0.0) / intercept)


def fit_knee(vds, ids, conductance, isat, slope):
    """Knee sharpness of the channel law, the one of least squared error on the output curve."""
    vds, ids = _points(vds, ids, least=3)
    errors = []
    knees = np.linspace(1.0, 6.0, 101)
    for knee in knees:
        errors.append(float(np.sum((channel_current(vds, conductance, isat, slope, knee) - ids) ** 2)))
    return float(knees[int(np.argmin(errors))])


def junction_capacitance(voltage, cj0, phi, mj):
    return cj0 / (1 + np.asarray(voltage, dtype=float) / phi) ** mj


def fit_junction(voltage, capacitance):
    """C_j0, phi and m of C_j0 / (1 + V / phi)^m, by a search over phi.

    For each phi the law is linear in logarithms, so cj0 and m come from a
    least-squares line and the phi of the smallest residual is kept."""
    voltage, capacitance = _points(voltage, capacitance, least=3)
    if np.any(capacitance <= 0):
        raise FitError("a capacitance is not positive")
    if np.any(voltage < 0):
        raise FitError("the junction law is fitted on reverse bias only")
    best = None
    for phi in np.geomspace(0.05, 20, 400):
        x = np.log(1 + voltage / phi)
        slope, intercept = np.polyfit(x, np.log(capacitance), 1)
        mj = min(max(-slope, 0.0), 0.95)
        cj0 = math.exp(np.mean(np.log(capacitance) + mj * x))
        residual = float(np.sum((np.log(junction_capacitance(voltage, cj0, phi, mj)) - np.log(capacitance)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, cj0, float(phi), mj)
    return best[1], best[2], best[3]


def uniform(time, values, step):
    """Resample a record on an even time grid."""
    time, values = _points(time, values, least=16)
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def gate_levels(values):
    """Low and high plateaus (medians of each side of the mid-level) and the high share."""
    values = np.asarray(values, dtype=float)
    top, bottom = values.max(), values.min()
    if top - bottom < 0.2:
        raise FitError("the gate does not switch")
    middle = (top + bottom) / 2
    high = values[values > middle]
    low = values[values <= middle]
    return float(np.median(low)), float(np.median(high)), len(high) / len(values)


def edge_times(time, values, low, high):
    """Mean 10 to 90 % rise and fall times between the plateaus."""
    lower = low + 0.1 * (high - low)
    upper = low + 0.9 * (high - low)
    rises, falls = [], []
    start = None
    direction = None
    for index in range(1, len(values)):
        a, b = values[index - 1], values[index]
        for level, name in ((lower, "lower"), (upper, "upper")):
            if (a - level) * (b - level) < 0:
                moment = time[index - 1] + (level - a) / (b - a) * (time[index] - time[index - 1])
                rising = b > a
                if rising and name == "lower" or not rising and name == "upper":
                    start, direction = moment, rising
                elif start is not None and direction == rising:
                    (rises if rising else falls).append(moment - start)
                    start = None
    if not rises or not falls:
        raise FitError("no whole edge in the record")
    return float(np.mean(rises)), float(np.mean(falls))


def duty_offset(high_share):
    """Sine level whose crossings leave the sine above it for high_share of a cycle."""
    if not 0 < high_share < 1:
        raise FitError(f"high share {high_share} is not between 0 and 1")
    return math.sin(math.pi * (0.5 - high_share))


def drive_waveform(tau, limit, offset, frequency=CARRIER_HZ, cycles=6, steps=2000):
    """The model's gate drive shape (0 to 1) over its last cycle."""
    period = 1 / frequency
    step = period / steps
    time = np.arange(cycles * steps) * step
    target = 0.5 * (1 + np.tanh(limit * (np.sin(2 * math.pi * frequency * time) - offset)) / math.tanh(limit))
    decay = math.exp(-step / tau)
    lagged = np.empty_like(target)
    state = target[0]
    for index, value in enumerate(target):
        state = value + (state - value) * decay
        lagged[index] = state
    return time[-2 * steps:], lagged[-2 * steps:]


def fit_lag(edge_s, limit, offset, frequency=CARRIER_HZ):
    """Lag time constant whose mean 10 to 90 % edge equals edge_s."""
    if not (math.isfinite(edge_s) and edge_s > 0):
        raise FitError(f"edge time {edge_s} is not a positive number")

    def edge(tau):
        time, shape = drive_waveform(tau, limit, offset, frequency)
        rise, fall = edge_times(time, shape, float(shape.min()), float(shape.max()))
        return (rise + fall) / 2

    lower, upper = 0.2e-12, 0.25 / frequency
    if edge(lower) > edge_s:
        raise FitError(f"a {edge_s * 1e12:.1f} ps edge is faster than the limited sine")
    if edge(upper) < edge_s:
        raise FitError(f"a {edge_s * 1e12:.1f} ps edge is too slow for the lag")
    for _ in range(30):
        middle = math.sqrt(lower * upper)
        if edge(middle) < edge_s:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def fit_plateaus(low, high, tau, limit, offset, frequency=CARRIER_HZ):
    """vlow and vhigh of the drive whose median levels equal the measured ones.

    The medians of the lagged waveform sit inside its plateaus, as they do
    on the transistor gate, so the drive's levels are set from its own shape."""
    _, shape = drive_waveform(tau, limit, offset, frequency)
    shape_low, shape_high, _ = gate_levels(shape)
    span = (high - low) / (shape_high - shape_low)
    vlow = low - span * shape_low
    return float(vlow), float(vlow + span)


def series_resistance(admittance, parallel=0j):
    """Series resistance of a capacitance whose admittance is measured beside a parallel one."""
    for value in (admittance, parallel):
        if not isinstance(value, complex) or not math.isfinite(abs(value)):
            raise FitError(f"admittance {value!r} is not a finite complex number")
    own = admittance - parallel
    if own == 0:
        raise FitError("no admittance of its own")
    impedance = 1 / own
    if impedance.real <= 0 or impedance.imag >= 0:
        raise FitError("the admittance is not that of a lossy capacitance")
    return impedance.real


def gate_lag(frequency, admittance):
    """Time constant of the series gate resistance and the gate capacitance, from the gate's admittance."""
    if not (isinstance(admittance, complex) and math.isfinite(abs(admittance))) or admittance == 0:
        raise FitError(f"gate admittance {admittance!r} is not usable")
    impedance = 1 / admittance
    if impedance.real <= 0 or impedance.imag >= 0:
        raise FitError("the gate does not look like a resistance in series with a capacitance")
    capacitance = -1 / (2 * math.pi * frequency * impedance.imag)
    return impedance.real * capacitance


def fit_detector_offset(readings, powers, load=50.0):
    """Carrier amplitude where the detector law's straight line reaches zero."""
    readings, powers = _points(readings, powers)
    if np.any(powers <= 0):
        raise FitError("a law power is not positive")
    amplitude = np.sqrt(2 * load * powers)
    slope, intercept = np.polyfit(amplitude, readings, 1)
    if slope <= 0:
        raise FitError("the reading does not rise with the amplitude")
    return float(-intercept / slope)


def pout_error_db(model_dbm, transistor_dbm):
    """Size of the model's output power error against the transistors."""
    for value in (model_dbm, transistor_dbm):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"output power {value!r} is not a finite number")
    return abs(model_dbm - transistor_dbm)
