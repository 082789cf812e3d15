"""Detector tester procedure"""

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

STEPS_V = (0.5, 0.6, 0.7, 0.8, 0.9)
TRIM_VDRAIN_V = 0.8
TRIM_VDD_V = 1.2
TRIM_TEMPERATURE_C = 27.0


class ProcedureError(Exception):
    pass


@dataclass(frozen=True)
class Mode:
    """Drain supply steps, trim point and law file of one PA mode."""

    name: str
    steps_v: tuple
    trim_vdrain_v: float
    law_file: str


BASE = Mode("base", STEPS_V, TRIM_VDRAIN_V, "detector_law.csv")
HIGH_POWER = Mode("hp", (0.8, 1.0, 1.2, 1.4, 1.6), 1.4, "detector_law_hp.csv")
MODES = {mode.name: mode for mode in (BASE, HIGH_POWER)}


def mode_named(name):
    if name not in MODES:
        raise ProcedureError(f"unknown mode '{name}', expected one of {', '.join(sorted(MODES))}")
    return MODES[name]


@dataclass(frozen=True)
class Law:
    """Output power against detector reading, from the typical corner."""

    readings: tuple
    powers: tuple

    def __post_init__(self):
        if len(self.readings) < 2 or len(self.readings) != len(self.powers):
            raise ProcedureError("detector law needs at least two points")
        for reading, power in zip(self.readings, self.powers):
            if not (math.isfinite(reading) and math.isfinite(power)) or power <= 0:
                raise ProcedureError(f"detector law point ({reading}, {power}) is not usable")
        if any(b <= a for a, b in zip(self.readings, self.readings[1:])):
            raise ProcedureError("detector law readings must rise strictly")

    def power(self, reading):
        # Interpolate the amplitude, not the power, because the amplitude is
        # nearly linear in the reading and extrapolates well past the ends.
        amplitudes = [math.sqrt(p) for p in self.powers]
        index = bisect.bisect_left(self.readings, reading)
        index = min(max(index, 1), len(self.readings) - 1)
        r0, r1 = self.readings[index - 1], self.readings[index]
        a0, a1 = amplitudes[index - 1], amplitudes[index]
        amplitude = a0 + (a1 - a0) * (reading - r0) / (r1 - r0)
        if amplitude <= 0:
            raise ProcedureError(f"reading {reading:.4f} V lies below the detector law")
        return amplitude * amplitude


@dataclass(frozen=True)
class Step:
    vdrain: float
    reading: float
    power: float
    slope: float = 0.0


def trim_gain(law, reading, power):
    if power <= 0:
        raise ProcedureError(f"trim power {power} W is not positive")
    return power / law.power(reading)


def step_errors_db(law, gain, steps):
    return [10 * math.log10(gain * law.power(step.reading) / step.power) for step in steps]


def max_error_db(law, steps, trim):
    """Largest absolute error over the steps after a one-point gain trim."""
    check_steps(steps)
    gain = trim_gain(law, trim.reading, trim.power)
    return max(abs(error) for error in step_errors_db(law, gain, steps))


def check_steps(steps, mode=BASE):
    # require each supply step exactly once
    found = sorted(round(step.vdrain, 3) for step in steps)
    for vdrain in mode.steps_v:
        if found.count(vdrain) == 0:
            raise ProcedureError(f"step {vdrain} V is missing")
        if found.count(vdrain) > 1:
            raise ProcedureError(f"step {vdrain} V appears more than once")

    # reject extra steps and dead outputs
    extra = sorted(set(found) - set(mode.steps_v))
    if extra:
        raise ProcedureError(f"unexpected step {extra[0]} V")
    for step in steps:
        if step.power <= 0:
            raise ProcedureError(f"step {step.vdrain} V has a power of {step.power} W")


