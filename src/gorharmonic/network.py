# Class-F harmonic network

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

GROUND = "0"
DRAIN = "drain"
OUTPUT_RESISTANCE = 50.0
RATIO_BOUND = 3.0
C3_START = 0.9
COILS = ("L1", "L2", "L3", "LM")
MIM_SCALES = (0.9, 1.0, 1.1)

# Every spiral's DC inductance 5 % low and high, the model's own uncertainty
INDUCTANCE_SCALES = (0.95, 1.0, 1.05)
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
    group: str = ""

    def admittance(self, frequency):
        w = 2.0 * math.pi * frequency
        if self.kind == "K":
            raise NetworkError(f"{self.name} is a coupling, which has no admittance of its own")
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


def spirals_scaled(elements, scale):
    """Every coil's DC inductance moved by the same factor through its series inductor.

    A coil is the group of elements under its series inductor's name; its DC
    inductance is the sum of its inductors, ladder included, as the spiral
    subcircuit's lind is.
    """
    if scale == 1.0:
        return tuple(elements)
    totals = {}
    for item in elements:
        if item.kind == "L" and item.group:
            totals[item.group] = totals.get(item.group, 0.0) + item.value
    return tuple(replace(item, value=item.value + (scale - 1.0) * totals[item.name])
                 if item.kind == "L" and item.name == item.group else item for item in elements)


def couplings(elements):
    """The K elements, checked: each joins two distinct inductors of the list with |k| under 1."""
    inductors = {item.name: item for item in elements if item.kind == "L"}
    found = [item for item in elements if item.kind == "K"]
    for item in found:
        for name in (item.first, item.second):
            if name not in inductors:
                raise NetworkError(f"{item.name} couples {name}, which is no inductor of the network")
        if item.first == item.second:
            raise NetworkError(f"{item.name} couples {item.first} with itself")
        if not (math.isfinite(item.value) and abs(item.value) < 1.0):
            raise NetworkError(f"{item.name} has k = {item.value!r}, not a finite value under 1 in size")
    return found


def _stamp(matrix, ends, admittance):
    """Add a branch admittance between two node indices (None is ground)."""
    for end in ends:
        if end is not None:
            matrix[end, end] += admittance
    if None not in ends:
        matrix[ends[0], ends[1]] -= admittance
        matrix[ends[1], ends[0]] -= admittance


def voltages(elements, frequency, port=DRAIN):
    """Node voltages for 1 A driven into the port, by nodal analysis.

    Inductors that a K element couples are stamped together, as the inverse
    of their inductance matrix with M = k sqrt(L1 L2) off the diagonal.
    """
    coupled = couplings(elements)
    nodes = sorted({node for item in elements if item.kind != "K" for node in (item.first, item.second)} - {GROUND})
    if port not in nodes:
        raise NetworkError(f"no element reaches {port}")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    joined = sorted({name for item in coupled for name in (item.first, item.second)})
    for item in elements:
        if item.kind != "K" and item.name not in joined:
            _stamp(matrix, [index.get(item.first), index.get(item.second)], item.admittance(frequency))
    if joined:
        inductors = {item.name: item for item in elements if item.kind == "L"}
        position = {name: number for number, name in enumerate(joined)}
        inductance = np.diag([inductors[name].value for name in joined]).astype(float)
        for item in coupled:
            first, second = position[item.first], position[item.second]
            mutual = item.value * math.sqrt(inductors[item.first].value * inductors[item.second].value)
            inductance[first, second] += mutual
            inductance[second, first] += mutual
        try:
            branches = np.linalg.inv(2j * math.pi * frequency * inductance)
        except np.linalg.LinAlgError:
            return None
        ends = [[index.get(inductors[name].first), index.get(inductors[name].second)] for name in joined]
        for row, (plus, minus) in enumerate(ends):
            for column, (other_plus, other_minus) in enumerate(ends):
                value = branches[row, column]
                for node, sign in ((plus, 1.0), (minus, -1.0)):
                    if node is None:
                        continue
                    for other, other_sign in ((other_plus, 1.0), (other_minus, -1.0)):
                        if other is not None:
                            matrix[node, other] += sign * other_sign * value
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
    """The elements of some blocks, with the couplings whose two inductors both lie in them."""
    kept = tuple(item for item in elements if item.block in blocks and item.kind != "K")
    names = {item.name for item in kept if item.kind == "L"}
    return kept + tuple(item for item in elements
                        if item.kind == "K" and item.first in names and item.second in names)


