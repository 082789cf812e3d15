# Class-E sizing

import argparse
import json
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field

# Keep BLAS on one thread. The matrices are 5 by 5, so threads only contend for the shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy.linalg import expm


class SizingError(Exception):
    """The network has no valid class-E solution for the given inputs."""


class ConvergenceError(SizingError):
    """An iteration reached its count limit without settling."""


# Ideal choke-fed class-E constants (infinite loaded Q, 50 % duty)
IDEAL_LOAD = 8 / (math.pi ** 2 + 4)                    # R P / V^2 = 0.5768
IDEAL_SUSCEPTANCE = 8 / (math.pi * (math.pi ** 2 + 4))  # omega C R = 0.1836
IDEAL_REACTANCE = 1.1525                               # X / R


def _require(name, value, minimum=None, positive=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be above zero, got {value!r}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value!r}")


# Choke-fed loss-aware algorithm

@dataclass
class ChokeDesign:
    frequency: float
    vdc: float
    power: float
    r_load: float
    c_shunt: float
    x_excess: float
    c_excess: float       # series capacitor for X < 0, else 0
    l_excess: float       # series inductor for X > 0, else 0
    l_resonator: float
    c_resonator: float
    phi: float
    psi: float
    i_rf: float
    i_dc: float
    i_peak: float
    efficiency: float
    iterations: int


def _phase(wc, r_on, r_c):
    """Step 1, equation (3). phi lies in the second quadrant (sin > 0, cos < 0)."""
    numerator = math.pi * r_c * wc + 2 + wc ** 2 * r_c * (r_on + r_c)
    return math.pi - math.atan(numerator / (math.pi + 2 * r_on * wc))


def _fundamental(wc, phi, i_rf, r_on, r_c, x_gnd):
    """Step 2, the Fourier coefficients V_Tcos and V_Tsin of the drain voltage."""
    s, c = math.sin(phi), math.cos(phi)
    v_cos = (-i_rf / (math.pi * wc) * (2 * s + 2 * wc * r_c * c + math.pi / 2 * c)
             + i_rf / 2 * (r_c + r_on) * s + i_rf * x_gnd * c)
    v_sin = (i_rf / wc * (1.5 * s + wc * r_c * c + 2 / math.pi * c)
             + r_c * i_rf / math.pi * (2 * s + 2 * wc * r_c * c + math.pi / 2 * c)
             + r_on * i_rf * (2 / math.pi * s + 0.5 * c) - i_rf * x_gnd * s)
    return v_cos, v_sin


def _shunt_root(phi, i_rf, vdc, r_on, r_c):
    """Step 6, the quadratic (8) for omega C from the mean drain voltage.

    The r_c terms are kept in full. The printed equation drops three of them,
    which changes nothing at the published r_c of 0.01 mOhm.
    """
    s, c = math.sin(phi), math.cos(phi)
    a2 = math.pi * r_c * c * (r_c + 2 * r_on)
    a1 = (r_c * (math.pi ** 2 / 2 * c + math.pi * s + 2 * c)
          + r_on * (3 * math.pi * s - 2 * c) - 2 * math.pi * vdc / i_rf)
    a0 = (math.pi ** 2 / 2 + 2) * s + math.pi * c
    if a2 == 0:
        if a1 == 0:
            raise SizingError("the mean-voltage equation for C has no solution")
        root = -a0 / a1
    else:
        discriminant = a1 ** 2 - 4 * a2 * a0
        if discriminant < 0:
            raise SizingError("the mean-voltage equation for C has no real root")
        # keep the root that tends to the linear one as r_c goes to zero
        q = -0.5 * (a1 + math.copysign(math.sqrt(discriminant), a1))
        root = a0 / q
    if not root > 0:
        raise SizingError(f"the mean-voltage equation gives omega C = {root:.4g} S, not positive")
    return root


