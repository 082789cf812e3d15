# Class-E sizing tests

import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from becsynth.classe import (IDEAL_LOAD, IDEAL_REACTANCE, IDEAL_SUSCEPTANCE,  # noqa: E402
                             ConvergenceError, SizingError, choke_sizing, feed_sizing)
from becsynth import classe  # noqa: E402

import numpy as np  # noqa: E402
import pytest  # noqa: E402

FREQUENCY = 1.95e9
OMEGA = 2 * math.pi * FREQUENCY


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "becsynth.classe", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# Published example, Section 4 of "Parasitics Accommodation in the Class-E Power
# Amplifier Design": 1.95 GHz, 1 V, 0.5 W, r_on 100 mOhm, r_c 0.01 mOhm, L_gnd 0.2 nH

@pytest.fixture(scope="module")
def published():
    return choke_sizing(FREQUENCY, 1.0, 0.5, r_on=0.1, r_c=1e-5, l_gnd=0.2e-9, loaded_q=100)


def test_published_load(published):
    assert published.r_load == pytest.approx(0.84, rel=0.02)


def test_published_shunt_capacitance(published):
    assert published.c_shunt == pytest.approx(16.5e-12, rel=0.02)


def test_published_phase(published):
    assert published.phi == pytest.approx(2.581, rel=0.02)


def test_published_efficiency(published):
    assert published.efficiency == pytest.approx(0.861, rel=0.02)


@pytest.mark.xfail(strict=True, reason=(
    "The printed equations of Section 3.1 give X = -1.398 ohm, so C_x = 58.4 pF, 8.8 % above "
    "the published 53.69 pF, while R_L, C, phi and the efficiency agree within 0.2 %. "
    "The printed V_Tcos and V_Tsin equal a numerical Fourier integral of the drain voltage, "
    "keeping or dropping the r_c terms of equation (8) changes nothing, and r_c read as "
    "10 mOhm gives 58.3 pF. The exact periodic solution of the same circuit (feed at "
    "3000 R_L, loaded Q 1000) also gives 58.4 pF, so the ideal-current assumption is not "
    "the cause. 53.69 pF needs X = -1.520 ohm, i.e. 1.107 R_L before the ground return's "
    "-2.450 ohm. That is below the lossless 1.1525 R_L, which no positive loss gives, "
    "and would otherwise need L_gnd = 0.21 nH."))
def test_published_excess_capacitance(published):
    assert published.x_excess < 0
    assert published.c_excess == pytest.approx(53.69e-12, rel=0.02)


# Ideal choke-fed case

@pytest.mark.parametrize("frequency, vdc, power", [
    (FREQUENCY, 1.0, 0.5), (FREQUENCY, 0.8, 0.012), (13.56e6, 12.0, 5.0)])
def test_lossless_gives_ideal_equations(frequency, vdc, power):
    omega = 2 * math.pi * frequency
    design = choke_sizing(frequency, vdc, power)
    assert design.efficiency == pytest.approx(1.0, abs=1e-9)
    assert design.r_load == pytest.approx(0.577 * vdc ** 2 / power, rel=0.002)
    assert design.r_load == pytest.approx(0.5768 * vdc ** 2 / power, rel=1e-4)
    assert design.c_shunt == pytest.approx(0.318 * power / (omega * vdc ** 2), rel=0.002)
    assert omega * design.c_shunt * design.r_load == pytest.approx(0.1836, rel=1e-3)
    assert design.x_excess == pytest.approx(1.1525 * design.r_load, rel=1e-3)
    assert design.l_excess == pytest.approx(design.x_excess / omega)
    assert design.c_excess == 0
    assert design.i_rf == pytest.approx(1.862 * power / vdc, rel=1e-3)


def test_ground_inductance_alone_keeps_full_efficiency():
    design = choke_sizing(FREQUENCY, 1.0, 0.5, l_gnd=0.2e-9)
    assert design.efficiency == pytest.approx(1.0, abs=1e-9)
    assert design.x_excess == pytest.approx(1.1525 * design.r_load - OMEGA * 0.2e-9, rel=1e-3)
    assert design.c_excess == pytest.approx(-1 / (OMEGA * design.x_excess))


