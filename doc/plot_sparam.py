"""S11, S21, S22 and Edwards-Sinsky mu against frequency, from the sparam bench's records."""
import argparse
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FormatStrFormatter

import palette_png
from meas import signals, stability

PARAMETERS = {"S11": (0, 0), "S21": (1, 0), "S22": (1, 1)}
STYLES = ["-", "--", ":", "-."]


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def mu_limit(path):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    bounds = {row["min"] for row in rows if row.get("figure", "").startswith("sparam.mu_min") and "min" in row}
    if len(bounds) != 1:
        raise SystemExit(f"{path}: expected one lower bound on the sparam.mu_min rows, found {sorted(bounds)}")
    return bounds.pop()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--record", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    parser.add_argument("--limits", default="signoff/oshtide.limits.toml")
    args = parser.parse_args()
    if len(args.record) > len(STYLES):
        parser.error(f"at most {len(STYLES)} records")

    figure, (sparam, stable) = plt.subplots(1, 2, figsize=(8, 5), dpi=100, constrained_layout=True)
    for style, (label, path) in zip(STYLES, args.record):
        net = stability.read_network(path)
        ghz = net.f / 1e9
        for colour, (name, (row, column)) in enumerate(PARAMETERS.items()):
            sparam.plot(ghz, decibels(net.s[:, row, column]), linestyle=style, color=f"C{colour}",
                        label=f"{name}, {label}")
        stable.plot(ghz, stability.mu(net), linestyle=style, color="k", label=label)

    for axes in (sparam, stable):
        axes.set_xscale("log")
        axes.set_xlim(0.1, 10)
        axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axes.set_xlabel("frequency (GHz)")
        axes.axvline(signals.F0 / 1e9, color="0.6", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    sparam.set_ylabel("magnitude (dB)")
    sparam.legend(loc="lower left", fontsize=7, ncol=2)
    limit = mu_limit(args.limits)
    stable.axhline(limit, color="C3", linewidth=0.8, label=f"limit {limit:g}")
    stable.set_ylabel("mu")
    stable.legend(loc="upper right", fontsize=7)
    palette_png.save(figure, args.output)


if __name__ == "__main__":
    main()
