# Sizing record of one driver

import functools
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from gorharmonic import ac, backannotate, device, network, spice, spiral, theory

RECORD_VERSION = 1
ABOUT = "sizing record written by gorharmonic size; make rebuilds it, never edit it by hand"
ACCEPTANCE_SHORT = 0.01
ACCEPTANCE_OPEN = 100.0
ACCEPTANCE_LOAD = 0.01
ACCEPTANCE_PHASE = 1.0
RESOLVE_LIMIT = 0.01
C2_STEP = 1e-15
C2_COARSE = 5e-15
C2_FLOOR = 10e-15
TERMINATION_PHASE_F0 = 10.0
TERMINATION_SHORT = 0.05
TERMINATION_PHASE_3F0 = 30.0
TERMINATION_OPEN = 2.0
DRAIN_LOAD_LIMIT = 0.05

# Fixed point of the width and the drain's load
MAX_PASSES = 8
LOAD_SETTLED = 0.005
WIDTH_ROUNDS = 8

# Widths read side by side in one ngspice run, and the output sweep's step
CHUNK = 64
SWEEP_STEP = 0.01

# The core's gate network at the plan's starting values: coupling, series and shunt
# stabiliser, feed from the replica node and its decoupling; and the VDD_PA bypass
GATE_NETWORK = {"c_couple": 1e-12, "r_stab": 150.0, "r_shunt": 1.2e3, "c_shunt": 0.25e-12, "r_feed": 20e3,
                "c_bias": 0.5e-12}
CLAMP = {"clamp_width": 20e-6, "clamp_fingers": 8}
BYPASS = 16e-12
SOURCE_RESISTANCE = 50.0

# Candidates: output powers this close tie, and the leading ones for the transient rescore
TIE_DB = 0.01
LEADING = 3

# A spiral given the whole of the 0.5 mm2 block
BLOCK_SIDE = 707e-6

# Plausible ranges of the sizing inputs, so that a unit slip fails by name. The MIM
# and device ranges are those of the kit's cap_cmim and sg13_lv_nmos PCells
# (cmim_minC, cmim_maxC, nmos_minL, nmos_maxL, nmos_maxNG), which a test compares.
MIM_RANGE = (1e-15, 8e-12)
LENGTH_RANGE = (0.13e-6, 10e-6)
FINGERS_RANGE = (1, 100)
BOUNDS = (
    ("f0", (300e6, 6e9), "Hz", "the ISM bands from 433 MHz to 5.8 GHz with margin"),
    ("c2", MIM_RANGE, "F", "the capacitance of one cap_cmim"),
    ("drain.c_ds", MIM_RANGE, "F", "the capacitance of one cap_cmim, which C_pad is"),
    ("device.length", LENGTH_RANGE, "m", "the gate lengths of sg13_lv_nmos"),
    ("device.fingers", FINGERS_RANGE, "", "the finger counts of sg13_lv_nmos"),
)

# Candidate lists, each value held to its range
LOAD_RANGE = (10.0, 2000.0)
LOAD_REASON = "an L-section to 50 ohm with a loaded Q of at most 6.2"
SUPPLY_RANGE = (0.2, 5.0)
SUPPLY_REASON = "a drain supply in volts, which the kit's drain rating then bounds"

# Scales of L3 that make choose may try, the first taken when no choice names one
L3_SCALE_RANGE = (0.8, 1.2)
L3_SCALE_REASON = "a move of the drain's f0 resonance within the MIM corners' spread"

# Share of the drain node's wiring that C_pad keeps above its floor, so a
# back-annotation that grows the node finds room before the width is capped
PAD_SLACK = 0.10

# The 2.44 GHz driver of the plan, as designs/classf_driver.toml writes it
DEFAULT_DESIGN = {
    "name": "classf_driver",
    "kit": "ihp-sg13g2",
    "f0": 2.44e9,
    "section": "lowpass",
    "c2": 80e-15,
    "drain": {
        "supply_candidates": [0.35, 0.40, 0.45, 0.50, 0.55, 0.60],
        "knee": 0.15,
        "c_ds": 340e-15,
        "r_load_candidates": [100.0, 150.0, 200.0, 250.0, 300.0, 400.0, 500.0],
        "centre": True,
        "l3_scales": [1.0, 0.95],
    },
    "device": {
        "length": 0.13e-6,
        "fingers": 20,
        "gate_bias": 0.45,
        "gate_amplitude": 0.4,
        "start_width": 40e-6,
    },
    "spirals": {"q_target": 15.0, "largest_outer": 300e-6, "resonance_margin": 1.2},
    "wiring": {"drain": 40e-15, "block1": 0.0, "tank": 0.0, "load": 0.0, "output": 0.0},
    "budget": {"dc_power": 710e-6, "bias_power": 10e-6, "supply_rise": 0.05, "c_pad": 10e-15},
    "output": {"floor_dbm": -12.0, "optimism_db": 1.7},
}

SCHEMA = {
    "name": str, "kit": str, "f0": float, "section": str, "c2": float,
    "drain": {"supply_candidates": list, "knee": float, "c_ds": float, "r_load_candidates": list, "centre": bool,
              "l3_scales": list},
    "device": {"length": float, "fingers": int, "gate_bias": float, "gate_amplitude": float,
               "start_width": float},
    "spirals": {"q_target": float, "largest_outer": float, "resonance_margin": float},
    "wiring": {"drain": float, "block1": float, "tank": float, "load": float, "output": float},
    "budget": {"dc_power": float, "bias_power": float, "supply_rise": float, "c_pad": float},
    "output": {"floor_dbm": float, "optimism_db": float},
}


class SizingError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def checked(data, schema, where=""):
    """Design values of the schema's types, with no key missing or unknown."""
    if not isinstance(data, dict):
        raise SizingError(f"{where or 'design'} must be a table")
    unknown = sorted(set(data) - set(schema))
    missing = sorted(set(schema) - set(data))
    if unknown:
        raise SizingError(f"unknown design key {where}{unknown[0]}")
    if missing:
        raise SizingError(f"design lacks {where}{missing[0]}")
    result = {}
    for key, kind in schema.items():
        value, name = data[key], f"{where}{key}"
        if isinstance(kind, dict):
            result[key] = checked(value, kind, f"{name}.")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{name} must be a finite number, got {value!r}")
            result[key] = float(value)
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"{name} must be a whole number, got {value!r}")
            result[key] = value
        elif not isinstance(value, kind):
            raise SizingError(f"{name} must be a {kind.__name__}, got {value!r}")
        else:
            result[key] = value
    return result


