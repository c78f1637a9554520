# Drive closed on the extracted driver

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import device, drive, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "classf_driver.toml"
RECORD = ROOT / "build" / "sizing" / "classf_driver.json"
EXTRACTED = ROOT / "build" / "extracted" / "classf_driver" / "classf_driver.spice"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"


def linear(gain, runs):
    def measure(emf):
        runs.append(emf)
        return gain * emf
    return measure


# Secant closure

def test_secant_closes_a_linear_gate_in_two_runs():
    runs = []
    emf, taken = drive.secant(linear(0.7136, runs), 0.4, 0.498)
    print(f"EMF {emf:.6f} V after {len(runs)} runs: {taken}")
    assert len(runs) == 2 and 0.7136 * emf == pytest.approx(0.4, rel=1e-9, abs=0)


def test_secant_closes_a_bending_gate():
    runs = []
    emf, taken = drive.secant(lambda value: runs.append(value) or 0.75 * value - 0.2 * value ** 2, 0.4, 0.45)
    print(f"EMF {emf:.6f} V after {len(runs)} runs")
    assert len(runs) <= drive.MAX_STEPS
    assert abs(taken[-1]["gate_amplitude_v"] / 0.4 - 1) <= drive.TOLERANCE


def test_secant_stops_after_four_runs():
    readings = iter([0.30, 0.33, 0.35, 0.37, 0.39, 0.40])
    runs = []

    def measure(emf):
        runs.append(emf)
        return next(readings)

    with pytest.raises(drive.DriveError, match="did not come within 1 % of 0.4 V in 4 runs") as failed:
        drive.secant(measure, 0.4, 0.5)
    print(failed.value)
    assert len(runs) == 4


@pytest.mark.parametrize("error, closed", [(0.0099, True), (0.0101, False)])
def test_tolerance_just_either_side(error, closed):
    readings = iter([0.4 * (1 + error), 0.4])
    runs = []
    emf, taken = drive.secant(lambda value: runs.append(value) or next(readings), 0.4, 0.5)
    print(f"{100 * error:.2f} % off: {len(runs)} runs")
    assert (len(runs) == 1) is closed


@pytest.mark.parametrize("reading, message", [
    (math.nan, "gate amplitude as nan"), (-0.1, "as -0.1"), (None, "as None"), ("0.4", "as .0.4."),
])
def test_secant_refuses_a_garbled_reading(reading, message):
    with pytest.raises(drive.DriveError, match=message):
        drive.secant(lambda value: reading, 0.4, 0.5)


def test_secant_refuses_a_gate_that_does_not_move():
    with pytest.raises(drive.DriveError, match="did not move"):
        drive.secant(lambda value: 0.3, 0.4, 0.5)


@pytest.mark.parametrize("output, message", [
    ("pout_dbm = -8.7\n", "0 times"),
    ("vgate_amp_v = 0.4\nvgate_amp_v = 0.41\n", "2 times"),
    ("vgate_amp_v = oops\n", "cannot read"),
])
def test_garbled_bench_output_fails(output, message):
    with pytest.raises(drive.DriveError, match=message):
        drive.printed_amplitude(output)


def test_a_bench_that_prints_garbage_fails_the_closure(tmp_path):
    bench = tmp_path / "bench.py"
    bench.write_text("print('vgate_amp_v = nan-ish')\n")
    measure = drive.bench_amplitude(tmp_path / "none.spice", tmp_path / "none.json", tmp_path / "runs", bench=bench)
    with pytest.raises(drive.DriveError, match="cannot read the gate amplitude"):
        measure(0.5)
    bench.write_text("import sys\nsys.exit('the netlist is gone')\n")
    with pytest.raises(drive.DriveError, match="the tran bench failed"):
        measure(0.5)


# Drive file: written, read back, stale and missing

def design_copy(folder):
    for name in ("classf_driver.toml", "classf_driver.choice.toml", "classf_driver.wiring.toml"):
        if (DESIGN.parent / name).exists():
            shutil.copyfile(DESIGN.parent / name, folder / name)
    return folder / "classf_driver.toml"


@pytest.fixture(scope="module")
def record():
    assert RECORD.exists(), "run make sizing first"
    return json.loads(RECORD.read_text())


