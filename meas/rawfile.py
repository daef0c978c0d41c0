"""Reader (and writer) for the binary raw files that ngspice's `write` command produces."""
from pathlib import Path

import numpy as np

from meas import MeasureError


class RawfileError(MeasureError):
    """The file is missing, garbled or not a real-valued record."""


_FIELDS = ("Plotname", "Flags", "No. Variables", "No. Points")


def read(path, scale="time"):
    """Return {name: array} for every vector of a real binary raw file, scale first.

    Names are lower case, as ngspice spells them in the file: v(xdut.n1), i(vdd).
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawfileError(f"{path}: cannot read the file ({error})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in content:
            raise RawfileError(f"{path}: an ASCII raw file; write it with set filetype=binary")
        raise RawfileError(f"{path}: no Binary: section, so this is not an ngspice raw file")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawfileError(f"{path}: the header is not text") from None
    data = content[marker + len(b"Binary:\n"):]

    fields, names = _header(path, header)
    if "complex" in fields["Flags"].split():
        raise RawfileError(f"{path}: the vectors are complex ({fields['Plotname']}), a transient record is real")
    count = _count(path, fields, "No. Variables")
    points = _count(path, fields, "No. Points")
    if len(names) != count:
        raise RawfileError(f"{path}: the header lists {len(names)} variables, No. Variables says {count}")
    if names[0] != scale:
        raise RawfileError(f"{path}: the scale is {names[0]!r}, expected {scale!r}")
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise RawfileError(f"{path}: {', '.join(twice)} listed twice")
    if points < 2:
        raise RawfileError(f"{path}: {points} point(s), at least two are needed")

    expected = 8 * count * points
    if len(data) != expected:
        raise RawfileError(f"{path}: {len(data)} bytes of data, {count} variables at {points} points need {expected}")
    table = np.frombuffer(data, dtype=np.float64).reshape(points, count)

    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawfileError(f"{path}: {names[column]} is {table[point, column]} at point {point}")
    if np.any(np.diff(table[:, 0]) <= 0):
        point = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 1
        raise RawfileError(f"{path}: the {scale} does not increase at point {point}")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def write(path, vectors, scale="time", title="* written by meas.rawfile"):
    """Write real vectors ({name: array}, scale first) in ngspice's binary layout."""
    names = [scale, *(name for name in vectors if name != scale)]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"v": "voltage", "i": "current"}
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
        *(f"\t{index}\t{name}\t{scale if index == 0 else kinds.get(name[0], 'voltage')}" for index, name in enumerate(names)),
        "Binary:",
    ]
    Path(path).write_bytes("\n".join(lines).encode("ascii") + b"\n" + table.astype(np.float64).tobytes())


def _header(path, lines):
    fields = {}
    names = None
    for number, line in enumerate(lines):
        if names is not None:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawfileError(f"{path}: variable line {len(names)} reads {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawfileError(f"{path}: header line {number + 1} reads {line.strip()!r}")
        if key == "Variables":
            names = []
        else:
            fields[key] = value.strip()

    missing = [key for key in _FIELDS if key not in fields]
    if names is None:
        missing.append("Variables")
    if missing:
        raise RawfileError(f"{path}: the header has no {', '.join(missing)}")
    if not names:
        raise RawfileError(f"{path}: the header lists no variables")
    return fields, names


def _count(path, fields, key):
    try:
        return int(fields[key])
    except ValueError:
        raise RawfileError(f"{path}: {key} is {fields[key]!r}") from None
