# Sizing record and gorharmonic size tests

import cmath
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import device, extraction, sizing, theory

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
    design = sizing.load_design(None, {"c2": 150e-15, "drain.r_load": 600.0, "f0": None})
    assert design["c2"] == 150e-15
    assert design["drain"]["r_load"] == 600.0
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
    ({"device.fingers": 20.5}, "whole number"),
    ({"drain.extra": 1.0}, "unknown design key drain.extra"),
    ({"spirals.resonance_margin": 0.99}, "resonance_margin must be at least 1"),
    ({"budget.dc_power": 0.0}, "budget.dc_power must be above zero"),
    ({"budget.c_pad": -1e-15}, "budget.c_pad must not be negative"),
])
def test_bad_design_fails(overrides, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_design(None, overrides)


@pytest.mark.parametrize("key, inside, past", [
    ("f0", 6e9, 6.001e9), ("f0", 300e6, 299.9e6),
    ("c2", 8e-12, 8.001e-12), ("c2", 1e-15, 0.999e-15),
    ("drain.c_ds", 8e-12, 8.001e-12), ("drain.c_ds", 1e-15, 0.999e-15),
    ("drain.r_load", 2000.0, 2000.1), ("drain.r_load", 10.0, 9.99),
    ("device.length", 10e-6, 10.01e-6), ("device.length", 0.13e-6, 0.129e-6),
    ("device.fingers", 100, 101), ("device.fingers", 1, 0),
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
    path.write_text(DESIGN.read_text().replace("c2 = 100e-15\n", ""))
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
    assert record["c_ds_f"] == pytest.approx(300e-15, rel=1e-6, abs=0)
    # About 0.6 fF of drain capacitance per um of width (24 fF at 40 um in the feasibility run)
    per_micron = record["c_dev_f"]["tt"] / (record["device"]["width_m"] * 1e6)
    assert 0.4e-15 < per_micron < 0.8e-15
    assert len(record["c_dev_f"]) == 13
    by_hand = record["c_dev_f"]["tt"] + record["c_spiral_f"] + record["c_wire_f"] + record["c_pad_f"]
    assert record["c_ds_built_f"] == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert record["c_pad_f"] > 0

    # The bound holds over the MIM corners
    assert record["ratio_2f0_least"] >= 3
    assert [corner["scale"] for corner in record["mim_corners"]] == [0.9, 1.0, 1.1]


def test_default_peak_current_by_hand(default_run):
    # I_m = 2 I_1 = 2 (2/sqrt 3)(0.45 V - 0.15 V)/R, on the drain's load that the width was sized for
    record = json.loads(default_run[1].read_text())
    dev = record["device"]
    by_hand = 2 * (2 / math.sqrt(3)) * 0.30 / record["sized_for_ohm"]
    print(f"I_m {dev['peak_current_a'] * 1e3:.4f} mA on {record['sized_for_ohm']:.2f} ohm, by hand {by_hand * 1e3:.4f} mA")
    assert dev["peak_current_a"] == pytest.approx(by_hand, rel=1e-9, abs=0)

    # A width held by a cap falls short of the flat top by what its capability lacks
    shortfall = 1 - min(dev["capability_a"], dev["peak_current_a"]) / dev["peak_current_a"]
    assert dev["swing_shortfall"] == pytest.approx(shortfall, rel=1e-9, abs=1e-12)
    assert (dev["cap"] == "none") == (dev["capability_a"] >= dev["peak_current_a"])
    assert dev["swing_v"] == pytest.approx((1 - shortfall) * (2 / math.sqrt(3)) * 0.30, rel=1e-9, abs=0)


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
                 "theory drain efficiency at |Z(3f0)|", "Current capability at every corner", "ss_wcs_hot"):
        assert text in output
    assert "FAIL" not in output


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
    # At 550 and 600 ohm alone, C2 = 160 fF keeps the 2f0 path under 3 times Block 1 (2.81 and 2.73)
    design = tmp_path / "narrow.toml"
    text = DESIGN.read_text()
    narrowed = text.replace("r_load_candidates = [150.0, 200.0, 250.0]", "r_load_candidates = [550.0, 600.0]")
    narrowed = narrowed.replace("r_load = 200.0", "r_load = 550.0")
    assert narrowed.count("550.0") == 2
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
    design.write_text(DESIGN.read_text().replace("supply = 0.45", "supply = 1.6"))
    result = size("--design", design, "--out", tmp_path / "record.json", "--corners", LIMITS)
    print(result.stderr)
    assert result.returncode == 2
    assert "1.5 V maximum drain-source voltage of sg13_lv_nmos" in result.stderr


def test_spirals_take_f0_at_another_band(tmp_path):
    # At 5.8 GHz the 3f0 open holds 2 R_load only from 150 ohm, so that candidate is given
    out = tmp_path / "record.json"
    result = size("--f0", "5.8e9", "--r-load", "150", "--out", out, "--jobs", 2, "--corners", LIMITS)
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
    for name in ("spiral_l1", "spiral_l2", "spiral_l3", "spiral_lm"):
        text = (tmp_path / "spirals" / f"{name}.spice").read_text()
        assert "freq='5800000000'" in text, text
    lines = extraction.netlist("spiral_l1", extraction.Device(("LA", "LB", "VSS"), 7e-6, 2.1e-6, 138e-6, 5), 86e-15,
                               "spiral_l1.gds", extraction.frequency_of(out))
    assert "freq=5.800000e+09" in lines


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
    (("--c-ds", "10e-15"), "below C_dev"),
    (("--c-ds", "200e-15"), "C_pad would be negative"),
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


def test_unknown_row_sense_fails():
    with pytest.raises(sizing.SizingError, match="unknown sense"):
        sizing.Row("sideways", 1.0, 1.0, "beside").passed


def test_theory_efficiency_at_the_third_harmonic_by_hand():
    # An open third harmonic gives the class-F figure pi/(2 sqrt 3) with the knee taken off
    design = sizing.load_design()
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


# Choices among candidates

def candidate_rows(meeting):
    return [{"r_load_ohm": value, "meets": value in meeting} for value in (450.0, 500.0, 550.0, 600.0, 650.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_meeting_candidate_in_both_orders(order):
    rows = candidate_rows({450.0, 600.0})[::order]
    assert sizing.nearest_meeting(rows, 550.0) == 600.0
    assert sizing.nearest_meeting(rows, 510.0) == 450.0


def test_nearest_meeting_takes_the_lower_on_a_tie():
    assert sizing.nearest_meeting(candidate_rows({500.0, 600.0}), 550.0) == 500.0
    assert sizing.nearest_meeting(candidate_rows({600.0, 500.0})[::-1], 550.0) == 500.0


def test_nearest_meeting_of_none():
    assert sizing.nearest_meeting(candidate_rows(set()), 550.0) is None


@pytest.mark.parametrize("predicate, expected", [
    (lambda c2: c2 <= 123e-15 + 1e-20, 99e-15),
    (lambda c2: 50e-15 <= c2 <= 60e-15 or 90e-15 <= c2 <= 93e-15 + 1e-20, 93e-15),
    (lambda c2: False, None),
])
def test_largest_c2_walks_down(predicate, expected, monkeypatch):
    monkeypatch.setattr(sizing, "meets", lambda design, c_dev, make, c2: predicate(c2))
    found = sizing.largest_c2(sizing.load_design(), 20e-15, None)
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


def corner_readings(order, per_micron):
    """Capability readings that scale with the width, one per corner."""
    def read(design, corners, folder, width, jobs):
        return [device.Capability(name, 0.85, 0.15, per_micron[name] * width * 1e6) for name in order]
    return read


@pytest.mark.parametrize("order", [("ss_wcs_hot", "ss_wcs_cold"), ("ss_wcs_cold", "ss_wcs_hot")])
def test_width_at_the_least_current_corner_in_both_orders(order, monkeypatch, tmp_path):
    # 60 uA/um against 55.01 uA/um: 2.2 mA needs 40 um at the weaker corner
    per_micron = {"ss_wcs_hot": 60e-6, "ss_wcs_cold": PER_MICRON}
    monkeypatch.setattr(sizing, "capability_at", corner_readings(order, per_micron))
    width, readings = sizing.uncapped_width(sizing.load_design(), [], tmp_path, 2.2e-3, 30e-6, 1)
    least = device.least_current(readings)
    print(f"order {order}: W {width * 1e6:.2f} um at {least.corner}, {least.current * 1e3:.4f} mA")
    assert least.corner == "ss_wcs_cold"
    assert width == pytest.approx(40e-6, rel=1e-9, abs=0)
    assert least.current >= 2.2e-3


def capped(monkeypatch, tmp_path, power_at, pad_at):
    """capped_width with the capability, the DC estimate and C_pad given as functions of the width."""
    monkeypatch.setattr(sizing, "capability_at", corner_readings(("ss_wcs_cold",), {"ss_wcs_cold": PER_MICRON}))
    monkeypatch.setattr(sizing, "dc_power", lambda design, corners, folder, width, load, jobs:
                        {"ff_bcs_cold": power_at(width)})
    monkeypatch.setattr(sizing, "pad_at", lambda design, corners, folder, width, r_load, make: pad_at(width))
    design = sizing.load_design()
    load = 2 * (2 / math.sqrt(3)) * 0.30 / 2.2e-3
    return design, sizing.capped_width(design, [], tmp_path, load, 200.0, None, 30e-6, 1)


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
    # C_pad falls by 0.6 fF per um and reaches 10 fF at 37.1 um
    design, found = capped(monkeypatch, tmp_path, lambda width: 500e-6,
                           lambda width: 10e-15 - (width - 37.1e-6) * 6e-10)
    print(f"C_pad cap: W {found.width * 1e6:.2f} um of {found.uncapped * 1e6:.2f} um, C_pad {found.c_pad * 1e15:.3f} fF")
    assert found.cap == "C_pad"
    assert found.width == pytest.approx(37e-6, rel=1e-9, abs=0)
    assert found.c_pad >= 10e-15


def test_no_width_within_the_budget_fails(monkeypatch, tmp_path):
    with pytest.raises(sizing.SizingError, match="no width down to 3.00 um holds the DC budget"):
        capped(monkeypatch, tmp_path, lambda width: 800e-6, lambda width: 30e-15)


def test_dc_budget_needs_a_low_r_cold_corner():
    corners = [device.Corner("tt"), device.Corner("ss_wcs_hot", "ss", "wcs", "wcs", 85.0)]
    with pytest.raises(sizing.SizingError, match="no low-R corner"):
        sizing.low_r_cold(corners)
    chosen = sizing.low_r_cold(corners + [device.Corner("ff_bcs_cold", "ff", "bcs", "bcs", -40.0)])
    assert [corner.name for corner in chosen] == ["ff_bcs_cold"]


def test_dc_estimate_by_hand(monkeypatch, tmp_path):
    # A linear output curve of 20 mA/V meets the flat-top line from 0.4725 V on 173 ohm at
    # V_k = 0.013349 x 0.4725 / 0.033349 = 0.18913 V, so I_m = 3.7826 mA and P = 0.4725 I_m/pi + 10 uW
    def curve(geometry, vgs, corner, folder, stop, step, kit):
        points = [round(index * step, 12) for index in range(round(stop / step) + 1)]
        return device.Output(corner.name, vgs, tuple(points), tuple(0.02 * point for point in points))

    monkeypatch.setattr(device, "output_sweep", curve)
    corners = [device.Corner("ff_bcs_cold", "ff", "bcs", "bcs", -40.0), device.Corner("tt")]
    found = sizing.dc_power(sizing.load_design(), corners, tmp_path, 53.4e-6, 173.0, 1)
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
