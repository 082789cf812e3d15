"""Controller co-simulation post script"""

import argparse
import math
import os
import sys

import numpy as np

from becsynth import tester
from becsynth.measure import CARRIER_HZ, MeasureError, read_columns, rising_crossings

VECTORS = ["reading", "det_ready", "pa_en"]
TOLERANCE_DB = 0.1
FINAL_WINDOW_S = 10e-9


def cycle_means(time, values, start, frequency=CARRIER_HZ):
    """Mean of values over each whole carrier cycle from start on, with each cycle's end time."""
    period = 1.0 / frequency
    edges = np.arange(start, time[-1] - period + 1e-15, period)
    grid = np.linspace(0.0, period, 33)
    means = np.array([np.interp(begin + grid, time, values).mean() for begin in edges])
    return edges + period, means


def error_db(law, readings, final):
    """Power error of each reading against the final one, infinite below the law."""
    reference = law.power(final)
    errors = []
    for reading in readings:
        try:
            errors.append(abs(10 * math.log10(law.power(reading) / reference)))
        except tester.ProcedureError:
            errors.append(math.inf)
    return np.array(errors)


def figures(path, vdd, law):
    time, column = read_columns(path, VECTORS)
    level = 0.5 * vdd

    # enable and det_ready edges
    enable = rising_crossings(time, column["pa_en"], level)
    ready = rising_crossings(time, column["det_ready"], level)
    if len(enable) != 1:
        raise MeasureError(f"pa_en rises {len(enable)} times, expected once")
    if len(ready) != 1:
        raise MeasureError(f"det_ready rises {len(ready)} times, expected once")
    if ready[0] > time[-1] - 2 * FINAL_WINDOW_S:
        raise MeasureError("det_ready rises too close to the end of the run")

    # settled reading and its flatness
    ends, means = cycle_means(time, column["reading"], enable[0])
    final_mask = ends > time[-1] - FINAL_WINDOW_S
    half_mask = ends > time[-1] - FINAL_WINDOW_S / 2
    final = means[final_mask].mean()
    drift = abs(10 * math.log10(law.power(means[half_mask].mean()) / law.power(means[final_mask & ~half_mask].mean())))
    if drift > TOLERANCE_DB / 4:
        raise MeasureError(f"the reading still moves {drift:.3f} dB in the last {FINAL_WINDOW_S * 1e9:.0f} ns")

    # last cycle outside the tolerance
    errors = error_db(law, means, final)
    outside = np.nonzero(errors > TOLERANCE_DB)[0]
    settled = ends[outside[-1]] if len(outside) else enable[0]
    if settled > time[-1] - FINAL_WINDOW_S:
        raise MeasureError("the reading has not settled by the end of the run")
    return {
        "ready_margin_ns": (ready[0] - settled) * 1e9,
        "ready_after_enable_ns": (ready[0] - enable[0]) * 1e9,
        "reading_settle_ns": (settled - enable[0]) * 1e9,
        "final_reading_mv": final * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsynth.cosimpost", description=__doc__)
    parser.add_argument("--data", help="data file (default: ctrl_cosim.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ctrl_cosim.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"cosimpost: reading {path}", file=sys.stderr)
    try:
        law_path = tester.default_law_path()
        law = tester.parse_law(tester.read_text(law_path), str(law_path))
        values = figures(path, vdd, law)
    except (MeasureError, tester.ProcedureError) as error:
        print(f"cosimpost: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