@dataclass(frozen=True)
class Design:
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def candidates(self):
        return tuple(float(value) for value in self.values["drain"]["r_load_candidates"])

    @property
    def supplies(self):
        return tuple(float(value) for value in self.values["drain"]["supply_candidates"])

    def pair(self, supply, r_load):
        """The design at one drain supply and R_load, as the sizing steps read it."""
        values = json.loads(json.dumps(self.values))
        values["drain"]["supply"] = float(supply)
        values["drain"]["r_load"] = float(r_load)
        return Design(values)

    def with_backannotation(self, wiring):
        """The design with the back-annotation file's values in place of its own wiring estimate."""
        values = json.loads(json.dumps(self.values))
        values["backannotation"] = wiring
        return Design(values)

    @property
    def backannotation(self):
        return self.values.get("backannotation")

    def nodes(self):
        """Wiring at each node of the drain-fed network, from the back-annotation where there is one;
        the spirals bring their model's own."""
        found = self.backannotation
        if found is not None:
            ground, coupling = found["ground"], found["coupling"]
            return network.Nodes(drain=ground["drain"], block1=ground["block1"], tank=ground["tank"],
                                 load=ground["load"], output=ground["output"], overlap=coupling["drain_tank"],
                                 drain_block1=coupling["drain_block1"], tank_load=coupling["tank_load"],
                                 load_output=coupling["load_output"])
        wiring = self["wiring"]
        return network.Nodes(drain=wiring["drain"], block1=wiring["block1"], tank=wiring["tank"],
                             load=wiring["load"], output=wiring["output"])

    def couplings(self):
        """k of every spiral pair against the series inductors, from the back-annotation; none without one."""
        found = self.backannotation
        if found is None:
            return {}
        return {tuple(key.split("_")): k for key, k in found.get("spirals", {}).items()}

    def gate_wiring(self):
        """Capacitance at the gate that the schematic does not hold (F)."""
        found = self.backannotation
        return found["ground"]["gate"] if found is not None else 0.0

    def least_pad(self):
        """Least C_pad: the budget's floor, and 10 % of the drain node's wiring above it."""
        return self["budget"]["c_pad"] + PAD_SLACK * self.nodes().drain

    def geometry(self, width):
        return device.Geometry(width, self["device"]["length"], self["device"]["fingers"])


def make_design(values):
    values = checked(values, SCHEMA)
    drain, dev = values["drain"], values["device"]
    for name, value in (("f0", values["f0"]), ("c2", values["c2"]), ("drain.c_ds", drain["c_ds"]),
                        ("device.length", dev["length"]), ("device.start_width", dev["start_width"]),
                        ("budget.dc_power", values["budget"]["dc_power"]),
                        ("device.gate_amplitude", dev["gate_amplitude"]),
                        ("spirals.q_target", values["spirals"]["q_target"]),
                        ("spirals.largest_outer", values["spirals"]["largest_outer"]),
                        ("spirals.resonance_margin", values["spirals"]["resonance_margin"])):
        if value <= 0.0:
            raise SizingError(f"{name} must be above zero, got {value:g}")
    if values["spirals"]["resonance_margin"] < 1.0:
        raise SizingError(f"spirals.resonance_margin must be at least 1, so every spiral stays an inductor "
                          f"at 3f0, got {values['spirals']['resonance_margin']:g}")
    if values["section"] not in network.SECTIONS:
        raise SizingError(f"section must be one of {', '.join(network.SECTIONS)}, got {values['section']!r}")
    for key, unit in (("r_load_candidates", "resistances"), ("supply_candidates", "voltages")):
        listed = drain[key]
        if not listed or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                             for value in listed):
            raise SizingError(f"drain.{key} must list {unit} above zero")
        if len(set(listed)) != len(listed):
            raise SizingError(f"drain.{key} lists a value twice")
    scales = drain["l3_scales"]
    if not scales or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                         for value in scales):
        raise SizingError("drain.l3_scales must list numbers")
    if len(set(scales)) != len(scales):
        raise SizingError("drain.l3_scales lists a value twice")
    for value in scales:
        within(value, "drain.l3_scales", L3_SCALE_RANGE, "", L3_SCALE_REASON)
    if drain["knee"] < 0.0:
        raise SizingError(f"drain.knee must not be negative, got {drain['knee']:g} V")
    for group in ("wiring", "budget"):
        for key, value in values[group].items():
            if value < 0.0:
                raise SizingError(f"{group}.{key} must not be negative, got {value:g}")

    if values["output"]["optimism_db"] < 0.0:
        raise SizingError(f"output.optimism_db must not be negative, got {values['output']['optimism_db']:g}")

    # Refuse values outside the plausible ranges
    for name, bound, unit, reason in BOUNDS:
        group, _, key = name.rpartition(".")
        within(values[group][key] if group else values[key], name, bound, unit, reason)
    for value in drain["r_load_candidates"]:
        within(value, "drain.r_load_candidates", LOAD_RANGE, "ohm", LOAD_REASON)
    for value in drain["supply_candidates"]:
        within(value, "drain.supply_candidates", SUPPLY_RANGE, "V", SUPPLY_REASON)
        if not drain["knee"] < value:
            raise SizingError(f"drain.knee = {drain['knee']:g} V must lie below every drain supply, "
                              f"and {value:g} V does not")
    return Design(values)


def within(value, name, bound, unit, reason):
    def shown(number):
        return f"{number:g} {unit}" if unit else f"{number:g}"

    low, high = bound
    if not low <= value <= high:
        raise SizingError(f"{name} = {shown(value)} lies outside {shown(low)} to {shown(high)}, {reason}")


def load_design(path=None, overrides=None):
    """The embedded design, or a design file, with command-line values on top."""
    if path is None:
        values = json.loads(json.dumps(DEFAULT_DESIGN))
    else:
        try:
            values = tomllib.loads(Path(path).read_text())
        except OSError as error:
            raise SizingError(f"cannot read the design {path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise SizingError(f"design {path} is not UTF-8 text (a binary file?)") from None
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"design {path} is not valid TOML: {error}") from None
    for key, value in (overrides or {}).items():
        if value is None:
            continue
        target = values
        *groups, last = key.split(".")
        for group in groups:
            target = target.setdefault(group, {})
        target[last] = value
    return make_design(values)


# Back-annotation of the extracted driver

def wiring_path(design_path):
    """The back-annotation file that make backannotate writes beside a design file."""
    return backannotate.beside(design_path)


def read_wiring(design_path):
    """The back-annotation beside a design file, with its path and digest, or None when there is none."""
    path = wiring_path(design_path)
    if not path.exists():
        return None
    try:
        found = backannotate.read(path)
    except backannotate.BackannotationError as error:
        raise SizingError(str(error)) from None
    return {"path": str(path), "sha256": digest(path), **found}


def digest(path):
    import hashlib

    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Record