def test_lossy_drain_voltage_matches_load_and_supply():
    vdc, r_on, r_c, l_gnd = 1.0, 0.05, 0.05, 0.2e-9
    design = choke_sizing(FREQUENCY, vdc, 0.5, r_on=r_on, r_c=r_c, l_gnd=l_gnd)
    wc, phi, i_rf, i_dc = OMEGA * design.c_shunt, design.phi, design.i_rf, design.i_dc

    # drain voltage over one period, switch open over [0, pi)
    theta = (np.arange(200000) + 0.5) * 2 * math.pi / 200000
    off = theta < math.pi
    v_drain = np.where(
        off,
        (i_dc * theta - i_rf * np.cos(theta + phi) + i_rf * math.cos(phi)) / wc
        + r_c * (i_dc + i_rf * np.sin(theta + phi)) + (i_dc + i_rf * math.sin(phi)) * r_on,
        (i_dc + i_rf * np.sin(theta + phi)) * r_on)
    v_drain = v_drain + OMEGA * l_gnd * i_rf * np.cos(theta + phi)
    assert np.mean(v_drain) == pytest.approx(vdc, rel=1e-6)

    # fundamental across R_L + jX carrying -I_RF sin(theta + phi)
    expected = -i_rf * (design.r_load * np.sin(theta + phi) + design.x_excess * np.cos(theta + phi))
    assert 2 * np.mean(v_drain * np.cos(theta)) == pytest.approx(2 * np.mean(expected * np.cos(theta)), rel=1e-5)
    assert 2 * np.mean(v_drain * np.sin(theta)) == pytest.approx(2 * np.mean(expected * np.sin(theta)), rel=1e-5)
    assert design.efficiency < 1


# Finite DC feed

def ideal_errors(feed_ratio, loaded_q=1000):
    design = feed_sizing(FREQUENCY, 1.0, 1.0, feed_ratio, q_ind=math.inf, loaded_q=loaded_q)
    return (OMEGA * design.c_shunt / IDEAL_SUSCEPTANCE - 1,
            design.x_excess / IDEAL_REACTANCE - 1,
            design.p_out / IDEAL_LOAD - 1)


@pytest.mark.parametrize("feed_ratio", [300, 1000])
def test_large_feed_reaches_ideal_values(feed_ratio):
    for error in ideal_errors(feed_ratio):
        assert abs(error) < 0.02


@pytest.mark.xfail(strict=True, reason=(
    "At omega L_feed = 30 R the exact lossless solution (loaded Q 1000) is omega C R = 0.2015 "
    "(+9.7 %), X = 1.091 R (-5.3 %) and P = 0.6136 V^2/R (+6.4 %). The feed's shunt current "
    "moves each figure by roughly 1/(omega L_feed / R), so all three come within 2 % only "
    "from about 160 R. An ngspice transient of this network with an ideal switch at 30 R "
    "settled to the same peak voltage and supply power with -0.6 mV at turn-on."))
def test_feed_at_thirty_r_reaches_ideal_values():
    for error in ideal_errors(30):
        assert abs(error) < 0.02


def test_feed_approaches_ideal_values_as_it_grows():
    errors = [np.abs(ideal_errors(ratio)) for ratio in (30, 100, 300, 1000)]
    for smaller, larger in zip(errors[1:], errors[:-1]):
        assert np.all(smaller < larger)


def test_large_feed_matches_choke_algorithm_with_losses(published):
    design = feed_sizing(FREQUENCY, 1.0, published.r_load, 3000, r_on=0.1, r_c=1e-5,
                         l_gnd=0.2e-9, q_ind=math.inf, loaded_q=1000)
    assert design.c_shunt == pytest.approx(published.c_shunt, rel=0.02)
    assert design.x_excess == pytest.approx(published.x_excess, rel=0.02)
    assert design.p_out == pytest.approx(published.power, rel=0.02)
    assert design.efficiency == pytest.approx(published.efficiency, rel=0.02)


def test_known_lossless_finite_feed_point():
    design = feed_sizing(FREQUENCY, 1.0, 1.0, 0.732, q_ind=math.inf, loaded_q=1000)
    assert OMEGA * design.c_shunt == pytest.approx(0.685, rel=0.02)
    assert abs(design.x_excess) < 0.02
    assert design.p_out == pytest.approx(1.365, rel=0.02)
    assert design.efficiency == pytest.approx(1.0, abs=1e-6)


