# Sizing record and gorharmonic size tests

import cmath
import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import device, extraction, sizing, spiral, theory

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "classf_driver.toml"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
FAULT = ROOT / "tests" / "faults" / "c_dev_read_as_c_ds.patch"

# A record in which C_dev and C_ds differ, as they do on the driver
RECORD = {
    "version": sizing.RECORD_VERSION,
    "c_dev_f": {"tt": 24e-15, "ss_wcs_hot": 23e-15},
    "c_ds_f": 300e-15,
    "c_pad_f": 86e-15,
    "network": {},
    "device": {},
}


def size(*arguments, env=None, cwd=ROOT):
    command = [sys.executable, "-m", "gorharmonic.cli", "size", *map(str, arguments)]
    print("run: gorharmonic size " + " ".join(map(str, arguments)))
    return subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=cwd,
                          env=env or dict(os.environ))


# Design file

def test_embedded_design_is_the_design_file():
    assert sizing.load_design().values == sizing.load_design(DESIGN).values


def test_overrides_reach_the_design():
    design = sizing.load_design(None, {"c2": 150e-15, "drain.r_load_candidates": [600.0], "f0": None})
    assert design["c2"] == 150e-15
    assert design.candidates == (600.0,)
    assert design.supplies == (0.35, 0.40, 0.45, 0.50, 0.55, 0.60)
    assert design["f0"] == 2.44e9


def test_nodes_of_the_design():
    # The spirals bring their own end capacitance, so the design gives wiring alone
    nodes = sizing.load_design().nodes()
    assert nodes.drain == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert nodes.block1 == nodes.tank == nodes.load == nodes.output == nodes.overlap == 0.0


@pytest.mark.parametrize("overrides, message", [
    ({"f0": 0.0}, "f0 must be above zero"),
    ({"c2": -1e-15}, "c2 must be above zero"),
    ({"c2": "100f"}, "c2 must be a finite number"),
    ({"c2": math.nan}, "c2 must be a finite number"),
    ({"drain.knee": 0.6}, "knee"),
    ({"section": "bandpass"}, "section"),
    ({"spirals.largest_outer": -1e-6}, "spirals.largest_outer must be above zero"),
    ({"wiring.drain": -1e-15}, "wiring.drain must not be negative"),
    ({"drain.r_load_candidates": []}, "candidates"),
    ({"drain.supply_candidates": []}, "supply_candidates must list voltages"),
    ({"drain.supply_candidates": [0.4, 0.4]}, "supply_candidates lists a value twice"),
    ({"drain.supply_candidates": [0.1]}, "drain.supply_candidates = 0.1 V lies outside 0.2 V to 5 V"),
    ({"drain.supply_candidates": [0.4, 450.0]}, "drain.supply_candidates = 450 V lies outside"),
    ({"drain.knee": 0.4}, "must lie below every drain supply, and 0.35 V does not"),
    ({"drain.supply": 0.45}, "unknown design key drain.supply"),
    ({"device.fingers": 20.5}, "whole number"),
    ({"drain.extra": 1.0}, "unknown design key drain.extra"),
    ({"spirals.resonance_margin": 0.99}, "resonance_margin must be at least 1"),
    ({"budget.dc_power": 0.0}, "budget.dc_power must be above zero"),
    ({"budget.c_pad": -1e-15}, "budget.c_pad must not be negative"),
    ({"drain.l3_scales": []}, "l3_scales must list numbers"),
    ({"drain.l3_scales": [1.0, "0.95"]}, "l3_scales must list numbers"),
    ({"drain.l3_scales": [1.0, math.nan]}, "l3_scales must list numbers"),
    ({"drain.l3_scales": [0.95, 0.95]}, "l3_scales lists a value twice"),
])
def test_bad_design_fails(overrides, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_design(None, overrides)


@pytest.mark.parametrize("key, inside, past", [
    ("f0", 6e9, 6.001e9), ("f0", 300e6, 299.9e6),
    ("c2", 8e-12, 8.001e-12), ("c2", 1e-15, 0.999e-15),
    ("drain.c_ds", 8e-12, 8.001e-12), ("drain.c_ds", 1e-15, 0.999e-15),
    ("drain.r_load_candidates", [2000.0], [2000.1]), ("drain.r_load_candidates", [10.0], [9.99]),
    ("drain.supply_candidates", [5.0], [5.001]), ("drain.supply_candidates", [0.2], [0.1999]),
    ("device.length", 10e-6, 10.01e-6), ("device.length", 0.13e-6, 0.129e-6),
    ("device.fingers", 100, 101), ("device.fingers", 1, 0),
    ("drain.l3_scales", [0.8], [0.799]), ("drain.l3_scales", [1.0, 1.2], [1.0, 1.201]),
])
def test_plausible_ranges_just_inside_and_past(key, inside, past):
    sizing.load_design(None, {key: inside})
    with pytest.raises(sizing.SizingError, match=f"{key} = .* lies outside"):
        sizing.load_design(None, {key: past})


def test_candidates_held_to_the_load_range():
    sizing.load_design(None, {"drain.r_load_candidates": [10.0, 2000.0]})
    with pytest.raises(sizing.SizingError, match="drain.r_load_candidates = 2500 ohm lies outside"):
        sizing.load_design(None, {"drain.r_load_candidates": [150.0, 2500.0]})


def test_plausible_ranges_are_the_kit_pcells():
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    values = json.loads((tech / "sg13g2_tech.json").read_text())["techParams"]

    def number(text):
        scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    print({key: values[key] for key in ("cmim_minC", "cmim_maxC", "nmos_minL", "nmos_maxL", "nmos_maxNG")})
    assert sizing.MIM_RANGE == pytest.approx((number(values["cmim_minC"]), number(values["cmim_maxC"])), rel=1e-12)
    assert sizing.LENGTH_RANGE == pytest.approx((number(values["nmos_minL"]), number(values["nmos_maxL"])), rel=1e-12)
    assert sizing.FINGERS_RANGE[1] == int(values["nmos_maxNG"])


def test_resonance_margin_of_one_passes():
    assert sizing.load_design(None, {"spirals.resonance_margin": 1.0})["spirals"]["resonance_margin"] == 1.0


def test_design_lacking_a_key_fails(tmp_path):
    path = tmp_path / "design.toml"
    text = DESIGN.read_text()
    assert "c2 = 80e-15\n" in text
    path.write_text(text.replace("c2 = 80e-15\n", ""))
    with pytest.raises(sizing.SizingError, match="design lacks c2"):
        sizing.load_design(path)


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('name = "classf_driver"', 'name = "classf_driver'))
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load_design(tmp_path / "absent.toml")