@dataclass(frozen=True)
class Nodes:
    """Fixed capacitance to ground at each node, and between the nodes that the wiring couples,
    C_dev and the MIMs apart (F). overlap runs from the drain to the tank, across L2 and C2."""
    drain: float = 0.0
    block1: float = 0.0
    tank: float = 0.0
    overlap: float = 0.0
    load: float = 0.0
    output: float = 0.0
    drain_block1: float = 0.0
    tank_load: float = 0.0
    load_output: float = 0.0

    def __post_init__(self):
        for name in ("drain", "block1", "tank", "overlap", "load", "output", "drain_block1", "tank_load",
                     "load_output"):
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
class Coil:
    """An inductor as the network sees it, the end capacitances apart.

    The inductance holds at the frequency the coil was made for. A spiral's
    resistance is its DC value, and its skin loss comes from the ladder,
    pairs of R and L in parallel that sit in series with it; the series
    inductor then carries the inductance less the ladder's own at that
    frequency.
    """
    inductance: float
    resistance: float = 0.0
    across: float = 0.0
    end: float = 0.0
    shape: object = None
    ladder: tuple = ()
    series_inductance: float = None

    def series(self, frequency):
        w = 2.0 * math.pi * frequency
        inductor = self.inductance if self.series_inductance is None else self.series_inductance
        result = self.resistance + 1j * w * inductor
        for resistance, inductance in self.ladder:
            result += resistance * 1j * w * inductance / (resistance + 1j * w * inductance)
        return result

    def loss(self, frequency):
        """Series resistance at the frequency over the coil's reactance."""
        return self.series(frequency).real / (2.0 * math.pi * frequency * self.inductance)

    def branch(self, frequency):
        """Impedance between its terminals, the end capacitances apart."""
        series = self.series(frequency)
        if self.across == 0.0:
            return series
        return 1.0 / (1.0 / series + 2j * math.pi * frequency * self.across)

    def scaled(self, inductance):
        """The same coil stretched to another inductance, its Q and capacitances kept."""
        ratio = inductance / self.inductance
        inductor = None if self.series_inductance is None else self.series_inductance * ratio
        return Coil(inductance, self.resistance * ratio, self.across, self.end, None,
                    tuple((resistance * ratio, value * ratio) for resistance, value in self.ladder), inductor)


def ideal_coils(f0, q=math.inf):
    """Coil maker for inductors with a fixed Q at f0 and no capacitance of their own."""
    w0 = angular(f0)
    q = quality(q, "spiral Q")

    def make(role, inductance):
        return Coil(inductance, 0.0 if q == math.inf else w0 * inductance / q)

    make.ideal = True

    return make


def coil_elements(name, first, second, coil, block, first_block, second_block):
    """Primitive elements of one coil, grouped under its name.

    The series inductor comes first, then the DC resistance and each ladder
    pair, so a lossless coil is a lone inductor.
    """
    inductor = coil.inductance if coil.series_inductance is None else coil.series_inductance
    parts = [(f"R{name}", coil.resistance, None)] if coil.resistance > 0.0 else []
    parts += [(f"R{name}_{index}", resistance, inductance) for index, (resistance, inductance) in enumerate(coil.ladder, 1)]
    nodes = [first, *(f"{name.lower()}_{index}" for index in range(len(parts))), second]
    elements = [Element(name, "L", nodes[0], nodes[1], inductor, block, group=name)]
    for (label, resistance, inductance), start, end in zip(parts, nodes[1:], nodes[2:]):
        elements.append(Element(label, "R", start, end, resistance, block, group=name))
        if inductance is not None:
            elements.append(Element("L" + label[1:], "L", start, end, inductance, block, group=name))
    if coil.across > 0.0:
        elements.append(Element(f"C{name}_across", "C", first, second, coil.across, block, group=name))
    if coil.end > 0.0:
        for node, part, suffix in ((first, first_block, "a"), (second, second_block, "b")):
            if node != GROUND:
                elements.append(Element(f"C{name}_{suffix}", "C", node, GROUND, coil.end, part, group=name))
    return elements


