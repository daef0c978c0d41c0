"""Reader (and writer) for ngspice wrdata files written with wr_vecnames and wr_singlescale."""
import re
from pathlib import Path

import numpy as np

from meas import MeasureError


class WrdataError(MeasureError):
    """The file is missing, garbled or does not hold the vectors asked for."""


_NUMBER = re.compile(r"[-+]?(?=\.?\d)(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?")


def read(path, names, scale="time", stop=None):
    """Return {scale: array, name: array} for the names asked for.

    A vector written as two adjacent columns of the same name is complex. Names
    match without regard to case, as they do in ngspice. Given the transient's stop
    time, a record whose last row lies past it is refused.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read the file ({error})") from None

    if not lines:
        raise WrdataError(f"{path}: the file is empty")
    header = lines[0].split()
    if _NUMBER.fullmatch(header[0]):
        raise WrdataError(f"{path}: the first row is numeric, so there is no header of vector names (set wr_vecnames)")
    if header[0].lower() != scale:
        raise WrdataError(f"{path}: the scale is {header[0]!r}, expected {scale!r}")
    columns = _columns(path, header)

    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WrdataError(f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(columns)})")

    doubled = [name for name in names if columns[name.lower()][1] == 2]
    if scale == "time" and doubled:
        raise WrdataError(f"{path}: {', '.join(doubled)} written as complex in a transient record")

    rows = lines[1:]
    if len(rows) < 2:
        raise WrdataError(f"{path}: {len(rows)} data row(s), at least two are needed")
    table = _table(path, rows, len(header))

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WrdataError(f"{path}: {header[column]} is {table[row, column]} in data row {row + 1}")

    axis = table[:, 0]
    falling = np.nonzero(np.diff(axis) <= 0)[0]
    if falling.size:
        row = falling[0] + 2
        raise WrdataError(f"{path}: the {scale} does not increase at data row {row} ({axis[row - 2]:.9g} then {axis[row - 1]:.9g})")
    if scale == "time":
        _check_uniform(path, axis, rows[0].split()[0], rows[-1].split()[0])
    if stop is not None and axis[-1] > stop + _resolution(rows[-1].split()[0]):
        raise WrdataError(
            f"{path}: the last row at {axis[-1]:.9g} s lies past the transient's stop at {stop:.9g} s, "
            f"so it is not a simulated sample"
        )

    result = {scale: axis}
    for name in names:
        index, width = columns[name.lower()]
        if width == 2:
            result[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            result[name] = table[:, index]
    return result


def write(path, scale, vectors, digits=9):
    """Write vectors ({name: array}, scale first) in the layout ngspice wrdata uses."""
    names, columns = [], []
    for name, values in {scale: vectors[scale], **vectors}.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    width = digits + 6
    with open(path, "w") as file:
        file.write("".join(f" {name:<{width}}" for name in names) + "\n")
        for row in np.column_stack(columns):
            file.write("".join(f"{value: .{digits - 1}e} " for value in row) + "\n")


def _columns(path, header):
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        width = 2 if index + 1 < len(header) and header[index + 1].lower() == name else 1
        if name in columns:
            raise WrdataError(f"{path}: vector {header[index]} appears twice in the header")
        columns[name] = (index, width)
        index += width
    return columns


def _table(path, rows, width):
    try:
        table = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is not None and table.shape[1] == width:
        return table

    # Scan again only to name the offending row; loadtxt's own message counts rows differently.
    for number, row in enumerate(rows, start=1):
        fields = row.split()
        if len(fields) != width:
            raise WrdataError(f"{path}: data row {number} has {len(fields)} fields, the header names {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise WrdataError(f"{path}: data row {number} holds {field!r}, which is not a number") from None
    raise WrdataError(f"{path}: the data rows cannot be parsed")


def _check_uniform(path, time, first, last):
    # wrdata prints a fixed number of digits, so late time stamps of a long record are
    # rounded by much more than 1e-6 of the step. Allow one printed unit on top.
    count = len(time) - 1
    step = (time[-1] - time[0]) / count
    tolerance = 1e-6 * step + max(_resolution(first), _resolution(last))
    error = np.abs(time - (time[0] + step * np.arange(count + 1)))
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise WrdataError(
            f"{path}: the time step is not uniform (data row {worst + 1} is {error[worst] / step:.3g} steps off "
            f"the grid); write the vectors after linearize"
        )


def _resolution(token):
    match = _NUMBER.fullmatch(token)
    if not match or float(token) == 0:
        return 0.0
    exponent = int(match[3] or 0)
    return 10.0 ** (exponent - len(match[2] or ""))
