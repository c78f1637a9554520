#!/usr/bin/env python3
# Floorplan study: spiral orientations against their coupling

import argparse
import cmath
import itertools
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import ac, backannotate, coupling, device, drive, network, sizing, spice, tran  # noqa: E402

# Each column's two orientations that keep the leads facing the channel
CHOICES = {"L1": ("r90", "m135"), "L2": ("r270", "m45"), "L3": ("r90", "m135"), "LM": ("r270", "m45")}
CORNER = "tt"
LAYOUT = ROOT / "layout" / "classf_driver.py"


def say(text):
    print(text, file=sys.stderr, flush=True)


def run(command, what):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"floorplan: {what} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


def drawn_first(script):
    """The choices of every spiral with the layout script's default orientation first, so a tie keeps it."""
    match = re.search(r'globals\(\)\.get\("orient", "([^"]*)"\)', script)
    if not match:
        raise ValueError("the layout script gives no default orientation")
    drawn = dict(part.split("=", 1) for part in match.group(1).split(",") if "=" in part)
    ordered = {}
    for role, codes in CHOICES.items():
        if drawn.get(role) not in codes:
            raise ValueError(f"the layout draws {role} as {drawn.get(role)!r}, which is none of {', '.join(codes)}")
        ordered[role] = (drawn[role], *(code for code in codes if code != drawn[role]))
    return ordered


def orientation_text(codes):
    return ",".join(f"{role}={code}" for role, code in zip(CHOICES, codes))


def drawn_pairs(codes, build, folder):
    """Lay the driver out with one set of orientations and estimate its couplings."""
    place = folder / "_".join(codes)
    place.mkdir(parents=True, exist_ok=True)
    environment = f"KLAYOUT_PATH={spice.kit_root() / 'libs.tech' / 'klayout'}"
    gds = place / "classf_driver.gds"
    run(["env", environment, f"TMPDIR={place}", "klayout", "-zz", "-r", "layout/classf_driver.py", "-rd",
         f"record={build / 'sizing' / 'classf_driver.json'}", "-rd", f"elements={build / 'classf_driver' / 'elements.json'}",
         "-rd", f"gds_dir={build / 'gds'}", "-rd", f"out={gds}", "-rd", f"orient={orientation_text(codes)}"],
        f"the layout with {orientation_text(codes)}")
    run(["klayout", "-zz", "-r", "layout/extraction_copy.py", "-rd", f"gds={gds}", "-rd", f"out={place}"],
        f"the layout table with {orientation_text(codes)}")
    geometry = json.loads((place / "geometry.json").read_text())
    plan = json.loads((build / "classf_driver" / "elements.json").read_text())
    return coupling.drawn(geometry, plan)


def terminations(netlist, couplings, record, header, folder):
    """Z at f0, 2f0 and 3f0 at the plane, from the net bench on the netlist with these couplings."""
    folder.mkdir(parents=True, exist_ok=True)
    coupled = folder / "coupled.spice"
    coupled.write_text(tran.with_couplings(netlist.read_text(), couplings))
    output = run([sys.executable, "benches/net.py", "--header", header, "--netlist", coupled, "--dir", folder,
                  "--record", record, "--corner", CORNER, "--as-given"], f"the net bench in {folder}")
    return device.parse_printed(output)


def main():
    parser = argparse.ArgumentParser(description="Couplings and terminations at tt for every spiral orientation")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder of the design")
    parser.add_argument("--design", default=str(ROOT / "designs" / "classf_driver.toml"), help="design file")
    parser.add_argument("--out", default=str(ROOT / "build" / "floorplan"), help="study folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel runs")
    options = parser.parse_args()
    build, folder = Path(options.build).resolve(), Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = build / "sizing" / "classf_driver.json"
    r_load = float(json.loads(record.read_text())["r_load_ohm"])

    # The schematic with the back-annotated capacitance, as the sizing saw it
    wiring = sizing.read_wiring(Path(options.design))
    netlist = folder / "annotated.spice"
    source = (build / "classf_driver" / "classf_driver.spice").read_text()
    netlist.write_text(backannotate.annotated(source, wiring) if wiring is not None else source)
    header = drive.header_file(CORNER, folder)

    # Every orientation: its couplings as drawn, then the net bench with them
    options_list = list(itertools.product(*drawn_first(LAYOUT.read_text()).values()))
    say(f"floorplan: {len(options_list)} orientations, {options.jobs} at a time")

    def one(codes):
        pairs = drawn_pairs(codes, build, folder)
        found = terminations(netlist, {key: pair.k for key, pair in pairs.items()}, record, header,
                             folder / "_".join(codes) / "net")
        return codes, pairs, found

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(one, options_list))
    bare = terminations(netlist, {}, record, header, folder / "uncoupled")

    # Judge each by how far the couplings move the three terminations, R_load the floor
    table = [(movement(bare, found, r_load), index, codes, pairs, found)
             for index, (codes, pairs, found) in enumerate(results)]
    best = table[least_moved([entry[0] for entry in table])]
    lines = [f"# Written by benches/floorplan.py: spiral couplings and terminations at {CORNER} for every orientation",
             f"# net bench on the annotated schematic of {build}, k against the series inductors",
             f"{'orientation':<34} " + " ".join(f"{key:>8}" for key in coupling.PAIR_KEYS)
             + f" {'Z1 ohm':>8} {'deg':>6} {'Z2/R':>6} {'Z3 ohm':>8} {'deg':>6} {'moved':>6}",
             f"{'none (uncoupled)':<34} " + " ".join(f"{0.0:+8.4f}" for _ in coupling.PAIR_KEYS) + row_tail(bare, 0.0)]
    for score, _, codes, pairs, found in table:
        mark = "  chosen" if codes == best[2] else ""
        lines.append(f"{orientation_text(codes):<34} " + " ".join(f"{pairs[key].k:+8.4f}" for key in coupling.PAIR_KEYS)
                     + row_tail(found, score) + mark)
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    say(f"floorplan: least movement with {orientation_text(best[2])}; wrote {folder / 'table.txt'}")
    return 0


def movement(bare, found, r_load):
    """Largest distance of Z(f0), Z(2f0) and Z(3f0) from the uncoupled ones, R_load the floor."""
    return max(ac.distance(impedance(bare, order), impedance(found, order), r_load) for order in (1, 2, 3))


def least_moved(scores, tie=1e-3):
    """Index of the least movement; a tie keeps the earlier entry, the drawn orientation being first.

    Mirror twins give the same k and differ only in the last digits of the
    segment sums, so scores within `tie` of the least count as tied.
    """
    if not scores or not all(math.isfinite(score) for score in scores):
        raise ValueError(f"cannot pick the least of {scores!r}")
    least = min(scores)
    return next(index for index, score in enumerate(scores) if score <= least + tie)


def impedance(found, order):
    return cmath.rect(found[f"z{order}_ohm"], math.radians(found[f"z{order}_phase_deg"]))


def row_tail(found, score):
    return (f" {found['z1_ohm']:8.1f} {found['z1_phase_deg']:6.1f} {found['z2_ratio']:6.3f} {found['z3_ohm']:8.1f} "
            f"{found['z3_phase_deg']:6.1f} {score:6.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (coupling.CouplingError, backannotate.BackannotationError, sizing.SizingError, drive.DriveError,
            network.NetworkError, OSError, KeyError, ValueError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)
