"""Interpolation and table checks of design/gmid.py, on synthetic tables."""

import csv
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

SCRIPT = Path(__file__).resolve().parent.parent / "design" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

DEVICE = "sky130_fd_pr__nfet_01v8"
LENGTH = 0.15
CORNER = "tt"

# EKV long-channel transistor with a constant leakage floor
VT = 0.45
SLOPE = 1.3 * 0.02585
SPECIFIC = 2e-6
LEAKAGE = 1e-12
CGG = 1e-15
GDS_RATIO = 20.0


def current(vgs):
    return SPECIFIC * math.log1p(math.exp((vgs - VT) / (2 * SLOPE))) ** 2 + LEAKAGE


def transconductance(vgs):
    half = (vgs - VT) / (2 * SLOPE)
    root = math.log1p(math.exp(half))
    return SPECIFIC * root / SLOPE / (1 + math.exp(-half))


def gm_id(vgs):
    return transconductance(vgs) / current(vgs)


def synthetic_table():
    vgs = np.round(np.arange(0.0, 1.2001, 0.005), 6)
    gm = np.array([transconductance(v) for v in vgs])
    drain = np.array([current(v) for v in vgs])
    return {
        "vgs_v": vgs,
        "id_a_per_um": drain,
        "gm_id_per_v": gm / drain,
        "ft_hz": gm / (2 * math.pi * CGG),
        "gm_gds": np.full_like(vgs, GDS_RATIO),
        "cgg_f_per_um": np.full_like(vgs, CGG),
        "cgg_model_f_per_um": np.full_like(vgs, 0.6 * CGG),
        "vdsat_v": 0.05 + 0.5 * np.maximum(vgs - VT, 0),
        "vth_v": np.full_like(vgs, VT),
        "gm_s_per_um": gm,
        "gds_s_per_um": gm / GDS_RATIO,
        "gmbs_s_per_um": 0.2 * gm,
        "gm2_s_per_v_um": gmid.taylor(vgs, gm)[0],
        "gm3_s_per_v2_um": gmid.taylor(vgs, gm)[1],
    }


@pytest.fixture
def tables(tmp_path):
    gmid.write_table(gmid.table_path(DEVICE, LENGTH, 1.0, 0.0, CORNER, tmp_path), synthetic_table())
    return tmp_path


def path_in(folder):
    return gmid.table_path(DEVICE, LENGTH, 1.0, 0.0, CORNER, folder)


def test_query_from_gmid(tables):
    peak = max(gm_id(v) for v in np.arange(0.0, 1.2, 0.001))
    for target in (5.0, 10.0, 15.0):
        assert target < peak
        vgs = brentq(lambda v: gm_id(v) - target, VT - 0.1, 1.2)
        row = gmid.query(DEVICE, LENGTH, CORNER, gmid=target, tables=tables)
        assert row["gm_id_per_v"] == pytest.approx(target, rel=1e-6)
        assert row["vgs_v"] == pytest.approx(vgs, abs=2e-3)
        assert row["id_a_per_um"] == pytest.approx(current(vgs), rel=0.02)
        assert row["ft_hz"] == pytest.approx(transconductance(vgs) / (2 * math.pi * CGG), rel=0.02)
        assert row["gm_gds"] == pytest.approx(GDS_RATIO)


def test_query_from_current(tables):
    for vgs in (0.45, 0.6, 0.9):
        row = gmid.query(DEVICE, LENGTH, CORNER, id_per_um=current(vgs), tables=tables)
        assert row["vgs_v"] == pytest.approx(vgs, abs=1e-3)
        assert row["id_a_per_um"] == pytest.approx(current(vgs), rel=1e-9)
        assert row["gm_id_per_v"] == pytest.approx(gm_id(vgs), rel=0.01)


def test_query_from_vgs(tables):
    row = gmid.query(DEVICE, LENGTH, CORNER, vgs=0.7, tables=tables)
    assert row["id_a_per_um"] == pytest.approx(current(0.7), rel=0.01)
    assert row["gm_id_per_v"] == pytest.approx(gm_id(0.7), rel=0.01)
    assert row["vdsat_v"] == pytest.approx(0.05 + 0.5 * (0.7 - VT), rel=1e-6)


