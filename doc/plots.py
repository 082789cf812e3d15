"""Datasheet curves"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from becsynth import measure, tester  # noqa: E402

CARRIER_HZ = 1.95e9
SHOWN_CYCLES = 3
FIGURE_INCHES = (8, 5)
FIGURE_DPI = 100


class PlotError(Exception):
    pass


def only_file(folder, name):
    """The one file of this name under a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    found = sorted(folder.rglob(name))
    if not found:
        raise PlotError(f"{folder}: no {name} under it")
    if len(found) > 1:
        raise PlotError(f"{folder}: {len(found)} files named {name}, give the folder of one run")
    return found[0]


def deck_text(run_dir):
    deck = Path(run_dir) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: the run's deck is missing")
    return deck.read_text()


def wrdata_names(deck, data_name):
    """Vector names of the wrdata line that wrote data_name, in file order."""
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0] == "wrdata" and fields[1] == data_name:
            return fields[2:]
    raise PlotError(f"the run's deck has no 'wrdata {data_name}' line")


def deck_vdrain(deck, source):
    match = re.search(r"^\.param\s+vdrain\s*=\s*([-+0-9.eE]+)\s*$", deck, re.MULTILINE)
    if not match:
        raise PlotError(f"{source}: no '.param vdrain' line")
    return float(match.group(1))


def read_figures(path):
    """The 'name = number' lines of a post script's log."""
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: '{line.strip()}' is not finite")
        figures[match.group(1)] = value
    return figures


def new_figure():
    return plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_waveforms(run_folder, out_dir):
    data = only_file(run_folder, "pa_tran.txt")
    print(f"plots: reading {data}")
    names = wrdata_names(deck_text(data.parent), data.name)
    wanted = ["v(xpa.drain)", "v(xpa.gate)", "v(pgnd)"]
    for name in wanted:
        if name not in names:
            raise PlotError(f"{data}: the deck writes no {name}")
    try:
        time, column = measure.read_columns(str(data), names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None

    # take the last carrier cycles, referred to pgnd
    start = time[-1] - SHOWN_CYCLES / CARRIER_HZ
    if start < time[0]:
        raise PlotError(f"{data}: shorter than {SHOWN_CYCLES} carrier cycles")
    shown = time >= start
    drain = column["v(xpa.drain)"] - column["v(pgnd)"]
    gate = column["v(xpa.gate)"] - column["v(pgnd)"]
    picoseconds = (time[shown] - start) * 1e12

    figure, axes = new_figure()
    axes.plot(picoseconds, drain[shown], label="drain - pgnd")
    axes.plot(picoseconds, gate[shown], label="gate - pgnd")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("time in the last three carrier cycles (ps)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Switch drain and gate, tt, 0.8 V drain supply, extracted core")
    axes.legend(loc="upper left")
    axes.grid(True, alpha=0.3)
    save(figure, out_dir / "plot_waveforms.png")


def plot_detector(run_folder, out_dir, law_path):
    steps_path = only_file(run_folder, "det_steps.txt")
    trim_path = steps_path.parent / "det_trim.txt"
    print(f"plots: reading {steps_path} and {trim_path.name}")
    try:
        _, steps = tester.parse_steps(tester.read_text(steps_path), str(steps_path))
        _, _, trim = tester.parse_trim(tester.read_text(trim_path), str(trim_path))
        law = tester.parse_law(tester.read_text(law_path), str(law_path))
    except tester.ProcedureError as error:
        raise PlotError(str(error)) from None

    def dbm(watts):
        return 10 * np.log10(np.asarray(watts) / 1e-3)

    figure, axes = new_figure()
    axes.plot(dbm(law.powers), law.readings, "--", color="0.5", label="detector law (schematic, tt)")
    axes.plot(dbm([step.power for step in steps]), [step.reading for step in steps], "o",
              label="drain supply steps, 0.5 to 0.9 V")
    for step in steps:
        axes.annotate(f"{step.vdrain:.1f} V", (dbm(step.power), step.reading),
                      textcoords="offset points", xytext=(6, -12))
    axes.plot(dbm(trim.power), trim.reading, "s", markerfacecolor="none", markersize=10,
              label="trim point, 0.8 V")
    axes.set_xlabel("output power into 50 ohm (dBm)")
    axes.set_ylabel("reading det_p - det_n (V)")
    axes.set_title("Detector reading against output power, tt, extracted core")
    axes.legend(loc="upper left")
    axes.grid(True, alpha=0.3)
    save(figure, out_dir / "plot_detector.png")


def plot_supply_sweep(run_folder, out_dir):
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise PlotError(f"{run_folder}: no such run folder")
    runs = sorted(deck.parent for deck in run_folder.rglob("pa_tran/*/run.sp"))
    if len(runs) < 2:
        raise PlotError(f"{run_folder}: {len(runs)} pa_tran runs under it, the sweep needs at least 2")

    # read one point a run
    points = []
    for run in runs:
        log = run / "post.log"
        print(f"plots: reading {log}")
        figures = read_figures(log)
        for name in ("pout_dbm", "drain_eff_pct"):
            if name not in figures:
                raise PlotError(f"{log}: no {name} figure")
        vdrain = deck_vdrain(deck_text(run), run / "run.sp")
        points.append((vdrain, figures["pout_dbm"], figures["drain_eff_pct"]))
    points.sort()
    supplies = [point[0] for point in points]
    if len(set(supplies)) != len(supplies):
        raise PlotError(f"{run_folder}: two runs at the same drain supply")

    figure, power_axes = new_figure()
    efficiency_axes = power_axes.twinx()
    power_axes.plot(supplies, [point[1] for point in points], "o-", color="C0", label="output power")
    efficiency_axes.plot(supplies, [point[2] for point in points], "s--", color="C1", label="drain efficiency")
    power_axes.set_xlabel("drain supply vdrain (V)")
    power_axes.set_ylabel("output power into 50 ohm (dBm)", color="C0")
    efficiency_axes.set_ylabel("drain efficiency (%)", color="C1")
    efficiency_axes.set_ylim(0, 100)
    power_axes.set_title("Output power and drain efficiency, tt, extracted core")
    power_axes.grid(True, alpha=0.3)
    lines = power_axes.get_lines() + efficiency_axes.get_lines()
    power_axes.legend(lines, [line.get_label() for line in lines], loc="lower right")
    save(figure, out_dir / "plot_supply_sweep.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim run folders.")
    parser.add_argument("--tran", required=True, help="folder of one pa_tran run (tt, 0.8 V)")
    parser.add_argument("--detector", required=True, help="folder of one det_acc run (tt, --samples 0)")
    parser.add_argument("--sweep", required=True, help="folder of the pa_tran drain supply sweep")
    parser.add_argument("--law", default=str(tester.default_law_path()), help="detector law (CSV)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    try:
        if not out_dir.is_dir():
            raise PlotError(f"{out_dir}: no such output folder")
        plot_waveforms(args.tran, out_dir)
        plot_detector(args.detector, out_dir, Path(args.law))
        plot_supply_sweep(args.sweep, out_dir)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
