#!/usr/bin/env python3
# Network bench of classf_driver at the current-generator plane

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, device, spice, tran  # noqa: E402

CELL = "classf_driver"
PATH = "xdut"
NOMINAL_VDD = 1.2
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

DECK = """* classf_driver network at the current-generator plane
.include {header}
.include {netlist}
Vvddpa vdd_pa 0 dc {vdd_pa}
Vvdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
Rsource rf_in 0 {source_ohm}
Rload rf_out 0 {load_ohm}
{path} rf_in rf_out vdd_pa vdd en 0 {cell}
.control
set num_threads=1
{analyses}
.endc
.end
"""

ANALYSIS = """ac lin 1 {frequency} {frequency}
let z{order}_re = real(v({path}.drain))
let z{order}_im = imag(v({path}.drain))
print z{order}_re z{order}_im"""


def corner_c_dev(record, corner):
    """The device's own drain capacitance at the bench's corner, from the sizing record."""
    table = record.get("c_dev_f", {})
    if corner not in table:
        raise tran.TranError(f"the sizing record holds no C_dev at corner {corner!r}")
    return float(table[corner])


def impedances(output):
    """Z(f0), Z(2f0) and Z(3f0) that the deck printed."""
    printed = device.parse_printed(output)
    found = {}
    for order in (1, 2, 3):
        parts = [printed.get(f"z{order}_{part}") for part in ("re", "im")]
        if None in parts or not all(math.isfinite(part) for part in parts):
            raise tran.TranError(f"ngspice printed no finite Z at {order} f0")
        found[order] = complex(*parts)
    return found


def figures(found, r_load):
    """The printed figures: magnitudes in ohm, phases in degrees, the 2f0 short over R_load."""
    if not (math.isfinite(r_load) and r_load > 0):
        raise tran.TranError(f"R_load {r_load!r} ohm is not a resistance")
    first, second, third = found[1], found[2], found[3]
    return {
        "z1_ohm": abs(first), "z1_real_ohm": first.real, "z1_phase_deg": math.degrees(cmath.phase(first)),
        "z1_phase_abs_deg": abs(math.degrees(cmath.phase(first))),
        "z2_ohm": abs(second), "z2_phase_deg": math.degrees(cmath.phase(second)), "z2_ratio": abs(second) / r_load,
        "z3_ohm": abs(third), "z3_phase_deg": math.degrees(cmath.phase(third)),
        "z3_phase_abs_deg": abs(math.degrees(cmath.phase(third))),
    }


def main():
    parser = argparse.ArgumentParser(description="AC of classf_driver at the plane, with the device as its C_dev")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model and corner lines")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist holding classf_driver")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), help="corner of C_dev")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", NOMINAL_VDD)))
    parser.add_argument("--record", default=str(ROOT / "build" / "sizing" / "classf_driver.json"), help="sizing record")
    parser.add_argument("--design", default=str(ROOT / "designs" / "classf_driver.toml"),
                        help="design file, beside which the back-annotation lies")
    parser.add_argument("--as-given", action="store_true",
                        help="add no spiral couplings, so the netlist's own K lines or none stand")
    options = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise tran.TranError(f"no --{name} given and no SIGNOFF_{name.upper()} set")

    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    record = tran.read_record(options.record, ("supply_v", "f0_hz", "r_load_ohm", "c_dev_f"))

    # Put the corner's C_dev and a 1 A source in place of the main device, and couple the spirals
    c_dev = corner_c_dev(record, options.corner)
    couplings, origin = ({}, "no couplings added, the netlist taken as given") if options.as_given else \
        backannotate.bench_couplings(options.design)
    print(f"net: {origin}", file=sys.stderr)
    planed = folder / "plane.spice"
    planed.write_text(tran.with_couplings(tran.replace_device(Path(options.netlist).read_text(), c_dev), couplings,
                                          PATH, CELL))

    # Run Z at f0, 2f0 and 3f0
    f0 = float(record["f0_hz"])
    analyses = "\n".join(ANALYSIS.format(frequency=f"{order * f0:.9g}", order=order, path=PATH) for order in (1, 2, 3))
    vdd_pa = float(record["supply_v"]) * options.vdd / NOMINAL_VDD
    (folder / "net.sp").write_text(DECK.format(
        header=Path(options.header).resolve(), netlist=planed.resolve(), vdd_pa=f"{vdd_pa:.9g}",
        vdd=f"{options.vdd:.9g}", source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, path=PATH, cell=CELL,
        analyses=analyses))
    found = figures(impedances(spice.run(folder / "net.sp", folder)), float(record["r_load_ohm"]))
    print(f"net: C_dev {c_dev * 1e15:.2f} fF at {options.corner}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tran.TranError, backannotate.BackannotationError, spice.SpiceError, device.DeviceError, OSError, KeyError,
            ValueError) as error:
        print(f"net: {error}", file=sys.stderr)
        sys.exit(1)
