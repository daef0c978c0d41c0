"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one MOS device for every finger. Fingers of the same model, W, L and nf on the same four
nets (drain and source either way round) become one finger written with m and the kit's mult set to
their count, and the mean of their junction areas and perimeters. Every other card, capacitors
included, is copied through as it was read.
"""
import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODEL = re.compile(r"sky130_fd_pr__\w*[np]fet_\w+", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
TOKEN = re.compile(r"(?:[^\s{}]|\{[^}]*\})+")


class NetlistError(Exception):
    """The netlist is missing, empty or cannot be read as SPICE."""


@dataclass
class Card:
    number: int
    lines: list
    text: str = ""

    @property
    def comment(self):
        stripped = self.lines[0].strip()
        return not stripped or stripped.startswith("*")


@dataclass
class Finger:
    card: Card
    name: str
    nets: list
    model: str
    params: dict
    values: dict = field(default_factory=dict)


def parse_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def rounded(value):
    """Key value, so that 150n and 0.15u compare equal."""
    return float(f"{value:.9g}")


def format_number(value):
    return f"{value:.12g}"


# Reading

def read_cards(path):
    path = Path(path)
    try:
        with open(path, newline="") as file:
            text = file.read()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the file ({error})") from None
    if not text.strip():
        raise NetlistError(f"{path}: the file is empty")

    cards = []
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        if not line.lstrip().startswith("+"):
            cards.append(Card(number, [line]))
            continue

        # ngspice drops comments before it joins continuations, so a '+' line
        # continues the last card that is not a comment, and the comments between go with it
        tail = []
        while cards and cards[-1].comment:
            tail.insert(0, cards.pop())
        if not cards:
            raise NetlistError(f"{path}:{number}: a continuation line with no card before it")
        cards[-1].lines += [line for comment in tail for line in comment.lines] + [line]

    for card in cards:
        if not card.comment:
            parts = [card.lines[0]] + [line.lstrip()[1:] for line in card.lines[1:]
                                       if line.lstrip().startswith("+")]
            joined = " ".join(re.split(r"\s\$|;", part, maxsplit=1)[0].strip() for part in parts)
            card.text = re.sub(r"\s*=\s*", "=", joined).strip()
    return cards


def parse_finger(path, card):
    tokens = TOKEN.findall(card.text)
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 2 or positional != tokens[:len(positional)]:
        return None
    model = positional[-1]
    if not MOS_MODEL.fullmatch(model):
        return None

    nets = positional[1:-1]
    if len(nets) != 4:
        raise NetlistError(f"{path}:{card.number}: {tokens[0]} of {model} has {len(nets)} nets, not d g s b")
    params = {}
    for token in tokens[len(positional):]:
        name, _, value = token.partition("=")
        params[name.lower()] = value
    finger = Finger(card, tokens[0], nets, model, params)

    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"{path}:{card.number}: {finger.name} has no {name}")
    for name in ("w", "l", "nf") + JUNCTIONS + COUNTS:
        if name in params:
            value = parse_number(params[name])
            if value is None:
                return None
            finger.values[name] = value
    if finger.values["w"] <= 0 or finger.values["l"] <= 0:
        raise NetlistError(f"{path}:{card.number}: {finger.name} has w or l of zero or less")
    finger.values.setdefault("nf", 1.0)
    finger.values.setdefault("m", 1.0)
    finger.values.setdefault("mult", finger.values["m"])
    for name in ("nf",) + COUNTS:
        count = finger.values[name]
        if count < 1 or count != int(count):
            raise NetlistError(f"{path}:{card.number}: {finger.name} has {name}={params[name]}, not a whole count")
    return finger


# Merging

def oriented(finger):
    """The finger's junction values times its own count, with drain and source in name order."""
    drain, _, source, _ = (net.lower() for net in finger.nets)
    values = {name: value * finger.values["m"] for name, value in finger.values.items() if name in JUNCTIONS}
    if source < drain:
        values = {SWAPPED.get(name, name): value for name, value in values.items()}
    return values


