#!/usr/bin/env python3
# Transient rescore of the leading pairs

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, device, sizing, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
GENERATOR = ROOT / ".venv-gen" / "bin" / "python"
MODEL = ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"

# Shunt resistances tried for the gate stabiliser, with C_shunt held, and its rows
SHUNTS = (0.8e3, 1.0e3, 1.2e3, 1.5e3, 1.8e3, 2.2e3, 2.7e3, 3.3e3)
MU_LEAST = 1.0
K_LEAST = 1.05
DELTA_MOST = 1.0

# The corners of the rescore: the least output, and the most DC power with both supplies 5 % high
OUTPUT_CORNER = "ss_wcs_hot"
POWER_CORNER = "ff_wcs_cold"
SUPPLY_RISE = 1.05


def say(text):
    print(text, file=sys.stderr, flush=True)


def run(command, what):
    say("choose: " + " ".join(str(word) for word in command))
    result = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"choose: {what} failed with {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def header(corner, vdd, folder):
    """Model lines of one corner, with the spiral model that the corner's sheet resistance reaches."""
    lines = spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, vdd, dict(corner.params))
    path = folder / f"{corner.name}_{round(vdd * 1000)}mV.spice"
    path.write_text(lines + f".include {MODEL}\n")
    return path


def bench_netlist(design, place):
    """The driver netlist that the benches judge: the schematic with the back-annotated wiring, where there is one,
    since the sizing has made room for that wiring."""
    netlist = place / "classf_driver.spice"
    wiring = sizing.read_wiring(design)
    if wiring is None:
        return netlist
    annotated = place / "annotated.spice"
    annotated.write_text(backannotate.annotated(netlist.read_text(), wiring))
    return annotated


def rescore(design, row, folder, corners):
    """Size one pair, write its core and driver, and run the short transient at the two corners."""
    name = f"{row['supply_v']:g}V_{row['r_load_ohm']:g}ohm"
    place = folder / name
    record = place / "record.json"
    run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", design, "--supply", row["supply_v"],
         "--r-load", row["r_load_ohm"], "--out", record, "--jobs", 2], f"sizing {name}")
    run([GENERATOR, "generators/classf_driver.py", "--record", record, "--out", place], f"driver netlist {name}")
    netlist = bench_netlist(design, place)

    found = {}
    for corner_name, vdd in ((OUTPUT_CORNER, 1.2), (POWER_CORNER, 1.2 * SUPPLY_RISE)):
        corner = corners[corner_name]
        runs = place / f"tran_{corner_name}"
        runs.mkdir(parents=True, exist_ok=True)
        printed = run([sys.executable, "benches/tran.py", "--header", header(corner, vdd, runs), "--netlist",
                       netlist, "--dir", runs, "--record", record, "--vdd", vdd],
                      f"tran of {name} at {corner_name}")
        found[corner_name] = device.parse_printed(printed)
    return found


def stabilise(design, row, folder, corners):
    """The largest shunt resistance whose driver keeps the stability rows at every locked corner.

    A larger shunt takes less of the input power, so the search keeps the
    largest that holds mu of at least 1, K of at least 1.05 where mu dips
    least, and abs(Delta) of at most 1.
    """
    name = f"{row['supply_v']:g}V_{row['r_load_ohm']:g}ohm"
    sized = json.loads((folder / name / "record.json").read_text())
    tried = []
    for shunt in SHUNTS:
        place = folder / name / f"shunt_{shunt:g}ohm"
        place.mkdir(parents=True, exist_ok=True)
        record = dict(sized, classf_core=dict(sized["classf_core"], r_shunt=shunt))
        (place / "record.json").write_text(json.dumps(record, indent=2) + "\n")
        run([GENERATOR, "generators/classf_driver.py", "--record", place / "record.json", "--out", place],
            f"driver netlist with a {shunt:g} ohm shunt")
        netlist = bench_netlist(design, place)
        worst = {"mu": (math.inf, ""), "k": (math.inf, ""), "delta": (-math.inf, "")}
        for corner in corners.values():
            runs = place / corner.name
            runs.mkdir(parents=True, exist_ok=True)
            figures = device.parse_printed(run(
                [sys.executable, "benches/stability.py", "--header", header(corner, corner.vdd, runs), "--netlist",
                 netlist, "--dir", runs, "--record", place / "record.json", "--vdd", corner.vdd],
                f"stability with a {shunt:g} ohm shunt at {corner.name}"))
            where = (f"{corner.name}, {figures['mu_dip_ghz']:.3g} GHz, gate {figures['mu_dip_gate_v']:.2f} V, "
                     f"VDD_PA {figures['mu_dip_vdd_pa_v']:.3f} V")
            worst["mu"] = min(worst["mu"], (figures["mu_min"], f"{corner.name}, {figures['mu_min_ghz']:.3g} GHz"))
            worst["k"] = min(worst["k"], (figures["k_at_mu_dip"], where))
            worst["delta"] = max(worst["delta"], (figures["delta_max"], corner.name))
        holds = worst["mu"][0] >= MU_LEAST and worst["k"][0] >= K_LEAST and worst["delta"][0] <= DELTA_MOST
        tried.append({"r_shunt_ohm": shunt, "mu_min": worst["mu"][0], "mu_min_at": worst["mu"][1],
                      "k_at_dip": worst["k"][0], "k_at_dip_at": worst["k"][1], "delta_max": worst["delta"][0],
                      "holds": holds})
        say(f"choose: shunt {shunt:g} ohm: mu {worst['mu'][0]:.5f}, K {worst['k'][0]:.3f} at {worst['k'][1]}, "
            f"{'holds' if holds else 'fails'}")
    holding = [entry for entry in tried if entry["holds"]]
    if not holding:
        raise SystemExit("choose: no shunt resistance keeps the stability rows")
    return max(holding, key=lambda entry: entry["r_shunt_ohm"]), tried


