# Class-F harmonic network

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

GROUND = "0"
DRAIN = "drain"
OUTPUT_RESISTANCE = 50.0
RATIO_BOUND = 3.0
MIM_SCALES = (0.9, 1.0, 1.1)
FORMS = ("drain-fed", "paper")
SECTIONS = ("lowpass", "highpass")

# Blocks that make up the path from the drain to the load
PATH_BLOCKS = ("block2", "tank", "lsection", "output")


class NetworkError(ValueError):
    pass


def positive(value, name):
    """A finite number above zero, or NetworkError naming the input."""
    if isinstance(value, bool):
        raise NetworkError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise NetworkError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result) or result <= 0.0:
        raise NetworkError(f"{name} must be a finite number above zero, got {value!r}")
    return result


def not_negative(value, name):
    if isinstance(value, bool):
        raise NetworkError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise NetworkError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result) or result < 0.0:
        raise NetworkError(f"{name} must be a finite number, zero or above, got {value!r}")
    return result


def quality(value, name):
    """Spiral Q: a number above zero, infinity for a lossless inductor."""
    if value is None or value == math.inf:
        return math.inf
    return positive(value, name)


def angular(f0):
    return 2.0 * math.pi * positive(f0, "f0")


@dataclass(frozen=True)
class Values:
    l1: float
    c1: float
    l2: float
    c2: float
    c3: float
    l3: float


def paper_form(f0, c_ds, c2):
    """Equations (23) to (32) of the reference paper with ideal elements."""
    w0 = angular(f0)
    c_ds, c2 = positive(c_ds, "C_ds"), positive(c2, "C2")
    return Values(
        l1=1.0 / (5.0 * c_ds * w0**2),
        c1=5.0 * c_ds / 4.0,
        l2=1.0 / (9.0 * c2 * w0**2),
        c2=c2,
        c3=8.0 * c2,
        l3=3.0 / (8.0 * c_ds * w0**2),
    )


def drain_fed_form(f0, c_ds, c2):
    """L3 moved to the drain as the supply feed, Block 1 re-solved for the 3f0 open."""
    w0 = angular(f0)
    c_ds, c2 = positive(c_ds, "C_ds"), positive(c2, "C2")
    return Values(
        l1=4.0 / (15.0 * c_ds * w0**2),
        c1=15.0 * c_ds / 16.0,
        l2=1.0 / (9.0 * c2 * w0**2),
        c2=c2,
        c3=8.0 * c2,
        l3=4.0 / (9.0 * c_ds * w0**2),
    )


def closed_form(form, f0, c_ds, c2):
    if form == "paper":
        return paper_form(f0, c_ds, c2)
    if form == "drain-fed":
        return drain_fed_form(f0, c_ds, c2)
    raise NetworkError(f"form must be one of {', '.join(FORMS)}, got {form!r}")


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    first: str
    second: str
    value: float
    block: str
    mim: bool = False

    def admittance(self, frequency):
        w = 2.0 * math.pi * frequency
        if self.kind == "R":
            return 1.0 / self.value
        if self.kind == "L":
            return 1.0 / (1j * w * self.value)
        if self.kind == "C":
            return 1j * w * self.value
        raise NetworkError(f"{self.name} is of unknown kind {self.kind!r}")


def scaled(elements, scale):
    """Every MIM capacitor moved by the same factor, as the kit's capacitor corners do."""
    return tuple(replace(item, value=item.value * scale) if item.mim else item for item in elements)


def voltages(elements, frequency, port=DRAIN):
    """Node voltages for 1 A driven into the port, by nodal analysis."""
    nodes = sorted({node for item in elements for node in (item.first, item.second)} - {GROUND})
    if port not in nodes:
        raise NetworkError(f"no element reaches {port}")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for item in elements:
        admittance = item.admittance(frequency)
        ends = [index.get(item.first), index.get(item.second)]
        for end in ends:
            if end is not None:
                matrix[end, end] += admittance
        if None not in ends:
            matrix[ends[0], ends[1]] -= admittance
            matrix[ends[1], ends[0]] -= admittance
    current = np.zeros(len(nodes), dtype=complex)
    current[index[port]] = 1.0
    try:
        solved = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        return None
    found = {node: complex(solved[index[node]]) for node in nodes}
    found[GROUND] = 0j
    return found


def impedance(elements, frequency, port=DRAIN):
    """Impedance from the port to ground; an open gives infinity."""
    found = voltages(elements, frequency, port)
    if found is None:
        return complex(math.inf, 0.0)
    return found[port]