def test_leakage_side_is_not_taken(tables):
    # The leakage floor makes gm/ID fall again at low VGS, so the target occurs twice.
    table = synthetic_table()
    peak = int(np.argmax(table["gm_id_per_v"]))
    target = 0.5 * (table["gm_id_per_v"][0] + table["gm_id_per_v"][peak])
    vgs = brentq(lambda v: gm_id(v) - target, table["vgs_v"][peak], 1.2)
    row = gmid.query(DEVICE, LENGTH, CORNER, gmid=target, tables=tables)
    assert row["vgs_v"] == pytest.approx(vgs, abs=2e-3)


def test_threshold(tables):
    point = gmid.threshold(gmid.load_table(path_in(tables)))
    vgs = brentq(lambda v: gm_id(v) - point["gm_id_peak"] / 2, VT - 0.1, 1.2)
    assert point["vgs_half_peak"] == pytest.approx(vgs, abs=2e-3)
    assert point["vth_model"] == pytest.approx(VT)


def test_out_of_range_inputs_fail(tables):
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=100.0, tables=tables)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.query(DEVICE, LENGTH, CORNER, id_per_um=1.0, tables=tables)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.query(DEVICE, LENGTH, CORNER, vgs=1.5, tables=tables)
    with pytest.raises(gmid.GmidError, match="exactly one"):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=10.0, vgs=0.7, tables=tables)


def test_unswept_sizes_fail(tables):
    with pytest.raises(gmid.GmidError, match="not swept"):
        gmid.query(DEVICE, 0.16, CORNER, gmid=10.0, tables=tables)
    with pytest.raises(gmid.GmidError, match="not swept"):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=10.0, vds=1.8, tables=tables)
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.query("nfet_03v3", LENGTH, CORNER, gmid=10.0, tables=tables)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=10.0, tables=tmp_path)


def rewrite(path, edit):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    edit(rows)
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def drop_column(rows):
    column = rows[0].index("ft_hz")
    for row in rows:
        del row[column]


def put(value):
    def edit(rows):
        rows[40][2] = value
    return edit


def swap_rows(rows):
    rows[10], rows[11] = rows[11], rows[10]


def keep_header(rows):
    del rows[1:]


def empty(rows):
    rows.clear()


@pytest.mark.parametrize("edit, reason", [
    (keep_header, "fewer than two rows"),
    (empty, "empty"),
    (drop_column, "lacks columns ft_hz"),
    (put("nan"), "NaN"),
    (put("inf"), "NaN or infinite"),
    (put("0.3x"), "line 41"),
    (lambda rows: rows[40].pop(), "line 41: 13 fields"),
    (swap_rows, "not strictly increasing"),
])
def test_garbled_table_fails(tables, edit, reason):
    rewrite(path_in(tables), edit)
    with pytest.raises(gmid.GmidError, match=reason):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=10.0, tables=tables)


def test_second_hump_fails(tables):
    def hump(rows):
        column = rows[0].index("gm_id_per_v")
        rows[150][column] = str(float(rows[150][column]) * 1.5)
    rewrite(path_in(tables), hump)
    with pytest.raises(gmid.GmidError, match="rises again"):
        gmid.query(DEVICE, LENGTH, CORNER, gmid=10.0, tables=tables)


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_cli_query(tables):
    result = run_cli("--tables", str(tables), "query", "nfet_01v8", "--l", "0.15",
                     "--corner", CORNER, "--id-per-um", str(current(0.6) * 1e6))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split()[:2] for line in result.stdout.splitlines())
    assert float(printed["VGS"]) == pytest.approx(0.6, abs=1e-3)
    assert float(printed["ID/W"]) == pytest.approx(current(0.6) * 1e6, rel=1e-3)


def test_cli_fails_on_garbled_table(tables):
    rewrite(path_in(tables), put("nan"))
    result = run_cli("--tables", str(tables), "query", "nfet_01v8", "--l", "0.15",
                     "--corner", CORNER, "--gmid", "10")
    assert result.returncode != 0
    assert "NaN" in result.stderr


