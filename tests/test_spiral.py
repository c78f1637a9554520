# Spiral model tests

import math
import re

import pytest

from gorharmonic import device, spice, spiral

F0 = 2.44e9
PROCESS = spiral.kit_process()
ITF_TEXT = (spice.kit_root() / spiral.ITF).read_text()
LIMITS = spice.Path(__file__).resolve().parent.parent / "signoff" / "classf_driver.limits.toml"

# The hand calculation of the user guide: w 10 um, s 2.1 um, d 160 um, 3 turns
HAND = {"outer": 228.44, "tm2": 1930.77, "tm1": 206.44, "inductance": 3.0209e-9, "resistance": 4.887,
        "end": 36.02e-15, "across": 7.779e-15, "impedance": complex(5.206, 47.78), "quality": 9.179}

# Three geometries for the comparison with ngspice
SHAPES = [(10e-6, 2.1e-6, 160e-6, 3), (3e-6, 2.1e-6, 101.72e-6, 8), (20e-6, 3e-6, 120e-6, 1)]


def hand_shape():
    return spiral.geometry(10e-6, 2.1e-6, 160e-6, 3)


# Process description

def test_stack_from_the_kit():
    # SG13G2 Process Specification, section 2.16: TopMetal2 3000 nm, TopMetal1 2000 nm
    assert PROCESS.tm2_thickness == pytest.approx(3.0e-6, rel=1e-6, abs=0)
    assert PROCESS.tm1_thickness == pytest.approx(2.0e-6, rel=1e-6, abs=0)

    # Section 2.13 targets: 11 and 18 mohm/sq
    assert PROCESS.rsh_tm2 == pytest.approx(0.011, rel=1e-6, abs=0)
    assert PROCESS.rsh_tm1 == pytest.approx(0.018, rel=1e-6, abs=0)


def test_overlap_capacitance_against_the_specification():
    # Section 2.17 gives TopMetal2 to TopMetal1 at 10, 13 and 16 aF/um2
    per_area = spiral.EPS0 / PROCESS.overlap_gap * 1e-12
    print(f"TopMetal2 to TopMetal1: {per_area * 1e18:.2f} aF/um2")
    assert per_area == pytest.approx(13e-18, rel=0.02, abs=0)


def test_shield_gap_against_the_specification():
    # Section 2.16 stacks 4 x 540 + 4 x 490 + 850 + 2000 + 2800 nm from Metal1 to TopMetal2
    stacked = (4 * 540 + 4 * 490 + 850 + 2000 + 2800) * 1e-9
    print(f"Metal1 to TopMetal2: {PROCESS.shield_gap * 4.1 * 1e6:.3f} um against {stacked * 1e6:.3f} um")
    assert PROCESS.shield_gap * 4.1 == pytest.approx(stacked, rel=0.01, abs=0)


@pytest.mark.parametrize("damage, message", [
    (("CONDUCTOR TopMetal2         {THICKNESS=3.0", "CONDUCTOR TopMetal2         {THICKNESS=3.O"), "garbled THICKNESS"),
    (("RPSQ=0.011 }", "}"), "no RPSQ"),
    (("CONDUCTOR TopMetal1 ", "CONDUCTOR TopMetalOne "), "no TopMetal1"),
    (("DIELECTRIC ox5", "DIELECTRIC ox5 ="), "not understood"),
    (("ER=4.1 }", "ER= }"), "garbled field"),
])
def test_damaged_process_description_fails(damage, message):
    text = ITF_TEXT.replace(*damage, 1)
    assert text != ITF_TEXT
    with pytest.raises(spiral.SpiralError, match=message):
        spiral.process_from_itf(text)


def test_missing_process_description_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spiral.SpiralError, match="cannot read"):
        spiral.kit_process()


def test_spice_model_holds_the_stack():
    text = spiral.MODEL_FILE.read_text()
    constants = dict(re.findall(r"^\.param (\w+) = ([0-9.eE+-]+)$", text, re.M))
    assert float(constants["t2"]) == pytest.approx(PROCESS.tm2_thickness, rel=1e-6, abs=0)
    assert float(constants["t1"]) == pytest.approx(PROCESS.tm1_thickness, rel=1e-6, abs=0)
    assert float(constants["rtyp2"]) == pytest.approx(PROCESS.rsh_tm2, rel=1e-6, abs=0)
    assert float(constants["rtyp1"]) == pytest.approx(PROCESS.rsh_tm1, rel=1e-6, abs=0)
    assert float(constants["shield_gap"]) == pytest.approx(PROCESS.shield_gap, rel=1e-12, abs=0)
    assert float(constants["overlap_gap"]) == pytest.approx(PROCESS.overlap_gap, rel=1e-12, abs=0)


# Geometry

def test_hand_geometry():
    shape = hand_shape()
    assert shape.outer == pytest.approx(HAND["outer"], rel=1e-6, abs=0)
    assert shape.tm2_length == pytest.approx(HAND["tm2"], abs=0.01)
    assert shape.tm1_length == pytest.approx(HAND["tm1"], rel=1e-6, abs=0)
    assert shape.crossings == 6