def delivered(elements, frequency, resistor="Rout", port=DRAIN):
    """Share of the power driven into the port that reaches one resistor."""
    found = voltages(elements, frequency, port)
    named = [item for item in elements if item.name == resistor and item.kind == "R"]
    if found is None or len(named) != 1:
        raise NetworkError(f"cannot find the power in {resistor}")
    load = named[0]
    drop = found[load.first] - found[load.second]
    driven = found[port].real
    if driven <= 0.0:
        raise NetworkError(f"the port takes no power at {frequency:g} Hz")
    return abs(drop) ** 2 / load.value / driven


def branch(elements, blocks):
    return tuple(item for item in elements if item.block in blocks)


@dataclass(frozen=True)
class Nodes:
    """Fixed capacitance to ground at each node, C_dev and the MIMs apart (F)."""
    drain: float = 0.0
    block1: float = 0.0
    tank: float = 0.0
    overlap: float = 0.0
    load: float = 0.0
    output: float = 0.0

    def __post_init__(self):
        for name in ("drain", "block1", "tank", "overlap", "load", "output"):
            not_negative(getattr(self, name), f"node capacitance {name}")


@dataclass(frozen=True)
class Section:
    form: str
    inductance: float
    capacitance: float
    series_resistance: float


def _output_impedance(w0, r_out, c_out):
    return 1.0 / (1.0 / r_out + 1j * w0 * c_out)


def _first_root(function, upper_start):
    """Smallest positive root of a function that starts above zero."""
    upper = upper_start
    for _ in range(80):
        if function(upper) < 0.0:
            return brentq(function, 0.0, upper, xtol=1e-12, rtol=1e-14, maxiter=200)
        upper *= 2.0
    raise NetworkError("no L-section element reaches the load")


def lsection(f0, target, r_out=OUTPUT_RESISTANCE, q=math.inf, c_out=0.0, form="lowpass"):
    """L-section from r_out (with c_out across it) that shows `target` at the load node.

    The low-pass form has a shunt C at the load node and a series L to the
    output. The high-pass form has a shunt L at the load node and a series C.
    The inductor carries its series resistance omega0 L / q.
    """
    w0 = angular(f0)
    r_out = positive(r_out, "output resistance")
    c_out = not_negative(c_out, "output node capacitance")
    q = quality(q, "spiral Q")
    target = complex(target)
    if not (math.isfinite(target.real) and math.isfinite(target.imag)) or target.real <= 0.0:
        raise NetworkError(f"the load node needs a positive real part, got {target}")
    wanted = 1.0 / target
    conductance, susceptance = wanted.real, wanted.imag
    z_out = _output_impedance(w0, r_out, c_out)
    if conductance >= (1.0 / z_out).real:
        raise NetworkError(
            f"an L-section cannot raise {r_out:g} ohm to {target.real:.4g} ohm at the load node; "
            f"the load must lie above the output resistance"
        )
    loss = 0.0 if q == math.inf else 1.0 / q

    if form == "lowpass":
        def excess(reactance):
            arm = 1.0 / (z_out + reactance * (loss + 1j))
            return arm.real - conductance

        reactance = _first_root(excess, abs(z_out))
        arm = 1.0 / (z_out + reactance * (loss + 1j))
        capacitance = (susceptance - arm.imag) / w0
        if capacitance <= 0.0:
            raise NetworkError("the low-pass section would need a negative shunt C")
        inductance = reactance / w0
        return Section("lowpass", inductance, capacitance, inductance * w0 * loss)

    if form == "highpass":
        def excess(reactance):
            arm = 1.0 / (z_out - 1j * reactance)
            return arm.real + (arm.imag - susceptance) * loss - conductance

        reactance = _first_root(excess, abs(z_out))
        arm = 1.0 / (z_out - 1j * reactance)
        shunt = arm.imag - susceptance
        if shunt <= 0.0:
            raise NetworkError("the high-pass section would need a negative shunt L")
        inductive = 1.0 / (shunt * (1.0 + loss**2))
        inductance = inductive / w0
        return Section("highpass", inductance, 1.0 / (w0 * reactance), inductance * w0 * loss)

    raise NetworkError(f"L-section form must be one of {', '.join(SECTIONS)}, got {form!r}")


def spiral(name, first, second, inductance, block, w0, q):
    """An inductor and its series resistance at f0 as two elements."""
    if q == math.inf:
        return [Element(name, "L", first, second, inductance, block)]
    middle = f"{name.lower()}_r"
    return [
        Element(name, "L", first, middle, inductance, block),
        Element(f"R{name}", "R", middle, second, w0 * inductance / q, block),
    ]


