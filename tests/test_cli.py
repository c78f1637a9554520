# Command line: file safety, exit status and bad input

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import cli, sizing, theory

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "classf_driver.toml"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def command(*arguments, env=None):
    print("run: gorharmonic " + " ".join(map(str, arguments)))
    result = subprocess.run([sys.executable, "-m", "gorharmonic.cli", *map(str, arguments)], capture_output=True,
                            text=True, timeout=600, cwd=ROOT, env=env or dict(os.environ))
    print(result.stderr[-2000:])
    return result


def own_record(path):
    path.write_text(json.dumps({"about": sizing.ABOUT, "version": sizing.RECORD_VERSION}, indent=2) + "\n")


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.endswith(".part"))


class Sized:
    """Stand-in for sizing.size that records its call and returns a chosen result."""

    def __init__(self, rows=None, refused=None, error=None):
        self.rows = rows if rows is not None else [sizing.Row("stand-in row", 0.0, 1.0, "below")]
        self.refused = refused
        self.error = error
        self.calls = []

    def __call__(self, design, corners, folder, jobs=1, stabiliser=None, clamp=None):
        self.calls.append((design, corners, Path(folder), jobs))
        if self.error:
            raise self.error
        return sizing.Result({"about": sizing.ABOUT, "candidates": [], "choice": {}}, self.rows, self.refused)


@pytest.fixture
def stand_in(monkeypatch):
    def install(**options):
        sized = Sized(**options)
        monkeypatch.setattr(sizing, "size", sized)
        monkeypatch.setattr(cli, "print_record", lambda record: print("record printed"))
        monkeypatch.setattr(cli, "print_candidates", lambda table: print("candidates printed"))
        monkeypatch.setattr(cli, "print_choice", lambda choice: print("choice printed"))
        return sized
    return install


def size_main(*arguments):
    return cli.main(["size", "--corners", str(LIMITS), *map(str, arguments)])


# Files that the tool did not write

def test_out_equal_to_the_design_is_refused(tmp_path):
    victim = tmp_path / "victim.toml"
    victim.write_bytes(DESIGN.read_bytes())
    result = command("size", "--design", victim, "--out", victim, "--corners", LIMITS)
    assert result.returncode == 2
    assert "is the --design input" in result.stderr
    assert victim.read_bytes() == DESIGN.read_bytes()


def test_out_equal_to_the_design_by_another_spelling_is_refused(tmp_path):
    victim = tmp_path / "victim.toml"
    victim.write_bytes(DESIGN.read_bytes())
    (tmp_path / "link.toml").symlink_to(victim)
    for out in (tmp_path / "." / "victim.toml", tmp_path / "link.toml"):
        result = command("size", "--design", victim, "--out", out, "--corners", LIMITS)
        assert result.returncode == 2
        assert "is the --design input" in result.stderr
    assert victim.read_bytes() == DESIGN.read_bytes()


def test_out_equal_to_the_corners_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_bytes(LIMITS.read_bytes())
    result = command("size", "--corners", limits, "--out", limits)
    assert result.returncode == 2
    assert "is the --corners input" in result.stderr
    assert limits.read_bytes() == LIMITS.read_bytes()


@pytest.mark.parametrize("arguments", [("--f0", "0"), ()])
def test_a_file_the_tool_did_not_write_is_left_alone(tmp_path, stand_in, arguments):
    sized = stand_in()
    other = tmp_path / "FILE"
    other.write_text("x\n")
    assert size_main(*arguments, "--out", other) == 2
    assert other.read_text() == "x\n"
    assert not sized.calls


def test_a_file_with_another_about_line_is_left_alone(tmp_path, stand_in):
    stand_in()
    other = tmp_path / "record.json"
    other.write_text(json.dumps({"about": "sizing record written by hand"}))
    assert size_main("--out", other) == 2
    assert json.loads(other.read_text())["about"] == "sizing record written by hand"


def test_a_stale_record_goes_after_a_bad_input(tmp_path):
    stale = tmp_path / "record.json"
    own_record(stale)
    result = command("size", "--f0", "0", "--out", stale, "--corners", LIMITS)
    assert result.returncode == 2
    assert not stale.exists()


# Writing through a staged file

def test_record_replaces_its_own_earlier_record(tmp_path, stand_in):
    sized = stand_in()
    out = tmp_path / "record.json"
    own_record(out)
    assert size_main("--out", out, "--runs", tmp_path / "runs") == 0
    assert json.loads(out.read_text()) == {"about": sizing.ABOUT, "candidates": [], "choice": {}}
    assert leftovers(tmp_path) == []
    assert sized.calls[0][2] == tmp_path / "runs"

    # The record is readable like any file the user writes, not private as the staged file was
    umask = os.umask(0)
    os.umask(umask)
    assert out.stat().st_mode & 0o777 == 0o666 & ~umask


@pytest.mark.parametrize("options, status", [
    ({"rows": [sizing.Row("stand-in row", 2.0, 1.0, "below")]}, 1),
    ({"refused": "no R_load candidate keeps the 2f0 path"}, 1),
    ({"error": RuntimeError("stand-in crash")}, 3),
    ({"error": sizing.SizingError("stand-in bad input")}, 2),
])
def test_failures_leave_no_record_and_no_staged_file(tmp_path, stand_in, capsys, options, status):
    stand_in(**options)
    out = tmp_path / "record.json"
    own_record(out)
    assert size_main("--out", out) == status
    assert not out.exists()
    assert leftovers(tmp_path) == []
    error = capsys.readouterr().err
    assert ("Traceback" in error) == (status == 3)


