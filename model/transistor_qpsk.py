"""The QPSK record on the transistors of one range beside the model, at the model bench's ACLR level.

Run outside CI (`make qpsk`): the whole IP, core extracted, at 64 points a carrier period through
a record of QPSK_CHIPS chips after a settling prefix, then the model on the same record and input.
The model and its input level come from a model bench run folder, given as MODEL_RUN.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError, aclr, command, rawfile, signals
from model import bench, qpsk, runs

CHIPS = 96
PREFIX = 16


def saved_model(run, name):
    """The fitted model of one range, its envelope corner (Hz) and the input (dBm) of its ACLR."""
    path = Path(run) / "model.json"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run the model bench first")
    saved = json.loads(path.read_text())[name]
    model = {key: np.asarray(value) for key, value in saved["fit"].items()}
    for key in ("p_low", "p_high"):
        model[key] = float(model[key])
    fields = dict(item.split("=") for item in saved["card"].split()[3:])
    aclr_run = saved["aclr"] if name == "hi" else saved["aclr"]["backed_off"]
    return model, float(fields["fc"]), float(aclr_run["pin_avg_dbm"]), float(aclr_run["aclr_db"])


def baseband(time, vout, starts, f0=signals.F0):
    """Complex envelope of vout at the given sample times, from its phasor over each carrier period."""
    count = signals.whole_periods(time[-1] - time[0], f0)
    first = time[0] + np.arange(count) / f0
    phasors = signals.phasor(time, vout, f0, first, first + 1 / f0)
    centres = first + 0.5 / f0
    if starts[0] < centres[0] or starts[-1] > centres[-1]:
        raise MeasureError("the record's samples reach past the transient")
    return np.interp(starts, centres, phasors.real) + 1j * np.interp(starts, centres, phasors.imag)


def one_range(name, settings, folder, base, model_run):
    model, corner_hz, level, model_aclr = saved_model(model_run, name)
    shaped, _ = qpsk.record(CHIPS, bench.SEED, bench.OVERSAMPLE)
    rate = bench.OVERSAMPLE * qpsk.CHIP_RATE
    file = f"qpsk_{name}_in.txt"
    times = bench.write_record(folder, file, shaped, level, PREFIX)
    skipped = PREFIX * bench.OVERSAMPLE
    samples = times[skipped:-1]

    # transistors
    record = f"qpsk_{name}.raw"
    stop = bench.record_stop(times)
    runs.run("qpsk_tran.sp", f"qpsk_{name}", folder,
             {**base, "range": settings["range"], "file": file, "record": record, "stop": f"{stop:.9g}"})
    data = rawfile.read(folder / record)
    if data["time"][-1] > stop * (1 + 1e-9):
        raise MeasureError(f"{record} runs past the transient's stop")
    transistors = aclr.measure(baseband(data["time"], data["v(vout)"], samples), rate)

    # the model on the same record
    response = bench.model_on_record(f"model_qpsk_{name}_{CHIPS}", folder, model, corner_hz, file, times, skipped)
    modelled = aclr.measure(response, rate)
    return {f"aclr_transistors_{name}_db": transistors["aclr_db"], f"aclr_model_{name}_db": modelled["aclr_db"],
            f"aclr_model_bench_{name}_db": model_aclr, f"pin_avg_{name}_dbm": level}


def measure():
    folder = Path(runs.environment("SIGNOFF_DIR"))
    model_run = runs.environment("MODEL_RUN")
    if not bench.OSDI.is_file():
        raise MeasureError(f"{bench.OSDI} is missing; run make model first")
    base = {"header": runs.environment("SIGNOFF_HEADER"), "netlist": runs.environment("SIGNOFF_NETLIST"),
            "top": runs.write_top(folder)}
    values = {}
    with ThreadPoolExecutor(len(bench.RANGES)) as pool:
        jobs = [pool.submit(one_range, name, settings, folder, base, model_run) for name, settings in bench.RANGES.items()]
        for job in jobs:
            values.update(job.result())
    return values


def main():
    return command("model.transistor_qpsk", measure)


if __name__ == "__main__":
    sys.exit(main())
