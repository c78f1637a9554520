#!/usr/bin/env python3
# Choice of the pair on the extracted block

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, choice, device, drive, sizing, spice  # noqa: E402

LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
CONFIG = ROOT / "signoff" / "classf_driver.toml"
GENERATOR = ROOT / ".venv-gen" / "bin" / "python"

# Off-state clamps, total width and fingers; the layout holds up to 16 fingers left of the main device
CLAMPS = ((20e-6, 8), (40e-6, 16))

# Shunt resistances tried for the gate stabiliser, with C_shunt held, and its rows
SHUNTS = (0.8e3, 1.0e3, 1.2e3, 1.5e3, 1.8e3, 2.2e3, 2.7e3, 3.3e3)
MU_LEAST = 1.0
K_LEAST = 1.05
DELTA_MOST = 1.0


def say(text):
    print(text, file=sys.stderr, flush=True)


def run(command, what, cwd=ROOT):
    say("choose: " + " ".join(str(word) for word in command))
    result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"choose: {what} failed with {result.returncode}:\n{result.stdout[-1000:]}\n"
                         f"{result.stderr[-2000:]}")
    return result.stdout


# One trial: a pair with its L3 scale, clamp and shunt, built, extracted, driven and judged

class Trial:
    def __init__(self, supply, r_load, l3_scale, clamp, stabiliser):
        self.supply, self.r_load, self.l3_scale = float(supply), float(r_load), float(l3_scale)
        self.clamp, self.stabiliser = tuple(clamp), dict(stabiliser)
        self.emf = self.gate = None
        self.figures, self.judgement = {}, None

    @property
    def name(self):
        return (f"{self.supply:g}V_{self.r_load:g}ohm_l3x{self.l3_scale:g}_clamp{self.clamp[0] * 1e6:g}um_"
                f"shunt{self.stabiliser['r_shunt_ohm']:g}ohm")

    @property
    def key(self):
        return (self.supply, self.r_load, -self.l3_scale, self.clamp[0], self.stabiliser["r_shunt_ohm"])

    def label(self):
        return (f"{self.supply:g} V, {self.r_load:g} ohm, L3 x {self.l3_scale:g}, clamp {self.clamp[0] * 1e6:g} um, "
                f"shunt {self.stabiliser['r_shunt_ohm']:g} ohm")


def provisional(design, wiring, folder, trial):
    """A copy of the design whose choice file names one trial, for make to build from."""
    place = folder / "design"
    place.mkdir(parents=True, exist_ok=True)
    copy = place / design.name
    shutil.copyfile(design, copy)
    if wiring.exists():
        shutil.copyfile(wiring, sizing.wiring_path(copy))
    lines = [
        "# Provisional choice of make choose for one trial; it is never committed",
        f'design_sha256 = "{sizing.digest(copy)}"',
        f'wiring_sha256 = "{sizing.digest(wiring) if wiring.exists() else "none"}"',
        "",
        "[chosen]",
        f"supply_v = {trial.supply!r}",
        f"r_load_ohm = {trial.r_load!r}",
        f"l3_scale = {trial.l3_scale!r}",
        "",
        "[stabiliser]",
        f"r_shunt_ohm = {trial.stabiliser['r_shunt_ohm']!r}",
        f"c_shunt_f = {trial.stabiliser['c_shunt_f']!r}",
        "",
        "[clamp]",
        f"clamp_width_m = {trial.clamp[0]!r}",
        f"clamp_fingers = {trial.clamp[1]}",
    ]
    choice.choice_path(copy).write_text("\n".join(lines) + "\n")
    return copy


def judge_runs(trial, copy, build, jobs):
    """Every run of the choice on the trial's extracted netlist, in parallel, with the closed drive."""
    netlist = build / "extracted" / "classf_driver" / "classf_driver.spice"
    record = build / "sizing" / "classf_driver.json"

    def one(entry):
        corner, vdd, bench = entry
        place = build / "choose" / f"{bench}_{corner}_{round(vdd * 1000)}mV"
        place.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "benches/tran.py", "--header", drive.header_file(corner, place, vdd=vdd), "--netlist",
                   netlist, "--dir", place, "--record", record, "--vdd", vdd, "--design", copy]
        if bench == "off":
            command.append("--off")
        printed = device.parse_printed(run(command, f"{bench} of {trial.name} at {corner}"))
        return choice.run_label(corner, vdd, bench), (bench, printed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, choice.RUNS))