# Record

def test_bench_reads_c_dev_not_c_ds():
    record = sizing.Record.check(json.loads(json.dumps(RECORD)))
    assert record.c_dev("tt") == 24e-15
    assert record.c_dev("ss_wcs_hot") == 23e-15
    assert record.c_ds() == 300e-15


def test_record_without_the_corner_fails():
    record = sizing.Record.check(dict(RECORD))
    with pytest.raises(sizing.SizingError, match="no C_dev at corner ff_bcs_cold"):
        record.c_dev("ff_bcs_cold")


@pytest.mark.parametrize("key", ["c_dev_f", "c_ds_f", "version"])
def test_record_lacking_a_field_fails(key):
    data = {name: value for name, value in RECORD.items() if name != key}
    with pytest.raises(sizing.SizingError):
        sizing.Record.check(data)


def test_record_with_one_c_dev_for_every_corner_fails():
    with pytest.raises(sizing.SizingError, match="by corner"):
        sizing.Record.check(dict(RECORD, c_dev_f=24e-15))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"version": 1, "c_dev_f": ')
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        sizing.Record.load(path)


@pytest.mark.parametrize("patched", [False, True])
def test_fault_c_dev_read_as_c_ds(patched, tmp_path):
    # Run the record test on a copy, with and without the planted bug
    shutil.copytree(ROOT / "src", tmp_path / "src")
    (tmp_path / "tests").mkdir()
    shutil.copy(Path(__file__), tmp_path / "tests" / "test_sizing.py")
    if patched:
        print(f"patch: {FAULT.name}")
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    env = dict(os.environ, PYTHONPATH=str(tmp_path / "src"))
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_sizing.py",
         "-k", "test_bench_reads_c_dev_not_c_ds"],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout[-300:])
    assert "1 passed" in result.stdout or patched
    assert result.returncode == (1 if patched else 0)


# Records from gorharmonic size

@pytest.fixture(scope="module")
def default_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    result = size("--out", folder / "classf_driver.json", "--jobs", 2, "--corners", LIMITS)
    print(result.stdout)
    return result, folder / "classf_driver.json"


def test_default_sizing(default_run):
    result, path = default_run
    assert result.returncode == 0, result.stderr
    record = json.loads(path.read_text())
    assert all(row["passed"] for row in record["acceptance"])

    # C_dev and C_ds stay apart, and C_pad takes what is left
    assert record["c_ds_f"] == pytest.approx(340e-15, rel=1e-6, abs=0)
    # About 0.6 fF of drain capacitance per um of width (24 fF at 40 um in the feasibility run)
    per_micron = record["c_dev_f"]["tt"] / (record["device"]["width_m"] * 1e6)
    assert 0.4e-15 < per_micron < 0.8e-15
    assert len(record["c_dev_f"]) == 13
    by_hand = record["c_dev_f"]["tt"] + record["c_spiral_f"] + record["c_wire_f"] + record["c_pad_f"]
    assert record["c_ds_built_f"] == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert record["c_pad_f"] > 0

    # The bound holds over the MIM corners
    assert record["ratio_2f0_least"] >= 3
    assert [(corner["scale"], corner["inductance_scale"]) for corner in record["mim_corners"]] == [
        (scale, inductance) for scale in (0.9, 1.0, 1.1) for inductance in (0.95, 1.0, 1.05)]
    assert record["ratio_2f0_least"] == min(corner["ratio_2f0"] for corner in record["mim_corners"])


def test_default_peak_current_by_hand(default_run):
    # I_m = 2 I_1 = 2 (2/sqrt 3)(VDD_PA - 0.15 V)/R, on the drain's load that the width was sized for
    record = json.loads(default_run[1].read_text())
    dev = record["device"]
    swing = record["supply_v"] - 0.15
    by_hand = 2 * (2 / math.sqrt(3)) * swing / record["sized_for_ohm"]
    print(f"I_m {dev['peak_current_a'] * 1e3:.4f} mA on {record['sized_for_ohm']:.2f} ohm, by hand {by_hand * 1e3:.4f} mA")
    assert dev["peak_current_a"] == pytest.approx(by_hand, rel=1e-9, abs=0)

    # A width held by a cap falls short of the flat top by what its capability lacks
    shortfall = 1 - min(dev["capability_a"], dev["peak_current_a"]) / dev["peak_current_a"]
    assert dev["swing_shortfall"] == pytest.approx(shortfall, rel=1e-9, abs=1e-12)
    assert (dev["cap"] == "none") == (dev["capability_a"] >= dev["peak_current_a"])
    assert dev["swing_v"] == pytest.approx((1 - shortfall) * (2 / math.sqrt(3)) * swing, rel=1e-9, abs=0)


def test_default_sizes_on_the_drain_load(default_run):
    record = json.loads(default_run[1].read_text())
    dev = record["device"]
    found = complex(*record["terminations"]["ngspice"]["f0"]).real
    print(f"R_load {record['r_load_ohm']:g} ohm, sized for {record['sized_for_ohm']:.2f} ohm, found {found:.2f} ohm, "
          f"W {dev['width_m'] * 1e6:.2f} um at {dev['sizing_corner']}, {dev['passes']} passes, cap {dev['cap']}")

    # The drain's load and R_load stay apart, and the width is sized on the first
    assert record["drain_load_ohm"] == pytest.approx(found, rel=1e-12, abs=0)
    assert record["drain_load_ohm"] < record["r_load_ohm"]
    assert abs(found - record["sized_for_ohm"]) < 0.05 * record["sized_for_ohm"]
    assert 2 <= dev["passes"] <= sizing.MAX_PASSES

    # The sizing corner carries the least current of every locked corner
    table = dev["capability_by_corner_a"]
    assert len(table) == 13
    assert dev["sizing_corner"] == min(table, key=table.get)
    assert dev["capability_a"] == table[dev["sizing_corner"]]

    # Each cap holds at the width chosen
    assert max(dev["dc_power_estimate_w"].values()) <= dev["dc_budget_w"]
    assert record["c_pad_f"] >= dev["c_pad_least_f"]


