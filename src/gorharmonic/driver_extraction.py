# Own extraction of the whole driver

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from gorharmonic import coupling, spice, spiral
from gorharmonic.extraction import ExtractionError, number, run

CELL = "classf_driver"
CORE = "classf_core"
PORTS = ("RF_IN", "RF_OUT", "VDD_PA", "VDD", "EN", "VSS")
CORE_PORTS = ("RF_IN", "DRAIN", "VDD", "EN", "VSS")
SPIRAL_CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}
GROUND = "VSS"
MAIN_MODEL = "sg13_lv_nmos"

# Layers of the top cell's wiring, with the via layers between them
METALS = ("Metal5", "TopMetal1", "TopMetal2")
VIAS = {"TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}
GDS_LAYERS = {67: "Metal5", 126: "TopMetal1", 134: "TopMetal2", 8: "Metal1", 10: "Metal2"}

# A box shorter than this many widths is one node
SHORT_BOX = 2.0

# Vias closer than this (um) belong to one array
VIA_REACH = 2.5

# Nodes nearer than this (um) along a wire are one node
SAME_PLACE = 0.001

MAGIC_C = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o "{out}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "extraction finished" }}
quit -noprompt
"""

MAGIC_RC = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o "{out}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "extraction finished" }}
quit -noprompt
"""


# Sheet and via resistance of the upper stack

def wiring_resistance(text):
    """Sheet resistance of each metal (ohm per square) and resistance of one via (ohm), from the kit's ITF."""
    sheets, vias = {}, {}
    for kind, name, fields, line in spiral.read_itf(text):
        if kind == "CONDUCTOR" and name in METALS:
            sheets[name] = spiral.itf_number(fields, "RPSQ", name, line)
        elif kind == "VIA" and name in VIAS:
            vias[name] = spiral.itf_number(fields, "RPV", name, line)
    missing = [name for name in (*METALS, *VIAS) if name not in sheets and name not in vias]
    if missing:
        raise ExtractionError(f"the process description gives no resistance for {', '.join(missing)}")
    return sheets, vias


def kit_wiring_resistance(kit=spice.KIT):
    path = spice.kit_root(kit) / spiral.ITF
    try:
        return wiring_resistance(path.read_text())
    except OSError as error:
        raise ExtractionError(f"cannot read the process description {path}: {error.strerror}") from None
    except spiral.SpiralError as error:
        raise ExtractionError(str(error)) from None


# Resistance of the top cell's own wiring

@dataclass(frozen=True)
class Box:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def horizontal(self):
        return self.x2 - self.x1 >= self.y2 - self.y1

    @property
    def width(self):
        return min(self.x2 - self.x1, self.y2 - self.y1)

    @property
    def length(self):
        return max(self.x2 - self.x1, self.y2 - self.y1)

    def along(self, x, y):
        return x if self.horizontal else y

    def holds(self, x, y):
        return self.x1 <= x <= self.x2 and self.y1 <= y <= self.y2

    def meet(self, other):
        """Centre of the overlap with another box, or None where they do not touch."""
        x1, y1 = max(self.x1, other.x1), max(self.y1, other.y1)
        x2, y2 = min(self.x2, other.x2), min(self.y2, other.y2)
        if x1 > x2 or y1 > y2 or (x1 == x2 and y1 == y2):
            return None
        return (x1 + x2) / 2, (y1 + y2) / 2


def box_of(entry, what):
    try:
        layer, corners = entry["layer"], [float(value) for value in entry["box"]]
    except (KeyError, TypeError, ValueError):
        raise ExtractionError(f"{what} is not a layer and a box: {entry!r}") from None
    if len(corners) != 4 or not all(map(math.isfinite, corners)):
        raise ExtractionError(f"{what} has no four finite corners: {entry!r}")
    x1, y1, x2, y2 = corners
    if x2 <= x1 or y2 <= y1:
        raise ExtractionError(f"{what} is empty: {entry!r}")
    return Box(layer, x1, y1, x2, y2)


def point_of(entry, what):
    try:
        x, y = (float(value) for value in entry["point"])
    except (KeyError, TypeError, ValueError):
        raise ExtractionError(f"{what} has no point: {entry!r}") from None
    if not (math.isfinite(x) and math.isfinite(y)):
        raise ExtractionError(f"{what} has a point that is not finite: {entry!r}")
    return x, y


def via_arrays(vias):
    """Groups of via boxes that lie within VIA_REACH of each other: (box around them, count)."""
    groups = []
    left = list(vias)
    while left:
        group = [left.pop()]
        grown = True
        while grown:
            grown = False
            for via in list(left):
                if any(abs(via.x1 - other.x1) <= VIA_REACH and abs(via.y1 - other.y1) <= VIA_REACH for other in group):
                    group.append(via)
                    left.remove(via)
                    grown = True
        groups.append((Box(group[0].layer, min(via.x1 for via in group), min(via.y1 for via in group),
                           max(via.x2 for via in group), max(via.y2 for via in group)), len(group)))
    return groups


class Nodes:
    """Places on the wiring, joined where metal touches metal."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


@dataclass
class Network:
    """Resistors between wiring nodes, each node's net, and the node of every terminal."""
    resistors: list = field(default_factory=list)
    net_of: dict = field(default_factory=dict)
    terminals: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)


