# Device capacitance from ngspice

import math
import re
from dataclasses import dataclass

MODEL = "sg13_lv_nmos"
PSP_INSTANCE = "nsg13_lv_nmos"
AGREEMENT_LIMIT = 0.05
TERMINALS = ("d", "g", "s", "b")

# PSP reports its operating point with drain and source exchanged so that
# the drain is the higher terminal of an NMOS. A finger that the extractor
# drew the other way round still gives the drain net as cdd, cjd and cgdol
# while the drain sits above the source.
DRAIN_TERMS = ("cdd", "cjd", "cgdol")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


class DeviceError(Exception):
    pass


@dataclass
class Finger:
    name: str
    nets: dict
    line: str
    side: str


def on_net(node, net):
    """True for a net or one of its extracted pieces (NET__...)."""
    return node == net or node.startswith(net + "__")


def joined(netlist):
    """Netlist lines with '+' continuations folded in and comments dropped."""
    lines = []
    for raw in netlist.splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise DeviceError(f"continuation before any line: {text}")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def subckt_lines(netlist, cell):
    """Instance lines of one subcircuit."""
    lines, inside, found = [], False, False
    for text in joined(netlist):
        lower = text.lower()
        if lower.startswith(".subckt"):
            inside = text.split()[1] == cell
            found = found or inside
        elif lower.startswith(".ends"):
            inside = False
        elif inside:
            lines.append(text)
    if not found:
        raise DeviceError(f"no subcircuit {cell} in the netlist")
    if not lines:
        raise DeviceError(f"subcircuit {cell} is empty")
    return lines


def find_fingers(netlist, cell, drain="DRAIN", model=MODEL):
    """Every instance of the model with a channel terminal on the drain net."""
    fingers = []
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if len(words) < 6 or words[5].lower() != model:
            continue
        nets = dict(zip(TERMINALS, words[1:5]))
        sides = [side for side in ("d", "s") if on_net(nets[side], drain)]
        if len(sides) == 2:
            raise DeviceError(f"{words[0]} has both channel terminals on {drain}")
        if sides:
            fingers.append(Finger(words[0], nets, line, sides[0]))
    if not fingers:
        raise DeviceError(f"no {model} in {cell} touches {drain}")
    return fingers


def parse_printed(text):
    """Values that ngspice printed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def op_name(path, finger, term):
    return f"@n.{path}.{finger.name.lower()}.{PSP_INSTANCE}[{term}]"


def op_queries(path, fingers):
    """The print lines that read each finger's drain capacitances."""
    return [op_name(path, finger, term) for finger in fingers for term in DRAIN_TERMS]


def cdev_from_op(values, path, fingers):
    """Sum of the drain-side PSP capacitances over every finger (F)."""
    total = 0.0
    for finger in fingers:
        for term in DRAIN_TERMS:
            key = op_name(path, finger, term).lower()
            if key not in values:
                raise DeviceError(f"operating point lacks {key}")
            value = values[key]
            if not math.isfinite(value) or value < 0:
                raise DeviceError(f"{key} = {value} is not a capacitance")
            total += value
    return total


def probe_subckt(fingers, gate="gate", drain="DRAIN", source="VSS", name="cdev_probe"):
    """The drain-side fingers alone, with gate and source as ports."""
    lines = [f".subckt {name} d g s"]
    for finger in fingers:
        words = finger.line.split()
        mapped = []
        for node in words[1:5]:
            if on_net(node, drain):
                mapped.append("d")
            elif on_net(node, gate):
                mapped.append("g")
            elif on_net(node, source):
                mapped.append("s")
            else:
                raise DeviceError(f"{finger.name} reaches {node}, outside {drain}, {gate} and {source}")
        lines.append(" ".join([words[0], *mapped, *words[5:]]))
    lines.append(f".ends {name}")
    return "\n".join(lines)


def cdev_from_ac(imag_current, frequency):
    """Capacitance from the imaginary part of the current into the drain (F)."""
    if not math.isfinite(imag_current) or frequency <= 0:
        raise DeviceError(f"cannot read a capacitance from {imag_current} A at {frequency} Hz")
    capacitance = imag_current / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise DeviceError(f"the drain admittance is not capacitive ({capacitance} F)")
    return capacitance


def disagreement(from_op, from_ac):
    """Relative difference of the two readings, against the AC run."""
    return abs(from_op - from_ac) / from_ac


def check_agreement(from_op, from_ac, limit=AGREEMENT_LIMIT):
    error = disagreement(from_op, from_ac)
    if not error <= limit:
        raise DeviceError(
            f"C_dev from the operating point ({from_op * 1e15:.3f} fF) and from Im(Y22) "
            f"({from_ac * 1e15:.3f} fF) differ by {100 * error:.2f} %, over {100 * limit:.0f} %"
        )
    return error
