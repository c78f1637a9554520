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
    assert total == pytest.approx(46.03e-15, rel=1e-6, abs=0)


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
    assert device.cdev_from_ac(2 * 3.141592653589793 * 2.44e9 * 24e-15, 2.44e9) == pytest.approx(24e-15, rel=1e-6, abs=0)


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
    assert figures["cdev_ac_ff"] == pytest.approx(figures["cdev_ff"], rel=0.05, abs=0)

    # Bias power by hand: the VDD current is what R_bias carries
    plan = json.loads((netlist.parent / "devices.json").read_text())["devices"]
    r_bias, r_pulldown = plan["r_bias"]["ohms"], plan["r_pulldown"]["ohms"]
    by_hand = 1.2 * (1.2 - figures["vfeed_v"]) / r_bias * 1e6
    assert figures["pbias_uw"] == pytest.approx(by_hand, rel=0.03, abs=0)

    # The mirror copies the replica current less the pull-down's share, near 1:20
    replica = figures["pbias_uw"] / 1.2 - figures["vgate_v"] / r_pulldown * 1e6
    assert 18 < figures["iq_ua"] / replica < 30


# Corners, geometry and the device readings

from gorharmonic import spice  # noqa: E402

LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
LOCKED = [
    "tt", "tt_cold", "tt_hot", "tt_wcs_hot", "tt_bcs_cold", "ss_wcs_hot", "ss_wcs_cold",
    "ff_bcs_cold", "ff_bcs_hot", "ss_bcs_hot", "ff_wcs_cold", "sf", "fs",
]
DRIVER = device.Geometry(40e-6, 0.13e-6, 20)
OP_TEXT = (CASES / "device_op_tt.out").read_text()
SWEEP_TEXT = (CASES / "device_sweep_tt.dat").read_text().split("\n", 1)[1]
SYNTHETIC = device.Sweep("tt", 0.6, (0.5, 0.75, 1.0), (1e-3, 2.8e-3, 6e-3))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    print("read: 40 um / 0.13 um / 20 fingers at tt, V_DS 0.6 V, V_GS 0.45 V")
    reading = device.read(DRIVER, 0.6, 0.45, device.TYPICAL, tmp_path_factory.mktemp("typical"))
    print(f"read: C_dev {reading.c_dev * 1e15:.3f} fF, Y22 {reading.c_dev_ac * 1e15:.3f} fF, "
          f"error {100 * reading.error:.2f} %, ids {reading.drain_current * 1e3:.4f} mA")
    return reading


def test_locked_corners_from_the_limits_file():
    corners = device.locked_corners(LIMITS)
    assert [corner.name for corner in corners] == LOCKED
    assert corners[7] == device.Corner(
        "ff_bcs_cold", "ff", "bcs", "bcs", -40.0, 1.2, (("rsh_tm2", 0.0075), ("rsh_tm1", 0.015)),
    )
    assert corners[0].res == corners[0].cap == "typ"


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="no limits file"):
        device.locked_corners(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[corner]]\nname = "tt\nprocess = "tt"\n')
    with pytest.raises(device.DeviceError, match="not valid TOML"):
        device.locked_corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(device.DeviceError, match="no \\[\\[corner\\]\\]"):
        device.locked_corners(path)


def test_corner_without_temp_fails(tmp_path):
    path = tmp_path / "no_temp.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(device.DeviceError, match="tt lacks temp"):
        device.locked_corners(path)


@pytest.mark.parametrize("width, fingers", [(0.0, 20), (40e-6, 1.5), (2.9e-6, 20)])
def test_geometry_refuses(width, fingers):
    with pytest.raises(device.DeviceError):
        device.Geometry(width, 0.13e-6, fingers)


def test_geometry_at_the_minimum_finger():
    assert device.Geometry(3e-6, 0.13e-6, 20).instance() == "XM1 d g s 0 sg13_lv_nmos w=3u l=0.13u ng=20"


def test_operating_point_from_ngspice_text():
    point = device.operating_point(OP_TEXT)
    assert point["cjd"] == pytest.approx(7.393968e-15, rel=1e-6, abs=0)
    assert point["ids"] == pytest.approx(1.120371e-4, rel=1e-6, abs=0)


