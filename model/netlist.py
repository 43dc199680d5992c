"""Capacitors of the integrator core, read from its schematic and extracted netlists."""

import re
from collections import defaultdict
from dataclasses import dataclass

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that the model cannot read."""


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


@dataclass(frozen=True)
class Mim:
    """One MIM capacitor: top and bottom plate nets, drawn width and length in um, copies."""
    top: str
    bottom: str
    width: float
    length: float
    copies: int = 1


def logical_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each .subckt by name: its ports and its element lines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def split_parameters(words):
    """Positional words and name=value parameters, names in lower case."""
    positional = []
    parameters = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = value
        else:
            positional.append(word)
    return positional, parameters


def flatten(cells, top, prefix="", nets=None):
    """MIM capacitors and plain capacitors of a cell, its instances expanded.

    Inner nets are named as Magic names them in an extraction: instance, underscore, net.
    Returns (mims, capacitors), capacitors as (net, net, farads).
    """
    if top not in cells:
        raise NetlistError(f"no .subckt {top}")
    ports, lines = cells[top]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, prefix + name)

    mims, capacitors = [], []
    for line in lines:
        words = line.split()
        element = words[0][0].lower()
        positional, parameters = split_parameters(words[1:])
        if element == "x":
            model = positional[-1]
            if model in MIM_MODELS:
                top_plate, bottom_plate = positional[0], positional[1]
                copies = int(parse_number(parameters.get("mf", "1")) * parse_number(parameters.get("m", "1")))
                mims.append(Mim(net(top_plate), net(bottom_plate), parse_number(parameters["w"]),
                                parse_number(parameters["l"]), copies))
            elif model in cells:
                child_ports = cells[model][0]
                connections = positional[:-1]
                if len(connections) != len(child_ports):
                    raise NetlistError(f"{words[0]} connects {len(connections)} nets to {model}'s {len(child_ports)} ports")
                child_nets = {port: net(connection) for port, connection in zip(child_ports, connections)}
                child_mims, child_capacitors = flatten(cells, model, prefix + words[0].lower() + "_", child_nets)
                mims += child_mims
                capacitors += child_capacitors
        elif element == "c":
            if len(positional) < 3:
                raise NetlistError(f"capacitor with no value: {line}")
            capacitors.append((net(positional[0]), net(positional[1]), parse_number(positional[2])))
    return mims, capacitors


def pair(first, second):
    return tuple(sorted((first, second)))


class CoreCapacitors:
    """The core's capacitance between nets: the schematic's capacitors, and what the layout adds.

    mim_capacitance maps (width, length) in um to farads at the corner. The layout adds its
    wiring (the extraction's plain capacitors) and the edge of each capacitor that it draws as
    several squares, against one square of the same area.
    """

    def __init__(self, schematic_mims, extracted_mims, wiring, mim_capacitance):
        self.design = defaultdict(float)
        for mim in schematic_mims:
            self.design[pair(mim.top, mim.bottom)] += mim.copies * mim_capacitance[(mim.width, mim.length)]
        drawn = defaultdict(float)
        area = defaultdict(float)
        for mim in extracted_mims:
            key = pair(mim.top, mim.bottom)
            drawn[key] += mim.copies * mim_capacitance[(mim.width, mim.length)]
            area[key] += mim.copies * mim.width * mim.length
        self.edge = defaultdict(float)
        for key, value in drawn.items():
            self.edge[key] = value - mim_capacitance[merged_square(area[key])]
        self.wiring = defaultdict(float)
        for first, second, value in wiring:
            if first != second:
                self.wiring[pair(first, second)] += value

    def between(self, first, second):
        key = pair(first, second)
        return self.design[key] + self.edge[key] + self.wiring[key]

    def layout_added(self, first, second):
        key = pair(first, second)
        return self.edge[key] + self.wiring[key]

    def neighbours(self, net):
        keys = set(self.design) | set(self.edge) | set(self.wiring)
        return sorted({other for key in keys if net in key for other in key if other != net})


def merged_square(area):
    """Width and length, in um, of one square of the given area, as the capacitance table keys it."""
    side = round(area ** 0.5, 4)
    return (side, side)


def geometries(*mim_lists):
    """Every (width, length) that the capacitance table needs, merged squares included."""
    needed = set()
    for mims in mim_lists:
        area = defaultdict(float)
        for mim in mims:
            needed.add((mim.width, mim.length))
            area[pair(mim.top, mim.bottom)] += mim.copies * mim.width * mim.length
        needed.update(merged_square(value) for value in area.values())
    return sorted(needed)
