# Tests of the back-annotation file and its reader

import json
from pathlib import Path

import pytest

from gorharmonic import backannotate as ba
from gorharmonic import sizing

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "designs" / "classf_driver.wiring.toml"
BUILD = ROOT / "build"

GOOD = """[ground]
drain = 7.7e-14
block1 = 1.2e-14
tank = 1.8e-14
load = 4.1e-14
output = 1.7e-14
gate = 9.4e-15

[coupling]
drain_block1 = 0.0
drain_tank = 7.4e-16
tank_load = 1.7e-15
load_output = 0.0

[spirals]
L1_L2 = 2.6e-3
L1_L3 = -1.98e-2
L1_LM = 2.0e-3
L2_L3 = 2.3e-3
L2_LM = -1.23e-2
L3_LM = 3.6e-3
"""


def written(tmp_path, text):
    path = tmp_path / "classf_driver.wiring.toml"
    path.write_text(text)
    return path


def test_the_reader_takes_every_value(tmp_path):
    found = ba.read(written(tmp_path, GOOD))
    assert found["ground"]["drain"] == pytest.approx(77e-15)
    assert found["coupling"]["tank_load"] == pytest.approx(1.7e-15)
    assert found["spirals"]["L1_L3"] == pytest.approx(-1.98e-2)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("drain = 7.7e-14", "drain = -1e-15"), "negative"),
    (GOOD.replace("drain = 7.7e-14", "drain = nan"), "not a finite capacitance"),
    (GOOD.replace("drain = 7.7e-14", 'drain = "77f"'), "not a finite capacitance"),
    (GOOD.replace("gate = 9.4e-15", "gate = 9.4e-15\nsource = 1e-15"), "unknown node ground.source"),
    (GOOD.replace("gate = 9.4e-15\n", ""), "lacks ground.gate"),
    (GOOD.replace("[coupling]", "[couplings]"), "unknown table couplings"),
    (GOOD.replace("[ground]", "[ground"), "not TOML"),
    (GOOD.replace("L1_L3 = -1.98e-2", "L1_L3 = -1.0"), "under 1 in size"),
    (GOOD.replace("L1_L3 = -1.98e-2", "L1_L3 = 1.0"), "under 1 in size"),
    (GOOD.replace("L1_L3 = -1.98e-2", "L1_L3 = nan"), "not a finite coupling"),
    (GOOD.replace("L1_L3 = -1.98e-2", "L1_L3 = inf"), "not a finite coupling"),
    (GOOD.replace("L1_L3 = -1.98e-2", 'L1_L3 = "-0.02"'), "not a finite coupling"),
    (GOOD.replace("L1_L3 = -1.98e-2", "L3_L1 = -1.98e-2"), "unknown spiral pair L3_L1"),
    (GOOD + "L1_L5 = 0.01\n", "unknown spiral pair L1_L5"),
    (GOOD.replace("L3_LM = 3.6e-3\n", ""), "lacks the spiral pair L3_LM"),
    (GOOD.split("[spirals]")[0], "no \\[spirals\\] table"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ba.BackannotationError, match=message):
        ba.read(written(tmp_path, text))


def test_a_missing_file_fails_to_read(tmp_path):
    with pytest.raises(ba.BackannotationError, match="cannot read"):
        ba.read(tmp_path / "none.toml")


