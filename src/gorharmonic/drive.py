# Drive closed on the extracted driver

import argparse
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from . import device, sizing, spice
from .choice import choice_path, read_choice
from .device import is_number

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "tran.py"
MODEL = Path(__file__).resolve().parent / "models" / "inductor.spice"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"

MAX_STEPS = 4
TOLERANCE = 0.01
VALUE_TOLERANCE = 1e-6
CORNER = "tt"
FORM = "short"
SOURCE_OHM = 50.0
ABOUT = "# Written by make drive (python -m gorharmonic.drive close); make drive writes it again, never edit it by hand"

# Values of the sizing record that set the drive at the gate, by their place in the record
DRIVE_VALUES = {
    "f0_hz": ("f0_hz",),
    "width_m": ("device", "width_m"),
    "length_m": ("device", "length_m"),
    "fingers": ("device", "fingers"),
    "gate_bias_v": ("device", "gate_bias_v"),
    "gate_amplitude_v": ("drive", "gate_amplitude_v"),
    "gate_wiring_f": ("drive", "gate_wiring_f"),
    "c_couple_f": ("classf_core", "c_couple"),
    "r_stab_ohm": ("classf_core", "r_stab"),
    "r_shunt_ohm": ("classf_core", "r_shunt"),
    "c_shunt_f": ("classf_core", "c_shunt"),
    "r_feed_ohm": ("classf_core", "r_feed"),
    "clamp_width_m": ("classf_core", "clamp_width"),
    "clamp_fingers": ("classf_core", "clamp_fingers"),
}
INPUTS = ("design", "choice", "wiring")
STEP_KEYS = ("emf_v", "gate_amplitude_v")
TOP_KEYS = {"emf_v", "available_dbm", "gate_amplitude_v", "target_v", "corner", "form", "netlist", "inputs",
            "record", "step"}


class DriveError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# Files beside the design

def drive_path(design_path):
    """The drive file that make drive writes beside a design file."""
    design_path = Path(design_path)
    return design_path.with_name(design_path.stem + ".drive.toml")


def input_paths(design_path):
    design_path = Path(design_path)
    return {"design": design_path, "choice": choice_path(design_path), "wiring": sizing.wiring_path(design_path)}


def digest(path):
    return sizing.digest(path) if Path(path).exists() else "none"


def input_digests(design_path):
    """Digest of each committed input that the drive was closed on, "none" for an absent file."""
    return {name: digest(path) for name, path in input_paths(design_path).items()}


# Record values that set the gate drive

def drive_values(record):
    """The record's values that set the gate drive, by name."""
    if not isinstance(record, dict):
        raise DriveError("the sizing record is not a table")
    found = {}
    for name, place in DRIVE_VALUES.items():
        value = record
        for key in place:
            if not isinstance(value, dict) or key not in value:
                raise DriveError(f"the sizing record lacks {'.'.join(place)}")
            value = value[key]
        if not is_number(value) or value <= 0:
            raise DriveError(f"the sizing record's {'.'.join(place)} is {value!r}, not a positive number")
        found[name] = float(value)
    return found


def moved_values(closed, record_values, tolerance=VALUE_TOLERANCE):
    """Names of the values that differ from those the drive was closed on by more than the relative tolerance."""
    moved = []
    for name in DRIVE_VALUES:
        if name not in closed or name not in record_values:
            moved.append((name, closed.get(name), record_values.get(name)))
        elif abs(record_values[name] - closed[name]) > tolerance * abs(closed[name]):
            moved.append((name, closed[name], record_values[name]))
    return moved


# Secant closure

