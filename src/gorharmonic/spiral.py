# Spiral inductor model

import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from gorharmonic import segments

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# Grid of the SG13_dev PCells in um, and the PCell's rounding allowance
PCELL_GRID = 0.005
PCELL_EPSILON = 0.001

# The inductor2 PCell widens each turn by 10 nm beyond w + s
TURN_STEP = 0.01
LEAD = 30.0
MIN_WIDTH = 2.0
MIN_SPACE = 2.1
MAX_TURNS = 10

# Current-sheet coefficients of an octagon
MOHAN_OCTAGON = (1.07, 2.29, 0.0, 0.19)
TAN_EIGHTH = math.tan(math.pi / 8)

# Strip thicknesses (um) and the depth of the TopMetal1 centre below the TopMetal2
# centre, from the kit's process description (TopMetal1 2.0 um at the foot of
# 4.8 um of oxide, TopMetal2 3.0 um above it)
TM2_THICKNESS = 3.0
TM1_THICKNESS = 2.0
TM1_DEPTH = 5.3

# Shortfall of the space that the kit's LVS deck reads at the PCell's crossings (um)
SPACE_READING_SLACK = 0.01

# Temperature coefficients of the sheet resistance, SG13G2 Process Specification, section 2.13
TC_TM2 = 3800e-6
TC_TM1 = 3700e-6
NOMINAL_TEMPERATURE = 27.0

# R-L ladder that follows the one-face skin factor within 0.36 % up to 80 times the
# skin frequency: corners at 5, 20 and 80 times it, weights from a nonnegative
# least-squares fit of the relative error (tests/test_spiral.py repeats the fit)
LADDER = ((5.0, 2.022), (20.0, 2.2461), (80.0, 7.5994))

# A spiral of one turn has no TopMetal1; the subcircuit holds a micro-ohm in its place
TM1_FLOOR = 1e-6

MODEL_FILE = Path(__file__).resolve().parent / "models" / "inductor.spice"
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
ITF_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
ITF_FIELD = re.compile(r"^([A-Z_]+)=(\S+)$")


class SpiralError(ValueError):
    pass


def finite(value, name):
    if isinstance(value, bool):
        raise SpiralError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise SpiralError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result):
        raise SpiralError(f"{name} must be a finite number, got {value!r}")
    return result


def grid_fix(value):
    """Round down to the PCell grid as the PCell does (um)."""
    return math.floor(value / PCELL_GRID + PCELL_EPSILON) * PCELL_GRID


# Process description

@dataclass(frozen=True)
class Process:
    tm2_thickness: float
    tm1_thickness: float
    rsh_tm2: float
    rsh_tm1: float
    shield_gap: float
    overlap_gap: float


def read_itf(text):
    """Layers of an ITF stack, bottom first, as (kind, name, fields)."""
    layers = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = ITF_LINE.match(line)
        if not match:
            raise SpiralError(f"process description line {number} is not understood: {line}")
        fields = {}
        for word in match.group(3).split():
            field = ITF_FIELD.match(word)
            if not field:
                raise SpiralError(f"process description line {number} has a garbled field: {word}")
            fields[field.group(1)] = field.group(2)
        layers.append((match.group(1), match.group(2), fields, number))
    if not layers:
        raise SpiralError("the process description holds no layers")
    return list(reversed(layers))


def itf_number(fields, key, name, number):
    if key not in fields:
        raise SpiralError(f"process description gives {name} no {key} (line {number})")
    try:
        value = float(fields[key])
    except ValueError:
        raise SpiralError(f"process description gives {name} a garbled {key}: {fields[key]} (line {number})") from None
    if not math.isfinite(value) or value <= 0.0:
        raise SpiralError(f"process description gives {name} {key} = {value:g} (line {number})")
    return value


