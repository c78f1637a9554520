# Kit geometry against ngspice

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "generators"))

import kit_geometry as kit  # noqa: E402
from gorharmonic import device, spice  # noqa: E402

DECK = """* kit geometry check
.include {header}
Vres a 0 dc 0.01
xres a 0 0 rppd w={w}u l={l}u
Vcap c 0 dc 0 ac 1
xcap c 0 cap_cmim w={side}u l={side}u
.control
op
let rdc = -0.01/i(Vres)
print rdc
ac lin 1 1e9 1e9
let cac = -imag(i(Vcap))/(2*pi*1e9)
print cac
.endc
.end
"""


def test_resistance_and_capacitance_against_ngspice(tmp_path):
    print("one rppd segment and one cap_cmim in ngspice at tt")
    count, length, ohms = kit.rppd_segments(20e3, 0.5e-6, step=2)
    side, farads = kit.cmim_side(1e-12)
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header())
    (tmp_path / "kit.sp").write_text(DECK.format(header=header, w=0.5, l=round(length * 1e6, 4), side=round(side * 1e6, 4)))
    values = device.parse_printed(spice.run(tmp_path / "kit.sp", tmp_path))
    assert values["rdc"] == pytest.approx(ohms / count, rel=0.01, abs=0)
    assert values["cac"] == pytest.approx(farads, rel=0.01, abs=0)


def test_segment_counts_step():
    count, length, _ = kit.rppd_segments(600e3, 0.5e-6, step=2)
    assert count % 2 == 0
    assert length <= kit.RPPD_SEGMENT_MAX


def test_rppd_just_below_minimum_length_fails():
    head = 2 * kit.RPPD_HEAD / 2e-6
    per_metre = kit.RPPD_SHEET / (2e-6 + kit.RPPD_WIDTH_GROWTH)
    kit.rppd_segments(head + per_metre * 0.51e-6, 2e-6)
    with pytest.raises(kit.GeometryError):
        kit.rppd_segments(head + per_metre * 0.49e-6, 2e-6)


def test_cmim_just_outside_the_sizes_fails():
    at_side = lambda side: kit.CMIM_AREA * side**2 + 4 * kit.CMIM_FRINGE * side  # noqa: E731
    kit.cmim_side(at_side(1.16e-6))
    with pytest.raises(kit.GeometryError):
        kit.cmim_side(at_side(1.12e-6))
    kit.cmim_side(at_side(74.9e-6))
    with pytest.raises(kit.GeometryError):
        kit.cmim_side(at_side(75.1e-6))
