# Class-F driver generator

import argparse
import json
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams
from ihp_hdl21.primitives import CAP_CMIM

from classf_core import CoreParams, build as build_core
from kit_geometry import cmim_side
from spirals import Inductor, drawn, inductor_params, spiral

PORTS = ("RF_IN", "RF_OUT", "VDD_PA", "VDD", "EN", "VSS")

# Largest capacitance drawn as one cap_cmim; a larger one is split into equal instances
MIM_LARGEST = 8e-12


class RecordError(ValueError):
    pass


def value(table, key, where):
    if key not in table:
        raise RecordError(f"the sizing record lacks {where}.{key}")
    found = table[key]
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not found > 0:
        raise RecordError(f"{where}.{key} = {found!r} is not a positive number")
    return float(found)


def capacitors(name, farads):
    """Equal cap_cmim instances for one capacitance, each drawn on the grid."""
    count = 1
    while farads / count > MIM_LARGEST:
        count += 1
    side, actual = cmim_side(farads / count)
    return [{"name": name if count == 1 else f"{name}_{index}", "w": round(side * 1e6, 4),
             "farads": actual} for index in range(count)]


def plan(record):
    """Every element of the driver outside the core, from the sizing record."""
    for key in ("network", "spirals", "classf_core", "f0_hz", "bypass_f"):
        if key not in record:
            raise RecordError(f"the sizing record lacks {key}; size the driver first")
    network = record["network"]
    section = network.get("section")
    if section not in ("lowpass", "highpass"):
        raise RecordError(f"network.section = {section!r} is neither lowpass nor highpass")

    # Place each spiral between its nodes, p end first
    ends = {"L1": ("DRAIN", "b1"), "L2": ("DRAIN", "tank"), "L3": ("DRAIN", "VDD_PA"),
            "LM": ("load", "RF_OUT") if section == "lowpass" else ("load", "VSS")}
    spirals = {}
    for role, (first, second) in ends.items():
        try:
            geometry = drawn.spiral(role, record)
        except drawn.DrawnError as error:
            raise RecordError(str(error)) from None
        spirals[role] = {"p": first, "m": second, "w_m": value(geometry, "w_m", f"spirals.{role}"),
                         "s_m": value(geometry, "s_m", f"spirals.{role}"),
                         "d_m": value(geometry, "d_m", f"spirals.{role}"), "nr_r": int(geometry["nr_r"])}

    # Place the network's MIMs and the supply bypass
    nodes = {"c1": ("b1", "VSS"), "c2": ("DRAIN", "tank"), "c3": ("tank", "load"),
             "cl": ("load", "VSS") if section == "lowpass" else ("load", "RF_OUT"), "bypass": ("VDD_PA", "VSS")}
    farads = {"c1": value(network, "c1_f", "network"), "c2": value(network, "c2_f", "network"),
              "c3": value(network, "c3_f", "network"), "cl": value(network, "cl_f", "network"),
              "bypass": value(record, "bypass_f", "record")}
    mims = {}
    for name, (first, second) in nodes.items():
        for part in capacitors(name, farads[name]):
            mims[part["name"]] = {**part, "p": first, "n": second}
    return {"f0_hz": value(record, "f0_hz", "record"), "spirals": spirals, "mims": mims}


def build(record):
    layout = plan(record)
    core, _ = build_core(CoreParams(**record["classf_core"]))
    driver = h.Module(name="classf_driver")
    ports = {name: driver.add(h.Port(name=name)) for name in PORTS}
    signals = {name: driver.add(h.Signal(name=name)) for name in ("DRAIN", "b1", "tank", "load")}
    nets = {**ports, **signals}

    # Core with the main device, its bias and C_pad
    driver.add(core(RF_IN=nets["RF_IN"], DRAIN=nets["DRAIN"], VDD=nets["VDD"], EN=nets["EN"], VSS=nets["VSS"]),
               name="core")

    # Spirals over their shields
    for role, coil in layout["spirals"].items():
        try:
            params = inductor_params(coil["w_m"], coil["s_m"], coil["d_m"], coil["nr_r"])
        except spiral.SpiralError as error:
            raise RecordError(f"spirals.{role}: {error}") from None
        driver.add(Inductor(params)(p=nets[coil["p"]], m=nets[coil["m"]], sub=nets["VSS"]), name=role.lower())

    # Network capacitors and the supply bypass
    for name, mim in layout["mims"].items():
        device = CAP_CMIM(IhpCapParams(w=mim["w"] * µ, l=mim["w"] * µ))
        driver.add(device(p=nets[mim["p"]], n=nets[mim["n"]]), name=name)
    return driver, layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the classf_driver netlist and its element plan")
    parser.add_argument("--record", default="build/sizing/classf_driver.json", help="sizing record")
    parser.add_argument("--out", default="build/classf_driver", help="output folder")
    args = parser.parse_args(argv)

    try:
        record = json.loads(Path(args.record).read_text())
        if not isinstance(record, dict):
            raise RecordError(f"{args.record} is not a sizing record")
        driver, layout = build(record)
    except (OSError, json.JSONDecodeError, RecordError) as error:
        print(f"classf_driver: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "classf_driver.spice", "w") as netlist:
        h.netlist(driver, netlist, fmt="spice")
    (out / "elements.json").write_text(json.dumps({"cell": "classf_driver", **layout}, indent=2) + "\n")
    print(f"wrote {out / 'classf_driver.spice'} and {out / 'elements.json'}")
    for role, coil in layout["spirals"].items():
        print(f"  {role:<6} {coil['p']} to {coil['m']}, w {coil['w_m'] * 1e6:g} um, "
              f"d {coil['d_m'] * 1e6:g} um, {coil['nr_r']} turns")
    for name, mim in layout["mims"].items():
        print(f"  {name:<8} {mim['p']} to {mim['n']}, {mim['w']:g} um square, {mim['farads'] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
