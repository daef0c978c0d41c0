"""Ring-down of the response to a kick: how far a disturbance has decayed some nanoseconds on."""
import argparse
import sys

import numpy as np

from meas import MeasureError, command, signals, wrdata


def ringing(time, values, start, end):
    """Peak deviation from the straight line fitted over [start, end].

    The bias networks settle over hundreds of nanoseconds, so within a window of a few
    nanoseconds their tail is a straight line and only the ringing is left.
    """
    inside = (time >= start) & (time <= end)
    if inside.sum() < 8:
        raise MeasureError(f"fewer than 8 samples from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    slope, offset = np.polyfit(time[inside], values[inside], 1)
    return np.max(np.abs(values[inside] - (slope * time[inside] + offset)))


def measure(time, values, label, early, late, floor=1e-9):
    """Decay (dB) from the early window's peak ringing to the late window's."""
    if late[0] <= early[1]:
        raise MeasureError("the late window must start after the early one ends")
    slack = 0.5 * signals.sample_step(time)
    if time[0] > early[0] + slack or time[-1] < late[1] - slack:
        raise MeasureError(f"the record spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                           f"short of the windows {early[0] * 1e9:.4g} to {late[1] * 1e9:.4g} ns")
    first = ringing(time, values, *early)
    last = ringing(time, values, *late)
    if first < 1e-6:
        raise MeasureError(f"{label}: the kick gave {first * 1e6:.3g} uV of ringing, so it did not reach the amplifier")
    return {f"ringdown_{label}_db": 20 * np.log10(first / max(last, floor)),
            f"ring_{label}_mv": first * 1e3}


def measure_file(path, early, late):
    data = wrdata.read(path, ["vout", "vin"])
    values = {}
    for name, label in (("vout", "out"), ("vin", "in")):
        values.update(measure(data["time"], data[name], label, early, late))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.kick", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--early", type=signals.parse_times, required=True, help="window, as 1.2n,3n")
    parser.add_argument("--late", type=signals.parse_times, required=True, help="window, as 15n,21n")
    args = parser.parse_args(argv)
    for window in (args.early, args.late):
        if len(window) != 2 or window[1] <= window[0]:
            parser.error("a window is two times, the second after the first")
    return command("meas.kick", lambda: measure_file(args.file, args.early, args.late))


if __name__ == "__main__":
    sys.exit(main())
