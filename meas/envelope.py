"""Corner and overshoot of the adaptive-bias envelope path at pa_gate."""
import argparse
import sys

import numpy as np

from meas import MeasureError, command, signals, wrdata

BEFORE = 5e-9
SETTLED = 1e-3


def edge_response(time, gate, edge, window, f0=signals.F0):
    """Corner (MHz), overshoot (%) and step (V) of the per-period mean of gate after one edge."""
    period = 1 / f0
    sample = signals.sample_step(time)

    # Whole periods only, because a part period leaves some carrier in the mean.
    # The last one stops a sample short of the edge.
    before = whole_periods_or_fail(BEFORE, f0, "before the edge")
    initial = signals.mean(time, gate, edge - sample - before * period, edge - sample)[0]

    count = whole_periods_or_fail(window - sample, f0, "in the window")
    starts = edge + period * np.arange(count)
    means = signals.mean(time, gate, starts, starts + period)
    settled = starts >= edge + 0.8 * window
    if not settled.any():
        raise MeasureError(f"the last 20 % of a {window * 1e9:.4g} ns window holds no whole carrier period")
    final = np.mean(means[settled])
    first, second = np.array_split(means[settled], 2)
    drift = abs(np.mean(second) - np.mean(first))

    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError(f"no step seen at the edge at {edge * 1e9:.6g} ns ({step * 1e3:.3g} mV)")
    # The final value is an average of periods inside the window, so the 90 % point is
    # always reached somewhere. An unsettled tail shortens the rise and overstates the
    # corner instead (by 1 % for a one-pole window of 7 time constants), so check it.
    if drift > SETTLED * abs(step):
        raise MeasureError(
            f"the edge at {edge * 1e9:.6g} ns has not settled (the two halves of the last 20 % of the window "
            f"differ by {100 * drift / abs(step):.3g} % of the step), so lengthen the window"
        )
    progress = np.concatenate(([0.0], (means - initial) / step))
    centres = np.concatenate(([edge - period / 2], starts + period / 2))

    rise, index = crossing(centres, progress, 0.1, 1)
    end = None if rise is None else crossing(centres, progress, 0.9, index)[0]
    if end is None:
        raise MeasureError(f"the per-period mean of the edge at {edge * 1e9:.6g} ns never reaches 90 % of its step")
    return {
        "corner_mhz": np.log(9) / (2 * np.pi * (end - rise)) / 1e6,
        "overshoot_pct": max(0.0, 100 * (np.max(progress) - 1)),
        "step_v": step,
    }


def crossing(times, progress, level, first):
    """Time and index where progress first reaches level at or after index first (>= 1).

    The time is None when the level is never reached.
    """
    above = np.nonzero(progress[first:] >= level)[0]
    if above.size == 0:
        return None, None
    index = first + int(above[0])
    fraction = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1]), index


def whole_periods_or_fail(duration, f0, where):
    count = signals.whole_periods(duration, f0)
    if count < 1:
        raise MeasureError(f"no whole carrier period fits {where}")
    return count


def measure(time, gate, edges, window, f0=signals.F0):
    if np.any(np.diff(edges) < window * (1 - 1e-9)):
        raise MeasureError(f"the edges must rise by at least the {window * 1e9:.4g} ns window")
    responses = [edge_response(time, gate, edge, window, f0) for edge in edges]
    values = {
        "corner_mhz": min(response["corner_mhz"] for response in responses),
        "overshoot_pct": max(response["overshoot_pct"] for response in responses),
    }
    for number, response in enumerate(responses, start=1):
        values[f"corner_edge_{number}_mhz"] = response["corner_mhz"]
    return values


def measure_file(path, edges, window, f0=signals.F0):
    data = wrdata.read(path, ["vg"])
    return measure(data["time"], data["vg"], edges, window, f0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.envelope", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--edges", type=signals.parse_times, required=True, help="edge times, as 200n,500n")
    parser.add_argument("--window", type=signals.parse_time, required=True)
    parser.add_argument("--f0", type=float, default=signals.F0)
    args = parser.parse_args(argv)
    return command("meas.envelope", lambda: measure_file(args.file, args.edges, args.window, args.f0))


if __name__ == "__main__":
    sys.exit(main())
