# Device capacitance from ngspice

import bisect
import math
import numbers
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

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

FREQUENCY = 2.44e9
INSTANCE = "xm1"
MIN_FINGER_WIDTH = 0.15e-6
WIDTH_GRID = 0.01e-6
CORNER_KEYS = ("name", "process", "res", "cap", "temp", "vdd", "params")
SAFE_NAME = re.compile(r"[A-Za-z0-9_.+-]+")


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
            if not math.isfinite(value):
                raise DeviceError(f"{key} = {value} is not finite")
            total += value

    # Check the sum only, since PSP can report cdd a hair below zero
    if not total > 0:
        raise DeviceError(f"the drain capacitances of {len(fingers)} fingers sum to {total} F, not a capacitance")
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


OP_DECK = """* C_dev operating point
{header}
Vdrain d 0 dc {vds}
Vgate g 0 dc {vgs}
Vsource s 0 dc 0
{instance}
.control
set num_threads=1
op
{queries}
.endc
.end
"""

AC_DECK = """* C_dev from Y22
{header}
Vdrain d 0 dc {vds} ac 1
Vgate g 0 dc {vgs}
Vsource s 0 dc 0
{instance}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let iimag = -imag(i(Vdrain))
print iimag
.endc
.end
"""

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def spice_number(value):
    return f"{value:.12g}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0
    vdd: float = 1.2
    params: tuple = ()

    def __post_init__(self):
        # Check the name, which also names the run folder
        if not isinstance(self.name, str) or not SAFE_NAME.fullmatch(self.name) or self.name in (".", ".."):
            raise DeviceError(f"corner name {self.name!r} is not a plain word")
        for field in ("process", "res", "cap"):
            value = getattr(self, field)
            if not isinstance(value, str) or not SAFE_NAME.fullmatch(value):
                raise DeviceError(f"corner {self.name}: {field} {value!r} is not a plain word")
        for field in ("temp", "vdd"):
            value = getattr(self, field)
            if not is_number(value):
                raise DeviceError(f"corner {self.name}: {field} {value!r} is not a number")
            object.__setattr__(self, field, float(value))

        # Keep the parameters as pairs, so the corner stays hashable
        params = self.params.items() if isinstance(self.params, dict) else self.params
        pairs = []
        for pair in params:
            if len(pair) != 2 or not isinstance(pair[0], str) or not is_number(pair[1]):
                raise DeviceError(f"corner {self.name}: parameter {pair!r} is not a name and a number")
            pairs.append((pair[0], pair[1]))
        object.__setattr__(self, "params", tuple(pairs))

    def header(self, kit=spice.KIT):
        return spice.corner_header(self.process, self.res, self.cap, self.temp, self.vdd, dict(self.params), kit=kit)


TYPICAL = Corner("tt")


