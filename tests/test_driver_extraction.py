# Tests of the driver's own extraction

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from gorharmonic import driver_extraction as dx
from gorharmonic import spice, spiral
from gorharmonic.extraction import ExtractionError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "extracted" / "classf_driver"
CASES = ROOT / "tests" / "cases"

SHEETS = {"Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHMS = {"TopVia1": 2.2, "TopVia2": 1.1}


def box(layer, x1, y1, x2, y2):
    return {"layer": layer, "box": [x1, y1, x2, y2]}


def via_array(layer, x, y, columns, rows, side=0.9, pitch=1.96):
    return [box(layer, x + column * pitch, y + row * pitch, x + column * pitch + side, y + row * pitch + side)
            for column in range(columns) for row in range(rows)]


def long_wire():
    """A 400 um TopMetal2 wire, 3 um wide, on TopMetal1 pads at its ends through two vias each."""
    boxes = [box("TopMetal1", 0, -2, 4, 2), box("TopMetal2", 0, -1.5, 400, 1.5), box("TopMetal1", 396, -2, 400, 2)]
    boxes += via_array("TopVia2", 0.5, -0.45, 2, 1) + via_array("TopVia2", 396.64, -0.45, 2, 1)
    terminals = {"west": ("A", "TopMetal1", (1.0, 0.0)), "east": ("A", "TopMetal1", (399.0, 0.0))}
    return boxes, terminals


def resistance(network, first, second):
    """Resistance between two terminals of a network, by nodal analysis."""
    import numpy as np

    nodes = sorted({node for a, b, _ in network.resistors for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in network.resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    ground = index[network.terminals[second]]
    keep = [number for number in range(len(nodes)) if number != ground]
    current = np.zeros(len(nodes))
    current[index[network.terminals[first]]] = 1.0
    voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[network.terminals[first]])]


# Wire resistance against a hand calculation

def test_long_wire_against_the_hand_calculation():
    boxes, terminals = long_wire()
    network = dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)
    found = resistance(network, "west", "east")

    # Sheet resistance times squares between the via arrays' centres, plus two arrays of two vias
    centres = (0.5 + (1.96 + 0.9) / 2, 396.64 + (1.96 + 0.9) / 2)
    hand = 0.011 * (centres[1] - centres[0]) / 3.0 + 2 * 1.1 / 2
    print(f"long wire: {found * 1e3:.2f} mohm extracted, {hand * 1e3:.2f} mohm by hand")
    assert found == pytest.approx(hand, rel=0.01)


def test_a_wire_twice_as_wide_halves_its_sheet_part():
    boxes, terminals = long_wire()
    narrow = resistance(dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS), "west", "east") - 2 * 1.1 / 2
    boxes[1] = box("TopMetal2", 0, -3.0, 400, 3.0)
    wide = resistance(dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS), "west", "east") - 2 * 1.1 / 2
    assert wide == pytest.approx(narrow / 2, rel=0.02)


def test_via_arrays_count_their_vias():
    arrays = dx.via_arrays([dx.box_of(entry, "via") for entry in via_array("TopVia2", 0, 0, 3, 2)
                            + via_array("TopVia2", 50, 0, 1, 1)])
    assert sorted(count for _, count in arrays) == [1, 6]


def test_a_wire_joining_two_nets_fails():
    boxes, terminals = long_wire()
    terminals["east"] = ("B", "TopMetal1", (399.0, 0.0))
    with pytest.raises(ExtractionError, match="shorts A and B"):
        dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)


def test_a_wire_that_reaches_no_terminal_fails():
    boxes, terminals = long_wire()
    boxes.append(box("TopMetal1", 100, 50, 200, 52))
    with pytest.raises(ExtractionError, match="reaches no terminal"):
        dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)


def test_a_via_array_on_no_wire_fails():
    boxes, terminals = long_wire()
    boxes += via_array("TopVia2", 200, 40, 2, 2)
    with pytest.raises(ExtractionError, match="lands on no"):
        dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)


def test_a_terminal_off_the_wiring_fails():
    boxes, terminals = long_wire()
    terminals["stray"] = ("A", "TopMetal1", (200.0, 40.0))
    with pytest.raises(ExtractionError, match="touches no TopMetal1"):
        dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)


@pytest.mark.parametrize("entry, message", [
    ({"layer": "TopMetal2", "box": [0, 0, 1]}, "four finite corners"),
    ({"layer": "TopMetal2", "box": [0, 0, "x", 1]}, "not a layer and a box"),
    ({"layer": "TopMetal2", "box": [5, 0, 1, 1]}, "empty"),
    ({"box": [0, 0, 1, 1]}, "not a layer and a box"),
    ({"layer": "Metal3", "box": [0, 0, 1, 1]}, "does not know"),
])
def test_a_garbled_wiring_box_fails(entry, message):
    boxes, terminals = long_wire()
    boxes.append(entry)
    with pytest.raises(ExtractionError, match=message):
        dx.wire_network(boxes, terminals, SHEETS, VIA_OHMS)


