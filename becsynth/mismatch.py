"""Load mismatch records of the PA

Reads the row figures that `signoff sim` left for pa_tran into a 3:1 load at
each reflection phase and corner (CORNER/spec/values.csv under --runs), and
writes them as one Markdown page with every figure over its limit marked as a
miss. A missing or garbled run writes nothing."""

import argparse
import csv
import math
import sys
from pathlib import Path

from becsynth.modelrecords import commit_text, write_atomic

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
PHASES = tuple(range(0, 360, 45))
VSWR = 3.0
REFERENCE_OHM = 50.0

# columns: row of the configuration, heading, digits, limit
BASE_COLUMNS = [
    ("pout", "Output power (dBm)", 2, None),
    ("drain_efficiency", "Drain efficiency (%)", 1, None),
    ("mismatch_vds_peak", "Drain-source peak (V)", 3, 4.5),
    ("mismatch_vgd_peak", "Gate-drain peak (V)", 3, 3.3),
    ("mismatch_vgs_peak", "Gate-source peak (V)", 3, 3.3),
    ("mismatch_gate_high_level", "Gate high level (V)", 3, 1.5),
    ("mismatch_lv_supply_stress", "lv supply (V)", 3, 1.5),
    ("mismatch_lv_drain_source_stress", "lv drain-source (V)", 3, 1.5),
]
HP_COLUMNS = [
    ("hp_pout", "Output power (dBm)", 2, None),
    ("hp_drain_efficiency", "Drain efficiency (%)", 1, None),
    ("hp_mismatch_vds_stress", "Drain-source peak of either device (V)", 3, 4.5),
    ("hp_mismatch_gate_stress", "Gate-drain or gate-source peak of either device (V)", 3, 3.3),
    ("hp_mismatch_lv_stress", "lv devices (V)", 3, 1.5),
]


class Mode:
    def __init__(self, columns, vdrain, bench, config, make_target, circuit, rows_text):
        self.columns = columns
        self.vdrain = vdrain
        self.bench = bench
        self.config = config
        self.make_target = make_target
        self.circuit = circuit
        self.rows_text = rows_text


MODES = {
    "base": Mode(BASE_COLUMNS, 0.9, "pa_tran", "signoff/pa.toml", "make mismatch", "the extracted core",
                 "The limits are the hv device's ratings: a drain-source peak of 4.5 V (its breakdown is at least 5.3 V), "
                 "gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), and 1.5 V for the lv supplies and the "
                 "inverter and follower outputs that the lv columns read, the clamp in `pa_gate` among them, whose source is the "
                 "switch's gate. The detector's rectifier, which the columns do not read, exceeds 1.5 V with `det_en` high. "
                 "The figures are read over the settled window; from the enable edge into 3:1 the switch's gate-drain exceeds "
                 "3.3 V for the first cycles at fast_cold. A figure over its limit is marked as a miss."),
    "hp": Mode(HP_COLUMNS, 1.6, "pa_tran_hp", "signoff/pa_hp.toml", "make hp-records",
               "the high-power mode's schematic with the drawn shared blocks extracted",
               "The limits are the hv device's ratings, for each of the two stacked devices: a drain-source peak of 4.5 V "
               "(its breakdown is at least 5.3 V) and gate-drain and gate-source peaks of 3.3 V (its maximum gate voltage), "
               "and 1.5 V for every lv device, the cascode bias doubler among them. A figure over its limit is marked as a miss."),
}
COLUMNS = BASE_COLUMNS
VDRAIN = 0.9


class RecordError(Exception):
    pass


def load_impedance(vswr, phase_deg, reference=REFERENCE_OHM):
    """Series resistance and reactance of a load with the given VSWR and reflection phase."""
    if vswr < 1:
        raise RecordError(f"a VSWR of {vswr} is below 1")
    gamma = (vswr - 1) / (vswr + 1)
    reflection = complex(gamma * math.cos(math.radians(phase_deg)), gamma * math.sin(math.radians(phase_deg)))
    impedance = reference * (1 + reflection) / (1 - reflection)
    return impedance.real, impedance.imag


