"""Output power, gain and PAE against available input power, from the stepped-drive records."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import drive


def table(path, steps, step_ns):
    data = drive.read_record(path)
    return drive.step_table(data["time"], data, steps, step_ns * 1e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--record", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    parser.add_argument("--steps", type=int, default=14)
    parser.add_argument("--step-ns", type=float, default=40)
    args = parser.parse_args()

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2), constrained_layout=True)
    gain = power.twinx()
    for label, path in args.record:
        steps = table(path, args.steps, args.step_ns)
        line, = power.plot(steps["pin_dbm"], steps["pout_dbm"], marker="o", markersize=3, label=f"{label} Pout")
        gain.plot(steps["pin_dbm"], steps["gain_db"], linestyle="--", color=line.get_color(), label=f"{label} gain")
        pae = 100 * (steps["pout_w"] - steps["pavs_w"]) / steps["pdc_w"]
        efficiency.plot(steps["pout_dbm"], pae, marker="o", markersize=3, color=line.get_color(), label=label)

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
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