def test_garbled_operating_point_line_fails():
    text = OP_TEXT.replace("= 7.393968e-15", "= 7.0.0e-15")
    with pytest.raises(device.DeviceError, match="cannot read.*cjd"):
        device.operating_point(text)


def test_missing_operating_point_line_fails():
    text = "\n".join(line for line in OP_TEXT.splitlines() if "cgdol" not in line)
    with pytest.raises(device.DeviceError, match="lacks.*cgdol"):
        device.operating_point(text)


def test_reversed_drain_current_fails():
    with pytest.raises(device.DeviceError, match="out of the drain"):
        device.operating_point(OP_TEXT.replace("= 1.120371e-04", "= -1.120371e-04"))


def test_typical_reading(typical):
    assert typical.corner == "tt"
    assert 20e-15 < typical.c_dev < 30e-15
    assert typical.c_dev == pytest.approx(typical.cdd + typical.cjd + typical.cgdol, rel=1e-6, abs=0)
    assert typical.error < 0.05
    assert typical.drain_current > 0


def test_reading_by_fingers(typical, tmp_path):
    # Two ten-finger halves hold the same shared drain diffusions as the 20-finger device
    print("read: two 20 um / 10-finger halves at tt")
    half = device.read(device.Geometry(20e-6, 0.13e-6, 10), 0.6, 0.45, device.TYPICAL, tmp_path / "half")
    print(f"read: 2 x half {2 * half.c_dev * 1e15:.3f} fF against {typical.c_dev * 1e15:.3f} fF")
    assert 2 * half.c_dev == pytest.approx(typical.c_dev, rel=0.03, abs=0)

    # A lone finger owns its whole drain (ad = w z1), against w z2 / 2 for a shared one
    print("read: one 2 um finger at tt")
    single = device.read(device.Geometry(2e-6, 0.13e-6, 1), 0.6, 0.45, device.TYPICAL, tmp_path / "single")
    print(f"read: 20 x one finger {20 * single.c_dev * 1e15:.3f} fF, {20 * single.drain_current * 1e3:.4f} mA")
    assert 20 * single.drain_current == pytest.approx(typical.drain_current, rel=0.01, abs=0)
    assert 20 * single.cdd == pytest.approx(typical.cdd, rel=0.01, abs=0)
    assert 20 * single.cjd / typical.cjd == pytest.approx(0.34 / (0.38 / 2), rel=0.02, abs=0)
    assert typical.c_dev < 20 * single.c_dev < 2 * typical.c_dev


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        device.read(DRIVER, 0.6, 0.45, device.TYPICAL, tmp_path, kit="nokit")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        device.read(DRIVER, 0.6, 0.45, device.TYPICAL, tmp_path / "run")


@pytest.mark.parametrize("vds, vgs", [(0.0, 0.45), (-0.6, 0.45), (float("nan"), 0.45), (0.6, float("inf"))])
def test_bias_refused(vds, vgs, tmp_path):
    with pytest.raises(device.DeviceError):
        device.read(DRIVER, vds, vgs, device.TYPICAL, tmp_path)


def test_read_corners(tmp_path):
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    chosen = [corners["tt"], corners["ff_bcs_cold"]]
    print("read: tt and ff_bcs_cold in two jobs")
    readings = device.read_corners(DRIVER, 0.6, 0.45, chosen, tmp_path, jobs=2)
    for reading in readings:
        print(f"read: {reading.corner} C_dev {reading.c_dev * 1e15:.3f} fF, ids {reading.drain_current * 1e3:.4f} mA")
    assert [reading.corner for reading in readings] == ["tt", "ff_bcs_cold"]
    assert all(20e-15 < reading.c_dev < 30e-15 and reading.error < 0.05 for reading in readings)
    assert readings[1].drain_current > 1.1 * readings[0].drain_current
    assert (tmp_path / "ff_bcs_cold" / "op.out").exists()


