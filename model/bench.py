"""The model bench: fit the PA model of each range to its transistors, compare, and find the ACLR."""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError, aclr, command, drive, envelope, wrdata
from model import fit, qpsk, runs

OSDI = runs.ROOT / "build" / "model" / "oshtide_pa.osdi"

STEP = 2.0
STEP_TIME = 40e-9
COMPARED = 5
RAMP = 1e-9

# Envelope stimulus: five edges, each level held for the range's hold time. The low range's
# envelope path falls more slowly, so it holds each level longer.
EDGE_COUNT = 5
FIRST_EDGE = 40e-9

# The interstage and output network ring for about 1.5 ns after each 1 ns edge, and
# neither model holds them, so the step response is compared from 2.5 ns on.
SETTLE = 2.5e-9
BIAS_WINDOW = 40e-9

# Stepped drives in 2 dB steps, each starting at least 20 dB below its range's least input
# P1dB, so that the first step is small-signal and five levels lie below P1dB at every corner
# even when a fault compresses the stage early. The first two edges of the envelope stimulus
# give the pole, at the envelope benches' own levels (envelope and envelope_lo), whose slower
# edge is the one taken.
RANGES = {
    "hi": {"range": "{vdd}", "pstart": -27, "steps": 16, "hold": 120e-9,
           "levels": lambda pin: (-25, -9, pin, pin - 10)},
    "lo": {"range": "0", "pstart": -18, "steps": 16, "hold": 240e-9,
           "levels": lambda pin: (-10.9, 5.1, pin, pin - 10)},
}

CHIPS = 2560
PREFIX = 64
OVERSAMPLE = 8
SEED = 3840
BACK_OFF = 3.0

# The low range's ACLR is also read at this average output: 3 dB below the specification's 2 dBm.
RATED_LO = -1.0