def test_snaps_as_the_pcell():
    # w and d snap to 10 nm, s to 5 nm, always down
    shape = spiral.geometry(10.007e-6, 2.1049e-6, 160.019e-6, 3)
    assert (shape.width, shape.space, shape.inner) == pytest.approx((10.0, 2.1, 160.01), rel=1e-6, abs=0)


def test_least_inner_diameter_passes_and_just_below_fails():
    least = spiral.minimum_inner(10.0, 2.1, 3)
    assert least == pytest.approx(150.115, rel=1e-6, abs=0)
    assert spiral.geometry(10e-6, 2.1e-6, 150.12e-6, 3).inner == pytest.approx(150.12, rel=1e-6, abs=0)
    with pytest.raises(spiral.SpiralError, match="too small for 3 turns"):
        spiral.geometry(10e-6, 2.1e-6, 150.10e-6, 3)


@pytest.mark.parametrize("arguments, message", [
    ((1.99e-6, 2.1e-6, 160e-6, 3), "below the TopMetal2 minimum"),
    ((10e-6, 2.09e-6, 160e-6, 3), "below the inductor2 minimum"),
    ((10e-6, 2.1e-6, 160e-6, 0), "nr_r"),
    ((10e-6, 2.1e-6, 160e-6, 1.5), "nr_r"),
    ((10e-6, 2.1e-6, 160e-6, 11), "nr_r"),
    ((10e-6, 2.1e-6, math.nan, 3), "finite"),
    (("10u", 2.1e-6, 160e-6, 3), "number"),
])
def test_geometry_the_pcell_cannot_draw_fails(arguments, message):
    with pytest.raises(spiral.SpiralError, match=message):
        spiral.geometry(*arguments)


# Lumped model

def test_hand_model():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    print(f"hand geometry: {lumped.inductance * 1e9:.4f} nH, {lumped.resistance:.3f} ohm, Q {lumped.quality(F0):.3f}")
    assert lumped.inductance == pytest.approx(HAND["inductance"], rel=1e-4, abs=0)
    assert lumped.resistance == pytest.approx(HAND["resistance"], rel=1e-3, abs=0)
    assert lumped.end == pytest.approx(HAND["end"], rel=1e-3, abs=0)
    assert lumped.across == pytest.approx(HAND["across"], rel=1e-3, abs=0)
    assert lumped.impedance(F0) == pytest.approx(HAND["impedance"], rel=1e-3, abs=0)
    assert lumped.quality(F0) == pytest.approx(HAND["quality"], rel=1e-3, abs=0)


def test_skin_factor_by_hand():
    # delta = sqrt(rho / (pi f mu0)) = 1.851 um for 11 mohm/sq over 3 um at 2.44 GHz
    assert spiral.skin_factor(0.011, 3e-6, F0) == pytest.approx(2.0203, rel=1e-4, abs=0)
    assert spiral.skin_factor(0.011, 3e-6, 1e3) == pytest.approx(1.0, rel=1e-3, abs=0)


def test_resistance_at_the_high_corner_by_hand():
    # 14.5/11 of typical at 27 C, then 1 + 3800e-6 (85 - 27) on the TopMetal2 share
    shape = spiral.geometry(10e-6, 2.1e-6, 160e-6, 1)
    typical = spiral.model(shape, PROCESS, F0)
    high = spiral.model(shape, PROCESS, F0, rsh_tm2=0.0145, rsh_tm1=0.021)
    ratio = high.resistance_at(85.0) / typical.resistance
    print(f"one turn on TopMetal2: {ratio:.4f} of typical at 27 C")
    assert shape.tm1_length == 0.0
    assert ratio == pytest.approx(14.5 / 11 * (1 + 3800e-6 * 58), rel=1e-9, abs=0)
    assert ratio == pytest.approx(1.61, abs=0.005)


def test_temperature_coefficient_mixes_both_layers():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    assert spiral.TC_TM1 < lumped.coefficient < spiral.TC_TM2
    assert lumped.resistance_at(-40.0) < lumped.resistance < lumped.resistance_at(85.0)


def test_self_resonance_by_hand():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    capacitance = lumped.across + lumped.end
    by_hand = math.sqrt(1 / (lumped.inductance * capacitance) - (lumped.resistance / lumped.inductance) ** 2)
    assert lumped.self_resonance() == pytest.approx(by_hand / (2 * math.pi), rel=1e-6, abs=0)
    assert abs(lumped.impedance(lumped.self_resonance()).imag) < 1e-6 * abs(lumped.impedance(F0))


def test_model_refuses_a_bad_frequency():
    with pytest.raises(spiral.SpiralError):
        spiral.model(hand_shape(), PROCESS, 0.0)


# Python against the SPICE subcircuit

