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


def test_core_follows_the_sizing_record(written):
    # The main device, its replica and C_pad come from the record that make wrote before the core
    _, plan = written
    record = json.loads((ROOT / "build" / "sizing" / "classf_driver.json").read_text())
    core = record["classf_core"]
    print(f"record: W {core['main_width'] * 1e6:.2f} um, {core['main_fingers']} fingers, C_pad "
          f"{core['c_pad'] * 1e15:.2f} fF; plan: {plan['main']}, C_pad {plan['c_pad']['farads'] * 1e15:.2f} fF")
    assert plan["main"]["w"] == pytest.approx(core["main_width"] * 1e6, rel=1e-9, abs=0)
    assert plan["main"]["ng"] == core["main_fingers"] == record["device"]["fingers"]
    assert core["main_width"] == record["device"]["width_m"]
    assert plan["replica"]["w"] * core["replica_ratio"] == pytest.approx(plan["main"]["w"], rel=1e-6, abs=0)

    # The MIM side is snapped to the grid, which moves C_pad by a fraction of a percent
    assert plan["c_pad"]["farads"] == pytest.approx(core["c_pad"], rel=0.01, abs=0)
    assert core["c_pad"] == record["c_pad_f"]


def test_record_without_core_values_fails(tmp_path):
    import subprocess

    generator = ROOT / ".venv-gen" / "bin" / "python"
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"about": "a record of another version"}))
    result = subprocess.run([str(generator), "generators/classf_core.py", "--record", str(record), "--out",
                             str(tmp_path / "core")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert "holds no classf_core values" in result.stderr
    assert not (tmp_path / "core" / "classf_core.spice").exists()
