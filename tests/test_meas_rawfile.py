"""Binary raw reader against ngspice's own output and against garbled files."""
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, rawfile

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 1.95e9


def good_vectors():
    time = np.arange(5) * 1e-12
    return {"time": time, "v(a)": np.array([0.0, 1.0, 2.0, 1.0, 0.0]), "i(v1)": np.full(5, -1e-3)}


def header(count=3, points=5, flags="real", names=("time", "v(a)", "i(v1)")):
    lines = ["Title: * case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def write_bytes(tmp_path, content):
    path = tmp_path / "record.raw"
    path.write_bytes(content)
    return path


# Real ngspice output

def test_ngspice_record_of_every_node(stress_raw):
    record = rawfile.read(stress_raw)
    assert list(record)[0] == "time"
    assert {"v(high)", "v(rf)", "v(xdut.inner)", "i(vhigh)"} <= set(record)
    # 32 samples a period over four periods
    assert len(record["time"]) == 129
    assert record["time"][1] == pytest.approx(PERIOD / 32, rel=1e-9)
    assert np.allclose(record["v(xdut.inner)"], 0.3, rtol=0, atol=1e-9)
    assert record["v(rf)"][8] == pytest.approx(1.5, abs=2e-3)
    assert record["v(rf)"][24] == pytest.approx(-0.5, abs=2e-3)


def test_ngspice_keeps_no_device_internal_node(stress_raw):
    assert not [name for name in rawfile.read(stress_raw) if "#" in name]


# Writer round trip

def test_write_then_read(tmp_path):
    vectors = good_vectors()
    rawfile.write(tmp_path / "record.raw", vectors)
    record = rawfile.read(tmp_path / "record.raw")
    assert list(record) == ["time", "v(a)", "i(v1)"]
    for name, values in vectors.items():
        assert np.array_equal(record[name], values)


def test_names_are_lower_case(tmp_path):
    vectors = good_vectors()
    vectors["V(XDUT.N1)"] = vectors.pop("v(a)")
    rawfile.write(tmp_path / "record.raw", vectors)
    assert "v(xdut.n1)" in rawfile.read(tmp_path / "record.raw")


# Garbled or missing input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_ascii_raw_fails(tmp_path):
    path = write_bytes(tmp_path, header().replace(b"Binary:", b"Values:") + b" 0\t0.0\n")
    with pytest.raises(MeasureError, match="ASCII"):
        rawfile.read(path)


def test_other_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        rawfile.read(write_bytes(tmp_path, b" time vs\n 0.0 1.0\n"))


def data(table):
    return np.asarray(table, dtype=np.float64).tobytes()


GOOD_TABLE = np.column_stack(list(good_vectors().values()))


@pytest.mark.parametrize(
    "content, message",
    [
        (header() + data(GOOD_TABLE)[:-8], "bytes of data"),
        (header() + data(GOOD_TABLE) + data([0.0]), "bytes of data"),
        (header(points=6) + data(GOOD_TABLE), "bytes of data"),
        (header(count=4) + data(GOOD_TABLE), "lists 3 variables"),
        (header(flags="complex") + data(GOOD_TABLE), "complex"),
        (header(points=1) + data(GOOD_TABLE[:1]), "at least two"),
        (header(points="many") + data(GOOD_TABLE), "No. Points is 'many'"),
        (header(names=("frequency", "v(a)", "i(v1)")) + data(GOOD_TABLE), "scale is 'frequency'"),
        (header(names=("time", "v(a)", "v(a)")) + data(GOOD_TABLE), "v\\(a\\) listed twice"),
        (header().replace(b"\t1\tv(a)", b"\t7\tv(a)") + data(GOOD_TABLE), "variable line 1"),
        (header().replace(b"Flags: real\n", b"") + data(GOOD_TABLE), "no Flags"),
        (header().replace(b"Date: none", b"Date none") + data(GOOD_TABLE), "header line 2"),
        (header() + data(np.where(GOOD_TABLE == 2.0, np.nan, GOOD_TABLE)), "v\\(a\\) is nan at point 2"),
        (header() + data(GOOD_TABLE[[0, 1, 3, 2, 4]]), "does not increase at point 3"),
    ],
)
def test_garbled_file_fails(tmp_path, content, message):
    with pytest.raises(rawfile.RawfileError, match=message):
        rawfile.read(write_bytes(tmp_path, content))
