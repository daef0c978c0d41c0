"""Write the datasheet's table of sign-off rows from a signoff run's spec/values.csv and the limits."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(\S+) sample (\d+)")


class TableError(Exception):
    """The values or the limits cannot be made into the table."""


def read_limits(path):
    """Return (corner names, rows) of a limits file, in the file's order."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the limits ({error})") from None

    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or None in corners:
        raise TableError(f"{path}: every [[corner]] needs a name, and there must be at least one")
    rows = limits.get("spec", [])
    check_rows(path, rows, corners)
    return corners, rows


def check_rows(path, rows, corners):
    for number, row in enumerate(rows, start=1):
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: [[spec]] number {number} lacks a name or a figure")
        if "statistic" in row:
            raise TableError(f"{path}: row {row['name']} is judged on a {row['statistic']} over samples, which the table cannot show")
        unknown = [corner for corner in row.get("corners", []) if corner not in corners]
        if unknown:
            raise TableError(f"{path}: row {row['name']} names corners that the limits do not define ({', '.join(unknown)})")


def read_own(path, corners):
    """The [[corner]]s and [[spec]] rows that a configuration adds, which are the project's own.

    Returns (corner names, rows); the rows may name the limits' corners and the added ones.
    """
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the configuration ({error})") from None
    added = [corner.get("name") for corner in config.get("corner", [])]
    if None in added:
        raise TableError(f"{path}: every [[corner]] needs a name")
    twice = [name for name in added if name in corners or added.count(name) > 1]
    if twice:
        raise TableError(f"{path}: corner {twice[0]} is defined twice")
    rows = config.get("spec", [])
    check_rows(path, rows, corners + added)
    return added, [{**row, "own": True} for row in rows]


def read_values(path, rows, corners):
    """Return ({row: {corner: [values]}}, {row: set of netlist labels}) from a values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the values ({error})") from None

    by_name = {row["name"]: row for row in rows}
    values = {name: {} for name in by_name}
    netlists = {name: set() for name in by_name}
    seen = set()
    records = csv.reader(text.splitlines())
    header = next(records, None)
    if header != HEADER:
        raise TableError(f"{path}: line 1 is {','.join(header or [])!r}, expected {','.join(HEADER)!r}")

    for line, record in enumerate(records, start=2):
        if not record:
            continue
        if len(record) != len(HEADER):
            raise TableError(f"{path}: line {line} has {len(record)} fields, expected {len(HEADER)}")
        name, where, text_value, unit, netlist = (field.strip() for field in record)
        if name not in by_name:
            raise TableError(f"{path}: line {line} gives row {name!r}, which the limits do not define")

        sample = SAMPLE.fullmatch(where)
        corner = sample[1] if sample else where
        if corner not in corners:
            raise TableError(f"{path}: line {line} is at {where!r}, which is neither a corner nor 'CORNER sample N'")
        if (name, where) in seen:
            raise TableError(f"{path}: line {line} repeats row {name} at {where}")
        seen.add((name, where))

        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"{path}: line {line} holds {text_value!r} as the value of {name}, which is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {line} holds {text_value} as the value of {name}")
        expected = by_name[name].get("unit", "")
        if unit != expected:
            raise TableError(f"{path}: line {line} gives {name} in {unit!r}, the limits in {expected!r}")

        values[name].setdefault(corner, []).append(value)
        netlists[name].add(netlist)
    return values, netlists


def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def number(row, value):
    """The value with enough digits to fall on the same side of the limits as the value itself."""
    for digits in range(4, 9):
        text = f"{value:#.{digits}g}".rstrip(".")
        if meets(row, float(text)) == meets(row, value):
            return text
    return repr(value)


def with_unit(text, row):
    unit = row.get("unit", "")
    return f"{text} {unit}" if unit else text


def limit(row):
    if "min" in row and "max" in row:
        text = with_unit(f"{row['min']:g} to {row['max']:g}", row)
    elif "min" in row:
        text = "at least " + with_unit(f"{row['min']:g}", row)
    elif "max" in row:
        text = "at most " + with_unit(f"{row['max']:g}", row)
    else:
        text = "none"
    return text + (", stretch" if row.get("stretch") else "")


def cell(row, values):
    if not values:
        return "not measured"
    if "samples" not in row:
        return with_unit(number(row, values[0]), row)
    least, greatest = min(values), max(values)
    return f"{number(row, least)} to {with_unit(number(row, greatest), row)} over {len(values)} samples"


def status(row, corners, values):
    """met, missed or not measured, judged over the row's own corners and every sample."""
    missed = [corner for corner in corners if not all(meets(row, value) for value in values.get(corner, []))]
    wanted = row.get("samples", 1)
    counts = {corner: len(values.get(corner, [])) for corner in corners}
    if missed:
        text = "missed at " + ", ".join(missed)
    elif not any(counts.values()):
        text = "not measured"
    elif min(counts.values()) < wanted:
        text = ", ".join(f"{count} of {wanted} samples at {corner}" if count else f"not measured at {corner}"
                         for corner, count in counts.items() if count < wanted)
    else:
        text = "met"
    return text + " (stretch)" if row.get("stretch") else text