def secant(measure, target, start, steps=MAX_STEPS, tolerance=TOLERANCE):
    """EMF whose gate amplitude lies within the tolerance of the target, and every step taken.

    measure(emf) runs the bench and returns the gate amplitude. The first
    correction is a proportional one, since the amplitude is nearly linear in
    the EMF; later ones are secant steps through the last two points. At most
    steps runs are made.
    """
    for name, value in (("target", target), ("start", start)):
        if not is_number(value) or value <= 0:
            raise DriveError(f"the {name} {value!r} V is not a positive amplitude")
    taken = []
    emf = start
    for _ in range(steps):
        amplitude = measure(emf)
        if not is_number(amplitude) or amplitude <= 0:
            raise DriveError(f"the bench read the gate amplitude as {amplitude!r} at an EMF of {emf:.6g} V")
        taken.append({"emf_v": emf, "gate_amplitude_v": amplitude})
        say(f"drive: step {len(taken)}: EMF {emf:.6f} V gives {amplitude:.6f} V at the gate "
            f"({100 * (amplitude / target - 1):+.3f} %)")
        if abs(amplitude / target - 1) <= tolerance:
            return emf, taken
        if len(taken) == 1:
            emf = emf * target / amplitude
        else:
            (first, low), (second, high) = ((step["emf_v"], step["gate_amplitude_v"]) for step in taken[-2:])
            if high == low:
                raise DriveError(f"the gate amplitude did not move between EMFs of {first:.6g} V and {second:.6g} V")
            emf = second + (target - high) * (second - first) / (high - low)
        if not is_number(emf) or emf <= 0:
            raise DriveError(f"the secant step asks for an EMF of {emf!r} V")
    last = taken[-1]
    raise DriveError(f"the gate amplitude did not come within {100 * tolerance:g} % of {target:g} V in {steps} runs "
                     f"(last: {last['gate_amplitude_v']:.6g} V at an EMF of {last['emf_v']:.6g} V)")


# Drive file

def available_dbm(emf, source=SOURCE_OHM):
    return 10 * math.log10(emf ** 2 / (8 * source) / 1e-3)


def text(emf, taken, target, values, digests, netlist, corner=CORNER, form=FORM):
    lines = [
        ABOUT,
        f"emf_v = {emf!r}",
        f"available_dbm = {available_dbm(emf)!r}",
        f"gate_amplitude_v = {taken[-1]['gate_amplitude_v']!r}",
        f"target_v = {target!r}",
        f'corner = "{corner}"',
        f'form = "{form}"',
        f"netlist = {json.dumps(str(netlist))}",
        "",
        "# Digests of the committed inputs the drive was closed on",
        "[inputs]",
        *(f'{name}_sha256 = "{digests[name]}"' for name in INPUTS),
        "",
        "# Record values that set the gate drive, compared within a relative 1e-6",
        "[record]",
        *(f"{name} = {values[name]!r}" for name in DRIVE_VALUES),
    ]
    for step in taken:
        lines += ["", "[[step]]", *(f"{key} = {step[key]!r}" for key in STEP_KEYS)]
    return "\n".join(lines) + "\n"