@dataclass(frozen=True)
class Sized:
    f0: float
    c_ds: float
    c_dev: float
    c_pad: float
    c2: float
    r_load: float
    r_out: float
    nodes: Nodes
    closed: Values
    values: Values
    section: Section
    coils: dict
    elements: tuple
    couplings: tuple = ()

    @property
    def c_ds_built(self):
        """Fixed capacitance at the current-generator plane as built, C_pad included."""
        return sum(item.value for item in self.elements
                   if item.kind == "C" and item.second == GROUND and item.first == DRAIN)


def _tank(w0, coil, c2):
    return 1.0 / (1.0 / coil.branch(w0 / (2 * math.pi)) + 1j * w0 * c2)


def _converged_coil(make, role, target_of, start, rounds=8):
    """Coil whose own capacitance is taken into its target, found by repeated making."""
    coil = make(role, start)
    for _ in range(rounds):
        target = target_of(coil)
        if abs(target - coil.inductance) <= 1e-5 * target:
            break
        coil = make(role, target)
    return coil


def _load_solution(f0, needed, lm, nodes, section, r_out, c3_start):
    """The L-section MIM and C3 that make the load node show what the path needs."""
    w0 = angular(f0)
    z_out = _output_impedance(w0, r_out, nodes.output + (lm.end if section == "lowpass" else 0.0))
    load_end = nodes.load + lm.end

    def shown(value):
        if section == "lowpass":
            arm = lm.branch(f0) + z_out
            return 1.0 / (1j * w0 * (value + load_end) + 1.0 / arm)
        arm = z_out + 1.0 / (1j * w0 * value)
        return 1.0 / (1.0 / lm.branch(f0) + 1j * w0 * load_end + 1.0 / arm)

    # Scan the MIM for the real part, then take C3 from the imaginary part
    grid = np.geomspace(1e-16, 1e-10, 1201)
    excess = [shown(value).real - needed.real for value in grid]
    found = []
    for index in range(len(grid) - 1):
        if excess[index] == 0.0 or excess[index] * excess[index + 1] < 0.0:
            value = brentq(lambda x: shown(x).real - needed.real, grid[index], grid[index + 1], xtol=1e-24, rtol=1e-14)
            reactance = shown(value).imag - needed.imag
            if reactance > 0.0:
                found.append((value, 1.0 / (w0 * reactance)))
    if not found:
        raise NetworkError(f"no {section} L-section with LM = {lm.inductance * 1e9:.3f} nH shows "
                           f"{needed.real:.1f} ohm at the load node")
    return min(found, key=lambda pair: abs(math.log(pair[1] / c3_start)))


def with_couplings(make, nodes, section):
    """A coil maker whose L1 carries the drain-to-block1 wiring across it, and whose low-pass LM the
    load-to-output wiring, so every step that reads a coil's branch sees them."""
    extra = {"L1": nodes.drain_block1, "LM": nodes.load_output if section == "lowpass" else 0.0}

    def made(role, inductance):
        coil = make(role, inductance)
        added = extra.get(role, 0.0)
        return replace(coil, across=coil.across + added) if added > 0.0 else coil
    return made


def coupling_table(couplings):
    """Couplings as sorted (first, second, k) triples, from a mapping of coil pairs or triples."""
    items = couplings.items() if isinstance(couplings, dict) else (((first, second), k) for first, second, k in couplings)
    found = {}
    for (first, second), k in items:
        if first not in COILS or second not in COILS or first == second:
            raise NetworkError(f"a coupling must join two of {', '.join(COILS)}, not {first} and {second}")
        if isinstance(k, bool) or not isinstance(k, (int, float)) or not (math.isfinite(k) and abs(k) < 1.0):
            raise NetworkError(f"the coupling of {first} and {second} is {k!r}, not a finite k under 1 in size")
        pair = tuple(sorted((first, second), key=COILS.index))
        if pair in found:
            raise NetworkError(f"{pair[0]} and {pair[1]} are coupled twice")
        found[pair] = float(k)
    return tuple((first, second, k) for (first, second), k in sorted(found.items(), key=lambda entry: (
        COILS.index(entry[0][0]), COILS.index(entry[0][1]))))


