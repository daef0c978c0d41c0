"""Output P1dB, PAE and small-signal gain from a stepped-drive transient."""
import argparse
import sys

import numpy as np

from meas import MeasureError, command, signals, stress, wrdata


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def step_table(time, data, steps, step_time, periods=10, f0=signals.F0, supplies=signals.SUPPLIES):
    """Per-step powers over the last `periods` carrier periods of every step."""
    sample = signals.sample_step(time)
    span = periods / f0
    if span > step_time - sample:
        raise MeasureError(f"{periods} carrier periods ({span * 1e9:.4g} ns) do not fit in a {step_time * 1e9:.4g} ns step")

    # End one sample early, because the sample on the boundary may already carry the next amplitude.
    ends = step_time * np.arange(1, steps + 1) - sample
    starts = ends - span
    source = np.abs(signals.phasor(time, data["vs"], f0, starts, ends))
    output = np.abs(signals.phasor(time, data["vout"], f0, starts, ends))

    rising = np.diff(source) > 0
    if not rising.all():
        step = int(np.argmin(rising)) + 1
        raise MeasureError(
            f"the source amplitude does not rise at step {step} counting from 0 "
            f"({source[step - 1]:.6g} V then {source[step]:.6g} V)"
        )
    if np.any(output <= 0):
        raise MeasureError("vout carries no carrier in some step")

    available = source**2 / (8 * 50)
    delivered = output**2 / (2 * 50)
    power, current = signals.supply_draw(time, data, supplies, starts, ends)
    return {
        "starts": starts,
        "ends": ends,
        "pavs_w": available,
        "pout_w": delivered,
        "pin_dbm": dbm(available),
        "pout_dbm": dbm(delivered),
        "gain_db": 10 * np.log10(delivered / available),
        "pdc_w": power,
        "idd_a": current,
    }


def compression(pin_dbm, gain_db):
    """Return (input power, gain, step) where the gain first sits 1 dB below the best gain so far.

    The point is interpolated linearly in dB between the last step above the
    threshold and the first step at or below it.
    """
    reference = np.maximum.accumulate(gain_db)
    compressed = np.nonzero(gain_db <= reference - 1)[0]
    if compressed.size == 0:
        raise MeasureError(f"the gain never drops 1 dB below its peak of {reference[-1]:.4g} dB, so the sweep is too short")
    step = int(compressed[0])
    threshold = reference[step] - 1
    fraction = (gain_db[step - 1] - threshold) / (gain_db[step - 1] - gain_db[step])
    return pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1]), threshold, step


def back_off(pin_dbm, pout_dbm, target_dbm):
    """Input power where the output first reaches target_dbm, interpolated in dB."""
    reached = np.nonzero(pout_dbm >= target_dbm)[0]
    if reached.size == 0:
        raise MeasureError(f"the output never reaches {target_dbm:.4g} dBm")
    if reached[0] == 0 and pout_dbm[0] > target_dbm:
        raise MeasureError(f"an output of {target_dbm:.4g} dBm lies below the first step ({pout_dbm[0]:.4g} dBm)")
    step = int(reached[0])
    if step == 0:
        return pin_dbm[0]
    fraction = (target_dbm - pout_dbm[step - 1]) / (pout_dbm[step] - pout_dbm[step - 1])
    return pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])


def efficiency(table, pin_dbm, pout_dbm):
    """PAE in percent at a point between steps.

    Pout and Pin are the point's own dB values, while the DC power is interpolated
    linearly in watts against Pin in dBm.
    """
    dc = np.interp(pin_dbm, table["pin_dbm"], table["pdc_w"])
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) * 1e-3 / dc


def measure(time, data, steps, step_time, periods=10, f0=signals.F0, supplies=signals.SUPPLIES, loss=None):
    table = step_table(time, data, steps, step_time, periods, f0, supplies)
    pin, gain, step = compression(table["pin_dbm"], table["gain_db"])
    output = pin + gain
    pin_backed = back_off(table["pin_dbm"], table["pout_dbm"], output - 6)

    values = {
        "op1db_dbm": output,
        "pae_p1db_pct": efficiency(table, pin, output),
        "pae_bo6_pct": efficiency(table, pin_backed, output - 6),
        "gain_ss_db": table["gain_db"][0],
        "idd_p1db_ma": 1e3 * np.interp(pin, table["pin_dbm"], table["idd_a"]),
        "pin_p1db_dbm": pin,
    }

    # Network loss at the last step short of P1dB
    if loss is not None:
        drain, current = loss
        window = (table["starts"][step - 1], table["ends"][step - 1])
        voltage = signals.phasor(time, data[drain], f0, *window)[0]
        into = signals.phasor(time, data[current], f0, *window)[0]
        drain_power = np.real(voltage * np.conj(into)) / 2
        if drain_power <= 0:
            raise MeasureError(f"the drain delivers {drain_power:.6g} W into the output network, so {current} has the wrong sign or node")
        values["net_loss_db"] = 10 * np.log10(drain_power / table["pout_w"][step - 1])
    return values


def read_record(path, supplies=signals.SUPPLIES, extra=()):
    """The source, output and supply columns of a stepped-drive file, and any extra columns."""
    names = ["vs", "vout", *signals.supply_names(supplies), *extra]
    return wrdata.read(path, list(dict.fromkeys(names)))


def measure_file(path, steps, step_time, periods=10, f0=signals.F0, supplies=signals.SUPPLIES, loss=None, stress_files=None):
    """Figures of a stepped-drive file, and the thin-oxide stress from (netlist, raw record) if given."""
    data = read_record(path, supplies, loss or ())
    values = measure(data["time"], data, steps, step_time, periods, f0, supplies, loss)
    if stress_files is not None:
        values.update(stress.measure_files(*stress_files))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.drive", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--step-ns", type=float, required=True)
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--f0", type=float, default=signals.F0)
    parser.add_argument("--supplies", default=",".join(signals.SUPPLIES))
    parser.add_argument("--stress", nargs=2, metavar=("NETLIST", "RAW"),
                        help="the deck that ran and its raw record of every node, for the thin-oxide stress")
    parser.add_argument("--loss", help="drain voltage and output network current columns, as vd,id")
    args = parser.parse_args(argv)

    loss = args.loss.split(",") if args.loss else None
    if loss is not None and len(loss) != 2:
        parser.error("--loss takes two columns, as vd,id")
    if args.steps < 2:
        parser.error("--steps must be at least 2")
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    return command(
        "meas.drive",
        lambda: measure_file(args.file, args.steps, args.step_ns * 1e-9, args.periods, args.f0,
                             args.supplies.split(","), loss, args.stress),
    )


if __name__ == "__main__":
    sys.exit(main())