@dataclass(frozen=True)
class Record:
    data: dict

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise SizingError(f"cannot read the sizing record {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise SizingError(f"sizing record {path} is not valid JSON: {error}") from None
        return cls.check(data)

    @classmethod
    def check(cls, data):
        if not isinstance(data, dict) or data.get("version") != RECORD_VERSION:
            raise SizingError(f"not a sizing record of version {RECORD_VERSION}")
        for key in ("c_dev_f", "c_ds_f", "c_pad_f", "network", "device"):
            if key not in data:
                raise SizingError(f"sizing record lacks {key}")
        if not isinstance(data["c_dev_f"], dict) or not data["c_dev_f"]:
            raise SizingError("c_dev_f must hold C_dev by corner")
        return cls(data)

    def c_dev(self, corner):
        """The device's own drain capacitance at a corner, for the benches that de-embed."""
        table = self.data["c_dev_f"]
        if corner not in table:
            raise SizingError(f"the sizing record has no C_dev at corner {corner}")
        return table[corner]

    def c_ds(self):
        """All fixed capacitance at the current-generator plane, for the network equations."""
        return self.data["c_ds_f"]


def impedance_pair(value):
    return [value.real, value.imag]


def terminations_table(found):
    return {"f0": impedance_pair(found.fundamental), "2f0": impedance_pair(found.second),
            "3f0": impedance_pair(found.third)}


# Acceptance on ideal elements

@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    sense: str

    @property
    def passed(self):
        if math.isnan(self.value):
            return False
        if self.sense == "below":
            return self.value < self.limit
        if self.sense == "above":
            return self.value > self.limit
        if self.sense == "at least":
            return self.value >= self.limit
        raise SizingError(f"row {self.name} has the unknown sense {self.sense!r}")


def ideal_rows(form, found, r_load):
    return [
        Row(f"{form}: |Z(2f0)| / R_load", abs(found.second) / r_load, ACCEPTANCE_SHORT, "below"),
        Row(f"{form}: |Z(3f0)| / R_load", abs(found.third) / r_load, ACCEPTANCE_OPEN, "above"),
        Row(f"{form}: |Z(f0) - R_load| / R_load", abs(found.fundamental - r_load) / r_load, ACCEPTANCE_LOAD, "below"),
        Row(f"{form}: |phase Z(f0)| (deg)", abs(network.phase(found.fundamental)), ACCEPTANCE_PHASE, "below"),
    ]


def agreement_row(name, first, second, scale, limit):
    try:
        value = ac.worst_distance(first, second, scale)[0]
    except ac.CheckError:
        value = math.nan
    return Row(name, value, limit, "below")


# Sizing steps

@functools.lru_cache(maxsize=1)
def class_f():
    """The theory's class-F point, worked out once because every width and candidate asks for it."""
    return theory.point()


def peak_current(design, r_load):
    """Greatest drain current of the class-F point that swings the drain from the knee to the supply's flat top.

    The device must carry the pulse's true peak, which is I_m only while the
    pulse stays within [0, I_m].
    """
    point = class_f()
    first = point.delta * (design["drain"]["supply"] - design["drain"]["knee"]) / r_load
    return first / point.harmonics.first * point.harmonics.greatest


def gate_peak(design):
    return design["device"]["gate_bias"] + design["device"]["gate_amplitude"]


def grid_step(design):
    return design["device"]["fingers"] * device.WIDTH_GRID


def on_grid(design, width):
    """Width rounded up to the finger grid, with a hair taken off so a width on the grid stays put."""
    step = grid_step(design)
    return max(math.ceil(width / step - 1e-9), 1) * step


class Reader:
    """Device readings on the finger grid, kept once read.

    Each ngspice run reads a chunk of CHUNK widths of the grid side by side, one
    instance per width behind its own probe, so every figure is read at the
    width itself while the candidates and the searches share the runs.
    """

    def __init__(self, design, corners, folder, jobs=1):
        self.corners = list(device.check_corners(corners, jobs))
        self.folder = Path(folder)
        self.jobs = jobs
        self.kit = design["kit"]
        self.length = design["device"]["length"]
        self.fingers = design["device"]["fingers"]
        self.gate_bias = design["device"]["gate_bias"]
        self.gate_peak = gate_peak(design)
        self.knee = design["drain"]["knee"]
        self.step = grid_step(design)
        self.least = math.ceil(device.MIN_FINGER_WIDTH * self.fingers / self.step - 1e-9)
        self.stop = sweep_stop(max(design.supplies) * (1.0 + design["budget"]["supply_rise"]))
        self.capabilities = {}
        self.outputs = {}
        self.c_devs = {}
        self.watched = None
        self.runs = 0

    def index(self, width):
        index = round(width / self.step)
        if index < self.least or abs(index * self.step - width) > 1e-6 * self.step:
            raise SizingError(f"W = {width * 1e6:.4f} um is not a width of the {self.step * 1e6:g} um grid "
                              f"from {self.least * self.step * 1e6:.2f} um")
        return index

    def chunk(self, index):
        first = index // CHUNK * CHUNK
        indices = [number for number in range(first, first + CHUNK) if number >= self.least]
        return first // CHUNK, indices, [device.Geometry(number * self.step, self.length, self.fingers)
                                         for number in indices]

    def capability(self, width, corners=None):
        """Current at the gate peak and the knee at each corner given (every corner by default), in order."""
        corners = self.corners if corners is None else list(corners)
        index = self.index(width)
        missing = [corner for corner in corners if (corner.name, index) not in self.capabilities]
        if missing:
            number, indices, geometries = self.chunk(index)

            def one(corner):
                return device.capability_batch(geometries, self.gate_peak, self.knee, corner,
                                               self.folder / "capability" / str(number) / corner.name, kit=self.kit)

            tables = device.each_corner(one, missing, self.jobs)
            self.runs += len(missing)
            for corner, table in zip(missing, tables):
                for position, key in enumerate(indices):
                    self.capabilities[(corner.name, key)] = table[position]
        return tuple(self.capabilities[(corner.name, index)] for corner in corners)

    def output(self, width, corners):
        """Output curve at the gate peak at each corner given, by corner name."""
        index = self.index(width)
        missing = [corner for corner in corners if (corner.name, index) not in self.outputs]
        if missing:
            number, indices, geometries = self.chunk(index)

            def one(corner):
                return device.output_batch(geometries, self.gate_peak, corner,
                                           self.folder / "output" / str(number) / corner.name, self.stop,
                                           SWEEP_STEP, kit=self.kit)

            tables = device.each_corner(one, missing, self.jobs)
            self.runs += len(missing)
            for corner, table in zip(missing, tables):
                for position, key in enumerate(indices):
                    self.outputs[(corner.name, key)] = table[position]
        return {corner.name: self.outputs[(corner.name, index)] for corner in corners}

    def c_dev(self, width, supply):
        """C_dev from the operating point at tt, with the drain at the supply and the gate at its bias."""
        index = self.index(width)
        key = (round(supply * 1e6), index)
        if key not in self.c_devs:
            number, indices, geometries = self.chunk(index)
            values = device.cdev_batch(geometries, supply, self.gate_bias, self.typical(),
                                       self.folder / "cdev" / f"{round(supply * 1e3)}mV_{number}", kit=self.kit)
            self.runs += 1
            for position, found in enumerate(indices):
                self.c_devs[(key[0], found)] = values[position]
        return self.c_devs[key]

    def weakest(self, width):
        """The corner with the least current at a width, read once and kept."""
        if self.watched is None:
            least = device.least_current(self.capability(width))
            self.watched = next(corner for corner in self.corners if corner.name == least.corner)
        return self.watched

    def typical(self):
        found = next((corner for corner in self.corners if corner.name == "tt"), None)
        if found is None:
            raise SizingError("the locked corners hold no tt corner to size at")
        return found


def sweep_stop(supply):
    """End of the output sweep, one step past the highest drain supply with its rise."""
    return round((math.ceil(supply / SWEEP_STEP - 1e-9) + 1) * SWEEP_STEP, 12)


def capability_at(design, reader, width, corners=None):
    """Current at the gate peak and the knee at each corner, read at the width itself."""
    return reader.capability(width, corners)


def uncapped_width(design, reader, current, start, verify=True):
    """Least width on the finger grid whose least-current corner carries the peak current.

    The search reads the corner that carried the least current at the
    design's start width. With verify, a width that carries the current there is read at
    every corner before it holds, and a weaker corner found that way is
    watched from then on; without it, the first width's weakest corner stands
    for them all, which is how the candidates are compared.
    """
    holding = None
    width = on_grid(design, start)
    watched = [reader.weakest(on_grid(design, design["device"]["start_width"]))]
    for _ in range(WIDTH_ROUNDS):
        readings = capability_at(design, reader, width, watched)
        least = readings[0]
        if verify and least.current >= current:
            readings = capability_at(design, reader, width)
            least = device.least_current(readings)
            watched = [corner for corner in reader.corners if corner.name == least.corner]
        if least.current >= current and (holding is None or width < holding[0]):
            holding = (width, readings)
        wanted = on_grid(design, width * current / least.current)

        # Stop when the search turns back to the width held, or fails one grid step below it
        below = least.current < current and round((holding[0] - width) / grid_step(design)) == 1 if holding else False
        if holding is not None and (wanted >= holding[0] or below):
            return holding
        width = wanted if wanted != width else width + grid_step(design)
    raise SizingError(f"no width carries {current * 1e3:.3f} mA at every corner after {WIDTH_ROUNDS} readings")


