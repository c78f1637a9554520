#!/usr/bin/env python3
# Split of the extracted driver's loss at equal gate amplitude

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, device, drive, sizing, tran  # noqa: E402

CORNERS = ("tt", "tt_wcs_hot", "ss_wcs_hot", "ss_bcs_hot")
COLUMNS = ("pout_dbm", "pdc_uw", "drain_eff_pct", "vgate_amp_v")
SHORT_OHM = 1e-3
RESISTOR = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)

# Resistor groups of the extracted netlist: each names the cell and the nets its resistors lie on
GROUPS = {
    "core source and drain": ("classf_core", ("DRAIN", "VSS")),
    "core gate network and bias": ("classf_core", None),
    "top wiring": ("classf_driver", None),
}


def say(text):
    print(text, file=sys.stderr, flush=True)


def on_nets(node, nets):
    return any(tran.on_net(node, net) for net in nets)


def shorted(text, group):
    """The netlist with one group's resistors set to a milliohm, and how many were set."""
    cell, nets = GROUPS[group]
    inside, count, lines = False, 0, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        match = RESISTOR.match(line) if inside else None
        if match:
            ends = (match.group(2), match.group(3))
            chosen = (all(on_nets(end, nets) for end in ends) if nets is not None else
                      not (cell == "classf_core" and all(on_nets(end, GROUPS["core source and drain"][1])
                                                         for end in ends)))
            if chosen:
                line = f"{match.group(1)} {ends[0]} {ends[1]} {SHORT_OHM:g}{match.group(5)}"
                count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit(f"losses: no resistor of the group {group!r} in {cell}")
    return "\n".join(lines) + "\n", count


def bench(netlist, record, folder, corner, emf):
    header = drive.header_file(corner, folder)
    result = subprocess.run([sys.executable, "benches/tran.py", "--header", str(header), "--netlist", str(netlist),
                             "--dir", str(folder), "--record", str(record), "--emf", repr(emf)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"losses: tran at {corner} in {folder} failed:\n{result.stderr[-1500:]}")
    return device.parse_printed(result.stdout)


def case(name, netlist, record, folder, start, jobs):
    """Close the EMF on one netlist at tt, then run every corner at that EMF."""
    place = folder / name.replace(" ", "_")
    target = drive.drive_values(json.loads(Path(record).read_text()))["gate_amplitude_v"]
    emf, taken = drive.secant(drive.bench_amplitude(netlist, record, place / "drive"), target, start)
    say(f"losses: {name}: EMF {emf:.5f} V after {len(taken)} runs")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(CORNERS, pool.map(lambda corner: bench(netlist, record, place / corner, corner, emf),
                                           CORNERS)))
    return name, {"emf_v": emf, "runs": len(taken), "figures": found}


def main():
    parser = argparse.ArgumentParser(description="Split the extracted driver's loss at equal gate amplitude")
    parser.add_argument("--design", default="designs/classf_driver.toml")
    parser.add_argument("--record", default="build/sizing/classf_driver.json")
    parser.add_argument("--schematic", default="build/classf_driver/classf_driver.spice")
    parser.add_argument("--extracted", default="build/extracted/classf_driver/classf_driver.spice")
    parser.add_argument("--out", default="build/losses")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = Path(options.record).resolve()
    start = drive.load(options.design, json.loads(record.read_text()))["emf_v"]

    # Write the netlists: the schematic with the back-annotated capacitance, the extraction, and one group shorted each
    wiring = sizing.read_wiring(options.design)
    if wiring is None:
        raise SystemExit(f"losses: {options.design} has no back-annotation file beside it")
    netlists = {"schematic, back-annotated": folder / "annotated.spice", "extracted": Path(options.extracted).resolve()}
    netlists["schematic, back-annotated"].write_text(backannotate.annotated(Path(options.schematic).read_text(),
                                                                           wiring))
    text = netlists["extracted"].read_text()
    for group in GROUPS:
        path = folder / (group.replace(" ", "_") + ".spice")
        written, count = shorted(text, group)
        path.write_text(written)
        netlists[f"extracted, {group} shorted"] = path
        say(f"losses: {group}: {count} resistors set to {SHORT_OHM:g} ohm")
    every = text
    for group in GROUPS:
        every = shorted(every, group)[0]
    (folder / "every_group.spice").write_text(every)
    netlists["extracted, every group shorted"] = folder / "every_group.spice"

    # Close each netlist's drive and run the corners, the cores shared among the cases
    share = max(1, options.jobs // len(netlists))
    with ThreadPoolExecutor(max_workers=len(netlists)) as pool:
        found = dict(pool.map(lambda item: case(item[0], item[1], record, folder, start, share), netlists.items()))

    # Print the table and keep it beside the runs
    lines = [f"{'case':<46} {'EMF (V)':>8} " + " ".join(f"{corner + ' ' + name:>26}" for corner in CORNERS
                                                           for name in COLUMNS)]
    for name, entry in found.items():
        lines.append(f"{name:<46} {entry['emf_v']:8.4f} " + " ".join(
            f"{entry['figures'][corner][column]:26.4f}" for corner in CORNERS for column in COLUMNS))
    table = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(table)
    (folder / "losses.json").write_text(json.dumps(found, indent=2) + "\n")
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
