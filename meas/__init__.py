"""Post-processing of the oshtide-relay testbench records."""
import math
import sys


class MeasureError(Exception):
    """A figure cannot be measured from the record given."""


def command(program, job):
    """Run job() and print its figures as `name = value` lines, or fail with one line on stderr.

    A text value is printed as `name: text`, which signoff does not read as a figure.
    """
    try:
        values = job()
        for name, value in values.items():
            if not isinstance(value, str) and not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0