def process_from_itf(text):
    """Thicknesses, typical sheet resistances and the dielectric gaps of the top of the stack."""
    height, conductors, dielectrics = 0.0, {}, []
    for kind, name, fields, number in read_itf(text):
        if kind == "DIELECTRIC":
            thickness = itf_number(fields, "THICKNESS", name, number)
            permittivity = itf_number(fields, "ER", name, number)
            dielectrics.append((height, height + thickness, permittivity))
            height += thickness
        elif kind == "CONDUCTOR":
            thickness = itf_number(fields, "THICKNESS", name, number)
            conductors[name] = (height, thickness, fields, number)
    for name in ("TopMetal2", "TopMetal1", "Metal1"):
        if name not in conductors:
            raise SpiralError(f"process description has no {name}")

    def gap(bottom, top):
        """Thickness over permittivity of the dielectric between two heights (um)."""
        if top <= bottom:
            raise SpiralError("the process description stacks its metals out of order")
        return sum((min(top, high) - max(bottom, low)) / permittivity
                   for low, high, permittivity in dielectrics if min(top, high) > max(bottom, low))

    tm2, tm1, metal1 = conductors["TopMetal2"], conductors["TopMetal1"], conductors["Metal1"]
    return Process(
        tm2_thickness=tm2[1] * 1e-6,
        tm1_thickness=tm1[1] * 1e-6,
        rsh_tm2=itf_number(tm2[2], "RPSQ", "TopMetal2", tm2[3]),
        rsh_tm1=itf_number(tm1[2], "RPSQ", "TopMetal1", tm1[3]),
        shield_gap=gap(metal1[0] + metal1[1], tm2[0]) * 1e-6,
        overlap_gap=gap(tm1[0] + tm1[1], tm2[0]) * 1e-6,
    )


def kit_process(kit="ihp-sg13g2"):
    """The kit's own process description under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiralError("PDK_ROOT is not set")
    path = Path(root) / kit / ITF
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiralError(f"cannot read the process description {path}: {error.strerror}") from None
    return process_from_itf(text)


# Geometry as the inductor2 PCell draws it

def minimum_inner(width, space, turns):
    """Least inner diameter that the PCell draws as asked (um)."""
    root2 = math.sqrt(2.0)
    if turns == 1:
        return grid_fix((space + 2 * width) * (1 + root2) / 2 + 2 * TURN_STEP) * 2
    if turns == 2:
        return grid_fix((grid_fix(width / root2 + space / 2) + grid_fix(space * 0.4143) + 0.02 + width)
                        * 2 * (1 + root2) + 0.01)
    return grid_fix(((grid_fix(width / root2 + space / 2) + grid_fix(space * 0.4143)) * 2 + 2 * space + 4 * width)
                    * (1 + root2))


@dataclass(frozen=True)
class Geometry:
    """Drawn values in um, snapped as the PCell snaps them."""
    width: float
    space: float
    inner: float
    turns: int

    @property
    def outer(self):
        return self.inner + 2 * self.width + 2 * (self.turns - 1) * (self.space + self.width + TURN_STEP)

    @property
    def mean(self):
        return (self.outer + self.inner) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def tm2_length(self):
        """Centre-line length of the turns, with the leads when they are on TopMetal2 (um)."""
        sides = 8 * math.tan(math.pi / 8)
        turns = sides * (self.turns * (self.inner + self.width)
                         + self.turns * (self.turns - 1) * (self.space + self.width + TURN_STEP))
        return turns + (2 * self.lead if self.turns == 1 else 0.0)

    @property
    def lead(self):
        return self.turns * self.width + (self.turns - 1) * self.space + LEAD + 1.0

    @property
    def via_offset(self):
        """Inner edge of the PCell's TopVia2 array at a crossing, from the spiral's axis (um)."""
        cross = grid_fix(self.width / math.sqrt(2) + self.space / 2)
        return cross + grid_fix(self.space * 0.4143) + 2 * TURN_STEP

    @property
    def crossover(self):
        """TopMetal1 length of one crossing between turns (um)."""
        return 2 * (self.via_offset + self.width)

    @property
    def lead_offset(self):
        """Centre of each lead from the spiral's axis, as the PCell places LA and LB (um)."""
        if self.turns <= 2:
            return (self.width + self.space) / 2
        return self.via_offset + self.width / 2 + self.space + self.width

    @property
    def tm1_length(self):
        if self.turns == 1:
            return 0.0
        return 2 * self.lead + (self.turns - 1) * self.crossover

    @property
    def crossings(self):
        """Places where TopMetal1 passes under a turn: both leads and every crossover."""
        return 3 * (self.turns - 1)

    def parameters(self):
        """The PCell's w, s, d and nr_r in metres, as a schematic gives them."""
        return {"w": self.width * 1e-6, "s": self.space * 1e-6, "d": self.inner * 1e-6, "nr_r": self.turns}