def corners_at(corners, res, pick, label, purpose):
    """The corners of one resistor corner at the temperature that pick chooses."""
    temperature = pick(corner.temp for corner in corners)
    chosen = [corner for corner in corners if corner.res == res and corner.temp == temperature]
    if not chosen:
        raise SizingError(f"the locked corners hold no {label} corner at {temperature:g} C to {purpose}")
    return chosen


def low_r_cold(corners):
    """The low-R corners at the coldest temperature, where the DC power peaks."""
    return corners_at(corners, "bcs", min, "low-R", "hold the DC budget at")


def high_r_hot(corners):
    """The high-R corners at the hottest temperature, where the output power is least."""
    return corners_at(corners, "wcs", max, "high-R", "estimate the output at")


def flat_top_current(supply, knee, load):
    """I_m that a flat top from the knee to the supply needs on a drain load (A)."""
    point = class_f()
    return point.delta * (supply - knee) / load / point.harmonics.first


def knee_on(curve, supply, load):
    """Knee where the output curve meets the flat-top current on the load (V)."""
    return brentq(lambda value: curve.current_at(value) - flat_top_current(supply, value, load), 0.0, supply,
                  xtol=1e-9)


def dc_power(design, reader, width, load):
    """Estimated total DC power at each low-R, cold corner with the supplies raised (W).

    The knee is where the device's output curve at the gate peak meets the
    peak current that a flat top from that knee to the raised supply needs on
    the drain's load, and the drain takes the class-F I_dc of that current.
    """
    budget = design["budget"]
    supply = design["drain"]["supply"] * (1.0 + budget["supply_rise"])
    point = class_f()
    curves = reader.output(width, low_r_cold(reader.corners))
    found = {}
    for name, curve in curves.items():
        knee = knee_on(curve, supply, load)
        found[name] = supply * point.harmonics.dc * flat_top_current(supply, knee, load) + budget["bias_power"]
    return found


def typical_c_dev(design, reader, width):
    return reader.c_dev(width, design["drain"]["supply"])


def pad_at(design, reader, width, r_load, make):
    """C_pad of the network sized with C_dev read at tt at the width, or minus infinity when none is left."""
    c_dev = typical_c_dev(design, reader, width)
    try:
        return solve(design, c_dev, r_load, make)[0].c_pad
    except network.NetworkError:
        return -math.inf


def pad_detail(design, reader, width, r_load, make, name):
    """What stops C_pad at the least width, for the message of a C_pad cap that nothing holds."""
    if name != "C_pad":
        return ""
    try:
        c_pad = solve(design, typical_c_dev(design, reader, width), r_load, make)[0].c_pad
    except network.NetworkError as error:
        return f" ({error})"
    return f" (C_pad {c_pad * 1e15:.2f} fF there)"


def largest_holding(design, low, high, holds):
    """Largest width on the grid from low to high that holds, for a test that fails from some width up."""
    step = grid_step(design)
    first, last = round(low / step), round(high / step)
    if not holds(first * step):
        return None
    while last - first > 1:
        middle = (first + last) // 2
        if holds(middle * step):
            first = middle
        else:
            last = middle
    return first * step


@dataclass(frozen=True)
class Pass:
    """One pass of the fixed point: the width for a drain load and what bounds it."""
    load: float
    current: float
    uncapped: float
    width: float
    cap: str
    readings: tuple
    dc_power: dict
    c_pad: float

    @property
    def least(self):
        return device.least_current(self.readings)


def capped_width(design, reader, load, r_load, make, start, verify=True):
    """Width for a drain load, capped by the DC budget and the least C_pad."""
    budget = design["budget"]
    current = peak_current(design, load)
    uncapped, readings = uncapped_width(design, reader, current, start, verify)

    # Cap by the DC budget and by C_pad, each the largest width that holds it
    def holds_budget(width):
        return max(dc_power(design, reader, width, load).values()) <= budget["dc_power"]

    def holds_pad(width):
        return pad_at(design, reader, width, r_load, make) >= design.least_pad()

    least_width = design["device"]["fingers"] * device.MIN_FINGER_WIDTH
    limits = {"": uncapped}
    for name, holds in (("DC budget", holds_budget), ("C_pad", holds_pad)):
        if holds(uncapped):
            continue
        found = largest_holding(design, least_width, uncapped, holds)
        if found is None:
            raise SizingError(f"no width down to {least_width * 1e6:.2f} um holds the {name} "
                              f"on a drain load of {load:.1f} ohm" + pad_detail(design, reader, least_width, r_load,
                                                                               make, name))
        limits[name] = found
    cap = min(limits, key=lambda name: (limits[name], name != ""))
    width = limits[cap]
    if width != uncapped:
        watched = [corner for corner in reader.corners if corner.name in {reading.corner for reading in readings}]
        readings = capability_at(design, reader, width, None if verify else watched)
    return Pass(load, current, uncapped, width, cap, tuple(readings), dc_power(design, reader, width, load),
                pad_at(design, reader, width, r_load, make))


def fixed_point(evaluate, start, passes=MAX_PASSES, tolerance=LOAD_SETTLED):
    """Repeat evaluate(load), which gives a pass and the load found, until the two agree.

    A pass settles when its width equals the previous pass's and the load
    found lies within the tolerance of the load it was sized for; the last
    pass is returned with the count. Fails after the given number of passes.
    """
    load, previous, history = start, None, []
    for count in range(1, passes + 1):
        state, found = evaluate(load)
        history.append(f"{load:.1f} to {found:.1f} ohm at {state.width * 1e6:.2f} um")
        if previous is not None and state.width == previous.width and abs(found - load) <= tolerance * load:
            return state, count
        previous, load = state, found
    raise SizingError(f"the width and the drain's load did not settle in {passes} passes: " + "; ".join(history))


def read_capacitance(design, reader, width):
    say(f"size: C_dev at {len(reader.corners)} corners, W = {width * 1e6:.2f} um")
    return device.read_corners(design.geometry(width), design["drain"]["supply"], design["device"]["gate_bias"],
                               reader.corners, reader.folder / "final" / "cdev", design["f0"], jobs=reader.jobs,
                               kit=design["kit"])


def coil_maker(design, process):
    """Coils synthesised from the spiral model, one geometry per inductance asked for."""
    f0 = design["f0"]
    largest = design["spirals"]["largest_outer"]
    least = design["spirals"]["resonance_margin"] * 3.0 * f0
    made = {}

    def make(role, inductance):
        key = round(inductance * 1e16)
        if key not in made:
            made[key] = spiral.synthesise(inductance, f0, process, largest, least)
        choice = made[key]
        return coil_of(choice.model, choice.shape)

    return make


