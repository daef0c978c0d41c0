"""DC IR drop of one net of a resistance-extracted netlist, from its pin to the transistor terminals on it."""

import argparse
import json
import re
import sys
from collections import defaultdict
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from layout.merge_fingers import parse_number

MOS_MODEL = re.compile(r"\w*[np]fet\w*", re.IGNORECASE)
MAGIC_PIECE = re.compile(r"(.+)\.([nt]\d+)")
NETLIST_PIECE = re.compile(r"(.+)__(.+?)([nt]\d+)")

CLASSES = ("via", "finger", "strap")
SHORTED = 1e-6              # a class is shorted by scaling its resistors by this
TAIL = 0.01                 # share of the current in the farthest tail
AGREEMENT = 0.01            # netlist against Magic's unreduced network, largest drop
MAGIC_UNIT = 0.005          # um per unit of the X, Y of an rnode line

# ext2spice writes every resistor of the .res.ext 0.5 mOhm higher than the file holds, because it
# rounds its milliohms by adding a half. We add the same, so that Magic's unreduced network gives
# the netlist's drop.
EXT2SPICE_OFFSET = 0.0005   # ohm

# Magic puts both ends of every contact and via of its resistance network on one place, while a
# wire piece is at least one grid unit (5 nm) long. About half of the wire pieces of pa_core's drain
# are shorter than 0.4 um, so only coincident ends make a via.
VIA_DISTANCE = 0.001        # um


class DropError(Exception):
    """The inputs cannot give a drop: a missing file, an unreadable card or a broken net."""


def on_net(node, net):
    """True for the net's own node and for the pieces of it (drain__label6xt443 and the like)."""
    if node == net:
        return True
    return node.startswith(net + "__") and "__" not in node[len(net) + 2:]


# Netlist

@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    width: float


@dataclass
class Netlist:
    devices: list
    resistors: list          # (node, node, ohms)

    def nodes(self):
        found = {node for a, b, _ in self.resistors for node in (a, b)}
        for mos in self.devices:
            found.update((mos.drain, mos.gate, mos.source, mos.body))
        return found


def cards(path):
    """(line number, card) with continuation lines joined and comments dropped."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DropError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    found = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1][1] += " " + text[1:]
        else:
            found.append([number, text])
    return found


def read_netlist(path):
    devices, resistors = [], []
    for number, text in cards(path):
        fields = text.split()
        letter = fields[0][0].lower()
        if letter == "r":
            value = fields[3].split("=", 1)[-1] if len(fields) > 3 else ""
            ohms = parse_number(value)
            if ohms is None:
                raise DropError(f"{path}:{number}: cannot read the value of '{text[:80]}'")
            if ohms <= 0:
                raise DropError(f"{path}:{number}: {fields[0]} is {value}, which conducts without limit")
            resistors.append((fields[1], fields[2], ohms))
        elif letter == "x":
            mos = read_mos(fields)
            if mos is not None and mos.width is None:
                raise DropError(f"{path}:{number}: cannot read the width of {fields[0]}")
            if mos is not None:
                devices.append(mos)
    return Netlist(devices, resistors)


def read_mos(fields):
    """X name d g s b model w=.. (with m or mult), or None for any other subcircuit."""
    if len(fields) < 6 or not MOS_MODEL.fullmatch(fields[5]):
        return None
    params = dict(word.lower().split("=", 1) for word in fields[6:] if "=" in word)
    width = parse_number(params.get("w", ""))
    for key in ("m", "mult"):
        if width is not None and key in params:
            count = parse_number(params[key])
            width = None if count is None else width * count
    return Mos(fields[0], *fields[1:5], width)


# Sinks

@dataclass
class Sink:
    device: str
    terminal: str
    node: str
    amps: float


def find_sinks(devices, net, total, source_of=None):
    """The stage's current shared by width among the drain or source terminals on the net."""
    chosen = []
    for mos in devices:
        if source_of is not None and not on_net(mos.gate, source_of):
            continue
        ends = [(terminal, node) for terminal, node in (("drain", mos.drain), ("source", mos.source)) if on_net(node, net)]
        # a device with both ends on the net passes no current through the net
        if len(ends) == 1:
            chosen.append((mos, *ends[0]))
    if not chosen:
        gate = f" with its gate on {source_of}" if source_of is not None else ""
        raise DropError(f"no MOS device{gate} has its drain or source on {net}")
    width = sum(mos.width for mos, _, _ in chosen)
    if width <= 0:
        raise DropError(f"the devices on {net} have no width")
    return [Sink(mos.name, terminal, node, total * mos.width / width) for mos, terminal, node in chosen]


