"""The QPSK record: unit power, periodic, seeded, and free of intersymbol interference."""
import numpy as np
import pytest

from meas import MeasureError
from model import qpsk


def test_record_is_seeded_and_unit_power():
    first, sent = qpsk.record(512, 11)
    again, _ = qpsk.record(512, 11)
    other, _ = qpsk.record(512, 12)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.mean(np.abs(first) ** 2) == pytest.approx(1)
    assert sent.size == 512 and set(np.round(sent * np.sqrt(2)).tolist()) <= {1 + 1j, 1 - 1j, -1 + 1j, -1 - 1j}


def test_matched_filter_recovers_every_chip():
    shaped, sent = qpsk.record(1024, 5, oversample=8)
    frequency = np.fft.fftfreq(shaped.size, 1 / (8 * qpsk.CHIP_RATE))
    matched = np.fft.ifft(np.fft.fft(shaped) * qpsk.rrc_response(frequency))[::8]
    # a raised-cosine pulse is zero at every other chip, so the chips come back exactly
    ratio = matched / sent
    assert np.allclose(ratio, ratio[0], rtol=1e-9)


def test_spectrum_stays_inside_the_rolloff():
    shaped, _ = qpsk.record(1024, 5)
    power = np.abs(np.fft.fft(shaped)) ** 2
    frequency = np.fft.fftfreq(shaped.size, 1 / (8 * qpsk.CHIP_RATE))
    outside = np.abs(frequency) > (1 + qpsk.ROLLOFF) * qpsk.CHIP_RATE / 2
    assert power[outside].sum() < 1e-20 * power.sum()
    inside = np.abs(frequency) < (1 - qpsk.ROLLOFF) * qpsk.CHIP_RATE / 2
    # the flat part of a raised-cosine spectrum holds 1 - rolloff of its power
    assert power[inside].sum() / power.sum() == pytest.approx(1 - qpsk.ROLLOFF, abs=0.03)


def test_too_short_fails():
    with pytest.raises(MeasureError):
        qpsk.record(8, 1)