def coil_of(lumped, shape, temperature=spiral.NOMINAL_TEMPERATURE):
    """The network's view of a spiral model at a temperature, ladder and all."""
    rise = temperature - spiral.NOMINAL_TEMPERATURE
    ladder = tuple((branch.resistance * (1.0 + branch.coefficient * rise),
                    branch.inductance * (1.0 + branch.coefficient * rise)) for branch in lumped.branches)
    return network.Coil(lumped.working_inductance, lumped.dc_resistance(temperature), lumped.across, lumped.end,
                        shape, ladder, lumped.series_inductance)


def solve(design, c_dev, r_load, make, c2=None):
    """Re-solved network at one R_load with the spirals in the loop, and its MIM corners."""
    c2 = design["c2"] if c2 is None else c2
    sized = network.resolve(design["f0"], design["drain"]["c_ds"], c2, r_load, c_dev, design.nodes(),
                            section=design["section"], centre=design["drain"]["centre"], make=make,
                            couplings=design.couplings())
    return sized, network.mim_corners(sized.elements, design["f0"])


def least_ratio_at(design, c_dev, r_load, make, c2=None):
    """Least 2f0 path ratio over the MIM corners, or None with the reason when no network is found."""
    return judged(design, c_dev, r_load, make, c2)[:2]


def judged(design, c_dev, r_load, make, c2=None):
    """Least 2f0 ratio, the reason when there is no network, and the share of f0 power at the output."""
    try:
        sized, corners = solve(design, c_dev, r_load, make, c2)
    except (network.NetworkError, spiral.SpiralError) as error:
        return None, str(error), None
    return network.least_ratio(corners).ratio, "", network.delivered(sized.elements, design["f0"])


def meets(design, c_dev, make, c2):
    for r_load in design.candidates:
        ratio = least_ratio_at(design, c_dev, r_load, make, c2)[0]
        if network.within_bound(ratio):
            return True
    return False


def largest_c2(design, c_dev, make):
    """Largest C2 on a 1 fF grid below the design's for which some candidate meets the bound.

    The ratio does not fall steadily with C2 once the spirals are made, so the
    grid is walked down in 5 fF steps and the last step is refined by 1 fF.
    """
    c2 = design["c2"]
    upper = c2
    while c2 - C2_COARSE >= C2_FLOOR:
        c2 = round((c2 - C2_COARSE) / C2_STEP) * C2_STEP
        if meets(design, c_dev, make, c2):
            found = c2
            for finer in range(1, round(C2_COARSE / C2_STEP)):
                trial = round((c2 + finer * C2_STEP) / C2_STEP) * C2_STEP
                if trial >= upper or not meets(design, c_dev, make, trial):
                    break
                found = trial
            return found
        upper = c2
    return None


# Candidate pairs of drain supply and R_load

@dataclass
class Candidate:
    """One drain supply and R_load, sized, estimated and, when it lost, why."""
    supply: float
    r_load: float
    chosen: Pass = None
    passes: int = 0
    sized: object = None
    mim: list = None
    ratio: float = None
    dc_power: float = None
    estimate: dict = None
    output: float = None
    worst: str = ""
    reason: str = ""
    rank: int = None

    @property
    def output_dbm(self):
        return None if self.output is None else 10.0 * math.log10(self.output / 1e-3)


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def output_estimate(pair, reader, process, sized, width):
    """The drain's f0 power into its own load times the share that reaches 50 ohm, at each high-R hot corner.

    The drain swings as the class-F flat top from the knee, where the output
    curve at the gate peak meets the current that the swing needs on the
    drain's load at that corner, to the supply.
    """
    supply = pair["drain"]["supply"]
    delta = class_f().delta
    corners = high_r_hot(reader.corners)
    curves = reader.output(width, corners)
    found = {}
    for corner in corners:
        elements = corner_network(sized, pair, process, corner)
        load = network.impedance(elements, pair["f0"]).real
        knee = knee_on(curves[corner.name], supply, load)
        drain_power = (delta * (supply - knee)) ** 2 / (2.0 * load)
        share = network.delivered(elements, pair["f0"])
        found[corner.name] = {"drain_load_ohm": load, "knee_v": knee, "drain_power_w": drain_power,
                              "delivered": share, "output_w": drain_power * share}
    return found


def evaluate_candidate(design, reader, process, make, supply, r_load, verify=False):
    """Size one pair on the drain's own load and estimate its worst-corner output; a lost pair keeps its reason."""
    pair = design.pair(supply, r_load)
    found = Candidate(supply, r_load)
    start = [design["device"]["start_width"]]

    def evaluate(load):
        step = capped_width(pair, reader, load, r_load, make, start[0], verify)
        start[0] = step.uncapped
        sized = solve(pair, typical_c_dev(pair, reader, step.width), r_load, make)[0]
        return step, network.impedance(sized.elements, pair["f0"]).real

    try:
        found.chosen, found.passes = fixed_point(evaluate, r_load)
        found.sized, found.mim = solve(pair, typical_c_dev(pair, reader, found.chosen.width), r_load, make)
    except SizingError as error:
        text = str(error)
        found.reason = ("over the DC budget: " if "DC budget" in text else "") + text
        return found
    except (network.NetworkError, spiral.SpiralError) as error:
        found.reason = f"no network: {error}"
        return found
    found.dc_power = max(found.chosen.dc_power.values())
    least = network.least_ratio(found.mim)
    found.ratio = least.ratio

    # Refuse a pair that misses the 2f0 bound or a row of its sized network, judged on the model
    if not network.within_bound(found.ratio):
        found.reason = (f"2f0 bound: least ratio {found.ratio:.2f} at C x {least.scale:g} with every spiral's "
                        f"L x {least.inductance:g}, under {network.RATIO_BOUND:g}")
        return found
    terminations = network.terminations(found.sized.elements, pair["f0"])
    missed = [row for row in termination_rows(terminations, r_load, found.chosen.load) if not row.passed]
    if missed:
        found.reason = f"sized-network row: {missed[0].name} is {missed[0].value:.3g}"
        return found
    if found.dc_power > design["budget"]["dc_power"]:
        found.reason = f"over the DC budget: {found.dc_power * 1e6:.0f} uW"
        return found

    # Score by the least output power over the high-R hot corners
    found.estimate = output_estimate(pair, reader, process, found.sized, found.chosen.width)
    found.worst = min(found.estimate, key=lambda name: (found.estimate[name]["output_w"], name))
    found.output = found.estimate[found.worst]["output_w"]

    # Refuse a width that leaves too little output once the estimate's measured optimism is taken off
    short = output_short(design, dbm(found.output))
    if short:
        capped = f", capped by the {found.chosen.cap}" if found.chosen.cap else ""
        found.reason = (f"output: {dbm(found.output):.2f} dBm estimated at {found.worst} with W = "
                        f"{found.chosen.width * 1e6:.2f} um{capped}, {short}")
    return found


def output_short(design, estimate_dbm):
    """Why an estimated worst-corner output is too little once its measured optimism is off, or ''."""
    floor, optimism = design["output"]["floor_dbm"], design["output"]["optimism_db"]
    kept = estimate_dbm - optimism
    if kept < floor:
        return f"{kept:.2f} dBm less the estimate's {optimism:g} dB of measured optimism, under {floor:g} dBm"
    return ""


def ranked(candidates, tie=TIE_DB):
    """Standing candidates, best first: the greater worst-corner output, and the lower DC power on a tie.

    Output powers are compared in steps of the tie, so the order never
    depends on the order in which the candidates were given.
    """
    standing = [candidate for candidate in candidates if not candidate.reason]

    def key(candidate):
        return (-round(candidate.output_dbm / tie), candidate.dc_power, candidate.supply, candidate.r_load)

    order = sorted(standing, key=key)
    for rank, candidate in enumerate(order, 1):
        candidate.rank = rank
    return order