def geometry(width, space, inner, turns):
    """Geometry from w, s, d (m) and nr_r, refusing what the PCell would draw otherwise."""
    width, space, inner = (finite(value, name) for value, name in ((width, "w"), (space, "s"), (inner, "d")))
    if isinstance(turns, bool) or not isinstance(turns, int) or not 1 <= turns <= MAX_TURNS:
        raise SpiralError(f"nr_r must be a whole number from 1 to {MAX_TURNS}, got {turns!r}")
    drawn_width = grid_fix(width * 0.5e6) * 2
    drawn_space = grid_fix(space * 1e6)
    drawn_inner = grid_fix(inner * 0.5e6) * 2
    if drawn_width < MIN_WIDTH - 1e-9:
        raise SpiralError(f"w = {width * 1e6:g} um lies below the TopMetal2 minimum of {MIN_WIDTH:g} um")
    if drawn_space < MIN_SPACE - 1e-9:
        raise SpiralError(f"s = {space * 1e6:g} um lies below the inductor2 minimum of {MIN_SPACE:g} um")
    least = minimum_inner(drawn_width, drawn_space, turns)
    if drawn_inner < least - 1e-9:
        raise SpiralError(f"d = {inner * 1e6:g} um is too small for {turns} turns of w = {drawn_width:g} um, "
                          f"s = {drawn_space:g} um; the PCell needs at least {least:g} um")
    return Geometry(drawn_width, drawn_space, drawn_inner, turns)


# Drawn centre lines, for the segment sums

def _half_turn(shape, index, side):
    """Centre line of one half of turn `index`, bottom to top; side is -1 (left) or +1 (right)."""
    diameter = shape.inner + 2 * index * (shape.space + shape.width + TURN_STEP)
    bottom = shape.turns * shape.width + (shape.turns - 1) * shape.space + LEAD - shape.width - index * (
        shape.width + shape.space)
    centre = bottom + shape.width + diameter / 2
    apothem = (diameter + shape.width) / 2
    corner = apothem * TAN_EIGHTH
    start = shape.lead_offset if index == 0 else shape.via_offset
    points = [(start, centre - apothem), (corner, centre - apothem), (apothem, centre - corner),
              (apothem, centre + corner), (corner, centre + apothem), (shape.via_offset, centre + apothem)]
    return [(side * x, y) for x, y in points]


def centre_lines(shape):
    """Strokes of the drawn current path from LA to LB, each (layer, points in um).

    The turns follow the inductor2 PCell: LA's lead runs up to the innermost
    turn, each turn is two halves joined across the top or the bottom by a
    TopMetal2 crossing with a TopMetal1 one under it, and the outermost turn
    closes on a TopMetal2 bar. Vias are left out.
    """
    count = shape.turns
    lead_layer = "TopMetal2" if count == 1 else "TopMetal1"
    halves = {(index, side): _half_turn(shape, index, side) for index in range(count) for side in (-1, 1)}

    def up(index, side):
        return halves[index, side]

    def down(index, side):
        return halves[index, side][::-1]

    start = halves[0, -1][0]
    strokes = [(lead_layer, [(start[0], -1.0), start])]

    # Out along the forward halves, L on even turns and R on odd ones
    for index in range(count):
        strokes.append(("TopMetal2", up(index, -1) if index % 2 == 0 else down(index, 1)))
        if index < count - 1:
            here = strokes[-1][1][-1]
            there = (down(index + 1, 1) if index % 2 == 0 else up(index + 1, -1))[0]
            strokes.append(("TopMetal2" if index % 2 == 0 else "TopMetal1", [here, there]))

    # Close the outermost turn, then back along the other halves
    last = count - 1
    back = down(last, 1) if last % 2 == 0 else up(last, -1)
    strokes.append(("TopMetal2", [strokes[-1][1][-1], back[0]]))
    for index in range(last, -1, -1):
        strokes.append(("TopMetal2", down(index, 1) if index % 2 == 0 else up(index, -1)))
        if index > 0:
            here = strokes[-1][1][-1]
            there = (up(index - 1, -1) if index % 2 == 0 else down(index - 1, 1))[0]
            strokes.append(("TopMetal2" if index % 2 == 0 else "TopMetal1", [here, there]))
    end = strokes[-1][1][-1]
    strokes.append((lead_layer, [end, (end[0], -1.0)]))
    return strokes


