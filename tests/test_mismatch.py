"""Load mismatch records on known inputs"""

import pytest

from becsynth import mismatch

ROWS = [name for name, *_ in mismatch.COLUMNS]


def values_file(path, corner="fast_cold", phases=mismatch.PHASES, figure=lambda row, phase: 1.0, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for phase in phases:
        where = f"{corner} load_deg={phase:.1f} vdrain=0.9 vswr=3.0"
        for row in ROWS:
            lines.append(f"{row},{where},{figure(row, phase)},V,extracted")
        lines.append(f"pout_low_drive,{corner} drive_dbm=-6 load_deg={phase:.1f} vdrain=0.9 vswr=3.0,5.0,dBm,extracted")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + extra + "\n")
    return path


@pytest.mark.parametrize("phase, resistance, reactance", [
    (180, 16.667, 0.0), (0, 150.0, 0.0), (135, 19.161, 18.065), (225, 19.161, -18.065), (90, 30.0, 40.0)])
def test_load_of_a_three_to_one_mismatch(phase, resistance, reactance):
    r, x = mismatch.load_impedance(3.0, phase)
    assert r == pytest.approx(resistance, abs=0.01)
    assert x == pytest.approx(reactance, abs=0.01)


def test_matched_load_is_the_reference():
    assert mismatch.load_impedance(1.0, 137) == pytest.approx((50.0, 0.0))


def test_reads_every_phase(tmp_path):
    path = values_file(tmp_path / "values.csv", figure=lambda row, phase: phase / 100)
    figures = mismatch.read_corner(path, "fast_cold", [float(p) for p in mismatch.PHASES])
    assert figures[180.0]["mismatch_vgd_peak"] == pytest.approx(1.8)
    assert figures[45.0]["pout"] == pytest.approx(0.45)


@pytest.mark.parametrize("first, second", [(3.4, 3.1), (3.1, 3.4)])
def test_miss_is_found_in_either_order(tmp_path, first, second):
    def figure(row, phase):
        if row == "mismatch_vgd_peak":
            return first if phase == 135 else second if phase == 225 else 2.0
        return 1.0
    path = values_file(tmp_path / "values.csv", figure=figure)
    records = {"fast_cold": mismatch.read_corner(path, "fast_cold", [float(p) for p in mismatch.PHASES])}
    found = mismatch.misses(records)
    assert [(phase, value) for _, phase, _, value, _ in found] == [(135.0 if first > 3.3 else 225.0, 3.4)]
    assert "3.400 (miss)" in mismatch.page(records, "a test")


def test_missing_phase_fails(tmp_path):
    path = values_file(tmp_path / "values.csv", phases=[p for p in mismatch.PHASES if p != 90])
    with pytest.raises(mismatch.RecordError, match="at 90 deg"):
        mismatch.read_corner(path, "fast_cold", [float(p) for p in mismatch.PHASES])


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path / "values.csv", extra="\nmismatch_vds_peak,fast_cold load_deg=0.0 vdrain=0.9 vswr=3.0,high,V,extracted")
    with pytest.raises(mismatch.RecordError, match="not a number"):
        mismatch.read_corner(path, "fast_cold", [float(p) for p in mismatch.PHASES])


def test_run_at_another_corner_fails(tmp_path):
    path = values_file(tmp_path / "values.csv", corner="tt")
    with pytest.raises(mismatch.RecordError, match="not fast_cold"):
        mismatch.read_corner(path, "fast_cold", [float(p) for p in mismatch.PHASES])


def test_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.RecordError, match="no such file"):
        mismatch.read_corner(tmp_path / "values.csv", "fast_cold", [0.0])


def test_bad_input_keeps_the_earlier_page(tmp_path):
    out = tmp_path / "mismatch.md"
    out.write_text("earlier page\n")
    values_file(tmp_path / "runs" / "tt" / "spec" / "values.csv", corner="tt", phases=[0, 45])
    status = mismatch.main(["--runs", str(tmp_path / "runs"), "--corners", "tt", "--out", str(out)])
    assert status == 2
    assert out.read_text() == "earlier page\n"


def test_writes_a_page(tmp_path):
    out = tmp_path / "mismatch.md"
    for corner in ("tt", "fast_cold"):
        values_file(tmp_path / "runs" / corner / "spec" / "values.csv", corner=corner)
    status = mismatch.main(["--runs", str(tmp_path / "runs"), "--corners", "tt", "fast_cold", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    assert "## tt" in text and "## fast_cold" in text
    assert "16.7 + j0.0" in text
    assert "No figure is over its limit." in text


def write_hp_corner(folder, corner, vdrain=1.6, upper_vds=3.1):
    rows = ["row,where,value,unit,netlist"]
    for phase in mismatch.PHASES:
        where = f"{corner} drive_dbm=0.0 load_deg={float(phase)} vdrain={vdrain} vswr=3.0"
        values = {"hp_pout": 15.0, "hp_drain_efficiency": 45.0, "hp_mismatch_vds_stress": upper_vds,
                  "hp_mismatch_gate_stress": 2.9, "hp_mismatch_lv_stress": 1.3}
        rows += [f"{name},{where},{value},V,schematic" for name, value in values.items()]
    path = folder / corner / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_hp_mode_page(tmp_path):
    write_hp_corner(tmp_path / "runs", "fast_cold", upper_vds=4.7)
    out = tmp_path / "mismatch_hp.md"
    assert mismatch.main(["--mode", "hp", "--runs", str(tmp_path / "runs"), "--corners", "fast_cold", "--out", str(out)]) == 0
    text = out.read_text()
    assert "high-power mode" in text
    assert "4.700 (miss)" in text


def test_hp_mode_rejects_base_supply(tmp_path):
    write_hp_corner(tmp_path / "runs", "tt", vdrain=0.9)
    out = tmp_path / "mismatch_hp.md"
    assert mismatch.main(["--mode", "hp", "--runs", str(tmp_path / "runs"), "--corners", "tt", "--out", str(out)]) == 2
    assert not out.exists()
