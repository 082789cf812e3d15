"""Waveform measurements for the PA benches"""

import argparse
import math
import os
import sys

import numpy as np

CARRIER_HZ = 1.95e9
LOAD_OHM = 50.0


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors share one time axis."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
            rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    for index in range(1, len(names)):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: vector {names[index]} has its own time axis")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, columns


def whole_cycles(time, cycles=None, frequency=CARRIER_HZ):
    """Mask of the last whole number of carrier cycles in the record."""
    period = 1.0 / frequency
    available = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if available < 1:
        raise MeasureError("the record is shorter than one carrier cycle")
    count = available if cycles is None else cycles
    if count > available:
        raise MeasureError(f"{count} cycles asked, {available} recorded")
    start = time[-1] - count * period
    return time >= start - 1e-15, count


def mean_over(time, values, mask):
    span = time[mask][-1] - time[mask][0]
    return float(np.trapezoid(values[mask], time[mask]) / span)


def phasor(time, values, mask, order, frequency=CARRIER_HZ):
    """Complex peak amplitude of one harmonic, by a Fourier integral over whole cycles."""
    t = time[mask]
    v = values[mask]
    omega = 2 * math.pi * frequency * order
    span = t[-1] - t[0]
    cosine = np.trapezoid(v * np.cos(omega * t), t) * 2 / span
    sine = np.trapezoid(v * np.sin(omega * t), t) * 2 / span
    return complex(cosine, -sine)


def harmonic(time, values, mask, order, frequency=CARRIER_HZ):
    """Peak amplitude of one harmonic."""
    return abs(phasor(time, values, mask, order, frequency))


def delivered_dbm(time, voltage, current, mask):
    """Carrier power into the load from its voltage and current phasors."""
    power = 0.5 * (phasor(time, voltage, mask, 1) * phasor(time, current, mask, 1).conjugate()).real
    if power <= 0:
        raise MeasureError("no carrier power into the load")
    return 10 * math.log10(power / 1e-3)


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        raise MeasureError("no carrier at the load")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def rising_crossings(time, values, level):
    """Times where values rise through level, by linear interpolation."""
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def turn_on_share(time, gate_source, drain_source, mask):
    """Largest drain-source voltage at a gate turn-on, as a share of the peak.

    The gate's mid-level is taken between its extremes in the window, every
    rising crossing in the window is judged, and the worst is returned,
    never below 0."""
    gate = gate_source[mask]
    drain = drain_source[mask]
    t = time[mask]
    middle = 0.5 * (gate.min() + gate.max())
    if gate.max() - gate.min() < 0.1:
        raise MeasureError("the gate does not switch")
    crossings = rising_crossings(t, gate, middle)
    if len(crossings) == 0:
        raise MeasureError("no gate turn-on in the window")
    at_turn_on = np.interp(crossings, t, drain)
    peak = drain.max()
    if peak <= 0:
        raise MeasureError("the drain never rises")
    return max(0.0, float(at_turn_on.max() / peak * 100))