def coupling_elements(couplings):
    """K elements between the coils' series inductors, which carry the coils' names."""
    return [Element(f"K{first}_{second}", "K", first, second, k, "coupling") for first, second, k in couplings
            if k != 0.0]


def resolve(f0, c_ds, c2, r_load, c_dev, nodes=Nodes(), q=math.inf, section="lowpass",
            r_out=OUTPUT_RESISTANCE, centre=False, make=None, couplings=()):
    """Drain-fed network re-solved with the coils and the fixed capacitance at each node.

    The coils come from `make(role, inductance)`, which gives ideal inductors
    of the given Q unless a spiral model is in the loop. L1 and L3 follow the
    closed form of C_ds, L2 is made for C2 with its own overlap, and LM for the
    lossy L-section. The MIMs then absorb the rest. C1 sets the 2f0 short of
    Block 1, the L-section MIM and C3 make the drain see R_load through the tank
    and the tank node, and C_pad is solved last for the f0 resonance, or to
    centre it between the MIM corners. The couplings between the coils (k
    against their series inductors) enter the whole-network solves of L3 and
    C_pad, so the 3f0 open and the f0 resonance hold with them in place.
    """
    w0 = angular(f0)
    c_ds, c2 = positive(c_ds, "C_ds"), positive(c2, "C2")
    r_load, c_dev = positive(r_load, "R_load"), positive(c_dev, "C_dev")
    r_out = positive(r_out, "output resistance")
    if not isinstance(nodes, Nodes):
        raise NetworkError("node capacitances must be given as Nodes")
    if section not in SECTIONS:
        raise NetworkError(f"L-section form must be one of {', '.join(SECTIONS)}, got {section!r}")
    make = with_couplings(make or ideal_coils(f0, q), nodes, section)
    couplings = coupling_table(couplings)
    pad_capacitance(c_ds, c_dev, nodes)
    closed = drain_fed_form(f0, c_ds, c2)

    # Make the coils
    l1 = make("L1", closed.l1)
    l3 = make("L3", closed.l3)
    l2 = _converged_coil(make, "L2", lambda coil: 1.0 / (9.0 * w0**2 * (c2 + nodes.overlap + coil.across)), closed.l2)
    pad_capacitance(c_ds, c_dev, replace(nodes, drain=nodes.drain + l1.end + l2.end + l3.end))

    # Find what the load node must show through the tank, the tank node and C3
    remainder = r_load - _tank(w0, l2, c2 + nodes.overlap)
    needed = 1.0 / (1.0 / remainder - 1j * w0 * (nodes.tank + l2.end))

    # Start C3 below 8 C2, so the load node is solved on the inductive side of the L-section's peak
    c3_start = C3_START * 8.0 * (c2 + nodes.overlap + l2.across)
    target = needed - 1.0 / (1j * w0 * c3_start)

    def lm_target(coil):
        loss = coil.loss(f0)
        shown = target if section == "lowpass" else 1.0 / (1.0 / target - 1j * w0 * (nodes.load + coil.end))
        output = nodes.output + (coil.end if section == "lowpass" else 0.0)
        return lsection(f0, shown, r_out, math.inf if loss == 0.0 else 1.0 / loss, output, section).inductance

    lm = _converged_coil(make, "LM", lm_target, lm_target(Coil(1e-9)), rounds=4)

    # Set Block 1's 2f0 short with C1
    block1 = l1.branch(2.0 * f0).imag
    if block1 <= 0.0:
        raise NetworkError("L1 is not inductive at 2f0, so no C1 gives the short")
    c1 = 1.0 / (2.0 * w0 * block1) - nodes.block1 - l1.end
    if c1 <= 0.0:
        raise NetworkError(f"C1 would be {c1 * 1e15:.2f} fF after the L1-C1 node's "
                           f"{(nodes.block1 + l1.end) * 1e15:.2f} fF")

    # Solve the L-section MIM and C3 for the coil that was made; the wiring between tank and load is part of C3
    shunt, c3 = _load_solution(f0, needed, lm, nodes, section, r_out, c3_start)
    c3 -= nodes.tank_load
    if section == "highpass":
        shunt -= nodes.load_output
        if shunt <= 0.0:
            raise NetworkError("the high-pass MIM would be used up by the wiring between load and output")
    if c3 <= 0.0:
        raise NetworkError(f"C3 would be {c3 * 1e15:.2f} fF once the {nodes.tank_load * 1e15:.2f} fF "
                           f"between tank and load is taken out")
    found = Section(section, lm.inductance, shunt, lm.series(f0).real)

    # Solve L3 with C_pad, so the f0 resonance and the 3f0 open both hold with the coils' own capacitance
    sides = {"L1": (DRAIN, "b1", l1), "L2": (DRAIN, "tank", l2),
             "LM": ("load", "out" if section == "lowpass" else GROUND, lm)}

    def build(coil, c_pad):
        values = Values(l1=l1.inductance, c1=c1, l2=l2.inductance, c2=c2, c3=c3, l3=coil.inductance)
        coils = {name: (DRAIN, GROUND, coil) if name == "L3" else sides[name] for name in COILS}
        return _drain_fed_elements(values, c_dev, c_pad, nodes, found, r_out, coils, couplings)

    def resonant_pad(coil):
        return -(1.0 / impedance(build(coil, 0.0), f0)).imag / w0

    l3 = _open_coil(make, l3, build, resonant_pad, f0)
    c_pad = resonant_pad(l3)
    values = Values(l1=l1.inductance, c1=c1, l2=l2.inductance, c2=c2, c3=c3, l3=l3.inductance)
    coils = {name: (DRAIN, GROUND, l3) if name == "L3" else sides[name] for name in COILS}

    # Take rounding residue of an exact zero as zero
    if -1e-21 < c_pad < 0.0:
        c_pad = 0.0
    if c_pad < 0.0:
        raise NetworkError(
            f"C_pad would be negative ({c_pad * 1e15:.2f} fF): the coils and the "
            f"{(c_dev + nodes.drain) * 1e15:.2f} fF of C_dev and wiring leave nothing for it at f0"
        )
    if centre:
        c_pad = _centred_pad(lambda value: build(l3, value), f0, c_pad)
        if c_pad < 0.0:
            raise NetworkError(f"C_pad would be negative ({c_pad * 1e15:.2f} fF) once centred on the MIM corners")
    return Sized(f0, c_ds, c_dev, c_pad, c2, r_load, r_out, nodes, closed, values, found, coils, build(l3, c_pad),
                 couplings)