def why_won(order, tie=TIE_DB):
    """One sentence on why the first of the ranked candidates won."""
    first = order[0]
    if len(order) == 1:
        return "it is the only pair that stands"
    second = order[1]
    if round(first.output_dbm / tie) == round(second.output_dbm / tie):
        return (f"it ties with {second.supply:g} V, {second.r_load:g} ohm at {first.output_dbm:.2f} dBm and draws "
                f"{(second.dc_power - first.dc_power) * 1e6:.0f} uW less")
    return (f"its worst-corner output is {first.output_dbm - second.output_dbm:.2f} dB above the next, "
            f"{second.supply:g} V, {second.r_load:g} ohm")


def candidate_row(candidate):
    row = {"supply_v": candidate.supply, "r_load_ohm": candidate.r_load, "rank": candidate.rank,
           "leading": candidate.rank is not None and candidate.rank <= LEADING, "lost": candidate.reason}
    if candidate.chosen is not None:
        row.update({"width_m": candidate.chosen.width, "cap": candidate.chosen.cap or "none",
                    "c_pad_f": candidate.sized.c_pad if candidate.sized is not None else candidate.chosen.c_pad,
                    "dc_power_w": max(candidate.chosen.dc_power.values()), "passes": candidate.passes})
    if candidate.ratio is not None:
        row["ratio_2f0_least"] = candidate.ratio
    if candidate.estimate is not None:
        row.update({"output_dbm": candidate.output_dbm, "worst_corner": candidate.worst,
                    "estimate": candidate.estimate})
    return row


def termination_rows(found, r_load, sized_for):
    return [
        Row("sized: |Re Z(f0) - load sized for| / load sized for", abs(found.fundamental.real - sized_for) / sized_for,
            DRAIN_LOAD_LIMIT, "below"),
        Row("sized: |phase Z(f0)| (deg)", abs(network.phase(found.fundamental)), TERMINATION_PHASE_F0, "below"),
        Row("sized: |Z(2f0)| / R_load", abs(found.second) / r_load, TERMINATION_SHORT, "below"),
        Row("sized: |Z(3f0)| / R_load", abs(found.third) / r_load, TERMINATION_OPEN, "at least"),
        Row("sized: |phase Z(3f0)| (deg)", abs(network.phase(found.third)), TERMINATION_PHASE_3F0, "below"),
    ]


def third_efficiency(design, load, third):
    """Drain efficiency of the theory's class-F point with the third harmonic on |Z(3f0)| and the knee."""
    point = class_f()
    ratio = 0.0 if math.isinf(abs(third)) else 0.5 * load * theory.CLASS_F_K3 / abs(third)
    # Take the point even where its pulse leaves [0, I_m], because the efficiency is a ratio in which I_m cancels
    harmonics = theory.current_harmonics(theory.CLASS_B_BETA, ratio)
    return theory.drain_efficiency(point.delta, harmonics, design["drain"]["knee"] / design["drain"]["supply"])


CAP_SCALES = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def corner_network(sized, design, process, corner):
    """The sized network with every spiral at the corner's sheet resistance and temperature and the MIMs moved."""
    params = dict(corner.params)
    if "rsh_tm2" not in params or "rsh_tm1" not in params:
        raise SizingError(f"corner {corner.name} gives no rsh_tm2 and rsh_tm1 for the spirals")
    if corner.cap not in CAP_SCALES:
        raise SizingError(f"corner {corner.name} has the unknown capacitor corner {corner.cap}")
    coils = {}
    for name, (first, second, coil) in sized.coils.items():
        lumped = spiral.model(coil.shape, process, sized.f0, params["rsh_tm2"], params["rsh_tm1"])
        coils[name] = (first, second, coil_of(lumped, coil.shape, corner.temp))
    return network.scaled(network.with_coils(sized, coils), CAP_SCALES[corner.cap])


def spiral_entry(coil, design, process):
    """Geometry and figures of one synthesised spiral, with its Q against the target."""
    f0 = design["f0"]
    lumped = spiral.model(coil.shape, process, f0)
    quality = lumped.quality(f0)
    target = design["spirals"]["q_target"]
    least = design["spirals"]["resonance_margin"] * 3.0 * f0
    try:
        whole = spiral.synthesise(lumped.inductance, f0, process, BLOCK_SIDE, least).quality
    except spiral.SpiralError:
        whole = None
    return {
        **{f"{key}_m" if key != "nr_r" else key: value for key, value in coil.shape.parameters().items()},
        "outer_m": coil.shape.outer * 1e-6,
        "inductance_h": lumped.inductance,
        "resistance_ohm": lumped.resistance(f0),
        "resistance_dc_ohm": lumped.dc_resistance(),
        "resistance_2f0_ohm": lumped.resistance(2 * f0),
        "resistance_3f0_ohm": lumped.resistance(3 * f0),
        "across_f": lumped.across,
        "end_f": lumped.end,
        "q_f0": quality,
        "self_resonance_hz": lumped.self_resonance(),
        "q_target": target,
        "q_shortfall": max(0.0, target - quality),
        "q_block_side": whole,
    }


@dataclass(frozen=True)
class Result:
    record: dict
    rows: list
    refused: str


