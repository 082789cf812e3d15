"""Long records of the PA on its Verilog-A model

Reads the set that model_cmp fitted at each corner (parameters.json and the
corner's kit header in its run folder), runs the model over the drain supply
and the load resistance, and writes the figures as one Markdown page and one
plot. A model run that fails is written into the page as a failure and makes
the command exit 1; bad input writes nothing."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from becsynth import measure, modelcmp, tester

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
SUPPLY_V = tuple(round(0.5 + 0.05 * step, 2) for step in range(9))
LOAD_OHM = tuple(35.0 + 5 * step for step in range(8))
NOMINAL_VDRAIN = modelcmp.VDRAIN
NOMINAL_LOAD = measure.LOAD_OHM
HARMONICS = 5
CYCLES = 20
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DATA = "record.txt"

VECTORS = [
    ("rf_out", "v(rf_out)"),
    ("drain", "v(xpa.drain)"),
    ("pgnd", "v(pgnd)"),
    ("vdd_board", "v(vdd_board)"),
    ("vdrain_board", "v(vdrain_board)"),
    ("idd", "-i(Vvdd)"),
    ("idrain", "-i(Vvdrain)"),
    ("det_p", "v(det_p)"),
    ("det_n", "v(det_n)"),
]


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    vdrain: float
    rload: float

    @property
    def name(self):
        return f"vdrain_{self.vdrain:.2f}_rload_{self.rload:g}"


def read_fitted(runs, corner):
    """The fitted set and the kit header of model_cmp's run at one corner."""
    found = sorted(Path(runs, corner).rglob(modelcmp.PARAMETERS_FILE))
    if not found:
        raise RecordError(f"{Path(runs, corner)}: no {modelcmp.PARAMETERS_FILE}; run "
                          f"'signoff sim signoff/pa.toml model_cmp --corner {corner} --out {Path(runs, corner)}' first")
    if len(found) > 1:
        raise RecordError(f"{Path(runs, corner)}: {len(found)} files named {modelcmp.PARAMETERS_FILE}")
    try:
        record = json.loads(found[0].read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{found[0]}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise RecordError(f"{found[0]}: no parameters in it")
    if record.get("corner") != corner:
        raise RecordError(f"{found[0]}: fitted at corner {record.get('corner')!r}, not {corner}")
    header = found[0].parent.resolve() / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    for key in ("pout_circuit_dbm", "pout_model_dbm"):
        if not isinstance(record.get(key), (int, float)):
            raise RecordError(f"{found[0]}: {key} is missing")
    record["header"] = str(header)
    return record


def kit_osdi(pdk_root):
    folder = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    paths = [folder / name for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RecordError(f"the kit's compact models are missing: {', '.join(missing)}")
    return paths


def figures(time, column, rload):
    """Figures of the settled window of one model run."""
    mask, _ = measure.whole_cycles(time, CYCLES)
    amplitudes = [measure.harmonic(time, column["rf_out"], mask, order) for order in range(1, HARMONICS + 1)]
    pout_dbm = measure.power_dbm(amplitudes[0], rload)
    supply = measure.supply_figures(time, column, mask, pout_dbm)
    result = {
        "pout_dbm": pout_dbm,
        "drain_eff_pct": supply["drain_eff_pct"],
        "overall_eff_pct": supply["pae_pct"],
        "vds_peak": float((column["drain"] - column["pgnd"])[mask].max()),
        "reading_v": measure.mean_over(time, column["det_p"] - column["det_n"], mask),
    }
    for order in range(2, HARMONICS + 1):
        result[f"h{order}_dbc"] = 20 * math.log10(max(amplitudes[order - 1], 1e-12) / amplitudes[0])
    return result


def run_case(case, fitted, folder, preload):
    """One model run; the figures, or the reason that it gave none."""
    folder = Path(folder, case.corner, case.name)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        deck = modelcmp.model_deck(fitted["header"], fitted["parameters"], case.vdrain, case.rload, VECTORS, DATA, preload)
    except (KeyError, modelcmp.CompareError) as error:
        return {"error": f"no deck: {error}"}
    (folder / "record.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "record.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "record.log").write_text(log)
    if result.returncode != 0 or modelcmp.NGSPICE_FAILURE.search(log):
        return {"error": f"ngspice failed, see {folder / 'record.log'}"}
    try:
        time, column = measure.read_columns(folder / DATA, [name for name, _ in VECTORS])
        return figures(time, column, case.rload)
    except measure.MeasureError as error:
        return {"error": str(error)}


def detector_steps(supply_results):
    """The tester's procedure on the model's readings: one-point trim at 0.8 V, then the steps."""
    law = tester.parse_law(tester.read_text(tester.default_law_path()), "detector law")
    steps = []
    for vdrain in tester.STEPS_V:
        found = supply_results.get(vdrain)
        if found is None or "error" in found:
            raise RecordError(f"no model run at {vdrain} V")
        steps.append(tester.Step(vdrain, found["reading_v"], 10 ** (found["pout_dbm"] / 10) * 1e-3))
    tester.check_steps(steps)
    trim = next(step for step in steps if math.isclose(step.vdrain, tester.TRIM_VDRAIN_V))
    gain = tester.trim_gain(law, trim.reading, trim.power)
    errors = tester.step_errors_db(law, gain, steps)
    return steps, errors, max(abs(error) for error in errors)


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a working copy outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def cell(value, digits):
    return f"{value:.{digits}f}"


def page(fitted, supply, load, detector, failures, source):
    lines = [
        "# Long records on the Verilog-A model",
        "",
        "Generated by `make model-records` (`python3 -m becsynth.modelrecords`); do not edit.",
        f"Run at {source}.",
        "",
        "Every figure on this page comes from the model (`models/pa_model.va` in `pa_model_top`), with the set that "
        "`model_cmp` fitted at the same corner on the extracted core (drawn blocks extracted, the other blocks "
        "schematic). Each run is `pa_tran`'s fixture and window: a 90 ns transient with a 2 ps step, figures over the "
        f"last {CYCLES} carrier cycles. Only the model's own corners are run, not the crossings.",
        "",
        "## Fitted sets",
        "",
        "| Corner | Transistors at 0.8 V (dBm) | Model at 0.8 V (dBm) | pout_err_db (dB) |",
        "|---|---|---|---|",
    ]
    for corner, record in fitted.items():
        error = abs(record["pout_model_dbm"] - record["pout_circuit_dbm"])
        lines.append(f"| {corner} | {cell(record['pout_circuit_dbm'], 2)} | {cell(record['pout_model_dbm'], 2)} | {cell(error, 3)} |")

    harmonic_heads = " | ".join(f"H{order} (dBc)" for order in range(2, HARMONICS + 1))
    lines += ["", "## Against the drain supply", "", f"Load {NOMINAL_LOAD:g} ohm. Overall efficiency is the output power over both supplies' power at the board.", ""]
    for corner, results in supply.items():
        lines += [f"### {corner}", "", f"| Drain supply (V) | Output power (dBm) | Drain efficiency (%) | Overall efficiency (%) | Drain peak (V) | {harmonic_heads} |",
                  "|---" * (5 + HARMONICS - 1) + "|"]
        for vdrain, found in results.items():
            if "error" in found:
                lines.append(f"| {vdrain:.2f} | failed: {found['error']} |")
                continue
            harmonics = " | ".join(cell(found[f"h{order}_dbc"], 1) for order in range(2, HARMONICS + 1))
            lines.append(f"| {vdrain:.2f} | {cell(found['pout_dbm'], 2)} | {cell(found['drain_eff_pct'], 1)} | "
                         f"{cell(found['overall_eff_pct'], 1)} | {cell(found['vds_peak'], 2)} | {harmonics} |")
        lines.append("")

    lines += ["## Against the load resistance", "", f"Drain supply {NOMINAL_VDRAIN:g} V. The load network is the one sized for 50 ohm.", ""]
    for corner, results in load.items():
        lines += [f"### {corner}", "", "| Load (ohm) | Output power (dBm) | Drain efficiency (%) | Overall efficiency (%) | Drain peak (V) | H2 (dBc) |",
                  "|---|---|---|---|---|---|"]
        for rload, found in results.items():
            if "error" in found:
                lines.append(f"| {rload:g} | failed: {found['error']} |")
                continue
            lines.append(f"| {rload:g} | {cell(found['pout_dbm'], 2)} | {cell(found['drain_eff_pct'], 1)} | "
                         f"{cell(found['overall_eff_pct'], 1)} | {cell(found['vds_peak'], 2)} | {cell(found['h2_dbc'], 1)} |")
        lines.append("")

    lines += ["## Detector reading against output power", "",
              "The tester's procedure run on the model's readings: the typical detector law, a one-point gain trim at 0.8 V, "
              "then the error of each step's power read through the law (the `det_acc` procedure, here on the model).", ""]
    for corner, found in detector.items():
        lines += [f"### {corner}", ""]
        if isinstance(found, str):
            lines += [f"failed: {found}", ""]
            continue
        steps, errors, worst = found
        lines += ["| Drain supply (V) | Output power (dBm) | Reading (V) | Error after the trim (dB) |", "|---|---|---|---|"]
        for step, error in zip(steps, errors):
            lines.append(f"| {step.vdrain:.2f} | {cell(10 * math.log10(step.power / 1e-3), 2)} | {cell(step.reading, 4)} | {cell(error, 3)} |")
        lines += ["", f"Largest error: {worst:.3f} dB.", ""]

    lines += ["## Failures", ""]
    lines += [f"- {text}" for text in failures] if failures else ["None: every model run gave its figures."]
    return "\n".join(lines) + "\n"


def plot(supply, load, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (power_axes, efficiency_axes, load_axes) = plt.subplots(1, 3, figsize=(10, 3.6), dpi=100)
    for corner, results in supply.items():
        good = [(v, r) for v, r in results.items() if "error" not in r]
        volts = [v for v, _ in good]
        power_axes.plot(volts, [r["pout_dbm"] for _, r in good], marker="o", label=corner)
        efficiency_axes.plot(volts, [r["drain_eff_pct"] for _, r in good], marker="o", label=corner)
    for corner, results in load.items():
        good = [(v, r) for v, r in results.items() if "error" not in r]
        load_axes.plot([v for v, _ in good], [r["pout_dbm"] for _, r in good], marker="o", label=corner)
    power_axes.set(xlabel="drain supply (V)", ylabel="output power (dBm)", title="output power, 50 ohm")
    efficiency_axes.set(xlabel="drain supply (V)", ylabel="drain efficiency (%)", title="drain efficiency, 50 ohm")
    load_axes.set(xlabel="load (ohm)", ylabel="output power (dBm)", title="output power, 0.8 V")
    for axes in (power_axes, efficiency_axes, load_axes):
        axes.grid(True, alpha=0.3)
    power_axes.legend(fontsize=8)
    figure.suptitle("Verilog-A model, sets fitted on the extracted core", fontsize=10)
    figure.tight_layout()
    path = Path(path)
    temporary = path.with_name(path.stem + ".tmp.png")
    figure.savefig(temporary)
    plt.close(figure)
    os.replace(temporary, path)


def write_atomic(path, text):
    path = Path(path)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(name, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsynth.modelrecords", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with one model_cmp run a corner, as runs/CORNER")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--work", default="build/records/model", help="folder for the model runs")
    parser.add_argument("--out", required=True, help="Markdown page to write")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once, one thread each")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if len(set(args.corners)) != len(args.corners):
        parser.error("a corner is named twice")
    for path in (args.out, args.plot):
        if path and not Path(path).parent.is_dir():
            parser.error(f"{Path(path).parent}: no such folder")

    source = commit_text()
    try:
        preload = kit_osdi(args.pdk_root)
        fitted = {corner: read_fitted(args.runs, corner) for corner in args.corners}
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 2

    cases = [Case(c, v, NOMINAL_LOAD) for c in args.corners for v in SUPPLY_V]
    cases += [Case(c, NOMINAL_VDRAIN, r) for c in args.corners for r in LOAD_OHM if r != NOMINAL_LOAD]
    print(f"model records: {len(cases)} model runs at {len(args.corners)} corners, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run_case(case, fitted[case.corner], args.work, preload), cases)))

    supply = {c: {v: results[Case(c, v, NOMINAL_LOAD)] for v in SUPPLY_V} for c in args.corners}
    load = {c: {r: results[Case(c, NOMINAL_VDRAIN, r)] for r in LOAD_OHM} for c in args.corners}
    failures = [f"{case.corner}, {case.vdrain:.2f} V, {case.rload:g} ohm: {found['error']}" for case, found in results.items() if "error" in found]
    detector = {}
    for corner in args.corners:
        try:
            detector[corner] = detector_steps(supply[corner])
        except (RecordError, tester.ProcedureError) as error:
            detector[corner] = str(error)
            failures.append(f"{corner}, detector: {error}")

    write_atomic(args.out, page(fitted, supply, load, detector, failures, source))
    print(f"model records: wrote {args.out}")
    if args.plot:
        plot(supply, load, args.plot)
        print(f"model records: wrote {args.plot}")
    for text in failures:
        print(f"model records: failed: {text}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
