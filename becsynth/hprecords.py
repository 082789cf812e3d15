"""Detector records of the high-power mode

Reads the detector error that `signoff sim` left for det_acc_hp with device
mismatch (CORNER/spec/values.csv under --runs, row
hp_detector_error_mismatch, one line a sample) and writes one Markdown page
with each corner's samples, worst and spread. A figure over the 1.5 dB limit
is marked as a miss. A missing or garbled run writes nothing."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

from becsynth.modelrecords import commit_text, write_atomic

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
ROW = "hp_detector_error_mismatch"
LIMIT_DB = 1.5
SAMPLES = 10


class RecordError(Exception):
    pass


def read_corner(path, corner, samples=SAMPLES):
    """Detector error of every sample at one corner, by sample number."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise RecordError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            if line["row"] != ROW:
                continue
            words = line["where"].split()
            if len(words) != 3 or words[1] != "sample":
                raise RecordError(f"{path}: not a sample: {line['where']!r}")
            if words[0] != corner:
                raise RecordError(f"{path}: a run at {words[0]}, not {corner}")
            if line["unit"] != "dB":
                raise RecordError(f"{path}: unit {line['unit']!r}, not dB")
            try:
                number = int(words[2])
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: not a number in {line['where']!r} or {line['value']!r}") from None
            if number in errors:
                raise RecordError(f"{path}: sample {number} twice")
            errors[number] = value
    expected = set(range(1, samples + 1))
    if set(errors) != expected:
        absent = sorted(expected - set(errors))
        extra = sorted(set(errors) - expected)
        raise RecordError(f"{path}: samples absent {absent}, unexpected {extra}")
    return errors


def page(records, source):
    lines = [
        "# Detector records of the high-power mode",
        "",
        "The tester steps the drain supply from 0.8 to 1.6 V in 0.2 V steps and trims the detector once at 1.4 V and "
        f"27 C. Each figure is the largest error of the five steps, in dB, from `det_acc_hp` with {SAMPLES} mismatch "
        "samples at each corner (`make hp-records`, which runs `signoff sim signoff/records/pa_hp_records.toml "
        f"det_acc_hp` at each corner), made from {source}. The high-power mode's blocks are schematics and the drawn "
        f"shared blocks are extracted. The limit is {LIMIT_DB} dB; a figure over it is marked as a miss.",
        "",
        "| Corner | " + " | ".join(str(n) for n in range(1, SAMPLES + 1)) + " | Worst | Mean | Sigma |",
        "|---" * (SAMPLES + 4) + "|",
    ]
    misses = []
    for corner, errors in records.items():
        values = [errors[n] for n in sorted(errors)]
        cells = []
        for number, value in zip(sorted(errors), values):
            text = f"{value:.3f}"
            if value > LIMIT_DB:
                text += " (miss)"
                misses.append((corner, number, value))
            cells.append(text)
        cells += [f"{max(values):.3f}", f"{statistics.mean(values):.3f}", f"{statistics.stdev(values):.3f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += [f"- {corner}, sample {number}: {value:.3f} dB against {LIMIT_DB} dB" for corner, number, value in misses]
    else:
        lines.append("No figure is over its limit.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsynth.hprecords", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with one signoff sim run a corner, as runs/CORNER")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", required=True, help="Markdown page to write")
    args = parser.parse_args(argv)
    if len(set(args.corners)) != len(args.corners):
        parser.error("a corner is named twice")
    if not Path(args.out).parent.is_dir():
        parser.error(f"{Path(args.out).parent}: no such folder")

    try:
        records = {}
        for corner in args.corners:
            print(f"hprecords: reading {corner}", flush=True)
            records[corner] = read_corner(Path(args.runs) / corner / "spec" / "values.csv", corner)
    except RecordError as error:
        print(f"hprecords: {error}", file=sys.stderr)
        return 2

    write_atomic(args.out, page(records, commit_text()))
    print(f"hprecords: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
