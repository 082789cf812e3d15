"""Model fits on inputs with known answers"""

import math

import numpy as np
import pytest

from becsynth import modelfit


def test_channel_known_answer():
    vgs = np.linspace(1.0, 1.5, 11)
    ron = 1 / (2.0 * (vgs - 0.6))
    vth, beta, _ = modelfit.fit_channel(vgs, ron)
    assert vth == pytest.approx(0.6, abs=0.01)
    assert beta == pytest.approx(2.0, rel=0.01)


def test_channel_known_answer_with_rounding():
    vgs = np.linspace(0.3, 1.4, 45)
    ron = 1 / (1.2 * modelfit.overdrive(vgs, 0.65, 0.08))
    vth, beta, vround = modelfit.fit_channel(vgs, ron)
    assert vth == pytest.approx(0.65, abs=0.005)
    assert beta == pytest.approx(1.2, rel=0.01)
    assert vround == pytest.approx(0.08, rel=0.05)


def test_channel_half_resistance_doubles_beta():
    vgs = np.linspace(1.0, 1.5, 11)
    ron = 1 / (2.0 * (vgs - 0.6))
    _, beta, _ = modelfit.fit_channel(vgs, ron)
    vth_half, beta_half, _ = modelfit.fit_channel(vgs, ron / 2)
    assert beta_half == pytest.approx(2 * beta, rel=1e-6)
    assert vth_half == pytest.approx(0.6, abs=0.01)


def test_channel_rejects_negative_resistance():
    vgs = np.linspace(1.0, 1.5, 11)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_channel(vgs, -1 / (2.0 * (vgs - 0.6)))


def test_channel_rejects_falling_conductance():
    vgs = np.linspace(1.0, 1.5, 11)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_channel(vgs[::-1], 1 / (2.0 * (vgs - 0.6)))


def test_saturation_known_answer():
    vgs = np.linspace(1.0, 1.5, 11)
    isat = 0.15 * (vgs - 0.6) ** 1.4
    ksat, alpha = modelfit.fit_saturation(vgs, isat, 0.6, 1e-4)
    assert ksat == pytest.approx(0.15, rel=1e-9)
    assert alpha == pytest.approx(1.4, rel=1e-9)


def test_saturation_rejects_gate_below_threshold():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_saturation([0.5, 1.0], [1e-3, 0.1], 0.6)


def test_junction_known_answer():
    volts = np.array([0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0])
    capacitance = modelfit.junction_capacitance(volts, 1.5e-12, 0.8, 0.35)
    cj0, phi, mj = modelfit.fit_junction(volts, capacitance)
    assert cj0 == pytest.approx(1.5e-12, rel=0.01)
    assert phi == pytest.approx(0.8, rel=0.05)
    assert mj == pytest.approx(0.35, rel=0.05)


def test_junction_scales_with_capacitance():
    volts = np.linspace(0, 3, 10)
    capacitance = modelfit.junction_capacitance(volts, 1.5e-12, 0.8, 0.35)
    cj0, _, _ = modelfit.fit_junction(volts, capacitance)
    cj0_double, _, _ = modelfit.fit_junction(volts, 2 * capacitance)
    assert cj0_double == pytest.approx(2 * cj0, rel=1e-6)


def test_junction_rejects_forward_bias():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_junction([-0.5, 0, 1], [2e-12, 1.5e-12, 1e-12])


def test_gate_levels_and_edges_of_a_trapezoid():
    period = 1 / modelfit.CARRIER_HZ
    time = np.arange(0, 4 * period, 0.2e-12)
    phase = (time / period) % 1
    ramp = 0.1
    shape = np.clip(np.minimum(phase / ramp, (0.5 - phase) / ramp + 1), 0, 1)
    values = 0.4 + 1.1 * shape
    low, high, share = modelfit.gate_levels(values)
    assert low == pytest.approx(0.4)
    assert high == pytest.approx(1.5)
    assert share == pytest.approx(0.5, abs=0.01)
    rise, fall = modelfit.edge_times(time, values, low, high)
    assert rise == pytest.approx(0.8 * ramp * period, rel=0.01)
    assert fall == pytest.approx(0.8 * ramp * period, rel=0.01)


def test_gate_levels_reject_a_flat_gate():
    with pytest.raises(modelfit.FitError):
        modelfit.gate_levels(np.full(100, 0.7))