# Solving

@dataclass
class Network:
    nodes: list
    index: dict
    first: np.ndarray
    second: np.ndarray
    ohms: np.ndarray

    @classmethod
    def build(cls, resistors):
        nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
        index = {node: k for k, node in enumerate(nodes)}
        first = np.array([index[a] for a, _, _ in resistors], dtype=int)
        second = np.array([index[b] for _, b, _ in resistors], dtype=int)
        ohms = np.array([value for _, _, value in resistors], dtype=float)
        return cls(nodes, index, first, second, ohms)

    def conductance(self, ohms):
        siemens = 1.0 / ohms
        size = len(self.nodes)
        rows = np.concatenate([self.first, self.second, self.first, self.second])
        cols = np.concatenate([self.first, self.second, self.second, self.first])
        values = np.concatenate([siemens, siemens, -siemens, -siemens])
        return coo_matrix((values, (rows, cols)), shape=(size, size)).tocsc()


@dataclass
class Solution:
    pin: int
    volts: np.ndarray        # drop from the pin, by node; NaN off the pin's part of the net
    joined: int              # nodes on the pin's part
    islands: int             # nodes on other parts, which carry no sink


def solve(network, pin, injected, ohms=None):
    """Drops with the pin at 0 V and each terminal drawing its current. injected: {node index: amps}."""
    size = len(network.nodes)
    links = coo_matrix((np.ones(len(network.first)), (network.first, network.second)), shape=(size, size))
    _, part = connected_components(links, directed=False)
    stray = [node for node in injected if part[node] != part[pin]]
    if stray:
        names = ", ".join(network.nodes[node] for node in stray[:3])
        raise DropError(f"{len(stray)} terminals are on a floating part of the net with no path to "
                        f"{network.nodes[pin]}: {names}")

    joined = np.flatnonzero(part == part[pin])
    inner = joined[joined != pin]
    volts = np.full(size, np.nan)
    volts[pin] = 0.0
    if len(inner):
        matrix = network.conductance(network.ohms if ohms is None else ohms)[inner][:, inner]
        current = np.zeros(size)
        for node, amps in injected.items():
            current[node] += amps
        volts[inner] = splu(matrix.tocsc()).solve(current[inner])
    if not np.all(np.isfinite(volts[joined])):
        raise DropError("the nodal solution is not finite")
    return Solution(pin, volts, len(joined), size - len(joined))


def injections(network, sinks):
    """{node index: amps}, refusing a terminal that no resistor reaches."""
    injected = defaultdict(float)
    for sink in sinks:
        if sink.node not in network.index:
            raise DropError(f"the {sink.terminal} of {sink.device} ({sink.node}) is on no resistor of the net")
        injected[network.index[sink.node]] += sink.amps
    return dict(injected)


@dataclass
class Figures:
    worst: float
    worst_sink: int
    mean: float
    tail: float


def figures(drops, amps):
    """Largest drop, mean weighted by current, and the least drop seen by the farthest TAIL of the current."""
    order = np.argsort(-drops, kind="stable")
    share = np.cumsum(amps[order]) / amps.sum()
    tail = drops[order][np.searchsorted(share, TAIL * (1 - 1e-9))]
    return Figures(float(drops[order[0]]), int(order[0]), float(np.dot(drops, amps) / amps.sum()), float(tail))


