# C_dev reader tests

import json
import re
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


def test_slightly_negative_term_sums():
    fingers = device.find_fingers(FINGERS, "classf_core")
    values = device.parse_printed(printed(fingers, [-1.7e-19, 7e-15, 16e-15, 2e-17, 8e-15, 15e-15]))
    total = device.cdev_from_op(values, "xdut", fingers)
    print(f"cdev_from_op: cdd -0.17 aF on X0, total {total * 1e15:.5f} fF")
    assert total == pytest.approx(46.01983e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [
    [0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [1e-17, 7e-15, 16e-15, 2e-17, 8e-15, -31.031e-15],
])
def test_capacitance_sum_at_or_below_zero_fails(values):
    fingers = device.find_fingers(FINGERS, "classf_core")
    print(f"cdev_from_op: terms {values}")
    with pytest.raises(device.DeviceError, match="not a capacitance"):
        device.cdev_from_op(device.parse_printed(printed(fingers, values)), "xdut", fingers)


def test_nan_capacitance_fails():
    fingers = device.find_fingers(FINGERS, "classf_core")
    values = device.parse_printed(printed(fingers, [1e-17, 7e-15, 16e-15, 2e-17, 8e-15, 15e-15]))
    values[device.op_name("xdut", fingers[1], "cgdol").lower()] = float("nan")
    with pytest.raises(device.DeviceError, match="not finite"):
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

    # About 0.6 fF per um of the main device at 0.6 V and class-B bias (24 fF at 40 um in the plan's run)
    plan = json.loads((netlist.parent / "devices.json").read_text())["devices"]
    per_micron = figures["cdev_ff"] / plan["main"]["w"]
    print(f"C_dev {figures['cdev_ff']:.2f} fF at W {plan['main']['w']} um, {per_micron:.3f} fF/um")
    assert 0.5 < per_micron < 0.75
    assert figures["cdev_error_pct"] < 5
    assert figures["cdev_ac_ff"] == pytest.approx(figures["cdev_ff"], rel=0.05, abs=0)

    # Bias power by hand: the VDD current is what R_bias carries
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


def test_operating_point_with_a_negative_cdd():
    point = device.operating_point(OP_TEXT.replace("= 1.134348e-17", "= -1.7e-19"))
    total = sum(point[term] for term in device.DRAIN_TERMS)
    print(f"operating_point: cdd -0.17 aF, sum {total * 1e15:.5f} fF")
    assert total == pytest.approx(7.393968e-15 + 1.629346e-14 - 1.7e-19, rel=1e-6, abs=0)


@pytest.mark.parametrize("cjd, cgdol", [("7.393968e-15", "-7.393968e-15"), ("7.393968e-15", "-7.394e-15")])
def test_operating_point_sum_at_or_below_zero_fails(cjd, cgdol):
    text = OP_TEXT.replace("= 1.134348e-17", "= 0").replace("= 7.393968e-15", "= " + cjd)
    text = text.replace("= 1.629346e-14", "= " + cgdol)
    print(f"operating_point: cdd 0, cjd {cjd}, cgdol {cgdol}")
    with pytest.raises(device.DeviceError, match="sum to .* not a capacitance"):
        device.operating_point(text)


def test_operating_point_nan_fails():
    with pytest.raises(device.DeviceError, match="cannot read.*cgdol"):
        device.operating_point(OP_TEXT.replace("= 1.629346e-14", "= nan"))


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


def test_read_at_a_high_drain_bias(tmp_path):
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    print("read: 40 um / 0.13 um / 20 fingers at ss_wcs_cold, V_DS 1.2 V, V_GS 0.45 V")
    reading = device.read(DRIVER, 1.2, 0.45, corners["ss_wcs_cold"], tmp_path)
    print(f"read: cdd {reading.cdd * 1e18:.5f} aF, C_dev {reading.c_dev * 1e15:.3f} fF, "
          f"Y22 {reading.c_dev_ac * 1e15:.3f} fF, error {100 * reading.error:.2f} %")

    # PSP gives cdd a hair below zero at this bias, which the sum must absorb
    assert reading.cdd < 0
    assert 15e-15 < reading.c_dev < 30e-15
    assert reading.error < 0.05


# Drain rating of the kit

RATING_FILE = Path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib"
RATING_TEXT = "* Device:                               SG13G2\n* Maximum drain-source voltage:         1.5\n"


def fake_kit(root, monkeypatch, text=None):
    """A made-up kit under a temporary PDK_ROOT, with or without a corner library."""
    monkeypatch.setenv("PDK_ROOT", str(root))
    (root / "nokit" / RATING_FILE.parent).mkdir(parents=True)
    if text is not None:
        (root / "nokit" / RATING_FILE).write_text(text)
    return root / "nokit" / RATING_FILE


def test_kit_rating():
    rating = device.drain_rating()
    print(f"drain_rating: {rating} V from {device.rating_file()}")
    assert rating == 1.5


def test_supply_just_under_the_rating():
    assert device.check_supply(1.499) == 1.5
    assert device.check_supply(1.5) == 1.5


def test_supply_just_over_the_rating_fails():
    with pytest.raises(device.DeviceError, match="1.501 V lies above the 1.5 V maximum.*cornerMOSlv.lib"):
        device.check_supply(1.501)


@pytest.mark.parametrize("supply", [0.0, -1.2, float("nan"), float("inf")])
def test_supply_refused(supply):
    with pytest.raises(device.DeviceError, match="not a finite voltage"):
        device.check_supply(supply)


def test_rating_from_text():
    assert device.rating_from(RATING_TEXT) == 1.5
    assert device.rating_from(RATING_TEXT + "*   maximum drain-source voltage: 1.50\n") == 1.5


@pytest.mark.parametrize("value", ["1,5", "1.5.0", "", "1.5 V", "0"])
def test_garbled_rating_fails(value):
    with pytest.raises(device.DeviceError, match="cannot read a voltage"):
        device.rating_from(RATING_TEXT.replace("1.5", value))


def test_missing_rating_fails():
    with pytest.raises(device.DeviceError, match="no maximum drain-source voltage"):
        device.rating_from(RATING_TEXT.splitlines()[0])


def test_repeated_rating_must_agree():
    with pytest.raises(device.DeviceError, match="1.5 V and 1.65 V"):
        device.rating_from(RATING_TEXT + "* Maximum drain-source voltage: 1.65\n")


def test_garbled_rating_file_fails(tmp_path, monkeypatch):
    path = fake_kit(tmp_path, monkeypatch, RATING_TEXT.replace("1.5", "1.5.0"))
    with pytest.raises(device.DeviceError, match=re.escape(f"{path}: cannot read")):
        device.drain_rating("nokit")


def test_rating_file_without_the_line_fails(tmp_path, monkeypatch):
    path = fake_kit(tmp_path, monkeypatch, "* Device: SG13G2\n")
    with pytest.raises(device.DeviceError, match=re.escape(f"{path}: no maximum")):
        device.check_supply(1.2, "nokit")


def test_missing_rating_file_fails(tmp_path, monkeypatch):
    path = fake_kit(tmp_path, monkeypatch)
    with pytest.raises(device.DeviceError, match=re.escape(f"no MOS corner library at {path}")):
        device.drain_rating("nokit")


def test_rating_of_an_unknown_kit_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        device.drain_rating("nokit")


# Current capability at every corner

SIZED = device.Geometry(33.4e-6, 0.13e-6, 20)
CAPABILITY_TEXT = (CASES / "device_capability_tt.out").read_text()


def test_current_from_ngspice_text():
    assert device.current_from(CAPABILITY_TEXT) == pytest.approx(2.555596e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize("damage, message", [
    ("2.55.5596e-03", "cannot read"),
    ("nan", "cannot read"),
    ("0.000000e+00", "does not flow"),
    ("-2.555596e-03", "does not flow"),
])
def test_damaged_current_fails(damage, message):
    with pytest.raises(device.DeviceError, match=message):
        device.current_from(CAPABILITY_TEXT.replace("2.555596e-03", damage))


def test_missing_current_fails():
    text = "\n".join(line for line in CAPABILITY_TEXT.splitlines() if not line.startswith("current"))
    with pytest.raises(device.DeviceError, match="printed no drain current"):
        device.current_from(text)


def test_least_current_in_both_orders():
    tt = device.Capability("tt", 0.85, 0.15, 2.5e-3)
    slow = device.Capability("ss_wcs_cold", 0.85, 0.15, 1.8e-3)
    assert device.least_current([tt, slow]) is slow
    assert device.least_current([slow, tt]) is slow


def test_least_current_tie_takes_the_first():
    first = device.Capability("tt_cold", 0.85, 0.15, 1.8e-3)
    second = device.Capability("ss_wcs_cold", 0.85, 0.15, 1.8e-3)
    assert device.least_current([first, second]) is first
    assert device.least_current([second, first]) is second


def test_least_current_of_nothing_fails():
    with pytest.raises(device.DeviceError, match="no current readings"):
        device.least_current([])


@pytest.mark.parametrize("corners, jobs", [
    ([], 1),
    ([device.TYPICAL, device.TYPICAL], 1),
    ([device.TYPICAL], 0),
    ([device.TYPICAL], 1.5),
])
def test_capability_refuses(corners, jobs, tmp_path):
    with pytest.raises(device.DeviceError):
        device.capability(SIZED, 0.85, 0.15, corners, tmp_path, jobs=jobs)


def test_capability_refuses_a_bias(tmp_path):
    with pytest.raises(device.DeviceError):
        device.capability(SIZED, 0.85, 0.0, [device.TYPICAL], tmp_path)


def test_capability_at_two_corners(tmp_path):
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    chosen = [corners["tt"], corners["ss_wcs_cold"]]
    print("capability: 33.4 um / 0.13 um / 20 fingers at tt and ss_wcs_cold, V_GS 0.85 V, V_DS 0.15 V")
    readings = device.capability(SIZED, 0.85, 0.15, chosen, tmp_path, jobs=2)
    for reading in readings:
        print(f"capability: {reading.corner} {reading.current * 1e3:.4f} mA")
    least = device.least_current(readings)
    print(f"capability: least at {least.corner}, {least.current * 1e3:.4f} mA")

    assert [reading.corner for reading in readings] == ["tt", "ss_wcs_cold"]
    assert readings[1].current < readings[0].current
    assert least.corner == "ss_wcs_cold"
    assert least.current == pytest.approx(1.9e-3, rel=0.05, abs=0)
    assert (tmp_path / "ss_wcs_cold" / "capability.out").exists()


# Output characteristic and knee

OUTPUT = device.Output("tt", 0.85, (0.0, 0.1, 0.2, 0.3), (0.0, 0.6e-3, 1.0e-3, 1.2e-3))


@pytest.mark.parametrize("current, knee", [
    (0.9e-3, 0.175),
    (0.999e-3, 0.19975),
    (1.001e-3, 0.2005),
    (1.2e-3, 0.3),
    (1e-9, 1e-9 / 0.6e-3 * 0.1),
])
def test_knee_by_hand(current, knee):
    found = OUTPUT.knee(current)
    print(f"knee: {current * 1e3:.6f} mA at {found:.6f} V")
    assert found == pytest.approx(knee, rel=1e-9, abs=1e-15)


def test_knee_exactly_at_a_point():
    assert OUTPUT.knee(1.0e-3) == 0.2


def test_knee_takes_the_least_voltage():
    dipping = device.Output("tt", 0.85, (0.0, 0.1, 0.2, 0.3), (0.0, 1.2e-3, 0.8e-3, 1.2e-3))
    assert dipping.knee(1.0e-3) == pytest.approx(0.1 / 1.2, rel=1e-9, abs=0)
    rising_late = device.Output("tt", 0.85, (0.0, 0.1, 0.2, 0.3), (0.0, 0.8e-3, 0.9e-3, 1.2e-3))
    assert rising_late.knee(1.0e-3) == pytest.approx(0.2 + 0.1 / 3, rel=1e-9, abs=0)


def test_knee_above_the_greatest_current_fails():
    with pytest.raises(device.DeviceError, match="never reaches .* greatest current is 0.0012 A"):
        OUTPUT.knee(1.201e-3)


@pytest.mark.parametrize("current", [0.0, -1e-3, float("nan"), float("inf")])
def test_knee_refuses(current):
    with pytest.raises(device.DeviceError, match="not a positive current"):
        OUTPUT.knee(current)


def test_output_current_at():
    assert OUTPUT.current_at(0.15) == pytest.approx(0.8e-3, rel=1e-9, abs=0)
    for outside in (-0.01, 0.31, float("nan")):
        with pytest.raises(device.DeviceError, match="V_DS .* outside"):
            OUTPUT.current_at(outside)


@pytest.mark.parametrize("vds, current", [
    ((0.0,), (0.0,)),
    ((0.0, 0.1), (0.0,)),
    ((0.0, 0.2, 0.1), (0.0, 1e-3, 2e-3)),
    ((0.0, 0.1), (0.0, float("nan"))),
])
def test_output_refuses(vds, current):
    with pytest.raises(device.DeviceError):
        device.Output("tt", 0.85, vds, current)


def test_missing_output_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(device.spice, "run", lambda deck, folder, timeout=spice.TIMEOUT, kit=spice.KIT: "")
    with pytest.raises(device.DeviceError, match="wrote no"):
        device.output_sweep(SIZED, 0.85, device.TYPICAL, tmp_path, 0.3)


def test_output_sweep_knee(tmp_path):
    print("output_sweep: 33.4 um / 0.13 um / 20 fingers at tt, V_GS 0.85 V, V_DS 0 to 1.2 V")
    output = device.output_sweep(SIZED, 0.85, device.TYPICAL, tmp_path, 1.2)
    knee = output.knee(1e-3)
    print(f"output_sweep: {len(output.vds)} points, {output.current[-1] * 1e3:.4f} mA at 1.2 V, "
          f"knee at 1 mA {knee * 1e3:.2f} mV")
    assert len(output.vds) == 121 and output.vds[-1] == 1.2
    assert 0 < knee < 0.3
    assert output.current_at(knee) == pytest.approx(1e-3, rel=1e-9, abs=0)


# Many widths in one run

HOT = device.Corner("ss_wcs_hot", "ss", "wcs", "wcs", 85.0, params={"rsh_tm2": 0.0125, "rsh_tm1": 0.021})
WIDTHS = (40e-6, 53.4e-6, 61.8e-6)


def geometries():
    return [device.Geometry(width, 0.13e-6, 20) for width in WIDTHS]


def test_batch_readings_equal_one_device_each(tmp_path):
    # Each instance sits behind its own probe on the common drain, so it reads as if it were alone
    capability = device.capability_batch(geometries(), 0.85, 0.15, HOT, tmp_path / "capability")
    curves = device.output_batch(geometries(), 0.85, HOT, tmp_path / "output", 0.5)
    c_devs = device.cdev_batch(geometries(), 0.4, 0.45, device.Corner("tt"), tmp_path / "cdev")
    for index, geometry in enumerate(geometries()):
        alone = device.capability(geometry, 0.85, 0.15, [HOT], tmp_path / f"alone_{index}")[0].current
        curve = device.output_sweep(geometry, 0.85, HOT, tmp_path / f"curve_{index}", 0.5)
        read = device.read(geometry, 0.4, 0.45, device.Corner("tt"), tmp_path / f"read_{index}", 2.44e9)
        print(f"{geometry.width * 1e6:.1f} um: {capability[index].current * 1e3:.5f} mA batched, {alone * 1e3:.5f} mA "
              f"alone; C_dev {c_devs[index] * 1e15:.4f} fF batched, {read.c_dev * 1e15:.4f} fF alone")
        assert capability[index].current == pytest.approx(alone, rel=1e-9, abs=0)
        assert curves[index].current == pytest.approx(curve.current, rel=1e-9, abs=1e-15)
        assert c_devs[index] == pytest.approx(read.c_dev, rel=1e-9, abs=0)

    # The widths stay in order, and a wider device carries more
    assert capability[0].current < capability[1].current < capability[2].current


def test_batch_needs_widths(tmp_path):
    with pytest.raises(device.DeviceError, match="no widths to read"):
        device.capability_batch([], 0.85, 0.15, HOT, tmp_path)


def probe_table(count, rows=3, head=None):
    head = head or ["v-sweep"] + [f"i(vp{index})" for index in range(count)]
    lines = [" ".join(head)]
    for step in range(rows):
        lines.append(" ".join([f"{0.01 * step:.2f}"] + [f"{1e-3 * (index + 1) * step:.6e}" for index in range(count)]))
    return "\n".join(lines) + "\n"


def test_sweep_columns_read_each_probe():
    columns = device.sweep_columns(probe_table(2), [0.0, 0.01, 0.02], 2)
    assert columns == [[0.0, 1e-3, 2e-3], [0.0, 2e-3, 4e-3]]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (probe_table(1), "not a scale and 2 probes"),
    (probe_table(2, head=["v-sweep", "i(vp1)", "i(vp0)"]), "not a scale and 2 probes"),
    (probe_table(2, rows=2), "holds 2 points, not 3"),
    (probe_table(2).replace("2.000000e-03", "nan", 1), "not finite"),
    (probe_table(2).replace("2.000000e-03", "2e-03x", 1), "not numeric"),
    (probe_table(2).replace("0.01 ", "0.015 ", 1), "where 0.01 V was swept"),
    (probe_table(2).rstrip().rsplit(" ", 1)[0] + "\n", "has 2 columns, not 3"),
])
def test_damaged_probe_table_fails(text, message):
    with pytest.raises(device.DeviceError, match=re.escape(message)):
        device.sweep_columns(text, [0.0, 0.01, 0.02], 2)


@pytest.mark.parametrize("values, message", [
    ({"i(vp0)": 1e-3}, "printed no i(vp1)"),
    ({"i(vp0)": 1e-3, "i(vp1)": -1e-3}, "instance 1 does not flow into the drain"),
    ({"i(vp0)": float("nan"), "i(vp1)": 1e-3}, "instance 0 does not flow into the drain"),
])
def test_probe_currents_refuse_a_missing_or_bad_value(values, message):
    with pytest.raises(device.DeviceError, match=re.escape(message)):
        device.probe_currents(values, 2)