def test_default_sizing_prints_the_table(default_run):
    output = default_run[0].stdout
    for text in ("C_pad centred", "Spirals", "Z(2f0)", "C x 0.90", "re-solve against the ideal drain-fed form",
                 "theory drain efficiency at |Z(3f0)|", "Current capability at every corner", "ss_wcs_hot",
                 "Candidates (estimate at the high-R hot corners", "Chosen: VDD_PA = "):
        assert text in output
    assert "FAIL" not in output

    # The chosen pair and why it won come last, before the record is written
    lines = output.strip().splitlines()
    assert lines[-3].startswith("Chosen: VDD_PA = ") and "because" in lines[-3]
    assert lines[-1].startswith("size: wrote ")


def test_default_spirals_against_the_q_target(default_run):
    record = json.loads(default_run[1].read_text())
    spirals = record["spirals"]
    assert sorted(spirals) == ["L1", "L2", "L3", "LM"]
    for name, entry in spirals.items():
        print(f"{name}: Q {entry['q_f0']:.2f}, short by {entry['q_shortfall']:.2f}, outer {entry['outer_m'] * 1e6:.1f} um")
        assert entry["q_shortfall"] == pytest.approx(max(0.0, 15.0 - entry["q_f0"]), rel=1e-6, abs=0)
        assert entry["outer_m"] <= 300e-6
        assert entry["self_resonance_hz"] >= 1.2 * 3 * 2.44e9

    # Every spiral the record names as short is short of 15
    assert all((entry["q_shortfall"] > 0) == (entry["q_f0"] < 15) for entry in spirals.values())


def test_refusal_names_the_largest_c2(tmp_path):
    # At 550 and 600 ohm alone, C2 = 160 fF keeps the 2f0 path under 3 times Block 1 (2.36 and 2.15, at
    # C x 1.1 with every spiral's L x 1.05)
    design = tmp_path / "narrow.toml"
    text = DESIGN.read_text()
    narrowed = text.replace("r_load_candidates = [100.0, 150.0, 200.0, 250.0, 300.0, 400.0, 500.0]",
                            "r_load_candidates = [550.0, 600.0]")
    narrowed = narrowed.replace("supply_candidates = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60]", "supply_candidates = [0.45]")
    assert narrowed.count("550.0") == 1 and narrowed.count("[0.45]") == 1
    design.write_text(narrowed)

    # A stale record of the tool's own must not survive a refusal
    out = tmp_path / "classf_driver.json"
    out.write_text(json.dumps({"about": sizing.ABOUT}))
    result = size("--design", design, "--c2", "160e-15", "--out", out, "--jobs", 2, "--corners", LIMITS)
    print(result.stdout)
    assert result.returncode == 1
    assert "refused" in result.stdout and "the largest C2 that meets it is" in result.stdout
    assert not out.exists()


def test_supply_above_the_rating_fails(tmp_path):
    design = tmp_path / "high.toml"
    text = DESIGN.read_text()
    assert "supply_candidates = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60]" in text
    design.write_text(text.replace("supply_candidates = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60]",
                                   "supply_candidates = [0.45, 1.6]"))
    result = size("--design", design, "--out", tmp_path / "record.json", "--corners", LIMITS)
    print(result.stderr)
    assert result.returncode == 2
    assert "1.5 V maximum drain-source voltage of sg13_lv_nmos" in result.stderr


def test_spirals_take_f0_at_another_band(tmp_path):
    # At 5.8 GHz, with the segment sums' inductance, the 3f0 open holds 2 R_load only at 100 ohm (150 ohm
    # gave 1.87 R_load), so that candidate is given
    out = tmp_path / "record.json"
    # The 2.44 GHz specification's output row does not bind a 5.8 GHz driver, so its floor is lowered
    result = size("--f0", "5.8e9", "--r-load", "100", "--supply", "0.45", "--out", out, "--jobs", 2,
                  "--corners", LIMITS, "--output-floor", "-20")
    print(result.stdout[-1500:])
    assert result.returncode == 0, result.stderr
    record = json.loads(out.read_text())
    assert record["f0_hz"] == 5.8e9

    # Write the spiral cells with the generator and the extracted form with the extraction's writer
    generator = ROOT / ".venv-gen" / "bin" / "python"
    assert generator.exists(), "the generator venv is missing: run make venvs"
    written = subprocess.run([str(generator), "generators/spirals.py", "--record", str(out), "--out",
                              str(tmp_path / "spirals")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(written.stdout)
    assert written.returncode == 0, written.stderr
    # Each line carries the lind of its own geometry, and no reference frequency
    for role, name in (("L1", "spiral_l1"), ("L2", "spiral_l2"), ("L3", "spiral_l3"), ("LM", "spiral_lm")):
        text = (tmp_path / "spirals" / f"{name}.spice").read_text()
        geometry = record["spirals"][role]
        lind = spiral.line_inductance(geometry["w_m"], geometry["s_m"], geometry["d_m"], geometry["nr_r"])
        written = float(text.split("lind='")[1].split("'")[0])
        print(f"{role} at 5.8 GHz: lind {written:.7g} H, drawn {lind:.7g} H")
        assert written == pytest.approx(lind, rel=1e-6, abs=0)
        assert "freq" not in text
    lines = extraction.netlist("spiral_l1", extraction.Device(("LA", "LB", "VSS"), 7e-6, 2.1e-6, 138e-6, 5), 86e-15,
                               "spiral_l1.gds")
    lind = spiral.line_inductance(7e-6, 2.1e-6, 138e-6, 5)
    assert f"lind={lind:.6e}" in lines and "freq" not in lines


def test_unknown_kit_fails(tmp_path):
    design = tmp_path / "nokit.toml"
    design.write_text(DESIGN.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    result = size("--design", design, "--out", tmp_path / "record.json", "--corners", LIMITS)
    assert result.returncode == 2
    assert "nokit is not under" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    result = size("--out", tmp_path / "record.json", "--corners", LIMITS, env=env)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr


def test_missing_corners_fail(tmp_path):
    result = size("--out", tmp_path / "record.json", "--corners", tmp_path / "absent.toml")
    assert result.returncode == 2
    assert "no limits file" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (("--f0", "0"), "f0 must be above zero"),
    (("--c2=-1e-15",), "c2 must be above zero"),
])
def test_bad_input_fails(arguments, message, tmp_path):
    (tmp_path / "record.json").write_text(json.dumps({"about": sizing.ABOUT}))
    result = size(*arguments, "--out", tmp_path / "record.json", "--corners", LIMITS, "--jobs", 2)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "record.json").exists()