def test_out_in_a_folder_that_cannot_be_made_fails_before_sizing(stand_in):
    sized = stand_in()
    assert size_main("--out", "/proc/nope/rec.json") == 2
    assert not sized.calls


def test_out_that_is_a_folder_is_refused(tmp_path, stand_in, capsys):
    sized = stand_in()
    assert size_main("--out", tmp_path) == 2
    assert "is a folder" in capsys.readouterr().err
    assert not sized.calls


def test_runs_that_is_a_file_is_refused(tmp_path, stand_in, capsys):
    sized = stand_in()
    runs = tmp_path / "runs"
    runs.write_text("")
    assert size_main("--runs", runs, "--out", tmp_path / "record.json") == 2
    error = capsys.readouterr().err
    assert "--runs" in error and "is not a folder" in error
    assert not sized.calls


def test_out_under_a_new_folder_is_made(tmp_path, stand_in):
    stand_in()
    out = tmp_path / "new" / "deeper" / "record.json"
    assert size_main("--out", out) == 0
    assert out.exists()


# Garbled inputs and a missing kit

def test_binary_design_fails_without_a_traceback(tmp_path):
    garbled = tmp_path / "design.toml"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = command("size", "--design", garbled, "--out", tmp_path / "record.json", "--corners", LIMITS)
    assert result.returncode == 2
    assert "is not UTF-8 text" in result.stderr
    assert "Traceback" not in result.stderr


def test_binary_corners_fail_without_a_traceback(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = command("size", "--corners", garbled, "--out", tmp_path / "record.json")
    assert result.returncode == 2
    assert "is not UTF-8 text" in result.stderr
    assert "Traceback" not in result.stderr


def test_kit_without_a_process_description_fails(tmp_path):
    # A kit folder that holds the MOS corner library and nothing of the spirals' process
    models = tmp_path / "pdk" / "nokit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").symlink_to(KIT_MODELS / "models" / "cornerMOSlv.lib")
    design = tmp_path / "nokit.toml"
    design.write_text(DESIGN.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    result = command("size", "--design", design, "--out", tmp_path / "record.json", "--corners", LIMITS, env=env)
    assert result.returncode == 2
    assert "process description" in result.stderr
    assert "Traceback" not in result.stderr


def test_theory_plot_into_a_file_fails(tmp_path):
    target = tmp_path / "plots"
    target.write_text("")
    result = command("theory", "--plot", target, "--points", "3")
    assert result.returncode == 2
    assert "--plot" in result.stderr and "is not a folder" in result.stderr
    assert "Traceback" not in result.stderr


def test_theory_plot_under_a_folder_that_cannot_be_made_fails():
    result = command("theory", "--plot", "/proc/nope/plots", "--points", "3")
    assert result.returncode == 2
    assert "Traceback" not in result.stderr


# Unit slips

@pytest.mark.parametrize("arguments, message", [
    (("--f0", "2.44"), "f0 = 2.44 Hz lies outside 3e+08 Hz to 6e+09 Hz"),
    (("--c2", "100"), "c2 = 100 F lies outside 1e-15 F to 8e-12 F"),
    (("--c-ds", "300"), "drain.c_ds = 300 F lies outside"),
    (("--r-load", "200e3"), "drain.r_load_candidates = 200000 ohm lies outside 10 ohm to 2000 ohm"),
    (("--supply", "450"), "drain.supply_candidates = 450 V lies outside 0.2 V to 5 V"),
])
def test_unit_slips_fail_with_the_range(tmp_path, arguments, message):
    result = command("size", *arguments, "--out", tmp_path / "record.json", "--corners", LIMITS)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr


# Runs at once

def test_jobs_capped_at_the_cores_and_the_runs(capsys):
    assert cli.job_count(99999, 13, cores=8) == 8
    assert "capped at 8, the machine's usable cores" in capsys.readouterr().err
    assert cli.job_count(20, 13, cores=32) == 13
    assert "capped at 13, the corners run at once" in capsys.readouterr().err
    assert cli.job_count(4, 13, cores=8) == 4
    assert cli.job_count(8, 13, cores=8) == 8
    assert capsys.readouterr().err == ""


def test_jobs_reach_the_sizing_capped(tmp_path, stand_in, capsys):
    sized = stand_in()
    assert size_main("--jobs", "99999", "--out", tmp_path / "record.json") == 0
    jobs = sized.calls[0][3]
    assert 1 <= jobs <= min(len(os.sched_getaffinity(0)), 13)
    assert "--jobs 99999 capped at" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_jobs_below_one_fail(value, capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["size", "--jobs", value])
    assert raised.value.code == 2


# Exit status of the theory command

def test_theory_unexpected_failure_has_its_own_status(monkeypatch, capsys):
    def crash():
        raise RuntimeError("stand-in crash")

    monkeypatch.setattr(theory, "acceptance", crash)
    assert cli.main(["theory", "--points", "3"]) == cli.UNEXPECTED == 3
    error = capsys.readouterr().err
    assert "Traceback" in error and "stand-in crash" in error


def test_theory_bad_input_is_two():
    result = command("theory", "--vk-ratio", "1")
    assert result.returncode == 2
