# Sizing record of one driver

import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gorharmonic import ac, device, network, spice, spiral, theory

RECORD_VERSION = 1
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

# A spiral given the whole of the 0.5 mm2 block
BLOCK_SIDE = 707e-6

# The 2.44 GHz driver of the plan, as designs/classf_driver.toml writes it
DEFAULT_DESIGN = {
    "name": "classf_driver",
    "kit": "ihp-sg13g2",
    "f0": 2.44e9,
    "section": "lowpass",
    "c2": 100e-15,
    "drain": {
        "supply": 0.6,
        "knee": 0.15,
        "c_ds": 300e-15,
        "r_load": 550.0,
        "r_load_candidates": [450.0, 500.0, 550.0, 600.0, 650.0],
        "centre": True,
    },
    "device": {
        "length": 0.13e-6,
        "fingers": 20,
        "gate_bias": 0.45,
        "gate_amplitude": 0.4,
        "swept_width": 40e-6,
        "sizing_corner": "ss_wcs_hot",
    },
    "spirals": {"q_target": 15.0, "largest_outer": 300e-6, "resonance_margin": 1.2},
    "wiring": {"drain": 40e-15, "block1": 0.0, "tank": 0.0, "load": 0.0, "output": 0.0},
}

SCHEMA = {
    "name": str, "kit": str, "f0": float, "section": str, "c2": float,
    "drain": {"supply": float, "knee": float, "c_ds": float, "r_load": float,
              "r_load_candidates": list, "centre": bool},
    "device": {"length": float, "fingers": int, "gate_bias": float, "gate_amplitude": float,
               "swept_width": float, "sizing_corner": str},
    "spirals": {"q_target": float, "largest_outer": float, "resonance_margin": float},
    "wiring": {"drain": float, "block1": float, "tank": float, "load": float, "output": float},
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

    def nodes(self):
        """Wiring at each node of the drain-fed network; the spirals bring their own."""
        wiring = self["wiring"]
        return network.Nodes(drain=wiring["drain"], block1=wiring["block1"], tank=wiring["tank"],
                             load=wiring["load"], output=wiring["output"])

    def geometry(self, width):
        return device.Geometry(width, self["device"]["length"], self["device"]["fingers"])


def make_design(values):
    values = checked(values, SCHEMA)
    drain, dev = values["drain"], values["device"]
    for name, value in (("f0", values["f0"]), ("c2", values["c2"]), ("drain.supply", drain["supply"]),
                        ("drain.c_ds", drain["c_ds"]), ("drain.r_load", drain["r_load"]),
                        ("device.length", dev["length"]), ("device.swept_width", dev["swept_width"]),
                        ("device.gate_amplitude", dev["gate_amplitude"]),
                        ("spirals.q_target", values["spirals"]["q_target"]),
                        ("spirals.largest_outer", values["spirals"]["largest_outer"]),
                        ("spirals.resonance_margin", values["spirals"]["resonance_margin"])):
        if value <= 0.0:
            raise SizingError(f"{name} must be above zero, got {value:g}")
    if not 0.0 <= drain["knee"] < drain["supply"]:
        raise SizingError(f"drain.knee must lie from 0 up to the supply, got {drain['knee']:g} V")
    if values["section"] not in network.SECTIONS:
        raise SizingError(f"section must be one of {', '.join(network.SECTIONS)}, got {values['section']!r}")
    candidates = drain["r_load_candidates"]
    if not candidates or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                             for value in candidates):
        raise SizingError("drain.r_load_candidates must list resistances above zero")
    for group in ("wiring",):
        for key, value in values[group].items():
            if value < 0.0:
                raise SizingError(f"{group}.{key} must not be negative, got {value:g}")
    return Design(values)


def load_design(path=None, overrides=None):
    """The embedded design, or a design file, with command-line values on top."""
    if path is None:
        values = json.loads(json.dumps(DEFAULT_DESIGN))
    else:
        try:
            values = tomllib.loads(Path(path).read_text())
        except OSError as error:
            raise SizingError(f"cannot read the design {path}: {error.strerror}") from None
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
        return self.value < self.limit if self.sense == "below" else self.value > self.limit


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

def peak_current(design, r_load):
    """I_m of the class-F point that swings the drain from the knee to the supply's flat top."""
    point = theory.point()
    first = point.delta * (design["drain"]["supply"] - design["drain"]["knee"]) / r_load
    return first / point.harmonics.first


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise SizingError(f"no corner {name} among the locked corners")