def source(row, netlists, mapping):
    bench = row["figure"].split(".")[0]
    if bench in mapping:
        return mapping[bench]
    return ", ".join(sorted(netlists))


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def render(corners, rows, values, netlists, run, mapping, origin):
    header = ["Row", "Limit", *corners, "Source", "Status"]
    lines = [
        f".. Generated by doc/datasheet_table.py from {origin}, so edit that script and not this file.",
        "",
        f".. list-table:: Sign-off rows, {escape(run)}",
        "   :header-rows: 1",
        "   :widths: " + " ".join(["30", "10"] + ["9"] * len(corners) + ["9", "9"]),
        "",
    ]
    table = [header]
    for row in rows:
        judged = row.get("corners", corners)
        about = row.get("about", row["name"])
        own = ", the project's own" if row.get("own") else ""
        cells = [f"{escape(about[:1].upper() + about[1:])} (``{row['name']}``{own})", escape(limit(row))]
        cells += [escape(cell(row, values[row["name"]].get(corner, []))) if corner in judged else "" for corner in corners]
        cells += [escape(source(row, netlists[row["name"]], mapping)), escape(status(row, judged, values[row["name"]]))]
        table.append(cells)

    for cells in table:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {text}".rstrip() for text in cells[1:]]
    return "\n".join(lines) + "\n"


def parse_sources(items):
    """BENCH[,BENCH...]=LABEL items into {bench: label}."""
    mapping = {}
    for item in items:
        benches, equals, label = item.partition("=")
        if not equals or not benches.strip() or not label.strip():
            raise TableError(f"--source {item!r} is not BENCH[,BENCH...]=LABEL")
        for bench in benches.split(","):
            mapping[bench.strip()] = label.strip()
    return mapping


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_table", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/oshtide.limits.toml")
    parser.add_argument("--own", action="append", default=[], metavar="CONFIG",
                        help="a configuration whose [[corner]]s and [[spec]] rows are the project's own")
    parser.add_argument("--run", required=True, help='the run that made the values, as "CI run of commit abc1234"')
    parser.add_argument("--source", action="append", default=[], metavar="BENCH[,BENCH...]=LABEL",
                        help="label the rows of these benches (the part of the figure before the dot)")
    parser.add_argument("--output", default="doc/datasheet_table.rst")
    args = parser.parse_args(argv)

    try:
        mapping = parse_sources(args.source)
        corners, rows = read_limits(args.limits)
        for config in args.own:
            added, own_rows = read_own(config, corners)
            corners += added
            rows += own_rows
        values, netlists = read_values(args.values, rows, corners)
        origin = " and ".join([args.values, args.limits, *args.own])
        text = render(corners, rows, values, netlists, args.run, mapping, origin)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
