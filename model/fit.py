"""Fit of the PA model's static AM-AM/AM-PM and its bias term to transistor records."""
import numpy as np

from meas import MeasureError, signals

DEGREE = 8
Z0 = 50.0

# the least lag of the envelope behind the drive (dB) from which the bias term is fitted
LEAST_LAG_DB = 1.0


def dbm(amplitude):
    """Power in dBm of a peak envelope amplitude on 50 ohm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * Z0) / 1e-3)


def steps(time, vs, vout, count, step_time, periods=10, f0=signals.F0):
    """Incident and output envelopes (complex peak volts) at the end of every step.

    The incident wave is half the source's open-circuit voltage.
    """
    sample = signals.sample_step(time)
    ends = step_time * np.arange(1, count + 1) - sample
    starts = ends - periods / f0
    incident = signals.phasor(time, vs, f0, starts, ends) / 2
    output = signals.phasor(time, vout, f0, starts, ends)
    if np.any(np.abs(incident) <= 0) or np.any(np.abs(output) <= 0):
        raise MeasureError("a step carries no carrier at the source or at the load")
    return incident, output


def periods(time, vs, vout, f0=signals.F0):
    """Incident and output envelopes over every whole carrier period, and the periods' centres."""
    count = signals.whole_periods(time[-1] - time[0], f0)
    starts = time[0] + np.arange(count) / f0
    ends = starts + 1 / f0
    incident = signals.phasor(time, vs, f0, starts, ends) / 2
    output = signals.phasor(time, vout, f0, starts, ends)
    return (starts + ends) / 2, incident, output


def gain_phase(incident, output):
    """Gain (dB) and phase (deg, unwrapped in the order given) of output over incident."""
    ratio = output / incident
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(ratio)))


def scaled(power, low, high):
    return (np.clip(power, low, high) - (high + low) / 2) / ((high - low) / 2)


def static(power, gain_db, phase_deg, degree=DEGREE):
    """Least-squares polynomials of gain and phase in the scaled drive, over the drives given."""
    power = np.asarray(power, float)
    if power.size < degree + 3:
        raise MeasureError(f"{power.size} drive levels cannot fit a polynomial of degree {degree} with any check")
    order = np.argsort(power)
    power, gain_db = power[order], np.asarray(gain_db, float)[order]
    # Unwrap again in drive order, because the levels may come from interleaved runs.
    phase_deg = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, float)[order])))

    low, high = power[0], power[-1]
    s = scaled(power, low, high)
    matrix = np.vander(s, degree + 1, increasing=True)
    gain = np.linalg.lstsq(matrix, gain_db, rcond=None)[0]
    phase = np.linalg.lstsq(matrix, phase_deg, rcond=None)[0]
    return {"p_low": low, "p_high": high, "g": gain, "q": phase}


def static_response(model, power):
    """Gain (dB) and phase (deg) of the static part at the drives given (dBm)."""
    s = scaled(np.asarray(power, float), model["p_low"], model["p_high"])
    return np.polynomial.polynomial.polyval(s, model["g"]), np.polynomial.polynomial.polyval(s, model["q"])


def envelope(time, amplitude, corner_hz):
    """The model's envelope: amplitude through one pole, exact for a piecewise-linear amplitude."""
    tau = 1 / (2 * np.pi * corner_hz)
    state = np.empty_like(amplitude)
    state[0] = amplitude[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / tau)
        slope = (amplitude[index] - amplitude[index - 1]) / step
        # first-order hold: the input ramps linearly between samples
        state[index] = (amplitude[index] - slope * tau) + (state[index - 1] - amplitude[index - 1] + slope * tau) * decay
    return state


def lag_terms(model, power, envelope_power):
    """Lag (dB) of the clamped envelope behind the clamped drive, and the scaled drive."""
    low, high = model["p_low"], model["p_high"]
    lag = np.clip(envelope_power, low, high) - np.clip(power, low, high)
    return lag, scaled(power, low, high)


def bias(model, power, envelope_power, gain_db, phase_deg):
    """Least-squares bias coefficients from records where the envelope lags the drive.

    gain_db and phase_deg are the transistors'. Their difference from the static part is fitted
    as lag * (k0 + k1 s + k2 s^2). Phase is compared modulo 360 degrees.
    """
    lag, s = lag_terms(model, power, envelope_power)
    if np.max(np.abs(lag)) < LEAST_LAG_DB:
        raise MeasureError(f"the envelope lags the drive by at most {np.max(np.abs(lag)):.3g} dB, too little to fit the bias term")
    static_gain, static_phase = static_response(model, power)
    phase_error = (np.asarray(phase_deg) - static_phase + 180) % 360 - 180
    matrix = np.column_stack([lag, lag * s, lag * s * s])
    kg = np.linalg.lstsq(matrix, np.asarray(gain_db) - static_gain, rcond=None)[0]
    kq = np.linalg.lstsq(matrix, phase_error, rcond=None)[0]
    return {"kg": kg, "kq": kq}


def response(model, power, envelope_power=None):
    """Gain (dB) and phase (deg) of the whole model; the envelope defaults to the settled one."""
    gain, phase = static_response(model, power)
    if envelope_power is not None and "kg" in model:
        lag, s = lag_terms(model, power, envelope_power)
        gain = gain + lag * np.polynomial.polynomial.polyval(s, model["kg"])
        phase = phase + lag * np.polynomial.polynomial.polyval(s, model["kq"])
    return gain, phase


def card(name, model, corner_hz):
    """The ngspice .model line of one range."""
    fields = {"fc": corner_hz, "p_low": model["p_low"], "p_high": model["p_high"]}
    fields.update({f"g{k}": value for k, value in enumerate(model["g"])})
    fields.update({f"q{k}": value for k, value in enumerate(model["q"])})
    if "kg" in model:
        fields.update({f"kg{k}": value for k, value in enumerate(model["kg"])})
        fields.update({f"kq{k}": value for k, value in enumerate(model["kq"])})
    text = " ".join(f"{key}={value:.10g}" for key, value in fields.items())
    return f".model {name} oshtide_pa {text}"