def _numbers(fields, count, source, number):
    if len(fields) != count:
        raise ProcedureError(f"{source}:{number}: expected {count} numbers, found {len(fields)}")
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise ProcedureError(f"{source}:{number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise ProcedureError(f"{source}:{number}: '{field}' is not a finite number")
        values.append(value)
    return values


def _records(text, source):
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        records.append((fields[0], fields[1:], number))
    if not records:
        raise ProcedureError(f"{source}: no data")
    return records


def parse_steps(text, source="steps", mode=BASE):
    """Return the run temperature and the steps of a stepped-run file."""
    temperature = None
    steps = []
    for key, fields, number in _records(text, source):
        if key == "temperature":
            if temperature is not None:
                raise ProcedureError(f"{source}:{number}: second temperature line")
            (temperature,) = _numbers(fields, 1, source, number)
        elif key == "step":
            steps.append(Step(*_numbers(fields, 4, source, number)))
        else:
            raise ProcedureError(f"{source}:{number}: unknown record '{key}'")
    if temperature is None:
        raise ProcedureError(f"{source}: temperature line is missing")
    check_steps(steps, mode)
    return temperature, sorted(steps, key=lambda step: step.vdrain)


def parse_trim(text, source="trim", mode=BASE):
    """Return the temperature, vdd and the trim point of a trim-run file."""
    values = {}
    for key, fields, number in _records(text, source):
        if key in values:
            raise ProcedureError(f"{source}:{number}: second '{key}' line")
        if key in ("temperature", "vdd"):
            (values[key],) = _numbers(fields, 1, source, number)
        elif key == "trim":
            values[key] = Step(*_numbers(fields, 3, source, number))
        else:
            raise ProcedureError(f"{source}:{number}: unknown record '{key}'")
    for key in ("temperature", "vdd", "trim"):
        if key not in values:
            raise ProcedureError(f"{source}: '{key}' line is missing")

    # accept only the mode's trim point
    trim = values["trim"]
    if abs(trim.vdrain - mode.trim_vdrain_v) > 1e-3:
        raise ProcedureError(f"{source}: trim ran at {trim.vdrain} V, not {mode.trim_vdrain_v} V")
    if trim.power <= 0:
        raise ProcedureError(f"{source}: trim power {trim.power} W is not positive")
    return values["temperature"], values["vdd"], trim


def parse_law(text, source="law"):
    readings, powers = [], []
    header_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not header_seen:
            if line.replace(" ", "") != "reading_v,power_w":
                raise ProcedureError(f"{source}:{number}: expected the header 'reading_v,power_w'")
            header_seen = True
            continue
        reading, power = _numbers(line.split(","), 2, source, number)
        readings.append(reading)
        powers.append(power)
    if not readings:
        raise ProcedureError(f"{source}: no law points")
    return Law(tuple(readings), tuple(powers))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ProcedureError(f"{path}: file is missing")
    return path.read_text()


def default_law_path(mode=BASE):
    return Path(__file__).with_name(mode.law_file)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Detector error over the drain supply steps after a one-point gain trim.")
    parser.add_argument("steps", help="stepped-run file (det_steps.txt)")
    parser.add_argument("trim", help="trim-run file (det_trim.txt)")
    parser.add_argument("--mode", default=BASE.name, choices=sorted(MODES), help="PA mode (default: base)")
    parser.add_argument("--law", help="detector law (CSV), by default the mode's own")
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    law_path = args.law or str(default_law_path(mode))

    # read, trim and compare
    try:
        law = parse_law(read_text(law_path), law_path)
        _, steps = parse_steps(read_text(args.steps), args.steps, mode)
        _, _, trim = parse_trim(read_text(args.trim), args.trim, mode)
        gain = trim_gain(law, trim.reading, trim.power)
        errors = step_errors_db(law, gain, steps)
    except ProcedureError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    # report each step, then the worst
    for step, error in zip(steps, errors):
        print(f"step {step.vdrain:.1f} V: reading {step.reading:.4f} V, error {error:+.3f} dB")
    print(f"err_db = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
