# Detector tester procedure tests

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from becsynth.tester import (STEPS_V, Law, Step, ProcedureError, max_error_db,  # noqa: E402
                             parse_law, parse_steps, parse_trim, step_errors_db, trim_gain)

import pytest  # noqa: E402

# Law with an amplitude exactly linear in the reading, sqrt(P) = 0.1 (r + 0.1)
LAW = Law((0.2, 0.3, 0.4, 0.5, 0.6), (0.0009, 0.0016, 0.0025, 0.0036, 0.0049))
READINGS = {0.5: 0.25, 0.6: 0.3, 0.7: 0.35, 0.8: 0.45, 0.9: 0.5}


def law_power(reading):
    return (0.1 * (reading + 0.1)) ** 2


def part(gain, errors_db=None, trim_factor=1.0):
    """Steps and trim point of a part that follows the law times gain."""
    errors_db = errors_db or {}
    steps = [Step(v, READINGS[v], gain * law_power(READINGS[v]) / 10 ** (errors_db.get(v, 0.0) / 10))
             for v in STEPS_V]
    trim = Step(0.8, READINGS[0.8], gain * trim_factor * law_power(READINGS[0.8]))
    return steps, trim


def steps_text(rows, temperature="85"):
    lines = [f"temperature {temperature}"] if temperature is not None else []
    lines += [f"step {v} {r} {p} 0.001" for v, r, p in rows]
    return "\n".join(lines) + "\n"


GOOD_ROWS = [(v, READINGS[v], law_power(READINGS[v])) for v in STEPS_V]


# known law and gain

def test_law_interpolates_amplitude():
    print("checking the law inside, between and beyond its points")
    for reading in (0.2, 0.25, 0.37, 0.6, 0.15, 0.7):
        assert LAW.power(reading) == pytest.approx(law_power(reading), rel=1e-12)


def test_part_on_the_law_reads_no_error():
    steps, trim = part(gain=3.7)
    assert max_error_db(LAW, steps, trim) == pytest.approx(0.0, abs=1e-9)


def test_known_error_of_one_step():
    print("0.7 V step reads 1.25 times its true power")
    steps, trim = part(gain=2.0, errors_db={0.7: 10 * math.log10(1.25)})
    assert max_error_db(LAW, steps, trim) == pytest.approx(0.96910, abs=1e-5)


def test_gain_from_trim_point():
    assert trim_gain(LAW, 0.45, 2 * law_power(0.45)) == pytest.approx(2.0, rel=1e-12)


# worst error in both orders

@pytest.mark.parametrize("first, second", [(1.0, -1.0), (-1.0, 1.0), (1.0, -0.4), (-0.4, 1.0),
                                           (-1.0, 0.4), (0.4, -1.0)])
def test_worst_error_is_absolute(first, second):
    print(f"errors {first:+} dB at 0.5 V and {second:+} dB at 0.9 V")
    steps, trim = part(gain=1.0, errors_db={0.5: first, 0.9: second})
    errors = step_errors_db(LAW, trim_gain(LAW, trim.reading, trim.power), steps)
    assert errors[0] == pytest.approx(first, abs=1e-9)
    assert errors[-1] == pytest.approx(second, abs=1e-9)
    assert max_error_db(LAW, steps, trim) == pytest.approx(1.0, abs=1e-9)


# gain error before and after the trim

def test_gain_error_before_trim_is_removed():
    steps, trim = part(gain=2.0)
    assert max_error_db(LAW, steps, trim) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_after_trim_stays():
    print("steps read twice the power that the trim saw")
    steps, trim = part(gain=2.0, trim_factor=0.5)
    assert max_error_db(LAW, steps, trim) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert round(max_error_db(LAW, steps, trim), 2) == 3.01


# data files

def test_steps_file_round_trip():
    temperature, steps = parse_steps(steps_text(GOOD_ROWS))
    assert temperature == 85
    assert [s.vdrain for s in steps] == list(STEPS_V)
    assert steps[2].reading == READINGS[0.7]


def test_missing_step_fails():
    rows = [row for row in GOOD_ROWS if row[0] != 0.7]
    with pytest.raises(ProcedureError, match="step 0.7 V is missing"):
        parse_steps(steps_text(rows))