def wire_network(geometry, terminals, sheets, via_ohms):
    """Resistor network of the top cell's own boxes.

    Each wire box runs along its longer side, with a node wherever another box,
    a via array or a terminal touches it and a resistor of sheet resistance times
    squares between neighbouring nodes. A via array is one resistor, a via's
    resistance over the count. terminals maps a name to (net, layer, box or point).
    """
    metals = [box_of(entry, f"wiring box {index}") for index, entry in enumerate(geometry)]
    for box in metals:
        if box.layer not in METALS and box.layer not in VIAS:
            raise ExtractionError(f"wiring box on {box.layer}, which the extraction does not know")
    wires = [box for box in metals if box.layer in METALS]
    places = defaultdict(set)
    nodes = Nodes()
    resistors = []

    def node(index, x, y):
        box = wires[index]
        spot = round(box.along(x, y) / SAME_PLACE) * SAME_PLACE
        if box.length < SHORT_BOX * box.width:
            spot = 0.0
        places[index].add(spot)
        return index, spot

    # Join boxes that overlap on one layer
    for first in range(len(wires)):
        for second in range(first + 1, len(wires)):
            if wires[first].layer != wires[second].layer:
                continue
            spot = wires[first].meet(wires[second])
            if spot:
                nodes.join(node(first, *spot), node(second, *spot))

    # Put a resistor across every via array
    for layer, (lower, upper) in VIAS.items():
        for array, count in via_arrays([box for box in metals if box.layer == layer]):
            x, y = (array.x1 + array.x2) / 2, (array.y1 + array.y2) / 2
            ends = []
            for side in (lower, upper):
                found = [index for index, box in enumerate(wires) if box.layer == side and box.holds(x, y)]
                if not found:
                    raise ExtractionError(f"the {layer} array at ({x:.2f}, {y:.2f}) um lands on no {side} wire")
                for index in found[1:]:
                    nodes.join(node(found[0], x, y), node(index, x, y))
                ends.append(node(found[0], x, y))
            resistors.append((*ends, via_ohms[layer] / count))

    # Find each terminal's node
    terminal_nodes = {}
    for name, (net, layer, shape) in terminals.items():
        touched = []
        for index, box in enumerate(wires):
            if box.layer != layer:
                continue
            if isinstance(shape, Box):
                spot = box.meet(shape)
            else:
                spot = shape if box.holds(*shape) else None
            if spot:
                touched.append(node(index, *spot))
        if not touched:
            raise ExtractionError(f"the terminal {name} touches no {layer} wire")
        for other in touched[1:]:
            nodes.join(touched[0], other)
        terminal_nodes[name] = touched[0]

    # Run each wire's resistors between its nodes; a wire that nothing touches is still a node
    for index, box in enumerate(wires):
        if index not in places:
            node(index, (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2)
    runs = []
    for index, spots in places.items():
        box = wires[index]
        ordered = sorted(spots)
        for low, high in zip(ordered, ordered[1:]):
            ohms = sheets[box.layer] * (high - low) / box.width
            resistors.append(((index, low), (index, high), ohms))
            runs.append((index, low, high, ohms))

    # Name the nets from their terminals
    links = defaultdict(set)
    for first, second, _ in resistors:
        first, second = nodes.find(first), nodes.find(second)
        links[first].add(second)
        links[second].add(first)
    for index, spots in places.items():
        for spot in spots:
            links.setdefault(nodes.find((index, spot)), set())
    net_of, seen = {}, set()
    for start in sorted(links):
        if start in seen:
            continue
        group, queue = set(), [start]
        while queue:
            here = queue.pop()
            if here in group:
                continue
            group.add(here)
            queue.extend(links[here] - group)
        seen |= group
        names = {terminals[name][0] for name, place in terminal_nodes.items() if nodes.find(place) in group}
        if len(names) > 1:
            raise ExtractionError(f"the wiring shorts {' and '.join(sorted(names))}")
        if not names:
            index, spot = min(group)
            box = wires[index]
            raise ExtractionError(f"the {box.layer} wire at ({box.x1:.2f}, {box.y1:.2f}) um reaches no terminal")
        net = names.pop()
        for place in group:
            net_of[place] = net

    network = Network(net_of=net_of, runs=runs)
    for first, second, ohms in resistors:
        first, second = nodes.find(first), nodes.find(second)
        if first != second:
            network.resistors.append((first, second, ohms))
    network.terminals = {name: nodes.find(place) for name, place in terminal_nodes.items()}
    return network


def node_names(network, main):
    """SPICE names of the network's nodes: the net's name at its main terminal, NET__k elsewhere, ground as one node."""
    names, counts = {}, defaultdict(int)
    for name, place in network.terminals.items():
        if name in main:
            net = network.net_of[place]
            if net in names.values():
                raise ExtractionError(f"the net {net} has two main terminals")
            names[place] = net
    for place in sorted(network.net_of):
        if place in names:
            continue
        net = network.net_of[place]
        if net == GROUND:
            names[place] = GROUND
            continue
        counts[net] += 1
        names[place] = f"{net}__{counts[net]}"
    return names


# SPICE statements

@dataclass
class Statement:
    name: str
    words: list
    comment: str = ""


def statements(text, what):
    """Element and subcircuit statements with continuation lines joined."""
    found = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line, _, comment = raw.partition("$")
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ExtractionError(f"{what} line {number_} continues nothing")
            found[-1].words.extend(line[1:].split())
            continue
        words = line.split()
        found.append(Statement(words[0], words[1:], comment.strip()))
    return found


def magic_circuit(text, what):
    """Devices, resistors and capacitors of the one subcircuit that Magic wrote."""
    body = statements(text, what)
    tops = [statement for statement in body if statement.name.lower() == ".subckt"]
    if len(tops) != 1 or not any(statement.name.lower() == ".ends" for statement in body):
        raise ExtractionError(f"{what} holds no single subcircuit")
    devices, resistors, capacitors = [], [], []
    for statement in body:
        letter = statement.name[0].upper()
        if statement.name.startswith("."):
            continue
        if letter == "X":
            split = next((index for index, word in enumerate(statement.words) if "=" in word), len(statement.words))
            if split < 2:
                raise ExtractionError(f"{what}: device {statement.name} has no model: {' '.join(statement.words)}")
            devices.append((statement.words[:split - 1], statement.words[split - 1], statement.words[split:]))
        elif letter in "RC":
            if len(statement.words) != 3:
                raise ExtractionError(f"{what}: {statement.name} is not two nodes and a value: {' '.join(statement.words)}")
            value = number(statement.words[2], f"{what}: {statement.name}")
            (resistors if letter == "R" else capacitors).append((statement.words[0], statement.words[1], value))
        else:
            raise ExtractionError(f"{what}: element {statement.name} is not understood")
    return tops[0].words, devices, resistors, capacitors


def base_net(node):
    """Net of a piece that Magic's resistance extraction names NET.tK or NET.nK."""
    match = re.fullmatch(r"(.*?)(?:\.[nt]\d+)?", node)
    return match.group(1).rstrip("#")


# Core: Magic's resistance network with the capacitance of its plain extraction

def core_netlist(rc_text, c_text):
    """classf_core as Magic extracts it, nets named as in the schematic where the benches probe them."""
    ports, devices, resistors, _ = magic_circuit(rc_text, "the core's resistance extraction")
    plain_ports, plain_devices, _, capacitors = magic_circuit(c_text, "the core's capacitance extraction")
    for port in CORE_PORTS:
        if port not in ports[1:]:
            raise ExtractionError(f"Magic's core lacks the port {port}")
    if len(devices) != len(plain_devices):
        raise ExtractionError(f"the core's two extractions hold {len(devices)} and {len(plain_devices)} devices")

    # Name the main device's gate net as the schematic does
    gates = set()
    for nodes, model, _ in devices:
        if model == MAIN_MODEL and len(nodes) == 4 and {base_net(nodes[0]), base_net(nodes[2])} & {"DRAIN"}:
            gates.add(base_net(nodes[1]))
    if len(gates) != 1:
        raise ExtractionError(f"the fingers on DRAIN have {len(gates)} gate nets, not one")
    gate = gates.pop()

    # Name the replica's node, which the stability bench forces: the one diode-connected device
    diodes = {base_net(nodes[0]) for nodes, model, _ in devices
              if model == MAIN_MODEL and len(nodes) == 4 and base_net(nodes[0]) == base_net(nodes[1]) != "VSS"}
    if len(diodes) != 1:
        raise ExtractionError(f"the core holds {len(diodes)} diode-connected devices, not one replica")
    bias = diodes.pop()
    internal = {}

    # A net that Magic left without a bare node is named at its most connected piece, so a bench can probe it
    degree = defaultdict(int)
    for first, second, _ in resistors:
        degree[first] += 1
        degree[second] += 1
    hubs = {}
    for node in sorted(degree, key=lambda node: (-degree[node], node)):
        hubs.setdefault(base_net(node), node)
    bare = {node for node in degree if node == base_net(node)}

    def rename(node):
        base = base_net(node)
        piece = node[len(base):].lstrip("#")
        if base in CORE_PORTS:
            net = base
        elif base == gate:
            net = "gate"
        elif base == bias:
            net = "bias"
        else:
            net = internal.setdefault(base, f"n{len(internal) + 1}")
        if piece and hubs.get(base) == node and base not in bare:
            return net
        return net + ("__" + piece[1:].replace(".", "") if piece else "")

    lines = [f".subckt {CORE} {' '.join(CORE_PORTS)}"]
    for index, (nodes, model, params) in enumerate(devices):
        extra = ["pre_layout=0"] if model.startswith("sg13_") else []
        lines.append(f"X{index} {' '.join(map(rename, nodes))} {model} {' '.join(params + extra)}")
    named = set()
    for index, (first, second, ohms) in enumerate(resistors):
        first, second = rename(first), rename(second)
        named |= {first, second}
        lines.append(f"R{index} {first} {second} {max(ohms, 1e-3):.6g}")

    # Put each net's capacitance on its main node; floating metal leaves only its series couplings
    wired = {rename(node) for nodes, _, _ in devices for node in nodes} | named | set(CORE_PORTS)
    renamed = [(rename(first), rename(second), farads) for first, second, farads in capacitors]
    for index, (first, second, farads) in enumerate(without_floating(renamed, wired)):
        lines.append(f"Cw{index} {first} {second} {farads:.6g}")
    lines.append(f".ends {CORE}")
    return "\n".join(lines) + "\n", gate


def without_floating(capacitors, wired):
    """Capacitors with every node that reaches no device or resistor taken out.

    A floating node's capacitors form a star, which becomes the mesh of series
    couplings between its neighbours (C_ij = C_i C_j / sum C), so the network
    seen from the wired nodes is unchanged.
    """
    links = defaultdict(lambda: defaultdict(float))
    for first, second, farads in capacitors:
        if first != second and farads > 0:
            links[first][second] += farads
            links[second][first] += farads
    for node in sorted(set(links) - set(wired)):
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        neighbours = sorted(around)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                links[first][second] += around[first] * around[second] / total
                links[second][first] += around[first] * around[second] / total
    return [(first, second, farads) for first in sorted(links) for second, farads in sorted(links[first].items())
            if first < second and farads > 0]


# Reduction for the benches: couplings under 0.1 fF go to ground at both ends, which moved no
# figure of the tran bench at tt by more than 0.02 dB; shorting even the resistors under 1 ohm
# moved the output by 0.18 dB, because the core's source bus is a chain of them, so none is shorted
GROUND_FARADS = 0.1e-15
FINGER_SUMS = ("w", "ad", "as", "pd", "ps")


def reduce_subcircuit(text, cell, short_ohms, ground_farads):
    """The named subcircuit with resistors under short_ohms shorted, couplings under ground_farads
    taken to ground at both ends, and MOS fingers that then share every terminal merged into one
    device with their finger count. Ports are never merged with each other.
    """
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.lower().startswith(".subckt ") and line.split()[1] == cell)
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise ExtractionError(f"the netlist holds no subcircuit {cell}") from None
    ports = lines[start].split()[2:]
    body = statements("\n".join(lines[start + 1:end]), f"the subcircuit {cell}")

    # Short the small resistors
    nodes = Nodes()
    kept = []
    for statement in body:
        if statement.name[0].upper() == "R":
            first, second, value = statement.words
            if number(value, statement.name) < short_ohms:
                nodes.join(first, second)
                continue
        kept.append(statement)
    groups = defaultdict(set)
    for node in list(nodes.parent):
        groups[nodes.find(node)].add(node)
    name_of = {}
    for members in groups.values():
        bare = sorted(node for node in members if "__" not in node)
        named = [node for node in bare if node in ports]
        if len(named) > 1:
            raise ExtractionError(f"shorting resistors under {short_ohms:g} ohm joins the ports {' and '.join(named)}")
        chosen = named[0] if named else (bare[0] if bare else sorted(members)[0])
        for node in members:
            name_of[node] = chosen

    def rename(node):
        return name_of.get(node, node)

    # Merge fingers and gather the capacitors
    devices, fingers, capacitors, others = [], {}, defaultdict(float), []
    for statement in kept:
        letter = statement.name[0].upper()
        if letter == "X":
            split = next((index for index, word in enumerate(statement.words) if "=" in word), len(statement.words))
            terminals = [rename(node) for node in statement.words[:split - 1]]
            model = statement.words[split - 1]
            params = dict(word.split("=", 1) for word in statement.words[split:])
            if model.startswith("sg13_") and len(terminals) == 4:
                # The channel is symmetric, so a finger drawn the other way round is the same device
                if terminals[0] > terminals[2]:
                    terminals[0], terminals[2] = terminals[2], terminals[0]
                    for one, other in (("ad", "as"), ("pd", "ps")):
                        if one in params and other in params:
                            params[one], params[other] = params[other], params[one]
                key = (model, *terminals, params.get("l"), tuple(sorted((k, v) for k, v in params.items()
                                                                         if k not in FINGER_SUMS + ("ng",))))
                if key in fingers:
                    merged = fingers[key]
                    for name in FINGER_SUMS:
                        if name in params:
                            merged[name] = merged.get(name, 0.0) + number(params[name], name)
                    merged["ng"] += int(float(params.get("ng", "1")))
                    continue
                fingers[key] = {name: number(params[name], name) for name in FINGER_SUMS if name in params}
                fingers[key]["ng"] = int(float(params.get("ng", "1")))
                devices.append((statement.name, terminals, model, key))
            else:
                devices.append((statement.name, terminals, model, params))
        elif letter == "C":
            first, second = sorted((rename(statement.words[0]), rename(statement.words[1])))
            if first != second:
                capacitors[first, second] += number(statement.words[2], statement.name)
        elif letter == "R":
            others.append(f"{statement.name} {rename(statement.words[0])} {rename(statement.words[1])} "
                          f"{statement.words[2]}")
        else:
            raise ExtractionError(f"the subcircuit {cell} holds {statement.name}, which the reduction does not know")

    # Take small couplings to ground
    ground = "VSS" if "VSS" in ports else "0"
    grounded = defaultdict(float)
    for (first, second), farads in capacitors.items():
        if ground not in (first, second) and farads < ground_farads:
            grounded[first, ground] += farads
            grounded[second, ground] += farads
        else:
            grounded[tuple(sorted((first, second)))] += farads

    out = [lines[start]]
    for name, terminals, model, extra in devices:
        if isinstance(extra, tuple):
            sums = fingers[extra]
            params = dict(extra[-1])
            params.update({key: (f"{value:.6g}" if key == "ng" else f"{value:.6g}") for key, value in sums.items()})
            params["ng"] = str(sums["ng"])
            for key in ("w", "pd", "ps"):
                if key in params:
                    params[key] = f"{float(params[key]) * 1e6:.6g}u"
            for key in ("ad", "as"):
                if key in params:
                    params[key] = f"{float(params[key]) * 1e12:.6g}p"
            params["l"] = extra[5]
            words = " ".join(f"{key}={value}" for key, value in params.items())
        else:
            words = " ".join(f"{key}={value}" for key, value in extra.items())
        out.append(f"{name} {' '.join(terminals)} {model} {words}")
    out += others
    out += [f"Cw{index} {first} {second} {farads:.6g}"
            for index, ((first, second), farads) in enumerate(sorted(grounded.items())) if first != second]
    out.append(lines[end])
    return "\n".join(lines[:start] + out + lines[end + 1:]) + "\n"


