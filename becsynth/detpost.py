"""Detector accuracy post script"""

import argparse
import os
import sys
from pathlib import Path

from becsynth import tester

STEPS_FILE = "det_steps.txt"
TRIM_FILE = "det_trim.txt"
TEMPERATURE_TOLERANCE_C = 0.01


class _Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise tester.ProcedureError(f"bad arguments: {message}")


def _mode(argv):
    parser = _Arguments(prog="python3 -m becsynth.detpost", add_help=False)
    parser.add_argument("--mode", default=tester.BASE.name)
    args = parser.parse_args(argv)
    return tester.mode_named(args.mode)


def _environment(environ, name):
    value = environ.get(name)
    if value is None or not value.strip():
        raise tester.ProcedureError(f"{name} is not set")
    return value


def evaluate(run_dir, corner_temperature, law_path=None, mode=tester.BASE):
    """Return the figures of one det_acc or det_acc_hp run as (name, value) pairs."""
    run_dir = Path(run_dir)
    law_path = Path(law_path) if law_path else tester.default_law_path(mode)

    # read the law and both runs
    law = tester.parse_law(tester.read_text(law_path), str(law_path))
    steps_path = run_dir / STEPS_FILE
    trim_path = run_dir / TRIM_FILE
    temperature, steps = tester.parse_steps(tester.read_text(steps_path), str(steps_path), mode)
    trim_temperature, trim_vdd, trim = tester.parse_trim(tester.read_text(trim_path), str(trim_path), mode)

    # check the conditions of both runs
    if abs(temperature - corner_temperature) > TEMPERATURE_TOLERANCE_C:
        raise tester.ProcedureError(
            f"{steps_path}: stepped run at {temperature:g} C, but the corner is at {corner_temperature:g} C")
    if abs(trim_temperature - tester.TRIM_TEMPERATURE_C) > TEMPERATURE_TOLERANCE_C:
        raise tester.ProcedureError(
            f"{trim_path}: trim run at {trim_temperature:g} C, not {tester.TRIM_TEMPERATURE_C:g} C")
    if abs(trim_vdd - tester.TRIM_VDD_V) > 1e-3:
        raise tester.ProcedureError(f"{trim_path}: trim run at vdd {trim_vdd:g} V, not {tester.TRIM_VDD_V:g} V")

    # trim, estimate and compare
    gain = tester.trim_gain(law, trim.reading, trim.power)
    errors = tester.step_errors_db(law, gain, steps)
    for step, error in zip(steps, errors):
        print(f"detpost: step {step.vdrain:.1f} V reads {step.reading * 1e3:.2f} mV, "
              f"error {error:+.3f} dB, slope {step.slope:+.4f} mV/ns")

    figures = [("err_db", max(abs(error) for error in errors)), ("temperature", temperature)]
    figures += [(f"slope_{step.vdrain:.1f}".replace(".", "v"), step.slope) for step in steps]
    return figures


def main(environ=None, law_path=None, argv=None):
    environ = os.environ if environ is None else environ
    try:
        mode = _mode(argv or [])
        run_dir = _environment(environ, "SIGNOFF_DIR")
        temperature_text = _environment(environ, "SIGNOFF_TEMP")
        try:
            corner_temperature = float(temperature_text)
        except ValueError:
            raise tester.ProcedureError(f"SIGNOFF_TEMP '{temperature_text}' is not a number") from None
        suffix = "" if mode is tester.BASE else f", {mode.name} mode"
        print(f"detpost: reading {run_dir} for {environ.get('SIGNOFF_CORNER', 'an unnamed corner')}{suffix}")
        figures = evaluate(run_dir, corner_temperature, law_path, mode)
    except tester.ProcedureError as error:
        print(f"detpost: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(argv=sys.argv[1:]))
