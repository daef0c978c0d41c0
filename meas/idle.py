"""Quiescent supply power from a transient with no drive."""
import argparse
import sys

from meas import MeasureError, command, signals, wrdata


def measure(time, data, start, supplies=signals.SUPPLIES):
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"--from {start:.6g} s lies outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)")
    power, _ = signals.supply_draw(time, data, supplies, start, time[-1])
    return {"p_lo_mw": 1e3 * power[0]}


def measure_file(path, start, supplies=signals.SUPPLIES):
    data = wrdata.read(path, signals.supply_names(supplies))
    return measure(data["time"], data, start, supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.idle", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--from", dest="start", type=signals.parse_time, required=True)
    parser.add_argument("--supplies", default=",".join(signals.SUPPLIES))
    args = parser.parse_args(argv)
    return command("meas.idle", lambda: measure_file(args.file, args.start, args.supplies.split(",")))


if __name__ == "__main__":
    sys.exit(main())
