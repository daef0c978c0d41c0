#!/usr/bin/env python3
"""gm/ID sizing tables for the oshtide-relay driver and cascode transistors."""

import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "oshtide.limits.toml"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "sky130A"

# Sweep grid
VGS_START = 0.2
VGS_STOP = 1.8
VGS_STEP = 0.01
VGS_POINTS = round((VGS_STOP - VGS_START) / VGS_STEP) + 1

FINGERS = 4
PARALLEL_RUNS = 2
PLATEAU_RIPPLE = 1e-4
GATE_FREQUENCY = 1e6

# The kit's schematic symbols size every source and drain strip 0.29 um long,
# counting a shared strip once. We use the same numbers so the tables match
# what a schematic netlists.
STRIP = 0.29

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")

COLUMNS = (
    "vgs_v",
    "id_a_per_um",
    "gm_id_per_v",
    "ft_hz",
    "gm_gds",
    "cgg_f_per_um",
    "cgg_model_f_per_um",
    "vdsat_v",
    "vth_v",
    "gm_s_per_um",
    "gds_s_per_um",
    "gmbs_s_per_um",
    "gm2_s_per_v_um",
    "gm3_s_per_v2_um",
)


class GmidError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    finger_width: float
    lengths: tuple
    biases: tuple  # (VDS, VSB) pairs


DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device(
        "sky130_fd_pr__nfet_01v8", 5.0,
        (0.15, 0.18, 0.25, 0.5),
        ((0.5, 0.0), (1.0, 0.0)),
    ),
    "sky130_fd_pr__nfet_g5v0d10v5": Device(
        "sky130_fd_pr__nfet_g5v0d10v5", 10.0,
        (0.5, 0.6, 1.0),
        ((1.0, 0.0), (2.0, 0.0), (1.0, 0.5)),
    ),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Instance:
    device: Device
    length: float
    vds: float
    vsb: float


# Names and lookups

def resolve_device(name):
    for full in DEVICES:
        if name in (full, full.removeprefix("sky130_fd_pr__")):
            return DEVICES[full]
    raise GmidError(f"unknown device {name!r}; known: {', '.join(DEVICES)}")


def swept_value(value, choices, what):
    for choice in choices:
        if abs(value - choice) < 1e-9:
            return choice
    listed = ", ".join(f"{c:g}" for c in choices)
    raise GmidError(f"{what} {value:g} was not swept; tables exist at {listed}")


def table_path(device, length, vds, vsb, corner, tables=TABLES):
    short = device.removeprefix("sky130_fd_pr__")
    return Path(tables) / f"{short}_l{length:.2f}_vds{vds:.2f}_vsb{vsb:.2f}_{corner}.csv"


def load_corners(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"cannot read sign-off corners from {limits}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise GmidError(f"corner entry {entry!r} in {limits} is incomplete") from error
    if not corners:
        raise GmidError(f"no [[corner]] entries in {limits}")
    return corners


# Deck

def kit_folder(kit=KIT, pdk_root=PDK_ROOT):
    folder = Path(pdk_root) / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise GmidError(f"kit {kit!r} has no combined model library under {pdk_root}")
    return folder


def kit_section(process, folder):
    """Lines of one .lib section, with its includes made absolute."""
    # Calling `.lib file tt` costs about 12 s of parsing a run. Pasting the
    # section's own lines with absolute include paths loads in well under a second.
    library = Path(folder) / "sky130.lib.spice"
    lines = library.read_text().splitlines()
    try:
        start = lines.index(f".lib {process}")
        stop = lines.index(f".endl {process}", start)
    except ValueError as error:
        raise GmidError(f"{library} has no .lib {process} section") from error
    section = []
    for line in lines[start + 1:stop]:
        found = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if found:
            target = (Path(folder) / found.group(1)).resolve()
            if not target.is_file():
                raise GmidError(f"{library} section {process} includes missing {target}")
            line = f'.include "{target}"'
        section.append(line)
    return section


def instances():
    return [
        Instance(device, length, vds, vsb)
        for device in DEVICES.values()
        for length in device.lengths
        for vds, vsb in device.biases
    ]


def junctions(finger_width, fingers):
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger_width * STRIP,
        "as": sources * finger_width * STRIP,
        "pd": 2 * drains * (finger_width + STRIP),
        "ps": 2 * sources * (finger_width + STRIP),
    }