def test_repeated_step_fails():
    with pytest.raises(ProcedureError, match="step 0.6 V appears more than once"):
        parse_steps(steps_text(GOOD_ROWS + [GOOD_ROWS[1]]))


def test_extra_step_fails():
    with pytest.raises(ProcedureError, match="unexpected step 1.0 V"):
        parse_steps(steps_text(GOOD_ROWS + [(1.0, 0.6, 0.005)]))


def test_non_numeric_reading_fails():
    text = steps_text(GOOD_ROWS).replace("step 0.7 0.35", "step 0.7 0.3S")
    with pytest.raises(ProcedureError, match=r"steps:4: '0.3S' is not a number"):
        parse_steps(text)


def test_nan_reading_fails():
    text = steps_text(GOOD_ROWS).replace("step 0.7 0.35", "step 0.7 nan")
    with pytest.raises(ProcedureError, match="not a finite number"):
        parse_steps(text)


def test_short_line_fails():
    text = steps_text(GOOD_ROWS).replace("step 0.9 0.5 ", "step 0.9 ")
    with pytest.raises(ProcedureError, match="expected 4 numbers, found 3"):
        parse_steps(text)


@pytest.mark.parametrize("text", ["", "\n\n", "# nothing\n"])
def test_empty_file_fails(text):
    with pytest.raises(ProcedureError, match="no data"):
        parse_steps(text)
    with pytest.raises(ProcedureError, match="no data"):
        parse_trim(text)


def test_missing_temperature_fails():
    with pytest.raises(ProcedureError, match="temperature line is missing"):
        parse_steps(steps_text(GOOD_ROWS, temperature=None))


def test_trim_at_wrong_supply_fails():
    with pytest.raises(ProcedureError, match="not 0.8 V"):
        parse_trim("temperature 27\nvdd 1.2\ntrim 0.9 0.45 0.006\n")


def test_law_that_falls_fails():
    with pytest.raises(ProcedureError, match="must rise strictly"):
        parse_law("reading_v,power_w\n0.3,0.002\n0.2,0.003\n")


def test_law_without_header_fails():
    with pytest.raises(ProcedureError, match="header"):
        parse_law("0.2,0.001\n0.3,0.002\n")


def test_reading_below_law_fails():
    with pytest.raises(ProcedureError, match="below the detector law"):
        LAW.power(-0.2)


# command line

def run_cli(tmp_path, steps, trim):
    law = tmp_path / "law.csv"
    law.write_text("# test law\nreading_v,power_w\n" +
                   "".join(f"{r},{p}\n" for r, p in zip(LAW.readings, LAW.powers)))
    steps_path = tmp_path / "steps.txt"
    trim_path = tmp_path / "trim.txt"
    if steps is not None:
        steps_path.write_text(steps)
    if trim is not None:
        trim_path.write_text(trim)
    return subprocess.run([sys.executable, "-m", "becsynth.tester", str(steps_path), str(trim_path),
                           "--law", str(law)], cwd=ROOT, capture_output=True, text=True, timeout=60)


TRIM_TEXT = f"temperature 27\nvdd 1.2\ntrim 0.8 0.45 {2 * law_power(0.45)}\n"


def test_cli_prints_error(tmp_path):
    rows = [(v, r, 2 * p) for v, r, p in GOOD_ROWS]
    rows[2] = (0.7, READINGS[0.7], 2 * law_power(READINGS[0.7]) / 1.25)
    result = run_cli(tmp_path, steps_text(rows), TRIM_TEXT)
    assert result.returncode == 0, result.stderr
    assert "err_db = 0.9691" in result.stdout


def test_cli_fails_on_empty_file(tmp_path):
    result = run_cli(tmp_path, "", TRIM_TEXT)
    assert result.returncode != 0
    assert "no data" in result.stderr
    assert "err_db" not in result.stdout


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(tmp_path, steps_text(GOOD_ROWS), None)
    assert result.returncode != 0
    assert "file is missing" in result.stderr
    assert "err_db" not in result.stdout
