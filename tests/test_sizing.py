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

from gorharmonic import sizing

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
])
def test_bad_design_fails(overrides, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_design(None, overrides)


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
    assert 10e-15 < record["c_dev_f"]["tt"] < 30e-15
    assert len(record["c_dev_f"]) == 13
    by_hand = record["c_dev_f"]["tt"] + record["c_spiral_f"] + record["c_wire_f"] + record["c_pad_f"]
    assert record["c_ds_built_f"] == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert record["c_pad_f"] > 0

    # The bound holds over the MIM corners
    assert record["ratio_2f0_least"] >= 3
    assert [corner["scale"] for corner in record["mim_corners"]] == [0.9, 1.0, 1.1]


def test_default_peak_current_by_hand(default_run):
    # I_m = 2 I_1 = 2 (2/sqrt 3)(0.6 V - 0.15 V)/R_load, 2.078 mA at 500 ohm
    record = json.loads(default_run[1].read_text())
    by_hand = 2 * (2 / math.sqrt(3)) * 0.45 / record["r_load_ohm"]
    assert record["device"]["peak_current_a"] == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert record["device"]["capability_a"] >= record["device"]["peak_current_a"]


def test_default_sizing_prints_the_table(default_run):
    output = default_run[0].stdout
    for text in ("C_pad centred", "Spirals", "Z(2f0)", "C x 0.90", "re-solve against the ideal drain-fed form"):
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
    # At 550 and 600 ohm alone, C2 = 150 fF keeps the 2f0 path under 3 times Block 1
    design = tmp_path / "narrow.toml"
    design.write_text(DESIGN.read_text().replace("r_load_candidates = [450.0, 500.0, 550.0, 600.0, 650.0]",
                                                 "r_load_candidates = [550.0, 600.0]"))

    # A stale record must not survive a refusal
    out = tmp_path / "classf_driver.json"
    out.write_text("{}")
    result = size("--design", design, "--c2", "150e-15", "--out", out, "--jobs", 2, "--corners", LIMITS)
    print(result.stdout)
    assert result.returncode == 1
    assert "refused" in result.stdout and "the largest C2 that meets it is" in result.stdout
    assert not out.exists()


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
    (tmp_path / "record.json").write_text("{}")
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


@pytest.mark.parametrize("index, inside, past", [(0, 9.99, 10.01), (1, 0.0499, 0.0501), (2, 29.99, 30.01)])
def test_termination_rows_just_inside_and_past(index, inside, past):
    chosen = sizing.termination_rows(network_terminations(), 500.0)[index]
    assert sizing.Row(chosen.name, inside, chosen.limit, chosen.sense).passed
    assert not sizing.Row(chosen.name, past, chosen.limit, chosen.sense).passed


def test_termination_rows_by_hand():
    # 500 ohm at 5 deg, 20 ohm, 1000 ohm at -25 deg
    found = network_terminations(500 * cmath.exp(1j * math.radians(5)), 20.0,
                                 1000 * cmath.exp(-1j * math.radians(25)))
    values = [row.value for row in sizing.termination_rows(found, 500.0)]
    assert values == pytest.approx([5.0, 0.04, 25.0], rel=1e-6, abs=0)
    assert all(row.passed for row in sizing.termination_rows(found, 500.0))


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
