"""Seeded QPSK at 3.84 Mcps, root-raised-cosine shaped, as one period of a periodic record."""
import numpy as np

from meas import MeasureError

CHIP_RATE = 3.84e6
ROLLOFF = 0.22


def rrc_response(frequency, chip_rate=CHIP_RATE, rolloff=ROLLOFF):
    """Root-raised-cosine amplitude response, 1 in the pass band."""
    edge_low = (1 - rolloff) * chip_rate / 2
    edge_high = (1 + rolloff) * chip_rate / 2
    magnitude = np.abs(frequency)
    response = np.zeros_like(magnitude, dtype=float)
    response[magnitude <= edge_low] = 1
    slope = (magnitude > edge_low) & (magnitude < edge_high)
    response[slope] = np.sqrt(0.5 * (1 + np.cos(np.pi / (rolloff * chip_rate) * (magnitude[slope] - edge_low))))
    return response


def symbols(chips, seed):
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(chips, 2))
    return ((1 - 2 * bits[:, 0]) + 1j * (1 - 2 * bits[:, 1])) / np.sqrt(2)


def record(chips, seed, oversample=8, chip_rate=CHIP_RATE, rolloff=ROLLOFF):
    """Complex envelope of unit mean power, oversample samples a chip, and the chips sent.

    The shaping filter is applied in the frequency domain over the whole record, so the
    record is exactly periodic and its spectrum has no truncation sidelobes.
    """
    if chips < 16 or oversample < 4:
        raise MeasureError(f"{chips} chips at {oversample} samples a chip are too few for a QPSK record")
    sent = symbols(chips, seed)
    impulses = np.zeros(chips * oversample, complex)
    impulses[::oversample] = sent
    frequency = np.fft.fftfreq(impulses.size, 1 / (oversample * chip_rate))
    shaped = np.fft.ifft(np.fft.fft(impulses) * rrc_response(frequency, chip_rate, rolloff))
    return shaped / np.sqrt(np.mean(np.abs(shaped) ** 2)), sent