def drawn_segments(shape):
    """The drawn current path as straight filaments, collinear runs on one layer merged."""
    depth = {"TopMetal2": 0.0, "TopMetal1": -TM1_DEPTH}
    thickness = {"TopMetal2": TM2_THICKNESS, "TopMetal1": TM1_THICKNESS}
    runs = []
    for layer, points in centre_lines(shape):
        for start, end in zip(points, points[1:]):
            step = (end[0] - start[0], end[1] - start[1])
            if math.hypot(*step) < 1e-9:
                continue
            if runs and runs[-1][0] == layer and runs[-1][2] == start:
                before = (start[0] - runs[-1][1][0], start[1] - runs[-1][1][1])
                cross = before[0] * step[1] - before[1] * step[0]
                if abs(cross) < 1e-9 and before[0] * step[0] + before[1] * step[1] > 0.0:
                    runs[-1] = (layer, runs[-1][1], end)
                    continue
            runs.append((layer, start, end))
    return segments.Segments([(*start, depth[layer]) for layer, start, _ in runs],
                             [(*end, depth[layer]) for layer, _, end in runs],
                             [shape.width] * len(runs), [thickness[layer] for layer, _, _ in runs])


@functools.lru_cache(maxsize=4096)
def drawn_inductance(shape):
    """DC inductance of the drawn spiral by Greenhouse's segment sums, leads and underpass included (H)."""
    return segments.inductance(drawn_segments(shape))


def line_inductance(width, space, inner, turns):
    """lind of a netlist line from the w, s and d (m) and nr_r written on it (H).

    Every writer and the check of written netlists call this one function.
    The kit's LVS deck reads the space of the PCell's diagonal crossings a few
    nm short (2.093 um to 2.097 um for 2.1 um), so a space within
    SPACE_READING_SLACK below the PCell's minimum is taken at the minimum.
    """
    space = finite(space, "s")
    if MIN_SPACE - SPACE_READING_SLACK - 1e-9 <= space * 1e6 < MIN_SPACE:
        space = MIN_SPACE * 1e-6
    return drawn_inductance(geometry(width, space, inner, turns))


def coupling(first, second, offset, mirror_x=False, turn=0.0):
    """Mutual inductance (H) and coupling coefficient of two drawn spirals.

    The second spiral is mirrored in x, turned about its origin (rad) and
    moved by `offset` (x, y in um) in the first one's frame, the origin of
    each being the middle of its two pins. k is M over the root of the two
    drawn inductances.
    """
    placed = drawn_segments(second).moved((offset[0], offset[1], 0.0), mirror_x, turn)
    value = segments.mutual(drawn_segments(first), placed)
    return value, value / math.sqrt(drawn_inductance(first) * drawn_inductance(second))


# Lumped model

def sheet_inductance(shape):
    """Current-sheet inductance of an octagonal spiral (H)."""
    c1, c2, c3, c4 = MOHAN_OCTAGON
    fill = shape.fill
    return MU0 * shape.turns**2 * shape.mean * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def skin_frequency(sheet, thickness):
    """Frequency at which a layer of this sheet resistance is one skin depth thick (Hz)."""
    return sheet / (math.pi * MU0 * thickness)