def net_network(resistors, net, pin):
    own = [(a, b, ohms) for a, b, ohms in resistors if on_net(a, net) and on_net(b, net)]
    if not own:
        raise DropError(f"no resistor joins two nodes of {net}")
    network = Network.build(own)
    if pin not in network.index:
        raise DropError(f"the pin {pin} is on no resistor of {net}")
    leaving = sum(on_net(a, net) != on_net(b, net) for a, b, _ in resistors)
    return network, leaving


# Magic's resistance file

@dataclass
class ResExt:
    places: dict             # Magic node: (x, y) in um
    resistors: list          # (Magic node, Magic node, ohms)


def read_res_ext(path):
    places, resistors = {}, []
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DropError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            if fields and fields[0] == "rnode":
                places[fields[1].strip('"')] = (int(fields[4]) * MAGIC_UNIT, int(fields[5]) * MAGIC_UNIT)
            elif fields and fields[0] == "resist":
                resistors.append((fields[1].strip('"'), fields[2].strip('"'), float(fields[3]) + EXT2SPICE_OFFSET))
        except (IndexError, ValueError):
            raise DropError(f"{path}:{number}: cannot read '{line.strip()[:80]}'") from None
    if not places:
        raise DropError(f"{path}: no rnode line")
    return ResExt(places, resistors)


def magic_words(netlist_nodes, magic_nodes):
    """{Magic node: netlist node} for every Magic node of a net that the netlist names.

    The netlist writes Magic's a_500_5600.t239 of net xstage_dcs_lo as xstage_dcs_lo__a_500_5600t239
    and a port's own Magic node (label6x) as the port. The net of each Magic name is learnt from the
    netlist's pieces. An internal net has no node of its own, so the extraction renames the net's
    last piece in sorted order to the net, and we do the same.
    """
    net_of = {}
    for node in netlist_nodes:
        match = NETLIST_PIECE.fullmatch(node)
        if match:
            net_of[match.group(2)] = match.group(1)
    words, last = {}, {}
    for name in magic_nodes:
        match = MAGIC_PIECE.fullmatch(name)
        base, piece = match.groups() if match else (name, "")
        base = base.rstrip("#")
        net = net_of.get(base)
        if net is None:
            continue
        words[name] = f"{net}__{base}{piece}" if piece else net
        if piece and words[name] > last.get(net, ("",))[0]:
            last[net] = (words[name], name)
    named = set(words.values())
    for net, (word, name) in last.items():
        if net not in named and net in netlist_nodes and word not in netlist_nodes:
            words[name] = net
    return words


def classify(network, places, rows):
    """via, finger or strap for each resistor, from the places of its ends.

    A finger piece lies inside a device row and runs across it, as the fingers do. Magic puts the
    nodes of the drain's met4 plate over the CG row at the row's mid-height, so a piece that runs
    along the row is a strap even inside it.
    """
    kinds = []
    for a, b in zip(network.first, network.second):
        (xa, ya), (xb, yb) = places[network.nodes[a]], places[network.nodes[b]]
        if np.hypot(xb - xa, yb - ya) < VIA_DISTANCE:
            kinds.append("via")
        elif abs(yb - ya) >= abs(xb - xa) and any(low <= ya <= high and low <= yb <= high for low, high in rows):
            kinds.append("finger")
        else:
            kinds.append("strap")
    return np.array(kinds)


def main_path(network, solution, start):
    """Resistors from start down to the pin, each time along the one that carries the most current away."""
    edges = defaultdict(list)
    for k, (a, b) in enumerate(zip(network.first, network.second)):
        edges[a].append((b, k))
        edges[b].append((a, k))
    volts, path, node = solution.volts, [], start
    while node != solution.pin:
        other, k = max(edges[node], key=lambda edge: (volts[node] - volts[edge[0]]) / network.ohms[edge[1]])
        if not volts[other] < volts[node]:
            raise DropError(f"no path downhill from {network.nodes[start]} to the pin")
        path.append(k)
        node = other
    return path