def size(design, corners, folder, jobs=1, stabiliser=None, clamp=None):
    """Size the driver's network; returns the record, the acceptance rows and any refusal.

    stabiliser and clamp, from the choice file, give the gate shunt and the off-state clamp that make
    choose sized; without them both keep the plan's starting values.
    """
    gate = dict(GATE_NETWORK)
    if stabiliser is not None:
        gate.update(r_shunt=float(stabiliser["r_shunt_ohm"]), c_shunt=float(stabiliser["c_shunt_f"]))
    sized_by = "make choose" if clamp is not None else "none, the plan's starting values"
    clamp = dict(CLAMP if clamp is None else clamp)
    folder = Path(folder)
    spice.kit_root(design["kit"])
    for supply in design.supplies:
        device.check_supply(supply, design["kit"])
    process = spiral.kit_process(design["kit"])
    make = coil_maker(design, process)
    f0, c2, c_ds = design["f0"], design["c2"], design["drain"]["c_ds"]
    reader = Reader(design, corners, folder, jobs)

    # Size and estimate every pair of drain supply and R_load
    candidates = []
    for supply in design.supplies:
        for r_load in design.candidates:
            found = evaluate_candidate(design, reader, process, make, supply, r_load)
            candidates.append(found)
            outcome = found.reason or (f"W = {found.chosen.width * 1e6:.2f} um, {found.output_dbm:.2f} dBm at "
                                       f"{found.worst}, {found.dc_power * 1e6:.0f} uW")
            say(f"size: {supply:g} V, {r_load:g} ohm: {outcome}")
    order = ranked(candidates)
    table = [candidate_row(candidate) for candidate in candidates]
    if not order:
        refusal = "no pair of drain supply and R_load stands"
        lost = [candidate for candidate in candidates if candidate.reason]
        if all(candidate.reason.startswith("2f0 bound") for candidate in lost):
            say("size: searching the largest C2 that meets the bound")
            c_dev = typical_c_dev(design.pair(lost[0].supply, lost[0].r_load), reader, lost[0].chosen.width)
            largest = largest_c2(design, c_dev, make)
            named = (f"the largest C2 that meets it is {largest * 1e15:.0f} fF" if largest
                     else f"no C2 down to {C2_FLOOR * 1e15:.0f} fF meets it")
            refusal = (f"no R_load candidate keeps the 2f0 path at {network.RATIO_BOUND:g} times Block 1 over the "
                       f"MIM corners and every spiral's inductance 5 % low and high with C2 = {c2 * 1e15:.1f} fF; "
                       f"{named}")
        return Result({"candidates": table}, [], refusal)

    # Size the winner again with every width read at every corner, and C_dev read again at every corner
    first = order[0]
    winner = evaluate_candidate(design, reader, process, make, first.supply, first.r_load, verify=True)
    if winner.reason:
        return Result({"candidates": table}, [], f"{first.supply:g} V and {first.r_load:g} ohm led on the estimate "
                      f"but lost when every corner was read: {winner.reason}")
    winner.rank = first.rank
    table[candidates.index(first)] = candidate_row(winner)
    order[0] = winner
    design = design.pair(winner.supply, winner.r_load)
    r_load, chosen, passes = winner.r_load, winner.chosen, winner.passes
    width = chosen.width
    say(f"size: {winner.supply:g} V and {r_load:g} ohm lead ({why_won(order)}); {reader.runs} table runs")
    readings = read_capacitance(design, reader, width)
    c_dev = next(reading.c_dev for reading in readings if reading.corner == "tt")

    sized, mim = solve(design, c_dev, r_load, make)

    # Move the drain's f0 resonance with a scaled L3, C_pad held as solved
    l3_scale = design["drain"]["l3_scales"][0]
    if l3_scale != 1.0:
        say(f"size: L3 x {l3_scale:g} with C_pad held at {sized.c_pad * 1e15:.2f} fF")
        try:
            sized = network.drain_shifted(sized, make("L3", sized.values.l3 * l3_scale))
        except (network.NetworkError, spiral.SpiralError) as error:
            return Result({"candidates": table}, [], f"L3 x {l3_scale:g} gives no spiral: {error}")
        mim = network.mim_corners(sized.elements, f0)
    least = network.least_ratio(mim)
    if not network.within_bound(least.ratio):
        return Result({"candidates": table}, [], f"with C_dev re-read at W = {width * 1e6:.2f} um the "
                      f"least 2f0 ratio is {least.ratio:.2f} at C x {least.scale:g} with every spiral's L x "
                      f"{least.inductance:g}, under {network.RATIO_BOUND:g}")

    # Check both ideal forms in ngspice and scikit-rf
    rows = []
    ideal = {}
    for form in network.FORMS:
        say(f"size: AC check of the {form} form on ideal elements")
        elements = network.ideal_network(form, f0, c_ds, c2, r_load)[1]
        found = ac.ngspice_terminations(elements, f0, folder / f"ac_{form}", kit=design["kit"], name=form)
        second = ac.skrf_terminations(elements, f0)
        rows += ideal_rows(form, found, r_load)
        rows.append(agreement_row(f"{form}: scikit-rf against ngspice", found, second, r_load, ac.AGREEMENT_LIMIT))
        ideal[form] = found

    # Check the re-solve with the spirals' capacitances, lossless, against the ideal form
    say("size: AC check of the re-solve with node capacitances, lossless")
    coils = sized.coils
    ends = {name: coil.end for name, (_, _, coil) in coils.items()}
    wiring = design.nodes()
    held = network.Nodes(
        drain=wiring.drain + ends["L1"] + ends["L2"] + ends["L3"], block1=wiring.block1 + ends["L1"],
        tank=wiring.tank + ends["L2"], overlap=coils["L2"][2].across, load=wiring.load + ends["LM"],
        output=wiring.output + (ends["LM"] if design["section"] == "lowpass" else 0.0),
    )
    lossless = network.resolve(f0, c_ds, c2, r_load, c_dev, held, math.inf, design["section"])
    found = ac.ngspice_terminations(lossless.elements, f0, folder / "ac_resolve", kit=design["kit"], name="resolve")
    rows.append(agreement_row("re-solve against the ideal drain-fed form", found, ideal["drain-fed"], r_load,
                              RESOLVE_LIMIT))

    # Run the sized network with the spiral subcircuits; scikit-rf has no coupled inductors, so a
    # coupled network is held to the network's own nodal solve instead
    say("size: AC check of the sized network with the spiral subcircuits")
    final = ac.ngspice_terminations(sized.elements, f0, folder / "ac_sized", kit=design["kit"], name="sized",
                                    coils=coils)
    if sized.couplings:
        second = network.terminations(sized.elements, f0)
        rows.append(agreement_row("sized: the network's own solve with the spiral couplings against ngspice "
                                  "subcircuits", final, second, r_load, ac.AGREEMENT_LIMIT))
    else:
        second = ac.skrf_terminations(sized.elements, f0)
        rows.append(agreement_row("sized: scikit-rf model against ngspice subcircuits", final, second, r_load,
                                  ac.AGREEMENT_LIMIT))
    rows += termination_rows(final, r_load, chosen.load)

    record = make_record(design, process, corners, readings, chosen, passes, sized, mim, table, final, second,
                         rows, gate, clamp)
    record["network"]["l3_scale"] = l3_scale
    record["clamp"] = {"sized_by": sized_by, **clamp}
    record["stabiliser"] = ({"sized_by": "make choose", **stabiliser} if stabiliser is not None else
                            {"sized_by": "none, the plan's starting values", "r_shunt_ohm": gate["r_shunt"],
                             "c_shunt_f": gate["c_shunt"]})
    say("size: source EMF from the gate network at f0 and tt")
    record["drive"] = source_emf(design, corners, folder / "drive", width, gate, clamp)
    record["choice"] = {"supply_v": winner.supply, "r_load_ohm": winner.r_load, "why": why_won(order),
                        "output_dbm": winner.output_dbm, "worst_corner": winner.worst,
                        "dc_power_w": winner.dc_power}
    return Result(record, rows, "")


DRIVE_DECK = """* Gate network of classf_core at f0
{header}
Vsource source 0 dc 0 ac 1
Rsource source rf_in {r_source}
Ccouple rf_in coupled {c_couple}
Rstab coupled gate {r_stab}
Rshunt gate shunt {r_shunt}
Cshunt shunt 0 {c_shunt}
Rfeed gate bias {r_feed}
Vbias bias 0 dc {gate_bias}
Vdrain drain 0 dc {supply}
{instance}
XCLAMP gate 0 0 0 sg13_lv_nmos w={clamp_width}u l={length}u ng={clamp_fingers}
Cgate_wiring gate 0 {gate_wiring}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let gain = vm(gate)
print gain
.endc
.end
"""