def subckt_deck(shape, temperature, rsh_tm2, rsh_tm1):
    values = shape.parameters()
    return f"""* spiral subcircuit, one port
.param rsh_tm2={rsh_tm2} rsh_tm1={rsh_tm1}
.temp {temperature}
.include {spiral.MODEL_FILE}
X1 a 0 0 inductor w={values['w']:.9e} s={values['s']:.9e} d={values['d']:.9e} nr_r={values['nr_r']} freq={F0:.6e}
I1 0 a dc 0 ac 1
.control
set numdgt=12
ac lin 1 {F0:.6e} {F0:.6e}
let zr = real(v(a))
let zi = imag(v(a))
print zr
print zi
.endc
.end
"""


@pytest.mark.parametrize("arguments", SHAPES)
def test_subcircuit_agrees_with_python(arguments, tmp_path):
    shape = spiral.geometry(*arguments)
    lumped = spiral.model(shape, PROCESS, F0)
    (tmp_path / "spiral.sp").write_text(subckt_deck(shape, 27, 0.011, 0.018))
    print(f"ngspice: {shape}")
    values = device.parse_printed(spice.run(tmp_path / "spiral.sp", tmp_path))
    found = complex(values["zr"], values["zi"])
    inductance, quality = found.imag / (2 * math.pi * F0), found.imag / found.real
    print(f"ngspice {inductance * 1e9:.4f} nH, Q {quality:.3f}; python {lumped.effective_inductance(F0) * 1e9:.4f} nH, "
          f"Q {lumped.quality(F0):.3f}")
    assert inductance == pytest.approx(lumped.effective_inductance(F0), rel=0.02, abs=0)
    assert quality == pytest.approx(lumped.quality(F0), rel=0.02, abs=0)


def test_subcircuit_at_the_hot_high_corner(tmp_path):
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    hot = corners["ss_wcs_hot"]
    params = dict(hot.params)
    shape = hand_shape()
    lumped = spiral.model(shape, PROCESS, F0, params["rsh_tm2"], params["rsh_tm1"])
    (tmp_path / "spiral.sp").write_text(subckt_deck(shape, hot.temp, params["rsh_tm2"], params["rsh_tm1"]))
    values = device.parse_printed(spice.run(tmp_path / "spiral.sp", tmp_path))
    found = complex(values["zr"], values["zi"])
    print(f"ss_wcs_hot: ngspice {found:.5g}, python {lumped.impedance(F0, hot.temp):.5g}")
    assert found == pytest.approx(lumped.impedance(F0, hot.temp), rel=1e-6, abs=0)


def test_subcircuit_needs_the_corner_parameters(tmp_path):
    deck = subckt_deck(hand_shape(), 27, 0.011, 0.018).replace(".param rsh_tm2=0.011 rsh_tm1=0.018\n", "")
    (tmp_path / "spiral.sp").write_text(deck)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "spiral.sp", tmp_path)


# Synthesis

def test_synthesis_picks_the_highest_q():
    grid = [6.0, 8.0, 10.0, 12.0]
    least = 1.2 * 3 * F0
    choice = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, least, width_grid=grid, turns=range(2, 5))

    # Enumerate the same grid by hand
    found = []
    for turns in range(2, 5):
        for width in grid:
            inner = spiral.inner_for(4e-9, width, 2.1, turns, 300.0)
            if inner is None:
                continue
            shape = spiral.Geometry(width, 2.1, inner, turns)
            lumped = spiral.model(shape, PROCESS, F0)
            if shape.outer <= 300.0 and lumped.self_resonance() >= least:
                found.append(lumped.quality(F0))
    print(f"synthesis Q {choice.quality:.3f}, over {len(found)} candidates")
    assert choice.quality == pytest.approx(max(found), rel=1e-6, abs=0)
    assert choice.model.inductance == pytest.approx(4e-9, rel=1e-3, abs=0)
    assert choice.shape.outer <= 300.0


@pytest.mark.parametrize("order", [[6.0, 12.0], [12.0, 6.0]])
def test_synthesis_in_both_orders(order):
    least = 1.2 * 3 * F0
    choice = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, least, width_grid=order, turns=[3])
    other = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, least, width_grid=list(reversed(order)), turns=[3])
    assert choice.shape == other.shape


def test_unreachable_inductance_fails():
    with pytest.raises(spiral.SpiralError, match="no inductor2 geometry within 150 um reaches 40.000 nH"):
        spiral.synthesise(40e-9, F0, PROCESS, 150e-6, 1.2 * 3 * F0)


def test_synthesis_keeps_the_resonance_and_the_area():
    choice = spiral.synthesise(6.3e-9, F0, PROCESS, 250e-6, 1.2 * 3 * F0)
    assert choice.shape.outer <= 250.0
    assert choice.resonance >= 1.2 * 3 * F0


def test_outer_limit_just_below_the_choice_moves_it():
    least = 1.2 * 3 * F0
    choice = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, least)
    tighter = spiral.synthesise(4e-9, F0, PROCESS, (choice.shape.outer - 0.01) * 1e-6, least)
    assert tighter.shape.outer < choice.shape.outer
    assert tighter.quality <= choice.quality


def test_resonance_limit_just_above_the_choice_moves_it():
    choice = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, 1.2 * 3 * F0)
    stricter = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, choice.resonance * 1.0001)
    assert stricter.resonance > choice.resonance
    assert stricter.quality <= choice.quality