def choke_sizing(frequency, vdc, power, r_on=0.0, r_c=0.0, l_gnd=0.0, loaded_q=10.0,
                 max_iterations=500, tolerance=1e-10):
    """Size the choke-fed class-E network by the iterative loss-aware algorithm
    of "Parasitics Accommodation in the Class-E Power Amplifier Design", Section 3.1."""
    for name, value in (("frequency", frequency), ("vdc", vdc), ("power", power),
                        ("loaded_q", loaded_q)):
        _require(name, value, positive=True)
    for name, value in (("r_on", r_on), ("r_c", r_c), ("l_gnd", l_gnd)):
        _require(name, value, minimum=0)
    if int(max_iterations) < 1:
        raise ValueError("max_iterations must be at least 1")

    omega = 2 * math.pi * frequency
    x_gnd = omega * l_gnd
    wc = power / (math.pi * vdc ** 2)
    change = math.inf

    for iteration in range(1, int(max_iterations) + 1):
        # steps 1 to 3
        phi = _phase(wc, r_on, r_c)
        v_cos, v_sin = _fundamental(wc, phi, 1.0, r_on, r_c, x_gnd)
        psi = math.atan(v_cos / v_sin)

        # steps 4 and 5, per ampere of I_RF
        r_load = math.hypot(v_cos, v_sin) / math.sqrt(1 + math.tan(psi - phi) ** 2)
        i_rf = math.sqrt(2 * power / r_load)

        # steps 6 and 7
        try:
            wc_next = _shunt_root(phi, i_rf, vdc, r_on, r_c)
        except SizingError as error:
            raise ConvergenceError(f"choke sizing found no fixed point at iteration "
                                   f"{iteration}, because {error}") from error
        change = abs(wc_next - wc) / wc
        wc = wc_next
        if change < tolerance:
            break
    else:
        raise ConvergenceError(
            f"choke sizing did not converge in {int(max_iterations)} iterations "
            f"(last change of C {100 * change:.3g} %)")

    # step 8, at the settled C
    phi = _phase(wc, r_on, r_c)
    v_cos, v_sin = _fundamental(wc, phi, 1.0, r_on, r_c, x_gnd)
    psi = math.atan(v_cos / v_sin)
    r_load = math.hypot(v_cos, v_sin) / math.sqrt(1 + math.tan(psi - phi) ** 2)
    i_rf = math.sqrt(2 * power / r_load)
    x_excess = r_load * math.tan(psi - phi)
    i_dc = i_rf * (math.sin(phi) + wc * r_c * math.cos(phi))
    if not i_dc > 0:
        raise SizingError(f"the supply current came out at {i_dc:.4g} A")

    return ChokeDesign(
        frequency=frequency, vdc=vdc, power=power, r_load=r_load, c_shunt=wc / omega,
        x_excess=x_excess,
        c_excess=-1 / (omega * x_excess) if x_excess < 0 else 0.0,
        l_excess=x_excess / omega if x_excess > 0 else 0.0,
        l_resonator=loaded_q * r_load / omega, c_resonator=1 / (omega * loaded_q * r_load),
        phi=phi, psi=psi, i_rf=i_rf, i_dc=i_dc, i_peak=i_dc + i_rf,
        efficiency=power / (vdc * i_dc), iterations=iteration)


# Finite DC feed, piecewise-linear steady state

@dataclass
class FeedDesign:
    frequency: float
    vdc: float
    r_load: float
    feed_ratio: float
    c_shunt: float
    x_excess: float
    l_feed: float
    l_series: float
    c_series: float
    p_out: float
    i_dc: float
    efficiency: float
    v_peak: float
    i_peak: float
    losses: dict = field(default_factory=dict)


