"""Adjacent-channel leakage of a periodic complex-baseband record."""
import numpy as np

from meas import MeasureError

CHANNEL = 3.84e6
OFFSET = 5e6


def channel_power(spectrum, frequency, centre, bandwidth):
    inside = np.abs(frequency - centre) <= bandwidth / 2
    return np.sum(np.abs(spectrum[inside]) ** 2)


def measure(envelope, sample_rate, offset=OFFSET, bandwidth=CHANNEL):
    """ACLR (dB) on each side and the worse one, from the power in each channel.

    The record must hold whole periods of the signal, because no window is applied.
    """
    envelope = np.asarray(envelope)
    if envelope.ndim != 1 or envelope.size < 64 or not np.iscomplexobj(envelope):
        raise MeasureError("the ACLR needs a one-dimensional complex record of at least 64 samples")
    if not np.all(np.isfinite(envelope)):
        raise MeasureError("the record holds a sample that is not finite")
    if offset + bandwidth / 2 > sample_rate / 2:
        raise MeasureError(f"the adjacent channel reaches past {sample_rate / 2 / 1e6:.4g} MHz, half the sample rate")

    spectrum = np.fft.fft(envelope)
    frequency = np.fft.fftfreq(envelope.size, 1 / sample_rate)
    main = channel_power(spectrum, frequency, 0, bandwidth)
    if main <= 0:
        raise MeasureError("the main channel holds no power")
    floor = main * 1e-30
    lower = max(channel_power(spectrum, frequency, -offset, bandwidth), floor)
    upper = max(channel_power(spectrum, frequency, offset, bandwidth), floor)
    values = {
        "aclr_lower_db": 10 * np.log10(main / lower),
        "aclr_upper_db": 10 * np.log10(main / upper),
    }
    values["aclr_db"] = min(values["aclr_lower_db"], values["aclr_upper_db"])
    return values


def spectrum_db(envelope, sample_rate, resolution=30e3):
    """Power spectrum in dB per resolution bandwidth, relative to the record's total power."""
    envelope = np.asarray(envelope)
    spectrum = np.abs(np.fft.fftshift(np.fft.fft(envelope))) ** 2
    frequency = np.fft.fftshift(np.fft.fftfreq(envelope.size, 1 / sample_rate))
    bins = max(1, int(round(resolution / (sample_rate / envelope.size))))
    kernel = np.ones(bins)
    smoothed = np.convolve(spectrum, kernel, mode="same")
    return frequency, 10 * np.log10(np.maximum(smoothed, 1e-300) / np.sum(spectrum))