def test_losses_lower_the_efficiency():
    lossless = feed_sizing(FREQUENCY, 0.8, 50.0, 1.0, q_ind=math.inf, loaded_q=1.5)
    lossy = feed_sizing(FREQUENCY, 0.8, 50.0, 1.0, r_on=4.1, r_c=0.5, l_gnd=0.2e-9,
                        q_ind=15, loaded_q=1.5)
    assert lossless.efficiency == pytest.approx(1.0, abs=1e-6)
    assert lossy.efficiency < lossless.efficiency - 0.2
    assert all(loss > 0 for loss in lossy.losses.values())
    balance = lossy.p_out + sum(lossy.losses.values())
    assert balance == pytest.approx(lossy.vdc * lossy.i_dc, rel=1e-4)


def test_reactance_folds_into_series_branch():
    design = feed_sizing(FREQUENCY, 0.8, 50.0, 1.0, r_on=4.1, l_gnd=0.2e-9, loaded_q=1.5)
    reactance = OMEGA * design.l_series - 1 / (OMEGA * design.c_series)
    assert reactance == pytest.approx(design.x_excess, rel=1e-9)


# Design command

DESIGN = ["design", "--frequency", "1.95e9", "--vdc", "0.8", "--r-on", "4.1",
          "--c-oss", "0.5e-12", "--l-gnd", "0.2e-9", "--loaded-q", "1.5", "--feed-ratio", "1.0"]


@pytest.fixture(scope="module")
def design_peak(tmp_path_factory):
    path = tmp_path_factory.mktemp("design") / "design.json"
    result = run_cli(*DESIGN, "--json", str(path))
    assert result.returncode == 0, result.stderr
    figures = json.loads(path.read_text())
    assert figures["c_mim_pf"] == pytest.approx(figures["c_total_pf"] - 0.5)
    return figures["i_peak_ma"] * 1e-3


def test_saturation_below_peak_fails(design_peak, tmp_path):
    path = tmp_path / "out.json"
    result = run_cli(*DESIGN, "--isat", repr(0.8 * design_peak), "--json", str(path))
    assert result.returncode != 0
    assert "saturation" in result.stderr
    assert not path.exists()


def test_saturation_above_peak_passes(design_peak, tmp_path):
    path = tmp_path / "out.json"
    result = run_cli(*DESIGN, "--isat", repr(1.25 * design_peak), "--json", str(path))
    assert result.returncode == 0, result.stderr
    assert json.loads(path.read_text())["i_peak_ma"] == pytest.approx(design_peak * 1e3)


def test_negative_mim_share_fails(tmp_path):
    path = tmp_path / "out.json"
    arguments = [value if value != "0.5e-12" else "5e-12" for value in DESIGN]
    result = run_cli(*arguments, "--json", str(path))
    assert result.returncode != 0
    assert "C_oss" in result.stderr
    assert not path.exists()


def test_sweep_keeps_highest_efficiency(tmp_path):
    path = tmp_path / "out.json"
    arguments = DESIGN[:-2] + ["--feed-sweep", "0.75", "1.5", "--feed-steps", "4"]
    result = run_cli(*arguments, "--json", str(path))
    assert result.returncode == 0, result.stderr
    figures = json.loads(path.read_text())
    best = max((feed_sizing(FREQUENCY, 0.8, 50.0, ratio, r_on=4.1, l_gnd=0.2e-9, loaded_q=1.5)
                for ratio in (0.75, 1.0, 1.25, 1.5)), key=lambda design: design.efficiency)
    assert figures["feed_ratio"] == pytest.approx(best.feed_ratio)
    assert figures["drain_eff_pct"] == pytest.approx(100 * best.efficiency)


# Garbled input

CHOKE = ["choke", "--frequency", "1.95e9", "--vdc", "1", "--power", "0.5", "--r-on", "0.1"]


def replace(arguments, option, value):
    arguments = list(arguments)
    arguments[arguments.index(option) + 1] = value
    return arguments


def drop(arguments, option):
    arguments = list(arguments)
    index = arguments.index(option)
    return arguments[:index] + arguments[index + 2:]


