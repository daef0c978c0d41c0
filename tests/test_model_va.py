"""The Verilog-A model in ngspice against its own equations, on made-up parameters."""
import shutil
import subprocess

import numpy as np
import pytest

from meas import wrdata
from model import fit, runs

CARD = "fc=50e6 p_low=-30 p_high=0 g0=6 g1=1 q0=30 q1=-4 kg0=0.5 kq0=2"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed, so the model cannot be compiled")
    subprocess.run(["openvaf", str(runs.ROOT / "model" / "oshtide_pa.va"), "-o", str(folder / "pa.osdi")],
                   check=True, capture_output=True)
    return folder / "pa.osdi"


def simulate(osdi, folder, source, stop):
    deck = folder / "va.sp"
    deck.write_text(f"""* model check
.model pa oshtide_pa {CARD}
{source}
Npa in_i in_q out_i out_q pa
.control
pre_osdi {osdi}
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.05n {stop} 0 0.05n
linearize
wrdata out.txt in_i in_q out_i out_q
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return wrdata.read(folder / "out.txt", ["in_i", "in_q", "out_i", "out_q"])


def expected_gain(power, envelope_power):
    low, high = -30, 0
    s = (np.clip(power, low, high) + 15) / 15
    lag = np.clip(envelope_power, low, high) - np.clip(power, low, high)
    return 6 + s + 0.5 * lag, 30 - 4 * s + 2 * lag


def test_static_gain_and_phase(osdi, tmp_path):
    data = simulate(osdi, tmp_path, "Vin_i in_i 0 0.08\nVin_q in_q 0 -0.03", "5n")
    x = 0.08 - 0.03j
    gain, phase = expected_gain(fit.dbm(x), fit.dbm(x))
    y = data["out_i"][-1] + 1j * data["out_q"][-1]
    assert 20 * np.log10(abs(y / x)) == pytest.approx(gain, abs=1e-6)
    assert np.degrees(np.angle(y / x)) == pytest.approx(phase, abs=1e-5)


def test_output_held_above_the_fitted_range(osdi, tmp_path):
    data = simulate(osdi, tmp_path, "Vin_i in_i 0 1.0\nVin_q in_q 0 0", "5n")
    top = 10 ** ((0 - 10) / 20)  # the amplitude of 0 dBm
    gain, _ = expected_gain(0.0, 0.0)
    assert np.hypot(data["out_i"][-1], data["out_q"][-1]) == pytest.approx(top * 10 ** (gain / 20), rel=1e-6)


def test_bias_term_follows_one_pole_after_a_step(osdi, tmp_path):
    data = simulate(osdi, tmp_path, "Vin_i in_i 0 pwl(0 0.01 10n 0.01 10.5n 0.2)\nVin_q in_q 0 0", "40n")
    time = data["time"]
    state = fit.envelope(time, data["in_i"], 50e6)
    gain, phase = expected_gain(fit.dbm(data["in_i"]), fit.dbm(state))
    y = data["out_i"] + 1j * data["out_q"]
    after = time > 12e-9
    assert np.max(np.abs(20 * np.log10(np.abs(y[after]) / data["in_i"][after]) - gain[after])) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(y[after])) - phase[after])) < 0.1
    # right after the step the envelope still sits 26 dB low, so the gain is well below its settled value
    assert gain[np.searchsorted(time, 12e-9)] < gain[-1] - 3