def settle_time(time, output, start, tolerance_db=1.0, frequency=CARRIER_HZ):
    """Time from start until the output's cycle power stays within tolerance of its last value."""
    period = 1.0 / frequency
    edges = np.arange(start, time[-1] - period + 1e-15, period)
    if len(edges) < 4:
        raise MeasureError("fewer than four cycles after the start")
    powers = []
    for begin in edges:
        mask = (time >= begin) & (time <= begin + period)
        if mask.sum() < 8:
            raise MeasureError("too few points in a cycle")
        powers.append(harmonic(time, output, mask, 1, frequency) ** 2)
    powers = np.array(powers)
    final = powers[-3:].mean()

    # check that the end of the run is flat, not a slow ramp
    span = int(round(5e-9 * frequency))
    if len(powers) < 2 * span + 3:
        raise MeasureError("too short a run after the start to judge the settled power")
    drift = abs(10 * math.log10(powers[-span:].mean() / powers[-2 * span:-span].mean()))
    if drift > 0.1:
        raise MeasureError(f"the output still moves {drift:.2f} dB in the last 5 ns")
    if final <= 0:
        raise MeasureError("no output at the end of the run")
    error = np.abs(10 * np.log10(np.maximum(powers, 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(powers) - 3:
        raise MeasureError("the output has not settled by the end of the run")
    return float(edges[outside[-1] + 1] + period - start)


TRAN_VECTORS = ["rf_out", "iload", "drain", "gate", "pgnd", "vdd_board", "vdrain_board", "idd", "idrain",
                "vdd", "vss", "vdd_quiet", "in_out", "driver_mid", "drv_out", "last_out", "det_p", "det_n"]

# supply and ground of each lv domain, die side
LV_DOMAINS = [("vdd", "pgnd"), ("vdd_quiet", "vss")]

# inverter and follower outputs with the rails of their devices
LV_OUTPUTS = [
    ("in_out", "vdd_quiet", "vss"),
    ("driver_mid", "vdd", "pgnd"),
    ("drv_out", "vdd", "pgnd"),
    ("last_out", "vdd", "pgnd"),
    ("det_p", "vdd_quiet", "vss"),
    ("det_n", "vdd_quiet", "vss"),
]


def supply_stress(column, mask):
    """Largest supply-to-ground voltage of any lv domain in the window."""
    worst = -math.inf
    for supply, ground in LV_DOMAINS:
        across = column[supply][mask] - column[ground][mask]
        if across.mean() <= 0:
            raise MeasureError(f"{supply} does not sit above {ground}")
        worst = max(worst, float(across.max()))
    return worst


def output_stress(column, mask):
    """Largest drain-source voltage of the lv output devices in the window.

    The p device of an output sees its supply minus the output, and the n
    device the output minus its ground."""
    worst = -math.inf
    for node, supply, ground in LV_OUTPUTS:
        output = column[node][mask]
        high = column[supply][mask] - output
        low = output - column[ground][mask]
        worst = max(worst, float(high.max()), float(low.max()))
    return worst


def supply_figures(time, column, mask, pout_dbm):
    """Supply powers at the board, printed positive, and the efficiencies.

    pae_pct is the output power over both supplies' power (the overall
    efficiency); the 0 dBm drive is not subtracted."""
    pout_mw = 10 ** (pout_dbm / 10)
    vdd_mw = mean_over(time, column["vdd_board"] * column["idd"], mask) * 1e3
    vdrain_mw = mean_over(time, column["vdrain_board"] * column["idrain"], mask) * 1e3
    if vdrain_mw <= 0:
        raise MeasureError("the drain supply delivers no power")
    if vdd_mw <= 0:
        raise MeasureError("the vdd supply delivers no power")
    return {
        "drain_eff_pct": 100 * pout_mw / vdrain_mw,
        "pae_pct": 100 * pout_mw / (vdd_mw + vdrain_mw),
        "supply_mw": vdd_mw + vdrain_mw,
        "vdd_mw": vdd_mw,
        "vdrain_mw": vdrain_mw,
    }


def output_figures(time, column, mask):
    """Delivered power, second harmonic and supply figures of a settled window."""
    first = harmonic(time, column["rf_out"], mask, 1)
    second = harmonic(time, column["rf_out"], mask, 2)
    pout_dbm = delivered_dbm(time, column["rf_out"], column["iload"], mask)
    h2_dbc = 20 * math.log10(max(second, 1e-12) / first)
    return pout_dbm, h2_dbc, supply_figures(time, column, mask, pout_dbm)


def tran_figures(path, cycles=20):
    """Figures of the settled pa_tran window."""
    time, column = read_columns(path, TRAN_VECTORS)
    mask, _ = whole_cycles(time, cycles)
    drain_source = column["drain"] - column["pgnd"]
    gate_source = column["gate"] - column["pgnd"]
    gate_drain = column["drain"] - column["gate"]

    # output and harmonics
    pout_dbm, h2_dbc, supply = output_figures(time, column, mask)

    return {
        "pout_dbm": pout_dbm,
        "drain_eff_pct": supply["drain_eff_pct"],
        "pae_pct": supply["pae_pct"],
        "vds_peak": float(drain_source[mask].max()),
        "vgd_peak": float(gate_drain[mask].max()),
        "vgs_max": float(gate_source[mask].max()),
        "vgs_min": float(gate_source[mask].min()),
        "vgs_peak": float(np.abs(gate_source[mask]).max()),
        "supply_mw": supply["supply_mw"],
        "vdd_mw": supply["vdd_mw"],
        "vdrain_mw": supply["vdrain_mw"],
        "von_pct": turn_on_share(time, gate_source, drain_source, mask),
        "h2_dbc": h2_dbc,
        "vdd_vss_max": supply_stress(column, mask),
        "lv_vds_max": output_stress(column, mask),
    }


# high-power mode: the stack's middle node, the upper gate, the cascode bias
# and the doubler's pump nodes and supply
HP_TRAN_VECTORS = TRAN_VECTORS + ["mid", "gate2", "bias", "pump1", "pump2", "pump_supply"]


def stack_peaks(column, mask):
    """Peak drain-source and gate voltages of the two stacked hv devices."""
    drain = column["drain"][mask]
    mid = column["mid"][mask]
    gate = column["gate"][mask]
    gate2 = column["gate2"][mask]
    ground = column["pgnd"][mask]
    return {
        "vds_lower": float((mid - ground).max()),
        "vds_upper": float((drain - mid).max()),
        "vgd_lower": float((mid - gate).max()),
        "vgd_upper": float((drain - gate2).max()),
        "vgs_lower": float(np.abs(gate - ground).max()),
        "vgs_upper": float(np.abs(gate2 - mid).max()),
    }


def doubler_stress(column, mask):
    """Largest voltage across any two terminals of the doubler's lv devices."""
    pump1 = column["pump1"][mask]
    pump2 = column["pump2"][mask]
    supply = column["pump_supply"][mask]
    bias = column["bias"][mask]
    pairs = [(pump1, supply), (pump2, supply), (pump1, bias), (pump2, bias), (pump1, pump2)]
    return max(float(np.abs(a - b).max()) for a, b in pairs)


def hp_tran_figures(path, cycles=20):
    """Figures of the settled pa_tran_hp window."""
    time, column = read_columns(path, HP_TRAN_VECTORS)
    mask, _ = whole_cycles(time, cycles)
    drain_source = column["drain"] - column["pgnd"]
    gate_source = column["gate"] - column["pgnd"]

    # output and supplies
    pout_dbm, h2_dbc, supply = output_figures(time, column, mask)

    # device stress
    peaks = stack_peaks(column, mask)
    lv = max(supply_stress(column, mask), output_stress(column, mask), doubler_stress(column, mask))
    bias = column["bias"][mask] - column["pgnd"][mask]
    gate2 = column["gate2"][mask] - column["pgnd"][mask]
    figures = {
        "pout_dbm": pout_dbm,
        "drain_eff_pct": supply["drain_eff_pct"],
        "pae_pct": supply["pae_pct"],
        "supply_mw": supply["supply_mw"],
        "vdd_mw": supply["vdd_mw"],
        "vdrain_mw": supply["vdrain_mw"],
        "von_pct": turn_on_share(time, gate_source, drain_source, mask),
        "h2_dbc": h2_dbc,
        "drain_peak": float(drain_source[mask].max()),
        "hv_vds_peak": max(peaks["vds_lower"], peaks["vds_upper"]),
        "hv_gate_peak": max(peaks["vgd_lower"], peaks["vgd_upper"], peaks["vgs_lower"], peaks["vgs_upper"]),
        "junction_peak": float(drain_source[mask].max()),
        "lv_peak": lv,
        "bias_min": float(bias.min()),
        "bias_max": float(bias.max()),
        "gate2_min": float(gate2.min()),
        "gate2_max": float(gate2.max()),
    }
    figures.update(peaks)
    return figures


START_VECTORS = ["rf_out", "drain", "pgnd", "idrain"]
HP_START_VECTORS = START_VECTORS + ["gate", "mid", "gate2", "bias"]


def start_figures(path, enable_s, disable_s, off_until_s, vectors=None):
    """Start-up time, the burst's peak drain voltage and the disabled drain current."""
    time, column = read_columns(path, vectors or START_VECTORS)
    if not time[0] < off_until_s < enable_s < disable_s < time[-1]:
        raise MeasureError("enable, disable and the off window do not fit the record")
    run = time <= disable_s
    ton = settle_time(time[run], column["rf_out"][run], enable_s)
    off = time <= off_until_s
    drain_source = column["drain"] - column["pgnd"]
    return {
        "ton_ns": ton * 1e9,
        "vds_burst_peak": float(drain_source.max()),
        "idrain_off_ua": abs(mean_over(time, column["idrain"], off)) * 1e6,
    }


def hp_start_figures(path, enable_s, disable_s, off_until_s):
    """Start-up figures of the high-power mode and the stack's peaks over the burst."""
    figures = start_figures(path, enable_s, disable_s, off_until_s, HP_START_VECTORS)
    time, column = read_columns(path, HP_START_VECTORS)
    whole = np.ones(len(time), dtype=bool)
    peaks = stack_peaks(column, whole)
    figures["hv_vds_burst_peak"] = max(peaks["vds_lower"], peaks["vds_upper"])
    figures["hv_gate_burst_peak"] = max(peaks["vgd_lower"], peaks["vgd_upper"], peaks["vgs_lower"], peaks["vgs_upper"])
    off = time <= off_until_s
    figures["gate2_off_max"] = float((column["gate2"][off] - column["pgnd"][off]).max())
    return figures


STOP_VECTORS = ["drain", "gate", "pgnd", "last_out", "idrain"]
HP_STOP_VECTORS = STOP_VECTORS + ["mid", "gate2"]

# gate level counted as resting at pgnd
REST_V = 0.1


def read_stop_times(path):
    """Carrier stop and fade times, in seconds, from the bench's own note."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    fields = open(path).read().split()
    if len(fields) != 4 or fields[0] != "stop_ns" or fields[2] != "fade_ns":
        raise MeasureError(f"{path}: expected 'stop_ns N fade_ns N'")
    try:
        stop_ns, fade_ns = float(fields[1]), float(fields[3])
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(fields)!r}") from None
    if stop_ns <= 0 or fade_ns < 0:
        raise MeasureError(f"{path}: stop_ns must be positive and fade_ns not negative")
    return stop_ns * 1e-9, fade_ns * 1e-9


def stop_figures(path, stop_s, fade_s, vectors=None):
    """Switch peaks from the carrier's stop on, and the time its gate takes to rest.

    gate_rest_ns is counted from the end of the carrier (the stop plus the
    fade) to the last instant that the gate stands above REST_V, and is 0
    when the gate rests before the carrier ends."""
    time, column = read_columns(path, vectors or STOP_VECTORS)
    end_s = stop_s + fade_s
    if not time[0] < stop_s <= end_s < time[-1]:
        raise MeasureError("the carrier's stop and end do not fit the record")
    if time[-1] - end_s < 10e-9:
        raise MeasureError("less than 10 ns of record after the carrier's end")
    after = time >= stop_s
    drain_source = column["drain"] - column["pgnd"]
    gate_source = column["gate"] - column["pgnd"]
    gate_drain = column["drain"] - column["gate"]

    # last instant above the rest level
    above = np.nonzero(after & (gate_source > REST_V))[0]
    if len(above) and above[-1] == len(time) - 1:
        raise MeasureError(f"the gate is still above {REST_V} V at the end of the record")
    last_above = time[above[-1]] if len(above) else stop_s
    return {
        "stop_vds_peak": float(drain_source[after].max()),
        "stop_vgd_peak": float(gate_drain[after].max()),
        "gate_rest_ns": max(0.0, (last_above - end_s) * 1e9),
    }


def hp_stop_figures(path, stop_s, fade_s):
    """Stop figures of the high-power mode with the stack's peaks from the stop on."""
    figures = stop_figures(path, stop_s, fade_s, HP_STOP_VECTORS)
    time, column = read_columns(path, HP_STOP_VECTORS)
    peaks = stack_peaks(column, time >= stop_s)
    figures["hv_vds_stop_peak"] = max(peaks["vds_lower"], peaks["vds_upper"])
    figures["hv_gate_stop_peak"] = max(peaks["vgd_lower"], peaks["vgd_upper"], peaks["vgs_lower"], peaks["vgs_upper"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsynth.measure", description=__doc__)
    parser.add_argument("bench", choices=["pa_tran", "startup", "pa_tran_hp", "startup_hp", "carrier_stop", "carrier_stop_hp"])
    parser.add_argument("--data", help="data file (default: the bench's file in $SIGNOFF_DIR)")
    parser.add_argument("--enable-ns", type=float, default=10.0)
    parser.add_argument("--disable-ns", type=float, default=95.0)
    parser.add_argument("--off-until-ns", type=float, default=9.0)
    args = parser.parse_args(argv)

    path = args.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no --data and no SIGNOFF_DIR")
        path = os.path.join(folder, f"{args.bench}.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        window = (args.enable_ns * 1e-9, args.disable_ns * 1e-9, args.off_until_ns * 1e-9)
        if args.bench == "pa_tran":
            figures = tran_figures(path)
        elif args.bench == "pa_tran_hp":
            figures = hp_tran_figures(path)
        elif args.bench == "startup":
            figures = start_figures(path, *window)
        elif args.bench in ("carrier_stop", "carrier_stop_hp"):
            times = os.path.join(os.path.dirname(path), f"{args.bench}_times.txt")
            measure = stop_figures if args.bench == "carrier_stop" else hp_stop_figures
            figures = measure(path, *read_stop_times(times))
        else:
            figures = hp_start_figures(path, *window)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
