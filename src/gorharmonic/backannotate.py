# Back-annotation of the extracted driver into the sizing

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from gorharmonic.coupling import PAIR_KEYS
from gorharmonic.extraction import ExtractionError, magic_capacitors

GROUND = ("drain", "block1", "tank", "load", "output", "gate")
COUPLING = ("drain_block1", "drain_tank", "tank_load", "load_output")
PAIRS = {"drain-block1": "drain_block1", "drain-tank": "drain_tank", "tank-load": "tank_load",
         "load-output": "load_output"}
NETS = {"DRAIN": "drain", "b1": "block1", "tank": "tank", "load": "load", "RF_OUT": "output"}
SPIRAL_CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}

# Values apart by more than this share, or this much where both are small, count as moved
AGREEMENT = 0.10
AGREEMENT_FLOOR = 0.1e-15
K_FLOOR = 1e-4

FIRST_LINE = "# Written by make backannotate (python -m gorharmonic.backannotate); make backannotate writes it again, never edit it by hand"


class BackannotationError(Exception):
    pass


def finite_farads(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BackannotationError(f"{where} is not a finite capacitance: {value!r}")
    return float(value)


def spiral_ends(extracted, record, plan):
    """Each network node's share of the spirals' extracted capacitance to the shield beyond the model's ends (F)."""
    extra = {name: 0.0 for name in GROUND}
    parts = {}
    for role, cell in SPIRAL_CELLS.items():
        path = Path(extracted) / f"{cell}.spice"
        try:
            capacitors = magic_capacitors(path.read_text())
        except OSError as error:
            raise BackannotationError(f"cannot read the extracted spiral {path}: {error.strerror}") from None
        except ExtractionError as error:
            raise BackannotationError(f"{path}: {error}") from None
        ends = {first: farads for first, second, farads in capacitors if second == "VSS" and first in ("LA", "LB")}
        if set(ends) != {"LA", "LB"}:
            raise BackannotationError(f"{path} gives no capacitance to VSS at both ends")
        try:
            model = finite_farads(record["spirals"][role]["end_f"], f"the record's spirals.{role}.end_f")
            coil = plan["spirals"][role]
        except (KeyError, TypeError):
            raise BackannotationError(f"the record or the plan lacks the spiral {role}") from None
        for end, net in (("LA", coil["p"]), ("LB", coil["m"])):
            node = NETS.get(net)
            parts[f"{role}.{end}"] = ends[end] - model
            if node:
                extra[node] += ends[end] - model
    return extra, parts


def coupling_k(value, where):
    """A coupling coefficient: finite and under 1 in size."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BackannotationError(f"{where} is not a finite coupling coefficient: {value!r}")
    if abs(value) >= 1.0:
        raise BackannotationError(f"{where} is {value:g}, but a coupling coefficient lies under 1 in size")
    return float(value)


def spiral_couplings(table, where):
    """k of every pair of spirals from a table keyed L1_L2 and so on; every pair must be there."""
    if not isinstance(table, dict):
        raise BackannotationError(f"{where} gives no table of spiral couplings")
    strange = sorted(set(table) - set(PAIR_KEYS))
    if strange:
        raise BackannotationError(f"{where} names an unknown spiral pair {strange[0]}")
    missing = [key for key in PAIR_KEYS if key not in table]
    if missing:
        raise BackannotationError(f"{where} lacks the spiral pair {missing[0]}")
    return {key: coupling_k(table[key], f"{where}, pair {key},") for key in PAIR_KEYS}


def annotation(nodes, extracted, record, plan):
    """Ground and coupling capacitance that the schematic does not hold, with its parts."""
    try:
        ground = {name: finite_farads(nodes["ground_f"][name], f"ground_f.{name}") for name in GROUND}
        pairs = {key: finite_farads(nodes["pairs_f"][pair], f"pairs_f.{pair}") for pair, key in PAIRS.items()}
    except (KeyError, TypeError):
        raise BackannotationError("the node table lacks a node or a pair; run make extract") from None
    entries = nodes.get("spirals")
    if not isinstance(entries, dict) or not all(isinstance(entry, dict) for entry in entries.values()):
        raise BackannotationError("the node table gives no readable spiral couplings; run make extract")
    spirals = spiral_couplings({key: entry.get("k") for key, entry in entries.items()}, "the node table")
    mutual = {key: entries[key].get("mutual_h") for key in PAIR_KEYS}
    extra, parts = spiral_ends(extracted, record, plan)
    total = {name: ground[name] + extra[name] for name in GROUND}
    for name, value in total.items():
        if value < 0.0:
            raise BackannotationError(f"the {name} node would carry {value * 1e15:.2f} fF, less than nothing")
    return total, pairs, spirals, {"wiring": ground, "spiral_ends": extra, "ends": parts, "mutual": mutual}


def write(path, total, pairs, spirals, parts, source):
    lines = [FIRST_LINE, f"# from {source}", "",
             "# Capacitance to VSS that the schematic does not hold (F): the extracted wiring, and at the",
             "# network's nodes each spiral's extracted capacitance to its shield less the model's end capacitance",
             "[ground]"]
    for name in GROUND:
        lines.append(f"{name} = {total[name]:.6e}  # wiring {parts['wiring'][name] * 1e15:.2f} fF, "
                     f"spiral ends {parts['spiral_ends'][name] * 1e15:+.2f} fF")
    lines += ["", "# Capacitance between the network's nodes (F)", "[coupling]"]
    lines += [f"{name} = {pairs[name]:.6e}" for name in COUPLING]
    lines += ["", "# Coupling coefficients between the spirals' series inductors (each lind less its ladder), from",
              "# the segment sums over the drawn layout, current from LA to LB in each", "[spirals]"]
    for key in PAIR_KEYS:
        mutual = parts["mutual"].get(key)
        note = f"  # M {mutual * 1e12:+.2f} pH" if isinstance(mutual, (int, float)) else ""
        lines.append(f"{key} = {spirals[key]:+.6e}{note}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The back-annotation file as {'ground': {...}, 'coupling': {...}} in F; refuses a garbled one."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise BackannotationError(f"cannot read the back-annotation {path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BackannotationError(f"the back-annotation {path} is not TOML: {error}") from None
    unknown = sorted(set(table) - {"ground", "coupling", "spirals"})
    if unknown:
        raise BackannotationError(f"the back-annotation {path} holds an unknown table {unknown[0]}")
    found = {}
    for group, names in (("ground", GROUND), ("coupling", COUPLING)):
        values = table.get(group)
        if not isinstance(values, dict):
            raise BackannotationError(f"the back-annotation {path} has no [{group}] table")
        strange = sorted(set(values) - set(names))
        if strange:
            raise BackannotationError(f"the back-annotation {path} names an unknown node {group}.{strange[0]}")
        missing = [name for name in names if name not in values]
        if missing:
            raise BackannotationError(f"the back-annotation {path} lacks {group}.{missing[0]}")
        found[group] = {}
        for name in names:
            value = finite_farads(values[name], f"{group}.{name} in {path}")
            if value < 0.0:
                raise BackannotationError(f"{group}.{name} in {path} is negative: {value:g} F")
            found[group][name] = value
    if "spirals" not in table:
        raise BackannotationError(f"the back-annotation {path} has no [spirals] table")
    found["spirals"] = spiral_couplings(table["spirals"], f"the back-annotation {path}")
    return found


def beside(design_path):
    """The back-annotation file that make backannotate writes beside a design file."""
    design_path = Path(design_path)
    return design_path.with_name(design_path.stem + ".wiring.toml")


def bench_couplings(design_path):
    """k of every spiral pair for a bench, from the back-annotation beside the design; none without one."""
    path = beside(design_path)
    if not path.exists():
        return {}, f"no back-annotation at {path}, so no spiral couplings"
    return read(path)["spirals"], f"spiral couplings from {path}"


def differences(committed, current):
    """Lines naming every value that moved by more than 10 % (0.1 fF where both are smaller)."""
    lines = []
    for group in ("ground", "coupling"):
        for name, value in committed[group].items():
            now = current[group][name]
            if abs(now - value) > max(AGREEMENT * max(abs(now), abs(value)), AGREEMENT_FLOOR):
                lines.append(f"{group}.{name}: {value * 1e15:.3f} fF committed, {now * 1e15:.3f} fF extracted")
    for name, value in committed["spirals"].items():
        now = current["spirals"][name]
        if abs(now - value) > max(AGREEMENT * max(abs(now), abs(value)), K_FLOOR):
            lines.append(f"spirals.{name}: k {value:+.5f} committed, {now:+.5f} extracted")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the back-annotation file from the last extraction")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted cells")
    parser.add_argument("--record", default="build/sizing/classf_driver.json", help="sizing record")
    parser.add_argument("--plan", default="build/classf_driver/elements.json", help="element plan")
    parser.add_argument("--out", default="designs/classf_driver.wiring.toml", help="back-annotation file")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.extracted)
        nodes = json.loads((folder / "classf_driver" / "nodes.json").read_text())
        record = json.loads(Path(args.record).read_text())
        plan = json.loads(Path(args.plan).read_text())
        total, pairs, spirals, parts = annotation(nodes, folder, record, plan)
        write(args.out, total, pairs, spirals, parts, folder / "classf_driver")
    except (OSError, json.JSONDecodeError, BackannotationError) as error:
        print(f"backannotate: {error}", file=sys.stderr)
        return 1
    print(f"backannotate: wrote {args.out}")
    for name in GROUND:
        print(f"  {name:<8} {total[name] * 1e15:8.2f} fF (wiring {parts['wiring'][name] * 1e15:.2f}, "
              f"spiral ends {parts['spiral_ends'][name] * 1e15:+.2f})")
    for name in COUPLING:
        print(f"  {name:<14} {pairs[name] * 1e15:8.3f} fF")
    for name in PAIR_KEYS:
        print(f"  k {name:<12} {spirals[name]:+9.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# Wiring added to a schematic netlist for the benches that judge a sizing before its layout

SCHEMATIC_NODES = {"drain": "DRAIN", "block1": "b1", "tank": "tank", "load": "load", "output": "RF_OUT"}
SCHEMATIC_PAIRS = {"drain_block1": ("DRAIN", "b1"), "drain_tank": ("DRAIN", "tank"), "tank_load": ("tank", "load"),
                   "load_output": ("load", "RF_OUT")}


def annotated(text, wiring, driver="classf_driver", core="classf_core"):
    """The schematic netlist with the back-annotated capacitance in its driver and at its core's gate."""
    lines = [f"Cba_{name} {net} VSS {wiring['ground'][name]:.6e}" for name, net in SCHEMATIC_NODES.items()]
    lines += [f"Cba_{name} {first} {second} {wiring['coupling'][name]:.6e}"
              for name, (first, second) in SCHEMATIC_PAIRS.items()]
    added = {driver: lines, core: [f"Cba_gate gate VSS {wiring['ground']['gate']:.6e}"]}
    out, inside, done = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1]
        elif words and words[0].lower() == ".ends" and inside in added:
            out += [entry for entry in added[inside] if float(entry.split()[-1]) > 0.0]
            done.add(inside)
            inside = None
        out.append(line)
    missing = sorted(set(added) - done)
    if missing:
        raise BackannotationError(f"the netlist holds no subcircuit {missing[0]}")
    return "\n".join(out) + "\n"