def test_sheet_resistances_come_from_the_process_description():
    sheets, vias = dx.kit_wiring_resistance()
    assert sheets == pytest.approx(SHEETS)
    assert vias == pytest.approx(VIA_OHMS)


def test_a_process_description_without_a_via_fails():
    text = (spice.kit_root() / spiral.ITF).read_text()
    lines = [line for line in text.splitlines() if not line.startswith("VIA TopVia2")]
    with pytest.raises(ExtractionError, match="TopVia2"):
        dx.wiring_resistance("\n".join(lines))


# Magic's netlists

MAGIC_TEXT = """* NGSPICE file created from core.ext - technology: ihp-sg13g2

.subckt classf_core EN VSS RF_IN DRAIN VDD
X0 DRAIN.t0 a_70_0.t1 VSS.t1 VSS.t2 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
X1 DRAIN.t1 a_70_0.t2 VSS.t3 VSS.t4 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
X2 RF_IN.t0 a_70_0.t0 VSS.t5 rppd l=10u w=0.5u
X3 EN.t0 VDD.t0 VSS.t6 rppd l=10u w=0.5u
X4 a_50_0.t0 a_50_0.t1 VSS.t7 VSS.t8 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
R8 a_50_0.t0 a_50_0.t1 0.5
R0 DRAIN DRAIN.t0 0.1
R1 DRAIN DRAIN.t1 0.1
R2 a_70_0.t0 a_70_0.t1 20
R3 a_70_0.t0 a_70_0.t2 20
R4 VSS VSS.t1 0.01
R5 RF_IN RF_IN.t0 0.01
R6 EN EN.t0 0.01
R7 VDD VDD.t0 0.01
.ends
"""

PLAIN_TEXT = """* NGSPICE file created from core.ext - technology: ihp-sg13g2

.subckt classf_core EN VSS RF_IN DRAIN VDD
X0 DRAIN a_70_0# VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
X1 DRAIN a_70_0# VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
X2 RF_IN a_70_0# VSS rppd l=10u w=0.5u
X3 EN VDD VSS rppd l=10u w=0.5u
X4 a_50_0# a_50_0# VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.81u l=0.13u
C0 DRAIN VSS 2f
C1 a_70_0# VSS 1f
C2 a_99_9# VSS 3f
C3 a_99_9# DRAIN 6f
.ends
"""


def test_the_core_keeps_its_ports_and_names_the_gate():
    text, gate = dx.core_netlist(MAGIC_TEXT, PLAIN_TEXT)
    assert gate == "a_70_0"
    assert text.splitlines()[0] == ".subckt classf_core RF_IN DRAIN VDD EN VSS"
    assert " gate " in text and " bias " in text and "pre_layout=0" in text


def test_a_core_without_one_replica_fails():
    text = MAGIC_TEXT.replace("X4 a_50_0.t0 a_50_0.t1", "X4 a_50_0.t0 EN.t1")
    plain = PLAIN_TEXT.replace("X4 a_50_0# a_50_0#", "X4 a_50_0# EN")
    with pytest.raises(ExtractionError, match="0 diode-connected devices"):
        dx.core_netlist(text, plain)


def test_floating_metal_leaves_its_series_coupling():
    text, _ = dx.core_netlist(MAGIC_TEXT, PLAIN_TEXT)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}

    # 2 fF to VSS, and 3 fF in series with 6 fF from the floating piece
    assert caps[("DRAIN", "VSS")] == pytest.approx(2e-15 + 3e-15 * 6e-15 / 9e-15)
    assert len(caps) == 2


def test_floating_removal_is_the_same_in_either_order():
    first = dx.without_floating([("a", "f", 1.0), ("f", "b", 2.0), ("b", "c", 5.0)], {"a", "b", "c"})
    second = dx.without_floating([("b", "c", 5.0), ("f", "b", 2.0), ("a", "f", 1.0)], {"a", "b", "c"})
    assert first == second == [("a", "b", pytest.approx(2.0 / 3.0)), ("b", "c", 5.0)]


@pytest.mark.parametrize("line, message", [
    ("R9 DRAIN", "two nodes and a value"),
    ("C9 DRAIN VSS 1q", "not a number"),
    ("Q9 a b c npn", "not understood"),
    ("X9 a=1", "has no model"),
])
def test_a_garbled_magic_line_fails(line, message):
    text = MAGIC_TEXT.replace(".ends", line + "\n.ends")
    with pytest.raises(ExtractionError, match=message):
        dx.core_netlist(text, PLAIN_TEXT)


def test_a_core_without_a_port_fails():
    with pytest.raises(ExtractionError, match="lacks the port VDD"):
        dx.core_netlist(MAGIC_TEXT.replace("RF_IN DRAIN VDD", "RF_IN DRAIN"), PLAIN_TEXT)