def locked_corners(path):
    """Every [[corner]] table of a limits file, in file order."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            tables = tomllib.load(handle).get("corner", [])
    except FileNotFoundError as error:
        raise DeviceError(f"no limits file at {path}") from error
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path} is not valid TOML: {error}") from error
    except UnicodeDecodeError:
        raise DeviceError(f"{path} is not UTF-8 text (a binary file?)") from None
    if not isinstance(tables, list) or not tables:
        raise DeviceError(f"{path} holds no [[corner]] tables")

    corners = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise DeviceError(f"{path}: corner number {index} is not a table")
        label = table.get("name", f"number {index}")
        for key in ("name", "process", "temp"):
            if key not in table:
                raise DeviceError(f"{path}: corner {label} lacks {key}")
        unknown = sorted(set(table) - set(CORNER_KEYS))
        if unknown:
            raise DeviceError(f"{path}: corner {label} has unknown keys {', '.join(unknown)}")
        if not isinstance(table.get("params", {}), dict):
            raise DeviceError(f"{path}: corner {label} params is not a table")
        corners.append(Corner(**table))

    # Refuse repeated names, because each corner runs in a folder of its name
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DeviceError(f"{path}: corner names repeat ({', '.join(repeated)})")
    return corners


@dataclass(frozen=True)
class Geometry:
    width: float
    length: float
    fingers: int

    def __post_init__(self):
        for field in ("width", "length"):
            value = getattr(self, field)
            if not is_number(value) or value <= 0:
                raise DeviceError(f"{field} {value!r} is not a positive length")
            object.__setattr__(self, field, float(value))
        if not is_number(self.fingers) or self.fingers != int(self.fingers) or self.fingers < 1:
            raise DeviceError(f"{self.fingers!r} fingers is not a whole number of at least one")
        object.__setattr__(self, "fingers", int(self.fingers))

        # Allow for rounding noise in the width per finger
        finger = self.width / self.fingers
        if finger < MIN_FINGER_WIDTH * (1 - 1e-9):
            raise DeviceError(
                f"{finger * 1e6:.4g} um per finger is narrower than the kit minimum of {MIN_FINGER_WIDTH * 1e6:.2f} um"
            )

    def instance(self, name=INSTANCE, drain="d"):
        return (
            f"{name.upper()} {drain} g s 0 {MODEL} w={spice_number(self.width * 1e6)}u "
            f"l={spice_number(self.length * 1e6)}u ng={self.fingers}"
        )


@dataclass(frozen=True)
class Reading:
    corner: str
    vds: float
    vgs: float
    cdd: float
    cjd: float
    cgdol: float
    c_dev: float
    c_dev_ac: float
    error: float
    drain_current: float


def check_bias(vds, vgs):
    if not is_number(vds) or vds <= 0:
        raise DeviceError(f"V_DS {vds!r} V must be a finite voltage above zero")
    if not is_number(vgs):
        raise DeviceError(f"V_GS {vgs!r} V is not a finite voltage")


def op_key(term, instance=INSTANCE):
    return f"@n.{instance}.{PSP_INSTANCE}[{term}]"


def operating_point(text, instance=INSTANCE):
    """Drain capacitances and ids of one instance from ngspice output."""
    values = parse_printed(text)
    lowered = text.lower()
    point = {}
    for term in (*DRAIN_TERMS, "ids"):
        key = op_key(term, instance)
        if key not in values:
            if key in lowered:
                raise DeviceError(f"cannot read a number for {key} from the ngspice output")
            raise DeviceError(f"operating point lacks {key}")
        point[term] = values[key]
        if not math.isfinite(point[term]):
            raise DeviceError(f"{key} = {point[term]} is not finite")

    # Check signs, with the drain held above the source
    total = sum(point[term] for term in DRAIN_TERMS)
    if not total > 0:
        raise DeviceError(f"the drain capacitances of {instance} sum to {total} F, not a capacitance")
    if point["ids"] < 0:
        raise DeviceError(f"{op_key('ids', instance)} = {point['ids']} flows out of the drain")
    return point


def read(geometry, vds, vgs, corner, folder, frequency=FREQUENCY, kit=spice.KIT):
    """C_dev of one device at one bias and corner, from the operating point and from Y22."""
    check_bias(vds, vgs)
    if not is_number(frequency) or frequency <= 0:
        raise DeviceError(f"{frequency!r} Hz is not a frequency")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fields = dict(
        header=corner.header(kit), vds=spice_number(vds), vgs=spice_number(vgs), instance=geometry.instance(),
    )

    # Read the PSP operating point
    queries = "\n".join(f"print {op_key(term)}" for term in (*DRAIN_TERMS, "ids"))
    (folder / "op.sp").write_text(OP_DECK.format(queries=queries, **fields))
    point = operating_point(spice.run(folder / "op.sp", folder, kit=kit))
    c_dev = sum(point[term] for term in DRAIN_TERMS)

    # Read Im(Y22) at the same bias
    (folder / "ac.sp").write_text(AC_DECK.format(frequency=spice_number(frequency), **fields))
    values = parse_printed(spice.run(folder / "ac.sp", folder, kit=kit))
    if "iimag" not in values:
        raise DeviceError(f"ngspice printed no iimag in {folder / 'ac.out'}")
    c_dev_ac = cdev_from_ac(values["iimag"], frequency)

    error = check_agreement(c_dev, c_dev_ac)
    return Reading(
        corner=corner.name, vds=float(vds), vgs=float(vgs), cdd=point["cdd"], cjd=point["cjd"],
        cgdol=point["cgdol"], c_dev=c_dev, c_dev_ac=c_dev_ac, error=error, drain_current=point["ids"],
    )


def check_corners(corners, jobs):
    corners = list(corners)
    if not corners:
        raise DeviceError("no corners to read")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise DeviceError(f"corner names repeat in {', '.join(names)}")
    if not is_number(jobs) or jobs != int(jobs) or jobs < 1:
        raise DeviceError(f"{jobs!r} jobs is not a whole number of at least one")
    return corners


def read_corners(geometry, vds, vgs, corners, folder, frequency=FREQUENCY, jobs=1, kit=spice.KIT):
    """One reading per corner, in the corners' order, each in its own folder."""
    folder = Path(folder)

    def one(corner):
        return read(geometry, vds, vgs, corner, folder / corner.name, frequency, kit)

    return each_corner(one, corners, jobs)


