# Ground shield check tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "shield_check.py"
CASES = ROOT / "tests" / "cases" / "shield_cases.py"
GDS = ROOT / "build" / "gds"
REAL_CELLS = ["spiral_l1", "spiral_l2", "spiral_l3", "spiral_lm"]
LIMIT = 80.0
DIAMETER = 100.0
SHRINK = 2.005


def klayout(script, folder, **variables):
    """Run a KLayout script in batch mode and echo what it prints."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    print("running " + " ".join(command))

    # Give each run its own temporary folder, because the kit's PCell library
    # writes modules there under fixed names when KLAYOUT_PATH points at the kit
    environment = {**os.environ, "TMPDIR": str(folder)}
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stdout + result.stderr, end="")
    return result


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shield_cases")
    result = klayout(CASES, folder, out=folder)
    assert result.returncode == 0, f"shield cases failed: {result.stderr}"
    return folder


def check(path, folder, **variables):
    return klayout(CHECK, folder, gds=path, **variables)


def marker_lines(result):
    return [line for line in result.stdout.splitlines() if re.search(r" marker \d+ at ", line)]


def last_line(result):
    lines = result.stdout.strip().splitlines()
    assert lines, "the check printed nothing"
    return lines[-1]


def coverage(line):
    found = re.search(r"coverage (\d+\.\d) %", line)
    assert found, f"no coverage in {line!r}"
    return float(found.group(1))


def test_shielded_case_passes(cases, tmp_path):
    result = check(cases / "shielded.gds", tmp_path)
    assert result.returncode == 0
    assert last_line(result) == "shield check: pass (1 spiral)"
    [line] = marker_lines(result)
    assert line.endswith("1 shield piece tied to VSS, no closed loop: pass")
    assert ", slotted, " in line
    assert coverage(line) >= LIMIT


@pytest.mark.parametrize("name, phrase", [
    ("no_shield", "no Metal1 shield under the IND marker"),
    ("closed_loop", "closed loop in the shield"),
    ("not_tied", "1 shield pieces not tied to VSS"),
])
def test_bad_shield_fails_with_its_phrase(cases, tmp_path, name, phrase):
    result = check(cases / f"{name}.gds", tmp_path)
    assert result.returncode == 1
    assert last_line(result) == "shield check: FAIL (1 of 1 spiral)"
    [line] = marker_lines(result)
    assert ": FAIL: " in line
    assert phrase in line.split(": FAIL: ", 1)[1]


def test_coverage_just_under_the_limit_fails(cases, tmp_path):
    result = check(cases / "coverage_79.gds", tmp_path)
    [line] = marker_lines(result)
    found = re.search(r"shield covers (\d+\.\d) % of the footprint, under 80 %", line)
    assert found, line
    assert LIMIT - 1.05 <= float(found.group(1)) < LIMIT
    assert result.returncode == 1
    assert last_line(result) == "shield check: FAIL (1 of 1 spiral)"


def test_coverage_just_over_the_limit_passes(cases, tmp_path):
    result = check(cases / "coverage_81.gds", tmp_path)
    assert result.returncode == 0
    assert last_line(result) == "shield check: pass (1 spiral)"
    [line] = marker_lines(result)
    assert LIMIT <= coverage(line) <= LIMIT + 1.05
    assert line.endswith(": pass")


def not_slotted_area(line):
    found = re.search(r"FAIL: .*shield not slotted \((\d+\.\d\d) um2 of Metal1 wider than a 4\.0 um strip\)", line)
    assert found, f"no slot failure in {line!r}"
    return float(found.group(1))


def test_solid_plate_fails_as_not_slotted(cases, tmp_path):
    result = check(cases / "solid_plate.gds", tmp_path)
    assert result.returncode == 1
    assert last_line(result) == "shield check: FAIL (1 of 1 spiral)"
    [line] = marker_lines(result)
    assert coverage(line) == 100.0
    assert ", not slotted, 1 shield piece tied to VSS, no closed loop: FAIL: " in line

    # Expect the marker octagon less half a strip and a grid step all round
    across = DIAMETER - 2 * SHRINK
    octagon_area = 8 * (across / 2) ** 2 * math.tan(math.pi / 8)
    assert abs(not_slotted_area(line) - octagon_area) < 1.0


def test_strips_one_grid_step_too_wide_fail(cases, tmp_path):
    result = check(cases / "wide_strips.gds", tmp_path)
    assert result.returncode == 1
    assert last_line(result) == "shield check: FAIL (1 of 1 spiral)"
    [line] = marker_lines(result)
    assert coverage(line) >= LIMIT
    assert ", not slotted, 1 shield piece tied to VSS, no closed loop: FAIL: shield not slotted (" in line
    assert 0 < not_slotted_area(line) < 10.0


@pytest.mark.parametrize("path, phrase", [
    ("no_marker.gds", "no IND marker layer 27/0"),
    ("garbage.gds", "cannot read"),
    ("absent.gds", "no GDS at"),
])
def test_unusable_input_fails(cases, tmp_path, path, phrase):
    result = check(cases / path, tmp_path)
    assert result.returncode == 1
    assert last_line(result).startswith("shield check: FAIL: ")
    assert phrase in last_line(result)
    assert marker_lines(result) == []


def test_bare_spiral_next_to_a_shielded_one_fails(cases, tmp_path):
    result = check(cases / "two_spirals_one_bare.gds", tmp_path)
    assert result.returncode == 1
    assert last_line(result) == "shield check: FAIL (1 of 2 spirals)"
    shielded, bare = marker_lines(result)
    assert "marker 1 at (0.00, 0.00) um" in shielded and shielded.endswith(": pass")
    assert "marker 2 at (200.00, 0.00) um" in bare
    assert bare.endswith("FAIL: no Metal1 shield under the IND marker")


def test_several_top_cells_need_a_name(cases, tmp_path):
    unnamed = check(cases / "two_top_cells.gds", tmp_path)
    assert unnamed.returncode == 1
    assert "several top cells" in last_line(unnamed)

    named = check(cases / "two_top_cells.gds", tmp_path, cell="shielded")
    assert named.returncode == 0
    assert last_line(named) == "shield check: pass (1 spiral)"

    wrong = check(cases / "two_top_cells.gds", tmp_path, cell="absent")
    assert wrong.returncode == 1
    assert "no cell absent" in last_line(wrong)


@pytest.mark.parametrize("name", REAL_CELLS)
def test_built_spiral_cells_pass(tmp_path, name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make layout first")
    result = check(path, tmp_path)
    assert result.returncode == 0
    assert last_line(result) == "shield check: pass (1 spiral)"
    [line] = marker_lines(result)
    assert line.startswith(f"shield check: {name} marker 1 ")
    assert ", slotted, " in line
    assert coverage(line) >= LIMIT
