"""The carrier demodulation of model/transistor_qpsk.py, on a made-up modulated carrier."""
import numpy as np
import pytest

from meas import MeasureError, signals
from model import transistor_qpsk


def test_baseband_recovers_a_slow_envelope():
    # a carrier at 64 points a period, its amplitude and phase moved by a 10 MHz tone
    step = 1 / (64 * signals.F0)
    time = np.arange(0, 400e-9, step)
    envelope = (0.3 + 0.1 * np.cos(2 * np.pi * 10e6 * time)) * np.exp(0.5j * np.sin(2 * np.pi * 10e6 * time))
    carrier = np.real(envelope * np.exp(2j * np.pi * signals.F0 * time))
    starts = np.linspace(20e-9, 380e-9, 97)
    recovered = transistor_qpsk.baseband(time, carrier, starts)
    expected = np.interp(starts, time, envelope.real) + 1j * np.interp(starts, time, envelope.imag)
    # a period's phasor averages the envelope over 0.5 ns, where it moves by at most 0.2 %
    assert np.max(np.abs(recovered - expected)) < 2e-3


def test_baseband_refuses_samples_past_the_record():
    time = np.arange(0, 10e-9, 1 / (64 * signals.F0))
    with pytest.raises(MeasureError, match="past the transient"):
        transistor_qpsk.baseband(time, np.cos(2 * np.pi * signals.F0 * time), np.array([1e-9, 12e-9]))