def size_device(design, corners, folder, r_load):
    dev = design["device"]
    corner = corner_named(corners, dev["sizing_corner"])
    swept = design.geometry(dev["swept_width"])
    say(f"size: DC sweep at {corner.name}, V_DS = {design['drain']['knee']:g} V")
    table = device.sweep(swept, design["drain"]["knee"], corner, folder / f"sweep_{corner.name}", kit=design["kit"])
    gate_peak = dev["gate_bias"] + dev["gate_amplitude"]
    current = peak_current(design, r_load)
    width = device.width_for(current, table, gate_peak, swept)
    return width, current, table.current_at(gate_peak) * width / dev["swept_width"], gate_peak


def read_capacitance(design, corners, folder, width, jobs):
    say(f"size: C_dev at {len(corners)} corners, W = {width * 1e6:.2f} um")
    return device.read_corners(design.geometry(width), design["drain"]["supply"], design["device"]["gate_bias"],
                               corners, folder / "cdev", design["f0"], jobs=jobs, kit=design["kit"])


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
        lumped = choice.model
        return network.Coil(lumped.inductance, lumped.resistance, lumped.across, lumped.end, choice.shape)

    return make


def solve(design, c_dev, r_load, make, c2=None):
    """Re-solved network at one R_load with the spirals in the loop, and its MIM corners."""
    c2 = design["c2"] if c2 is None else c2
    sized = network.resolve(design["f0"], design["drain"]["c_ds"], c2, r_load, c_dev, design.nodes(),
                            section=design["section"], centre=design["drain"]["centre"], make=make)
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


def choose_load(design, c_dev, make):
    """Every candidate's least 2f0 ratio, and the one nearest the design's R_load that meets the bound."""
    table = []
    for r_load in design.candidates:
        ratio, reason, delivered = judged(design, c_dev, r_load, make)
        row = {"r_load_ohm": r_load, "ratio_2f0_least": ratio, "delivered": delivered,
               "meets": network.within_bound(ratio)}
        if reason:
            row["reason"] = reason
        table.append(row)
    if all("reason" in row for row in table):
        raise network.NetworkError(f"no candidate R_load gives a network: {table[0]['reason']}")
    return nearest_meeting(table, design["drain"]["r_load"]), table


def nearest_meeting(table, nominal):
    """The candidate R_load that meets the bound nearest the design's, the lower on a tie, or None."""
    meeting = [row["r_load_ohm"] for row in table if row["meets"]]
    if not meeting:
        return None
    return min(meeting, key=lambda value: (abs(value - nominal), value))


def termination_rows(found, r_load):
    return [
        Row("sized: |phase Z(f0)| (deg)", abs(network.phase(found.fundamental)), TERMINATION_PHASE_F0, "below"),
        Row("sized: |Z(2f0)| / R_load", abs(found.second) / r_load, TERMINATION_SHORT, "below"),
        Row("sized: |phase Z(3f0)| (deg)", abs(network.phase(found.third)), TERMINATION_PHASE_3F0, "below"),
    ]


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
        "resistance_ohm": lumped.resistance,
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