def closed_copy(folder, record):
    design = design_copy(folder)
    values = drive.drive_values(record)
    taken = [{"emf_v": 0.5, "gate_amplitude_v": 0.356}, {"emf_v": 0.5617, "gate_amplitude_v": 0.4001}]
    drive.drive_path(design).write_text(drive.text(0.5617, taken, 0.4, values, drive.input_digests(design),
                                                   "extracted.spice"))
    return design


def test_written_file_reads_back_fresh(tmp_path, record):
    design = closed_copy(tmp_path, record)
    text = drive.drive_path(design).read_text()
    assert text.startswith("# Written by make drive")
    found = drive.load(design, record)
    print(f"read back: EMF {found['emf_v']} V, {found['available_dbm']:.3f} dBm")
    assert found["emf_v"] == 0.5617 and len(found["steps"]) == 2


def test_missing_drive_file_fails(tmp_path, record):
    design = design_copy(tmp_path)
    with pytest.raises(drive.DriveError, match="there is no drive file .* run make drive"):
        drive.load(design, record)


def test_changed_choice_makes_the_drive_stale(tmp_path, record):
    design = closed_copy(tmp_path, record)
    choice = design.with_name("classf_driver.choice.toml")
    choice.write_text(choice.read_text() + "\n")
    with pytest.raises(drive.DriveError, match="stale: classf_driver.choice.toml changed .* run make drive"):
        drive.load(design, record)


def test_changed_back_annotation_asks_for_the_choice_first(tmp_path, record):
    # A new back-annotation makes the choice stale, and make choose comes before make drive
    design = closed_copy(tmp_path, record)
    wiring = design.with_name("classf_driver.wiring.toml")
    wiring.write_text(wiring.read_text() + "\n")
    with pytest.raises(drive.DriveError, match="made for another back-annotation .* run make choose"):
        drive.load(design, record)


@pytest.mark.parametrize("name, scale, stale", [
    ("width_m", 1.01, True), ("width_m", 1 + 0.9e-6, False), ("width_m", 1 + 1.1e-6, True),
    ("gate_amplitude_v", 1.05, True), ("clamp_width_m", 2.0, True), ("r_shunt_ohm", 0.8, True),
])
def test_record_values_within_a_relative_1e6(tmp_path, record, name, scale, stale):
    design = closed_copy(tmp_path, record)
    place = drive.DRIVE_VALUES[name]
    moved = json.loads(json.dumps(record))
    target = moved
    for key in place[:-1]:
        target = target[key]
    target[place[-1]] *= scale
    reason = drive.stale(drive.read(drive.drive_path(design)), design, moved)
    print(f"{name} x {scale}: {reason or 'fresh'}")
    assert bool(reason) is stale
    if stale:
        assert name in reason


def test_record_without_a_drive_value_fails(record):
    broken = json.loads(json.dumps(record))
    del broken["classf_core"]["r_feed"]
    with pytest.raises(drive.DriveError, match="lacks classf_core.r_feed"):
        drive.drive_values(broken)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("emf_v = 0.5617\n", "emf_v = -0.5617\n", 1), "not a positive number"),
    (lambda text: text.replace("emf_v = 0.5617\n", "emf_v = nan\n", 1), "not a positive number"),
    (lambda text: text.replace("[inputs]", "[inputs", 1), "is not TOML"),
    (lambda text: text + "extra = 1\n", "step 2 must hold exactly"),
    (lambda text: text.replace("[record]\n", "[record]\nextra = 1\n", 1), "unknown record values"),
    (lambda text: text.replace("target_v = 0.4\n", "target_v = 0.4\nspare = 1\n", 1), "unknown entries"),
    (lambda text: re.sub(r'design_sha256 = "\w+"', 'design_sha256 = "abc"', text), "not a digest"),
    (lambda text: text.replace("gate_amplitude_v = 0.4001\n", "gate_amplitude_v = 0.37\n", 1),
     "other than its last step"),
])
def test_garbled_drive_file_fails(tmp_path, record, edit, message):
    design = closed_copy(tmp_path, record)
    path = drive.drive_path(design)
    path.write_text(edit(path.read_text()))
    with pytest.raises(drive.DriveError, match=message):
        drive.load(design, record)