def _open_coil(make, coil, build, resonant_pad, f0, rounds=4):
    """L3 for which the drain is open at 3f0 once C_pad resonates it at f0.

    The inductance is solved with the made coil's capacitance and Q held, then
    made again, until the made coil stops moving.
    """
    for _ in range(rounds):
        def trial(inductance, base=coil):
            return base.scaled(inductance)

        def susceptance(inductance):
            scaled_coil = trial(inductance)
            return (1.0 / impedance(build(scaled_coil, resonant_pad(scaled_coil)), 3.0 * f0)).imag

        low, high = 0.5 * coil.inductance, 2.0 * coil.inductance
        if susceptance(low) * susceptance(high) > 0.0:
            raise NetworkError("no L3 within a factor of 2 of the closed form opens the drain at 3f0")
        wanted = brentq(susceptance, low, high, xtol=1e-18, rtol=1e-12)
        made = make("L3", wanted)
        if abs(made.inductance - coil.inductance) <= 1e-5 * coil.inductance and made.shape == coil.shape:
            return made
        coil = made
    return coil


def _centred_pad(build, f0, start, spread=0.1):
    """C_pad that puts the f0 phases of the two MIM corners opposite each other."""
    def imbalance(c_pad):
        elements = build(c_pad)
        low = impedance(scaled(elements, 1.0 - spread), f0)
        high = impedance(scaled(elements, 1.0 + spread), f0)
        return phase(low) + phase(high)

    low, high = start - 100e-15, start + 100e-15
    if imbalance(low) * imbalance(high) > 0.0:
        raise NetworkError("no C_pad within 100 fF of the resonant value centres the MIM corners")
    return brentq(imbalance, low, high, xtol=1e-20)


