#!/usr/bin/env python3
# DC bench of classf_core

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import device, spice  # noqa: E402

CELL = "classf_core"
PATH = "xdut"
FREQUENCY = 2.44e9

OP_DECK = """* classf_core operating point
.include {header}
.include {netlist}
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vdrain drain 0 {drain}
Rsource rf_in 0 50
{path} rf_in drain vdd en 0 {cell}
.control
set num_threads=1
op
let iq = -i(Vdrain)
let ivdd = -i(Vvdd)
let ien = -i(Ven)
let vgate = v({path}.gate)
let vfeed = v({path}.feed_top)
print iq ivdd ien vgate vfeed
{queries}
alter Ven dc=0
op
let iq_off = -i(Vdrain)
let ivdd_off = -i(Vvdd)
let vgate_off = v({path}.gate)
print iq_off ivdd_off vgate_off
.endc
.end
"""

AC_DECK = """* classf_core drain capacitance from Y22
.include {header}
{probe}
Vdrain d 0 dc {drain} ac 1
Vgate g 0 dc {vgate}
xprobe d g 0 cdev_probe
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let iimag = -imag(i(Vdrain))
print iimag
.endc
.end
"""


def say(text):
    print(text, file=sys.stderr, flush=True)


def pick(values, name):
    if name not in values:
        raise device.DeviceError(f"ngspice printed no value for {name}")
    return values[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point and drain capacitance of classf_core")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model and corner lines")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist holding classf_core")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--drain", type=float, default=0.6, help="DRAIN bias (V)")
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} is needed outside signoff")

    folder = Path(args.dir)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    fingers = device.find_fingers(netlist.read_text(), CELL)
    say(f"dc: {len(fingers)} drain fingers in {netlist.name}")

    # Run the operating point with EN high, then low
    queries = "\n".join(f"print {query}" for query in device.op_queries(PATH, fingers))
    (folder / "op.sp").write_text(OP_DECK.format(
        header=header, netlist=netlist, vdd=args.vdd, drain=args.drain, path=PATH, cell=CELL, queries=queries,
    ))
    op_values = device.parse_printed(spice.run(folder / "op.sp", folder))
    iq = pick(op_values, "iq")
    vgate = pick(op_values, "vgate")
    pbias = args.vdd * pick(op_values, "ivdd")
    pidle = args.vdd * pick(op_values, "ivdd_off") + args.drain * pick(op_values, "iq_off")
    from_op = device.cdev_from_op(op_values, PATH, fingers)
    say(f"dc: op done, gate at {vgate:.4f} V")

    # Read Y22 of the same fingers at the gate bias just found
    (folder / "ac.sp").write_text(AC_DECK.format(
        header=header, probe=device.probe_subckt(fingers), drain=args.drain, vgate=vgate, frequency=FREQUENCY,
    ))
    values = device.parse_printed(spice.run(folder / "ac.sp", folder))
    from_ac = device.cdev_from_ac(pick(values, "iimag"), FREQUENCY)
    say("dc: ac done")

    print(f"iq_ua = {iq * 1e6:.6g}")
    print(f"vgate_v = {vgate:.6g}")
    print(f"vfeed_v = {pick(op_values, 'vfeed'):.6g}")
    print(f"pbias_uw = {pbias * 1e6:.6g}")
    print(f"pidle_uw = {pidle * 1e6:.6g}")
    print(f"cdev_ff = {from_op * 1e15:.6g}")
    print(f"cdev_ac_ff = {from_ac * 1e15:.6g}")
    print(f"cdev_error_pct = {100 * device.disagreement(from_op, from_ac):.4g}")
    device.check_agreement(from_op, from_ac)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (device.DeviceError, spice.SpiceError, OSError) as error:
        say(f"dc: {error}")
        sys.exit(1)
