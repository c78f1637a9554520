#!/usr/bin/env python3
# Short tran of classf_driver with every spiral's inductance scaled, at the low-C corners

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import device, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
MODEL = ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"
CORNERS = ("tt_bcs_cold", "ss_bcs_hot", "ff_bcs_cold", "ff_bcs_hot")
COLUMNS = ("pout_dbm", "pdc_uw", "drain_eff_pct", "h2_dbc", "h3_dbc")
LIND = re.compile(r"\blind=(['\"]?)([0-9.eE+-]+)\1")


def scaled(text, scale):
    """Return the netlist text with every lind multiplied by scale, and the count of lines changed."""
    count = 0

    def times(found):
        nonlocal count
        count += 1
        quote = found.group(1)
        return f"lind={quote}{float(found.group(2)) * scale:.6e}{quote}"

    # A continuation line belongs to the statement above it, so an instance's lind may sit on either
    lines, instance = [], False
    for line in text.splitlines():
        stripped = line.lstrip()
        if not stripped.startswith("+"):
            instance = stripped[:1].upper() == "X"
        lines.append(LIND.sub(times, line) if instance else line)
    return "\n".join(lines) + "\n", count


def one(corner, scale, netlist, record, folder):
    """Run the short form at one corner with the scaled netlist and return its figures."""
    place = folder / f"{corner.name}_l{scale:.2f}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, corner.vdd,
                                          dict(corner.params)) + f".include {MODEL}\n")
    command = [sys.executable, "benches/tran.py", "--header", str(header), "--netlist", str(netlist), "--dir",
               str(place), "--record", str(record), "--form", "short", "--vdd", str(corner.vdd),
               "--corner", corner.name]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=spice.TIMEOUT)
    (place / "tran.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"spread: {corner.name} at L x {scale} failed:\n{result.stderr[-2000:]}")
    figures = device.parse_printed(result.stdout)
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        raise SystemExit(f"spread: {corner.name} at L x {scale} printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Short tran of classf_driver with every spiral's L scaled")
    parser.add_argument("--netlist", default="build/classf_driver/classf_driver.spice")
    parser.add_argument("--record", default="build/sizing/classf_driver.json")
    parser.add_argument("--out", default="build/spread")
    parser.add_argument("--scales", type=float, nargs="+", default=[0.95, 1.0, 1.05])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    options = parser.parse_args(argv)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(options.netlist)
    if not source.exists():
        parser.error(f"{source} is missing; run make netlist first")
    by_name = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    unknown = [name for name in options.corners if name not in by_name]
    if unknown:
        parser.error(f"no locked corner named {', '.join(unknown)}")

    # Write one netlist per scale, every spiral line scaled
    netlists = {}
    for scale in options.scales:
        text, count = scaled(source.read_text(), scale)
        if count == 0:
            parser.error(f"{source} holds no lind to scale")
        netlists[scale] = folder / f"classf_driver_l{scale:.2f}.spice"
        netlists[scale].write_text(text)
        print(f"spread: L x {scale:.2f}: {count} spiral lines scaled", flush=True)

    # Run every corner at every scale
    jobs = [(by_name[name], scale) for scale in options.scales for name in options.corners]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        found = list(pool.map(lambda job: one(job[0], job[1], netlists[job[1]].resolve(),
                                              Path(options.record).resolve(), folder), jobs))

    # Print the table and keep it beside the runs
    lines = ["corner        L x  " + " ".join(f"{name:>14}" for name in COLUMNS)]
    for (corner, scale), figures in zip(jobs, found):
        lines.append(f"{corner.name:<13} {scale:.2f} " + " ".join(f"{figures[name]:>14.3f}" for name in COLUMNS))
    text = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
