"""ngspice runs of the model bench, from the deck templates in benches/."""
import os
import re
import subprocess
from pathlib import Path

from meas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIELD = re.compile(r"@(\w+)@")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so the model bench was not started by signoff")
    return value


def write_top(folder):
    """The top level without its includes, because signoff's netlist holds the listed blocks."""
    text = (ROOT / "cells" / "oshtide.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = Path(folder) / "top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def fill(template, fields):
    text = (BENCHES / template).read_text()

    def value(match):
        if match[1] not in fields:
            raise MeasureError(f"{template}: no value for the field @{match[1]}@")
        return str(fields[match[1]])

    return FIELD.sub(value, text)


def run(template, name, folder, fields):
    """Fill a deck template, run it with ngspice in folder and return the path of its log.

    ngspice goes on after some errors, so its log is searched for them as well.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(fill(template, {"benches": BENCHES, **fields}))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.match(r"\s*(error|.*simulation interrupted|.*aborted)", line, re.I)]
    if status != 0 or failed:
        detail = failed[0].strip() if failed else f"exit status {status}"
        raise MeasureError(f"ngspice failed on {deck} ({detail}); see {log}")
    return log
