"""Largest voltage between any two terminals of every thin-oxide transistor in a simulated deck.

We read the deck that ngspice ran, with the files it includes, flatten it the way ngspice
names nets (xdut.xdriver.sw_hi) and take every instance of one of the kit's 1.8 V MOS.
The six terminal voltages of each come from a raw record of every node, and the stress is
the largest magnitude over the whole record.
"""
import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from meas import MeasureError, rawfile

# The kit's 1.8 V MOS, plain, RF, ESD and the SRAM cells. special_nfet_pass_flash is left
# out because its oxide is the 11.6 nm one.
THIN_OXIDE = re.compile(
    r"sky130_fd_pr__(?:rf_|esd_|special_)?[np]fet_01v8\w*"
    r"|sky130_fd_pr__special_[np]fet_(?:latch|pass|pass_lvt)"
)
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}


class NetlistError(MeasureError):
    """The netlist is missing, or holds something that cannot be flattened."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclass
class Device:
    path: str
    model: str
    nets: tuple


def read_netlist(path):
    """Top-level elements, subcircuits by name and global nets of a deck and its includes."""
    netlist = {"top": [], "subcircuits": {}, "globals": set()}
    _read_file(Path(path), netlist, top=True, stack=())
    return netlist


def thin_devices(netlist):
    """Every thin-oxide transistor in the flattened netlist, in netlist order."""
    found = []
    _flatten(netlist, netlist["top"], "", {}, found, ())
    return found


@dataclass
class Peak:
    device: Device
    volts: float
    pair: str
    time: float


def peaks(devices, record):
    """Each device's largest terminal voltage, its pair (higher terminal first) and when it occurs."""
    time = record["time"]
    voltages = {"0": np.zeros_like(time)}
    for device in devices:
        for terminal, net in zip(TERMINALS, device.nets):
            if net not in voltages:
                if f"v({net})" not in record:
                    raise MeasureError(f"no voltage v({net}) in the record, for terminal {terminal} of {device.path}")
                voltages[net] = record[f"v({net})"]

    # Many devices share a pair of nets, so each pair is reduced once.
    reduced = {}
    result = []
    for device in devices:
        best = None
        for first, second in combinations(range(4), 2):
            nets = (device.nets[first], device.nets[second])
            if nets not in reduced:
                difference = voltages[nets[0]] - voltages[nets[1]]
                index = int(np.argmax(np.abs(difference)))
                reduced[nets] = (abs(difference[index]), index, difference[index] >= 0)
            volts, index, rising = reduced[nets]
            if best is None or volts > best.volts:
                high, low = (first, second) if rising else (second, first)
                best = Peak(device, float(volts), f"{TERMINALS[high]}-{TERMINALS[low]}", float(time[index]))
        result.append(best)
    return result


def measure(devices, record):
    """stress_max_v, and a text line naming the device, its terminal pair and the instant."""
    if not devices:
        raise MeasureError("the netlist holds no thin-oxide transistor")
    worst = None
    for peak in peaks(devices, record):
        if worst is None or peak.volts > worst.volts:
            worst = peak
    return {
        "stress_max_v": worst.volts,
        "stress_worst": f"{worst.device.path} {worst.pair} {worst.volts:.4g} V at {worst.time * 1e9:.4g} ns ({worst.device.model})",
    }


def measure_files(netlist_path, record_path):
    devices = thin_devices(read_netlist(netlist_path))
    return measure(devices, rawfile.read(record_path))


def _read_file(path, netlist, top, stack):
    resolved = path.resolve()
    if resolved in stack:
        raise NetlistError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

    current = None
    in_control = False
    for number, line in _logical_lines(text, title=top):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            if top:
                break
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{where}: {keyword} names no file")
            name = line.split(None, 1)[1].strip().strip("\"'")
            _read_file(path.parent / name, netlist, False, (*stack, resolved))
        elif keyword == ".lib" and len(words) > 2:
            raise NetlistError(f"{where}: a .lib call is not followed, include the model files instead")
        elif keyword == ".global":
            netlist["globals"].update(word.lower() for word in words[1:])
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            tokens = _tokens(line)
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = []
            for word in tokens[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            # ngspice keeps the first definition of a name and ignores the others.
            netlist["subcircuits"].setdefault(current.name, current)
            current = None
        elif keyword[0] in "xm":
            (netlist["top"] if current is None else current.elements).append((where, _tokens(line)))

    if in_control:
        raise NetlistError(f"{path}: .control without .endc")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")


def _logical_lines(text, title):
    """(line number, text) with comments dropped and continuation lines joined."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        # ngspice takes the first line of a deck for its title.
        if title and number == 1:
            continue
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        if in_control:
            in_control = line.split()[0].lower() != ".endc"
            lines.append((number, line))
            continue

        # Inline comments are cut outside the control section only, where $ names a variable.
        line = re.split(r"\s\$|;|//", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line[0] == "+":
            if lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        in_control = line.split()[0].lower() == ".control"
        lines.append((number, line))
    return lines


def _tokens(line):
    """Lower-case words of a line, with `name = value` closed up and {...} kept whole."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    words = []
    depth = 0
    for word in line.split():
        if depth:
            words[-1] += " " + word
        else:
            words.append(word)
        depth += word.count("{") - word.count("}")
    return words


def _flatten(netlist, elements, prefix, ports, found, stack):
    def net(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in netlist["globals"]:
            return name
        return prefix + name

    for where, words in elements:
        name = words[0]
        if name[0] == "m":
            if len(words) < 6:
                raise NetlistError(f"{where}: {name} has fewer than four nodes and a model")
            if THIN_OXIDE.fullmatch(words[5]):
                found.append(Device(prefix + name, words[5], tuple(net(node) for node in words[1:5])))
            continue

        nodes = []
        for word in words[1:]:
            if "=" in word or word == "params:":
                break
            nodes.append(word)
        if len(nodes) < 2:
            raise NetlistError(f"{where}: {name} has no node or no subcircuit name")
        model = nodes.pop()

        if THIN_OXIDE.fullmatch(model):
            if len(nodes) != 4:
                raise NetlistError(f"{where}: {name} is a {model} with {len(nodes)} nodes, not d g s b")
            found.append(Device(prefix + name, model, tuple(net(node) for node in nodes)))
            continue

        # A subcircuit the deck does not define is a kit primitive (a MIM capacitor, a resistor).
        subcircuit = netlist["subcircuits"].get(model)
        if subcircuit is None:
            continue
        if model in stack:
            raise NetlistError(f"{where}: {model} instantiates itself")
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(f"{where}: {name} gives {len(nodes)} nodes to {model}, which has {len(subcircuit.ports)} ports")
        inner = dict(zip(subcircuit.ports, (net(node) for node in nodes)))
        _flatten(netlist, subcircuit.elements, f"{prefix}{name}.", inner, found, (*stack, model))
