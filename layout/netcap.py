"""Wiring capacitance of an extracted netlist, summed per net and per pair of nets."""

import argparse
import collections
import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(path):
    """Every two-terminal capacitor card (C...) of the netlist as (net, net, farads)."""
    found = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, start=1):
            fields = line.split()
            if fields and fields[0][0] in "cC":
                if len(fields) < 4:
                    raise ValueError(f"{path}:{number}: a capacitor card needs two nets and a value")
                found.append((fields[1], fields[2], value(fields[3])))
    if not found:
        raise ValueError(f"{path}: no capacitor card")
    return found


def tally(caps):
    pairs = collections.Counter()
    totals = collections.Counter()
    for a, b, farads in caps:
        if a == b:
            continue
        pairs[tuple(sorted((a, b)))] += farads
        totals[a] += farads
        totals[b] += farads
    return pairs, totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="nets to break down (default: the five largest)")
    parser.add_argument("--top", type=int, default=8, help="partners listed for each net")
    args = parser.parse_args()

    try:
        pairs, totals = tally(capacitors(args.netlist))
    except (OSError, ValueError) as error:
        raise SystemExit(f"netcap: {error}")
    nets = args.nets or [net for net, _ in totals.most_common(5)]
    for net in nets:
        print(f"{net}: {totals[net] * 1e15:.1f} fF")
        partners = collections.Counter()
        for (a, b), farads in pairs.items():
            if net in (a, b):
                partners[b if a == net else a] += farads
        for partner, farads in partners.most_common(args.top):
            print(f"    {partner:24s} {farads * 1e15:9.1f} fF")


if __name__ == "__main__":
    main()