def attempt(trial, design, wiring, folder, rows, jobs):
    """Build one trial from source, close its drive on the extraction and judge it."""
    place = folder / trial.name
    build = place / "build"
    copy = provisional(design, wiring, place, trial)
    started = time.monotonic()
    run(["make", f"DESIGN={copy}", f"BUILD={build}", f"JOBS={jobs}", "extract"], f"the build of {trial.name}")
    record_path = build / "sizing" / "classf_driver.json"
    netlist = build / "extracted" / "classf_driver" / "classf_driver.spice"
    drive.close(copy, record_path, netlist.resolve(), build / "drive")
    closed = drive.load(copy, json.loads(record_path.read_text()))
    trial.emf, trial.gate = closed["emf_v"], closed["gate_amplitude_v"]
    trial.figures = judge_runs(trial, copy, build, jobs)
    trial.judgement = choice.judge(trial.figures, rows)
    outcome = ("meets every row" if trial.judgement.meets else "misses " + "; ".join(trial.judgement.misses))
    say(f"choose: {trial.label()}: EMF {trial.emf:.4f} V, least margin {trial.judgement.least:.3f} "
        f"({trial.judgement.least_row}, {trial.judgement.least_run}), {outcome}, "
        f"{time.monotonic() - started:.0f} s")
    return trial


def with_clamp(trial, design, wiring, folder, rows, jobs):
    """The trial, and with the clamp sized up while the EN-low output lies inside its budget."""
    tried = [attempt(trial, design, wiring, folder, rows, jobs)]
    for clamp in CLAMPS[CLAMPS.index(trial.clamp) + 1:]:
        if not choice.off_inside_budget(tried[-1].judgement, rows):
            break
        say(f"choose: {tried[-1].label()}: EN-low output "
            f"{tried[-1].judgement.worst['off_pout_dbm']['value']:.2f} dBm lies inside its budget, so the clamp "
            f"grows to {clamp[0] * 1e6:g} um")
        grown = Trial(trial.supply, trial.r_load, trial.l3_scale, clamp, trial.stabiliser)
        tried.append(attempt(grown, design, wiring, folder, rows, jobs))
    return tried


