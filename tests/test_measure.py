"""Waveform measurements on signals with known answers"""

import math

import numpy as np
import pytest

from becsynth import measure

FREQUENCY = measure.CARRIER_HZ
PERIOD = 1 / FREQUENCY


def record(path, time, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns) + "\n")
    return path


def square(time, duty=0.5, low=0.3, high=1.4, delay=0.0):
    phase = ((time - delay) / PERIOD) % 1.0
    return np.where(phase < duty, high, low)


def tran_record(tmp_path, amplitude=1.0, second=0.0, drain_at_turn_on=0.2, idrain=0.02, vdrain=0.8,
                load_ohm=50.0, load_deg=0.0, **nodes):
    time = np.arange(0, 30 * PERIOD, PERIOD / 400)
    omega = 2 * math.pi * FREQUENCY
    rf_out = amplitude * np.sin(omega * time) + second * np.cos(2 * omega * time)
    iload = amplitude / load_ohm * np.sin(omega * time - math.radians(load_deg))
    gate = square(time)
    # drain: zero while on, a half sine while off, a fixed level at the turn-on instant
    phase = (time / PERIOD) % 1.0
    drain = np.where(phase < 0.5, 0.0, 2.5 * np.sin(2 * math.pi * (phase - 0.5)))
    drain = np.where((phase > 0.99) | (phase < 0.003), drain_at_turn_on, np.maximum(drain, 0))
    drain = np.where((phase > 0.5) & (phase < 0.99), 2.5 * np.sin(math.pi * (phase - 0.5) / 0.49), drain)
    zeros = np.zeros_like(time)

    # die rails and lv outputs, all inside their rails unless overridden
    column = {
        "rf_out": rf_out, "iload": iload, "drain": drain, "gate": gate, "pgnd": zeros,
        "vdd_board": zeros + 1.2, "vdrain_board": zeros + vdrain, "idd": zeros + 0.01, "idrain": zeros + idrain,
        "vdd": zeros + 1.19, "vss": zeros, "vdd_quiet": zeros + 1.17,
        "in_out": square(time, low=0.2, high=1.0), "driver_mid": square(time, low=0.0, high=1.19),
        "drv_out": square(time, low=0.05, high=1.15), "last_out": square(time, low=0.1, high=1.1),
        "det_p": zeros + 0.5, "det_n": zeros + 0.45,
    }
    for name, values in nodes.items():
        column[name] = values(time) if callable(values) else values
    columns = [column[name] for name in measure.TRAN_VECTORS]
    return record(tmp_path / "pa_tran.txt", time, columns)


def spike(level, at, base=0.0):
    """A one-sample excursion to level at time at, on a flat base."""
    def shape(time):
        values = np.full_like(time, base)
        values[np.argmin(np.abs(time - at))] = level
        return values
    return shape


def test_power_of_known_sine(tmp_path):
    figures = measure.tran_figures(tran_record(tmp_path, amplitude=1.0))
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("load_deg", [60.0, -60.0])
def test_power_into_a_reactive_load(tmp_path, load_deg):
    # 1 V and 20 mA at 60 deg, either sign: 5 mW
    figures = measure.tran_figures(tran_record(tmp_path, amplitude=1.0, load_deg=load_deg))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(5.0), abs=0.01)


def test_power_of_a_load_that_gives_power_back_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tran_figures(tran_record(tmp_path, amplitude=1.0, load_deg=180.0))


def test_gate_source_peak_takes_the_larger_side(tmp_path):
    middle = 25 * PERIOD
    below = measure.tran_figures(tran_record(tmp_path, gate=spike(-1.6, middle, base=0.3)))
    above = measure.tran_figures(tran_record(tmp_path, gate=spike(1.7, middle, base=0.3)))
    assert below["vgs_peak"] == pytest.approx(1.6, abs=1e-6)
    assert above["vgs_peak"] == pytest.approx(1.7, abs=1e-6)


def test_factor_of_two_in_amplitude_is_six_db(tmp_path):
    one = measure.tran_figures(tran_record(tmp_path, amplitude=1.0))["pout_dbm"]
    two = measure.tran_figures(tran_record(tmp_path, amplitude=2.0))["pout_dbm"]
    assert two - one == pytest.approx(6.02, abs=0.01)