@dataclass
class _Network:
    """Per-unit network: R = 1, omega = 1, time in radians, source 1 V across the feed."""
    feed: float           # omega L_feed / R
    r_on: float
    r_c: float
    x_gnd: float
    q_ind: float
    loaded_q: float

    def resistances(self, x_excess):
        l_series = self.loaded_q + max(x_excess, 0.0)
        loss = 0.0 if math.isinf(self.q_ind) else 1.0 / self.q_ind
        return l_series, self.feed * loss, l_series * loss, self.x_gnd * loss

    def switch_terms(self, closed):
        """Return a, b, c, e with v_sw = a v_C + b i_n and i_C = c v_C + e i_n,
        where i_n = i_feed - i_series is the current into the switch and C."""
        if not closed:
            return 1.0, self.r_c, 0.0, 1.0
        total = self.r_on + self.r_c
        if total == 0:
            return 0.0, 0.0, 0.0, 0.0
        return self.r_on / total, self.r_on * self.r_c / total, -1 / total, self.r_on / total

    def matrix(self, susceptance, x_excess, closed):
        """State matrix over [i_feed, v_C, i_series, v_Cs, source]."""
        l_series, r_feed, r_series, r_gnd = self.resistances(x_excess)
        # The feed's supply end is decoupled to the switch ground, so L_gnd carries
        # only the DC and the load current and sits in series with the load loop.
        l_loop = l_series + self.x_gnd
        r_loop = 1.0 + r_series + r_gnd
        a, b, c, e = self.switch_terms(closed)
        k, s = self.feed, susceptance
        return np.array([
            [-(r_feed + b) / k, -a / k, b / k, 0.0, 1.0 / k],
            [e / s, c / s, -e / s, 0.0, 0.0],
            [b / l_loop, a / l_loop, -(b + r_loop) / l_loop, -1.0 / l_loop, 0.0],
            [0.0, 0.0, self.loaded_q + max(-x_excess, 0.0), 0.0, 0.0],
            [0.0, 0.0, 0.0, 0.0, 0.0]])

    def turn_on(self):
        """An ideal switch dumps whatever charge C still holds when it closes."""
        jump = np.eye(5)
        if self.r_on + self.r_c == 0:
            jump[1, 1] = 0.0
        return jump

    def steady_state(self, susceptance, x_excess):
        """State at turn-off (theta = 0) of the periodic solution, switch open over [0, pi)."""
        off = expm(self.matrix(susceptance, x_excess, False) * math.pi)
        on = expm(self.matrix(susceptance, x_excess, True) * math.pi)
        period = on @ self.turn_on() @ off
        try:
            start = np.linalg.solve(np.eye(4) - period[:4, :4], period[:4, 4])
        except np.linalg.LinAlgError as error:
            raise SizingError(f"no periodic steady state ({error})") from error
        return np.append(start, 1.0), off

    def zvs_residual(self, params):
        """Switch voltage and its slope just before turn-on."""
        susceptance, x_excess = params
        start, off = self.steady_state(susceptance, x_excess)
        before = off @ start
        slope = self.matrix(susceptance, x_excess, False) @ before
        return np.array([before[1] + self.r_c * (before[0] - before[2]),
                         slope[1] + self.r_c * (slope[0] - slope[2])])

    def waveforms(self, susceptance, x_excess, points=1000):
        """Sample both half periods and return per-unit currents and voltages."""
        start, _ = self.steady_state(susceptance, x_excess)
        halves = []
        state = start
        for closed in (False, True):
            if closed:
                state = self.turn_on() @ state
            step = expm(self.matrix(susceptance, x_excess, closed) * math.pi / points)
            states = [state]
            for _ in range(points):
                states.append(step @ states[-1])
            state = states[-1]
            states = np.array(states)
            a, b, c, e = self.switch_terms(closed)
            i_net = states[:, 0] - states[:, 2]
            i_cap = c * states[:, 1] + e * i_net
            halves.append(dict(i_feed=states[:, 0], i_series=states[:, 2], i_cap=i_cap,
                               i_switch=i_net - i_cap, v_switch=a * states[:, 1] + b * i_net))
        return halves


def _period_mean(halves, function):
    return float(np.mean([np.trapezoid(function(h), dx=1.0 / (len(h["i_feed"]) - 1))
                          for h in halves]))


def _newton(function, guess, max_iterations=60, tolerance=1e-8):
    """Damped Newton with a forward-difference Jacobian and a count limit."""
    point = np.array(guess, dtype=float)
    value = function(point)
    for _ in range(max_iterations):
        if np.max(np.abs(value)) < tolerance:
            return point
        jacobian = np.empty((2, 2))
        for column in range(2):
            delta = 1e-7 * max(1.0, abs(point[column]))
            shifted = point.copy()
            shifted[column] += delta
            jacobian[:, column] = (function(shifted) - value) / delta
        try:
            step = np.linalg.solve(jacobian, -value)
        except np.linalg.LinAlgError:
            break
        for _ in range(20):
            trial = point + step
            if trial[0] > 0:
                trial_value = function(trial)
                if np.linalg.norm(trial_value) < np.linalg.norm(value):
                    break
            step = step / 2
        else:
            break
        point, value = trial, trial_value
    raise ConvergenceError(
        f"no zero-voltage, zero-slope turn-on found within {max_iterations} Newton steps "
        f"(last omega C R {point[0]:.4g}, X/R {point[1]:.4g}, residual {np.max(np.abs(value)):.3g})")


