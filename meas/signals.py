"""Window integrals, carrier phasors and supply draw shared by the measurements."""
import argparse
import re

import numpy as np

from meas import MeasureError

F0 = 1.95e9
SUPPLIES = ("drv", "pa", "bias")


def integral(time, values, starts, ends):
    """Integral of the piecewise-linear interpolant of values over each [start, end]."""
    return _antiderivative(time, values, ends) - _antiderivative(time, values, starts)


def mean(time, values, starts, ends):
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    return integral(time, values, starts, ends) / (ends - starts)


def phasor(time, values, f0, starts, ends):
    """Peak phasor at f0 over each window, phase referred to t = 0.

    This is the trapezoid rule on the samples, so over a window that holds whole
    periods and starts and ends on samples it is exactly the single-bin DFT.
    """
    rotated = values * np.exp(-2j * np.pi * f0 * time)
    return 2 * mean(time, rotated, starts, ends)


def whole_periods(duration, f0):
    # Guard the floor against 195 periods coming out as 194.9999999.
    return int(np.floor(duration * f0 + 1e-6))


def sample_step(time):
    return (time[-1] - time[0]) / (len(time) - 1)


def supply_names(supplies):
    return [name for supply in supplies for name in (f"v_{supply}", f"i_{supply}")]


def supply_draw(time, data, supplies, starts, ends):
    """Total DC power (W) and total current (A) drawn by the IP in each window."""
    powers = np.array([mean(time, data[f"v_{supply}"] * data[f"i_{supply}"], starts, ends) for supply in supplies])
    currents = np.array([mean(time, data[f"i_{supply}"], starts, ends) for supply in supplies])
    total = powers.sum(axis=0)

    if np.any(total <= 0):
        raise MeasureError(f"the DC power drawn is {total.min():.6g} W, not positive, so a supply current may have the wrong sign")
    # A small negative draw can be numerical on a pin that carries almost no current.
    for supply, power in zip(supplies, powers):
        if np.any(power < -1e-3 * total):
            raise MeasureError(f"supply {supply} delivers {-power.min():.6g} W back, so i_{supply} has the wrong sign")
    return total, currents.sum(axis=0)


def parse_time(text):
    """Seconds from a number with an optional SPICE scale (150n, 150ns, 1.5e-7)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]


def parse_times(text):
    return [parse_time(item) for item in text.split(",")]


def _antiderivative(time, values, points):
    points = np.atleast_1d(np.asarray(points, float))
    slack = 0.1 * (time[1] - time[0])
    if np.any(points < time[0] - slack) or np.any(points > time[-1] + slack):
        raise MeasureError(
            f"a window ({points.min():.6g} s to {points.max():.6g} s) runs outside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    points = np.clip(points, time[0], time[-1])

    widths = np.diff(time)
    running = np.concatenate(([0], np.cumsum((values[1:] + values[:-1]) * widths / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    slope = (values[index + 1] - values[index]) / widths[index]
    return running[index] + values[index] * offset + slope * offset**2 / 2