def each_corner(one, corners, jobs):
    """one(corner) for every corner, in the corners' order, up to jobs at once."""
    corners = check_corners(corners, jobs)
    if jobs == 1:
        return [one(corner) for corner in corners]

    # Run in threads, since each ngspice is its own single-threaded process
    with ThreadPoolExecutor(max_workers=min(int(jobs), len(corners))) as pool:
        return list(pool.map(one, corners))


def checked_points(scale, current, name):
    """Swept voltages and currents as floats, refused unless the voltages rise."""
    scale, current = tuple(scale), tuple(current)
    if len(scale) != len(current) or len(scale) < 2:
        raise DeviceError(
            f"a sweep needs two or more points with one current each, not {len(scale)} and {len(current)}"
        )
    if not all(is_number(value) for value in (*scale, *current)):
        raise DeviceError("a sweep holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DeviceError(f"the swept {name} values do not rise")
    return tuple(float(value) for value in scale), tuple(float(value) for value in current)


def interpolate(scale, current, point, name):
    """Current at a voltage inside a sweep, interpolated linearly (A)."""
    if not is_number(point) or not scale[0] <= point <= scale[-1]:
        raise DeviceError(f"{name} {point!r} V is outside the sweep from {scale[0]} to {scale[-1]} V")
    index = min(bisect.bisect_right(scale, point), len(scale) - 1)
    low, high = scale[index - 1], scale[index]
    share = (point - low) / (high - low)
    return current[index - 1] + share * (current[index] - current[index - 1])


def sweep_points(start, stop, step):
    """Swept voltages, counted by rounding."""
    if not all(is_number(value) for value in (start, stop, step)) or step <= 0 or stop <= start:
        raise DeviceError(f"cannot sweep from {start!r} to {stop!r} V in steps of {step!r} V")
    count = round((stop - start) / step)
    if count < 1 or abs(start + count * step - stop) > 1e-9 * max(1.0, abs(stop)):
        raise DeviceError(f"a step of {step} V does not divide {start} to {stop} V")
    return [round(start + index * step, 12) for index in range(count + 1)]


def sweep_table(text, points, vector="current", scale="V_GS"):
    """Currents from a wrdata table written with vector names, checked against the swept points."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise DeviceError("the sweep table is empty")
    head, *rows = rows
    if len(head) != 2 or head[1].lower() != vector:
        raise DeviceError(f"the sweep table starts with {' '.join(head)!r}, not a scale and {vector}")
    if len(rows) != len(points):
        raise DeviceError(f"the sweep table holds {len(rows)} points, not {len(points)}")

    current = []
    for number, (row, expected) in enumerate(zip(rows, points), 2):
        if len(row) != 2:
            raise DeviceError(f"sweep table line {number} has {len(row)} columns, not 2")
        try:
            voltage, value = (float(word) for word in row)
        except ValueError as error:
            raise DeviceError(f"sweep table line {number} is not numeric: {' '.join(row)}") from error
        if not (math.isfinite(voltage) and math.isfinite(value)):
            raise DeviceError(f"sweep table line {number} is not finite: {' '.join(row)}")
        if abs(voltage - expected) > 1e-6:
            raise DeviceError(f"sweep table line {number} has {scale} {voltage} V where {expected} V was swept")
        current.append(value)
    return current


# Header line of the kit's MOS corner library that states the rating
RATING_LINE = re.compile(r"^\*\s*maximum drain-source voltage:(.*)$", re.IGNORECASE | re.MULTILINE)


def rating_file(kit=spice.KIT):
    return spice.kit_root(kit) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def rating_from(text):
    """Maximum drain-source voltage from the header of the kit's MOS corner library (V)."""
    ratings = []
    for match in RATING_LINE.finditer(text):
        word = match.group(1).strip()
        if not re.fullmatch(NUMBER, word) or not float(word) > 0:
            line = match.group(0).strip()
            raise DeviceError(f"cannot read a voltage from the maximum drain-source voltage line {line!r}")
        ratings.append(float(word))
    if not ratings:
        raise DeviceError("no maximum drain-source voltage line")
    if len(set(ratings)) > 1:
        given = " and ".join(f"{value:g} V" for value in ratings)
        raise DeviceError(f"the maximum drain-source voltage is given as {given}")
    return ratings[0]


def drain_rating(kit=spice.KIT):
    """Maximum drain-source voltage of the kit's low-voltage NMOS (V)."""
    path = rating_file(kit)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError as error:
        raise DeviceError(f"no MOS corner library at {path}") from error
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from error
    try:
        return rating_from(text)
    except DeviceError as error:
        raise DeviceError(f"{path}: {error}") from error


def check_supply(supply, kit=spice.KIT):
    """The kit's drain rating (V), after refusing a drain supply above it."""
    if not is_number(supply) or supply <= 0:
        raise DeviceError(f"drain supply {supply!r} V is not a finite voltage above zero")
    rating = drain_rating(kit)
    if supply > rating:
        raise DeviceError(
            f"drain supply {supply:g} V lies above the {rating:g} V maximum drain-source voltage "
            f"of {MODEL} in {rating_file(kit)}"
        )
    return rating


CAPABILITY_DECK = """* Drain current at one bias
{header}
Vdrain d 0 dc {vds}
Vgate g 0 dc {vgs}
Vsource s 0 dc 0
{instance}
.control
set num_threads=1
op
let current = -i(Vdrain)
print current
.endc
.end
"""


@dataclass(frozen=True)
class Capability:
    corner: str
    vgs: float
    vds: float
    current: float


def current_from(text):
    """Drain current that the capability deck printed (A)."""
    values = parse_printed(text)
    if "current" not in values:
        if re.search(r"^\s*current\s*=", text, re.IGNORECASE | re.MULTILINE):
            raise DeviceError("cannot read a number for the drain current from the ngspice output")
        raise DeviceError("ngspice printed no drain current")
    current = values["current"]
    if not math.isfinite(current) or current <= 0:
        raise DeviceError(f"the drain current {current} A does not flow into the drain")
    return current


def capability(geometry, vgs, vds, corners, folder, jobs=1, kit=spice.KIT):
    """Drain current at one bias at every corner, in the corners' order."""
    check_bias(vds, vgs)
    folder = Path(folder)

    def one(corner):
        place = folder / corner.name
        place.mkdir(parents=True, exist_ok=True)
        (place / "capability.sp").write_text(CAPABILITY_DECK.format(
            header=corner.header(kit), vds=spice_number(vds), vgs=spice_number(vgs), instance=geometry.instance(),
        ))
        try:
            current = current_from(spice.run(place / "capability.sp", place, kit=kit))
        except DeviceError as error:
            raise DeviceError(f"corner {corner.name}: {error}") from error
        return Capability(corner.name, float(vgs), float(vds), current)

    return each_corner(one, corners, jobs)


def least_current(readings):
    """The reading with the least drain current, the first of equals."""
    readings = list(readings)
    if not readings:
        raise DeviceError("no current readings to compare")
    least = readings[0]
    for reading in readings[1:]:
        if reading.current < least.current:
            least = reading
    return least


OUTPUT_DECK = """* Drain current against drain voltage
{header}
Vdrain d 0 dc 0
Vgate g 0 dc {vgs}
Vsource s 0 dc 0
{instance}
.control
set num_threads=1
dc Vdrain 0 {stop} {step}
let current = -i(Vdrain)
set wr_singlescale
set wr_vecnames
wrdata {table} current
.endc
.end
"""

OUTPUT_TABLE = "output.dat"


@dataclass(frozen=True)
class Output:
    corner: str
    vgs: float
    vds: tuple
    current: tuple

    def __post_init__(self):
        vds, current = checked_points(self.vds, self.current, "V_DS")
        object.__setattr__(self, "vds", vds)
        object.__setattr__(self, "current", current)

    def current_at(self, vds):
        """Drain current at a drain voltage inside the sweep, interpolated linearly (A)."""
        return interpolate(self.vds, self.current, vds, "V_DS")

    def knee(self, current):
        """Least V_DS at which the drain current reaches the given current (V)."""
        if not is_number(current) or current <= 0:
            raise DeviceError(f"{current!r} A is not a positive current")

        # Find the first point at or above the current
        for index, reached in enumerate(self.current):
            if reached >= current:
                break
        else:
            raise DeviceError(
                f"the sweep to {self.vds[-1]} V never reaches {current} A, "
                f"its greatest current is {max(self.current)} A"
            )
        if reached == current or index == 0:
            return self.vds[index]

        # Interpolate back from that point
        low, high = self.current[index - 1], reached
        share = (high - current) / (high - low)
        return self.vds[index] - share * (self.vds[index] - self.vds[index - 1])


def output_sweep(geometry, vgs, corner, folder, stop, step=0.01, kit=spice.KIT):
    """Drain current against V_DS from zero at a fixed V_GS, from an ngspice DC sweep."""
    check_bias(stop, vgs)
    points = sweep_points(0.0, stop, step)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove an old table first, so a failed run cannot reuse it
    table = folder / OUTPUT_TABLE
    table.unlink(missing_ok=True)
    (folder / "output.sp").write_text(OUTPUT_DECK.format(
        header=corner.header(kit), vgs=spice_number(vgs), stop=spice_number(stop), step=spice_number(step),
        instance=geometry.instance(), table=OUTPUT_TABLE,
    ))
    spice.run(folder / "output.sp", folder, kit=kit)
    if not table.exists():
        raise DeviceError(f"ngspice wrote no {table}")
    current = sweep_table(table.read_text(), points, scale="V_DS")
    return Output(corner.name, float(vgs), tuple(points), tuple(current))


# Many widths in one run

BATCH_DECK = """* {title}
{header}
Vdrain d 0 dc {vds}
Vgate g 0 dc {vgs}
Vsource s 0 dc 0
{instances}
.control
set num_threads=1
{analysis}
.endc
.end
"""


def batch_instances(geometries):
    """One instance per geometry, each fed through its own 0 V probe from the common drain."""
    geometries = list(geometries)
    if not geometries:
        raise DeviceError("no widths to read")
    lines = []
    for index, geometry in enumerate(geometries):
        lines.append(f"VP{index} d d{index} dc 0")
        lines.append(geometry.instance(f"xm{index}", drain=f"d{index}"))
    return geometries, "\n".join(lines)


def probe_currents(values, count):
    """Drain currents that the probes printed, one per instance (A)."""
    currents = []
    for index in range(count):
        key = f"i(vp{index})"
        if key not in values:
            raise DeviceError(f"ngspice printed no {key}")
        current = values[key]
        if not math.isfinite(current) or current <= 0:
            raise DeviceError(f"the drain current {current} A of instance {index} does not flow into the drain")
        currents.append(current)
    return currents


def capability_batch(geometries, vgs, vds, corner, folder, kit=spice.KIT):
    """Drain current at one bias of every geometry at one corner, from one operating point."""
    check_bias(vds, vgs)
    geometries, instances = batch_instances(geometries)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prints = "\n".join(f"print i(vp{index})" for index in range(len(geometries)))
    (folder / "capability.sp").write_text(BATCH_DECK.format(
        title="Drain current of many widths at one bias", header=corner.header(kit), vds=spice_number(vds),
        vgs=spice_number(vgs), instances=instances, analysis=f"op\n{prints}",
    ))
    try:
        currents = probe_currents(parse_printed(spice.run(folder / "capability.sp", folder, kit=kit)),
                                  len(geometries))
    except DeviceError as error:
        raise DeviceError(f"corner {corner.name}: {error}") from error
    return [Capability(corner.name, float(vgs), float(vds), current) for current in currents]


def sweep_columns(text, points, count, scale="V_DS"):
    """Columns of probe currents from a wrdata table written with vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise DeviceError("the sweep table is empty")
    head, *rows = rows
    expected = [f"i(vp{index})" for index in range(count)]
    if len(head) != count + 1 or [word.lower() for word in head[1:]] != expected:
        raise DeviceError(f"the sweep table starts with {' '.join(head[:3])!r}, not a scale and {count} probes")
    if len(rows) != len(points):
        raise DeviceError(f"the sweep table holds {len(rows)} points, not {len(points)}")

    columns = [[] for _ in range(count)]
    for number, (row, point) in enumerate(zip(rows, points), 2):
        if len(row) != count + 1:
            raise DeviceError(f"sweep table line {number} has {len(row)} columns, not {count + 1}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise DeviceError(f"sweep table line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise DeviceError(f"sweep table line {number} is not finite")
        if abs(values[0] - point) > 1e-6:
            raise DeviceError(f"sweep table line {number} has {scale} {values[0]} V where {point} V was swept")
        for column, value in zip(columns, values[1:]):
            column.append(value)
    return columns


def output_batch(geometries, vgs, corner, folder, stop, step=0.01, kit=spice.KIT):
    """Output curve of every geometry at one corner, from one DC sweep of the common drain."""
    check_bias(stop, vgs)
    points = sweep_points(0.0, stop, step)
    geometries, instances = batch_instances(geometries)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove an old table first, so a failed run cannot reuse it
    table = folder / OUTPUT_TABLE
    table.unlink(missing_ok=True)
    probes = " ".join(f"i(vp{index})" for index in range(len(geometries)))
    analysis = (f"dc Vdrain 0 {spice_number(stop)} {spice_number(step)}\nset wr_singlescale\nset wr_vecnames\n"
                f"wrdata {OUTPUT_TABLE} {probes}")
    (folder / "output.sp").write_text(BATCH_DECK.format(
        title="Output curves of many widths", header=corner.header(kit), vds=0, vgs=spice_number(vgs),
        instances=instances, analysis=analysis,
    ))
    spice.run(folder / "output.sp", folder, kit=kit)
    if not table.exists():
        raise DeviceError(f"ngspice wrote no {table}")
    columns = sweep_columns(table.read_text(), points, len(geometries))
    return [Output(corner.name, float(vgs), tuple(points), tuple(column)) for column in columns]


def cdev_batch(geometries, vds, vgs, corner, folder, kit=spice.KIT):
    """C_dev of every geometry at one bias and corner, from the PSP operating point (F)."""
    check_bias(vds, vgs)
    geometries, instances = batch_instances(geometries)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    queries = "\n".join(f"print {op_key(term, f'xm{index}')}" for index in range(len(geometries))
                        for term in (*DRAIN_TERMS, "ids"))
    (folder / "op.sp").write_text(BATCH_DECK.format(
        title="C_dev of many widths", header=corner.header(kit), vds=spice_number(vds), vgs=spice_number(vgs),
        instances=instances, analysis=f"op\n{queries}",
    ))
    text = spice.run(folder / "op.sp", folder, kit=kit)
    result = []
    for index in range(len(geometries)):
        point = operating_point(text, f"xm{index}")
        result.append(sum(point[term] for term in DRAIN_TERMS))
    return result