def stabilise(design, record_path, folder, corners):
    """The largest shunt resistance whose driver keeps the stability rows at every locked corner.

    The trials' record is used with the shunt changed, on the schematic with the back-annotated
    capacitance added. A larger shunt takes less of the input power, so the search keeps the
    largest that holds mu of at least 1, K of at least 1.05 where mu dips least, and abs(Delta)
    of at most 1.
    """
    sized = json.loads(Path(record_path).read_text())
    wiring = sizing.read_wiring(design)
    tried = []
    for shunt in SHUNTS:
        place = folder / f"shunt_{shunt:g}ohm"
        place.mkdir(parents=True, exist_ok=True)
        record = dict(sized, classf_core=dict(sized["classf_core"], r_shunt=shunt))
        (place / "record.json").write_text(json.dumps(record, indent=2) + "\n")
        run([GENERATOR, "generators/classf_driver.py", "--record", place / "record.json", "--out", place],
            f"driver netlist with a {shunt:g} ohm shunt")
        netlist = place / "classf_driver.spice"
        if wiring is not None:
            netlist = place / "annotated.spice"
            netlist.write_text(backannotate.annotated((place / "classf_driver.spice").read_text(), wiring))
        worst = {"mu": (math.inf, ""), "k": (math.inf, ""), "delta": (-math.inf, "")}
        for corner in corners.values():
            runs = place / corner.name
            runs.mkdir(parents=True, exist_ok=True)
            figures = device.parse_printed(run(
                [sys.executable, "benches/stability.py", "--header", drive.header_file(corner.name, runs), "--netlist",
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


def present_stabiliser(design):
    """The shunt of the committed choice file, read for its values alone, or the plan's starting one."""
    path = choice.choice_path(design)
    try:
        found = tomllib.loads(path.read_text()).get("stabiliser", {})
        return {"r_shunt_ohm": float(found["r_shunt_ohm"]), "c_shunt_f": float(found["c_shunt_f"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        return {"r_shunt_ohm": sizing.GATE_NETWORK["r_shunt"], "c_shunt_f": sizing.GATE_NETWORK["c_shunt"]}


def main():
    parser = argparse.ArgumentParser(description="Choose the pair on the extracted block with its drive closed")
    parser.add_argument("--design", default="designs/classf_driver.toml", help="design file")
    parser.add_argument("--out", default="build/choose", help="run folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="cores to share among the runs")
    options = parser.parse_args()
    started = time.monotonic()
    design = Path(options.design).resolve()
    wiring = sizing.wiring_path(design)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    loaded = sizing.load_design(design)
    budget = loaded["budget"]["dc_power"]
    rows = choice.rows_from(LIMITS, CONFIG)

    # Rank every pair by the estimate, the choice file left aside
    estimate = folder / "estimate.json"
    run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", design, "--estimate", "--out", estimate,
         "--jobs", 2], "the estimate")
    table = json.loads(estimate.read_text())["candidates"]
    leading = sorted((row for row in table if row["leading"]), key=lambda row: row["rank"])

    # Judge every leading pair on its own extraction, sizing the clamp up where the EN-low output needs it
    stabiliser = present_stabiliser(design)
    first_scale = loaded["drain"]["l3_scales"][0]
    share = max(1, options.jobs // len(leading))
    trials = [Trial(row["supply_v"], row["r_load_ohm"], first_scale, CLAMPS[0], stabiliser) for row in leading]
    with ThreadPoolExecutor(max_workers=len(trials)) as pool:
        tried = [entry for group in pool.map(
            lambda trial: with_clamp(trial, design, wiring, folder, rows, share), trials) for entry in group]
    best = pick_best(tried)
    say(f"choose: {best.label()} leads with a least margin of {best.judgement.least:.3f}")

    # Try the other L3 scales for the leading pair, and keep one where the least margin grows
    for scale in loaded["drain"]["l3_scales"][1:]:
        variant = Trial(best.supply, best.r_load, scale, best.clamp, best.stabiliser)
        tried += with_clamp(variant, design, wiring, folder, rows, options.jobs)
    best = pick_best(tried)

    # Size the gate stabiliser for the chosen width; judge the choice again if the shunt moves
    shunt, shunts = stabilise(design, folder / best.name / "build" / "sizing" / "classf_driver.json",
                              folder / "stabiliser", corners)
    if shunt["r_shunt_ohm"] != best.stabiliser["r_shunt_ohm"]:
        moved = Trial(best.supply, best.r_load, best.l3_scale, best.clamp,
                      {"r_shunt_ohm": shunt["r_shunt_ohm"], "c_shunt_f": best.stabiliser["c_shunt_f"]})
        tried += with_clamp(moved, design, wiring, folder, rows, options.jobs)
        best = tried[-1]
        if not best.judgement.meets:
            raise SystemExit(f"choose: with the {shunt['r_shunt_ohm']:g} ohm shunt that stability needs, "
                             f"{best.label()} misses: {'; '.join(best.judgement.misses)}")
    write(design, wiring, best, tried, table, budget, shunt, shunts, time.monotonic() - started)
    return 0


def pick_best(tried):
    try:
        key, _ = choice.pick([(trial.key, trial.judgement) for trial in tried])
    except choice.ChoiceError as error:
        lines = "\n".join(f"  {trial.label()}: " + json.dumps({name: round(entry["value"], 4) for name, entry
                                                               in trial.judgement.worst.items()})
                          for trial in tried)
        raise SystemExit(f"choose: {error}\nfigures of every trial:\n{lines}") from None
    return next(trial for trial in tried if trial.key == key)


def toml_string(text):
    return json.dumps(str(text))


def write(design, wiring, best, tried, table, budget, shunt, shunts, seconds):
    path = choice.choice_path(design)
    found = best.judgement
    lines = [
        "# Written by make choose (benches/choose.py); make choose writes it again, never edit it by hand",
        f'design = "{design.name}"',
        f'design_sha256 = "{sizing.digest(design)}"',
        f'wiring_sha256 = "{sizing.digest(wiring) if wiring.exists() else "none"}"',
        f"dc_budget_uw = {budget * 1e6:g}",
        'rule = "every binding row and both EN-low rows at their worst corners on the extracted block with its '
        'drive closed, then the greatest least margin in units of each budget\'s headroom"',
        f"seconds = {seconds:.0f}",
        "",
        "[chosen]",
        f"supply_v = {best.supply:g}",
        f"r_load_ohm = {best.r_load:g}",
        f"l3_scale = {best.l3_scale:g}",
        f"emf_v = {best.emf:.6g}",
        f"least_margin = {found.least:.4f}",
        f"least_row = {toml_string(found.least_row)}",
        f"least_run = {toml_string(found.least_run)}",
        "",
        "[stabiliser]",
        f"r_shunt_ohm = {shunt['r_shunt_ohm']:g}",
        f"c_shunt_f = {best.stabiliser['c_shunt_f']:g}",
        f"mu_min = {shunt['mu_min']:.6g}",
        f"mu_min_at = {toml_string(shunt['mu_min_at'])}",
        f"k_at_dip = {shunt['k_at_dip']:.6g}",
        f"k_at_dip_at = {toml_string(shunt['k_at_dip_at'])}",
        f"delta_max = {shunt['delta_max']:.6g}",
        "",
        "[clamp]",
        f"clamp_width_m = {best.clamp[0]:g}",
        f"clamp_fingers = {best.clamp[1]}",
    ]
    for entry in shunts:
        lines += ["", "[[shunt]]", f"r_shunt_ohm = {entry['r_shunt_ohm']:g}", f"mu_min = {entry['mu_min']:.6g}",
                  f"k_at_dip = {entry['k_at_dip']:.6g}", f"k_at_dip_at = {toml_string(entry['k_at_dip_at'])}",
                  f"delta_max = {entry['delta_max']:.6g}", f"holds = {'true' if entry['holds'] else 'false'}"]
    for trial in tried:
        judged = trial.judgement
        worst = ", ".join(f"{name} = {entry['value']:.6g}" for name, entry in judged.worst.items())
        where = ", ".join(f"{name} = {toml_string(entry['run'])}" for name, entry in judged.worst.items())
        lines += ["", "[[trial]]", f"supply_v = {trial.supply:g}", f"r_load_ohm = {trial.r_load:g}",
                  f"l3_scale = {trial.l3_scale:g}", f"clamp_width_m = {trial.clamp[0]:g}",
                  f"clamp_fingers = {trial.clamp[1]}", f"r_shunt_ohm = {trial.stabiliser['r_shunt_ohm']:g}",
                  f"emf_v = {trial.emf:.6g}", f"gate_amplitude_v = {trial.gate:.6g}",
                  f"meets = {'true' if judged.meets else 'false'}", f"least_margin = {judged.least:.4f}",
                  f"least_row = {toml_string(judged.least_row)}", f"least_run = {toml_string(judged.least_run)}",
                  f"misses = [{', '.join(toml_string(miss) for miss in judged.misses)}]",
                  f"worst = {{{worst}}}", f"worst_run = {{{where}}}"]
    for row in table:
        lines += ["", "[[candidate]]", f"supply_v = {row['supply_v']:g}", f"r_load_ohm = {row['r_load_ohm']:g}",
                  f"rank = {row['rank'] if row['rank'] is not None else 0}",
                  f"lost = {json.dumps(row['lost'])}"]
        for key in ("output_dbm", "dc_power_w", "ratio_2f0_least", "c_pad_f", "width_m"):
            if key in row:
                lines.append(f"{key} = {row[key]:.6g}")
    path.write_text("\n".join(lines) + "\n")
    print(f"choose: wrote {path}: {best.label()}, EMF {best.emf:.4f} V, least margin {found.least:.3f} "
          f"({found.least_row} at {found.least_run}), {seconds:.0f} s")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (choice.ChoiceError, drive.DriveError, sizing.SizingError, device.DeviceError, spice.SpiceError) as error:
        raise SystemExit(f"choose: {error}") from None
