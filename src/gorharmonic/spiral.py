# Spiral inductor model

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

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

# Temperature coefficients of the sheet resistance, SG13G2 Process Specification, section 2.13
TC_TM2 = 3800e-6
TC_TM1 = 3700e-6
NOMINAL_TEMPERATURE = 27.0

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


# Lumped model

def inductance(shape):
    """Current-sheet inductance of an octagonal spiral (H)."""
    c1, c2, c3, c4 = MOHAN_OCTAGON
    fill = shape.fill
    return MU0 * shape.turns**2 * shape.mean * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def skin_factor(sheet, thickness, frequency):
    """R_ac over R_dc of a strip, t / (delta (1 - exp(-t / delta)))."""
    resistivity = sheet * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    return thickness / (depth * (1.0 - math.exp(-thickness / depth)))


@dataclass(frozen=True)
class Model:
    """Series L and R, the overlap across the terminals and the oxide C of each end to the shield."""
    inductance: float
    resistance: float
    coefficient: float
    across: float
    end: float

    def resistance_at(self, temperature):
        return self.resistance * (1.0 + self.coefficient * (temperature - NOMINAL_TEMPERATURE))

    def impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """One-port impedance with the far terminal and the shield grounded."""
        w = 2 * math.pi * frequency
        series = self.resistance_at(temperature) + 1j * w * self.inductance
        return 1.0 / (1.0 / series + 1j * w * (self.across + self.end))

    def quality(self, frequency, temperature=NOMINAL_TEMPERATURE):
        value = self.impedance(frequency, temperature)
        return value.imag / value.real

    def effective_inductance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        return self.impedance(frequency, temperature).imag / (2 * math.pi * frequency)

    def self_resonance(self, temperature=NOMINAL_TEMPERATURE):
        """Frequency at which the one-port turns capacitive (Hz)."""
        capacitance = self.across + self.end
        resistance = self.resistance_at(temperature)
        square = 1.0 / (self.inductance * capacitance) - (resistance / self.inductance) ** 2
        if square <= 0.0:
            return 0.0
        return math.sqrt(square) / (2 * math.pi)


def model(shape, process, frequency, rsh_tm2=None, rsh_tm1=None):
    """Lumped model of one geometry, with its skin effect taken at `frequency`."""
    frequency = finite(frequency, "frequency")
    if frequency <= 0.0:
        raise SpiralError(f"frequency must be above zero, got {frequency:g}")
    rsh_tm2 = process.rsh_tm2 if rsh_tm2 is None else finite(rsh_tm2, "rsh_tm2")
    rsh_tm1 = process.rsh_tm1 if rsh_tm1 is None else finite(rsh_tm1, "rsh_tm1")
    if rsh_tm2 <= 0.0 or rsh_tm1 <= 0.0:
        raise SpiralError("sheet resistances must be above zero")

    # Scale the typical skin correction with the corner's sheet resistance
    tm2 = rsh_tm2 * shape.tm2_length / shape.width * skin_factor(process.rsh_tm2, process.tm2_thickness, frequency)
    tm1 = rsh_tm1 * shape.tm1_length / shape.width * skin_factor(process.rsh_tm1, process.tm1_thickness, frequency)
    resistance = tm2 + tm1
    coefficient = (tm2 * TC_TM2 + tm1 * TC_TM1) / resistance

    # Oxide to the shield, half at each end, and the underpass overlap across
    oxide = EPS0 * shape.tm2_length * shape.width * 1e-12 / process.shield_gap
    across = EPS0 * shape.crossings * (shape.width * 1e-6) ** 2 / process.overlap_gap
    return Model(inductance(shape), resistance, coefficient, across, oxide / 2)


# Synthesis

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

    if most < least or inductance(shape(least)) > target or inductance(shape(most)) < target:
        return None
    low, high = least, most
    for _ in range(60):
        middle = (low + high) / 2
        if inductance(shape(middle)) < target:
            low = middle
        else:
            high = middle
    best = min((shape(low), shape(high)), key=lambda item: abs(inductance(item) - target))
    return best.inner


def widths(least=MIN_WIDTH, most=30.0, step=0.5):
    count = round((most - least) / step)
    return [round(least + index * step, 6) for index in range(count + 1)]


def synthesise(target, frequency, process, largest_outer, least_resonance, spaces=(MIN_SPACE * 1e-6,),
               width_grid=None, turns=range(1, MAX_TURNS + 1)):
    """Geometry of the highest Q at the frequency for a target inductance within an outer diameter.

    Widths run over a grid in um (2 um to 30 um in 0.5 um steps unless given),
    spaces are given in metres, and the self-resonance must lie above
    least_resonance.
    """
    target = finite(target, "target inductance")
    largest = finite(largest_outer, "largest outer diameter") * 1e6
    if target <= 0.0 or largest <= 0.0:
        raise SpiralError("target inductance and outer diameter must be above zero")
    spaces = [grid_fix(finite(space, "s") * 1e6) for space in spaces]
    if any(space < MIN_SPACE - 1e-9 for space in spaces):
        raise SpiralError(f"spaces must be at least {MIN_SPACE:g} um")
    best = None
    for count in turns:
        for space in spaces:
            for width in (width_grid or widths()):
                inner = inner_for(target, width, space, count, largest)
                if inner is None:
                    continue
                shape = Geometry(width, space, inner, count)
                if shape.outer > largest:
                    continue
                lumped = model(shape, process, frequency)
                resonance = lumped.self_resonance()
                if resonance < least_resonance:
                    continue
                quality = lumped.quality(frequency)
                if best is None or quality > best.quality:
                    best = Choice(shape, lumped, quality, resonance)
    if best is None:
        raise SpiralError(f"no inductor2 geometry within {largest:g} um reaches {target * 1e9:.3f} nH "
                          f"with its self-resonance above {least_resonance / 1e9:.2f} GHz")
    return best