def test_sweep_at_typical(typical, tmp_path):
    print("sweep: V_GS 0 to 1.2 V at V_DS 0.6 V, tt")
    swept = device.sweep(DRIVER, 0.6, device.TYPICAL, tmp_path)
    at_075, at_120 = swept.current_at(0.75), swept.current_at(1.2)
    print(f"sweep: {at_075 * 1e3:.4f} mA at 0.75 V, {at_120 * 1e3:.4f} mA at 1.2 V")
    assert len(swept.vgs) == 25 and swept.vgs[-1] == 1.2
    assert at_075 == pytest.approx(2.8e-3, rel=0.2, abs=0)
    assert at_120 == pytest.approx(15e-3, rel=0.2, abs=0)
    assert all(later > earlier for earlier, later in zip(swept.current, swept.current[1:]))

    # The terminal current of the sweep against PSP ids at the same bias
    assert swept.current_at(0.45) == pytest.approx(typical.drain_current, rel=0.01, abs=0)


def test_sweep_points_count_by_rounding():
    points = device.sweep_points(0.0, 1.2, 0.05)
    assert len(points) == 25 and points[-1] == 1.2 and points[3] == 0.15
    with pytest.raises(device.DeviceError, match="does not divide"):
        device.sweep_points(0.0, 1.2, 0.07)


def test_sweep_table_from_ngspice_text():
    current = device.sweep_table(SWEEP_TEXT, device.sweep_points(0.0, 1.2, 0.05))
    assert current[15] == pytest.approx(2.819508e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize("damage", ["short", "text", "header", "empty"])
def test_damaged_sweep_table_fails(damage):
    lines = SWEEP_TEXT.splitlines()
    text = {
        "short": "\n".join(lines[:-1]),
        "text": SWEEP_TEXT.replace("2.81950764e-03", "2.8195O764e-03"),
        "header": "\n".join(lines[1:]),
        "empty": "",
    }[damage]
    with pytest.raises(device.DeviceError):
        device.sweep_table(text, device.sweep_points(0.0, 1.2, 0.05))


def test_missing_sweep_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(device.spice, "run", lambda deck, folder, timeout=spice.TIMEOUT, kit=spice.KIT: "")
    with pytest.raises(device.DeviceError, match="wrote no"):
        device.sweep(DRIVER, 0.6, device.TYPICAL, tmp_path)


def test_current_at_interpolates():
    assert SYNTHETIC.current_at(0.6) == pytest.approx(1e-3 + 0.4 * 1.8e-3, rel=1e-6, abs=0)
    assert SYNTHETIC.current_at(0.875) == pytest.approx(4.4e-3, rel=1e-6, abs=0)
    assert SYNTHETIC.current_at(1.0) == pytest.approx(6e-3, rel=1e-6, abs=0)
    for outside in (0.49, 1.01, float("nan")):
        with pytest.raises(device.DeviceError, match="outside"):
            SYNTHETIC.current_at(outside)


def test_width_for_by_hand():
    # 7 mA at 2.8 mA per 40 um is 100 um, exactly 5.00 um per finger
    assert device.width_for(7e-3, SYNTHETIC, 0.75, DRIVER) == pytest.approx(100e-6, rel=1e-6, abs=0)

    # 7 mA at 4.4 mA per 40 um is 3.1818 um per finger, so 3.19 um
    assert device.width_for(7e-3, SYNTHETIC, 0.875, DRIVER) == pytest.approx(20 * 3.19e-6, rel=1e-6, abs=0)

    # 2.0001 um per finger rounds up to 2.01 um
    assert device.width_for(2.8e-3 * 40.002 / 40, SYNTHETIC, 0.75, DRIVER) == pytest.approx(20 * 2.01e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("peak, vgs", [(0.0, 0.75), (float("nan"), 0.75), (-1e-3, 0.75), (7e-3, 1.1), (7e-3, 0.4)])
def test_width_for_refuses(peak, vgs):
    with pytest.raises(device.DeviceError):
        device.width_for(peak, SYNTHETIC, vgs, DRIVER)


def test_width_for_needs_current():
    dead = device.Sweep("tt", 0.6, (0.0, 0.1), (0.0, 1e-9))
    with pytest.raises(device.DeviceError, match="carries"):
        device.width_for(1e-3, dead, 0.0, DRIVER)