def test_second_harmonic(tmp_path):
    figures = measure.tran_figures(tran_record(tmp_path, amplitude=1.0, second=0.1))
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.05)


def test_efficiency_and_supply_powers(tmp_path):
    figures = measure.tran_figures(tran_record(tmp_path, amplitude=1.0, idrain=0.02, vdrain=0.8))
    assert figures["vdrain_mw"] == pytest.approx(16.0, rel=1e-3)
    assert figures["vdd_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(28.0, rel=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(62.5, rel=1e-3)


def test_supply_current_sign_is_checked(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tran_figures(tran_record(tmp_path, idrain=-0.02))


def test_overall_efficiency(tmp_path):
    # 10 mW out, 12 mW from vdd and 16 mW from vdrain
    figures = measure.tran_figures(tran_record(tmp_path, amplitude=1.0, idrain=0.02, vdrain=0.8))
    assert figures["pae_pct"] == pytest.approx(100 * 10 / 28, rel=1e-3)
    assert figures["pae_pct"] < figures["drain_eff_pct"]


def test_rails_inside_give_the_supply(tmp_path):
    figures = measure.tran_figures(tran_record(tmp_path))
    assert figures["vdd_vss_max"] == pytest.approx(1.19, abs=1e-6)
    assert figures["lv_vds_max"] == pytest.approx(1.19, abs=1e-6)


@pytest.mark.parametrize("pgnd_dip, vss_dip", [(0.15, 0.05), (0.05, 0.15)])
def test_supply_stress_takes_the_worst_domain(tmp_path, pgnd_dip, vss_dip):
    middle = 25 * PERIOD
    path = tran_record(tmp_path, pgnd=spike(-pgnd_dip, middle), vss=spike(-vss_dip, middle + PERIOD))
    expected = max(1.19 + pgnd_dip, 1.17 + vss_dip)
    assert measure.tran_figures(path)["vdd_vss_max"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("undershoot, overshoot", [(0.3, 0.2), (0.2, 0.3)])
def test_output_stress_takes_the_worst_device(tmp_path, undershoot, overshoot):
    # last_out below pgnd loads its p device, det_p above vdd_quiet its n device
    middle = 25 * PERIOD
    path = tran_record(tmp_path, last_out=spike(-undershoot, middle, base=0.6),
                       det_p=spike(1.17 + overshoot, middle, base=0.5))
    expected = max(1.19 + undershoot, 1.17 + overshoot)
    assert measure.tran_figures(path)["lv_vds_max"] == pytest.approx(expected, abs=1e-6)


def test_output_stress_follows_the_die_supply(tmp_path):
    # drv_out held low while vdd rings up to 1.6 V
    middle = 25 * PERIOD
    path = tran_record(tmp_path, drv_out=np.zeros_like, vdd=spike(1.6, middle, base=1.19))
    figures = measure.tran_figures(path)
    assert figures["lv_vds_max"] == pytest.approx(1.6, abs=1e-6)
    assert figures["vdd_vss_max"] == pytest.approx(1.6, abs=1e-6)


def test_output_stress_ignores_stale_windows(tmp_path):
    # an excursion before the last 20 cycles is not in the window
    path = tran_record(tmp_path, last_out=spike(-0.5, 2 * PERIOD, base=0.6))
    assert measure.tran_figures(path)["lv_vds_max"] == pytest.approx(1.19, abs=1e-6)


def test_swapped_rails_fail(tmp_path):
    path = tran_record(tmp_path, vss=np.ones_like, vdd_quiet=np.zeros_like)
    with pytest.raises(measure.MeasureError, match="vdd_quiet does not sit above vss"):
        measure.tran_figures(path)


def test_record_without_rails_fails(tmp_path):
    path = tran_record(tmp_path)
    lines = open(path).read().splitlines()
    short = [" ".join(line.split()[:16]) for line in lines]
    open(path, "w").write("\n".join(short) + "\n")
    with pytest.raises(measure.MeasureError, match="16 columns, expected 36"):
        measure.tran_figures(path)


def test_turn_on_share_known_value(tmp_path):
    figures = measure.tran_figures(tran_record(tmp_path, drain_at_turn_on=0.25))
    assert figures["vds_peak"] == pytest.approx(2.5, abs=0.01)
    assert figures["von_pct"] == pytest.approx(10.0, abs=0.5)


def test_turn_on_share_takes_the_rising_edge():
    time = np.arange(0, 4 * PERIOD, PERIOD / 400)
    gate = square(time)
    phase = (time / PERIOD) % 1.0
    # 1.0 V where the gate falls, 0.2 V where it rises
    drain = np.where(np.abs(phase - 0.5) < 0.01, 1.0, np.where((phase > 0.98) | (phase < 0.02), 0.2, 0.5))
    mask = np.ones_like(time, dtype=bool)
    share = measure.turn_on_share(time, gate, drain, mask)
    assert share == pytest.approx(20.0, abs=1.0)


@pytest.mark.parametrize("order", [(0.1, 0.4), (0.4, 0.1)])
def test_turn_on_share_takes_the_worst_cycle(order):
    time = np.arange(0, 2 * PERIOD, PERIOD / 400)
    gate = square(time, delay=PERIOD / 4)
    first, second = order
    cycle = np.floor(time / PERIOD)
    drain = np.where(cycle == 0, first, second) + np.where(np.abs((time / PERIOD) % 1 - 0.6) < 0.05, 1.0, 0.0)
    mask = np.ones_like(time, dtype=bool)
    peak = drain.max()
    assert measure.turn_on_share(time, gate, drain, mask) == pytest.approx(100 * 0.4 / peak, rel=0.02)


def test_turn_on_share_never_below_zero():
    time = np.arange(0, 3 * PERIOD, PERIOD / 400)
    gate = square(time)
    phase = (time / PERIOD) % 1.0
    drain = np.where((phase > 0.5) & (phase < 0.9), 2.0, -0.3)
    mask = np.ones_like(time, dtype=bool)
    assert measure.turn_on_share(time, gate, drain, mask) == 0.0


def test_settle_time_of_known_envelope():
    time = np.arange(0, 200e-9, PERIOD / 100)
    start = 10e-9
    # amplitude reaches 1 dB below final (0.891) 40 ns after start
    envelope = np.where(time < start, 0.0, np.minimum(1.0, (time - start) / 40e-9 * 0.891))
    envelope = np.where(time - start > 40e-9, np.minimum(1.0, 0.891 + (time - start - 40e-9) / 40e-9), envelope)
    output = envelope * np.sin(2 * math.pi * FREQUENCY * time)
    settle = measure.settle_time(time, output, start)
    assert settle == pytest.approx(40e-9, abs=1.5 * PERIOD)


def test_settle_time_fails_when_never_settled():
    time = np.arange(0, 100e-9, PERIOD / 100)
    output = (time / 100e-9) * np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, output, 5e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tran_figures(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tran_record(tmp_path)
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.tran_figures(path)


def test_short_row_fails(tmp_path):
    path = tran_record(tmp_path)
    lines = open(path).read().splitlines()
    lines[50] = " ".join(lines[50].split()[:-2])
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.tran_figures(path)


def test_command_line_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pa_tran"]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    tran_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pa_tran"]) == 0
    out = capsys.readouterr().out
    assert "pout_dbm = " in out and "von_pct = " in out


def test_start_figures(tmp_path):
    time = np.arange(0, 60e-9, PERIOD / 50)
    enable, disable = 10e-9, 50e-9
    running = (time > enable) & (time < disable)
    output = np.where(running, np.sin(2 * math.pi * FREQUENCY * time), 0.0)
    drain = np.where(running, 2.0, 0.8)
    drain[np.argmin(np.abs(time - 52e-9))] = 3.1
    idrain = np.where(time < enable, 2e-6, 0.02)
    path = record(tmp_path / "startup.txt", time, [output, drain, np.zeros_like(time), idrain])
    figures = measure.start_figures(path, enable, disable, 9e-9)
    assert figures["ton_ns"] < 1.5
    assert figures["vds_burst_peak"] == pytest.approx(3.1)
    assert figures["idrain_off_ua"] == pytest.approx(2.0, rel=1e-3)


def stop_record(tmp_path, rest_at, peak_at, peak=3.0, early_peak=5.0, end=40e-9):
    """Switch gate and drain around a carrier stop at 20 ns: the gate falls to
    pgnd at rest_at, the drain peaks at peak_at, and a larger drain peak sits
    before the stop."""
    time = np.arange(15e-9, end, PERIOD / 50)
    gate = np.where(time < rest_at, 0.35, 0.02)
    drain = np.full_like(time, 0.9)
    drain[np.argmin(np.abs(time - peak_at))] = peak
    drain[np.argmin(np.abs(time - 18e-9))] = early_peak
    zeros = np.zeros_like(time)
    return record(tmp_path / "carrier_stop.txt", time, [drain, gate, zeros, zeros, zeros])


def test_stop_figures_known_rest_and_peak(tmp_path):
    path = stop_record(tmp_path, rest_at=22.5e-9, peak_at=21e-9)
    figures = measure.stop_figures(path, 20e-9, 0.0)
    assert figures["gate_rest_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["stop_vds_peak"] == pytest.approx(3.0)
    assert figures["stop_vgd_peak"] == pytest.approx(3.0 - 0.35)


def test_stop_figures_count_from_the_end_of_a_fade(tmp_path):
    path = stop_record(tmp_path, rest_at=31e-9, peak_at=25e-9, end=45e-9)
    figures = measure.stop_figures(path, 20e-9, 10e-9)
    assert figures["gate_rest_ns"] == pytest.approx(1.0, abs=0.02)


def test_stop_figures_rest_before_the_end_is_zero(tmp_path):
    path = stop_record(tmp_path, rest_at=24e-9, peak_at=21e-9, end=45e-9)
    figures = measure.stop_figures(path, 20e-9, 10e-9)
    assert figures["gate_rest_ns"] == 0.0


def test_stop_figures_fail_when_the_gate_never_rests(tmp_path):
    path = stop_record(tmp_path, rest_at=1.0, peak_at=21e-9)
    with pytest.raises(measure.MeasureError):
        measure.stop_figures(path, 20e-9, 0.0)


def test_stop_figures_fail_when_the_stop_is_outside_the_record(tmp_path):
    path = stop_record(tmp_path, rest_at=22e-9, peak_at=21e-9)
    with pytest.raises(measure.MeasureError):
        measure.stop_figures(path, 35e-9, 0.0)


@pytest.mark.parametrize("text", ["", "stop_ns 61.5", "stop_ns x fade_ns 0", "fade_ns 0 stop_ns 61.5",
                                  "stop_ns -1 fade_ns 0"])
def test_stop_times_garbled_fail(tmp_path, text):
    path = tmp_path / "carrier_stop_times.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_stop_times(str(path))


def test_stop_times_known_values(tmp_path):
    path = tmp_path / "carrier_stop_times.txt"
    path.write_text("stop_ns 61.5 fade_ns 20\n")
    assert measure.read_stop_times(str(path)) == pytest.approx((61.5e-9, 20e-9))


def test_hp_stop_figures_read_the_stack_after_the_stop(tmp_path):
    time = np.arange(15e-9, 40e-9, PERIOD / 50)
    gate = np.where(time < 22e-9, 0.35, 0.02)
    drain = np.full_like(time, 1.5)
    mid = np.full_like(time, 0.7)
    gate2 = np.full_like(time, 2.0)
    drain[np.argmin(np.abs(time - 18e-9))] = 5.0
    drain[np.argmin(np.abs(time - 21e-9))] = 3.1
    zeros = np.zeros_like(time)
    path = record(tmp_path / "carrier_stop_hp.txt", time, [drain, gate, zeros, zeros, zeros, mid, gate2])
    figures = measure.hp_stop_figures(path, 20e-9, 0.0)
    assert figures["hv_vds_stop_peak"] == pytest.approx(3.1 - 0.7)
    assert figures["hv_gate_stop_peak"] == pytest.approx(2.0 - 0.7)
    assert figures["gate_rest_ns"] == pytest.approx(2.0, abs=0.02)
