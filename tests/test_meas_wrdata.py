"""wrdata reader against ngspice's own output and against garbled files."""
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata

CASES = Path(__file__).parent / "cases"


def write_text(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


GOOD = """ time            vs              vout
 0.00000000e+00  1.00000000e+00  2.00000000e+00
 1.00000000e-12  1.50000000e+00  2.50000000e+00
 2.00000000e-12  1.75000000e+00  2.75000000e+00
"""


# Real ngspice output

def test_sparameters_from_ngspice_are_complex():
    data = wrdata.read(CASES / "ladder_sp.txt", ["S_1_1", "S_2_1"], scale="frequency")
    assert np.allclose(data["frequency"], [1e9, 1.5e9, 2e9, 2.5e9, 3e9], rtol=0, atol=1e-3)
    assert data["S_1_1"][0] == pytest.approx(-4.986550094109354e-02 + 3.206904683650084e-02j, abs=1e-16)
    assert data["S_2_1"][4] == pytest.approx(-4.887498053273566e-02 - 8.596921499461122e-01j, abs=1e-16)


def test_transient_from_ngspice_after_linearize():
    data = wrdata.read(CASES / "rc_tran.txt", ["V(IN)", "v(out)"])
    assert len(data["time"]) == 51
    assert data["time"][-1] == pytest.approx(1e-9, rel=1e-12)
    assert data["V(IN)"][1] == pytest.approx(2.41884607e-01, rel=1e-12)
    assert not np.iscomplexobj(data["v(out)"])


def test_transient_from_ngspice_without_linearize_fails():
    with pytest.raises(MeasureError, match="not uniform"):
        wrdata.read(CASES / "rc_tran_raw.txt", ["v(in)"])


def test_sparameter_file_is_not_a_transient():
    with pytest.raises(MeasureError, match="scale is 'frequency'"):
        wrdata.read(CASES / "ladder_sp.txt", ["S_1_1"])


# Writer round trip

@pytest.mark.parametrize("digits", [9, 16])
def test_write_then_read(tmp_path, digits):
    frequency = np.array([1e9, 2e9, 3e9])
    s21 = np.array([0.1 - 0.2j, 0.3 + 0.4j, -0.5 + 0.6j])
    path = tmp_path / "sp.txt"
    wrdata.write(path, "frequency", {"frequency": frequency, "S_2_1": s21, "gain": np.abs(s21)}, digits)
    data = wrdata.read(path, ["S_2_1", "gain"], scale="frequency")
    assert np.allclose(data["S_2_1"], s21, rtol=10.0 ** (1 - digits), atol=0)
    assert np.allclose(data["gain"], np.abs(s21), rtol=10.0 ** (1 - digits), atol=0)


def test_writer_layout_matches_ngspice(tmp_path):
    source = (CASES / "rc_tran.txt").read_text().splitlines()
    data = wrdata.read(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    path = tmp_path / "copy.txt"
    wrdata.write(path, "time", data)
    assert path.read_text().splitlines()[:5] == source[:5]


# Time grid

def late_grid(count, step=1e-12, start=2e-6):
    return start + step * np.arange(count)


def test_rounded_time_stamps_of_a_long_record_pass(tmp_path):
    # At 2 us the nine printed digits resolve only 1e-14 s, a hundredth of the step.
    time = late_grid(400)
    path = tmp_path / "late.txt"
    wrdata.write(path, "time", {"time": time, "vs": np.cos(time * 1e12)})
    data = wrdata.read(path, ["vs"])
    assert len(data["time"]) == 400


def test_dropped_sample_fails(tmp_path):
    time = np.delete(late_grid(400), 200)
    path = tmp_path / "dropped.txt"
    wrdata.write(path, "time", {"time": time, "vs": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="not uniform"):
        wrdata.read(path, ["vs"])


def test_displaced_sample_fails_at_full_precision(tmp_path):
    time = late_grid(400)
    time[100] += 1e-16
    path = tmp_path / "moved.txt"
    wrdata.write(path, "time", {"time": time, "vs": np.zeros_like(time)}, digits=17)
    with pytest.raises(MeasureError, match="not uniform"):
        wrdata.read(path, ["vs"])


# Stop time of the transient

def test_ngspice_record_ending_on_the_stop_passes():
    assert len(wrdata.read(CASES / "rc_tran.txt", ["v(in)"], stop=1e-9)["time"]) == 51


def test_ngspice_row_past_the_stop_fails():
    # stopped at 0.999 ns, linearize still writes a row at 1 ns
    with pytest.raises(MeasureError, match="1e-09 s lies past the transient's stop at 9.99e-10 s"):
        wrdata.read(CASES / "rc_tran_short.txt", ["v(in)"], stop=0.999e-9)


def write_qpsk_grid(tmp_path, past):
    # the model bench's QPSK run: 20,992 samples at 30.72 MHz, eleven printed digits
    time = np.arange(20992) / 30.72e6
    path = tmp_path / "qpsk.txt"
    wrdata.write(path, "time", {"time": time, "vs": np.ones_like(time)}, digits=11)
    return path, time[-1] - past / 30.72e6


def test_long_record_inside_the_stop_passes(tmp_path):
    path, stop = write_qpsk_grid(tmp_path, -0.25)
    assert len(wrdata.read(path, ["vs"], stop=stop)["time"]) == 20992


def test_long_record_slightly_past_the_stop_fails(tmp_path):
    path, stop = write_qpsk_grid(tmp_path, 0.0035)
    with pytest.raises(MeasureError, match="past the transient's stop"):
        wrdata.read(path, ["vs"], stop=stop)


# Garbled or missing input

def test_good_text_reads(tmp_path):
    data = wrdata.read(write_text(tmp_path, GOOD), ["vs", "vout"])
    assert data["vout"].tolist() == [2.0, 2.5, 2.75]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt", ["vs"])


def test_missing_vector_fails_and_lists_the_columns(tmp_path):
    with pytest.raises(MeasureError, match=r"no vector i_pa .*vs, vout"):
        wrdata.read(write_text(tmp_path, GOOD), ["vs", "i_pa"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0.0 1.0\n 1.0 2.0\n", "no header"),
        (" time vs\n 0.0 1.0\n", "at least two"),
        (" time vs\n", "at least two"),
        (" time vs\n 0.0 1.0\n 1e-12\n 2e-12 3.0\n", "data row 2 has 1 fields"),
        (" time vs\n 0.0 1.0\n 1e-12 2.0 5.0\n 2e-12 3.0\n", "data row 2 has 3 fields"),
        (" time vs\n 0.0 1.0 5.0\n 1e-12 2.0 5.0\n", "data row 1 has 3 fields"),
        (" time vs\n 0.0 1.0\n 1e-12 abc\n 2e-12 3.0\n", "'abc', which is not a number"),
        (" time vs\n 0.0 1.0\n 1e-12 2.0#note\n", "'2.0#note', which is not a number"),
        (" time vs\n 0.0 1.0\n 1e-12 nan\n 2e-12 3.0\n", "vs is nan in data row 2"),
        (" time vs\n 0.0 1.0\n 1e-12 inf\n 2e-12 3.0\n", "vs is inf"),
        (" time vs\n 0.0 1.0\n 2e-12 2.0\n 1e-12 3.0\n", "does not increase at data row 3"),
        (" time vs\n 0.0 1.0\n 1e-12 2.0\n 1e-12 3.0\n", "does not increase"),
        (" time vs\n 0.00000000e+00 1.0\n 1.00000000e-12 2.0\n 3.00000000e-12 3.0\n", "not uniform"),
        (" time vs vout vs\n 0.0 1.0 2.0 3.0\n 1e-12 1.0 2.0 3.0\n", "appears twice"),
        (" time vs vs\n 0.0 1.0 2.0\n 1e-12 1.0 2.0\n", "complex in a transient"),
    ],
)
def test_garbled_text_fails(tmp_path, text, message):
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(write_text(tmp_path, text), ["vs"])