def feed_sizing(frequency, vdc, r_load, feed_ratio, r_on=0.0, r_c=0.0, l_gnd=0.0,
                q_ind=15.0, loaded_q=5.0, points=1000):
    """Size the class-E network fed through a finite inductance omega L_feed = feed_ratio R.

    C and X are found for zero switch voltage and zero slope at turn-on in the periodic
    steady state of the piecewise-linear circuit. Every inductor, L_gnd included, has a
    series resistance of omega L / q_ind, also at DC (q_ind = inf for lossless ones).
    """
    for name, value in (("frequency", frequency), ("vdc", vdc), ("r_load", r_load),
                        ("feed_ratio", feed_ratio), ("loaded_q", loaded_q)):
        _require(name, value, positive=True)
    for name, value in (("r_on", r_on), ("r_c", r_c), ("l_gnd", l_gnd)):
        _require(name, value, minimum=0)
    if not (isinstance(q_ind, (int, float)) and q_ind > 0):
        raise ValueError(f"q_ind must be above zero (inf for lossless), got {q_ind!r}")

    omega = 2 * math.pi * frequency
    network = _Network(feed=feed_ratio, r_on=r_on / r_load, r_c=r_c / r_load,
                       x_gnd=omega * l_gnd / r_load, q_ind=q_ind, loaded_q=loaded_q)

    # walk the feed down from near-choke values, where the ideal point is a good start
    guess = np.array([IDEAL_SUSCEPTANCE, IDEAL_REACTANCE - network.x_gnd])
    start = max(feed_ratio, 30.0)
    steps = max(1, math.ceil(math.log(start / feed_ratio) / math.log(1.25)))
    for ratio in np.geomspace(start, feed_ratio, steps + 1):
        network.feed = float(ratio)
        try:
            guess = _newton(network.zvs_residual, guess)
        except ConvergenceError as error:
            raise ConvergenceError(f"at omega L_feed / R = {ratio:.4g}, {error}") from error
    susceptance, x_excess = guess

    # waveforms at the solution, per unit
    halves = network.waveforms(susceptance, x_excess, points)
    l_series, r_feed, r_series, r_gnd = network.resistances(x_excess)
    i_dc_unit = _period_mean(halves, lambda h: h["i_feed"])
    if not i_dc_unit > 0:
        raise SizingError(f"the supply current came out at {i_dc_unit:.4g} per unit")
    mean_square = {key: _period_mean(halves, lambda h: h[key] ** 2)
                   for key in ("i_feed", "i_series", "i_cap", "i_switch")}

    # scale to the supply, which the ground return's DC drop takes from the feed
    v_feed = vdc / (1 + r_gnd * i_dc_unit)
    current = v_feed / r_load
    watts = current ** 2 * r_load
    i_dc = i_dc_unit * current
    p_out = mean_square["i_series"] * watts
    losses = {
        "switch": network.r_on * mean_square["i_switch"] * watts,
        "shunt_c": network.r_c * mean_square["i_cap"] * watts,
        "feed": r_feed * mean_square["i_feed"] * watts,
        "series_l": r_series * mean_square["i_series"] * watts,
        "ground": r_gnd * (mean_square["i_series"] + i_dc_unit ** 2) * watts,
    }

    return FeedDesign(
        frequency=frequency, vdc=vdc, r_load=r_load, feed_ratio=feed_ratio,
        c_shunt=susceptance / (omega * r_load), x_excess=x_excess * r_load,
        l_feed=feed_ratio * r_load / omega, l_series=l_series * r_load / omega,
        c_series=1 / (omega * r_load * (loaded_q + max(-x_excess, 0.0))),
        p_out=p_out, i_dc=i_dc, efficiency=p_out / (vdc * i_dc),
        v_peak=max(float(np.max(h["v_switch"])) for h in halves) * v_feed,
        i_peak=max(float(np.max(np.abs(h["i_switch"]))) for h in halves) * current,
        losses=losses)


# Harmonic trap in place of a shunt capacitor