def parse_where(text):
    """Corner and parameters of one values.csv entry, as in 'fast_cold load_deg=180.0 vdrain=0.9'."""
    words = text.split()
    if not words:
        raise RecordError("an entry without a corner")
    parameters = {}
    for word in words[1:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise RecordError(f"not a parameter: {word!r} in {text!r}")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise RecordError(f"not a number: {word!r} in {text!r}") from None
    return words[0], parameters


def read_corner(path, corner, phases, mode=None):
    """Figures of every phase at one corner, from one values.csv."""
    mode = mode or MODES["base"]
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    wanted = {name for name, *_ in mode.columns}
    figures = {phase: {} for phase in phases}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise RecordError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            if line["row"] not in wanted:
                continue
            where_corner, parameters = parse_where(line["where"])
            if where_corner != corner:
                raise RecordError(f"{path}: a run at {where_corner}, not {corner}")
            if parameters.get("drive_dbm", 0.0) != 0.0:
                continue
            if parameters.get("vswr") != VSWR or parameters.get("vdrain") != mode.vdrain:
                raise RecordError(f"{path}: a run at {line['where']!r}, not 3:1 at {mode.vdrain} V")
            phase = parameters.get("load_deg")
            if phase not in figures:
                continue
            try:
                figures[phase][line["row"]] = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: not a number: {line['value']!r}") from None
    for phase, found in figures.items():
        absent = sorted(wanted - set(found))
        if absent:
            raise RecordError(f"{path}: no {', '.join(absent)} at {phase:g} deg")
    return figures


def misses(records, mode=None):
    """Every figure over its limit, as (corner, phase, heading, value, limit)."""
    mode = mode or MODES["base"]
    found = []
    for corner, figures in records.items():
        for phase, values in figures.items():
            for name, heading, _, limit in mode.columns:
                if limit is not None and values[name] > limit:
                    found.append((corner, phase, heading, values[name], limit))
    return found


def page(records, source, mode=None):
    mode = mode or MODES["base"]
    title = "# Load mismatch records" if mode is MODES["base"] else "# Load mismatch records of the high-power mode"
    lines = [
        title,
        "",
        f"The PA drives a 3:1 mismatch at eight reflection phases, at {mode.vdrain} V drain supply and 0 dBm of drive, at every "
        "corner. The load is a series R-L or R-C at the carrier, with the reflection phase taken against 50 ohm at the "
        f"pad. Each figure comes from `{mode.bench}` on {mode.circuit} (`{mode.make_target}`, which runs `signoff sim "
        f"{mode.config} {mode.bench}` at each corner), made from {source}. The rows of `{mode.config}` hold the phases "
        "of 135, 180 and 225 deg at fast_cold; the other cells are records.",
        "",
        mode.rows_text,
        "",
    ]
    for corner, figures in records.items():
        lines += [f"## {corner}", ""]
        lines.append("| Phase (deg) | Load (ohm) | " + " | ".join(heading for _, heading, _, _ in mode.columns) + " |")
        lines.append("|---" * (len(mode.columns) + 2) + "|")
        for phase in sorted(figures):
            resistance, reactance = load_impedance(VSWR, phase)
            sign = "+" if reactance >= 0 else "-"
            cells = [f"{phase:g}", f"{resistance:.1f} {sign} j{abs(reactance):.1f}"]
            for name, _, digits, limit in mode.columns:
                value = figures[phase][name]
                text = f"{value:.{digits}f}"
                cells.append(f"{text} (miss)" if limit is not None and value > limit else text)
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    found = misses(records, mode)
    lines += ["## Misses", ""]
    if found:
        for corner, phase, heading, value, limit in found:
            lines.append(f"- {corner}, {phase:g} deg: {heading.lower()} {value:.3f} against {limit}")
    else:
        lines.append("No figure is over its limit.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsynth.mismatch", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with one signoff sim run a corner, as runs/CORNER")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", required=True, help="Markdown page to write")
    parser.add_argument("--mode", choices=sorted(MODES), default="base", help="base mode or high-power mode")
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    if len(set(args.corners)) != len(args.corners):
        parser.error("a corner is named twice")
    if not Path(args.out).parent.is_dir():
        parser.error(f"{Path(args.out).parent}: no such folder")

    try:
        records = {}
        for corner in args.corners:
            print(f"mismatch: reading {corner}", flush=True)
            records[corner] = read_corner(Path(args.runs) / corner / "spec" / "values.csv", corner,
                                          [float(p) for p in PHASES], mode)
    except RecordError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    write_atomic(args.out, page(records, commit_text(), mode))
    print(f"mismatch: wrote {args.out}")
    for corner, phase, heading, value, limit in misses(records, mode):
        print(f"mismatch: miss at {corner}, {phase:g} deg: {heading.lower()} {value:.3f} against {limit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