# Acceptance rows at their limits

@pytest.mark.parametrize("index, inside, past", [(0, 0.0099, 0.0101), (2, 0.0099, 0.0101), (3, 0.99, 1.01)])
def test_ideal_rows_just_inside_and_past(index, inside, past):
    chosen = sizing.ideal_rows("drain-fed", network_terminations(), 500.0)[index]
    assert sizing.Row(chosen.name, inside, chosen.limit, chosen.sense).passed
    assert not sizing.Row(chosen.name, past, chosen.limit, chosen.sense).passed


def test_open_row_just_inside_and_past():
    rows = sizing.ideal_rows("paper", network_terminations(), 500.0)
    opened = next(item for item in rows if "Z(3f0)" in item.name)
    assert sizing.Row(opened.name, 100.01, opened.limit, opened.sense).passed
    assert not sizing.Row(opened.name, 99.99, opened.limit, opened.sense).passed


@pytest.mark.parametrize("index, inside, past", [(0, 0.0499, 0.0501), (1, 9.99, 10.01), (2, 0.0499, 0.0501),
                                                 (3, 2.0, 1.999), (4, 29.99, 30.01)])
def test_termination_rows_just_inside_and_past(index, inside, past):
    chosen = sizing.termination_rows(network_terminations(), 200.0, 180.0)[index]
    print(f"{chosen.name}: {inside} passes, {past} fails")
    assert sizing.Row(chosen.name, inside, chosen.limit, chosen.sense).passed
    assert not sizing.Row(chosen.name, past, chosen.limit, chosen.sense).passed


def test_termination_rows_by_hand():
    # 180 ohm at 5 deg against 185 ohm sized for, 8 ohm, 450 ohm at -25 deg, on R_load 200 ohm
    found = network_terminations(180 * cmath.exp(1j * math.radians(5)), 8.0,
                                 450 * cmath.exp(-1j * math.radians(25)))
    values = [row.value for row in sizing.termination_rows(found, 200.0, 185.0)]
    by_hand = [abs(180 * math.cos(math.radians(5)) - 185) / 185, 5.0, 0.04, 2.25, 25.0]
    assert values == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert all(row.passed for row in sizing.termination_rows(found, 200.0, 185.0))


def test_peak_current_reads_the_pulse_peak(monkeypatch):
    # The class-F pulse peaks at I_m; a point whose pulse overshoots must size for its true peak
    design = sizing.load_design().pair(0.45, 200.0)
    held = sizing.peak_current(design, 200.0)
    assert held == pytest.approx(2 * (2 / math.sqrt(3)) * 0.30 / 200.0, rel=1e-9, abs=0)
    point = theory.point()
    raised = dataclasses.replace(point, harmonics=dataclasses.replace(point.harmonics, greatest=1.25))
    monkeypatch.setattr(sizing, "class_f", lambda: raised)
    assert sizing.peak_current(design, 200.0) == pytest.approx(1.25 * held, rel=1e-12, abs=0)


def test_unknown_row_sense_fails():
    with pytest.raises(sizing.SizingError, match="unknown sense"):
        sizing.Row("sideways", 1.0, 1.0, "beside").passed


def test_theory_efficiency_at_the_third_harmonic_by_hand():
    # An open third harmonic gives the class-F figure pi/(2 sqrt 3) with the knee taken off
    design = sizing.load_design().pair(0.45, 200.0)
    opened = sizing.third_efficiency(design, 180.0, complex(math.inf, 0.0))
    assert opened == pytest.approx(math.pi / (2 * math.sqrt(3)) * (1 - 0.15 / 0.45), rel=1e-4, abs=0)

    # At |Z(3f0)| = 2 R the third-harmonic current is k3 R/(2 |Z(3f0)|) of I_m
    point = theory.point(third=0.5 * 180.0 * (-1 / 6) / 360.0, r_opt=180.0 / theory.point().delta, z0=360.0)
    finite = sizing.third_efficiency(design, 180.0, 360.0)
    print(f"theory efficiency: open {100 * opened:.2f} %, |Z(3f0)| = 2 R {100 * finite:.2f} %")
    assert finite == pytest.approx(point.efficiency * (1 - 0.15 / 0.45), rel=1e-9, abs=0)
    assert finite < opened


def test_undecided_row_fails():
    assert not sizing.Row("nan", math.nan, 1.0, "below").passed


def network_terminations(first=500.0, second=0.0, third=1e9):
    from gorharmonic import network
    return network.Terminations(complex(first), complex(second), complex(third))


@pytest.mark.parametrize("predicate, expected", [
    (lambda c2: c2 <= 123e-15 + 1e-20, 99e-15),
    (lambda c2: 50e-15 <= c2 <= 60e-15 or 90e-15 <= c2 <= 93e-15 + 1e-20, 93e-15),
    (lambda c2: False, None),
])
def test_largest_c2_walks_down(predicate, expected, monkeypatch):
    monkeypatch.setattr(sizing, "meets", lambda design, c_dev, make, c2: predicate(c2))

    # Walk down from 100 fF, whatever the design file now starts from
    design = sizing.load_design(overrides={"c2": 100e-15})
    found = sizing.largest_c2(design, 20e-15, None)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, rel=1e-6, abs=0)


# Fixed point of the width and the drain's load

class Step:
    def __init__(self, width):
        self.width = width


def test_fixed_point_settles():
    # The drain's load falls to 0.7 R_load, whatever the width, and the width follows the load
    def evaluate(load):
        return Step(round(4000 / load, 1)), 140.0

    state, count = sizing.fixed_point(evaluate, 200.0)
    print(f"settled at W {state.width} after {count} passes")
    assert count == 3
    assert state.width == round(4000 / 140.0, 1)


def test_fixed_point_that_does_not_settle_fails():
    # Each pass halves or doubles the load, so the width swings for ever
    def evaluate(load):
        return Step(round(4000 / load, 1)), 100.0 if load > 150.0 else 200.0

    with pytest.raises(sizing.SizingError, match="did not settle in 8 passes"):
        sizing.fixed_point(evaluate, 200.0)