def test_check_command_fails_on_a_stale_file(tmp_path, record):
    design = closed_copy(tmp_path, record)
    moved = json.loads(json.dumps(record))
    moved["device"]["width_m"] *= 1.01
    path = tmp_path / "moved.json"
    path.write_text(json.dumps(moved))
    result = subprocess.run([sys.executable, "-m", "gorharmonic.drive", "check", "--design", str(design),
                             "--record", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 2 and "stale" in result.stderr and "width_m" in result.stderr


# The committed drive file against records built here

def test_committed_drive_is_fresh_for_the_built_record(record):
    found = drive.load(DESIGN, record)
    print(f"committed drive: EMF {found['emf_v']:.6f} V, {found['gate_amplitude_v']:.4f} V at the gate, "
          f"{len(found['steps'])} runs")
    assert abs(found["gate_amplitude_v"] / found["target_v"] - 1) <= drive.TOLERANCE


def test_record_rebuilt_with_another_blas_kernel_reads_fresh(tmp_path, record):
    out = tmp_path / "prescott.json"
    environment = dict(os.environ, OPENBLAS_CORETYPE="Prescott")
    result = subprocess.run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", str(DESIGN), "--out",
                             str(out), "--jobs", "2", "--corners", str(LIMITS)], cwd=ROOT, capture_output=True,
                            text=True, timeout=1200, env=environment)
    assert result.returncode == 0, result.stderr[-2000:]
    rebuilt = json.loads(out.read_text())
    same = out.read_bytes() == RECORD.read_bytes()
    print(f"record with OPENBLAS_CORETYPE=Prescott {'equals' if same else 'differs from'} the built one byte for "
          f"byte; width {rebuilt['device']['width_m']!r} against {record['device']['width_m']!r}")
    assert drive.stale(drive.read(drive.drive_path(DESIGN)), DESIGN, rebuilt) == ""


# The gate amplitude against a second simulation

FOURIER_DECK = """* gate amplitude by ngspice fourier
.include {header}
.include {netlist}
Vvddpa vdd_pa 0 dc {vdd_pa}
Vvdd vdd 0 dc 1.2
Ven en 0 dc 1.2
Vsource source 0 dc 0 sin(0 {emf} {f0})
Rsource source rf_in 50
Rload rf_out 0 50
xdut rf_in rf_out vdd_pa vdd en 0 classf_driver
.control
set num_threads=1
tran {step} {stop} 0 {step}
fourier {f0} {vectors}
.endc
.end
"""


def fourier_magnitudes(output, count):
    """Magnitude of harmonic 1 in each table that ngspice's fourier prints."""
    found = re.findall(r"^\s*1\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+", output, re.MULTILINE)
    assert len(found) == count, output[-3000:]
    return [float(value) for value in found]


def test_gate_amplitude_against_ngspice_fourier(tmp_path, record):
    assert EXTRACTED.exists(), "run make extract first"
    text = EXTRACTED.read_text()
    emf = drive.load(DESIGN, record)["emf_v"]
    header = drive.header_file("tt", tmp_path)

    # Count the fingers on each gate net with a pattern of this test's own
    core = text[text.lower().index(".subckt classf_core"):]
    core = core[:core.lower().index(".ends")]
    gates = {}
    for line in core.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[1].startswith("DRAIN"):
            gates[words[2]] = gates.get(words[2], 0) + 1
    print(f"fingers by gate net: {gates}")
    assert sum(gates.values()) == record["device"]["fingers"]

    # Run the bench, then a second deck whose fourier reads the last cycle of a run that ends driven
    result = subprocess.run([sys.executable, "benches/tran.py", "--header", str(header), "--netlist", str(EXTRACTED),
                             "--dir", str(tmp_path / "bench")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    bench = device.parse_printed(result.stdout)["vgate_amp_v"]
    f0 = record["f0_hz"]
    names = list(gates)
    deck = tmp_path / "fourier" / "fourier.sp"
    deck.parent.mkdir()
    deck.write_text(FOURIER_DECK.format(header=header, netlist=EXTRACTED, vdd_pa=record["supply_v"], emf=emf,
                                        f0=f0, step=1 / f0 / 128, stop=340 / f0,
                                        vectors=" ".join(f"v(xdut.xcore.{name.lower()})" for name in names)))
    magnitudes = fourier_magnitudes(spice.run(deck, deck.parent), len(names))
    second = sum(magnitude * gates[name] for name, magnitude in zip(names, magnitudes)) / sum(gates.values())
    print(f"gate amplitude at tt: bench {bench:.5f} V, fourier {second:.5f} V, "
          f"{100 * (bench / second - 1):+.3f} %")
    assert bench == pytest.approx(second, rel=0.02, abs=0)
