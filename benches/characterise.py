#!/usr/bin/env python3
# Long-form transient at every locked corner

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import device, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
MODEL = ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"
COLUMNS = ("pout_dbm", "pdc_uw", "drain_eff_pct", "h2_dbc", "h3_dbc", "vd_peak_v", "vgate_amp_v",
           "window_change_pct")


def one(corner, netlist, record, folder):
    """Run the long form at one corner and return its figures."""
    place = folder / corner.name
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, corner.vdd,
                                          dict(corner.params)) + f".include {MODEL}\n")
    command = [sys.executable, "benches/tran.py", "--header", str(header), "--netlist", str(netlist), "--dir",
               str(place), "--record", str(record), "--form", "long", "--vdd", str(corner.vdd)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"characterise: {corner.name} failed:\n{result.stderr[-2000:]}")
    print(f"characterise: {corner.name} done", file=sys.stderr, flush=True)
    return device.parse_printed(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Long-form tran of classf_driver at every locked corner")
    parser.add_argument("--netlist", default="build/classf_driver/classf_driver.spice")
    parser.add_argument("--record", default="build/sizing/classf_driver.json")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    corners = device.locked_corners(LIMITS)
    folder = Path(options.out)

    # Run the corners, one ngspice thread each
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        found = list(pool.map(lambda corner: one(corner, Path(options.netlist).resolve(),
                                                 Path(options.record).resolve(), folder), corners))

    # Print the table and keep it beside the runs
    lines = ["corner        " + " ".join(f"{name:>17}" for name in COLUMNS)]
    for corner, figures in zip(corners, found):
        lines.append(f"{corner.name:<13} " + " ".join(f"{figures[name]:>17.4f}" for name in COLUMNS))
    text = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