def test_two_extractions_that_disagree_fail():
    with pytest.raises(ExtractionError, match="devices"):
        dx.core_netlist(MAGIC_TEXT, PLAIN_TEXT.replace("X3 EN VDD VSS rppd l=10u w=0.5u\n", ""))


def test_an_inductor_count_unlike_the_layout_fails():
    geometry = {"pads": [{"role": role} for role in ("L1", "L2", "L3", "LM")]}
    text = "\n".join(f"XL{n} a b c inductor w=1u" for n in range(3))
    with pytest.raises(ExtractionError, match="3 inductors, the layout 4"):
        dx.check_inductors(text, geometry)
    dx.check_inductors(text + "\nXL9 a b c inductor w=1u", geometry)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no layout"):
        dx.extract(tmp_path / "none.gds", tmp_path / "plan.json", tmp_path, tmp_path / "out")


def test_the_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert dx.main(["--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "out")]) == 1
    assert "no layout" in capsys.readouterr().err


# The built extraction

def built():
    path = BUILT / "classf_driver.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract")
    return path.read_text()


def test_the_built_netlist_holds_every_spiral_and_mim():
    text = built()
    assert text.count(" inductor ") == 4
    names = {line.split()[0] for line in text.splitlines() if " cap_cmim " in line}
    assert {"Xc1", "Xc2", "Xc3", "Xcl", "Xbypass_0", "Xbypass_1"} <= names
    assert ".subckt classf_driver RF_IN RF_OUT VDD_PA VDD EN VSS" in text


def test_the_feed_wire_resistance_against_the_hand_calculation():
    """L3's feed: the one long TopMetal2 box of the drain net, its resistor against sheet times squares."""
    geometry = json.loads((BUILT / "geometry.json").read_text())
    plan = json.loads((ROOT / "build" / "classf_driver" / "elements.json").read_text())
    longest = max((dx.box_of(entry, "box") for entry in geometry["boxes"] if entry["layer"] == "TopMetal2"),
                  key=lambda wire: wire.length)
    sheets, vias = dx.kit_wiring_resistance()
    terminals, _ = dx.all_terminals(geometry, plan)
    network = dx.wire_network(geometry["boxes"], terminals, sheets, vias)
    metals = [entry["box"] for entry in geometry["boxes"] if entry["layer"] in dx.METALS]
    index = metals.index([longest.x1, longest.y1, longest.x2, longest.y2])
    along = sum(ohms for wire, _, _, ohms in network.runs if wire == index)
    print(f"longest TopMetal2 wire: {longest.length:.1f} x {longest.width:.1f} um, {along * 1e3:.1f} mohm")
    hand_upper = sheets["TopMetal2"] * longest.length / longest.width
    assert 0.9 * hand_upper < along <= hand_upper * 1.0001


def plate_and_fringe(width, length, height, thickness, permittivity):
    """Sakurai and Tamaru's line over a plane: C/l = eps (1.15 w/h + 2.80 (t/h)^0.222)."""
    epsilon = 8.854e-12 * permittivity
    return epsilon * length * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def test_a_wire_capacitance_against_a_plate_and_fringe_estimate(tmp_path):
    """Magic's capacitance of a lone TopMetal2 wire, as the extraction reads it, against a closed form."""
    if shutil.which("klayout") is None or shutil.which("magic") is None:
        pytest.fail("klayout and magic must be on PATH")
    gds = tmp_path / "wire.gds"
    subprocess.run(["klayout", "-zz", "-r", str(CASES / "lone_wire.py"), "-rd", f"out={gds}"], check=True)
    text = dx.magic(gds, "lone_wire", tmp_path, dx.MAGIC_C, "wire")
    _, _, _, capacitors = dx.magic_circuit(text, "the lone wire")
    found = sum(farads for first, second, farads in capacitors if "A" in (first, second))

    # Height of TopMetal2 over the substrate and the mean permittivity under it, from the process description
    stack = spiral.kit_process()
    height, gap = 0.0, 0.0
    for kind, name, fields, line in spiral.read_itf((spice.kit_root() / spiral.ITF).read_text()):
        if kind == "DIELECTRIC":
            thickness = spiral.itf_number(fields, "THICKNESS", name, line)
            permittivity = spiral.itf_number(fields, "ER", name, line)
            height += thickness
            gap += thickness / permittivity
        elif kind == "CONDUCTOR" and name == "TopMetal2":
            break
    estimate = plate_and_fringe(4e-6, 500e-6, height * 1e-6, stack.tm2_thickness, height / gap)
    print(f"lone wire: {found * 1e15:.2f} fF from Magic, {estimate * 1e15:.2f} fF from the closed form")
    assert 0.7 * estimate < found < 1.3 * estimate