def main():
    parser = argparse.ArgumentParser(description="Rescore the sizing's leading pairs with the short transient")
    parser.add_argument("--design", default="designs/classf_driver.toml", help="design file")
    parser.add_argument("--out", default="build/choose", help="run folder")
    options = parser.parse_args()
    design = Path(options.design)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    budget = sizing.load_design(design)["budget"]["dc_power"]

    # Rank every pair by the estimate, the choice file left aside
    estimate = folder / "estimate.json"
    run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", design, "--estimate", "--out", estimate,
         "--jobs", 2], "the estimate")
    table = json.loads(estimate.read_text())["candidates"]
    leading = sorted((row for row in table if row["leading"]), key=lambda row: row["rank"])

    # Rescore the leading pairs and keep the best worst-corner output within the DC budget
    for row in leading:
        found = rescore(design, row, folder, corners)
        row["tran_pout_dbm"] = min(found[name]["pout_dbm"] for name in (OUTPUT_CORNER, POWER_CORNER))
        row["tran_pdc_uw"] = found[POWER_CORNER]["pdc_uw"]
        row["tran_corners"] = {name: {"pout_dbm": figures["pout_dbm"], "pdc_uw": figures["pdc_uw"],
                                      "drain_eff_pct": figures["drain_eff_pct"]} for name, figures in found.items()}
        say(f"choose: {row['supply_v']:g} V, {row['r_load_ohm']:g} ohm: {row['tran_pout_dbm']:.2f} dBm, "
            f"{row['tran_pdc_uw']:.0f} uW")
    within = [row for row in leading if row["tran_pdc_uw"] <= budget * 1e6]
    if not within:
        raise SystemExit("choose: no leading pair stays within the DC budget in the transient")
    best = max(within, key=lambda row: (round(row["tran_pout_dbm"] / sizing.TIE_DB), -row["tran_pdc_uw"]))

    # Size the gate stabiliser for the chosen pair's width
    shunt, tried = stabilise(design, best, folder, corners)
    write(design, best, table, budget, shunt, tried)
    return 0


def write(design, best, table, budget, shunt, tried):
    path = sizing.choice_path(design)
    lines = [
        "# Written by make choose (benches/choose.py); make choose writes it again, never edit it by hand",
        f'design = "{design.name}"',
        f'design_sha256 = "{sizing.digest(design)}"',
        f'wiring_sha256 = "{sizing.digest(wiring) if (wiring := sizing.wiring_path(design)).exists() else "none"}"',
        f"dc_budget_uw = {budget * 1e6:g}",
        f'rule = "greatest output at {OUTPUT_CORNER} and {POWER_CORNER} (supplies 5 % high) in the short tran, '
        f'within the DC budget at {POWER_CORNER}"',
        "",
        "[chosen]",
        f"supply_v = {best['supply_v']:g}",
        f"r_load_ohm = {best['r_load_ohm']:g}",
        f"tran_pout_dbm = {best['tran_pout_dbm']:.3f}",
        f"tran_pdc_uw = {best['tran_pdc_uw']:.1f}",
        "",
        "[stabiliser]",
        f"r_shunt_ohm = {shunt['r_shunt_ohm']:g}",
        f"c_shunt_f = {sizing.GATE_NETWORK['c_shunt']:g}",
        f"mu_min = {shunt['mu_min']:.6g}",
        f"mu_min_at = {json.dumps(shunt['mu_min_at'])}",
        f"k_at_dip = {shunt['k_at_dip']:.6g}",
        f"k_at_dip_at = {json.dumps(shunt['k_at_dip_at'])}",
        f"delta_max = {shunt['delta_max']:.6g}",
    ]
    for entry in tried:
        lines += ["", "[[shunt]]", f"r_shunt_ohm = {entry['r_shunt_ohm']:g}", f"mu_min = {entry['mu_min']:.6g}",
                  f"k_at_dip = {entry['k_at_dip']:.6g}", f"k_at_dip_at = {json.dumps(entry['k_at_dip_at'])}",
                  f"delta_max = {entry['delta_max']:.6g}", f"holds = {'true' if entry['holds'] else 'false'}"]
    for row in table:
        lines += ["", "[[candidate]]", f"supply_v = {row['supply_v']:g}", f"r_load_ohm = {row['r_load_ohm']:g}",
                  f"rank = {row['rank'] if row['rank'] is not None else 0}",
                  f"lost = {json.dumps(row['lost'])}"]
        for key in ("output_dbm", "dc_power_w", "ratio_2f0_least", "c_pad_f", "width_m"):
            if key in row:
                lines.append(f"{key} = {row[key]:.6g}")
        if "tran_pout_dbm" in row:
            lines += [f"tran_pout_dbm = {row['tran_pout_dbm']:.3f}", f"tran_pdc_uw = {row['tran_pdc_uw']:.1f}"]
    path.write_text("\n".join(lines) + "\n")
    print(f"choose: wrote {path}: {best['supply_v']:g} V and {best['r_load_ohm']:g} ohm, "
          f"{best['tran_pout_dbm']:.2f} dBm in the transient")


if __name__ == "__main__":
    sys.exit(main())