def source_emf(design, corners, folder, width, network=None, clamp=None):
    """EMF behind 50 ohm that gives the sizing's gate amplitude at f0 and tt, from an AC run of the gate network.

    The replica node and the drain are held at their DC levels, which are AC
    grounds at f0 (the replica node is decoupled by C_bias, the drain by the
    network's resonance and the bypass). The off-state clamp sits on the gate
    with its own gate at VSS, as it does with EN high.
    """
    network = network or GATE_NETWORK
    clamp = clamp or CLAMP
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise SizingError("the locked corners hold no tt corner to set the drive at")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fields = {key: device.spice_number(number) for key, number in network.items()}
    (folder / "drive.sp").write_text(DRIVE_DECK.format(
        header=typical.header(design["kit"]), r_source=device.spice_number(SOURCE_RESISTANCE),
        gate_bias=device.spice_number(design["device"]["gate_bias"]),
        supply=device.spice_number(design["drain"]["supply"]), frequency=device.spice_number(design["f0"]),
        instance=design.geometry(width).instance().replace(" d g s 0 ", " drain gate 0 0 "),
        clamp_width=device.spice_number(clamp["clamp_width"] * 1e6),
        length=device.spice_number(design["device"]["length"] * 1e6), clamp_fingers=clamp["clamp_fingers"],
        gate_wiring=device.spice_number(max(design.gate_wiring(), 1e-21)), **fields))
    values = device.parse_printed(spice.run(folder / "drive.sp", folder, kit=design["kit"]))
    gain = values.get("gain")
    if gain is None or not math.isfinite(gain) or not 0.0 < gain < 1.0:
        raise SizingError(f"the gate network's gain at f0 reads {gain!r}, not a fraction of the EMF")
    emf = design["device"]["gate_amplitude"] / gain
    available = emf ** 2 / (8.0 * SOURCE_RESISTANCE)
    return {"emf_v": emf, "gate_gain": gain, "gate_amplitude_v": design["device"]["gate_amplitude"],
            "gate_wiring_f": design.gate_wiring(),
            "source_ohm": SOURCE_RESISTANCE, "available_w": available, "available_dbm": dbm(available),
            "corner": typical.name}


def device_entry(design, readings, chosen, passes):
    """The main device, its sizing corner, its caps and the swing it reaches."""
    least = chosen.least
    reached = min(least.current, chosen.current) / chosen.current
    point = class_f()
    flat_top = point.delta * (design["drain"]["supply"] - design["drain"]["knee"])
    return {
        "width_m": chosen.width,
        "length_m": design["device"]["length"],
        "fingers": design["device"]["fingers"],
        "drain_bias_v": design["drain"]["supply"],
        "gate_bias_v": design["device"]["gate_bias"],
        "gate_peak_v": gate_peak(design),
        "knee_v": design["drain"]["knee"],
        "peak_current_a": chosen.current,
        "sizing_corner": least.corner,
        "capability_a": least.current,
        "capability_by_corner_a": {reading.corner: reading.current for reading in chosen.readings},
        "uncapped_width_m": chosen.uncapped,
        "cap": chosen.cap or "none",
        "flat_top_v": flat_top,
        "swing_v": reached * flat_top,
        "swing_shortfall": 1.0 - reached,
        "dc_power_estimate_w": chosen.dc_power,
        "dc_budget_w": design["budget"]["dc_power"],
        "c_pad_least_f": design.least_pad(),
        "passes": passes,
        "quiescent_a": {reading.corner: reading.drain_current for reading in readings},
    }


def make_record(design, process, corners, readings, chosen, passes, sized, mim, candidates, final, second, rows,
                gate=None, clamp=None):
    nodes = design.nodes()
    values, section = sized.values, sized.section
    spirals = {name: spiral_entry(coil, design, process) for name, (_, _, coil) in sized.coils.items()}
    drain_load = final.fundamental.real

    # Count L3's own across capacitance too, because its far end is at AC ground
    drain_ends = sum(sized.coils[name][2].end for name in ("L1", "L2", "L3")) + sized.coils["L3"][2].across

    # Figures at the MIM corners, printed but not held to the rows
    at_mim = []
    for corner in mim:
        moved = network.spirals_scaled(network.scaled(sized.elements, corner.scale), corner.inductance)
        found = network.terminations(moved, sized.f0)
        at_mim.append({
            "scale": corner.scale, "inductance_scale": corner.inductance, "z_f0_real_ohm": corner.fundamental.real,
            "z_f0_phase_deg": network.phase(corner.fundamental), "ratio_2f0": corner.ratio,
            "z_2f0_ohm": abs(found.second), "z_3f0_ohm": abs(found.third),
            "efficiency_theory": third_efficiency(design, corner.fundamental.real, found.third),
            "delivered": network.delivered(moved, sized.f0),
        })

    # Drain load and delivered power with the spirals at every locked corner
    by_corner = {}
    for corner in corners:
        elements = corner_network(sized, design, process, corner)
        by_corner[corner.name] = {"drain_load_ohm": network.impedance(elements, sized.f0).real,
                                  "delivered": network.delivered(elements, sized.f0)}
    return {
        "about": ABOUT,
        "version": RECORD_VERSION,
        "name": design["name"],
        "kit": design["kit"],
        "design": design.values,
        "f0_hz": sized.f0,
        "device": device_entry(design, readings, chosen, passes),
        "c_dev_f": {reading.corner: reading.c_dev for reading in readings},
        "c_dev_ac_f": {reading.corner: reading.c_dev_ac for reading in readings},
        "c_ds_f": sized.c_ds,
        "c_ds_built_f": sized.c_ds_built,
        "c_spiral_f": drain_ends,
        "c_wire_f": nodes.drain,
        "c_pad_f": sized.c_pad,
        "c2_f": sized.c2,
        "supply_v": design["drain"]["supply"],
        "r_load_ohm": sized.r_load,
        "drain_load_ohm": drain_load,
        "sized_for_ohm": chosen.load,
        "efficiency_theory": third_efficiency(design, drain_load, final.third),
        "nodes_f": {name: getattr(nodes, name) for name in ("drain", "block1", "tank", "overlap", "load", "output",
                                                            "drain_block1", "tank_load", "load_output")},
        "wiring": (dict(design.backannotation) if design.backannotation is not None
                   else {"source": "the design file's [wiring] estimate"}),
        "closed_form": {"l1_h": sized.closed.l1, "c1_f": sized.closed.c1, "l2_h": sized.closed.l2,
                        "c2_f": sized.closed.c2, "c3_f": sized.closed.c3, "l3_h": sized.closed.l3},
        "network": {
            "l1_h": values.l1, "c1_f": values.c1, "l2_h": values.l2, "c2_f": values.c2, "c3_f": values.c3,
            "l3_h": values.l3, "centred": design["drain"]["centre"], "section": section.form,
            "lm_h": section.inductance,
            "cl_f": section.capacitance,
        },
        "spirals": spirals,
        "spirals_area_m2": sum(entry["outer_m"] ** 2 for entry in spirals.values()),
        "terminations": {"ngspice": terminations_table(final), "second": terminations_table(second),
                         "second_by": ("the network's own solve with the spiral couplings" if sized.couplings
                                       else "scikit-rf")},
        "couplings": {"k": {f"{first}_{second_coil}": k for first, second_coil, k in sized.couplings},
                      "against": "the series inductors, each lind less its ladder",
                      "uncoupled": terminations_table(network.terminations(
                          network.recoupled(sized, ()).elements, sized.f0))},
        "delivered": network.delivered(sized.elements, sized.f0),
        "mim_corners": at_mim,
        "locked_corners": by_corner,
        "ratio_2f0_least": network.least_ratio(mim).ratio,
        "ratio_bound": network.RATIO_BOUND,
        "candidates": candidates,
        "classf_core": {"main_width": chosen.width, "main_length": design["device"]["length"],
                        "main_fingers": design["device"]["fingers"], "replica_ratio": design["device"]["fingers"],
                        "c_pad": sized.c_pad, **(gate or GATE_NETWORK), **(clamp or CLAMP)},
        "bypass_f": BYPASS,
        "acceptance": [{"name": row.name, "value": row.value, "limit": row.limit, "sense": row.sense,
                        "passed": row.passed} for row in rows],
    }