@dataclass
class Breakdown:
    counts: dict             # class: resistors
    whole: Figures
    removed: dict            # class: (less on the largest drop, less on the mean)
    path: dict               # class: volts along the main path
    path_resistors: int


def breakdown(res_ext, words, net, pin, sinks, rows):
    """Magic's unreduced network of the net, solved whole and with each class of resistor shorted."""
    own = []
    for a, b, ohms in res_ext.resistors:
        word_a, word_b = words.get(a), words.get(b)
        if word_a and word_b and on_net(word_a, net) and on_net(word_b, net):
            own.append((word_a, word_b, ohms))
    if not own:
        raise DropError(f"the resistance file has no resistor of {net}")
    network = Network.build(own)
    if pin not in network.index:
        raise DropError(f"the pin {pin} is on no resistor of {net} in the resistance file")
    injected = injections(network, sinks)
    pin_index = network.index[pin]
    nodes = np.array([network.index[sink.node] for sink in sinks])
    amps = np.array([sink.amps for sink in sinks])

    places = {}
    for name, word in words.items():
        places.setdefault(word, res_ext.places[name])
    kinds = classify(network, places, rows)
    counts = {kind: int((kinds == kind).sum()) for kind in CLASSES}

    base = solve(network, pin_index, injected)
    whole = figures(base.volts[nodes], amps)
    removed = {}
    for kind in CLASSES:
        if counts[kind]:
            ohms = np.where(kinds == kind, network.ohms * SHORTED, network.ohms)
            less = figures(solve(network, pin_index, injected, ohms).volts[nodes], amps)
            removed[kind] = (whole.worst - less.worst, whole.mean - less.mean)

    path = main_path(network, base, nodes[whole.worst_sink])
    along = dict.fromkeys(CLASSES, 0.0)
    for k in path:
        along[kinds[k]] += abs(base.volts[network.first[k]] - base.volts[network.second[k]])
    return Breakdown(counts, whole, removed, along, len(path))


# Report

def parse_rows(text):
    rows = []
    for band in text.split(","):
        try:
            low, high = (float(value) for value in band.split(":"))
        except ValueError:
            raise DropError(f"--rows takes Y0:Y1 bands in um, not '{band}'") from None
        rows.append((min(low, high), max(low, high)))
    return rows


def mv(volts):
    return f"{1e3 * volts:.2f} mV"


def at(place):
    return f" at ({place[0]:.2f}, {place[1]:.2f}) um" if place else ""


