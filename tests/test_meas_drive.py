"""Stepped-drive figures on synthetic records with known step powers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, drive, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 1.95e9
PERIOD = 1 / F0
STEP = 16 * PERIOD

# Gain expands to 20.3 dB, then compresses. Against the peak the 1 dB point falls
# halfway between steps 4 and 5 (Pin -11 dBm, Pout 8.3 dBm). Against the first
# step's 20 dB it would sit exactly on step 5.
PIN_DBM = np.array([-20.0, -18, -16, -14, -12, -10, -8])
GAIN_DB = np.array([20.0, 20.2, 20.3, 20.1, 19.6, 19.0, 18.0])
I_PA = np.array([10.0, 10.5, 11.5, 13.0, 15.0, 18.0, 22.0]) * 1e-3
I_DRV = 2e-3
I_BIAS = 0.2e-3
VDD = 1.8


def record(pin_dbm=PIN_DBM, gain_db=GAIN_DB, i_pa=I_PA, samples=64, step=STEP, sign=(1, 1, 1), drain_loss_db=None):
    """A stepped drive with harmonics on vout and carrier ripple on the supplies."""
    count = len(pin_dbm)
    sample = PERIOD / samples
    time = sample * np.arange(int(round(count * step / sample)) + 1)
    index = np.minimum((time // step).astype(int), count - 1)
    phase = 2 * np.pi * F0 * time

    available = 1e-3 * 10 ** (pin_dbm / 10)
    source = np.sqrt(8 * 50 * available)
    output = np.sqrt(2 * 50 * available * 10 ** (gain_db / 10))
    data = {"time": time}
    data["vs"] = source[index] * np.cos(phase + 0.4)
    data["vout"] = output[index] * (np.cos(phase - 1.1) + 0.2 * np.cos(2 * phase + 0.5) + 0.1 * np.cos(3 * phase))
    data["v_pa"] = VDD + 0.05 * np.cos(2 * phase)
    data["i_pa"] = sign[1] * i_pa[index] * (1 + 0.4 * np.cos(phase + 1.0))
    data["v_drv"] = np.full_like(time, VDD)
    data["i_drv"] = sign[0] * I_DRV * (1 + 0.2 * np.cos(3 * phase))
    data["v_bias"] = np.full_like(time, VDD)
    data["i_bias"] = np.full_like(time, sign[2] * I_BIAS)
    if drain_loss_db is not None:
        # Drain power per step is Pout raised by its own loss, the current leads by 0.3 rad.
        drain_power = available * 10 ** (gain_db / 10) * 10 ** (drain_loss_db / 10)
        current = 0.05
        voltage = 2 * drain_power / (current * np.cos(0.3))
        data["vd"] = voltage[index] * np.cos(phase + 0.2)
        data["id"] = current * np.cos(phase + 0.5) * np.ones_like(time)
    return data


def run(data, **options):
    return drive.measure(data["time"], data, len(PIN_DBM), STEP, **options)


def pae(pin_dbm, pout_dbm, dc_watts):
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) * 1e-3 / dc_watts


def dc(i_pa):
    return VDD * (i_pa + I_DRV + I_BIAS)


# Step table

def test_step_powers_are_exact_on_whole_periods():
    data = record()
    table = drive.step_table(data["time"], data, len(PIN_DBM), STEP)
    assert np.allclose(table["pin_dbm"], PIN_DBM, rtol=0, atol=1e-9)
    assert np.allclose(table["gain_db"], GAIN_DB, rtol=0, atol=1e-9)
    assert np.allclose(table["pdc_w"], dc(I_PA), rtol=1e-9)
    assert np.allclose(table["idd_a"], I_PA + I_DRV + I_BIAS, rtol=1e-9)


def test_step_powers_with_a_sample_step_off_the_period():
    # The windows then start between samples (373.7 samples in 10 periods)
    data = record(samples=37.37)
    table = drive.step_table(data["time"], data, len(PIN_DBM), STEP)
    assert np.allclose(table["gain_db"], GAIN_DB, rtol=0, atol=3e-4)
    assert np.allclose(table["pdc_w"], dc(I_PA), rtol=1e-5)


# Compression point

def test_p1db_is_judged_against_the_peak_gain():
    values = run(record())
    assert values["pin_p1db_dbm"] == pytest.approx(-11.0, abs=1e-9)
    assert values["op1db_dbm"] == pytest.approx(8.3, abs=1e-9)
    assert values["gain_ss_db"] == pytest.approx(20.0, abs=1e-9)


def test_p1db_of_a_plain_compressing_gain():
    gain = np.array([20.0, 19.9, 19.7, 19.4, 18.8, 18.0, 17.0])
    values = run(record(gain_db=gain))
    # Threshold 19.0 between 19.4 at -14 dBm and 18.8 at -12 dBm
    pin = -14 + 2 * 0.4 / 0.6
    assert values["pin_p1db_dbm"] == pytest.approx(pin, abs=1e-9)
    assert values["op1db_dbm"] == pytest.approx(pin + 19.0, abs=1e-9)


def test_compression_exactly_on_a_step():
    pin, gain, step = drive.compression(np.array([0.0, 2, 4, 6]), np.array([10.0, 10.0, 9.0, 8.0]))
    assert (pin, gain, step) == (4.0, 9.0, 2)


def test_gain_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="too short"):
        run(record(gain_db=np.array([20.0, 20.0, 19.9, 19.8, 19.6, 19.4, 19.2])))


# Efficiency

def test_pae_at_p1db_and_six_db_back():
    values = run(record())
    at_p1db = pae(-11.0, 8.3, (dc(I_PA[4]) + dc(I_PA[5])) / 2)
    assert values["pae_p1db_pct"] == pytest.approx(at_p1db, rel=1e-9)

    # 2.3 dBm lies between 2.2 dBm (step 1) and 4.3 dBm (step 2)
    fraction = 0.1 / 2.1
    pin = -18 + 2 * fraction
    backed = pae(pin, 2.3, dc(I_PA[1]) + fraction * (dc(I_PA[2]) - dc(I_PA[1])))
    assert values["pae_bo6_pct"] == pytest.approx(backed, rel=1e-9)


def test_supply_current_at_p1db():
    values = run(record())
    expected = 1e3 * ((I_PA[4] + I_PA[5]) / 2 + I_DRV + I_BIAS)
    assert values["idd_p1db_ma"] == pytest.approx(expected, rel=1e-9)


def test_back_off_below_the_first_step_fails():
    # The sweep starts 3 dB below P1dB
    pin = np.array([-14.0, -13, -12, -11, -10, -9, -8])
    gain = np.array([20.0, 19.9, 19.7, 19.4, 18.8, 18.0, 17.0])
    with pytest.raises(MeasureError, match="below the first step"):
        run(record(pin_dbm=pin, gain_db=gain))


# Garbled records

def test_reordered_steps_fail():
    order = [0, 1, 3, 2, 4, 5, 6]
    with pytest.raises(MeasureError, match="does not rise at step 3"):
        run(record(pin_dbm=PIN_DBM[order], gain_db=GAIN_DB[order]))


def test_swapped_supply_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        run(record(sign=(-1, -1, -1)))


def test_one_swapped_supply_fails():
    with pytest.raises(MeasureError, match="supply bias .* wrong sign"):
        run(record(sign=(1, 1, -1)))


def test_too_many_periods_for_the_step_fail():
    with pytest.raises(MeasureError, match="do not fit"):
        run(record(), periods=16)


def test_short_record_fails():
    data = record()
    cut = {name: values[: len(values) * 2 // 3] for name, values in data.items()}
    with pytest.raises(MeasureError, match="outside the record"):
        run(cut)


# Network loss

def test_network_loss_at_the_last_step_short_of_p1db():
    losses = 0.5 + 0.1 * np.arange(len(PIN_DBM))
    values = run(record(drain_loss_db=losses), loss=("vd", "id"))
    assert values["net_loss_db"] == pytest.approx(losses[4], abs=1e-9)


def test_network_loss_with_reversed_current_fails():
    data = record(drain_loss_db=np.full(len(PIN_DBM), 1.0))
    data["id"] = -data["id"]
    with pytest.raises(MeasureError, match="wrong sign"):
        run(data, loss=("vd", "id"))


# Command line

def write_record(path, data):
    wrdata.write(path, "time", data)
    return path


def test_command_line_prints_the_figures(tmp_path):
    path = write_record(tmp_path / "drive_hi.txt", record())
    result = subprocess.run(
        [sys.executable, "-m", "meas.drive", str(path), "--steps", "7", "--step-ns", repr(STEP * 1e9)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["op1db_dbm", "pae_p1db_pct", "pae_bo6_pct", "gain_ss_db", "idd_p1db_ma", "pin_p1db_dbm"]
    assert float(lines["op1db_dbm"]) == pytest.approx(8.3, abs=1e-5)


def test_command_line_fails_on_a_missing_column(tmp_path, capsys):
    data = record()
    del data["i_bias"]
    path = write_record(tmp_path / "drive_hi.txt", data)
    assert drive.main([str(path), "--steps", "7", "--step-ns", repr(STEP * 1e9)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no vector i_bias" in captured.err
    assert len(captured.err.splitlines()) == 1


def test_command_line_prints_the_stress_and_its_device(tmp_path, stress_raw):
    path = write_record(tmp_path / "drive_hi.txt", record())
    stress = [str(CASES / "stress_tran.cir"), str(stress_raw)]
    result = subprocess.run(
        [sys.executable, "-m", "meas.drive", str(path), "--steps", "7", "--step-ns", repr(STEP * 1e9), "--stress", *stress],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert float(dict(line.split(" = ") for line in lines[:-1])["stress_max_v"]) == pytest.approx(2.5, rel=1e-3)
    # The device line has no " = ", so signoff takes no figure from it.
    assert lines[-1].startswith("stress_worst: xdut.xsw d-g 2.49")


def test_command_line_fails_on_a_net_missing_from_the_stress_record(tmp_path, capsys, stress_raw):
    path = write_record(tmp_path / "drive_hi.txt", record())
    netlist = tmp_path / "run.sp"
    netlist.write_text((CASES / "stress_tran.cir").read_text().replace("Xleaf input inner bias leaf", "Xleaf input other bias leaf"))
    assert drive.main([str(path), "--steps", "7", "--step-ns", repr(STEP * 1e9),
                       "--stress", str(netlist), str(stress_raw)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no voltage v(xdut.other)" in captured.err
    assert len(captured.err.splitlines()) == 1