def test_duty_offset():
    assert modelfit.duty_offset(0.5) == pytest.approx(0)
    assert modelfit.duty_offset(0.4) == pytest.approx(-modelfit.duty_offset(0.6))
    with pytest.raises(modelfit.FitError):
        modelfit.duty_offset(1.2)


def test_lag_reproduces_its_edge():
    tau = modelfit.fit_lag(80e-12, 8.0, 0.0)
    time, shape = modelfit.drive_waveform(tau, 8.0, 0.0)
    rise, fall = modelfit.edge_times(time, shape, shape.min(), shape.max())
    assert (rise + fall) / 2 == pytest.approx(80e-12, rel=1e-3)


def test_lag_slower_edge_needs_longer_tau():
    assert modelfit.fit_lag(120e-12, 8.0, 0.0) > modelfit.fit_lag(60e-12, 8.0, 0.0)


def test_lag_rejects_a_garbled_edge():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_lag(float("nan"), 8.0, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_lag(-50e-12, 8.0, 0.0)


def test_detector_offset_known_answer():
    amplitude = np.array([0.6, 0.8, 1.0, 1.2])
    readings = 0.47 * (amplitude - 0.06)
    powers = amplitude ** 2 / 100
    assert modelfit.fit_detector_offset(readings, powers) == pytest.approx(0.06, abs=1e-9)


def test_pout_error_known_answer():
    assert modelfit.pout_error_db(10.5, 10.2) == pytest.approx(0.3)


def test_pout_error_factor_of_two_in_power():
    transistor = 10.0
    model = 10 * math.log10(2 * 10 ** (transistor / 10))
    assert modelfit.pout_error_db(model, transistor) == pytest.approx(3.0103, abs=1e-4)


def test_pout_error_is_unsigned_in_both_orders():
    assert modelfit.pout_error_db(9.4, 10.1) == pytest.approx(0.7)
    assert modelfit.pout_error_db(10.1, 9.4) == pytest.approx(0.7)
    assert modelfit.pout_error_db(-3.0, 3.0) == pytest.approx(6.0)


def test_pout_error_rejects_missing_or_garbled_power():
    for bad in (None, float("nan"), float("inf"), "10.2"):
        with pytest.raises(modelfit.FitError):
            modelfit.pout_error_db(bad, 10.0)
        with pytest.raises(modelfit.FitError):
            modelfit.pout_error_db(10.0, bad)


def test_unequal_columns_are_rejected():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_channel([1.0, 1.1, 1.2], [1.0, 0.9])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_channel([1.0, 1.1], [1.0, 0.9, 0.8])


def test_output_slope_and_knee_known_answer():
    vds = np.linspace(0, 2.5, 51)
    ids = modelfit.channel_current(vds, 0.8, 0.2, 0.03, 2.5)
    isat, slope = modelfit.fit_output_slope(vds, ids, start=2.0)
    assert isat == pytest.approx(0.2, rel=0.02)
    assert slope == pytest.approx(0.03, rel=0.1)
    assert modelfit.fit_knee(vds, ids, 0.8, 0.2, 0.03) == pytest.approx(2.5, abs=0.05)


def test_channel_current_is_odd_in_the_drain():
    vds = np.linspace(0.1, 2, 5)
    forward = modelfit.channel_current(vds, 0.8, 0.2, 0.03, 2.0)
    reverse = modelfit.channel_current(-vds, 0.8, 0.2, 0.03, 2.0)
    assert np.allclose(forward, -reverse)


def test_output_slope_rejects_a_short_curve():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output_slope([0, 0.5, 1.0], [0, 0.1, 0.15])


def test_series_resistance_known_answer():
    omega = 2 * math.pi * modelfit.CARRIER_HZ
    capacitor = 1 / (0.7 + 1 / (1j * omega * 1.5e-12))
    beside = 1j * omega * 0.4e-12
    assert modelfit.series_resistance(capacitor + beside, beside) == pytest.approx(0.7, rel=1e-9)


def test_series_resistance_rejects_garbled_admittance():
    with pytest.raises(modelfit.FitError):
        modelfit.series_resistance(complex(float("nan"), 1e-2))
    with pytest.raises(modelfit.FitError):
        modelfit.series_resistance(1e-3 - 1e-2j)