@pytest.mark.parametrize("found, settles", [(100.0 * (1 + 0.0049), True), (100.0 * (1 + 0.0051), False)])
def test_fixed_point_tolerance_edge(found, settles):
    loads = iter([100.0, found])

    def evaluate(load):
        return Step(50.0), next(loads, found)

    if settles:
        assert sizing.fixed_point(evaluate, 100.0, passes=2)[1] == 2
    else:
        with pytest.raises(sizing.SizingError):
            sizing.fixed_point(evaluate, 100.0, passes=2)


PER_MICRON = 55.01e-6
COLD = device.Corner("ss_wcs_cold", "ss", "wcs", "wcs", -40.0)
HOT = device.Corner("ss_wcs_hot", "ss", "wcs", "wcs", 85.0)


class TableReader:
    """Stand-in for sizing.Reader: currents and curves given as functions of the width."""

    def __init__(self, corners, per_micron=None, slope=0.02, per_femto=0.6e-15):
        self.corners = list(corners)
        self.per_micron = per_micron or {}
        self.slope = slope
        self.per_femto = per_femto
        self.read = []

    def capability(self, width, corners=None):
        corners = self.corners if corners is None else corners
        self.read.append((round(width * 1e9), tuple(corner.name for corner in corners)))
        return tuple(device.Capability(corner.name, 0.85, 0.15, self.per_micron[corner.name] * width * 1e6)
                     for corner in corners)

    def weakest(self, width):
        least = device.least_current(self.capability(width))
        return next(corner for corner in self.corners if corner.name == least.corner)

    def output(self, width, corners):
        points = tuple(round(index * 0.01, 12) for index in range(71))
        return {corner.name: device.Output(corner.name, 0.85, points, tuple(self.slope * point for point in points))
                for corner in corners}

    def c_dev(self, width, supply):
        return self.per_femto * width * 1e6


@pytest.mark.parametrize("order", [(HOT, COLD), (COLD, HOT)])
@pytest.mark.parametrize("verify", [True, False])
def test_width_at_the_least_current_corner_in_both_orders(order, verify, tmp_path):
    # 60 uA/um against 55.01 uA/um: 2.2 mA needs 40 um at the weaker corner
    reader = TableReader(order, {"ss_wcs_hot": 60e-6, "ss_wcs_cold": PER_MICRON})
    width, readings = sizing.uncapped_width(sizing.load_design(), reader, 2.2e-3, 30e-6, verify)
    least = device.least_current(readings)
    print(f"order {[corner.name for corner in order]}, verify {verify}: W {width * 1e6:.2f} um at {least.corner}, "
          f"{least.current * 1e3:.4f} mA, read {reader.read}")
    assert least.corner == "ss_wcs_cold"
    assert width == pytest.approx(40e-6, rel=1e-9, abs=0)
    assert least.current >= 2.2e-3

    # Without verify the search reads the weakest corner alone after the first width
    assert all(names == ("ss_wcs_cold",) for _, names in reader.read[1:]) != verify


@pytest.mark.parametrize("verify", [True, False])
def test_verify_finds_a_corner_weaker_at_the_wider_width(verify):
    # The hot corner is the weaker from 35 um up, above the 30 um start where the cold corner is;
    # without verify the search keeps the cold corner and stops at 40 um, the candidates' blind spot
    class Crossing(TableReader):
        def capability(self, width, corners=None):
            corners = self.corners if corners is None else corners
            self.read.append((round(width * 1e9), tuple(corner.name for corner in corners)))
            rates = {"ss_wcs_cold": PER_MICRON, "ss_wcs_hot": 60e-6 if width < 35e-6 else 50e-6}
            return tuple(device.Capability(corner.name, 0.85, 0.15, rates[corner.name] * width * 1e6)
                         for corner in corners)

    reader = Crossing([HOT, COLD])
    design = sizing.load_design(None, {"device.start_width": 30e-6})
    width, readings = sizing.uncapped_width(design, reader, 2.199e-3, 30e-6, verify)
    least = device.least_current(readings)
    print(f"verify {verify}: W {width * 1e6:.2f} um at {least.corner}, read {reader.read}")
    if verify:
        assert least.corner == "ss_wcs_hot" and least.current >= 2.199e-3
        assert width == pytest.approx(44e-6, rel=1e-9, abs=0)
    else:
        assert least.corner == "ss_wcs_cold"
        assert width == pytest.approx(40e-6, rel=1e-9, abs=0)


def capped(monkeypatch, tmp_path, power_at, pad_at):
    """capped_width with the capability, the DC estimate and C_pad given as functions of the width."""
    reader = TableReader([COLD], {"ss_wcs_cold": PER_MICRON})
    monkeypatch.setattr(sizing, "dc_power", lambda design, reader, width, load: {"ff_bcs_cold": power_at(width)})
    monkeypatch.setattr(sizing, "pad_at", lambda design, reader, width, r_load, make: pad_at(width))
    design = sizing.load_design().pair(0.45, 200.0)
    load = 2 * (2 / math.sqrt(3)) * 0.30 / 2.2e-3
    return design, sizing.capped_width(design, reader, load, 200.0, None, 30e-6)


@pytest.mark.parametrize("over", [-0.1e-6, 0.1e-6])
def test_width_over_the_dc_budget_is_capped(over, monkeypatch, tmp_path):
    # The estimate reaches the 710 uW budget 0.1 uW below or above the uncapped 40 um
    def power_at(width):
        return 710e-6 + over + (width - 40e-6) * 2.0

    design, found = capped(monkeypatch, tmp_path, power_at, lambda width: 30e-15)
    entry = sizing.device_entry(design, [], found, 3)
    print(f"{over * 1e6:+.1f} uW at 40 um: W {found.width * 1e6:.2f} um, cap {entry['cap']}, "
          f"{100 * entry['swing_shortfall']:.2f} % short")
    assert found.uncapped == pytest.approx(40e-6, rel=1e-9, abs=0)
    if over < 0:
        assert found.width == found.uncapped and entry["cap"] == "none"
        assert entry["swing_shortfall"] == 0.0
    else:
        assert entry["cap"] == "DC budget"
        assert found.width == pytest.approx(39.8e-6, rel=1e-9, abs=0)
        assert power_at(found.width) <= 710e-6 < power_at(found.width + sizing.grid_step(design))
        assert entry["swing_shortfall"] == pytest.approx(1 - PER_MICRON * 39.8 / 2.2e-3, rel=1e-6, abs=0)