def factor_at(frequency, skin):
    """R_ac over R_dc of a strip whose field lies at one face, Re(x coth x) with x = (1 + j) t / delta.

    The ratio t / delta is sqrt(frequency / skin). Near DC the series 1 + 4 (t / delta)^4 / 45
    stands in, because the closed form loses its digits there.
    """
    ratio = math.sqrt(frequency / skin)
    if ratio < 1e-3:
        return 1.0 + 4.0 * ratio**4 / 45.0
    double = 2.0 * ratio
    return ratio * (math.sinh(double) + math.sin(double)) / (math.cosh(double) - math.cos(double))


def skin_factor(sheet, thickness, frequency):
    return factor_at(frequency, skin_frequency(sheet, thickness))


@dataclass(frozen=True)
class Branch:
    """One R-L pair of the ladder, R at 27 C."""
    resistance: float
    inductance: float
    coefficient: float

    @property
    def corner(self):
        return self.resistance / (2 * math.pi * self.inductance)

    def impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """R and L both follow the temperature, so the corner stays where the skin depth put it."""
        scale = 1.0 + self.coefficient * (temperature - NOMINAL_TEMPERATURE)
        reactance = 2 * math.pi * frequency * self.inductance
        return scale * self.resistance * 1j * reactance / (self.resistance + 1j * reactance)


def ladder(resistance, skin, coefficient):
    """Branches that add the skin loss of one layer to its DC resistance."""
    return tuple(Branch(weight * resistance, weight * resistance / (2 * math.pi * corner * skin), coefficient)
                 for corner, weight in LADDER)