# Top level: own wiring resistance, Magic's capacitance, the spirals and the MIMs

def label_nets(geometry, plan):
    """Net of every text that the top copy carries, from the element plan."""
    nets = {name: name for name in PORTS}
    for pad in geometry["pads"]:
        coil = plan["spirals"].get(pad["role"])
        if coil is None:
            raise ExtractionError(f"the element plan has no spiral {pad['role']}")
        nets[pad["name"]] = coil["p" if pad["end"] == "LA" else "m"]
    for pin in geometry["core_pins"]:
        nets[f"core_{pin['name']}"] = pin["name"]
    return nets


def layer_name(number_, what):
    if number_ not in GDS_LAYERS:
        raise ExtractionError(f"{what} lies on layer {number_}, which the extraction does not know")
    return GDS_LAYERS[number_]


def top_terminals(geometry, plan):
    """Every place where the top wiring meets a cell below it or a port label."""
    nets = label_nets(geometry, plan)
    terminals = {}
    for label in geometry["labels"]:
        if GDS_LAYERS.get(label["layer"]) in METALS:
            if label["name"] not in PORTS:
                raise ExtractionError(f"the top cell carries a label {label['name']} that is no port")
            terminals[f"port_{label['name']}"] = (label["name"], GDS_LAYERS[label["layer"]],
                                                  point_of(label, label["name"]))
    for pad in geometry["pads"]:
        terminals[pad["name"]] = (nets[pad["name"]], layer_name(pad["layer"], pad["name"]), point_of(pad, pad["name"]))
    for pin in geometry["core_pins"]:
        if pin["name"] in ("RF_IN", "DRAIN"):
            terminals[f"core_{pin['name']}"] = (pin["name"], layer_name(pin["layer"], pin["name"]),
                                                point_of(pin, pin["name"]))
    return terminals, nets


