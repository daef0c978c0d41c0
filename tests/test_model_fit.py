"""Fit of the PA model on made-up AM-AM/AM-PM curves and envelope records with a known answer."""
import numpy as np
import pytest

from meas import MeasureError
from model import bench, fit


def made_up(power):
    # gain expands by 2 dB and then compresses; phase swings by about 20 degrees
    s = (power + 9) / 14
    return 22 + 1.5 * s - 1.2 * s**2 - 0.8 * s**3, 175 - 6 * s - 9 * s**2 + 2 * s**4


def test_static_fit_recovers_a_polynomial_between_its_levels():
    levels = np.arange(-23, 5.5, 1.0)
    fitted = np.setdiff1d(levels, levels[8:18:2])
    model = fit.static(fitted, *made_up(fitted))
    gain, phase = fit.static_response(model, levels)
    true_gain, true_phase = made_up(levels)
    assert np.max(np.abs(gain - true_gain)) < 1e-9
    assert np.max(np.abs(phase - true_phase)) < 1e-8


def test_static_fit_unwraps_phase_across_interleaved_levels():
    levels = np.arange(-23, 5.5, 1.0)
    gain, phase = made_up(levels)
    wrapped = (phase + 180) % 360 - 180
    order = np.r_[np.arange(0, levels.size, 2), np.arange(1, levels.size, 2)]
    model = fit.static(levels[order], gain[order], wrapped[order])
    assert np.max(np.abs(fit.static_response(model, levels)[1] - phase)) % 360 < 1e-8


def test_static_fit_needs_enough_levels():
    levels = np.arange(6.0)
    with pytest.raises(MeasureError):
        fit.static(levels, *made_up(levels))


def test_envelope_follows_one_pole():
    corner = 30e6
    time = np.linspace(0, 60e-9, 6001)
    amplitude = np.where(time < 10e-9, 0.1, 0.5)
    amplitude[(time >= 10e-9) & (time < 10e-9 + 1e-11)] = 0.1
    state = fit.envelope(time, amplitude, corner)
    tau = 1 / (2 * np.pi * corner)
    after = time >= 10.01e-9
    expected = 0.5 - 0.4 * np.exp(-(time[after] - 10.01e-9) / tau)
    assert np.max(np.abs(state[after] - expected)) < 2e-3
    assert state[time < 10e-9] == pytest.approx(0.1)


def test_bias_fit_recovers_its_coefficients():
    model = fit.static(np.arange(-23, 5.5, 1.0), *made_up(np.arange(-23, 5.5, 1.0)))
    power = np.tile([-20.0, -12.0, -6.0, 0.0], 20)
    envelope_power = power + np.repeat(np.linspace(-8, 8, 20), 4)
    true = {"kg": np.array([0.1, -0.3, -0.2]), "kq": np.array([-0.1, -0.9, 0.25])}
    gain, phase = fit.response({**model, **true}, power, envelope_power)
    found = fit.bias(model, power, envelope_power, gain, phase)
    assert np.allclose(found["kg"], true["kg"]) and np.allclose(found["kq"], true["kq"])


def test_bias_fit_needs_a_lag():
    levels = np.arange(-23, 5.5, 1.0)
    model = fit.static(levels, *made_up(levels))
    with pytest.raises(MeasureError):
        fit.bias(model, levels, levels + 0.1, *made_up(levels))


@pytest.mark.parametrize("pin, expected", [(-8.3, [3, 4, 5, 6, 7]), (-7.0, [4, 5, 6, 7, 8])])
def test_compared_levels_are_the_last_five_up_to_p1db(pin, expected):
    power = -23 + 2 * np.arange(14.0)
    assert bench.held_out(power, pin).tolist() == expected


def test_too_few_compared_levels_fail():
    with pytest.raises(MeasureError):
        bench.held_out(-23 + 2 * np.arange(14.0), -16)


def test_envelope_schedule_and_time_since_edge():
    schedule = bench.envelope_schedule((-25, -9, -7, -17), 120e-9)
    assert schedule[:3] == [(0.0, -25), (40e-9, -25), (41e-9, -9)]
    assert [level for _, level in schedule[-2:]] == [-17, -7]
    assert schedule[-1][0] == pytest.approx(521e-9)
    since = bench.since_edge([10e-9, 45e-9, 170e-9], bench.edges(120e-9))
    assert since[0] < 0 and since[1] == pytest.approx(5e-9) and since[2] == pytest.approx(10e-9)


def test_drive_schedule_steps_two_db_every_40_ns():
    schedule = bench.drive_schedule(-27, 16)
    assert schedule[0] == (0.0, -27)
    assert schedule[1] == (40e-9, -27) and schedule[2][0] == pytest.approx(41e-9) and schedule[2][1] == -25
    assert schedule[-1][0] == pytest.approx(15 * 40e-9 + 1e-9) and schedule[-1][1] == 3