@dataclass(frozen=True)
class Model:
    """Series L and the laddered R, the overlap across the terminals and the oxide C of each end.

    The inductance is the DC value of the segment sums over the drawn path.
    The ladder's DC inductance is taken out of the series inductor, so the
    coil reads that value at DC and a little less as the skin depth falls;
    `frequency` is the one the network works at, where the coil reads its
    working inductance.
    """
    inductance: float
    frequency: float
    tm2: float
    tm1: float
    skin2: float
    skin1: float
    branches: tuple
    across: float
    end: float

    @property
    def series_inductance(self):
        return self.inductance - sum(branch.inductance for branch in self.branches)

    @property
    def working_inductance(self):
        """Series inductance at the network's frequency, the capacitances apart (H)."""
        return self.series(self.frequency).imag / (2 * math.pi * self.frequency)

    def dc_resistance(self, temperature=NOMINAL_TEMPERATURE):
        rise = temperature - NOMINAL_TEMPERATURE
        return self.tm2 * (1.0 + TC_TM2 * rise) + self.tm1 * (1.0 + TC_TM1 * rise)

    def expected_resistance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Series resistance of the skin expression itself, which the ladder follows."""
        rise = temperature - NOMINAL_TEMPERATURE
        result = self.tm2 * (1.0 + TC_TM2 * rise) * factor_at(frequency, self.skin2)
        return result + self.tm1 * (1.0 + TC_TM1 * rise) * factor_at(frequency, self.skin1)

    def series(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Impedance between the terminals without the capacitances."""
        w = 2 * math.pi * frequency
        return (self.dc_resistance(temperature) + 1j * w * self.series_inductance
                + sum(branch.impedance(frequency, temperature) for branch in self.branches))

    def resistance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        return self.series(frequency, temperature).real

    def impedance(self, frequency, temperature=NOMINAL_TEMPERATURE, ends=True):
        """One-port impedance with the far terminal and the shield grounded."""
        w = 2 * math.pi * frequency
        shunt = self.across + (self.end if ends else 0.0)
        return 1.0 / (1.0 / self.series(frequency, temperature) + 1j * w * shunt)

    def quality(self, frequency, temperature=NOMINAL_TEMPERATURE, ends=True):
        value = self.impedance(frequency, temperature, ends)
        return value.imag / value.real

    def effective_inductance(self, frequency, temperature=NOMINAL_TEMPERATURE, ends=True):
        return self.impedance(frequency, temperature, ends).imag / (2 * math.pi * frequency)

    def self_resonance(self, temperature=NOMINAL_TEMPERATURE):
        """Frequency at which the one-port turns capacitive (Hz), or 0 when it never is inductive."""
        capacitance = self.across + self.end

        def susceptance(frequency):
            return (1.0 / self.impedance(frequency, temperature)).imag

        guess = 1.0 / (2 * math.pi * math.sqrt(self.inductance * capacitance))
        low, high = guess / 8.0, guess * 2.0
        if susceptance(low) >= 0.0:
            return 0.0
        if susceptance(high) <= 0.0:
            raise SpiralError(f"no self-resonance found below {high / 1e9:.3g} GHz")

        # Bisect, since the layout scripts import this module under KLayout's Python, which has no scipy
        for _ in range(60):
            middle = 0.5 * (low + high)
            if susceptance(middle) < 0.0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def model(shape, process, frequency, rsh_tm2=None, rsh_tm1=None, inductance=None):
    """Lumped model of one geometry, working at `frequency`.

    The inductance is the drawn spiral's segment sum unless one is given.
    """
    frequency = finite(frequency, "frequency")
    if frequency <= 0.0:
        raise SpiralError(f"frequency must be above zero, got {frequency:g}")
    rsh_tm2 = process.rsh_tm2 if rsh_tm2 is None else finite(rsh_tm2, "rsh_tm2")
    rsh_tm1 = process.rsh_tm1 if rsh_tm1 is None else finite(rsh_tm1, "rsh_tm1")
    if rsh_tm2 <= 0.0 or rsh_tm1 <= 0.0:
        raise SpiralError("sheet resistances must be above zero")

    # Take the skin depth at the typical resistivity, so R scales with the corner's sheet resistance
    tm2 = rsh_tm2 * shape.tm2_length / shape.width
    tm1 = max(rsh_tm1 * shape.tm1_length / shape.width, TM1_FLOOR)
    skin2 = skin_frequency(process.rsh_tm2, process.tm2_thickness)
    skin1 = skin_frequency(process.rsh_tm1, process.tm1_thickness)
    branches = ladder(tm2, skin2, TC_TM2) + ladder(tm1, skin1, TC_TM1)

    # Oxide to the shield, half at each end, and the underpass overlap across
    oxide = EPS0 * shape.tm2_length * shape.width * 1e-12 / process.shield_gap
    across = EPS0 * shape.crossings * (shape.width * 1e-6) ** 2 / process.overlap_gap
    inductance = drawn_inductance(shape) if inductance is None else finite(inductance, "inductance")
    return Model(inductance, frequency, tm2, tm1, skin2, skin1, branches, across, oxide / 2)


# Synthesis

# Leading geometries moved onto the segment sums, the tolerance and steps of that
# move, and the slack on the resonance bound while the current sheet ranks
REFINED = 4
REFINE_TOLERANCE = 1e-3
REFINE_STEPS = 8
RESONANCE_SLACK = 0.9


@dataclass(frozen=True)
class Choice:
    shape: Geometry
    model: Model
    quality: float
    resonance: float


def inner_for(target, width, space, turns, largest):
    """Inner diameter on the PCell grid whose inductance comes nearest the target, or None."""
    least = minimum_inner(width, space, turns)
    most = largest - (Geometry(width, space, 0.0, turns).outer)

    def shape(inner):
        return Geometry(width, space, grid_fix(inner / 2) * 2, turns)

    if most < least or sheet_inductance(shape(least)) > target or sheet_inductance(shape(most)) < target:
        return None
    low, high = least, most
    for _ in range(60):
        middle = (low + high) / 2
        if sheet_inductance(shape(middle)) < target:
            low = middle
        else:
            high = middle
    best = min((shape(low), shape(high)), key=lambda item: abs(sheet_inductance(item) - target))
    return best.inner


def widths(least=MIN_WIDTH, most=30.0, step=0.5):
    count = round((most - least) / step)
    return [round(least + index * step, 6) for index in range(count + 1)]


