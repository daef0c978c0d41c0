"""Output power, gain and PAE against available input power, from the stepped-drive records."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import palette_png
from meas import drive


def table(path, steps, step_ns):
    data = drive.read_record(path)
    steps = drive.step_table(data["time"], data, steps, step_ns * 1e-9)
    steps["pae_pct"] = 100 * (steps["pout_w"] - steps["pavs_w"]) / steps["pdc_w"]
    return steps


def two_panels(records):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=110, constrained_layout=True)
    gain = power.twinx()
    for label, steps in records:
        line, = power.plot(steps["pin_dbm"], steps["pout_dbm"], marker="o", markersize=3, label=f"{label} Pout")
        gain.plot(steps["pin_dbm"], steps["gain_db"], linestyle="--", color=line.get_color(), label=f"{label} gain")
        efficiency.plot(steps["pout_dbm"], steps["pae_pct"], marker="o", markersize=3, color=line.get_color(), label=label)

    power.set_xlabel("available input power (dBm)")
    power.set_ylabel("output power (dBm)")
    gain.set_ylabel("gain (dB), dashed")
    power.grid(True, alpha=0.3)
    power.legend(loc="upper left", fontsize=8)
    efficiency.set_xlabel("output power (dBm)")
    efficiency.set_ylabel("PAE (%)")
    efficiency.set_ylim(bottom=0)
    efficiency.grid(True, alpha=0.3)
    efficiency.legend(loc="upper left", fontsize=8)
    return figure


def three_panels(records):
    figure, panels = plt.subplots(1, 3, figsize=(8, 5), dpi=100, constrained_layout=True)
    for label, steps in records:
        for axes, key in zip(panels, ("pout_dbm", "gain_db", "pae_pct")):
            axes.plot(steps["pin_dbm"], steps[key], marker="o", markersize=3, label=label)

    for axes, name in zip(panels, ("output power (dBm)", "gain (dB)", "PAE (%)")):
        axes.set_xlabel("available input power (dBm)")
        axes.set_ylabel(name)
        axes.grid(True, alpha=0.3)
    panels[2].set_ylim(bottom=0)
    figure.legend(*panels[0].get_legend_handles_labels(), loc="outside upper center", ncol=len(records), fontsize=8)
    return figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--record", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    parser.add_argument("--steps", type=int, default=14)
    parser.add_argument("--step-ns", type=float, default=40)
    parser.add_argument("--against-input", action="store_true",
                        help="output power, gain and PAE each in its own panel against input power")
    args = parser.parse_args()

    records = [(label, table(path, args.steps, args.step_ns)) for label, path in args.record]
    figure = three_panels(records) if args.against_input else two_panels(records)
    palette_png.save(figure, args.output)


if __name__ == "__main__":
    main()
