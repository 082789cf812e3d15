"""Finger merge of extracted blocks"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reduce"

spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def devices(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("X")]
    return {words[0]: words for words in lines}


def test_pair_merges_into_schematic_devices(tmp_path):
    output = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "pair_extracted.spice"), str(CASES / "pair_schematic.spice"), str(output)]) == 0
    merged = devices(output)
    assert merged["XMa"][1:6] == ["a", "a", "ha", "vss", "sg13_lv_nmos"]
    assert "w=16u" in merged["XMa"] and "ng=2" in merged["XMa"] and "pre_layout=0" in merged["XMa"]
    assert "w=16u" in merged["XMb"] and "ng=2" in merged["XMb"]
    assert merged["Xdummy0"][1:5] == ["vss"] * 4 and "ng=1" in merged["Xdummy0"]
    assert "X5" in merged
    text = output.read_text()
    assert "Cw0 a ha 7.27e-15" in text and "Cw1 b hb 7.27e-15" in text


def test_swapped_drain_and_source_still_match(tmp_path):
    output = tmp_path / "pair.spice"
    reduce.main([str(CASES / "pair_extracted.spice"), str(CASES / "pair_schematic.spice"), str(output)])
    assert "ad=" not in output.read_text()


def test_missing_finger_is_an_error_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    output.write_text("kept\n")
    assert reduce.main([str(CASES / "pair_finger_missing.spice"), str(CASES / "pair_schematic.spice"), str(output)]) == 1
    assert "XMb" in capsys.readouterr().err
    assert output.read_text() == "kept\n"


def test_garbled_size_is_an_error(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "pair_garbled.spice"), str(CASES / "pair_schematic.spice"), str(output)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_is_an_error(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert reduce.main([str(CASES / "nothing.spice"), str(CASES / "pair_schematic.spice"), str(output)]) == 1
    assert "nothing.spice" in capsys.readouterr().err


def test_values_with_units():
    assert reduce.value("2.5u") == pytest.approx(2.5e-6)
    assert reduce.value("1meg") == pytest.approx(1e6)
    assert reduce.value("7.27e-15") == pytest.approx(7.27e-15)
    with pytest.raises(reduce.NetlistError):
        reduce.value("fast")
