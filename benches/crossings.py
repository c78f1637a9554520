#!/usr/bin/env python3
# Crossing grid of the dc bench

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import crossings, device, spice  # noqa: E402

NOMINAL_VDD = 1.2
NOMINAL_DRAIN = 0.6


def run_point(point, netlist, out):
    folder = out / point.name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = round(NOMINAL_VDD * point.supply, 4)
    header = folder / "header.spice"
    header.write_text(spice.corner_header(point.process, point.res, point.cap, point.temp, vdd, point.params))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dc.py"), "--header", str(header), "--netlist", str(netlist),
         "--dir", str(folder), "--vdd", str(vdd), "--drain", str(round(NOMINAL_DRAIN * point.supply, 4))],
        capture_output=True, text=True, timeout=spice.TIMEOUT,
    )
    (folder / "dc.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return point, None, result.stderr.strip().splitlines()[-1:]
    return point, device.parse_printed(result.stdout), []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the dc bench over the full crossing grid")
    parser.add_argument("--netlist", default="build/signoff/classf_driver/netlists/classf_core.spice")
    parser.add_argument("--config", default="signoff/classf_driver.toml")
    parser.add_argument("--limits", default="signoff/classf_driver.limits.toml")
    parser.add_argument("--out", default="build/crossings/classf_core")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.exists():
        parser.error(f"{netlist} is missing; run signoff first")
    rows = crossings.rows_from_config(Path(args.config).read_text(), "dc")
    out = Path(args.out).resolve()
    points = crossings.grid(crossings.params_by_resistor_corner(Path(args.limits).read_text()))
    print(f"crossings: {len(points)} points on {netlist.name}, {args.jobs} at once", flush=True)

    # Run every point
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for done, (point, figures, reason) in enumerate(pool.map(lambda p: run_point(p, netlist, out), points), 1):
            if figures is None:
                failures.append((point.name, reason))
            else:
                results.append((point.name, figures))
            if done % 45 == 0:
                print(f"crossings: {done} of {len(points)} done", flush=True)

    # Write the table and judge it
    with open(out / "values.csv", "w", newline="") as table:
        writer = csv.writer(table)
        names = sorted({name for _, figures in results for name in figures})
        writer.writerow(["point", *names])
        for where, figures in results:
            writer.writerow([where, *(figures.get(name, "") for name in names)])
    for where, reason in failures:
        print(f"crossings: {where} failed: {' '.join(reason)}")
    verdicts = crossings.judge(results, rows)
    for verdict in verdicts:
        low, high = verdict.lowest, verdict.highest
        print(f"{verdict.row}: {low[0]:.6g} at {low[1]} to {high[0]:.6g} at {high[1]}, {len(verdict.misses)} misses")
        for where, value in verdict.misses:
            print(f"  miss {where}: {value:.6g}")
    missed = failures or any(verdict.misses for verdict in verdicts)
    print(f"crossings: {'MISSED' if missed else 'held'} over {len(results)} points, table in {out / 'values.csv'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
