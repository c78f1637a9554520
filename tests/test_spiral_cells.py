# Spiral cell tests

import json
import re
import subprocess
from pathlib import Path

import pytest

from gorharmonic import extraction, lindcheck, spiral

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
RECORD = BUILD / "sizing" / "classf_driver.json"
CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}
GRID = 0.005
LVS_TEXT = (CASES / "extraction_spiral_l3.cir").read_text()
MAGIC_TEXT = (CASES / "extraction_spiral_l3.magic.spice").read_text()


def built(path):
    assert path.exists(), f"{path} is missing: run make layout extract"
    return path


@pytest.fixture(scope="module")
def spirals():
    return json.loads(built(RECORD).read_text())["spirals"]


# Drawn geometry against the model

@pytest.mark.parametrize("role", sorted(CELLS))
def test_drawn_spiral_matches_the_model(role, spirals):
    gds = built(BUILD / "gds" / f"{CELLS[role]}.gds")
    print(f"measure: {gds.name}")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "measure_spiral.py"), "-rd", f"gds={gds}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    measured = json.loads(result.stdout.strip().splitlines()[-1])
    model = spirals[role]
    print(f"{role}: outer {measured['outer_um']:.3f} um (model {model['outer_m'] * 1e6:.3f}), "
          f"inner {measured['inner_um']:.3f} um (model {model['d_m'] * 1e6:.3f})")
    assert abs(measured["outer_um"] - model["outer_m"] * 1e6) <= GRID
    assert abs(measured["inner_um"] - model["d_m"] * 1e6) <= GRID


@pytest.mark.parametrize("role", sorted(CELLS))
def test_schematic_carries_the_record(role, spirals):
    text = built(BUILD / "spirals" / f"{CELLS[role]}.spice").read_text()
    model = spirals[role]
    assert f".SUBCKT {CELLS[role]}" in text
    assert re.search(r"\+ LA LB VSS\s*\n\+ inductor", text)
    assert f"w='{model['w_m'] * 1e6:g}u'" in text and f"d='{model['d_m'] * 1e6:g}u'" in text
    assert f"nr_r='{model['nr_r']}'" in text
    assert " m=" not in text


@pytest.mark.parametrize("role", sorted(CELLS))
def test_schematic_and_extraction_carry_their_own_lind(role):
    # The subcircuit has no default lind, so each line must carry the drawn inductance of its own geometry
    for folder in ("spirals", "extracted"):
        results = lindcheck.check_file(built(BUILD / folder / f"{CELLS[role]}.spice"))
        for result in results:
            print(result)
        assert len(results) == 1 and results[0].passed, results


# Own extraction

def test_device_from_the_kit_deck():
    device = extraction.lvs_device(LVS_TEXT)
    assert device.nets == ("LA", "LB", "VSS")
    assert device.space == pytest.approx(2.093e-6, rel=1e-6, abs=0)
    assert device.inner == pytest.approx(138.206e-6, rel=1e-6, abs=0)
    assert device.turns == 5