def mim_terminals(geometry, plan):
    """Each MIM of the layout matched with one of the plan, by its side."""
    wanted = {name: mim for name, mim in plan["mims"].items()}
    found = {}
    for index, mim in enumerate(geometry["mims"]):
        side = float(mim["w"])
        match = [name for name, planned in wanted.items() if abs(float(planned["w"]) - side) < 0.01]
        if not match:
            raise ExtractionError(f"the layout draws a {side:g} um MIM that the element plan lacks")
        found[match[0]] = (index, mim)
        del wanted[match[0]]
    if wanted:
        raise ExtractionError(f"the layout lacks the MIMs {', '.join(sorted(wanted))}")
    return found


def all_terminals(geometry, plan):
    """Terminals of the top wiring, the MIM plates among them, and the net of every label."""
    terminals, nets = top_terminals(geometry, plan)
    mims = mim_terminals(geometry, plan)
    for name, (_, mim) in mims.items():
        planned = plan["mims"][name]
        for side, net in (("top", planned["p"]), ("bottom", planned["n"])):
            layer = "TopMetal1" if side == "top" else "Metal5"
            terminals[f"{name}.{side}"] = (net, layer, box_of({"layer": layer, "box": mim[side]}, f"{name} {side}"))
    return terminals, nets


def build(geometry, plan, top_c_text, core_text, spiral_texts, sheets, via_ohms):
    """The extracted driver: top wiring, core, spirals and MIMs. Returns the text and the node table's raw parts."""
    terminals, nets = all_terminals(geometry, plan)
    mims = mim_terminals(geometry, plan)
    network = wire_network(geometry["boxes"], terminals, sheets, via_ohms)

    # One main node per net: the port label, else the core's pin, else the first spiral lead
    main, taken = set(), set()
    ranked = sorted(terminals, key=lambda name: (not name.startswith("port_"), not name.startswith("core_"),
                                                 "." in name, name))
    for name in ranked:
        net = terminals[name][0]
        if net not in taken and net != GROUND:
            main.add(name)
            taken.add(net)
    names = node_names(network, main)

    def at(terminal):
        if terminal not in network.terminals:
            return GROUND
        return names[network.terminals[terminal]]

    # Magic's capacitance of the top copy, on each net's main node
    _, devices, _, capacitors = magic_circuit(top_c_text, "the top copy's extraction")
    if sum(model == "cap_cmim" for _, model, _ in devices) != len(plan["mims"]):
        raise ExtractionError(f"Magic finds {sum(model == 'cap_cmim' for _, model, _ in devices)} MIMs in the "
                              f"top copy, the plan {len(plan['mims'])}")
    wiring = []
    for first, second, farads in capacitors:
        pair = []
        for node in (first, second):
            label = base_net(node)
            if label not in nets:
                raise ExtractionError(f"Magic names a net {node} in the top copy that no label gives")
            pair.append(nets[label])
        if pair[0] != pair[1] and farads > 0:
            wiring.append((*pair, farads))

    lines = [f"* {CELL} extracted by gorharmonic.driver_extraction from {geometry['gds']}", core_text.rstrip()]
    lines += [text.rstrip() for text in spiral_texts]
    lines.append(f".subckt {CELL} {' '.join(PORTS)}")
    lines.append(f"Xcore {at('core_RF_IN')} {at('core_DRAIN')} VDD EN VSS {CORE}")
    for role, cell in SPIRAL_CELLS.items():
        lines.append(f"X{role} {at(role + '_LA')} {at(role + '_LB')} VSS {cell}")
    for name, (index, mim) in sorted(mims.items()):
        lines.append(f"X{name} {at(name + '.top')} {at(name + '.bottom')} cap_cmim w={float(mim['w']):g}u "
                     f"l={float(mim['l']):g}u")
    for index, (first, second, ohms) in enumerate(network.resistors):
        a, b = names[first], names[second]
        if a != b:
            lines.append(f"Rw{index} {a} {b} {max(ohms, 1e-6):.6g}")
    for index, (first, second, farads) in enumerate(wiring):
        lines.append(f"Cw{index} {first} {second} {farads:.6g}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n", network, names, wiring


# Node table

TABLE_NODES = {"drain": "DRAIN", "block1": "b1", "tank": "tank", "load": "load", "output": "RF_OUT", "gate": "gate"}
TABLE_PAIRS = (("drain", "block1"), ("drain", "tank"), ("tank", "load"), ("load", "output"))


def node_table(top_wiring, core_text):
    """Capacitance to VSS of every RF node and between the pairs of the network, in F."""
    net = {value: key for key, value in TABLE_NODES.items()}
    to_ground, between = defaultdict(float), defaultdict(float)
    core_caps = []
    for statement in statements(core_text, "the core netlist"):
        if statement.name.upper().startswith("C") and len(statement.words) == 3:
            core_caps.append((statement.words[0].split("__")[0], statement.words[1].split("__")[0],
                              number(statement.words[2], statement.name)))
    for first, second, farads in [*top_wiring, *core_caps]:
        a, b = net.get(first), net.get(second)
        if a and second == GROUND:
            to_ground[a] += farads
        elif b and first == GROUND:
            to_ground[b] += farads
        elif a and b:
            between[tuple(sorted((a, b)))] += farads
    return ({name: to_ground[name] for name in TABLE_NODES},
            {pair: between[tuple(sorted(pair))] for pair in TABLE_PAIRS})


def print_table(ground, pairs, assumed):
    """The node table beside the record's figures, which hold the spirals' ends beyond the model as well."""
    print(f"{'node':<10} {'to VSS (fF)':>12} {'assumed (fF)':>13}")
    for name, farads in ground.items():
        guess = assumed.get(name)
        print(f"{name:<10} {farads * 1e15:12.2f} {'' if guess is None else f'{guess * 1e15:13.2f}'}")
    print(f"{'pair':<16} {'between (fF)':>13} {'assumed (fF)':>13}")
    for (first, second), farads in pairs.items():
        key = "overlap" if (first, second) == ("drain", "tank") else f"{first}_{second}"
        guess = assumed.get(key, 0.0)
        print(f"{first + '-' + second:<16} {farads * 1e15:13.3f} {guess * 1e15:13.2f}")


# Runs

def magic(gds, cell, folder, script, what):
    out = folder / f"{what}.spice"
    out.unlink(missing_ok=True)
    tcl = folder / f"{what}.tcl"
    tcl.write_text(script.format(gds=gds, cell=cell, out=out))
    root = spice.kit_root() / "libs.tech"
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(root / "magic" / "ihp-sg13g2.magicrc"), str(tcl)],
                 folder, what)
    if "extraction finished" not in output or not out.is_file():
        raise ExtractionError(f"Magic did not finish {what}:\n{output[-2000:]}")
    return out.read_text()


