"""AM-AM and AM-PM, envelope step response and ACLR spectrum of the PA model against its transistors."""
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import palette_png
from meas import aclr
from model import bench, fit, qpsk

LABELS = {"hi": "high range", "lo": "low range"}


def load(folder):
    path = Path(folder) / "model.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_model: cannot read {path} ({error}); run the model bench first")


def am_curves(saved, output):
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, constrained_layout=True)
    for name, item in saved.items():
        levels, model = item["levels"], item["fit"]
        power = np.array(levels["pin_dbm"])
        compared = np.array(levels["compared"])
        dense = np.linspace(model["p_low"], model["p_high"], 200)
        gain, phase = fit.static_response(model, dense)
        # phases relative to the smallest drive, so both ranges share one axis
        reference = levels["phase_deg"][0]
        line, = gain_axis.plot(dense, gain, label=f"{LABELS[name]} model")
        phase_axis.plot(dense, phase - reference, color=line.get_color(), label=f"{LABELS[name]} model")
        gain_axis.plot(power, levels["gain_db"], "o", markersize=3, color=line.get_color(), label=f"{LABELS[name]} transistors")
        phase_axis.plot(power, np.array(levels["phase_deg"]) - reference, "o", markersize=3, color=line.get_color())
        gain_axis.plot(power[compared], np.array(levels["gain_db"])[compared], "s", markersize=7, fillstyle="none",
                       color=line.get_color())
        phase_axis.plot(power[compared], np.array(levels["phase_deg"])[compared] - reference, "s", markersize=7,
                        fillstyle="none", color=line.get_color())
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_xlabel("available input power (dBm)")
    phase_axis.set_ylabel("phase from the smallest drive (deg)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=7)
    palette_png.save(figure, output)


def step_response(saved, output):
    """Output power after the first step down, where the bias still sits at the higher level."""
    figure, axes = plt.subplots(1, len(saved), figsize=(8, 3.2), dpi=100, constrained_layout=True)
    for axis, (name, item) in zip(np.atleast_1d(axes), saved.items()):
        record = item["envelope"]
        edge = record["edges_s"][1]
        time = (np.array(record["time_s"]) - edge) * 1e9
        shown = (time > -5) & (time < 60)
        for key, style, label in (("transistors_dbm", "-", "transistors"), ("model_dbm", "--", "model"),
                                  ("static_dbm", ":", "model, static part only")):
            axis.plot(time[shown], np.array(record[key])[shown], style, label=label)
        axis.set_title(f"{LABELS[name]}, step down at {edge * 1e9:.0f} ns", fontsize=9)
        axis.set_xlabel("time from the step (ns)")
        axis.set_ylabel("output power (dBm)")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].legend(fontsize=7)
    palette_png.save(figure, output)


def spectrum(folder, saved, output):
    path = Path(folder) / "qpsk_out.npy"
    if not path.is_file():
        raise SystemExit(f"plot_model: {path} is missing; run the model bench first")
    rate = bench.OVERSAMPLE * qpsk.CHIP_RATE
    out = np.load(path)
    frequency, density = aclr.spectrum_db(out, rate)
    shaped, _ = qpsk.record(bench.CHIPS, bench.SEED, bench.OVERSAMPLE)
    clean_frequency, clean = aclr.spectrum_db(shaped, rate)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100, constrained_layout=True)
    axis.plot(clean_frequency / 1e6, clean, color="0.6", label="input record")
    axis.plot(frequency / 1e6, density, label=f"model output, ACLR {saved['hi']['aclr']['aclr_db']:.1f} dB")
    for centre in (-5, 0, 5):
        axis.axvspan(centre - 1.92, centre + 1.92, color="C1", alpha=0.08)
    axis.set_xlim(-12, 12)
    axis.set_ylim(-110, 0)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power in 30 kHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    palette_png.save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a model bench run folder, which holds model.json and qpsk_out.npy")
    parser.add_argument("--am", required=True, help="AM-AM and AM-PM plot")
    parser.add_argument("--step", required=True, help="envelope step response plot")
    parser.add_argument("--spectrum", required=True, help="ACLR spectrum plot")
    args = parser.parse_args()

    saved = load(args.folder)
    am_curves(saved, args.am)
    step_response(saved, args.step)
    spectrum(args.folder, saved, args.spectrum)


if __name__ == "__main__":
    main()
