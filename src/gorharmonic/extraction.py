# Own extraction of the spiral cells

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gorharmonic import spice, spiral

PORTS = ("LA", "LB", "VSS")
TIMEOUT = 600
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
flatten flat
load flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{out}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "extraction finished" }}
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def number(text, what):
    """A SPICE value with an optional scale letter."""
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise ExtractionError(f"{what} is not a number: {text!r}")
    value = float(match.group(1)) * UNITS[match.group(2).lower()]
    if not math.isfinite(value):
        raise ExtractionError(f"{what} is not finite: {text!r}")
    return value


def net_name(node):
    """Net name as a pin names it: KLayout writes a labelled pin as NAME|alias."""
    return node.split("|", 1)[0]


@dataclass(frozen=True)
class Device:
    nets: tuple
    width: float
    space: float
    inner: float
    turns: int


def lvs_device(text):
    """The one inductor that the kit's KLayout deck extracted, with its nets and drawn sizes."""
    found = []
    for raw in text.splitlines():
        words = raw.split()
        if len(words) < 5 or words[0].startswith(("*", ".")) or "inductor" not in words:
            continue
        model = words.index("inductor")
        if model != 4:
            raise ExtractionError(f"inductor line without three nets: {raw.strip()}")
        params = {}
        for word in words[5:]:
            if "=" not in word:
                raise ExtractionError(f"garbled inductor parameter {word!r}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "s", "d", "nr_r"):
            if key not in params:
                raise ExtractionError(f"inductor line lacks {key}: {raw.strip()}")
        turns = number(params["nr_r"], "nr_r")
        if turns != int(turns) or turns < 1:
            raise ExtractionError(f"nr_r = {params['nr_r']} is not a turn count")
        found.append(Device(tuple(net_name(node) for node in words[1:4]), number(params["w"], "w"),
                            number(params["s"], "s"), number(params["d"], "d"), int(turns)))
    if len(found) != 1:
        raise ExtractionError(f"the kit's deck extracted {len(found)} inductors, not one")
    return found[0]


def magic_capacitors(text):
    """Every capacitor of Magic's netlist as (net, net, farads)."""
    capacitors = []
    for raw in text.splitlines():
        words = raw.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise ExtractionError(f"capacitor line not understood: {raw.strip()}")
        capacitors.append((words[1], words[2], number(words[3], f"capacitor {words[0]}")))
    if not capacitors:
        raise ExtractionError("Magic's netlist holds no capacitance")
    return capacitors


def spiral_capacitance(capacitors, spiral_nets, shield="VSS"):
    """Capacitance between the spiral's net (both ends, which Magic joins) and the shield."""
    total = 0.0
    for first, second, value in capacitors:
        pair = {first, second}
        if pair & set(spiral_nets) and shield in pair:
            total += value
        elif pair & set(spiral_nets) or shield in pair:
            raise ExtractionError(f"Magic puts {value * 1e15:.3f} fF between {first} and {second}, "
                                  f"outside the spiral and its shield")
    if total <= 0.0:
        raise ExtractionError(f"Magic finds no capacitance between the spiral and {shield}")
    return total


def netlist(cell, device, capacitance, source):
    """The cell with the kit's inductor, its own end capacitance off, and the extracted capacitance split between the ends."""
    nets = dict(zip(("p", "m", "sub"), device.nets))
    if {nets["p"], nets["m"]} != {"LA", "LB"}:
        raise ExtractionError(f"the inductor's ends are {nets['p']} and {nets['m']}, not LA and LB")

    # Take lind from the lengths as written, so the line carries the inductance of its own geometry
    lengths = [f"{value * 1e6:.4f}" for value in (device.width, device.space, device.inner)]
    try:
        lind = spiral.line_inductance(*(float(length) * 1e-6 for length in lengths), device.turns)
    except spiral.SpiralError as error:
        raise ExtractionError(f"the extracted inductor of {cell} has no drawn inductance: {error}") from None
    half = capacitance / 2
    return "\n".join([
        f"* {cell} extracted by gorharmonic.extraction from {source}",
        f".subckt {cell} {' '.join(PORTS)}",
        f"XL {nets['p']} {nets['m']} VSS inductor w={lengths[0]}u s={lengths[1]}u d={lengths[2]}u "
        f"nr_r={device.turns} lind={lind:.6e} ends=0",
        f"Cla LA VSS {half * 1e15:.4f}f",
        f"Clb LB VSS {half * 1e15:.4f}f",
        f".ends {cell}",
        "",
    ])


def run(command, folder, what, timeout=TIMEOUT):
    if shutil.which(command[0]) is None:
        raise ExtractionError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ExtractionError(f"{what} ran past {timeout} s") from error
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"{what} exited {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout + result.stderr


def extract(gds, cell, folder, kit=spice.KIT):
    """Run the kit's LVS deck and Magic on one spiral cell and write its netlist.

    Magic reads the cell flattened, because on the hierarchy it counts the
    spiral's capacitance to the substrate under the shield as well.
    """
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise ExtractionError(f"no layout at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    root = spice.kit_root(kit) / "libs.tech"

    # Read the inductor device from the kit's KLayout deck
    target = folder / f"{cell}.cir"
    target.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(root / "klayout" / "tech" / "lvs" / "sg13g2.lvs"), "-rd", f"input={gds}",
         "-rd", f"topcell={cell}", "-rd", f"target_netlist={target}", "-rd", f"report={folder / (cell + '.lvsdb')}",
         "-rd", "log=/dev/null", "-rd", "run_mode=flat", "-rd", "net_only=true", "-rd", "no_simplify=true",
         "-rd", "top_lvl_pins=true"], folder, f"{cell}.lvs")
    if not target.is_file():
        raise ExtractionError(f"the kit's deck wrote no netlist for {cell}")
    device = lvs_device(target.read_text())

    # Read the capacitance of the spiral to its shield from Magic
    magic_out = folder / f"{cell}.magic.spice"
    magic_out.unlink(missing_ok=True)
    script = folder / f"{cell}.magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=magic_out))
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(root / "magic" / "ihp-sg13g2.magicrc"),
                  str(script)], folder, f"{cell}.magic")
    if "extraction finished" not in output or not magic_out.is_file():
        raise ExtractionError(f"Magic did not finish {cell}:\n{output[-2000:]}")
    capacitance = spiral_capacitance(magic_capacitors(magic_out.read_text()), ("LA", "LB"))

    path = folder / f"{cell}.spice"
    path.write_text(netlist(cell, device, capacitance, gds.name))
    return path, device, capacitance


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract spiral cells: the kit's inductor device and Magic's capacitance")
    parser.add_argument("--gds", required=True, nargs="+", help="layouts, one cell each named as the file")
    parser.add_argument("--out", default="build/extracted", help="output folder")
    args = parser.parse_args(argv)
    try:
        for gds in args.gds:
            cell = Path(gds).stem
            print(f"extract: {cell}", flush=True)
            path, device, capacitance = extract(gds, cell, args.out)
            print(f"extract: wrote {path}: w {device.width * 1e6:g} um, s {device.space * 1e6:g} um, "
                  f"d {device.inner * 1e6:g} um, {device.turns} turns as extracted, "
                  f"{capacitance * 1e15:.2f} fF to the shield")
    except (ExtractionError, spice.SpiceError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