def drain_shifted(sized, coil):
    """A sized network with another L3 in place and C_pad held, so the drain's f0 resonance moves."""
    coils = dict(sized.coils)
    coils["L3"] = (DRAIN, GROUND, coil)
    shifted = replace(sized, values=replace(sized.values, l3=coil.inductance), coils=coils)
    return replace(shifted, elements=with_coils(shifted, coils))


def with_coils(sized, coils):
    """Elements of a sized network with other coils in place of its own."""
    return _drain_fed_elements(sized.values, sized.c_dev, sized.c_pad, sized.nodes, sized.section, sized.r_out, coils,
                               sized.couplings)


def recoupled(sized, couplings):
    """A sized network with other couplings between its coils, nothing re-solved."""
    moved = replace(sized, couplings=coupling_table(couplings))
    return replace(moved, elements=with_coils(moved, moved.coils))


def _drain_fed_elements(values, c_dev, c_pad, nodes, section, r_out, coils, couplings=()):
    elements = [
        Element("Cdev", "C", DRAIN, GROUND, c_dev, "device"),
        Element("Cpad", "C", DRAIN, GROUND, c_pad, "drain", mim=True),
        Element("C1", "C", "b1", GROUND, values.c1, "block1", mim=True),
        Element("C2", "C", DRAIN, "tank", values.c2, "block2", mim=True),
        Element("C3", "C", "tank", "load", values.c3, "block2", mim=True),
    ]
    ends = {"L1": ("drain", "block1"), "L2": ("drain", "tank"), "L3": ("drain", "block3"),
            "LM": ("lsection", "output")}
    blocks = {"L1": "block1", "L2": "block2", "L3": "block3", "LM": "lsection"}
    for name, (first, second, coil) in coils.items():
        elements += coil_elements(name, first, second, coil, blocks[name], *ends[name])
    if section.form == "lowpass":
        elements.append(Element("CL", "C", "load", GROUND, section.capacitance, "lsection", mim=True))
    else:
        elements.append(Element("CL", "C", "load", "out", section.capacitance, "lsection", mim=True))
    parasitic = (
        ("Cn_drain", DRAIN, GROUND, nodes.drain, "drain"),
        ("Cn_block1", "b1", GROUND, nodes.block1, "block1"),
        ("Cn_overlap", DRAIN, "tank", nodes.overlap, "block2"),
        ("Cn_tank_load", "tank", "load", nodes.tank_load, "block2"),
        ("Cn_load_output", "load", "out", nodes.load_output if section.form == "highpass" else 0.0, "lsection"),
        ("Cn_tank", "tank", GROUND, nodes.tank, "tank"),
        ("Cn_load", "load", GROUND, nodes.load, "lsection"),
        ("Cn_output", "out", GROUND, nodes.output, "output"),
    )
    for name, first, second, value, block in parasitic:
        if value > 0.0:
            elements.append(Element(name, "C", first, second, value, block))
    elements.append(Element("Rout", "R", "out", GROUND, r_out, "output"))
    elements += coupling_elements(couplings)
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
    inductance: float = 1.0

    @property
    def ratio(self):
        """2f0 impedance of the path to the load over that of Block 1."""
        if abs(self.block1) == 0.0:
            return math.inf
        return abs(self.path) / abs(self.block1)


def corner_load(elements, f0, scale, inductance=1.0):
    moved = spirals_scaled(scaled(elements, scale), inductance)
    return CornerLoad(
        scale=scale,
        fundamental=impedance(moved, f0),
        block1=impedance(branch(moved, ("block1",)), 2.0 * f0),
        path=impedance(branch(moved, PATH_BLOCKS), 2.0 * f0),
        inductance=inductance,
    )


def mim_corners(elements, f0, scales=MIM_SCALES, inductances=INDUCTANCE_SCALES):
    """Loads at every MIM corner, each with every spiral's inductance at each of its scales."""
    return tuple(corner_load(elements, f0, scale, inductance) for scale in scales for inductance in inductances)


def within_bound(ratio):
    """The 2f0 path holds at least RATIO_BOUND times Block 1's impedance."""
    return ratio is not None and ratio >= RATIO_BOUND


def least_ratio(corners):
    """The corner with the least 2f0 path ratio."""
    if not corners:
        raise NetworkError("no MIM corner to judge")
    return min(corners, key=lambda corner: corner.ratio)