def test_width_that_leaves_too_little_c_pad_is_capped(monkeypatch, tmp_path):
    # The least C_pad is the 10 fF floor and 10 % of the 40 fF drain wiring; C_pad falls by 0.6 fF per um
    # and reaches those 14 fF at 37.1 um
    design, found = capped(monkeypatch, tmp_path, lambda width: 500e-6,
                           lambda width: 14e-15 - (width - 37.1e-6) * 6e-10)
    print(f"C_pad cap: W {found.width * 1e6:.2f} um of {found.uncapped * 1e6:.2f} um, C_pad {found.c_pad * 1e15:.3f} fF")
    assert design.least_pad() == pytest.approx(14e-15, rel=1e-12)
    assert found.cap == "C_pad"
    assert found.width == pytest.approx(37e-6, rel=1e-9, abs=0)
    assert found.c_pad >= 14e-15


def test_no_width_within_the_budget_fails(monkeypatch, tmp_path):
    with pytest.raises(sizing.SizingError, match="no width down to 3.00 um holds the DC budget"):
        capped(monkeypatch, tmp_path, lambda width: 800e-6, lambda width: 30e-15)


def test_dc_budget_needs_a_low_r_cold_corner():
    corners = [device.Corner("tt"), device.Corner("ss_wcs_hot", "ss", "wcs", "wcs", 85.0)]
    with pytest.raises(sizing.SizingError, match="no low-R corner"):
        sizing.low_r_cold(corners)
    chosen = sizing.low_r_cold(corners + [device.Corner("ff_bcs_cold", "ff", "bcs", "bcs", -40.0)])
    assert [corner.name for corner in chosen] == ["ff_bcs_cold"]


def test_output_estimate_needs_a_high_r_hot_corner():
    corners = [device.Corner("tt"), device.Corner("ff_bcs_cold", "ff", "bcs", "bcs", -40.0)]
    with pytest.raises(sizing.SizingError, match="no high-R corner"):
        sizing.high_r_hot(corners)
    chosen = sizing.high_r_hot(corners + [HOT, device.Corner("tt_wcs_hot", "tt", "wcs", "typ", 85.0)])
    assert [corner.name for corner in chosen] == ["ss_wcs_hot", "tt_wcs_hot"]


def test_dc_estimate_by_hand(tmp_path):
    # A linear output curve of 20 mA/V meets the flat-top line from 0.4725 V on 173 ohm at
    # V_k = 0.013349 x 0.4725 / 0.033349 = 0.18913 V, so I_m = 3.7826 mA and P = 0.4725 I_m/pi + 10 uW
    corners = [device.Corner("ff_bcs_cold", "ff", "bcs", "bcs", -40.0), device.Corner("tt")]
    found = sizing.dc_power(sizing.load_design().pair(0.45, 200.0), TableReader(corners), 53.4e-6, 173.0)
    slope = 2 * (2 / math.sqrt(3)) / 173.0
    knee = slope * 0.4725 / (0.02 + slope)
    by_hand = 0.4725 * 0.02 * knee / math.pi + 10e-6
    print(f"DC estimate {found['ff_bcs_cold'] * 1e6:.3f} uW, by hand {by_hand * 1e6:.3f} uW at a knee of {knee:.5f} V")
    assert list(found) == ["ff_bcs_cold"]
    assert found["ff_bcs_cold"] == pytest.approx(by_hand, rel=1e-6, abs=0)


def test_capability_against_the_output_curve(tmp_path):
    # The operating point and the DC sweep of V_DS are two runs of the same bias
    corner = device.Corner("tt")
    geometry = device.Geometry(53.4e-6, 0.13e-6, 20)
    reading = device.capability(geometry, 0.85, 0.15, [corner], tmp_path / "op")[0]
    curve = device.output_sweep(geometry, 0.85, corner, tmp_path / "sweep", 0.3)
    print(f"tt, 53.4 um: {reading.current * 1e3:.4f} mA from the operating point, "
          f"{curve.current_at(0.15) * 1e3:.4f} mA from the sweep")
    assert curve.current_at(0.15) == pytest.approx(reading.current, rel=1e-3, abs=0)


# Candidates of drain supply and R_load

def candidate(supply, r_load, output_dbm, dc_power, reason=""):
    found = sizing.Candidate(supply, r_load, reason=reason)
    if output_dbm is not None:
        found.output = 1e-3 * 10 ** (output_dbm / 10)
    found.dc_power = dc_power
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_winner_of_two_in_both_orders(order):
    pair = [candidate(0.40, 150.0, -7.02, 709e-6), candidate(0.50, 300.0, -7.14, 689e-6)][::order]
    best = sizing.ranked(pair)
    print(f"order {order}: " + ", ".join(f"{found.supply} V {found.r_load} ohm rank {found.rank}" for found in best))
    assert (best[0].supply, best[0].r_load) == (0.40, 150.0)
    assert {(found.supply, found.rank) for found in pair} == {(0.40, 1), (0.50, 2)}
    assert "0.12 dB above the next, 0.5 V, 300 ohm" in sizing.why_won(best)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_lower_dc_power(order):
    # -7.020 and -7.022 dBm round to the same 0.01 dB step, so 689 uW beats 709 uW
    pair = [candidate(0.40, 150.0, -7.020, 709e-6), candidate(0.45, 200.0, -7.022, 689e-6)][::order]
    best = sizing.ranked(pair)
    assert (best[0].supply, best[0].r_load) == (0.45, 200.0)
    assert "ties with 0.4 V, 150 ohm" in sizing.why_won(best) and "20 uW less" in sizing.why_won(best)


def test_lost_candidates_stay_unranked_and_three_lead():
    found = [candidate(0.40, 100.0 + 50 * index, -7.0 - index, 700e-6) for index in range(5)]
    found.append(candidate(0.40, 500.0, None, None, reason="2f0 bound: least ratio 2.50, under 3"))
    best = sizing.ranked(found)
    rows = [sizing.candidate_row(item) for item in found]
    assert [row["rank"] for row in rows] == [1, 2, 3, 4, 5, None]
    assert [row["leading"] for row in rows] == [True, True, True, False, False, False]
    assert rows[-1]["lost"].startswith("2f0 bound")
    assert len(best) == 5


