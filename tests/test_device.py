# C_dev reader tests

import json
import subprocess
import sys
from pathlib import Path

import pytest

from gorharmonic import device

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FINGERS = (CASES / "extracted_fingers.spice").read_text()


def printed(fingers, values):
    """ngspice-style print lines for the given capacitances in fF."""
    names = device.op_queries("xdut", fingers)
    return "\n".join(f"{name} = {value:e}" for name, value in zip(names, values))


def test_finds_drain_fingers_in_both_orientations():
    fingers = device.find_fingers(FINGERS, "classf_core")
    assert [finger.name for finger in fingers] == ["X0", "X1"]
    assert [finger.side for finger in fingers] == ["d", "s"]


def test_missing_cell_fails():
    with pytest.raises(device.DeviceError):
        device.find_fingers(FINGERS, "nokit_core")


def test_no_drain_finger_fails():
    with pytest.raises(device.DeviceError):
        device.find_fingers(FINGERS, "classf_core", drain="EN")


def test_sum_over_fingers():
    fingers = device.find_fingers(FINGERS, "classf_core")
    values = device.parse_printed(printed(fingers, [1e-17, 7e-15, 16e-15, 2e-17, 8e-15, 15e-15]))
    total = device.cdev_from_op(values, "xdut", fingers)
    assert total == pytest.approx(46.03e-15)


def test_missing_operating_point_value_fails():
    fingers = device.find_fingers(FINGERS, "classf_core")
    text = printed(fingers, [1e-17, 7e-15, 16e-15, 2e-17, 8e-15, 15e-15])
    text = "\n".join(line for line in text.splitlines() if "x1" not in line or "cjd" not in line)
    with pytest.raises(device.DeviceError, match="lacks"):
        device.cdev_from_op(device.parse_printed(text), "xdut", fingers)


def test_garbled_operating_point_value_fails():
    fingers = device.find_fingers(FINGERS, "classf_core")
    text = printed(fingers, [1e-17, 7e-15, 16e-15, 2e-17, 8e-15, 15e-15])
    text = text.replace("7.000000e-15", "7.0.0e-15")
    with pytest.raises(device.DeviceError, match="lacks"):
        device.cdev_from_op(device.parse_printed(text), "xdut", fingers)


def test_negative_capacitance_fails():
    fingers = device.find_fingers(FINGERS, "classf_core")
    values = device.parse_printed(printed(fingers, [1e-17, -7e-15, 16e-15, 2e-17, 8e-15, 15e-15]))
    with pytest.raises(device.DeviceError, match="not a capacitance"):
        device.cdev_from_op(values, "xdut", fingers)


@pytest.mark.parametrize("from_op", [1.0499e-15, 0.9501e-15])
def test_agreement_just_inside_passes(from_op):
    assert device.check_agreement(from_op, 1e-15) < 0.05


@pytest.mark.parametrize("from_op", [1.0501e-15, 0.9499e-15])
def test_agreement_just_past_fails(from_op):
    with pytest.raises(device.DeviceError, match="differ"):
        device.check_agreement(from_op, 1e-15)


def test_ac_reading_must_be_capacitive():
    with pytest.raises(device.DeviceError):
        device.cdev_from_ac(-1e-6, 2.44e9)
    with pytest.raises(device.DeviceError):
        device.cdev_from_ac(float("nan"), 2.44e9)


def test_ac_reading_by_hand():
    # 24 fF at 2.44 GHz carries 0.368 mA per volt
    assert device.cdev_from_ac(2 * 3.141592653589793 * 2.44e9 * 24e-15, 2.44e9) == pytest.approx(24e-15)


def test_probe_maps_terminals():
    fingers = device.find_fingers(FINGERS, "classf_core")
    probe = device.probe_subckt(fingers)
    assert "X0 d g s s sg13_lv_nmos" in probe
    assert "X1 s g d s sg13_lv_nmos" in probe


def test_probe_refuses_a_foreign_net():
    netlist = FINGERS.replace("X1 VSS__label1xt6", "X1 bias")
    fingers = device.find_fingers(netlist, "classf_core")
    with pytest.raises(device.DeviceError, match="outside"):
        device.probe_subckt(fingers)


def test_operating_point_agrees_with_ac(tmp_path):
    netlist = ROOT / "build" / "classf_core" / "classf_core.spice"
    assert netlist.exists(), "run make netlist first"
    sys.path.insert(0, str(ROOT / "src"))
    from gorharmonic import spice

    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header())
    print("dc bench on the schematic at tt")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "dc.py"), "--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path)],
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    figures = device.parse_printed(result.stdout)

    # One 40 um device at 0.6 V and class-B bias carries about 24 fF
    assert 20 < figures["cdev_ff"] < 30
    assert figures["cdev_error_pct"] < 5
    assert figures["cdev_ac_ff"] == pytest.approx(figures["cdev_ff"], rel=0.05)

    # Bias power by hand: the VDD current is what R_bias carries
    plan = json.loads((netlist.parent / "devices.json").read_text())["devices"]
    r_bias, r_pulldown = plan["r_bias"]["ohms"], plan["r_pulldown"]["ohms"]
    by_hand = 1.2 * (1.2 - figures["vfeed_v"]) / r_bias * 1e6
    assert figures["pbias_uw"] == pytest.approx(by_hand, rel=0.03)

    # The mirror copies the replica current less the pull-down's share, near 1:20
    replica = figures["pbias_uw"] / 1.2 - figures["vgate_v"] / r_pulldown * 1e6
    assert 18 < figures["iq_ua"] / replica < 30
