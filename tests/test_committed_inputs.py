# Committed inputs read before their digests are compared

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import drive, sizing
from gorharmonic.choice import choice_path, read_choice

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
RECORD = ROOT / "build" / "sizing" / "classf_driver.json"
FILES = ("classf_driver.toml", "classf_driver.choice.toml", "classf_driver.wiring.toml", "classf_driver.drive.toml")


def copy_of_designs(folder):
    for name in FILES:
        shutil.copyfile(DESIGNS / name, folder / name)
    return folder / "classf_driver.toml"


def first_line_broken(text):
    return "[ground\n" + text.split("\n", 1)[1]


# Garbled back-annotations, each with the entry its message must name
GARBLED = [
    (first_line_broken, r"is not TOML: .*at line 1, column 8"),
    (lambda text: re.sub(r"^drain = \S+", "drain = -5e-14", text, count=1, flags=re.MULTILINE),
     r"ground\.drain in .*classf_driver\.wiring\.toml is negative"),
    (lambda text: re.sub(r"^tank_load = \S+", "tank_load = nan", text, count=1, flags=re.MULTILINE),
     r"coupling\.tank_load in .*classf_driver\.wiring\.toml is not a finite capacitance"),
]

# Garbled spiral couplings, which the sizing reads from the same file
GARBLED_K = [
    (lambda text: re.sub(r"^L1_L3 = \S+", "L1_L3 = -1.0", text, count=1, flags=re.MULTILINE),
     r"classf_driver\.wiring\.toml, pair L1_L3, is -1, but a coupling coefficient lies under 1"),
    (lambda text: re.sub(r"^L2_LM = \S+", "L2_LM = nan", text, count=1, flags=re.MULTILINE),
     r"classf_driver\.wiring\.toml, pair L2_LM, is not a finite coupling coefficient"),
    (lambda text: re.sub(r"^L3_LM = ", "L3_L5 = ", text, count=1, flags=re.MULTILINE),
     r"classf_driver\.wiring\.toml names an unknown spiral pair L3_L5"),
]


def garble(design, edit, digest_follows):
    """Garble the back-annotation beside a design copy; with digest_follows the choice is made for the garbled file,
    so only the file's own check can fire, and without it the choice's digest check could fire too."""
    wiring = sizing.wiring_path(design)
    wiring.write_text(edit(wiring.read_text()))
    if digest_follows:
        choice = choice_path(design)
        choice.write_text(re.sub(r'wiring_sha256 = "\w+"', f'wiring_sha256 = "{sizing.digest(wiring)}"',
                                 choice.read_text(), count=1))


@pytest.mark.parametrize("digest_follows", [False, True], ids=["choice stale too", "choice made for it"])
@pytest.mark.parametrize("edit, message", GARBLED, ids=["broken header", "negative drain", "nan tank_load"])
def test_sizing_names_the_garbled_back_annotation(tmp_path, edit, message, digest_follows):
    design = copy_of_designs(tmp_path)
    garble(design, edit, digest_follows)
    result = subprocess.run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", str(design), "--out",
                             str(tmp_path / "record.json"), "--corners", str(LIMITS)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    print(result.stderr.strip()[-400:])
    assert result.returncode == 2
    assert re.search(message, result.stderr) and "make choose" not in result.stderr


@pytest.mark.parametrize("digest_follows", [False, True], ids=["choice stale too", "choice made for it"])
@pytest.mark.parametrize("edit, message", GARBLED_K, ids=["k of -1", "nan k", "unknown pair"])
def test_sizing_names_the_garbled_coupling(tmp_path, edit, message, digest_follows):
    design = copy_of_designs(tmp_path)
    garble(design, edit, digest_follows)
    result = subprocess.run([sys.executable, "-m", "gorharmonic.cli", "size", "--design", str(design), "--out",
                             str(tmp_path / "record.json"), "--corners", str(LIMITS)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    print(result.stderr.strip()[-400:])
    assert result.returncode == 2
    assert re.search(message, result.stderr) and "make choose" not in result.stderr


@pytest.mark.parametrize("digest_follows", [False, True], ids=["choice stale too", "choice made for it"])
@pytest.mark.parametrize("edit, message", GARBLED, ids=["broken header", "negative drain", "nan tank_load"])
def test_drive_check_names_the_garbled_back_annotation(tmp_path, edit, message, digest_follows):
    design = copy_of_designs(tmp_path)
    garble(design, edit, digest_follows)
    result = subprocess.run([sys.executable, "-m", "gorharmonic.drive", "check", "--design", str(design), "--record",
                             str(RECORD)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert re.search(message, result.stderr) and "make drive" not in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("supply_v = 0.5\n", "supply_v = nan\n", 1), r"chosen\.supply_v = nan, not a finite"),
    (lambda text: text.replace("r_load_ohm = 300\n", "r_load_ohm = -300\n", 1), r"no usable chosen\.r_load_ohm"),
    (lambda text: text.replace("[chosen]\n", "[chosen]\npower = 1\n", 1), r"unknown entry chosen\.power"),
    (lambda text: text.replace("[clamp]\n", "[clamp]\nspare = 1\n", 1), r"\[clamp\] table with other entries"),
    (lambda text: text + "\n[extra]\nvalue = 1\n", r"unknown entry extra"),
])
@pytest.mark.parametrize("stale", [False, True], ids=["design as chosen", "design changed"])
def test_garbled_choice_is_named_before_a_stale_one(tmp_path, edit, message, stale):
    design = copy_of_designs(tmp_path)
    choice = choice_path(design)
    choice.write_text(edit(choice.read_text()))
    if stale:
        design.write_text(design.read_text() + "\n")
    with pytest.raises(sizing.SizingError, match=message) as refused:
        read_choice(design)
    print(refused.value)
    assert "make choose" not in str(refused.value)


def test_well_formed_stale_inputs_name_the_command_that_renews_them(tmp_path):
    design = copy_of_designs(tmp_path)
    wiring = sizing.wiring_path(design)
    wiring.write_text(wiring.read_text().replace("# from ", "# taken from ", 1))
    with pytest.raises(sizing.SizingError, match="another back-annotation .* run make choose"):
        read_choice(design)

    # A choice renewed for that file leaves the drive file stale, which make drive renews
    choice = choice_path(design)
    choice.write_text(re.sub(r'wiring_sha256 = "\w+"', f'wiring_sha256 = "{sizing.digest(wiring)}"',
                             choice.read_text(), count=1))
    with pytest.raises(drive.DriveError, match="stale: .* run make drive"):
        drive.load(design, json.loads(RECORD.read_text()))