@pytest.fixture(scope="module")
def kit_parts():
    design = sizing.load_design()
    process = spiral.kit_process(design["kit"])
    return design, process, sizing.coil_maker(design, process)


def table_reader():
    corners = device.locked_corners(LIMITS)
    return TableReader(corners, {corner.name: PER_MICRON for corner in corners})


@pytest.mark.parametrize("over, stands", [(-0.1e-6, True), (0.1e-6, False)])
def test_candidate_just_over_the_dc_budget_is_refused(over, stands, monkeypatch, kit_parts):
    design, process, make = kit_parts
    monkeypatch.setattr(sizing, "dc_power", lambda design, reader, width, load: {"ff_bcs_cold": 710e-6 + over})
    found = sizing.evaluate_candidate(design, table_reader(), process, make, 0.45, 200.0)
    print(f"{over * 1e6:+.1f} uW: {found.reason or f'{found.output_dbm:.2f} dBm at {found.worst}'}")
    assert (found.reason == "") == stands
    if stands:
        assert found.dc_power == 710e-6 + over and found.output_dbm is not None
    else:
        assert found.reason.startswith("over the DC budget: no width down to 3.00 um holds the DC budget")


def test_candidate_with_a_negative_c_pad_is_refused(kit_parts):
    # 170 fF: with the segment sums' inductance 200 fF leaves C_pad at its floor, and the 2f0 bound refuses it
    _, process, make = kit_parts
    design = sizing.load_design(None, {"drain.c_ds": 170e-15})
    found = sizing.evaluate_candidate(design, table_reader(), process, make, 0.45, 200.0)
    print(found.reason)
    assert "C_pad" in found.reason and found.output is None and found.rank is None


def test_given_pair_is_the_only_candidate(tmp_path):
    out = tmp_path / "record.json"
    result = size("--supply", "0.45", "--r-load", "200", "--out", out, "--jobs", 2, "--corners", LIMITS)
    assert result.returncode == 0, result.stderr
    record = json.loads(out.read_text())
    assert (record["supply_v"], record["r_load_ohm"]) == (0.45, 200.0)
    assert [(row["supply_v"], row["r_load_ohm"]) for row in record["candidates"]] == [(0.45, 200.0)]
    assert record["choice"]["why"] == "it is the only pair that stands"


def test_given_pair_that_fails_a_bound_is_refused_not_replaced(tmp_path):
    # 100 ohm misses the 2f0 short of the sized network (|Z(2f0)| 0.057 R_load against 0.05)
    result = size("--supply", "0.45", "--r-load", "100", "--out", tmp_path / "record.json", "--jobs", 2,
                  "--corners", LIMITS)
    print(result.stdout[-1500:])
    assert result.returncode == 1
    rows = [line for line in result.stdout.splitlines() if line.startswith("    0.45")]
    assert len(rows) == 1 and "100" in rows[0] and "sized-network row: sized: |Z(2f0)| / R_load" in rows[0]
    assert "refused: no pair of drain supply and R_load stands" in result.stdout
    assert not (tmp_path / "record.json").exists()


@pytest.mark.parametrize("c_ds, phrase", [("10e-15", "C_pad would be negative"), ("200e-15", "C_pad")])
def test_pair_without_a_network_is_refused_with_its_reason(c_ds, phrase, tmp_path):
    (tmp_path / "record.json").write_text(json.dumps({"about": sizing.ABOUT}))
    result = size("--c-ds", c_ds, "--supply", "0.45", "--r-load", "200", "--out", tmp_path / "record.json",
                  "--jobs", 2, "--corners", LIMITS)
    print(result.stdout[-800:])
    assert result.returncode == 1
    assert phrase in result.stdout and "refused" in result.stdout
    assert not (tmp_path / "record.json").exists()


def test_default_choice(default_run):
    record = json.loads(default_run[1].read_text())
    table = record["candidates"]
    pairs = {(row["supply_v"], row["r_load_ohm"]) for row in table}
    print("\n".join(f"{row['supply_v']:.2f} V {row['r_load_ohm']:g} ohm rank {row['rank']} "
                    f"{row.get('output_dbm', float('nan')):.2f} dBm {row['lost']}" for row in table))

    # Every pair of the design is a candidate, the plan's first pairs among them
    assert len(table) == 6 * 7
    assert {(0.40, 150.0), (0.40, 200.0), (0.45, 150.0), (0.45, 200.0)} <= pairs

    # Each row either stands with an estimate within the budget or says why it lost
    for row in table:
        assert (row["rank"] is None) == bool(row["lost"])
        if not row["lost"]:
            assert row["dc_power_w"] <= 710e-6 and row["ratio_2f0_least"] >= 3

    # The ranks follow the rule, and the chosen pair is the first of three leading
    standing = sorted((row for row in table if not row["lost"]), key=lambda row: row["rank"])
    for first, second in zip(standing, standing[1:]):
        better = round(first["output_dbm"] / 0.01) > round(second["output_dbm"] / 0.01)
        tied = round(first["output_dbm"] / 0.01) == round(second["output_dbm"] / 0.01)
        assert better or (tied and first["dc_power_w"] <= second["dc_power_w"])
    assert [row["leading"] for row in standing[:4]] == [True, True, True, False]
    choice = record["choice"]
    assert (choice["supply_v"], choice["r_load_ohm"]) == (standing[0]["supply_v"], standing[0]["r_load_ohm"])
    assert (record["supply_v"], record["r_load_ohm"]) == (choice["supply_v"], choice["r_load_ohm"])