def group_key(scope, finger):
    drain, gate, source, body = (net.lower() for net in finger.nets)
    values = finger.values
    others = tuple(sorted((name, value) for name, value in finger.params.items()
                          if name not in JUNCTIONS + COUNTS + ("w", "l", "nf")))
    # Only copies of one device merge. The model picks its bin and its corner shift from the
    # instance's own w, l and nf, and m keeps every finger's own body resistor network, which a
    # device written with nf = N would share among N fingers.
    return (scope, finger.model.lower(), tuple(sorted((drain, source))), gate, body,
            rounded(values["w"]), rounded(values["l"]), values["nf"], rounded(values["mult"] / values["m"]),
            tuple(sorted(oriented(finger))), others)


def merged_line(fingers):
    first = fingers[0]
    count = sum(finger.values["m"] for finger in fingers)
    total = {}
    for finger in fingers:
        for name, value in oriented(finger).items():
            total[name] = total.get(name, 0.0) + value

    # back into the first finger's orientation
    drain, _, source, _ = (net.lower() for net in first.nets)
    if source < drain:
        total = {SWAPPED.get(name, name): value for name, value in total.items()}

    # the kit scales its mismatch by mult, so mult counts every finger as m does
    params = dict(first.params)
    for name, value in total.items():
        params[name] = format_number(value / count)
    params["m"] = str(int(count))
    params["mult"] = format_number(sum(finger.values["mult"] for finger in fingers))
    fields = [first.name, *first.nets, first.model] + [f"{name}={value}" for name, value in params.items()]
    ending = "\r\n" if first.card.lines[0].endswith("\r\n") else "\n"
    return " ".join(fields) + ending


def merge(path):
    """Return the merged netlist's text and the counts of MOS devices before and after."""
    cards = read_cards(path)
    scopes = []
    scope_count = 0
    opened = False
    control = False
    groups = {}
    order = []

    for card in cards:
        if card.comment:
            order.append(card)
            continue
        head = card.text.split()[0].lower()

        if control or head == ".control":
            control = head != ".endc"
        elif head == ".subckt":
            if len(card.text.split()) < 2:
                raise NetlistError(f"{path}:{card.number}: a .subckt with no name")
            scope_count += 1
            scopes.append((scope_count, card))
            opened = True
        elif head == ".ends":
            if not scopes:
                raise NetlistError(f"{path}:{card.number}: .ends with no .subckt open")
            scopes.pop()
        elif head.startswith("."):
            pass
        elif not head[0].isalpha():
            raise NetlistError(f"{path}:{card.number}: not a SPICE card: {card.text[:60]!r}")
        elif len(card.text.split()) < 3:
            raise NetlistError(f"{path}:{card.number}: too short for an element: {card.text[:60]!r}")
        elif head[0] == "x":
            finger = parse_finger(path, card)
            if finger is not None:
                key = group_key(scopes[-1][0] if scopes else 0, finger)
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(finger)
                continue
        order.append(card)

    if scopes:
        _, card = scopes[-1]
        raise NetlistError(f"{path}:{card.number}: {card.text.split()[1]} has no .ends, so the file is cut short")
    if not opened:
        raise NetlistError(f"{path}: no .subckt in the file, so it is no extracted netlist")

    text = []
    for item in order:
        if isinstance(item, Card):
            text += item.lines
        elif len(groups[item]) == 1:
            text += groups[item][0].card.lines
        else:
            text.append(merged_line(groups[item]))
    before = sum(len(fingers) for fingers in groups.values())
    return "".join(text), before, len(groups)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as file:
        file.write(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers", description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, one MOS device a finger")
    parser.add_argument("merged", help="where the merged netlist is written")
    args = parser.parse_args(argv)

    # A stale merged netlist must never outlive a failed merge.
    try:
        text, before, after = merge(args.netlist)
    except NetlistError as error:
        Path(args.merged).unlink(missing_ok=True)
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    write(args.merged, text)
    print(f"{args.netlist}: {before} MOS devices merged into {after}, written to {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
