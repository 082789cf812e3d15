"""Tests of the high-power mode's detector records"""

import shutil
from pathlib import Path

import pytest

from becsynth import hprecords

CASES = Path(__file__).parent / "cases" / "hp_records"


def copy_case(tmp_path):
    target = tmp_path / "runs"
    shutil.copytree(CASES, target)
    return target


def test_reads_ten_samples():
    errors = hprecords.read_corner(CASES / "tt" / "spec" / "values.csv", "tt")
    assert sorted(errors) == list(range(1, 11))
    assert errors[10] == pytest.approx(0.3)


def test_writes_page(tmp_path):
    out = tmp_path / "detector_hp.md"
    assert hprecords.main(["--runs", str(CASES), "--corners", "tt", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| tt |" in text
    assert "No figure is over its limit." in text


def test_marks_a_miss(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 4,0.2400", "tt sample 4,1.7000"))
    out = tmp_path / "detector_hp.md"
    assert hprecords.main(["--runs", str(runs), "--corners", "tt", "--out", str(out)]) == 0
    assert "tt, sample 4: 1.700 dB" in out.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("tt sample 4,", "slow_hot sample 4,", "not tt"),
    ("tt sample 4,0.2400", "tt sample 4,abc", "not a number"),
    ("tt sample 4,", "tt sample 3,", "twice"),
    (",dB,schematic\nhp_detector_error_mismatch,tt sample 5", ",mV,schematic\nhp_detector_error_mismatch,tt sample 5", "unit"),
])
def test_rejects_garbled_runs(tmp_path, old, new, message):
    runs = copy_case(tmp_path)
    path = runs / "tt" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "detector_hp.md"
    with pytest.raises(hprecords.RecordError, match=message):
        hprecords.read_corner(path, "tt")
    assert hprecords.main(["--runs", str(runs), "--corners", "tt", "--out", str(out)]) == 2
    assert not out.exists()


def test_missing_sample(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "tt" / "spec" / "values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(hprecords.RecordError, match="absent \\[10\\]"):
        hprecords.read_corner(path, "tt")