def refined(target, shape, process, frequency, largest):
    """The geometry of the same turns, width and space whose working inductance from the
    segment sums lies within REFINE_TOLERANCE of the target, by secant steps on d, or None.
    """
    least = minimum_inner(shape.width, shape.space, shape.turns)
    most = largest - Geometry(shape.width, shape.space, 0.0, shape.turns).outer

    def placed(inner):
        return Geometry(shape.width, shape.space, grid_fix(inner / 2) * 2, shape.turns)

    def error(inner):
        return model(placed(inner), process, frequency).working_inductance / target - 1.0

    # Start from the current sheet at the target scaled by what the sums read there
    first = shape.inner
    first_error = error(first)
    if abs(first_error) <= REFINE_TOLERANCE:
        return placed(first)
    second = inner_for(target / (1.0 + first_error), shape.width, shape.space, shape.turns, largest)
    if second is None:
        second = most if first_error < 0.0 else least
    if placed(second).inner == placed(first).inner:
        return None
    second_error = error(second)
    for _ in range(REFINE_STEPS):
        if abs(second_error) <= REFINE_TOLERANCE:
            return placed(second)
        if second_error == first_error:
            return None
        step = second - second_error * (second - first) / (second_error - first_error)
        step = min(max(step, least), most)
        if placed(step).inner == placed(second).inner:
            return None
        first, first_error, second = second, second_error, step
        second_error = error(second)
    return placed(second) if abs(second_error) <= REFINE_TOLERANCE else None


def synthesise(target, frequency, process, largest_outer, least_resonance, spaces=(MIN_SPACE * 1e-6,),
               width_grid=None, turns=range(1, MAX_TURNS + 1), refine=REFINED):
    """Geometry of the highest Q at the frequency for a target working inductance within an outer diameter.

    Widths run over a grid in um (2 um to 30 um in 0.5 um steps unless given),
    spaces are given in metres, and the self-resonance must lie above
    least_resonance. Every geometry is first placed on the current-sheet
    inductance, which is cheap; the `refine` leading ones by that estimate
    of Q are then moved to the segment sums' inductance and judged again.
    """
    target = finite(target, "target inductance")
    largest = finite(largest_outer, "largest outer diameter") * 1e6
    if target <= 0.0 or largest <= 0.0:
        raise SpiralError("target inductance and outer diameter must be above zero")
    spaces = [grid_fix(finite(space, "s") * 1e6) for space in spaces]
    if any(space < MIN_SPACE - 1e-9 for space in spaces):
        raise SpiralError(f"spaces must be at least {MIN_SPACE:g} um")

    # Rank every geometry on the current sheet; keep those near the resonance bound
    ranked = []
    for count in turns:
        for space in spaces:
            for width in (width_grid or widths()):
                inner = inner_for(target, width, space, count, largest)
                if inner is None:
                    continue
                shape = Geometry(width, space, inner, count)
                if shape.outer > largest:
                    continue
                rough = model(shape, process, frequency, inductance=sheet_inductance(shape))
                if rough.self_resonance() < RESONANCE_SLACK * least_resonance:
                    continue
                ranked.append((-rough.quality(frequency), shape.width, shape.space, shape.turns, shape))

    # Move the leading ones onto the segment sums and judge them again
    best, judged = None, 0
    for *_, shape in sorted(ranked, key=lambda item: item[:4]):
        if judged >= refine:
            break
        moved = refined(target, shape, process, frequency, largest)
        if moved is None or moved.outer > largest:
            continue
        lumped = model(moved, process, frequency)
        resonance = lumped.self_resonance()
        if resonance < least_resonance:
            continue
        judged += 1
        quality = lumped.quality(frequency)
        if best is None or quality > best.quality:
            best = Choice(moved, lumped, quality, resonance)
    if best is None:
        raise SpiralError(f"no inductor2 geometry within {largest:g} um reaches {target * 1e9:.3f} nH "
                          f"with its self-resonance above {least_resonance / 1e9:.2f} GHz")
    return best
