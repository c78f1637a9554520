# Spiral cell generator

import argparse
import json
import sys
from decimal import Decimal
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ

# Take the drawn inductance from the spiral model, which this venv does not install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from gorharmonic import drawn, spiral  # noqa: E402

CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}


@h.paramclass
class InductorParams:
    w = h.Param(dtype=h.Prefixed, desc="Trace width")
    s = h.Param(dtype=h.Prefixed, desc="Trace space")
    d = h.Param(dtype=h.Prefixed, desc="Inner diameter")
    nr_r = h.Param(dtype=int, desc="Turns")
    lind = h.Param(dtype=h.Scalar, desc="DC inductance of the drawn spiral")


# The project's own spiral model, with the PCell's three terminals
Inductor = h.ExternalModule(
    name="inductor",
    desc="inductor2 spiral over its shield",
    port_list=[h.Inout(name="p"), h.Inout(name="m"), h.Inout(name="sub")],
    paramtype=InductorParams,
)


def microns(metres):
    """A length in metres as an exact number of um for the netlist."""
    return Decimal(f"{metres * 1e6:.4f}").normalize() * µ


def inductor_params(width, space, inner, turns):
    """Parameters of one spiral line, with lind from the w, s, d and nr_r written on it."""
    lengths = [microns(value) for value in (width, space, inner)]
    lind = Decimal(f"{spiral.line_inductance(*(float(length.number) * 1e-6 for length in lengths), turns):.6e}")
    return InductorParams(w=lengths[0], s=lengths[1], d=lengths[2], nr_r=turns, lind=lind)


def build(name, role, params):
    cell = h.Module(name=name)
    la, lb, vss = (cell.add(h.Port(name=port)) for port in ("LA", "LB", "VSS"))
    cell.add(Inductor(params)(p=la, m=lb, sub=vss), name=role)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the spiral cells' netlists from the sizing record")
    parser.add_argument("--record", default="build/sizing/classf_driver.json", help="sizing record")
    parser.add_argument("--out", default="build/spirals", help="output folder")
    args = parser.parse_args(argv)

    record = json.loads(Path(args.record).read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for role, name in CELLS.items():
        try:
            geometry = drawn.spiral(role, record)
        except drawn.DrawnError as error:
            print(f"spirals: {error}", file=sys.stderr)
            return 1
        try:
            params = inductor_params(geometry["w_m"], geometry["s_m"], geometry["d_m"], geometry["nr_r"])
        except spiral.SpiralError as error:
            print(f"spirals: {role}: {error}", file=sys.stderr)
            return 1
        path = out / f"{name}.spice"
        with open(path, "w") as netlist:
            h.netlist(build(name, role, params), netlist, fmt="spice")
        print(f"wrote {path}: w {geometry['w_m'] * 1e6:g} um, s {geometry['s_m'] * 1e6:g} um, "
              f"d {geometry['d_m'] * 1e6:g} um, {geometry['nr_r']} turns, lind {float(params.lind) * 1e9:.7g} nH")


if __name__ == "__main__":
    sys.exit(main())
