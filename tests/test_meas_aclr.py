"""ACLR on records with a known answer: clean QPSK, a memoryless cubic, and lone tones."""
import numpy as np
import pytest

from meas import MeasureError, aclr
from model import qpsk

RATE = 8 * 3.84e6
SAMPLES = 20480


def tones(amplitudes, frequencies):
    time = np.arange(SAMPLES) / RATE
    return sum(a * np.exp(2j * np.pi * f * time) for a, f in zip(amplitudes, frequencies))


def bin_frequency(hz):
    # whole bins, so that the record holds whole periods of every tone
    return round(hz * SAMPLES / RATE) * RATE / SAMPLES


def test_clean_qpsk_has_no_leakage():
    shaped, _ = qpsk.record(2560, 7)
    assert aclr.measure(shaped, RATE)["aclr_db"] > 100


def test_cubic_two_tone():
    # y = x + c |x|^2 x on two tones at -+1.5 MHz puts third-order products at -+4.5 MHz
    a, c = 0.3, -0.4
    f = bin_frequency(1.5e6)
    x = tones([a, a], [-f, f])
    y = x + c * np.abs(x) ** 2 * x
    expected = 10 * np.log10(2 * (1 + 3 * c * a**2) ** 2 / (c**2 * a**4))
    values = aclr.measure(y, RATE)
    assert values["aclr_lower_db"] == pytest.approx(expected, abs=1e-6)
    assert values["aclr_upper_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_worse_side_is_picked(lower, upper):
    offset = bin_frequency(5e6)
    x = tones([1, lower, upper], [0, -offset, offset])
    values = aclr.measure(x, RATE)
    assert values["aclr_lower_db"] == pytest.approx(-20 * np.log10(lower))
    assert values["aclr_upper_db"] == pytest.approx(-20 * np.log10(upper))
    assert values["aclr_db"] == pytest.approx(-20 * np.log10(max(lower, upper)))


def test_tone_outside_both_channels_is_ignored():
    x = tones([1, 0.5, 0.01], [0, bin_frequency(2.5e6), bin_frequency(5e6)])
    assert aclr.measure(x, RATE)["aclr_upper_db"] == pytest.approx(10 * np.log10(1 / 1e-4))


@pytest.mark.parametrize("record", [
    np.ones(SAMPLES),                                   # real, not an envelope
    np.ones(10, complex),                               # too short
    np.full(SAMPLES, np.nan, complex),                  # garbled
    np.zeros(SAMPLES, complex),                         # no power
])
def test_bad_records_fail(record):
    with pytest.raises(MeasureError):
        aclr.measure(record, RATE)


def test_channel_past_nyquist_fails():
    with pytest.raises(MeasureError):
        aclr.measure(tones([1], [0]), 12e6)