def size(design, corners, folder, jobs=1):
    """Size the driver's network; returns the record, the acceptance rows and any refusal."""
    folder = Path(folder)
    spice.kit_root(design["kit"])
    process = spiral.kit_process(design["kit"])
    make = coil_maker(design, process)
    f0, c2 = design["f0"], design["c2"]
    c_ds, nominal = design["drain"]["c_ds"], design["drain"]["r_load"]

    # Width and C_dev at the design's R_load
    width, current, capability, gate_peak = size_device(design, corners, folder, nominal)
    readings = read_capacitance(design, corners, folder, width, jobs)
    c_dev = next((reading.c_dev for reading in readings if reading.corner == "tt"), None)
    if c_dev is None:
        raise SizingError("the locked corners hold no tt corner to size at")
    network.pad_capacitance(c_ds, c_dev, design.nodes())

    # Pick R_load against the 2f0 bound
    say("size: spirals and candidates against the 2f0 bound")
    r_load, candidates = choose_load(design, c_dev, make)
    if r_load is None:
        say("size: searching the largest C2 that meets the bound")
        largest = largest_c2(design, c_dev, make)
        named = (f"the largest C2 that meets it is {largest * 1e15:.0f} fF" if largest
                 else f"no C2 down to {C2_FLOOR * 1e15:.0f} fF meets it")
        refusal = (f"no R_load candidate keeps the 2f0 path at {network.RATIO_BOUND:g} times Block 1 over the "
                   f"MIM corners with C2 = {c2 * 1e15:.1f} fF; {named}")
        return Result({"candidates": candidates}, [], refusal)
    if r_load != nominal:
        width, current, capability, gate_peak = size_device(design, corners, folder, r_load)
        readings = read_capacitance(design, corners, folder, width, jobs)
        c_dev = next(reading.c_dev for reading in readings if reading.corner == "tt")

    sized, mim = solve(design, c_dev, r_load, make)
    least = network.least_ratio(mim)
    if not network.within_bound(least.ratio):
        return Result({"candidates": candidates}, [], f"with C_dev re-read at W = {width * 1e6:.2f} um the "
                      f"least 2f0 ratio is {least.ratio:.2f}, under {network.RATIO_BOUND:g}")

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

    # Run the sized network with the spiral subcircuits
    say("size: AC check of the sized network with the spiral subcircuits")
    final = ac.ngspice_terminations(sized.elements, f0, folder / "ac_sized", kit=design["kit"], name="sized",
                                    coils=coils)
    second = ac.skrf_terminations(sized.elements, f0)
    rows.append(agreement_row("sized: scikit-rf model against ngspice subcircuits", final, second, r_load,
                              ac.AGREEMENT_LIMIT))
    rows += termination_rows(final, r_load)

    record = make_record(design, process, readings, width, current, capability, gate_peak, sized, mim,
                         candidates, final, second, rows)
    return Result(record, rows, "")


def make_record(design, process, readings, width, current, capability, gate_peak, sized, mim,
                candidates, final, second, rows):
    nodes = design.nodes()
    values, section = sized.values, sized.section
    spirals = {name: spiral_entry(coil, design, process) for name, (_, _, coil) in sized.coils.items()}
    # Count L3's own across capacitance too, because its far end is at AC ground
    drain_ends = sum(sized.coils[name][2].end for name in ("L1", "L2", "L3")) + sized.coils["L3"][2].across
    return {
        "about": "sizing record written by gorharmonic size; make rebuilds it, never edit it by hand",
        "version": RECORD_VERSION,
        "name": design["name"],
        "kit": design["kit"],
        "design": design.values,
        "f0_hz": sized.f0,
        "device": {
            "width_m": width,
            "length_m": design["device"]["length"],
            "fingers": design["device"]["fingers"],
            "drain_bias_v": design["drain"]["supply"],
            "gate_bias_v": design["device"]["gate_bias"],
            "gate_peak_v": gate_peak,
            "knee_v": design["drain"]["knee"],
            "peak_current_a": current,
            "capability_a": capability,
            "sizing_corner": design["device"]["sizing_corner"],
            "quiescent_a": {reading.corner: reading.drain_current for reading in readings},
        },
        "c_dev_f": {reading.corner: reading.c_dev for reading in readings},
        "c_dev_ac_f": {reading.corner: reading.c_dev_ac for reading in readings},
        "c_ds_f": sized.c_ds,
        "c_ds_built_f": sized.c_ds_built,
        "c_spiral_f": drain_ends,
        "c_wire_f": design["wiring"]["drain"],
        "c_pad_f": sized.c_pad,
        "c2_f": sized.c2,
        "r_load_ohm": sized.r_load,
        "nodes_f": {name: getattr(nodes, name) for name in ("drain", "block1", "tank", "overlap", "load", "output")},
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
        "terminations": {"ngspice": terminations_table(final), "skrf": terminations_table(second)},
        "delivered": network.delivered(sized.elements, sized.f0),
        "mim_corners": [
            {"scale": corner.scale, "z_f0_real_ohm": corner.fundamental.real,
             "z_f0_phase_deg": network.phase(corner.fundamental), "ratio_2f0": corner.ratio,
             "delivered": network.delivered(network.scaled(sized.elements, corner.scale), sized.f0)}
            for corner in mim
        ],
        "ratio_2f0_least": network.least_ratio(mim).ratio,
        "ratio_bound": network.RATIO_BOUND,
        "candidates": candidates,
        "acceptance": [{"name": row.name, "value": row.value, "limit": row.limit, "sense": row.sense,
                        "passed": row.passed} for row in rows],
    }