def read(path):
    """The drive file, checked entry by entry before anything is compared with it."""
    path = Path(path)
    if not path.exists():
        raise DriveError(f"there is no drive file {path}; run make drive")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DriveError(f"the drive file {path} is not TOML: {error}") from None
    unknown = sorted(set(table) - TOP_KEYS)
    if unknown:
        raise DriveError(f"the drive file {path} holds unknown entries: {', '.join(unknown)}")
    for key in ("emf_v", "available_dbm", "gate_amplitude_v", "target_v"):
        if key not in table:
            raise DriveError(f"the drive file {path} lacks {key}")
        if not is_number(table[key]) or (key != "available_dbm" and table[key] <= 0):
            raise DriveError(f"the drive file {path} gives {key} = {table[key]!r}, not a positive number")
    if abs(available_dbm(table["emf_v"]) - table["available_dbm"]) > 1e-6:
        raise DriveError(f"the drive file {path} gives {table['available_dbm']!r} dBm available, which its EMF "
                         f"of {table['emf_v']!r} V does not give")

    # Check the inputs, the record values and the steps
    inputs = table.get("inputs")
    if not isinstance(inputs, dict) or set(inputs) != {f"{name}_sha256" for name in INPUTS}:
        raise DriveError(f"the drive file {path} names the inputs {sorted(inputs or {})}, "
                         f"not {', '.join(name + '_sha256' for name in INPUTS)}")
    for key, value in inputs.items():
        if not (value == "none" or (isinstance(value, str) and len(value) == 64
                                    and all(char in "0123456789abcdef" for char in value))):
            raise DriveError(f"the drive file {path} gives inputs.{key} = {value!r}, not a digest")
    values = table.get("record")
    if not isinstance(values, dict):
        raise DriveError(f"the drive file {path} has no [record] table")
    unknown = sorted(set(values) - set(DRIVE_VALUES))
    if unknown:
        raise DriveError(f"the drive file {path} holds unknown record values: {', '.join(unknown)}")
    for name in DRIVE_VALUES:
        if name not in values:
            raise DriveError(f"the drive file {path} lacks record.{name}")
        if not is_number(values[name]) or values[name] <= 0:
            raise DriveError(f"the drive file {path} gives record.{name} = {values[name]!r}, not a positive number")
    steps = table.get("step")
    if not isinstance(steps, list) or not 1 <= len(steps) <= MAX_STEPS:
        raise DriveError(f"the drive file {path} holds {len(steps) if isinstance(steps, list) else 'no'} steps, "
                         f"not 1 to {MAX_STEPS}")
    for number, step in enumerate(steps, 1):
        if not isinstance(step, dict) or set(step) != set(STEP_KEYS):
            raise DriveError(f"the drive file {path}: step {number} must hold exactly {', '.join(STEP_KEYS)}")
        if not all(is_number(step[key]) and step[key] > 0 for key in STEP_KEYS):
            raise DriveError(f"the drive file {path}: step {number} holds a value that is not a positive number")
    if steps[-1]["emf_v"] != table["emf_v"] or steps[-1]["gate_amplitude_v"] != table["gate_amplitude_v"]:
        raise DriveError(f"the drive file {path} gives an EMF or gate amplitude other than its last step's")
    if abs(table["gate_amplitude_v"] / table["target_v"] - 1) > TOLERANCE:
        raise DriveError(f"the drive file {path} was not closed: {table['gate_amplitude_v']!r} V at the gate "
                         f"against {table['target_v']!r} V")
    return {"path": str(path), "emf_v": float(table["emf_v"]), "available_dbm": float(table["available_dbm"]),
            "gate_amplitude_v": float(table["gate_amplitude_v"]), "target_v": float(table["target_v"]),
            "inputs": {name: inputs[f"{name}_sha256"] for name in INPUTS}, "record": dict(values),
            "steps": [dict(step) for step in steps]}


def stale(found, design_path, record):
    """Why a read drive file no longer fits the committed inputs and the record, or an empty string."""
    reasons = []
    digests = input_digests(design_path)
    for name in INPUTS:
        if found["inputs"][name] != digests[name]:
            reasons.append(f"{input_paths(design_path)[name].name} changed (digest {found['inputs'][name][:12]}, "
                           f"now {digests[name][:12]})")
    for name, closed, now in moved_values(found["record"], drive_values(record)):
        reasons.append(f"the record's {name} is {now!r} where the drive was closed on {closed!r}")
    if abs(found["target_v"] - drive_values(record)["gate_amplitude_v"]) > VALUE_TOLERANCE * found["target_v"]:
        reasons.append(f"the drive was closed on {found['target_v']!r} V at the gate")
    return "; ".join(reasons)


def load(design_path, record):
    """The drive file beside a design file, refused when it is missing, garbled or stale.

    The drive file, the back-annotation and the choice file are each read and
    checked before any digest is compared, so a garbled file is named as such
    and not reported as a changed input.
    """
    found = read(drive_path(design_path))
    try:
        read_choice(design_path)
        sizing.read_wiring(design_path)
    except sizing.SizingError as error:
        raise DriveError(str(error)) from None
    reason = stale(found, design_path, record)
    if reason:
        raise DriveError(f"the drive file {found['path']} is stale: {reason}; run make drive")
    return found


# Closing the drive with the tran bench