def test_the_sizing_falls_back_without_a_file(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_text("")
    assert sizing.read_wiring(design) is None
    assert sizing.load_design().nodes().drain == pytest.approx(40e-15)


def test_the_sizing_takes_the_file_and_its_digest(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_text("")
    written(tmp_path, GOOD)
    wiring = sizing.read_wiring(design)
    assert len(wiring["sha256"]) == 64 and wiring["path"].endswith("classf_driver.wiring.toml")
    nodes = sizing.load_design().with_backannotation(wiring).nodes()
    assert (nodes.drain, nodes.overlap, nodes.tank_load) == pytest.approx((77e-15, 0.74e-15, 1.7e-15))


def test_a_garbled_file_stops_the_sizing(tmp_path):
    design = tmp_path / "classf_driver.toml"
    design.write_text("")
    written(tmp_path, GOOD.replace("load = 4.1e-14", "load = -4.1e-14"))
    with pytest.raises(sizing.SizingError, match="negative"):
        sizing.read_wiring(design)


def test_the_least_c_pad_keeps_a_tenth_of_the_drain_node(tmp_path):
    wiring = ba.read(written(tmp_path, GOOD))
    design = sizing.load_design().with_backannotation(wiring)
    assert design.least_pad() == pytest.approx(10e-15 + 7.7e-15)


# Agreement with the extraction

def agreement(value, other, group="ground", name="drain"):
    committed = {"ground": {name: 1e-15 for name in ba.GROUND}, "coupling": {name: 0.0 for name in ba.COUPLING},
                 "spirals": {key: 0.0 for key in ba.PAIR_KEYS}}
    current = json.loads(json.dumps(committed))
    committed[group][name], current[group][name] = value, other
    return ba.differences(committed, current)


@pytest.mark.parametrize("value, other, moved", [
    (80e-15, 88.8e-15, False), (80e-15, 89.2e-15, True), (89.2e-15, 80e-15, True), (88.8e-15, 80e-15, False),
    (0.0, 0.099e-15, False), (0.0, 0.101e-15, True),
])
def test_a_value_that_moves_past_ten_percent_is_named(value, other, moved):
    assert bool(agreement(value, other)) is moved


@pytest.mark.parametrize("value, other, moved", [
    (-0.020, -0.0222, False), (-0.020, -0.0223, True), (-0.0223, -0.020, True), (-0.0222, -0.020, False),
    (0.0, 0.99e-4, False), (0.0, 1.01e-4, True), (0.002, -0.002, True),
])
def test_a_coupling_that_moves_past_ten_percent_is_named(value, other, moved):
    assert bool(agreement(value, other, "spirals", "L1_L3")) is moved

def test_the_committed_file_agrees_with_the_extraction():
    """The committed back-annotation against one computed now from the last make extract."""
    nodes = BUILD / "extracted" / "classf_driver" / "nodes.json"
    record = BUILD / "sizing" / "classf_driver.json"
    plan = BUILD / "classf_driver" / "elements.json"
    for path in (COMMITTED, nodes, record, plan):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make backannotate")
    total, pairs, spirals, _ = ba.annotation(json.loads(nodes.read_text()), BUILD / "extracted",
                                             json.loads(record.read_text()), json.loads(plan.read_text()))
    lines = ba.differences(ba.read(COMMITTED), {"ground": total, "coupling": pairs, "spirals": spirals})
    for line in lines:
        print(line)
    assert not lines


def test_the_committed_file_names_its_generator():
    assert COMMITTED.read_text().splitlines()[0] == ba.FIRST_LINE


def test_the_annotated_schematic_holds_the_wiring():
    text = """.SUBCKT classf_core
+ RF_IN DRAIN VDD EN VSS
xmain DRAIN gate VSS VSS sg13_lv_nmos w='1u'
.ENDS
.SUBCKT classf_driver
+ RF_IN RF_OUT VDD_PA VDD EN VSS
.ENDS
"""
    wiring = {"ground": {name: 1e-15 for name in ba.GROUND},
              "coupling": {"drain_block1": 0.0, "drain_tank": 2e-15, "tank_load": 0.0, "load_output": 0.0}}
    found = ba.annotated(text, wiring)
    assert "Cba_gate gate VSS 1.000000e-15" in found and "Cba_drain_tank DRAIN tank 2.000000e-15" in found
    assert "Cba_drain_block1" not in found
    with pytest.raises(ba.BackannotationError, match="no subcircuit classf_driver"):
        ba.annotated(text.replace("classf_driver", "other"), wiring)


@pytest.mark.parametrize("spirals", [None, [0.01], {"L1_L2": 0.0026}])
def test_a_node_table_without_readable_couplings_fails(tmp_path, spirals):
    nodes = {"ground_f": {name: 1e-15 for name in ba.GROUND}, "pairs_f": {pair: 0.0 for pair in ba.PAIRS}}
    if spirals is not None:
        nodes["spirals"] = spirals
    with pytest.raises(ba.BackannotationError, match="no readable spiral couplings"):
        ba.annotation(nodes, tmp_path, {}, {})
