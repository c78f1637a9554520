# Written core netlist

import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "classf_core"
DIMENSION = re.compile(r"\b(w|l)='([^']*)'")


@pytest.fixture(scope="module")
def written():
    netlist = CORE / "classf_core.spice"
    assert netlist.exists(), "run make netlist first"
    print(f"reading {netlist}")
    plan = json.loads((CORE / "devices.json").read_text())["devices"]
    return netlist.read_text(), plan


def instances(text):
    """Instance name, model and parameter text of each joined instance."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            model = next(word for word in words if word in ("sg13_lv_nmos", "rppd", "cap_cmim"))
            found[words[0]] = (model, line)
    return found


def test_ports_in_order(written):
    text, _ = written
    assert re.search(r"\.SUBCKT classf_core\s*\n\+ RF_IN DRAIN VDD EN VSS", text)


def test_every_dimension_is_in_microns(written):
    # ihp-hdl21 writes a bare number as it stands, which ngspice reads as metres
    text, _ = written
    dimensions = DIMENSION.findall(text)
    assert dimensions
    for name, value in dimensions:
        assert value.endswith("u"), f"{name}={value} lacks its micron suffix"


def test_geometry_matches_the_plan(written):
    text, plan = written
    found = instances(text)
    for name, device in plan.items():
        copies = [key for key in found if key == f"x{name}" or key.startswith(f"x{name}_")]
        assert len(copies) == device.get("segments", 1), name
        for key in copies:
            line = found[key][1]
            assert f"w='{device['w']:g}u'" in line, line
            assert f"l='{device['l']:g}u'" in line, line


def test_replica_is_one_main_finger(written):
    _, plan = written
    main, replica = plan["main"], plan["replica"]
    assert replica["ng"] == 1
    assert replica["w"] * 20 == pytest.approx(main["w"], rel=1e-6, abs=0)
    assert replica["w"] == pytest.approx(main["w"] / main["ng"], rel=1e-6, abs=0)


def test_no_multiplier_above_one(written):
    text, _ = written
    assert set(re.findall(r"\bm='([^']*)'", text)) == {"1"}
