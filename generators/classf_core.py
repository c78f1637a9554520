# Class-F core generator

import argparse
import json
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

from kit_geometry import cmim_side, rppd_segments, snap


@h.paramclass
class CoreParams:
    main_width = h.Param(dtype=float, desc="Main device total width (m)", default=40e-6)
    main_length = h.Param(dtype=float, desc="Main device length (m)", default=0.13e-6)
    main_fingers = h.Param(dtype=int, desc="Main device fingers", default=20)
    replica_ratio = h.Param(dtype=int, desc="Main to replica width ratio", default=20)
    switch_width = h.Param(dtype=float, desc="EN switch width (m)", default=4e-6)
    clamp_width = h.Param(dtype=float, desc="Off-state gate clamp total width (m)", default=20e-6)
    clamp_fingers = h.Param(dtype=int, desc="Off-state gate clamp fingers", default=8)
    inverter_nmos_width = h.Param(dtype=float, desc="ENB inverter nmos width (m)", default=0.5e-6)
    inverter_pmos_width = h.Param(dtype=float, desc="ENB inverter pmos width (m)", default=1e-6)
    r_bias = h.Param(dtype=float, desc="Replica feed from VDD (ohm)", default=130e3)
    r_pulldown = h.Param(dtype=float, desc="Replica pull-down with EN low (ohm)", default=600e3)
    r_feed = h.Param(dtype=float, desc="Gate feed from the replica (ohm)", default=20e3)
    r_stab = h.Param(dtype=float, desc="Series gate stabiliser (ohm)", default=150.0)
    r_shunt = h.Param(dtype=float, desc="Gate shunt stabiliser resistor (ohm)", default=1.2e3)
    c_couple = h.Param(dtype=float, desc="RF_IN coupling capacitor (F)", default=1e-12)
    c_bias = h.Param(dtype=float, desc="Replica node decoupling (F)", default=0.5e-12)
    c_pad = h.Param(dtype=float, desc="Drain padding C_pad (F)", default=120e-15)
    c_shunt = h.Param(dtype=float, desc="Gate shunt stabiliser capacitor (F)", default=0.25e-12)
    narrow_width = h.Param(dtype=float, desc="rppd width of the bias resistors (m)", default=0.5e-6)
    stab_width = h.Param(dtype=float, desc="rppd width of both stabilisers (m)", default=2e-6)


def um(value):
    return round(value * 1e6, 4)


def plan(params: CoreParams):
    """Device geometry shared by the netlist and the layout script."""
    replica_width = snap(params.main_width / params.replica_ratio)
    devices = {
        "main": {"kind": "nmos", "w": um(params.main_width), "l": um(params.main_length), "ng": params.main_fingers},
        "replica": {"kind": "nmos", "w": um(replica_width), "l": um(params.main_length), "ng": 1},
        "switch": {"kind": "nmos", "w": um(params.switch_width), "l": um(params.main_length), "ng": 1},
        "clamp": {"kind": "nmos", "w": um(params.clamp_width), "l": um(params.main_length), "ng": params.clamp_fingers},
        "inverter_nmos": {"kind": "nmos", "w": um(params.inverter_nmos_width), "l": um(params.main_length), "ng": 1},
        "inverter_pmos": {"kind": "pmos", "w": um(params.inverter_pmos_width), "l": um(params.main_length), "ng": 1},
    }
    # Bank resistors take even segment counts so both ends face the channel
    for name, ohms, width, step in (
        ("r_bias", params.r_bias, params.narrow_width, 2),
        ("r_pulldown", params.r_pulldown, params.narrow_width, 2),
        ("r_feed", params.r_feed, params.narrow_width, 2),
        ("r_stab", params.r_stab, params.stab_width, 1),
        ("r_shunt", params.r_shunt, params.stab_width, 2),
    ):
        count, length, actual = rppd_segments(ohms, width, step)
        devices[name] = {"kind": "rppd", "w": um(width), "l": um(length), "segments": count, "ohms": round(actual, 1)}
    capacitors = (
        ("c_couple", params.c_couple),
        ("c_bias", params.c_bias),
        ("c_pad", params.c_pad),
        ("c_shunt", params.c_shunt),
    )
    for name, farads in capacitors:
        side, actual = cmim_side(farads)
        devices[name] = {"kind": "cmim", "w": um(side), "l": um(side), "farads": actual}
    return devices