def vector(number, instance, quantity):
    return f"@m.x{number}.m{instance.device.name}[{quantity}]"


def vgs_grid():
    return [round(VGS_START + VGS_STEP * k, 6) for k in range(VGS_POINTS)]


def build_deck(corner, folder, plan):
    lines = [f"* oshtide-relay gm/ID sweep, {corner.process} at {corner.temp:g} C"]
    lines += kit_section(corner.process, folder)
    lines.append("")
    lines.append(f"Vg g 0 dc {VGS_START} ac 1")

    # Transistors, each with its own gate ammeter and drain supply
    for number, instance in enumerate(plan, 1):
        device = instance.device
        width = device.finger_width * FINGERS
        sizes = junctions(device.finger_width, FINGERS)
        geometry = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
        body = f"b{number}" if instance.vsb else "0"
        lines.append(f"Vm{number} g g{number} 0")
        lines.append(f"Vd{number} d{number} 0 {instance.vds}")
        if instance.vsb:
            lines.append(f"Vb{number} b{number} 0 {-instance.vsb}")
        lines.append(
            f"X{number} d{number} g{number} 0 {body} {device.name} "
            f"w={width:.6g} l={instance.length:.6g} nf={FINGERS} {geometry}"
        )

    lines.append(f".temp {corner.temp:g}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for number, instance in enumerate(plan, 1):
        vectors = " ".join(vector(number, instance, q) for q in QUANTITIES)
        lines.append(f"save {vectors} vm{number}#branch")

    # DC sweep
    lines.append(f"dc Vg {VGS_START} {VGS_STOP} {VGS_STEP}")
    for number, instance in enumerate(plan, 1):
        vectors = " ".join(vector(number, instance, q) for q in QUANTITIES)
        lines.append(f"wrdata x{number}.dat {vectors}")
    lines.append("destroy all")

    # The model's [cgg] leaves out the overlap and fringe capacitance, which
    # is over a third of the gate load at these lengths. We take the whole gate
    # capacitance from the gate current of a 1 MHz AC run at every sweep point.
    lines.append("set appendwrite")
    currents = " ".join(gate_current(number) for number in range(1, len(plan) + 1))
    for vgs in vgs_grid():
        lines.append(f"alter vg dc={vgs}")
        lines.append(f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}")
        lines.append(f"wrdata gate.dat {currents}")
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def gate_current(number):
    return f"imag(i(vm{number}))"


# Running ngspice

def check_log(log, corner):
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise GmidError(f"ngspice at {corner.name}: {line.strip()}")
    # Without the kit's hsa compatibility mode ngspice picks the model bin from
    # the total width instead of the finger width, and every multi-finger table
    # comes out quietly wrong.
    if not re.search(r"Compatibility modes selected:.*\bhs\b", log):
        raise GmidError(f"ngspice at {corner.name} did not run in the kit's hsa mode")
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temps != {corner.temp}:
        raise GmidError(f"ngspice at {corner.name} ran at {sorted(temps)} C, not {corner.temp:g} C")


def read_columns(path, header):
    """Rows of a wrdata file; appended runs repeat the header, which is skipped."""
    if not Path(path).is_file():
        raise GmidError(f"ngspice wrote no {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number == 1 and fields != header:
                raise GmidError(f"{path}: columns {fields}, expected {header}")
            if fields == header:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise GmidError(f"{path} line {number}: {error}") from error
            if len(values) != len(header):
                raise GmidError(f"{path} line {number}: {len(values)} fields, expected {len(header)}")
            rows.append(values)
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if len(data) != VGS_POINTS:
        raise GmidError(f"{path}: {len(data)} sweep points, expected {VGS_POINTS}")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: NaN or infinite values")
    return data


def read_sweep(path, names):
    """DC sweep columns keyed by vector name, with the swept VGS as 'vgs'."""
    data = read_columns(path, ["v-sweep", *names])
    if np.max(np.abs(data[:, 0] - vgs_grid())) > 1e-6:
        raise GmidError(f"{path}: sweep points are off the {VGS_STEP} V grid")
    return {"vgs": data[:, 0], **{name: data[:, i + 1] for i, name in enumerate(names)}}


def read_gate(path, count):
    """Whole gate capacitance of each instance (F) at every sweep point."""
    data = read_columns(path, ["frequency", *(gate_current(n) for n in range(1, count + 1))])
    if np.any(np.abs(data[:, 0] - GATE_FREQUENCY) > 1e-6 * GATE_FREQUENCY):
        raise GmidError(f"{path}: AC runs are not all at {GATE_FREQUENCY:g} Hz")
    return data[:, 1:] / (2 * math.pi * data[:, :1])


def run_corner(corner, folder, plan, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.dat"):
        old.unlink()

    # The kit asks for its spinit to sit beside the deck as .spiceinit, which
    # also keeps a user's own ~/.spiceinit out of the run.
    shutil.copyfile(folder / "spinit", workdir / ".spiceinit")
    deck = workdir / "sweep.spice"
    deck.write_text(build_deck(corner, folder, plan))

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir,
            capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
    except OSError as error:
        raise GmidError(f"cannot start ngspice: {error}") from error
    log = result.stdout + result.stderr
    (workdir / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"ngspice at {corner.name} exited with {result.returncode}, see {workdir / 'sweep.log'}")
    check_log(log, corner)

    # Results
    gate = read_gate(workdir / "gate.dat", len(plan))
    results = []
    for number, instance in enumerate(plan, 1):
        names = [vector(number, instance, q) for q in QUANTITIES]
        raw = read_sweep(workdir / f"x{number}.dat", names)
        results.append({q: raw[n] for q, n in zip(QUANTITIES, names)}
                       | {"vgs": raw["vgs"], "cgg_total": gate[:, number - 1]})
    return results


# Tables

def taylor(vgs, gm):
    """Second and third Taylor coefficients of ID in VGS: gm2 = (1/2) d2ID/dVGS2, gm3 = (1/6) d3ID/dVGS3.

    They come from the model's own gm by second-order differences, one
    differentiation fewer than from ID. Below the VGS where gm3 changes sign a
    transistor expands (its gain rises with drive); above it, it compresses.
    """
    slope = np.gradient(gm, vgs, edge_order=2)
    return slope / 2, np.gradient(slope, vgs, edge_order=2) / 6


def derive(raw, width, where):
    for quantity in ("id", "gm", "gds", "cgg", "cgg_total"):
        if np.any(raw[quantity] <= 0):
            raise GmidError(f"{where}: {quantity} is not positive over the whole sweep")
    gm2, gm3 = taylor(raw["vgs"], raw["gm"])
    table = {
        "vgs_v": raw["vgs"],
        "id_a_per_um": raw["id"] / width,
        "gm_id_per_v": raw["gm"] / raw["id"],
        "ft_hz": raw["gm"] / (2 * math.pi * raw["cgg_total"]),
        "gm_gds": raw["gm"] / raw["gds"],
        "cgg_f_per_um": raw["cgg_total"] / width,
        "cgg_model_f_per_um": raw["cgg"] / width,
        "vdsat_v": raw["vdsat"],
        "vth_v": raw["vth"],
        "gm_s_per_um": raw["gm"] / width,
        "gds_s_per_um": raw["gds"] / width,
        "gmbs_s_per_um": raw["gmbs"] / width,
        "gm2_s_per_v_um": gm2 / width,
        "gm3_s_per_v2_um": gm3 / width,
    }
    for column, values in table.items():
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{where}: {column} has NaN or infinite values")
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[column] for column in COLUMNS)):
            writer.writerow(f"{value:.8g}" for value in row)


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table {path}; python3 design/gmid.py writes them for the "
                        f"corners of signoff/oshtide.limits.toml")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise GmidError(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise GmidError(f"{path} lacks columns {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(header):
                raise GmidError(f"{path} line {number}: {len(row)} fields, header has {len(header)}")
            try:
                rows.append([float(value) for value in row])
            except ValueError as error:
                raise GmidError(f"{path} line {number}: {error}") from error
    if len(rows) < 2:
        raise GmidError(f"{path} has fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path} has NaN or infinite values")
    table = {column: data[:, header.index(column)] for column in COLUMNS}
    if np.any(np.diff(table["vgs_v"]) <= 0):
        raise GmidError(f"{path}: VGS is not strictly increasing")
    if np.any(table["id_a_per_um"] <= 0):
        raise GmidError(f"{path}: drain current is not positive")
    return table


# Interpolation

def vgs_for_gmid(table, gmid, where):
    """VGS on the strong-inversion side of the gm/ID peak."""
    # Leakage can pull gm/ID down again below the peak, so a value may occur
    # twice. We keep the branch above the peak. Its weak-inversion plateau has
    # ripple in the sixth digit, which is flattened, while anything above
    # PLATEAU_RIPPLE of the peak (a second hump) is rejected.
    peak = int(np.argmax(table["gm_id_per_v"]))
    branch = table["gm_id_per_v"][peak:]
    vgs = table["vgs_v"][peak:]
    falling = np.minimum.accumulate(branch)
    if np.max(branch - falling) > PLATEAU_RIPPLE * branch[0]:
        raise GmidError(f"{where}: gm/ID rises again above its peak")
    branch = falling
    if not branch[-1] <= gmid <= branch[0]:
        raise GmidError(f"{where}: gm/ID {gmid:g} is outside {branch[-1]:.3g} to {branch[0]:.3g} 1/V")
    return float(np.interp(gmid, branch[::-1], vgs[::-1]))


def vgs_for_current(table, id_per_um, where):
    current = np.log(table["id_a_per_um"])
    if np.any(np.diff(current) <= 0):
        raise GmidError(f"{where}: drain current does not rise steadily with VGS")
    if not (id_per_um > 0 and current[0] <= math.log(id_per_um) <= current[-1]):
        low, high = table["id_a_per_um"][[0, -1]]
        raise GmidError(f"{where}: {id_per_um:g} A/um is outside {low:.3g} to {high:.3g} A/um")
    return float(np.interp(math.log(id_per_um), current, table["vgs_v"]))


def row_at(table, vgs):
    row = {column: float(np.interp(vgs, table["vgs_v"], table[column])) for column in COLUMNS}
    row["id_a_per_um"] = float(np.exp(np.interp(vgs, table["vgs_v"], np.log(table["id_a_per_um"]))))
    row["vgs_v"] = vgs
    return row


def query(device, length, corner, gmid=None, id_per_um=None, vgs=None,
          vds=1.0, vsb=0.0, tables=TABLES):
    """Interpolated table row at one gm/ID, drain current per um (A/um) or VGS."""
    given = [value is not None for value in (gmid, id_per_um, vgs)]
    if sum(given) != 1:
        raise GmidError("give exactly one of gm/ID, ID per um or VGS")
    model = resolve_device(device)
    length = swept_value(length, model.lengths, "L")
    bias = [pair for pair in model.biases if abs(pair[0] - vds) < 1e-9 and abs(pair[1] - vsb) < 1e-9]
    if not bias:
        listed = ", ".join(f"VDS={d:g} VSB={s:g}" for d, s in model.biases)
        raise GmidError(f"{model.name} was not swept at VDS={vds:g} VSB={vsb:g}; tables exist at {listed}")
    vds, vsb = bias[0]

    path = table_path(model.name, length, vds, vsb, corner, tables)
    table = load_table(path)
    if gmid is not None:
        vgs = vgs_for_gmid(table, gmid, path.name)
    elif id_per_um is not None:
        vgs = vgs_for_current(table, id_per_um, path.name)
    elif not table["vgs_v"][0] <= vgs <= table["vgs_v"][-1]:
        raise GmidError(f"{path.name}: VGS {vgs:g} V is outside the sweep")
    return row_at(table, vgs)


def threshold(table, where="table"):
    """VGS where gm/ID has fallen to half its peak, with the model's vth there."""
    peak = float(np.max(table["gm_id_per_v"]))
    vgs = vgs_for_gmid(table, peak / 2, where)
    return {"gm_id_peak": peak, "vgs_half_peak": vgs, "vth_model": row_at(table, vgs)["vth_v"]}


def gm3_zero(table, where="table"):
    """VGS and drain current per um where gm3 first falls through zero (expansion ends)."""
    gm3 = table["gm3_s_per_v2_um"]
    falls = np.nonzero((gm3[:-1] > 0) & (gm3[1:] <= 0))[0]
    if falls.size == 0:
        raise GmidError(f"{where}: gm3 never falls through zero")
    k = int(falls[0])
    vgs = float(np.interp(0.0, [gm3[k + 1], gm3[k]], table["vgs_v"][[k + 1, k]]))
    return {"vgs_gm3_zero": vgs, "id_gm3_zero": row_at(table, vgs)["id_a_per_um"]}


# Command line

def sweep(tables=TABLES):
    folder = kit_folder()
    corners = load_corners()
    plan = instances()
    runs = Path(tables) / "runs"

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {c: pool.submit(run_corner, c, folder, plan, runs / c.name) for c in corners}
        results = {c: job.result() for c, job in jobs.items()}

    # A failed check must leave the previous tables whole, so every table is
    # derived before any is written.
    finished = {}
    summary = []
    for corner, raws in results.items():
        for instance, raw in zip(plan, raws):
            width = instance.device.finger_width * FINGERS
            path = table_path(instance.device.name, instance.length, instance.vds,
                              instance.vsb, corner.name, tables)
            table = derive(raw, width, path.name)
            point = threshold(table, path.name) | gm3_zero(table, path.name)
            finished[path] = table
            summary.append([instance.device.name, instance.length, instance.vds, instance.vsb,
                            corner.name, corner.temp, point["gm_id_peak"],
                            point["vgs_half_peak"], point["vth_model"],
                            point["vgs_gm3_zero"], point["id_gm3_zero"] * 1e6])

    for path, table in finished.items():
        write_table(path, table)
    with open(Path(tables) / "thresholds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "vds_v", "vsb_v", "corner", "temp_c",
                         "gm_id_peak_per_v", "vgs_half_peak_v", "vth_model_v",
                         "vgs_gm3_zero_v", "id_gm3_zero_ua_per_um"])
        for row in summary:
            writer.writerow(row[:6] + [f"{value:.5g}" for value in row[6:]])
    return list(finished)


def print_row(row):
    print(f"gm/ID   {row['gm_id_per_v']:10.3f}  1/V")
    print(f"ID/W    {row['id_a_per_um'] * 1e6:10.3f}  uA/um")
    print(f"VGS     {row['vgs_v']:10.4f}  V")
    print(f"fT      {row['ft_hz'] / 1e9:10.2f}  GHz")
    print(f"gm/gds  {row['gm_gds']:10.2f}")
    print(f"Cgg/W   {row['cgg_f_per_um'] * 1e15:10.4f}  fF/um")
    print(f"Vdsat   {row['vdsat_v']:10.4f}  V")
    print(f"Vth     {row['vth_v']:10.4f}  V")
    print(f"gm/W    {row['gm_s_per_um'] * 1e6:10.3f}  uS/um")
    print(f"gm2/W   {row['gm2_s_per_v_um'] * 1e6:10.3f}  uS/V/um")
    print(f"gm3/W   {row['gm3_s_per_v2_um'] * 1e6:10.3f}  uS/V2/um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables for the SKY130 nfets of oshtide-relay")
    parser.add_argument("--tables", type=Path, default=TABLES, help="table folder (default build/gmid)")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("sweep", help="run ngspice and write the tables (the default)")
    ask = commands.add_parser("query", help="print one interpolated row")
    ask.add_argument("device", help="sky130_fd_pr__nfet_01v8 or nfet_g5v0d10v5, with or without prefix")
    ask.add_argument("--l", type=float, required=True, help="gate length in um")
    ask.add_argument("--corner", required=True, help="sign-off corner name, for example tt")
    ask.add_argument("--vds", type=float, default=1.0, help="V (default 1.0)")
    ask.add_argument("--vsb", type=float, default=0.0, help="V (default 0)")
    given = ask.add_mutually_exclusive_group(required=True)
    given.add_argument("--gmid", type=float, help="1/V")
    given.add_argument("--id-per-um", type=float, help="uA/um")
    given.add_argument("--vgs", type=float, help="V")
    args = parser.parse_args(argv)

    try:
        if args.command == "query":
            current = None if args.id_per_um is None else args.id_per_um * 1e-6
            row = query(args.device, args.l, args.corner, gmid=args.gmid, id_per_um=current,
                        vgs=args.vgs, vds=args.vds, vsb=args.vsb, tables=args.tables)
            print_row(row)
        else:
            args.tables.mkdir(parents=True, exist_ok=True)
            written = sweep(args.tables)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"wrote {len(written)} tables to {args.tables} "
                  f"(ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s)")
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