GARBLED = [
    replace(CHOKE, "--frequency", "abc"),
    replace(CHOKE, "--frequency", "0"),
    replace(CHOKE, "--frequency", "-1.95e9"),
    replace(CHOKE, "--vdc", "one"),
    replace(CHOKE, "--vdc", "0"),
    replace(CHOKE, "--vdc", "-1"),
    replace(CHOKE, "--power", "0.5W"),
    replace(CHOKE, "--power", "0"),
    replace(CHOKE, "--power", "-0.5"),
    replace(CHOKE, "--power", "nan"),
    replace(CHOKE, "--r-on", "-0.1"),
    drop(CHOKE, "--power"),
    replace(DESIGN, "--frequency", "1.95 GHz"),
    replace(DESIGN, "--frequency", "0"),
    replace(DESIGN, "--frequency", "-1e9"),
    replace(DESIGN, "--vdc", "0"),
    replace(DESIGN, "--vdc", "-0.8"),
    DESIGN + ["--load", "fifty"],
    DESIGN + ["--load", "0"],
    DESIGN + ["--load", "-50"],
    replace(DESIGN, "--r-on", "-4.1"),
    replace(DESIGN, "--l-gnd", "-0.2e-9"),
    drop(DESIGN, "--vdc"),
    drop(DESIGN, "--feed-ratio"),
]


@pytest.mark.parametrize("arguments", GARBLED, ids=[" ".join(a) for a in GARBLED])
def test_garbled_input_fails(arguments, tmp_path):
    path = tmp_path / "out.json"
    result = run_cli(*arguments, "--json", str(path))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not path.exists()


def test_library_rejects_negative_loss():
    with pytest.raises(ValueError):
        choke_sizing(FREQUENCY, 1.0, 0.5, r_on=-0.1)
    with pytest.raises(ValueError):
        feed_sizing(FREQUENCY, 0.8, 50.0, 1.0, l_gnd=-0.2e-9)


# Non-convergence

def test_single_iteration_does_not_converge():
    with pytest.raises(ConvergenceError):
        choke_sizing(FREQUENCY, 1.0, 0.5, r_on=0.1, max_iterations=1)


def test_absurd_loss_has_no_fixed_point():
    with pytest.raises(ConvergenceError):
        choke_sizing(FREQUENCY, 1.0, 0.5, r_on=10.0)
    assert issubclass(ConvergenceError, SizingError)


def test_non_convergence_fails_command_line(tmp_path):
    path = tmp_path / "out.json"
    result = run_cli(*CHOKE, "--max-iterations", "1", "--json", str(path))
    assert result.returncode != 0
    assert "converge" in result.stderr
    assert not path.exists()


# harmonic trap in place of the match capacitor

def test_trap_known_answer():
    c_trap, l_trap = classe.harmonic_trap(1e9, 4e-12, 2)
    assert c_trap == pytest.approx(3e-12, rel=1e-12)
    omega = 2 * math.pi * 1e9
    assert 1 / math.sqrt(l_trap * c_trap) == pytest.approx(2 * omega, rel=1e-12)
    reactance = omega * l_trap - 1 / (omega * c_trap)
    assert reactance == pytest.approx(-1 / (omega * 4e-12), rel=1e-12)


def test_trap_factor_of_two():
    c_one, l_one = classe.harmonic_trap(1.95e9, 1e-12)
    c_two, l_two = classe.harmonic_trap(1.95e9, 2e-12)
    assert c_two == pytest.approx(2 * c_one, rel=1e-12)
    assert l_two == pytest.approx(l_one / 2, rel=1e-12)


def test_trap_third_harmonic():
    c_trap, l_trap = classe.harmonic_trap(1e9, 9e-12, 3)
    assert c_trap == pytest.approx(8e-12, rel=1e-12)
    assert 1 / math.sqrt(l_trap * c_trap) == pytest.approx(3 * 2 * math.pi * 1e9, rel=1e-12)


@pytest.mark.parametrize("frequency, c_shunt, order", [(1e9, -1e-12, 2), (0, 1e-12, 2), (1e9, 1e-12, 1), (1e9, float("nan"), 2), (1e9, 1e-12, 2.5)])
def test_trap_bad_input(frequency, c_shunt, order):
    with pytest.raises((classe.SizingError, ValueError)):
        classe.harmonic_trap(frequency, c_shunt, order)


def test_trap_command_rejects_garbled_input(capsys):
    with pytest.raises(SystemExit):
        classe.main(["trap", "--frequency", "1.95e9", "--c-shunt", "one"])
    assert classe.main(["trap", "--frequency", "1.95e9", "--c-shunt", "0.94e-12"]) == 0
    assert "l_trap_nh" in capsys.readouterr().out
