#!/usr/bin/env python3
# Margins of the faults caught on the net rows

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import choice, device, drive  # noqa: E402

CONFIG = ROOT / "signoff" / "classf_driver.toml"
SKIPPED = ("build", ".venv", ".venv-gen", ".git", "__pycache__")

# A catch this close to its row gets a second catching entry: degrees, or a share of R_load
CLOSE = {"deg": 5.0, "": 0.01}


def say(text):
    print(text, file=sys.stderr, flush=True)


def net_entries(config):
    """Every [[fault]] entry caught on a net row at tt, with that row's figure, limit and unit."""
    table = tomllib.loads(Path(config).read_text())
    specs = {spec["name"]: spec for spec in table.get("spec", [])}
    entries = []
    for fault in table.get("fault", []):
        row = fault.get("fails", "")
        if not row.startswith("spec:net_"):
            continue
        spec = specs.get(row.removeprefix("spec:"))
        if spec is None or "max" not in spec or not spec.get("figure", "").startswith("net."):
            raise SystemExit(f"fault_margins: {fault['name']} names {row}, which is no net row with a max")
        if spec.get("unit", "") not in CLOSE:
            raise SystemExit(f"fault_margins: the row {spec['name']} is in {spec.get('unit')!r}, which has no "
                             f"closeness set")
        entries.append({"name": fault["name"], "patch": ROOT / fault["patch"], "row": spec["name"],
                        "figure": spec["figure"].removeprefix("net."), "limit": float(spec["max"]),
                        "unit": spec.get("unit", "")})
    if not entries:
        raise SystemExit(f"fault_margins: {config} holds no fault caught on a net row")
    return entries


def copy_tree(place, patch=None):
    """A copy of the project's sources, the venvs linked in, with a patch applied."""
    tree = place / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(*SKIPPED), copy_function=shutil.copy2)
    for venv in (".venv", ".venv-gen"):
        (tree / venv).symlink_to(ROOT / venv)
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree, capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise SystemExit(f"fault_margins: {patch.name} does not apply:\n{result.stdout}{result.stderr}")
    return tree


def net_figures(tree, folder):
    """Build the copy's extracted driver and run the net bench at tt on it."""
    environment = dict(os.environ, PYTHONPATH=str(tree / "src"))
    result = subprocess.run(["make", "extract", "JOBS=2"], cwd=tree, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"fault_margins: the build in {tree} failed:\n{result.stderr[-2000:]}")
    header = drive.header_file("tt", folder)
    result = subprocess.run([sys.executable, "benches/net.py", "--header", str(header), "--netlist",
                             str(tree / "build" / "extracted" / "classf_driver" / "classf_driver.spice"), "--dir",
                             str(folder / "net"), "--record", str(tree / "build" / "sizing" / "classf_driver.json"),
                             "--corner", "tt"], cwd=tree, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"fault_margins: the net bench in {tree} failed:\n{result.stderr[-2000:]}")
    return device.parse_printed(result.stdout)


def margin_of(entry, clean, faulted):
    """How far the fault's figure lies past its row, and whether that is close enough to want a second entry."""
    figure = entry["figure"]
    for name, found in (("clean", clean), ("fault", faulted)):
        if figure not in found or not math.isfinite(found[figure]):
            raise SystemExit(f"fault_margins: the {name} net run printed no {figure}")
    margin = faulted[figure] - entry["limit"]
    return {"name": entry["name"], "row": entry["row"], "figure": figure, "limit": entry["limit"],
            "clean": clean[figure], "fault": faulted[figure], "margin": margin, "caught": margin > 0.0,
            "close": margin < CLOSE[entry["unit"]], "unit": entry["unit"]}


def main():
    parser = argparse.ArgumentParser(description="Run the net rows at tt on every fault's copy")
    parser.add_argument("--design", default="designs/classf_driver.toml", help="design file whose choice is kept")
    parser.add_argument("--out", default="build/fault_margins", help="run folder")
    options = parser.parse_args()
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entries = net_entries(CONFIG)

    # Build the clean copy and one copy for each patch, in parallel
    patches = sorted({entry["patch"] for entry in entries})
    jobs = [("clean", None)] + [(patch.stem, patch) for patch in patches]

    def one(job):
        name, patch = job
        say(f"fault_margins: building {name}")
        return name, net_figures(copy_tree(folder / name, patch), folder / name)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(pool.map(one, jobs))
    margins = [margin_of(entry, found["clean"], found[entry["patch"].stem]) for entry in entries]
    for entry in margins:
        say(f"fault_margins: {entry['name']} on {entry['row']}: clean {entry['clean']:.4g}, fault {entry['fault']:.4g} "
            f"against {entry['limit']:g} {entry['unit']}, margin {entry['margin']:+.4g}"
            + (" (caught)" if entry["caught"] else " (escapes)") + (", close: add a second catching entry"
                                                                    if entry["caught"] and entry["close"] else ""))

    # Add the margins to the choice file
    path = choice.choice_path(Path(options.design))
    text = path.read_text()
    if "[[fault_margin]]" in text:
        text = text[:text.index("\n[[fault_margin]]")] + "\n"
    for entry in margins:
        text += "\n" + "\n".join([
            "[[fault_margin]]", f"name = {json.dumps(entry['name'])}", f"row = {json.dumps(entry['row'])}",
            f"figure = {json.dumps(entry['figure'])}", f"limit = {entry['limit']:g}", f"clean = {entry['clean']:.6g}",
            f"fault = {entry['fault']:.6g}", f"margin = {entry['margin']:.6g}",
            f"caught = {'true' if entry['caught'] else 'false'}", f"close = {'true' if entry['close'] else 'false'}",
        ]) + "\n"
    path.write_text(text)
    print(f"fault_margins: wrote {len(margins)} margins into {path}")
    escaped = [entry["name"] for entry in margins if not entry["caught"]]
    return 1 if escaped else 0


if __name__ == "__main__":
    sys.exit(main())