def ideal_network(form, f0, c_ds, c2, r_load):
    """The closed form on ideal elements with R_load at the load node."""
    values = closed_form(form, f0, c_ds, c2)
    r_load = positive(r_load, "R_load")
    elements = [
        Element("Cds", "C", DRAIN, GROUND, c_ds, "device"),
        Element("L1", "L", DRAIN, "b1", values.l1, "block1"),
        Element("C1", "C", "b1", GROUND, values.c1, "block1"),
        Element("L2", "L", DRAIN, "tank", values.l2, "block2"),
        Element("C2", "C", DRAIN, "tank", values.c2, "block2"),
        Element("C3", "C", "tank", "load", values.c3, "block2"),
        Element("Rload", "R", "load", GROUND, r_load, "output"),
    ]
    if form == "drain-fed":
        elements.append(Element("L3", "L", DRAIN, GROUND, values.l3, "block3"))
    else:
        elements.append(Element("L3", "L", "load", GROUND, values.l3, "block3"))
    return values, tuple(elements)


def pad_capacitance(c_ds, c_dev, nodes):
    """C_pad, solved last from what C_dev and the drain's node capacitance leave of C_ds."""
    c_ds, c_dev = positive(c_ds, "C_ds"), positive(c_dev, "C_dev")
    if c_ds < c_dev:
        raise NetworkError(f"C_ds ({c_ds * 1e15:.2f} fF) lies below C_dev ({c_dev * 1e15:.2f} fF)")
    c_pad = c_ds - c_dev - nodes.drain
    if c_pad < 0.0:
        raise NetworkError(
            f"C_pad would be negative ({c_pad * 1e15:.2f} fF): C_dev {c_dev * 1e15:.2f} fF and "
            f"{nodes.drain * 1e15:.2f} fF of spiral ends and wiring exceed C_ds of {c_ds * 1e15:.2f} fF"
        )
    return c_pad


@dataclass(frozen=True)
class Sized:
    f0: float
    c_ds: float
    c_dev: float
    c_pad: float
    c2: float
    r_load: float
    r_out: float
    q: float
    nodes: Nodes
    closed: Values
    values: Values
    section: Section
    target: complex
    elements: tuple


def resolve(f0, c_ds, c2, r_load, c_dev, nodes=Nodes(), q=math.inf, section="lowpass",
            r_out=OUTPUT_RESISTANCE, l3_scale=1.0):
    """Drain-fed network re-solved with the fixed capacitance at each node.

    C_pad takes what C_dev and the drain's node capacitance leave of C_ds.
    The node capacitance at the L1-C1 node comes out of C1, the overlap of L2
    adds to the tank's C2, the load node's comes out of the L-section, and the
    L-section is solved so that the drain sees R_load through the tank, the
    tank node and C3. L3 then cancels what susceptance is left at f0.
    """
    w0 = angular(f0)
    c_ds, c2 = positive(c_ds, "C_ds"), positive(c2, "C2")
    r_load, c_dev = positive(r_load, "R_load"), positive(c_dev, "C_dev")
    r_out = positive(r_out, "output resistance")
    l3_scale = positive(l3_scale, "L3 scale")
    q = quality(q, "spiral Q")
    if not isinstance(nodes, Nodes):
        raise NetworkError("node capacitances must be given as Nodes")
    c_pad = pad_capacitance(c_ds, c_dev, nodes)

    # Absorb the L1-C1 node and the L2 overlap
    closed = drain_fed_form(f0, c_ds, c2)
    tank_c = c2 + nodes.overlap
    l2 = 1.0 / (9.0 * tank_c * w0**2)
    c3 = 8.0 * tank_c
    c1 = closed.c1 - nodes.block1
    if c1 <= 0.0:
        raise NetworkError(f"C1 would be {c1 * 1e15:.2f} fF after the L1-C1 node's {nodes.block1 * 1e15:.2f} fF")
    loss = 0.0 if q == math.inf else 1.0 / q

    # Find the load that makes the path show R_load at the drain
    z_l2 = w0 * l2 * (loss + 1j)
    z_tank = 1.0 / (1.0 / z_l2 + 1j * w0 * c2 + 1j * w0 * nodes.overlap)
    remainder = r_load - z_tank
    across = 1.0 / (1.0 / remainder - 1j * w0 * nodes.tank)
    target = across - 1.0 / (1j * w0 * c3)
    if section == "highpass":
        found = lsection(f0, 1.0 / (1.0 / target - 1j * w0 * nodes.load), r_out, q, nodes.output, section)
    else:
        found = lsection(f0, target, r_out, q, nodes.output, section)
        shunt = found.capacitance - nodes.load
        if shunt < 0.0:
            raise NetworkError(
                f"the L-section's shunt C would be negative ({shunt * 1e15:.2f} fF) after the load node's "
                f"{nodes.load * 1e15:.2f} fF"
            )
        found = replace(found, capacitance=shunt)

    # Cancel the rest of the drain susceptance with L3
    values = Values(l1=closed.l1, c1=c1, l2=l2, c2=c2, c3=c3, l3=math.nan)
    partial = _drain_fed_elements(values, c_dev, c_pad, nodes, found, r_load, r_out, w0, q, with_l3=False)
    rest = 1.0 / impedance(partial, f0)
    if rest.imag <= 0.0:
        raise NetworkError("the drain is inductive at f0 without L3, so no L3 can resonate it")
    l3 = l3_scale / (w0 * rest.imag * (1.0 + loss**2))
    values = replace(values, l3=l3)
    elements = _drain_fed_elements(values, c_dev, c_pad, nodes, found, r_load, r_out, w0, q)
    return Sized(f0, c_ds, c_dev, c_pad, c2, r_load, r_out, q, nodes, closed, values, found, target, elements)