def header_file(corner_name, folder, limits=LIMITS, vdd=None):
    """Model lines of one locked corner with the spiral model, as signoff writes them."""
    corners = {corner.name: corner for corner in device.locked_corners(limits)}
    if corner_name not in corners:
        raise DriveError(f"the limits file {limits} has no corner {corner_name}")
    corner = corners[corner_name]
    supply = corner.vdd if vdd is None else vdd
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner.name}_{round(supply * 1000)}mV.spice"
    path.write_text(spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, supply,
                                        dict(corner.params)) + f".include {MODEL}\n")
    return path


def bench_amplitude(netlist, record_path, folder, bench=BENCH, corner=CORNER, form=FORM, python=sys.executable,
                    design=None):
    """A function that runs the tran bench at one EMF and returns the gate amplitude it prints.

    The bench couples the spirals from the back-annotation beside the design.
    """
    folder = Path(folder)
    header = header_file(corner, folder)
    count = [0]

    def measure(emf):
        count[0] += 1
        place = folder / f"step_{count[0]}"
        command = [python, str(bench), "--header", str(header), "--netlist", str(netlist), "--dir", str(place),
                   "--record", str(record_path), "--form", form, "--emf", repr(emf)]
        if design is not None:
            command += ["--design", str(design)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise DriveError(f"the tran bench failed at an EMF of {emf:.6g} V:\n{result.stderr[-1500:]}")
        return printed_amplitude(result.stdout)

    return measure


def printed_amplitude(output):
    """vgate_amp_v as the tran bench prints it, refused when it is missing or printed more than once."""
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == "vgate_amp_v"]
    if len(lines) != 1:
        raise DriveError(f"the tran bench printed vgate_amp_v {len(lines)} times, not once")
    value = device.parse_printed(lines[0]).get("vgate_amp_v")
    if value is None or not is_number(value):
        raise DriveError(f"cannot read the gate amplitude from {lines[0]!r}")
    return value


def close(design_path, record_path, netlist, folder, measure=None):
    """Close the EMF on the netlist and write the drive file beside the design; returns the file's path."""
    record = json.loads(Path(record_path).read_text())
    values = drive_values(record)
    start = record.get("drive", {}).get("emf_v")
    target = values["gate_amplitude_v"]
    measure = measure or bench_amplitude(netlist, record_path, folder, design=design_path)
    say(f"drive: closing the EMF on {netlist} at {CORNER} for {target:g} V at the gate, from {start!r} V")
    emf, taken = secant(measure, target, start)
    path = drive_path(design_path)
    shown = Path(netlist).resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    path.write_text(text(emf, taken, target, values, input_digests(design_path), shown))
    say(f"drive: wrote {path}: EMF {emf:.6f} V ({available_dbm(emf):.2f} dBm available) in {len(taken)} runs")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Close the source EMF on the extracted driver")
    sub = parser.add_subparsers(dest="command", required=True)
    closing = sub.add_parser("close", help="run the tran bench at tt and write the drive file")
    checking = sub.add_parser("check", help="fail when the drive file is missing, garbled or stale")
    for command in (closing, checking):
        command.add_argument("--design", type=Path, default=Path("designs/classf_driver.toml"), help="design file")
        command.add_argument("--record", type=Path, default=Path("build/sizing/classf_driver.json"),
                             help="sizing record")
    closing.add_argument("--netlist", type=Path, required=True, help="extracted netlist holding classf_driver")
    closing.add_argument("--runs", type=Path, default=Path("build/drive"), help="folder for the bench runs")
    options = parser.parse_args(argv)
    try:
        if options.command == "close":
            close(options.design, options.record, options.netlist.resolve(), options.runs)
            return 0
        found = load(options.design, json.loads(options.record.read_text()))
        print(f"drive: {found['path']} is fresh: EMF {found['emf_v']:.6f} V ({found['available_dbm']:.2f} dBm "
              f"available), {found['gate_amplitude_v']:.4f} V at the gate at {CORNER}")
        return 0
    except (DriveError, device.DeviceError, spice.SpiceError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 2
    except (OSError, json.JSONDecodeError) as error:
        print(f"drive: cannot read the record: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