def test_default_estimate_by_hand(default_run, tmp_path):
    # P_drain = (delta (VDD_PA - V_k))^2 / (2 R) with delta = 2/sqrt 3, and the output is P_drain times the share
    record = json.loads(default_run[1].read_text())
    row = next(row for row in record["candidates"] if row["rank"] == 1)
    worst = row["estimate"][row["worst_corner"]]
    supply, knee, load = row["supply_v"], worst["knee_v"], worst["drain_load_ohm"]
    drain_power = (2 / math.sqrt(3) * (supply - knee)) ** 2 / (2 * load)
    print(f"{supply} V, {row['r_load_ohm']:g} ohm at {row['worst_corner']}: knee {knee:.4f} V, load {load:.2f} ohm, "
          f"P_drain {worst['drain_power_w'] * 1e6:.2f} uW (hand {drain_power * 1e6:.2f} uW), share "
          f"{100 * worst['delivered']:.2f} %")
    assert worst["drain_power_w"] == pytest.approx(drain_power, rel=1e-9, abs=0)
    assert worst["output_w"] == pytest.approx(drain_power * worst["delivered"], rel=1e-12, abs=0)
    assert row["output_dbm"] == pytest.approx(10 * math.log10(worst["output_w"] / 1e-3), rel=1e-12, abs=0)

    # The knee is where a separate output sweep of the one device meets I_m = 2 (2/sqrt 3)(VDD_PA - V_k)/R
    corner = next(corner for corner in device.locked_corners(LIMITS) if corner.name == row["worst_corner"])
    curve = device.output_sweep(device.Geometry(row["width_m"], 0.13e-6, 20), 0.85, corner, tmp_path, 0.7)
    needed = 2 * (2 / math.sqrt(3)) * (supply - knee) / load
    assert curve.current_at(knee) == pytest.approx(needed, rel=1e-6, abs=0)

    # The share that reaches 50 ohm is the one the record gives for that corner
    assert worst["delivered"] == pytest.approx(record["locked_corners"][row["worst_corner"]]["delivered"],
                                               rel=1e-6, abs=0)


# Device readings shared by the candidates

def counting_reader(monkeypatch, tmp_path):
    calls = []

    def batch(geometries, vgs, vds, corner, folder, kit=None):
        calls.append(("capability", corner.name, geometries[0].width, len(geometries)))
        return [device.Capability(corner.name, vgs, vds, geometry.width * 60.0) for geometry in geometries]

    def cdev(geometries, vds, vgs, corner, folder, kit=None):
        calls.append(("cdev", vds, geometries[0].width, len(geometries)))
        return [geometry.width * 0.6e-9 for geometry in geometries]

    monkeypatch.setattr(device, "capability_batch", batch)
    monkeypatch.setattr(device, "cdev_batch", cdev)
    corners = [device.Corner("tt"), COLD]
    return sizing.Reader(sizing.load_design(), corners, tmp_path), calls


def test_reader_reads_a_chunk_once(monkeypatch, tmp_path):
    reader, calls = counting_reader(monkeypatch, tmp_path)

    # 40.0 um and 52.6 um lie in the chunk of grid widths 38.4 um to 51.0 um and the next
    reader.capability(40.0e-6)
    reader.capability(41.2e-6, [COLD])
    assert [call[:2] for call in calls] == [("capability", "tt"), ("capability", "ss_wcs_cold")]
    assert calls[0][2] == pytest.approx(38.4e-6, rel=1e-9) and calls[0][3] == sizing.CHUNK
    reader.capability(52.6e-6, [COLD])
    assert len(calls) == 3 and calls[2][2] == pytest.approx(51.2e-6, rel=1e-9)

    # C_dev is kept by supply as well as width
    assert reader.c_dev(40.0e-6, 0.40) == pytest.approx(24e-15, rel=1e-9)
    reader.c_dev(41.0e-6, 0.40)
    reader.c_dev(40.0e-6, 0.45)
    assert [call[1] for call in calls if call[0] == "cdev"] == [0.40, 0.45]
    assert reader.runs == 5


def test_reader_chunk_starts_at_the_least_width(monkeypatch, tmp_path):
    # The first chunk drops the grid widths below 0.15 um per finger
    reader, calls = counting_reader(monkeypatch, tmp_path)
    reader.capability(3.0e-6, [COLD])
    assert calls[0][2] == pytest.approx(3.0e-6, rel=1e-9) and calls[0][3] == sizing.CHUNK - 15


@pytest.mark.parametrize("width", [40.1e-6, 2.8e-6, 0.0])
def test_reader_refuses_a_width_off_the_grid(width, monkeypatch, tmp_path):
    reader, _ = counting_reader(monkeypatch, tmp_path)
    with pytest.raises(sizing.SizingError, match="is not a width of the 0.2 um grid"):
        reader.capability(width)


@pytest.mark.parametrize("supply, stop", [(0.63, 0.64), (0.6301, 0.65), (0.6299, 0.64)])
def test_output_sweep_ends_one_step_past_the_raised_supply(supply, stop):
    assert sizing.sweep_stop(supply) == stop


# Output floor on the estimate, with its measured optimism taken off

@pytest.mark.parametrize("estimate, refused", [(-10.29, False), (-10.31, True), (-9.0, False), (-11.0, True)])
def test_output_just_past_the_floor_is_refused(estimate, refused):
    design = sizing.load_design()
    assert bool(sizing.output_short(design, estimate)) is refused


def test_a_drain_node_past_the_slack_is_refused(tmp_path):
    """With 200 fF of drain wiring the C_pad cap shrinks the device until the output estimate fails."""
    design = tmp_path / "classf_driver.toml"
    design.write_bytes(DESIGN.read_bytes())
    wiring = (ROOT / "designs" / "classf_driver.wiring.toml").read_text()
    lines = [("drain = 2.0e-13" if line.startswith("drain = ") else line) for line in wiring.splitlines()]
    (tmp_path / "classf_driver.wiring.toml").write_text("\n".join(lines) + "\n")
    result = size("--design", design, "--r-load", "300", "--supply", "0.5", "--out", tmp_path / "record.json",
                  "--jobs", 2, "--corners", LIMITS)
    print(result.stdout[-1500:])
    assert result.returncode == 1
    assert "refused" in result.stdout and ("C_pad" in result.stdout or "output:" in result.stdout)


def test_the_committed_drain_node_is_inside_the_slack(tmp_path):
    """The committed back-annotation (77 fF at the drain) sizes the chosen pair without a refusal."""
    design = tmp_path / "classf_driver.toml"
    design.write_bytes(DESIGN.read_bytes())
    (tmp_path / "classf_driver.wiring.toml").write_bytes((ROOT / "designs" / "classf_driver.wiring.toml").read_bytes())
    result = size("--design", design, "--r-load", "300", "--supply", "0.5", "--out", tmp_path / "record.json",
                  "--jobs", 2, "--corners", LIMITS)
    print(result.stdout[-800:])
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "record.json").read_text())
    assert record["c_pad_f"] >= record["device"]["c_pad_least_f"] == pytest.approx(10e-15 + 0.1 * record["nodes_f"]["drain"])
    assert record["wiring"]["path"].endswith("classf_driver.wiring.toml")
