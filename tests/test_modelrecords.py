"""Long records on the model: figures, fitted sets and bad input"""

import json
import math

import numpy as np
import pytest

from becsynth import measure, modelcmp, modelrecords, tester

F = measure.CARRIER_HZ


def record(amplitude=1.0, second=0.1, idrain=0.05, idd=0.02, vdrain=0.8, vdd=1.2, reading=0.4):
    time = np.arange(0, 30 / F, 1 / F / 200)
    omega = 2 * math.pi * F
    column = {
        "rf_out": amplitude * np.sin(omega * time) + second * np.sin(2 * omega * time),
        "drain": 1.5 + 1.5 * np.sin(omega * time),
        "pgnd": np.zeros_like(time),
        "vdd_board": np.full_like(time, vdd),
        "vdrain_board": np.full_like(time, vdrain),
        "idd": np.full_like(time, idd),
        "idrain": np.full_like(time, idrain),
        "det_p": np.full_like(time, 0.3 + reading),
        "det_n": np.full_like(time, 0.3),
    }
    return time, column


def test_known_answer():
    time, column = record()
    found = modelrecords.figures(time, column, 50.0)
    pout_mw = 1.0 / 100 * 1e3
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(pout_mw), abs=1e-3)
    assert found["drain_eff_pct"] == pytest.approx(100 * pout_mw / 40.0, rel=1e-3)
    assert found["overall_eff_pct"] == pytest.approx(100 * pout_mw / (40.0 + 24.0), rel=1e-3)
    assert found["h2_dbc"] == pytest.approx(-20.0, abs=1e-2)
    assert found["h3_dbc"] < -100
    assert found["vds_peak"] == pytest.approx(3.0, abs=1e-3)
    assert found["reading_v"] == pytest.approx(0.4, abs=1e-9)


def test_load_enters_the_power():
    time, column = record()
    at_50 = modelrecords.figures(time, column, 50.0)["pout_dbm"]
    at_25 = modelrecords.figures(time, column, 25.0)["pout_dbm"]
    assert at_25 - at_50 == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_factor_of_two_in_amplitude():
    low = modelrecords.figures(*record(amplitude=1.0), 50.0)["pout_dbm"]
    high = modelrecords.figures(*record(amplitude=2.0, second=0.2), 50.0)["pout_dbm"]
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_supply_that_delivers_nothing():
    with pytest.raises(measure.MeasureError):
        modelrecords.figures(*record(idrain=-0.01), 50.0)
    with pytest.raises(measure.MeasureError):
        modelrecords.figures(*record(idd=0.0), 50.0)


def fitted_folder(tmp_path, corner="tt", content=None):
    folder = tmp_path / corner / "spec" / "model_cmp" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    text = content if content is not None else json.dumps(
        {"corner": corner, "pout_circuit_dbm": 10.0, "pout_model_dbm": 10.2, "parameters": {"vth": 0.7}})
    (folder / modelcmp.PARAMETERS_FILE).write_text(text)
    return folder


def test_fitted_set_is_read(tmp_path):
    folder = fitted_folder(tmp_path)
    found = modelrecords.read_fitted(tmp_path, "tt")
    assert found["parameters"] == {"vth": 0.7}
    assert found["header"] == str((folder / "header.spice").resolve())


@pytest.mark.parametrize("content", ["{", "[]", json.dumps({"corner": "tt"}),
                                     json.dumps({"corner": "slow_hot", "pout_circuit_dbm": 1, "pout_model_dbm": 1, "parameters": {}}),
                                     json.dumps({"corner": "tt", "pout_model_dbm": 1, "parameters": {}})])
def test_garbled_fitted_set(tmp_path, content):
    fitted_folder(tmp_path, content=content)
    with pytest.raises(modelrecords.RecordError):
        modelrecords.read_fitted(tmp_path, "tt")


def test_missing_fitted_set(tmp_path):
    with pytest.raises(modelrecords.RecordError, match="model_cmp --corner slow_hot"):
        modelrecords.read_fitted(tmp_path, "slow_hot")


def test_bad_input_loses_nothing(tmp_path):
    out = tmp_path / "records.md"
    out.write_text("earlier records\n")
    assert modelrecords.main(["--runs", str(tmp_path / "nothing"), "--corners", "tt", "--out", str(out),
                              "--pdk-root", str(tmp_path)]) == 2
    assert out.read_text() == "earlier records\n"


def test_detector_steps_need_every_supply():
    supply = {v: {"pout_dbm": 10.0, "reading_v": 0.45} for v in tester.STEPS_V if v != 0.6}
    with pytest.raises(modelrecords.RecordError, match="0.6"):
        modelrecords.detector_steps(supply)


def test_detector_steps_on_the_law_itself():
    law = tester.parse_law(tester.read_text(tester.default_law_path()), "detector law")
    readings = np.linspace(law.readings[1], law.readings[-2], len(tester.STEPS_V))
    supply = {v: {"pout_dbm": 10 * math.log10(law.power(r) / 1e-3), "reading_v": float(r)} for v, r in zip(tester.STEPS_V, readings)}
    _, errors, worst = modelrecords.detector_steps(supply)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert all(abs(error) < 1e-9 for error in errors)


def test_saved_vectors():
    assert modelcmp.save_name("v(xpa.gate)") == "xpa.gate"
    assert modelcmp.save_name("-i(Vvdd)") == "vvdd#branch"
    with pytest.raises(modelcmp.CompareError):
        modelcmp.save_name("v(a) - v(b)")
