"""Range-switch settling and gain of the whole IP from one transient."""
import argparse
import sys

import numpy as np

from meas import MeasureError, command, signals, wrdata

RANGES = ("hi", "lo")
FINAL = 100e-9


def window_figures(time, source, output, edge, window, tol_db=0.5, f0=signals.F0):
    """Settling time (s) and gain (dB) of the window starting at edge."""
    period = 1 / f0
    sample = signals.sample_step(time)

    # Periods stop a sample short of the next edge, which may already show the new range.
    count = signals.whole_periods(window - sample, f0)
    tail = signals.whole_periods(FINAL, f0)
    if count < tail:
        raise MeasureError(f"a {window * 1e9:.4g} ns window is shorter than the {FINAL * 1e9:.4g} ns final span")
    starts = edge + period * np.arange(count)
    amplitude = np.abs(signals.phasor(time, output, f0, starts, starts + period))

    final = np.mean(amplitude[-tail:])
    if np.min(amplitude[-tail:]) <= 0:
        raise MeasureError(f"no carrier at vout at the end of the window from {edge * 1e9:.6g} ns")
    spread = 20 * np.log10(np.max(amplitude[-tail:]) / np.min(amplitude[-tail:]))
    if spread > 0.1:
        raise MeasureError(
            f"the window from {edge * 1e9:.6g} ns has not settled ({spread:.3g} dB over its last {FINAL * 1e9:.4g} ns)"
        )

    outside = np.nonzero(np.abs(20 * np.log10(amplitude / final)) > tol_db)[0]
    settle = period * (outside[-1] + 1) if outside.size else 0.0

    span = (starts[-tail], starts[-1] + period)
    vout = np.abs(signals.phasor(time, output, f0, *span))[0]
    vs = np.abs(signals.phasor(time, source, f0, *span))[0]
    if vs <= 0:
        raise MeasureError(f"no carrier at vs at the end of the window from {edge * 1e9:.6g} ns")
    gain = 10 * np.log10((vout**2 / (2 * 50)) / (vs**2 / (8 * 50)))
    return settle, gain


def measure(time, source, output, edges, window, ranges, tol_db=0.5, f0=signals.F0):
    if len(ranges) != len(edges):
        raise MeasureError(f"{len(edges)} edges but {len(ranges)} ranges")
    unknown = sorted(set(ranges) - set(RANGES))
    if unknown:
        raise MeasureError(f"unknown range {', '.join(unknown)} (use hi or lo)")
    if "hi" not in ranges:
        raise MeasureError("no high-range window, so there is no gain_hi_db")
    if np.any(np.diff(edges) < window * (1 - 1e-9)):
        raise MeasureError(f"the edges must rise by at least the {window * 1e9:.4g} ns window")

    settles, gains = [], {}
    for number, (edge, selected) in enumerate(zip(edges, ranges), start=1):
        try:
            settle, gain = window_figures(time, source, output, edge, window, tol_db, f0)
        except MeasureError as error:
            raise MeasureError(f"window {number}: {error}") from None
        settles.append(settle)
        gains[selected] = gain

    values = {"settle_ns": 1e9 * max(settles)}
    for number, settle in enumerate(settles, start=1):
        values[f"settle_edge_{number}_ns"] = 1e9 * settle
    for selected in RANGES:
        if selected in gains:
            values[f"gain_{selected}_db"] = gains[selected]
    return values


def measure_file(path, edges, window, ranges, tol_db=0.5, f0=signals.F0):
    data = wrdata.read(path, ["vs", "vout"])
    return measure(data["time"], data["vs"], data["vout"], edges, window, ranges, tol_db, f0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.top", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--edges", type=signals.parse_times, required=True, help="edge times, as 0,2u,4u")
    parser.add_argument("--window", type=signals.parse_time, required=True)
    parser.add_argument("--ranges", required=True, help="range of each window, as hi,lo,hi")
    parser.add_argument("--tol-db", type=float, default=0.5)
    parser.add_argument("--f0", type=float, default=signals.F0)
    args = parser.parse_args(argv)
    ranges = args.ranges.split(",")
    return command("meas.top", lambda: measure_file(args.file, args.edges, args.window, ranges, args.tol_db, args.f0))


if __name__ == "__main__":
    sys.exit(main())