def test_labelled_pins_keep_their_names():
    text = LVS_TEXT.replace("1$1 LA LB VSS", "1$1 LA|label4x LB|label5x VSS")
    assert extraction.lvs_device(text).nets == ("LA", "LB", "VSS")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("nr_r=5", ""), "lacks nr_r"),
    (lambda text: text.replace("s=2.093u", "s=2.0.93u"), "s is not a number"),
    (lambda text: text.replace("nr_r=5", "nr_r=4.5"), "not a turn count"),
    (lambda text: text.replace("1$1 LA LB VSS inductor", "1$1 LA LB inductor"), "three nets"),
    (lambda text: text + "2$1 LA LB VSS inductor w=7u s=2.093u d=138.206u nr_r=5\n", "2 inductors"),
    (lambda text: "", "0 inductors"),
])
def test_damaged_deck_netlist_fails(damage, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.lvs_device(damage(LVS_TEXT))


def test_capacitance_from_magic():
    capacitors = extraction.magic_capacitors(MAGIC_TEXT)
    assert extraction.spiral_capacitance(capacitors, ("LA", "LB")) == pytest.approx(86.45621e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    ("C0 LB VSS 86.4x5f\n", "not a number"),
    ("C0 LB VSS\n", "not understood"),
    ("* nothing\n", "no capacitance"),
])
def test_damaged_magic_netlist_fails(text, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.magic_capacitors(text)


def test_capacitance_elsewhere_fails():
    capacitors = [("LB", "VSS", 80e-15), ("LB", "n1", 2e-15)]
    with pytest.raises(extraction.ExtractionError, match="outside the spiral"):
        extraction.spiral_capacitance(capacitors, ("LA", "LB"))


def test_no_capacitance_to_the_shield_fails():
    with pytest.raises(extraction.ExtractionError, match="no capacitance"):
        extraction.spiral_capacitance([("n1", "n2", 1e-15)], ("LA", "LB"))


def test_netlist_splits_the_capacitance():
    device = extraction.Device(("LA", "LB", "VSS"), 7e-6, 2.1e-6, 138.206e-6, 5)
    text = extraction.netlist("spiral_l3", device, 86e-15, "spiral_l3.gds")
    lind = spiral.drawn_inductance(spiral.geometry(7e-6, 2.1e-6, 138.206e-6, 5))
    print(f"lind {lind * 1e9:.7g} nH")
    assert text.startswith("* spiral_l3 extracted by gorharmonic.extraction")
    assert f"XL LA LB VSS inductor w=7.0000u s=2.1000u d=138.2060u nr_r=5 lind={lind:.6e} ends=0" in text
    assert "Cla LA VSS 43.0000f" in text and "Clb LB VSS 43.0000f" in text
    assert "freq" not in text


def test_netlist_passes_the_lind_check():
    device = extraction.Device(("LB", "LA", "VSS"), 13.5e-6, 2.1e-6, 201.35e-6, 3)
    results = lindcheck.check_text(extraction.netlist("spiral_l1", device, 136e-15, "spiral_l1.gds"))
    print(results[0])
    assert len(results) == 1 and results[0].passed


def test_netlist_refuses_other_ends():
    device = extraction.Device(("LA", "n1", "VSS"), 7e-6, 2.1e-6, 138e-6, 5)
    with pytest.raises(extraction.ExtractionError, match="not LA and LB"):
        extraction.netlist("spiral_l3", device, 86e-15, "spiral_l3.gds")


@pytest.mark.parametrize("device, message", [
    (extraction.Device(("LA", "LB", "VSS"), 7e-6, 1.5e-6, 138.206e-6, 5), "below the inductor2 minimum"),
    (extraction.Device(("LA", "LB", "VSS"), 1.9e-6, 2.1e-6, 138.206e-6, 5), "below the TopMetal2 minimum"),
    (extraction.Device(("LA", "LB", "VSS"), 7e-6, 2.1e-6, 100e-6, 5), "too small for 5 turns"),
])
def test_netlist_refuses_a_geometry_the_pcell_would_not_draw(device, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.netlist("spiral_l3", device, 86e-15, "spiral_l3.gds")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no layout"):
        extraction.extract(tmp_path / "absent.gds", "spiral_l3", tmp_path)


@pytest.mark.parametrize("role", sorted(CELLS))
def test_model_oxide_capacitance_against_magic(role, spirals):
    # Magic's capacitance of the drawn spiral to its shield is the second computation of the
    # model's parallel-plate oxide capacitance, which leaves out the fringe
    magic = extraction.magic_capacitors(built(BUILD / "extracted" / f"{CELLS[role]}.magic.spice").read_text())
    extracted = extraction.spiral_capacitance(magic, ("LA", "LB"))
    model = 2 * spirals[role]["end_f"]
    print(f"{role}: model {model * 1e15:.2f} fF, Magic {extracted * 1e15:.2f} fF, "
          f"{100 * (model / extracted - 1):+.1f} %")
    assert 0.8 * extracted < model < extracted
