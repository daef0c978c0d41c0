"""Edwards-Sinsky mu and forward gain from an S-parameter sweep."""
import argparse
import sys

import numpy as np
import skrf

from meas import MeasureError, command, signals, wrdata

PARAMETERS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")


def network(frequency, s11, s12, s21, s22):
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def mu(net):
    """Edwards-Sinsky mu, the distance from the centre of the Smith chart to the nearest
    unstable load, seen at port 1 (S11 in the numerator).

    scikit-rf's own `stability` is Rollett's K, so mu is worked out here.
    """
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def measure(net, label, f0=signals.F0):
    frequency = net.f
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"f0 = {f0:.6g} Hz lies outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    magnitude = np.abs(net.s[:, 1, 0])
    if np.any(magnitude == 0):
        raise MeasureError("S21 is exactly zero at some frequency")

    factor = mu(net)
    worst = int(np.argmin(factor))
    return {
        f"mu_min_{label}": factor[worst],
        f"mu_min_{label}_ghz": frequency[worst] / 1e9,
        f"gain_{label}_db": np.interp(f0, frequency, 20 * np.log10(magnitude)),
    }


def read_network(path):
    data = wrdata.read(path, PARAMETERS, scale="frequency")
    real = [name for name in PARAMETERS if not np.iscomplexobj(data[name])]
    if real:
        raise MeasureError(f"{path}: {', '.join(real)} written as real, a single column each")
    return network(data["frequency"], *(data[name] for name in PARAMETERS))


def measure_file(path, label, f0=signals.F0):
    return measure(read_network(path), label, f0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.stability", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--label", required=True)
    parser.add_argument("--f0", type=float, default=signals.F0)
    args = parser.parse_args(argv)
    return command("meas.stability", lambda: measure_file(args.file, args.label, args.f0))


if __name__ == "__main__":
    sys.exit(main())
