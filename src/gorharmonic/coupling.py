# Magnetic coupling between the drawn spirals

import math
from dataclasses import dataclass

import numpy as np

from gorharmonic import segments, spiral

ROLES = ("L1", "L2", "L3", "LM")
PAIRS = tuple((first, second) for index, first in enumerate(ROLES) for second in ROLES[index + 1:])

# A placed pin label and the model's lead end may differ by this much (um)
LABEL_SLACK = 0.01


class CouplingError(ValueError):
    pass


def pair_key(first, second):
    return f"{first}_{second}"


PAIR_KEYS = tuple(pair_key(*pair) for pair in PAIRS)


@dataclass(frozen=True)
class Placement:
    """A cell's orientation and position in the top cell: p' = matrix p + shift, in um."""
    matrix: tuple
    shift: tuple

    def __post_init__(self):
        matrix = np.array(self.matrix, dtype=float)
        shift = np.array(self.shift, dtype=float)
        if matrix.shape != (2, 2) or shift.shape != (2,) or not (np.all(np.isfinite(matrix))
                                                                 and np.all(np.isfinite(shift))):
            raise CouplingError("a placement needs a finite 2 x 2 matrix and a finite shift")
        if not np.allclose(matrix @ matrix.T, np.eye(2), atol=1e-9):
            raise CouplingError(f"the placement matrix {self.matrix} is no rotation or mirror")

    def point(self, x, y):
        matrix = np.array(self.matrix, dtype=float)
        return matrix @ np.array([x, y], dtype=float) + np.array(self.shift, dtype=float)

    def segments(self, path):
        """The filaments of a cell moved into the top cell's frame, z kept."""
        matrix = np.eye(3)
        matrix[:2, :2] = np.array(self.matrix, dtype=float)
        shift = np.array([*self.shift, 0.0])
        return segments.Segments(path.starts @ matrix.T + shift, path.ends @ matrix.T + shift, path.widths,
                                 path.thicknesses)


def pin_points(shape):
    """LA and LB as the PCell labels them, at the lead ends on the cell's x axis (um)."""
    path = spiral.drawn_segments(shape)
    return {"LA": (float(path.starts[0][0]), 0.0), "LB": (float(path.ends[-1][0]), 0.0)}


def check_pins(role, shape, placement, pins):
    """The model's lead ends, placed, must fall on the layout's LA and LB labels."""
    for name, (x, y) in pin_points(shape).items():
        if name not in pins:
            raise CouplingError(f"the layout gives no {name} label for {role}")
        placed = placement.point(x, y)
        if math.hypot(*(placed - np.array(pins[name], dtype=float))) > LABEL_SLACK:
            raise CouplingError(f"{role}'s {name} lies at ({pins[name][0]:.3f}, {pins[name][1]:.3f}) um in the layout "
                                f"but at ({placed[0]:.3f}, {placed[1]:.3f}) um in the segment model")


def series_inductance(shape, process=None):
    """lind less the skin ladder's DC inductance at the typical sheet resistance: the model's series inductor (H)."""
    process = process or spiral.kit_process()
    return spiral.model(shape, process, 1e9).series_inductance


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    mutual: float
    k: float
    k_total: float


def estimate(shapes, placements, process=None):
    """M and k of every pair of spirals, current from LA to LB in each.

    k is M over the root of the two series inductors (lind less the ladder),
    which is what a K element between them must carry; k_total is against
    the two lind values, for comparison.
    """
    missing = [role for role in ROLES if role not in shapes or role not in placements]
    if missing:
        raise CouplingError(f"no shape or placement for {missing[0]}")
    paths = {role: placements[role].segments(spiral.drawn_segments(shapes[role])) for role in ROLES}
    series = {role: series_inductance(shapes[role], process) for role in ROLES}
    total = {role: spiral.drawn_inductance(shapes[role]) for role in ROLES}
    found = {}
    for first, second in PAIRS:
        mutual = segments.mutual(paths[first], paths[second])
        found[pair_key(first, second)] = Pair(first, second, mutual, mutual / math.sqrt(series[first] * series[second]),
                                              mutual / math.sqrt(total[first] * total[second]))
    return found


def placements_from(geometry):
    """Placements and pin labels of the spirals from the layout copy's geometry table."""
    placements, pins = {}, {}
    for entry in geometry.get("spirals", ()):
        try:
            role = entry["role"]
            placements[role] = Placement(tuple(tuple(row) for row in entry["matrix"]), tuple(entry["shift"]))
        except (KeyError, TypeError) as error:
            raise CouplingError(f"a spiral placement in the layout table is garbled: {error}") from None
    for pad in geometry.get("pads", ()):
        pins.setdefault(pad["role"], {})[pad["end"]] = tuple(pad["point"])
    missing = [role for role in ROLES if role not in placements]
    if missing:
        raise CouplingError(f"the layout table places no {missing[0]}")
    return placements, pins


def shapes_from(plan):
    """Drawn geometry of every spiral from the element plan."""
    try:
        return {role: spiral.geometry(coil["w_m"], coil["s_m"], coil["d_m"], coil["nr_r"])
                for role, coil in plan["spirals"].items() if role in ROLES}
    except (KeyError, TypeError) as error:
        raise CouplingError(f"the element plan's spirals are garbled: {error}") from None


def drawn(geometry, plan, process=None):
    """M and k of every pair as the layout places the spirals, after the pin check."""
    placements, pins = placements_from(geometry)
    shapes = shapes_from(plan)
    for role in ROLES:
        if role not in shapes:
            raise CouplingError(f"the element plan holds no {role}")
        check_pins(role, shapes[role], placements[role], pins.get(role, {}))
    return estimate(shapes, placements, process)


def table_lines(pairs):
    lines = [f"  {'pair':<6} {'M (pH)':>9} {'k':>9} {'k on lind':>10}"]
    for key in PAIR_KEYS:
        pair = pairs[key]
        lines.append(f"  {key:<6} {pair.mutual * 1e12:9.2f} {pair.k:+9.5f} {pair.k_total:+10.5f}")
    return lines