def wrdata_file(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reader(tmp_path):
    names = ["@m.x1.m" + DEVICE + "[id]"]
    grid = gmid.vgs_grid()
    wrdata_file(tmp_path / "good.dat", ["v-sweep", *names], [[v, 1e-6 * v] for v in grid])
    data = gmid.read_sweep(tmp_path / "good.dat", names)
    assert data[names[0]][-1] == pytest.approx(1.8e-6)

    wrdata_file(tmp_path / "short.dat", ["v-sweep", *names], [[v, 1.0] for v in grid[:-1]])
    with pytest.raises(gmid.GmidError, match="sweep points"):
        gmid.read_sweep(tmp_path / "short.dat", names)

    wrdata_file(tmp_path / "nan.dat", ["v-sweep", *names], [[v, math.nan] for v in grid])
    with pytest.raises(gmid.GmidError, match="NaN"):
        gmid.read_sweep(tmp_path / "nan.dat", names)

    with pytest.raises(gmid.GmidError, match="columns"):
        gmid.read_sweep(tmp_path / "good.dat", names + ["@m.x1.m" + DEVICE + "[gm]"])

    with pytest.raises(gmid.GmidError, match="wrote no"):
        gmid.read_sweep(tmp_path / "absent.dat", names)


def test_gate_reader(tmp_path):
    header = ["frequency", gmid.gate_current(1), gmid.gate_current(2)]
    row = [gmid.GATE_FREQUENCY, 2 * math.pi * 1e6 * 3e-15, 2 * math.pi * 1e6 * 5e-15]
    text = "".join(" ".join(header) + "\n" + " ".join(map(str, row)) + "\n" for _ in gmid.vgs_grid())
    (tmp_path / "gate.dat").write_text(text)
    cgg = gmid.read_gate(tmp_path / "gate.dat", 2)
    assert cgg.shape == (gmid.VGS_POINTS, 2)
    assert cgg[0] == pytest.approx([3e-15, 5e-15])

    with pytest.raises(gmid.GmidError, match="columns"):
        gmid.read_gate(tmp_path / "gate.dat", 3)


def test_ngspice_log_checks():
    corner = gmid.Corner("tt", "tt", 27.0)
    good = "Note: Compatibility modes selected: hs a\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    gmid.check_log(good, corner)
    with pytest.raises(gmid.GmidError, match="no such vector"):
        gmid.check_log(good + "Error: no such vector @m.x1.m[gm]\n", corner)
    with pytest.raises(gmid.GmidError, match="hsa"):
        gmid.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", corner)
    with pytest.raises(gmid.GmidError, match="ran at"):
        gmid.check_log(good.replace("TEMP = 27", "TEMP = 85"), corner)


def test_kit_section(tmp_path):
    (tmp_path / "models.spice").write_text("* models\n")
    (tmp_path / "sky130.lib.spice").write_text(
        ".lib tt\n.param corner_factor=1\n.include models.spice\n.endl tt\n"
    )
    lines = gmid.kit_section("tt", tmp_path)
    assert lines == [".param corner_factor=1", f'.include "{(tmp_path / "models.spice").resolve()}"']
    with pytest.raises(gmid.GmidError, match="no .lib ss"):
        gmid.kit_section("ss", tmp_path)
    with pytest.raises(gmid.GmidError, match="kit 'nokit'"):
        gmid.kit_folder("nokit", tmp_path)


def test_junctions_follow_the_finger_width():
    sizes = gmid.junctions(5.0, 4)
    assert sizes["ad"] == pytest.approx(2 * 5.0 * gmid.STRIP)
    assert sizes["as"] == pytest.approx(3 * 5.0 * gmid.STRIP)
    assert sizes["pd"] == pytest.approx(4 * (5.0 + gmid.STRIP))
    assert sizes["ps"] == pytest.approx(6 * (5.0 + gmid.STRIP))


def test_derive_normalizes_and_checks():
    ones = np.ones(3)
    raw = {"vgs": np.array([0.5, 0.6, 0.7]), "id": 2e-5 * ones, "gm": 2e-4 * ones,
           "gds": 1e-5 * ones, "gmbs": 3e-5 * ones, "cgg": 6e-15 * ones,
           "cgg_total": 1e-14 * ones, "vth": 0.7 * ones, "vdsat": 0.1 * ones}
    table = gmid.derive(raw, 20.0, "raw")
    assert table["id_a_per_um"][0] == pytest.approx(1e-6)
    assert table["gm_id_per_v"][0] == pytest.approx(10.0)
    assert table["ft_hz"][0] == pytest.approx(2e-4 / (2 * math.pi * 1e-14))
    assert table["cgg_f_per_um"][0] == pytest.approx(5e-16)
    assert table["cgg_model_f_per_um"][0] == pytest.approx(3e-16)
    assert table["gm_gds"][0] == pytest.approx(20.0)

    raw["gds"] = np.array([1e-5, 0.0, 1e-5])
    with pytest.raises(gmid.GmidError, match="gds is not positive"):
        gmid.derive(raw, 20.0, "raw")


def test_taylor_coefficients_of_a_known_curve():
    # ID = c u^3 with u = VGS - 0.3 has gm = 3c u^2, gm2 = 3c u and gm3 = c; second-order
    # differences are exact on it, the sweep's ends included.
    c = 1e-4
    vgs = np.round(np.arange(0.2, 1.8001, 0.01), 6)
    u = vgs - 0.3
    gm2, gm3 = gmid.taylor(vgs, 3 * c * u ** 2)
    assert gm2 == pytest.approx(3 * c * u, abs=1e-12)
    assert gm3 == pytest.approx(np.full_like(vgs, c), rel=1e-9)

    # ID = I0 exp(VGS / a) has gm2 = ID / (2 a^2) and gm3 = ID / (6 a^3). On the 10 mV grid the
    # twice-taken differences span 20 mV, so gm3 reads (20 mV / a)^2 / 12, about 3 %, high.
    a = 1.3 * 0.02585
    drain = 1e-12 * np.exp(vgs / a)
    gm2, gm3 = gmid.taylor(vgs, drain / a)
    inside = slice(2, -2)
    assert gm2[inside] == pytest.approx(drain[inside] / (2 * a ** 2), rel=2e-2)
    assert gm3[inside] == pytest.approx(drain[inside] / (6 * a ** 3) * (1 + (0.02 / a) ** 2 / 12), rel=2e-3)


def test_gm3_of_the_ekv_curve_changes_sign_once():
    # An exponential below threshold expands (gm3 > 0) and a square law with a soft knee compresses
    # just above it: gm3 crosses zero once, near VT, and the table gives that point.
    table = synthetic_table()
    ones = np.ones_like(table["vgs_v"])
    raw = {"vgs": table["vgs_v"], "id": table["id_a_per_um"], "gm": table["gm_s_per_um"],
           "gds": table["gds_s_per_um"], "gmbs": table["gmbs_s_per_um"], "cgg": 0.6 * CGG * ones,
           "cgg_total": CGG * ones, "vth": VT * ones, "vdsat": table["vdsat_v"]}
    derived = gmid.derive(raw, 1.0, "ekv")
    zero = gmid.gm3_zero(derived, "ekv")

    # the same zero from the curve itself, by fine differences of its gm
    def third(vgs):
        step = 1e-4
        return transconductance(vgs + step) - 2 * transconductance(vgs) + transconductance(vgs - step)

    assert zero["vgs_gm3_zero"] == pytest.approx(brentq(third, VT + 0.1, VT + 0.4), abs=2e-3)
    assert zero["id_gm3_zero"] == pytest.approx(current(zero["vgs_gm3_zero"]), rel=1e-2)
    assert derived["gm3_s_per_v2_um"][0] > 0 > derived["gm3_s_per_v2_um"][-1]


def test_gm3_zero_needs_a_sign_change():
    table = {"vgs_v": np.array([0.1, 0.2, 0.3]), "gm3_s_per_v2_um": np.array([1.0, 2.0, 3.0])}
    with pytest.raises(gmid.GmidError, match="never falls through zero"):
        gmid.gm3_zero(table, "rising")