def harmonic_trap(frequency, c_shunt, order=2):
    """Series L and C that resonate at order times the carrier and still
    present the shunt capacitance c_shunt at the carrier.

    At the carrier X = omega L - 1 / (omega C) = -1 / (omega c_shunt), and
    L C = 1 / (order omega)^2, so C = c_shunt (1 - 1 / order^2) and
    L = 1 / ((order omega)^2 C)."""
    _require("frequency", frequency, positive=True)
    _require("c_shunt", c_shunt, positive=True)
    if not isinstance(order, int) or order < 2:
        raise SizingError(f"a trap needs a harmonic order of 2 or more, got {order!r}")
    omega = 2 * math.pi * frequency
    c_trap = c_shunt * (1 - 1 / order ** 2)
    l_trap = 1 / ((order * omega) ** 2 * c_trap)
    return c_trap, l_trap


def _run_trap(args):
    c_trap, l_trap = harmonic_trap(args.frequency, args.c_shunt, args.order)
    r_trap = 2 * math.pi * args.frequency * l_trap / args.q_ind
    return {"c_trap_pf": c_trap * 1e12, "l_trap_nh": l_trap * 1e9,
            "r_trap_ohm": r_trap, "notch_hz": args.order * args.frequency}, None


# Command line

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def _positive(text):
    value = _number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} must be above zero")
    return value


def _not_negative(text):
    value = _number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} must not be negative")
    return value


def _count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} must be at least 1")
    return value