def _drain_fed_elements(values, c_dev, c_pad, nodes, section, r_load, r_out, w0, q, with_l3=True):
    elements = [
        Element("Cdev", "C", DRAIN, GROUND, c_dev, "device"),
        Element("Cpad", "C", DRAIN, GROUND, c_pad, "drain", mim=True),
        *spiral("L1", DRAIN, "b1", values.l1, "block1", w0, q),
        Element("C1", "C", "b1", GROUND, values.c1, "block1", mim=True),
        *spiral("L2", DRAIN, "tank", values.l2, "block2", w0, q),
        Element("C2", "C", DRAIN, "tank", values.c2, "block2", mim=True),
        Element("C3", "C", "tank", "load", values.c3, "block2", mim=True),
    ]
    if with_l3:
        elements += spiral("L3", DRAIN, GROUND, values.l3, "block3", w0, q)
    if section.form == "lowpass":
        elements += [
            Element("CL", "C", "load", GROUND, section.capacitance, "lsection", mim=True),
            *spiral("LM", "load", "out", section.inductance, "lsection", w0, q),
        ]
    else:
        elements += [
            *spiral("LM", "load", GROUND, section.inductance, "lsection", w0, q),
            Element("CL", "C", "load", "out", section.capacitance, "lsection", mim=True),
        ]
    parasitic = (
        ("Cn_drain", DRAIN, nodes.drain, "drain"),
        ("Cn_block1", "b1", nodes.block1, "block1"),
        ("Cn_overlap", DRAIN, nodes.overlap, "block2"),
        ("Cn_tank", "tank", nodes.tank, "tank"),
        ("Cn_load", "load", nodes.load, "lsection"),
        ("Cn_output", "out", nodes.output, "output"),
    )
    for name, node, value, block in parasitic:
        if value > 0.0:
            second = "tank" if name == "Cn_overlap" else GROUND
            elements.append(Element(name, "C", node, second, value, block))
    elements.append(Element("Rout", "R", "out", GROUND, r_out, "output"))
    return tuple(elements)


@dataclass(frozen=True)
class Terminations:
    fundamental: complex
    second: complex
    third: complex


def terminations(elements, f0):
    return Terminations(*(impedance(elements, n * f0) for n in (1, 2, 3)))


def phase(value):
    return math.degrees(math.atan2(value.imag, value.real))


@dataclass(frozen=True)
class CornerLoad:
    scale: float
    fundamental: complex
    block1: complex
    path: complex

    @property
    def ratio(self):
        """2f0 impedance of the path to the load over that of Block 1."""
        if abs(self.block1) == 0.0:
            return math.inf
        return abs(self.path) / abs(self.block1)


def corner_load(elements, f0, scale):
    moved = scaled(elements, scale)
    return CornerLoad(
        scale=scale,
        fundamental=impedance(moved, f0),
        block1=impedance(branch(moved, ("block1",)), 2.0 * f0),
        path=impedance(branch(moved, PATH_BLOCKS), 2.0 * f0),
    )


def mim_corners(elements, f0, scales=MIM_SCALES):
    return tuple(corner_load(elements, f0, scale) for scale in scales)


def least_ratio(corners):
    """The corner with the least 2f0 path ratio."""
    if not corners:
        raise NetworkError("no MIM corner to judge")
    return min(corners, key=lambda corner: corner.ratio)


def centred_scale(f0, c_ds, c2, r_load, c_dev, nodes, q, section, r_out=OUTPUT_RESISTANCE, spread=0.1):
    """L3 scale that puts the f0 phases of the two MIM corners opposite each other."""
    def imbalance(l3_scale):
        sized = resolve(f0, c_ds, c2, r_load, c_dev, nodes, q, section, r_out, l3_scale)
        low = impedance(scaled(sized.elements, 1.0 - spread), f0)
        high = impedance(scaled(sized.elements, 1.0 + spread), f0)
        return phase(low) + phase(high)

    low, high = 0.7, 1.3
    if imbalance(low) * imbalance(high) > 0.0:
        raise NetworkError("no L3 between 0.7 and 1.3 of its value centres the MIM corners")
    return brentq(imbalance, low, high, xtol=1e-9)
