"""Edwards-Sinsky mu and S21 on two-ports with known answers."""
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, stability, wrdata

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(0.1e9, 10e9, 100)


def flat(s11, s12, s21, s22, frequency=FREQUENCY):
    ones = np.ones(len(frequency), complex)
    return stability.network(frequency, s11 * ones, s12 * ones, s21 * ones, s22 * ones)


def series_reactance(inductance=4e-9, frequency=FREQUENCY):
    z = 2j * np.pi * frequency * inductance
    reflected = z / (z + 100)
    passed = 100 / (z + 100)
    return stability.network(frequency, reflected, passed, passed, reflected)


# Known answers

def test_lossless_series_reactance_has_mu_of_one():
    assert np.allclose(stability.mu(series_reactance()), 1, rtol=0, atol=1e-9)


def test_lossless_ladder_from_ngspice_has_mu_of_one():
    values = stability.measure_file(CASES / "ladder_sp.txt", "hi", f0=2e9)
    assert values["mu_min_hi"] == pytest.approx(1, abs=1e-9)


def test_lossless_line_section_has_mu_of_one():
    # 35 ohm line, 50 ohm ports
    theta = 2 * np.pi * FREQUENCY / 3e9
    ratio = 35 / 50
    denominator = 2 * np.cos(theta) + 1j * (ratio + 1 / ratio) * np.sin(theta)
    reflected = 1j * (ratio - 1 / ratio) * np.sin(theta) / denominator
    passed = 2 / denominator
    net = stability.network(FREQUENCY, reflected, passed, passed, reflected)
    assert np.allclose(stability.mu(net), 1, rtol=0, atol=1e-9)


def test_matched_attenuator():
    # Half the voltage each way, so mu = 1 / |S12 S21| = 4
    assert np.allclose(stability.mu(flat(0, 0.5, 0.5, 0)), 4, rtol=1e-12)
    six_db = 10 ** (-6 / 20)
    assert np.allclose(stability.mu(flat(0, six_db, six_db, 0)), 10 ** 0.6, rtol=1e-12)


def test_potentially_unstable_two_port():
    # mu = 1 / (0.5 + 0.8)
    assert np.allclose(stability.mu(flat(0, 0.4, 2, 0.5)), 1 / 1.3, rtol=1e-12)


def test_swapped_ports_give_the_port_one_value():
    # With S11 = 0.5 in the numerator, mu = 0.75 / (0.4 + 0.8)
    assert np.allclose(stability.mu(flat(0.5, 0.4, 2, 0)), 0.625, rtol=1e-12)


def test_unilateral_two_port():
    # mu = 1 / |S22| when S12 = 0
    assert np.allclose(stability.mu(flat(0.3j, 0, 3, 0.8)), 1.25, rtol=1e-12)
    assert np.allclose(stability.mu(flat(0.3j, 0, 3, -1.25)), 0.8, rtol=1e-12)


def test_mu_is_not_rollett_k():
    net = flat(0.5, 0.1, 2, 0.3 - 0.2j)
    assert not np.allclose(stability.mu(net), net.stability)


# Worst over frequency

@pytest.mark.parametrize("reverse", [False, True])
def test_least_mu_and_where(reverse):
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    passed = np.array([0.5, 0.8, 0.6, 0.4])
    if reverse:
        passed = passed[::-1]
    zero = np.zeros(4)
    values = stability.measure(stability.network(frequency, zero, passed, passed, zero), "lo", f0=1.95e9)
    assert values["mu_min_lo"] == pytest.approx(1 / 0.64, rel=1e-12)
    assert values["mu_min_lo_ghz"] == pytest.approx(3.0 if reverse else 2.0)


def test_gain_at_f0_is_interpolated_in_db():
    frequency = np.array([1.0e9, 1.9e9, 2.0e9, 3.0e9])
    s21 = 10 ** (np.array([25.0, 20.0, 18.0, 10.0]) / 20) * np.exp(1j * np.array([0, 1, 2, 3]))
    small = np.full(4, 0.01 + 0j)
    values = stability.measure(stability.network(frequency, small, small, s21, small), "hi")
    assert values["gain_hi_db"] == pytest.approx(19.0, abs=1e-9)


def test_f0_outside_the_sweep_fails():
    net = flat(0, 0.5, 0.5, 0, frequency=np.linspace(2e9, 10e9, 9))
    with pytest.raises(MeasureError, match="outside the sweep"):
        stability.measure(net, "hi")


# Files and command line

def test_network_read_from_ngspice_is_reciprocal():
    net = stability.read_network(CASES / "ladder_sp.txt")
    assert net.s.shape == (len(net.f), 2, 2)
    assert np.allclose(net.s[:, 0, 1], net.s[:, 1, 0], rtol=1e-6, atol=1e-9)


def test_real_columns_fail(tmp_path):
    path = tmp_path / "sp.txt"
    vectors = {name: np.full(3, 0.5) for name in stability.PARAMETERS}
    wrdata.write(path, "frequency", {"frequency": np.array([1e9, 2e9, 3e9]), **vectors})
    with pytest.raises(MeasureError, match="written as real"):
        stability.measure_file(path, "hi")


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "sp.txt"
    vectors = {name: np.full(3, 0.5 + 0j) for name in stability.PARAMETERS[:3]}
    wrdata.write(path, "frequency", {"frequency": np.array([1e9, 2e9, 3e9]), **vectors})
    with pytest.raises(MeasureError, match="no vector S_2_2"):
        stability.measure_file(path, "hi")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "sp_hi.txt"
    net = series_reactance()
    vectors = {name: net.s[:, row, column] for name, (row, column) in zip(stability.PARAMETERS, [(0, 0), (0, 1), (1, 0), (1, 1)])}
    wrdata.write(path, "frequency", {"frequency": FREQUENCY, **vectors}, digits=16)
    assert stability.main([str(path), "--label", "hi"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["mu_min_hi", "mu_min_hi_ghz", "gain_hi_db"]
    assert float(lines["mu_min_hi"]) == pytest.approx(1, abs=1e-6)
    expected = 20 * np.log10(abs(100 / (2j * np.pi * 1.95e9 * 4e-9 + 100)))
    assert float(lines["gain_hi_db"]) == pytest.approx(expected, abs=1e-3)