def _write_json(path, figures):
    """Write through a temporary file so that a failed write leaves nothing behind."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(figures, stream, indent=2)
            stream.write("\n")
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def _print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _run_choke(args):
    design = choke_sizing(args.frequency, args.vdc, args.power, args.r_on, args.r_c,
                          args.l_gnd, args.loaded_q, args.max_iterations)
    print(f"choke sizing converged in {design.iterations} iterations")
    figures = {
        "r_load_ohm": design.r_load,
        "c_shunt_pf": design.c_shunt * 1e12,
        "x_excess_ohm": design.x_excess,
    }
    if design.x_excess < 0:
        figures["c_x_pf"] = design.c_excess * 1e12
    else:
        figures["l_x_nh"] = design.l_excess * 1e9
    figures.update({
        "l_0_nh": design.l_resonator * 1e9,
        "c_0_pf": design.c_resonator * 1e12,
        "phi_rad": design.phi,
        "i_rf_a": design.i_rf,
        "i_dc_a": design.i_dc,
        "i_peak_a": design.i_peak,
        "efficiency_pct": 100 * design.efficiency,
    })
    return figures, None


def _run_design(args):
    if args.feed_ratio is not None:
        ratios = [args.feed_ratio]
    else:
        low, high = args.feed_sweep
        if high < low:
            raise SizingError(f"the feed sweep runs from {low} up to {high}, not downwards")
        ratios = list(np.linspace(low, high, args.feed_steps)) if high > low else [low]

    # sweep the feed, keeping points whose C can hold the switch's own C_oss
    best = None
    for ratio in ratios:
        design = feed_sizing(args.frequency, args.vdc, args.load, float(ratio), args.r_on,
                             args.r_c, args.l_gnd, args.q_ind, args.loaded_q)
        realisable = design.c_shunt >= args.c_oss
        print(f"omega L_feed / R {ratio:.3f}: C {design.c_shunt * 1e12:.3f} pF, "
              f"X {design.x_excess:.2f} ohm, {10 * math.log10(design.p_out / 1e-3):.2f} dBm, "
              f"{100 * design.efficiency:.1f} %" + ("" if realisable else ", C below C_oss"))
        if realisable and (best is None or design.efficiency > best.efficiency):
            best = design
    if best is None:
        raise SizingError(f"the shunt C is below C_oss = {args.c_oss * 1e12:.3f} pF at every "
                          f"feed ratio, so the MIM share would be negative")

    figures = {
        "feed_ratio": best.feed_ratio,
        "c_total_pf": best.c_shunt * 1e12,
        "c_mim_pf": (best.c_shunt - args.c_oss) * 1e12,
        "l_feed_nh": best.l_feed * 1e9,
        "l_s_nh": best.l_series * 1e9,
        "c_s_pf": best.c_series * 1e12,
        "x_excess_ohm": best.x_excess,
        "pout_dbm": 10 * math.log10(best.p_out / 1e-3),
        "drain_eff_pct": 100 * best.efficiency,
        "i_dc_ma": best.i_dc * 1e3,
        "v_peak_v": best.v_peak,
        "i_peak_ma": best.i_peak * 1e3,
    }
    for element, loss in best.losses.items():
        figures[f"loss_{element}_mw"] = float(loss) * 1e3

    failure = None
    if args.isat is not None:
        figures["isat_ma"] = args.isat * 1e3
        if best.i_peak > args.isat:
            failure = (f"peak switch current {best.i_peak * 1e3:.2f} mA exceeds the "
                       f"saturation current {args.isat * 1e3:.2f} mA")
    return figures, failure


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m becsynth.classe",
        description="Class-E network sizing with switch, shunt-capacitor and ground-return "
                    "losses. Values are in SI units (Hz, V, W, ohm, F, H, A).")
    commands = parser.add_subparsers(dest="command", required=True)

    choke = commands.add_parser(
        "choke", help="choke-fed loss-aware algorithm for a given output power")
    choke.add_argument("--frequency", type=_positive, required=True, help="Hz")
    choke.add_argument("--vdc", type=_positive, required=True, help="supply, V")
    choke.add_argument("--power", type=_positive, required=True, help="output power, W")
    choke.add_argument("--r-on", type=_not_negative, default=0.0, help="switch on-resistance, ohm")
    choke.add_argument("--r-c", type=_not_negative, default=0.0, help="shunt C series loss, ohm")
    choke.add_argument("--l-gnd", type=_not_negative, default=0.0, help="shared ground return, H")
    choke.add_argument("--loaded-q", type=_positive, default=10.0, help="series resonator Q")
    choke.add_argument("--max-iterations", type=_count, default=500)
    choke.add_argument("--json", metavar="FILE", help="also write the figures here")

    design = commands.add_parser(
        "design", help="finite-feed design of the netlist values for a given load")
    design.add_argument("--frequency", type=_positive, required=True, help="Hz")
    design.add_argument("--vdc", type=_positive, required=True, help="drain supply, V")
    design.add_argument("--load", type=_positive, default=50.0,
                        help="load seen by the network, ohm (default 50)")
    design.add_argument("--r-on", type=_not_negative, required=True, help="switch on-resistance, ohm")
    design.add_argument("--c-oss", type=_not_negative, required=True,
                        help="switch output capacitance, counted in the shunt C, F")
    design.add_argument("--r-c", type=_not_negative, default=0.0, help="shunt C series loss, ohm")
    design.add_argument("--l-gnd", type=_not_negative, required=True, help="shared ground return, H")
    design.add_argument("--q-ind", type=_positive, default=15.0, help="inductor Q (default 15)")
    design.add_argument("--loaded-q", type=_positive, required=True, help="series branch loaded Q")
    feed = design.add_mutually_exclusive_group(required=True)
    feed.add_argument("--feed-ratio", type=_positive, help="omega L_feed / R")
    feed.add_argument("--feed-sweep", type=_positive, nargs=2, metavar=("LOW", "HIGH"),
                      help="sweep omega L_feed / R and keep the highest drain efficiency")
    design.add_argument("--feed-steps", type=_count, default=16, help="sweep points (default 16)")
    design.add_argument("--isat", type=_positive, help="switch saturation current, A")
    design.add_argument("--json", metavar="FILE", help="also write the figures here")

    trap = commands.add_parser(
        "trap", help="series L-C trap at a harmonic that stands in for a shunt capacitor at the carrier")
    trap.add_argument("--frequency", type=_positive, required=True, help="carrier, Hz")
    trap.add_argument("--c-shunt", type=_positive, required=True, help="shunt capacitance to replace, F")
    trap.add_argument("--order", type=_count, default=2, help="harmonic to short (default 2)")
    trap.add_argument("--q-ind", type=_positive, default=15.0, help="inductor Q at the carrier (default 15)")
    trap.add_argument("--json", metavar="FILE", help="also write the figures here")
    return parser


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    run = {"choke": _run_choke, "design": _run_design, "trap": _run_trap}[args.command]
    try:
        figures, failure = run(args)
    except (SizingError, ValueError) as error:
        print(f"{parser.prog} {args.command}: error: {error}", file=sys.stderr)
        return 1
    _print_figures(figures)
    if failure:
        print(f"{parser.prog} {args.command}: error: {failure}", file=sys.stderr)
        return 1
    if args.json:
        try:
            _write_json(args.json, figures)
        except OSError as error:
            print(f"{parser.prog} {args.command}: error: cannot write {args.json}: {error}",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
