# Resistor groups of the loss split (its transient runs are outside CI)

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("losses_bench", ROOT / "benches" / "losses.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()

NETLIST = """* a core and a top cell, each with its wiring resistors
.subckt classf_core RF_IN DRAIN VDD EN VSS
X0 DRAIN__t1 gate__t1 VSS__t1 VSS sg13_lv_nmos w=2.77u l=0.13u
R0 DRAIN DRAIN__t1 0.5
R1 VSS__n2 VSS__t1 0.25
R2 gate gate__t1 3.0
R3 RF_IN RF_IN__t0 0.002
X1 gate n1 VSS rppd w=0.5u l=39u
.ends classf_core
.subckt classf_driver RF_IN RF_OUT VDD_PA VDD EN VSS
Xcore RF_IN DRAIN VDD EN VSS classf_core
Rw0 DRAIN DRAIN__1 0.099
Rw1 load load__1 0.25
.ends classf_driver
"""


def values(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("R")}


@pytest.mark.parametrize("group, count, changed", [
    ("core source and drain", 2, {"R0", "R1"}),
    ("core gate network and bias", 2, {"R2", "R3"}),
    ("top wiring", 2, {"Rw0", "Rw1"}),
])
def test_each_group_shorts_its_own_resistors(group, count, changed):
    text, found = bench.shorted(NETLIST, group)
    before, after = values(NETLIST), values(text)
    moved = {name for name in before if before[name] != after[name]}
    print(f"{group}: {found} resistors, {sorted(moved)}")
    assert found == count and moved == changed
    assert all(float(after[name]) == bench.SHORT_OHM for name in changed)
    assert "X1 gate n1 VSS rppd w=0.5u l=39u" in text


def test_a_group_with_no_resistor_fails():
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rw"))
    with pytest.raises(SystemExit, match="no resistor of the group 'top wiring'"):
        bench.shorted(bare, "top wiring")