def extract(gds, plan_path, spirals, folder, short_ohms=0.0, ground_farads=GROUND_FARADS):
    """Extract the driver layout into folder/classf_driver.spice and return its path and node table."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise ExtractionError(f"no layout at {gds}")
    try:
        plan = json.loads(Path(plan_path).read_text())
    except OSError as error:
        raise ExtractionError(f"cannot read the element plan {plan_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ExtractionError(f"the element plan {plan_path} is not JSON: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)

    # Copies of the layout and the top cell's wiring boxes
    script = Path(__file__).resolve().parents[2] / "layout" / "extraction_copy.py"
    run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"out={folder}"], folder, "copy")
    try:
        geometry = json.loads((folder / "geometry.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ExtractionError(f"the layout copy wrote no readable geometry: {error}") from None

    # Magic on the core, twice, and on the top copy
    rc_text = magic(folder / "core_flat.gds", CORE, folder, MAGIC_RC, "core_rc")
    core_c_text = magic(folder / "core_flat.gds", CORE, folder, MAGIC_C, "core_c")
    top_c_text = magic(folder / "top_flat.gds", "driver_top", folder, MAGIC_C, "top_c")

    core_text, _ = core_netlist(rc_text, core_c_text)
    spiral_texts = []
    for role, cell in SPIRAL_CELLS.items():
        path = Path(spirals) / f"{cell}.spice"
        try:
            spiral_texts.append(path.read_text())
        except OSError as error:
            raise ExtractionError(f"cannot read the extracted spiral {path}: {error.strerror}") from None
    sheets, via_ohms = kit_wiring_resistance()
    text, network, names, wiring = build(geometry, plan, top_c_text, core_text, spiral_texts, sheets, via_ohms)
    check_inductors(text, geometry)
    full = folder / f"{CELL}.full.spice"
    full.write_text(text)

    # The benches run the reduced netlist; the full one stays beside it for the comparison at tt
    reduced = text
    for cell in (CORE, CELL):
        reduced = reduce_subcircuit(reduced, cell, short_ohms, ground_farads)
    reduced = reduced.replace(f"* {CELL} extracted by", f"* {CELL} extracted and reduced (resistors under "
                              f"{short_ohms:g} ohm shorted, couplings under {ground_farads * 1e15:g} fF grounded) by", 1)
    path = folder / f"{CELL}.spice"
    path.write_text(reduced)

    # Mutual inductance of every spiral pair as drawn, from the spiral layer's segment sums
    try:
        mutual = coupling.drawn(geometry, plan)
    except (coupling.CouplingError, spiral.SpiralError) as error:
        raise ExtractionError(f"no coupling estimate of the drawn spirals: {error}") from None

    # Node table for the back-annotation
    ground, pairs = node_table(wiring, core_text)
    (folder / "nodes.json").write_text(json.dumps({
        "about": f"node table of {path.name}, written by gorharmonic.driver_extraction", "ground_f": ground,
        "pairs_f": {f"{first}-{second}": farads for (first, second), farads in pairs.items()},
        "spirals": {key: {"mutual_h": pair.mutual, "k": pair.k, "k_lind": pair.k_total}
                    for key, pair in mutual.items()}}, indent=1) + "\n")
    return path, (ground, pairs), network, mutual


def check_inductors(text, geometry):
    """The netlist must hold one inductor for every spiral that the layout places."""
    count = sum(1 for statement in statements(text, "the extracted driver")
                if statement.name.upper().startswith("X") and "inductor" in statement.words)
    drawn = len({pad["role"] for pad in geometry["pads"]})
    if count != drawn:
        raise ExtractionError(f"the extracted driver holds {count} inductors, the layout {drawn}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the whole driver: Magic's RC of the core and capacitance "
                                                 "of the top, the top wiring's resistance, the spirals and the MIMs")
    parser.add_argument("--gds", default="build/gds/classf_driver.gds", help="driver layout")
    parser.add_argument("--plan", default="build/classf_driver/elements.json", help="element plan")
    parser.add_argument("--spirals", default="build/extracted", help="folder of the extracted spiral cells")
    parser.add_argument("--record", default="build/sizing/classf_driver.json", help="sizing record")
    parser.add_argument("--out", default="build/extracted/classf_driver", help="output folder")
    parser.add_argument("--short-ohms", type=float, default=0.0, help="short resistors under this (ohm; 0)")
    parser.add_argument("--ground-farads", type=float, default=GROUND_FARADS,
                        help=f"take couplings under this to ground (F; {GROUND_FARADS:g})")
    args = parser.parse_args(argv)
    try:
        path, (ground, pairs), network, mutual = extract(args.gds, args.plan, args.spirals, args.out,
                                                         args.short_ohms, args.ground_farads)
        assumed = {}
        try:
            assumed = json.loads(Path(args.record).read_text()).get("nodes_f", {})
        except (OSError, json.JSONDecodeError):
            print(f"extract: no sizing record at {args.record}, so the table has no assumed figures")
        print(f"extract: wrote {path}: {len(network.resistors)} wiring resistors in the top cell")
        print_table(ground, pairs, assumed)
        print("extract: spiral couplings as drawn, current from LA to LB, k against the series inductors")
        print("\n".join(coupling.table_lines(mutual)))
    except (ExtractionError, spice.SpiceError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