def run(args):
    netlist = read_netlist(args.netlist)
    pin = args.pin or args.net
    network, leaving = net_network(netlist.resistors, args.net, pin)
    sinks = find_sinks(netlist.devices, args.net, args.current, args.source_of)
    solution = solve(network, network.index[pin], injections(network, sinks))
    amps = np.array([sink.amps for sink in sinks])
    result = figures(np.array([solution.volts[network.index[sink.node]] for sink in sinks]), amps)
    worst = sinks[result.worst_sink]

    places = {}
    if args.coordinates:
        res_ext = read_res_ext(args.coordinates)
        words = magic_words(netlist.nodes(), res_ext.places)
        for name, word in words.items():
            places.setdefault(word, res_ext.places[name])
        unplaced = [node for node in network.nodes if node not in places]
        if unplaced:
            raise DropError(f"{len(unplaced)} nodes of {args.net} have no place in {args.coordinates}: "
                            f"{', '.join(unplaced[:3])}")

    lines = [f"{args.net}: {len(network.ohms)} resistors, {solution.joined} nodes, {1e3 * amps.sum():.1f} mA "
             f"into {len(sinks)} terminals, pin {pin}{at(places.get(pin))}"]
    if solution.islands:
        lines.append(f"  {solution.islands} nodes on parts of the net without a terminal are left out")
    if leaving:
        lines.append(f"  {leaving} resistors from {args.net} to other nets are left out")
    lines.append(f"largest drop {mv(result.worst)} at the {worst.terminal} of {worst.device} ({worst.node})"
                 f"{at(places.get(worst.node))}")
    lines.append(f"mean drop {mv(result.mean)} weighted by current, farthest 1 % of the current {mv(result.tail)} or more")
    report = {
        "net": args.net, "pin": pin, "resistors": len(network.ohms), "nodes": solution.joined,
        "current": float(amps.sum()), "terminals": len(sinks),
        "worst": {"drop": result.worst, "device": worst.device, "terminal": worst.terminal, "node": worst.node},
        "mean": result.mean, "tail": result.tail,
    }
    if places:
        report["worst"]["place"] = places[worst.node]

    if args.coordinates:
        rows = parse_rows(args.rows) if args.rows else []
        split = breakdown(res_ext, words, args.net, pin, sinks, rows)
        if abs(split.whole.worst - result.worst) > AGREEMENT * result.worst:
            raise DropError(f"{args.coordinates} gives a largest drop of {mv(split.whole.worst)} against the "
                            f"netlist's {mv(result.worst)}, so it is not of the same extraction")
        counts = ", ".join(f"{split.counts[kind]} {kind}" for kind in CLASSES)
        lines.append(f"Magic's unreduced network ({counts}): largest {mv(split.whole.worst)}, mean {mv(split.whole.mean)}")
        lines.append(f"  {'shorted':8s} {'largest less':>14s} {'mean less':>14s}")
        for kind in CLASSES:
            if kind in split.removed:
                less_worst, less_mean = split.removed[kind]
                lines.append(f"  {kind:8s} {mv(less_worst):>14s} {mv(less_mean):>14s}")
            else:
                lines.append(f"  {kind:8s} {'no resistor':>14s} {'no resistor':>14s}")
        parts = " + ".join(f"{kind} {1e3 * split.path[kind]:.2f}" for kind in CLASSES)
        lines.append(f"  along the main current from {worst.device} to {pin} ({split.path_resistors} resistors): "
                     f"{parts} = {mv(sum(split.path.values()))}")
        report["unreduced"] = {
            "resistors": split.counts, "rows": rows, "worst": split.whole.worst, "mean": split.whole.mean,
            "shorted": {kind: {"worst": less_worst, "mean": less_mean}
                        for kind, (less_worst, less_mean) in split.removed.items()},
            "path": dict(split.path, resistors=split.path_resistors),
        }

    print("\n".join(lines))
    if args.json:
        with open(args.json, "w") as file:
            json.dump(report, file, indent=1)
            file.write("\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.ir_drop", description=__doc__)
    parser.add_argument("netlist", help="netlist extracted with wiring resistance")
    parser.add_argument("--net", required=True, help="supply or output net, a port or an internal net")
    parser.add_argument("--current", type=float, required=True, help="total current of the stage in A")
    parser.add_argument("--source-of", metavar="NET", help="only devices whose gate is on NET draw current")
    parser.add_argument("--pin", help="node held at 0 V (default: the net's own node)")
    parser.add_argument("--coordinates", metavar="RES_EXT", help="Magic's .res.ext of the same extraction")
    parser.add_argument("--rows", help="y bands of the device rows in um, as Y0:Y1,Y0:Y1")
    parser.add_argument("--json", metavar="FILE", help="also write the figures to FILE")
    args = parser.parse_args(argv)
    if not args.current > 0:
        parser.error("--current must be positive")
    if args.rows and not args.coordinates:
        parser.error("--rows needs --coordinates")
    try:
        run(args)
    except DropError as error:
        print(f"ir_drop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