def chain(module, name, device, first, last, bulk):
    """Instantiate a resistor as its series segments."""
    nodes = [first]
    for index in range(1, device["segments"]):
        nodes.append(module.add(h.Signal(name=f"{name}_{index}")))
    nodes.append(last)
    geometry = IhpResParams(w=device["w"] * µ, l=device["l"] * µ)
    for index in range(device["segments"]):
        instance = RPPD(geometry)(p=nodes[index], n=nodes[index + 1], b=bulk)
        module.add(instance, name=f"{name}_{index}" if device["segments"] > 1 else name)


def build(params: CoreParams):
    devices = plan(params)
    core = h.Module(name="classf_core")
    rf_in, drain, vdd, en, vss = (core.add(h.Port(name=name)) for name in ("RF_IN", "DRAIN", "VDD", "EN", "VSS"))
    gate, bias, feed_top, coupled, shunt_mid, enb = (
        core.add(h.Signal(name=name)) for name in ("gate", "bias", "feed_top", "coupled", "shunt_mid", "enb")
    )

    def mos(device):
        primitive = LV_PMOS if device["kind"] == "pmos" else LV_NMOS
        return primitive(IhpMosParams(w=device["w"] * µ, l=device["l"] * µ, ng=device["ng"]))

    # main device and replica
    core.add(mos(devices["main"])(d=drain, g=gate, s=vss, b=vss), name="main")
    core.add(mos(devices["replica"])(d=bias, g=bias, s=vss, b=vss), name="replica")

    # replica feed, switched by EN
    chain(core, "r_bias", devices["r_bias"], vdd, feed_top, vss)
    core.add(mos(devices["switch"])(d=feed_top, g=en, s=bias, b=vss), name="switch")
    chain(core, "r_pulldown", devices["r_pulldown"], bias, vss, vss)

    # off-state gate clamp, driven by the inverse of EN
    core.add(mos(devices["inverter_pmos"])(d=enb, g=en, s=vdd, b=vdd), name="inverter_pmos")
    core.add(mos(devices["inverter_nmos"])(d=enb, g=en, s=vss, b=vss), name="inverter_nmos")
    core.add(mos(devices["clamp"])(d=gate, g=enb, s=vss, b=vss), name="clamp")

    # gate feed, stabilisers and coupling
    chain(core, "r_feed", devices["r_feed"], bias, gate, vss)
    chain(core, "r_stab", devices["r_stab"], coupled, gate, vss)
    chain(core, "r_shunt", devices["r_shunt"], gate, shunt_mid, vss)

    def cap(device):
        return CAP_CMIM(IhpCapParams(w=device["w"] * µ, l=device["l"] * µ))

    core.add(cap(devices["c_couple"])(p=rf_in, n=coupled), name="c_couple")
    core.add(cap(devices["c_bias"])(p=bias, n=vss), name="c_bias")
    core.add(cap(devices["c_pad"])(p=drain, n=vss), name="c_pad")
    core.add(cap(devices["c_shunt"])(p=shunt_mid, n=vss), name="c_shunt")
    return core, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the classf_core netlist and its device plan")
    parser.add_argument("--out", default="build/classf_core", help="output folder")
    parser.add_argument("--record", help="sizing record whose classf_core values the core is drawn with")
    args = parser.parse_args(argv)

    overrides = {}
    if args.record:
        record = json.loads(Path(args.record).read_text())
        if not isinstance(record, dict) or "classf_core" not in record:
            print(f"classf_core: {args.record} holds no classf_core values; size the driver first", file=sys.stderr)
            return 1
        overrides = record["classf_core"]
    params = CoreParams(**overrides)
    core, devices = build(params)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "classf_core.spice", "w") as netlist:
        h.netlist(core, netlist, fmt="spice")
    (out / "devices.json").write_text(json.dumps({"cell": "classf_core", "devices": devices}, indent=2) + "\n")
    print(f"wrote {out / 'classf_core.spice'} and {out / 'devices.json'}")
    for name, device in devices.items():
        print(f"  {name:12s} {device}")


if __name__ == "__main__":
    sys.exit(main())