def amplitude(power_dbm):
    """Peak open-circuit source voltage for an available power (dBm) into 50 ohm."""
    return np.sqrt(8 * fit.Z0 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def pwl(points):
    return " ".join(f"{time:.6g} {value:.9g}" for time, value in points)


def edges(hold):
    return FIRST_EDGE + hold * np.arange(EDGE_COUNT)


def envelope_schedule(levels, hold):
    """(time, dBm) corners of the envelope stimulus: p0, p1, p0, p2, p3, p2."""
    p0, p1, p2, p3 = levels
    held = (p0, p1, p0, p2, p3, p2)
    points = [(0.0, p0)]
    for edge, before, after in zip(edges(hold), held, held[1:]):
        points += [(float(edge), before), (float(edge) + RAMP, after)]
    return points


def drive_schedule(first, count):
    """(time, dBm) corners of a stepped drive from first dBm in STEP dB steps."""
    levels = first + STEP * np.arange(count)
    points = [(0.0, levels[0])]
    for step in range(1, count):
        points += [(step * STEP_TIME, levels[step - 1]), (step * STEP_TIME + RAMP, levels[step])]
    return points


def transistors(name, settings, folder, base):
    """Stepped drives (the bench's levels and levels 1 dB between them) and the envelope stimulus."""
    count = settings["steps"]

    def stepped(tag, offset):
        record = f"drive_{name}_{tag}.txt"
        schedule = drive_schedule(settings["pstart"] + offset, count)
        runs.run("model_drive.sp", f"drive_{name}_{tag}", folder,
                 {**base, "range": settings["range"], "record": record, "stop": f"{count * STEP_TIME:.6g}",
                  "pwl": pwl([(time, amplitude(level)) for time, level in schedule])})
        data = wrdata.read(folder / record, ["vs", "vout"])
        return fit.steps(data["time"], data["vs"], data["vout"], count, STEP_TIME)

    # The two drives are independent, so they run side by side; the envelope needs the first's P1dB.
    with ThreadPoolExecutor(2) as pool:
        jobs = {tag: pool.submit(stepped, tag, offset) for tag, offset in (("a", 0), ("b", 1))}
        records = {tag: job.result() for tag, job in jobs.items()}

    incident, output = records["a"]
    power = fit.dbm(incident)
    gain, _ = fit.gain_phase(incident, output)
    pin, _, _ = drive.compression(power, gain)

    levels = [round(float(level), 2) for level in settings["levels"](pin)]
    hold = settings["hold"]
    schedule = envelope_schedule(levels, hold)
    record = f"envelope_{name}.txt"
    runs.run("model_envelope.sp", f"envelope_{name}", folder,
             {**base, "range": settings["range"], "record": record, "stop": f"{edges(hold)[-1] + hold:.6g}",
              "pwl": pwl([(time, amplitude(level)) for time, level in schedule])})
    stimulus = wrdata.read(folder / record, ["vs", "vout", "vg"])
    return records, pin, schedule, stimulus


def held_out(power, pin):
    """Indices of the compared levels: the last five steps at or below the input P1dB."""
    below = np.nonzero(power <= pin + 1e-9)[0]
    if below.size < COMPARED:
        raise MeasureError(f"only {below.size} steps lie at or below the input P1dB of {pin:.4g} dBm, {COMPARED} are needed")
    return below[-COMPARED:]


def fit_range(records, pin, stimulus, hold):
    incident_a, output_a = records["a"]
    incident_b, output_b = records["b"]
    power_a = fit.dbm(incident_a)
    compared = held_out(power_a, pin)
    kept = np.setdiff1d(np.arange(power_a.size), compared)

    gain_a, phase_a = fit.gain_phase(incident_a, output_a)
    gain_b, phase_b = fit.gain_phase(incident_b, output_b)
    model = fit.static(np.concatenate([fit.dbm(incident_b), power_a[kept]]),
                       np.concatenate([gain_b, gain_a[kept]]),
                       np.concatenate([phase_b, phase_a[kept]]))

    time = stimulus["time"]
    corner_hz = envelope.measure(time, stimulus["vg"], list(edges(hold)[:2]), hold)["corner_mhz"] * 1e6
    centres, incident, output = fit.periods(time, stimulus["vs"], stimulus["vout"])
    gain, phase = fit.gain_phase(incident, output)
    power = fit.dbm(incident)
    envelope_power = fit.dbm(fit.envelope(centres, np.abs(incident), corner_hz))
    since = since_edge(centres, edges(hold))
    lagging = (since >= SETTLE) & (since <= BIAS_WINDOW)
    # An envelope path far faster than the edges leaves no lag to fit, and then the static part
    # alone is the model; the bench says so in its output rather than failing the range.
    lag, _ = fit.lag_terms(model, power[lagging], envelope_power[lagging])
    if np.max(np.abs(lag)) < fit.LEAST_LAG_DB:
        bias = (f"none, the envelope follows the drive through a {corner_hz / 1e6:.4g} MHz pole "
                f"and lags it by at most {np.max(np.abs(lag)):.3g} dB")
    else:
        model.update(fit.bias(model, power[lagging], envelope_power[lagging], gain[lagging], phase[lagging]))
        bias = f"fitted on {int(np.count_nonzero(lagging))} periods that lag the drive by up to {np.max(np.abs(lag)):.3g} dB"
    return model, corner_hz, compared, bias


def since_edge(times, edge_times):
    since = np.full(len(times), -1.0)
    for index, time in enumerate(times):
        passed = edge_times[edge_times <= time]
        if passed.size:
            since[index] = time - passed[-1]
    return since


def run_model(name, folder, model, corner_hz, source, step, stop):
    """Run the model (and its static part alone) in ngspice; returns the record's columns."""
    static = {key: value for key, value in model.items() if key not in ("kg", "kq")}
    card = fit.card("pa", model, corner_hz).split(" ", 3)[3]
    static_card = fit.card("pa_static", static, corner_hz).split(" ", 3)[3]
    tau = 1 / (2 * np.pi * corner_hz)
    record = f"{name}.txt"
    step_text, stop_text = f"{step:.12g}", f"{stop:.12g}"
    runs.run("model_va.sp", name, folder,
             {"card": card, "static_card": static_card, "source": source, "osdi": OSDI, "record": record,
              "step": step_text, "stop": stop_text, "largest": f"{min(step, tau / 4):.6g}"})
    return wrdata.read(folder / record, ["in_i", "in_q", "out_i", "out_q", "static_i", "static_q"],
                       stop=float(stop_text))


def compare_steps(name, folder, model, corner_hz, records, compared):
    """Model against transistors at the compared levels of the stepped drive."""
    incident, output = records["a"]
    points = [(0.0, abs(incident[0]))]
    for step in range(1, len(incident)):
        points += [(step * STEP_TIME, abs(incident[step - 1])), (step * STEP_TIME + RAMP, abs(incident[step]))]
    source = f"Vin_i in_i 0 pwl({pwl(points)})\nVin_q in_q 0 0"
    data = run_model(f"model_steps_{name}", folder, model, corner_hz, source, 0.1e-9, len(incident) * STEP_TIME)

    ends = STEP_TIME * np.arange(1, len(incident) + 1) - 0.2e-9
    model_out = np.interp(ends, data["time"], data["out_i"]) + 1j * np.interp(ends, data["time"], data["out_q"])
    model_in = np.interp(ends, data["time"], data["in_i"])
    model_gain = 20 * np.log10(np.abs(model_out) / model_in)
    model_phase = np.degrees(np.angle(model_out))
    gain, phase = fit.gain_phase(incident, output)
    power_error = model_gain - gain
    phase_error = (model_phase - phase + 180) % 360 - 180
    return {
        "pout_err_db": float(np.max(np.abs(power_error[compared]))),
        "phase_err_deg": float(np.max(np.abs(phase_error[compared]))),
        "levels": {
            "pin_dbm": fit.dbm(incident).tolist(), "gain_db": gain.tolist(), "phase_deg": phase.tolist(),
            "model_gain_db": model_gain.tolist(), "model_phase_deg": model_phase.tolist(), "compared": compared.tolist(),
        },
    }


def compare_envelope(name, folder, model, corner_hz, schedule, stimulus, hold):
    """Output envelope of model and transistors after each edge of the envelope stimulus."""
    points = [(time, amplitude(level) / 2) for time, level in schedule]
    source = f"Vin_i in_i 0 pwl({pwl(points)})\nVin_q in_q 0 0"
    data = run_model(f"model_envelope_{name}", folder, model, corner_hz, source, 0.1e-9, edges(hold)[-1] + hold)

    centres, incident, output = fit.periods(stimulus["time"], stimulus["vs"], stimulus["vout"])
    full = np.interp(centres, data["time"], data["out_i"]) + 1j * np.interp(centres, data["time"], data["out_q"])
    static = np.interp(centres, data["time"], data["static_i"]) + 1j * np.interp(centres, data["time"], data["static_q"])
    since = since_edge(centres, edges(hold))
    judged = since >= SETTLE
    error = 20 * np.log10(np.abs(full) / np.abs(output))
    static_error = 20 * np.log10(np.abs(static) / np.abs(output))
    return {
        "step_err_db": float(np.max(np.abs(error[judged]))),
        "step_err_static_db": float(np.max(np.abs(static_error[judged]))),
        "record": {
            "time_s": centres.tolist(), "transistors_dbm": fit.dbm(output).tolist(),
            "model_dbm": fit.dbm(full).tolist(), "static_dbm": fit.dbm(static).tolist(), "edges_s": edges(hold).tolist(),
        },
    }


def write_record(folder, file, shaped, level, prefix):
    """Write the incident wave of a QPSK record at an average input of level dBm for ngspice's filesource.

    The record is preceded by prefix chips of its own end (a cyclic prefix) and followed by the
    first sample of its next period. Returns the sample times.
    """
    rate = OVERSAMPLE * qpsk.CHIP_RATE
    drive_in = amplitude(level) / 2 * np.concatenate([shaped[-prefix * OVERSAMPLE:], shaped, shaped[:1]])
    times = np.arange(drive_in.size) / rate
    np.savetxt(Path(folder) / file, np.column_stack([times, drive_in.real, drive_in.imag]), fmt="%.9g")
    return times


def record_stop(times):
    """The transient's stop for a written record.

    linearize rounds its row count to the nearest whole step and fills in a row that lands
    past the stop, which is then no sample of the response. We stop a quarter sample after the
    record's last sample, so every row lies inside the transient, and the source runs on to
    the next sample.
    """
    return times[-2] + 0.25 * (times[1] - times[0])


def model_on_record(name, folder, model, corner_hz, file, times, skipped):
    """The model's output envelope on a record written by write_record, its first skipped samples left out."""
    step = times[1] - times[0]
    source = ("a_qpsk %v([in_i in_q]) qpsk\n"
              f'.model qpsk filesource (file="{file}" amploffset=[0 0] amplscale=[1 1] timeoffset=0 '
              "timescale=1 timerelative=false amplstep=false)")
    data = run_model(name, folder, model, corner_hz, source, step, record_stop(times))
    kept = data["time"] >= times[skipped] - 0.5 * step
    out = (data["out_i"] + 1j * data["out_q"])[kept]
    expected = times.size - 1 - skipped
    if out.size != expected:
        raise MeasureError(f"the model's QPSK record holds {out.size} samples after its prefix, {expected} expected")
    return out


def aclr_run(folder, model, corner_hz, target, tag=""):
    """ACLR of the model at an average output of target dBm; tag keeps each run's files apart."""
    shaped, _ = qpsk.record(CHIPS, SEED, OVERSAMPLE)
    rate = OVERSAMPLE * qpsk.CHIP_RATE

    # Input level from the model's own equations, then checked on ngspice's output.
    time = np.arange(2 * shaped.size) / rate
    repeated = np.tile(shaped, 2)

    def average(level):
        incident = amplitude(level) / 2 * repeated
        state = fit.envelope(time, np.abs(incident), corner_hz)
        gain, _ = fit.response(model, fit.dbm(incident), fit.dbm(state))
        held = np.where(fit.dbm(incident) > model["p_high"], 10 ** ((model["p_high"] - fit.dbm(incident)) / 20), 1)
        out = incident * 10 ** (gain / 20) * held
        return 10 * np.log10(np.mean(np.abs(out[shaped.size:]) ** 2) / (2 * fit.Z0) / 1e-3)

    # The low range's gain is below 0 dB at some corners, so the input may lie above the target.
    low, high = target - 40, target + 30
    for _ in range(40):
        level = (low + high) / 2
        low, high = (level, high) if average(level) < target else (low, level)
    level = (low + high) / 2

    file = f"qpsk_in{tag}.txt"
    times = write_record(folder, file, shaped, level, PREFIX)
    out = model_on_record(f"model_qpsk{tag}", folder, model, corner_hz, file, times, PREFIX * OVERSAMPLE)
    achieved = 10 * np.log10(np.mean(np.abs(out) ** 2) / (2 * fit.Z0) / 1e-3)
    if abs(achieved - target) > 0.1:
        raise MeasureError(f"the model gave {achieved:.4g} dBm in ngspice where its equations give {target:.4g} dBm")
    np.save(folder / f"qpsk_out{tag}.npy", out)
    values = aclr.measure(out, rate)
    return {"aclr_db": values["aclr_db"], "aclr_lower_db": values["aclr_lower_db"],
            "aclr_upper_db": values["aclr_upper_db"], "pout_avg_dbm": achieved, "pin_avg_dbm": level}


def measure():
    folder = Path(runs.environment("SIGNOFF_DIR"))
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; run make model first")
    base = {"header": runs.environment("SIGNOFF_HEADER"), "netlist": runs.environment("SIGNOFF_NETLIST"),
            "top": runs.write_top(folder)}

    # the two ranges' transistor runs side by side, each ngspice on one thread
    with ThreadPoolExecutor(len(RANGES)) as pool:
        jobs = {name: pool.submit(transistors, name, settings, folder, base) for name, settings in RANGES.items()}
        results = {name: job.result() for name, job in jobs.items()}

    values = {}
    saved = {}
    for name, settings in RANGES.items():
        records, pin, schedule, stimulus = results[name]
        model, corner_hz, compared, bias = fit_range(records, pin, stimulus, settings["hold"])
        steps = compare_steps(name, folder, model, corner_hz, records, compared)
        response = compare_envelope(name, folder, model, corner_hz, schedule, stimulus, settings["hold"])

        incident, output = records["a"]
        gain, _ = fit.gain_phase(incident, output)
        pin, threshold, _ = drive.compression(fit.dbm(incident), gain)
        op1db = pin + threshold
        values.update({
            f"pout_err_{name}_db": steps["pout_err_db"],
            f"phase_err_{name}_deg": steps["phase_err_deg"],
            f"step_err_{name}_db": response["step_err_db"],
            f"step_err_static_{name}_db": response["step_err_static_db"],
            f"corner_{name}_mhz": corner_hz / 1e6,
            f"op1db_{name}_dbm": op1db,
            f"bias_term_{name}": bias,
        })
        parameters = {key: np.asarray(value).tolist() for key, value in model.items()}
        saved[name] = {"card": fit.card(f"pa_{name}", model, corner_hz), "fit": parameters, "op1db_dbm": op1db,
                       "levels": steps["levels"], "envelope": response["record"]}
        if name == "hi":
            result = aclr_run(folder, model, corner_hz, op1db - BACK_OFF)
            values.update({"aclr5_db": result["aclr_db"], "aclr5_lower_db": result["aclr_lower_db"],
                           "aclr5_upper_db": result["aclr_upper_db"], "pout_avg_dbm": result["pout_avg_dbm"]})
            saved[name]["aclr"] = result
        else:
            backed = aclr_run(folder, model, corner_hz, op1db - BACK_OFF, "_lo")
            rated = aclr_run(folder, model, corner_hz, RATED_LO, "_lo_rated")
            values.update({"aclr_lo_db": backed["aclr_db"], "pout_avg_lo_dbm": backed["pout_avg_dbm"],
                           "aclr_lo_rated_db": rated["aclr_db"]})
            saved[name]["aclr"] = {"backed_off": backed, "rated": rated}

    (folder / "model.json").write_text(json.dumps(saved, indent=1))
    (folder / "oshtide_pa.cards").write_text("\n".join(item["card"] for item in saved.values()) + "\n")
    return values


def main():
    return command("model.bench", measure)


if __name__ == "__main__":
    sys.exit(main())
