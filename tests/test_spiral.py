# Spiral model tests

import cmath
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import nnls

from gorharmonic import device, spice, spiral

F0 = 2.44e9
HARMONICS = (F0, 2 * F0, 3 * F0)
PROCESS = spiral.kit_process()
ITF_TEXT = (spice.kit_root() / spiral.ITF).read_text()
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GUIDE = ROOT / "doc" / "spiral.rst"
FIXTURE = Path(__file__).resolve().parent / "fixtures" / "octagon_l3_2n0.json"

# The hand calculation of the user guide: w 10 um, s 2.1 um, d 160 um, 3 turns; the
# inductance is the segment sum, which the closed-form loops of test_segments.py check
HAND = {"outer": 228.44, "tm2": 1930.77, "tm1": 206.44, "sheet": 3.0209e-9, "inductance": 2.8503e-9,
        "rdc2": 2.1238, "rdc1": 0.37159, "skin2": 928.78e6, "skin1": 2279.7e6, "factor2": 1.4877, "factor1": 1.0976,
        "expected": 3.5674, "resistance": 3.5586, "ladder_error": -0.247,
        "end": 36.02e-15, "across": 7.779e-15, "impedance": complex(3.7743, 44.472), "quality": 11.783,
        "effective": 2.9008e-9, "working": 2.8173e-9}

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
    expected, resistance = lumped.expected_resistance(F0), lumped.resistance(F0)
    ladder_error = (resistance / expected - 1) * 100
    print(f"hand geometry: {lumped.inductance * 1e9:.4f} nH, R_dc {lumped.tm2:.4f} + {lumped.tm1:.5f} ohm")
    for name, skin, thickness in (("TopMetal2", lumped.skin2, 3.0), ("TopMetal1", lumped.skin1, 2.0)):
        ratio = math.sqrt(F0 / skin)
        print(f"{name}: f_s {skin / 1e6:.1f} MHz, t/delta {ratio:.4f}, delta {thickness / ratio:.3f} um, "
              f"F {spiral.factor_at(F0, skin):.4f}")
    print(f"hand geometry: R {expected:.4f} ohm by the expression, {resistance:.4f} ohm by the ladder "
          f"({ladder_error:+.3f} %), Z {lumped.impedance(F0):.5g}, Q {lumped.quality(F0):.4f}, "
          f"L_eff {lumped.effective_inductance(F0) * 1e9:.4f} nH")
    assert spiral.sheet_inductance(hand_shape()) == pytest.approx(HAND["sheet"], rel=1e-4, abs=0)
    assert lumped.inductance == pytest.approx(HAND["inductance"], rel=1e-4, abs=0)
    assert lumped.working_inductance == pytest.approx(HAND["working"], rel=1e-4, abs=0)
    assert lumped.tm2 == pytest.approx(HAND["rdc2"], rel=1e-3, abs=0)
    assert lumped.tm1 == pytest.approx(HAND["rdc1"], rel=1e-3, abs=0)
    assert lumped.skin2 == pytest.approx(HAND["skin2"], rel=1e-3, abs=0)
    assert lumped.skin1 == pytest.approx(HAND["skin1"], rel=1e-3, abs=0)
    assert spiral.factor_at(F0, lumped.skin2) == pytest.approx(HAND["factor2"], rel=1e-3, abs=0)
    assert spiral.factor_at(F0, lumped.skin1) == pytest.approx(HAND["factor1"], rel=1e-3, abs=0)
    assert expected == pytest.approx(HAND["expected"], rel=1e-3, abs=0)
    assert resistance == pytest.approx(HAND["resistance"], rel=1e-3, abs=0)
    assert ladder_error == pytest.approx(HAND["ladder_error"], abs=0.01)
    assert lumped.end == pytest.approx(HAND["end"], rel=1e-3, abs=0)
    assert lumped.across == pytest.approx(HAND["across"], rel=1e-3, abs=0)
    assert lumped.impedance(F0) == pytest.approx(HAND["impedance"], rel=1e-3, abs=0)
    assert lumped.quality(F0) == pytest.approx(HAND["quality"], rel=1e-3, abs=0)
    assert lumped.effective_inductance(F0) == pytest.approx(HAND["effective"], rel=1e-3, abs=0)


def test_series_inductance_at_dc_is_the_segment_sum():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    found = {ratio: lumped.series(ratio * F0).imag / (2 * math.pi * ratio * F0) for ratio in (1e-6, 0.1, 1, 2, 3)}
    print("series L " + ", ".join(f"{value * 1e9:.4f} nH at {ratio:g} f0" for ratio, value in found.items())
          + f"; series inductor {lumped.series_inductance * 1e9:.4f} nH")
    assert found[1e-6] == pytest.approx(lumped.inductance, rel=1e-9, abs=0)
    assert lumped.inductance == pytest.approx(spiral.drawn_inductance(hand_shape()), rel=1e-12, abs=0)
    assert found[1] == pytest.approx(lumped.working_inductance, rel=1e-12, abs=0)
    assert found[1e-6] > found[0.1] > found[1] > found[2] > found[3]
    assert lumped.series_inductance == pytest.approx(
        lumped.inductance - sum(branch.inductance for branch in lumped.branches), rel=1e-12, abs=0)


def test_skin_factor_by_hand():
    # delta = sqrt(rho / (pi f mu0)) = 1.851 um for 11 mohm/sq over 3 um at 2.44 GHz
    skin = 0.011 / (math.pi * spiral.MU0 * 3e-6)
    assert spiral.skin_frequency(0.011, 3e-6) == pytest.approx(skin, rel=1e-12, abs=0)
    assert spiral.skin_factor(0.011, 3e-6, F0) == pytest.approx(1.4877, rel=1e-4, abs=0)
    assert spiral.skin_factor(0.011, 3e-6, 1e3) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_factor_at_one_skin_depth_by_hand():
    # At t = delta: (sinh 2 + sin 2) / (cosh 2 - cos 2) = 4.536157 / 4.178343
    by_hand = (math.sinh(2) + math.sin(2)) / (math.cosh(2) - math.cos(2))
    one_face = 1 / (1 - math.exp(-1))
    print(f"F(1) = {spiral.factor_at(1.0, 1.0):.6f}, by hand {by_hand:.6f}; "
          f"one-face exponential {one_face:.6f}; symmetric slab at t = 2 delta {slab(2.0):.6f}")
    assert spiral.factor_at(1.0, 1.0) == pytest.approx(1.085636, rel=1e-6, abs=0)
    assert spiral.factor_at(1.0, 1.0) == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert one_face == pytest.approx(1.581977, rel=1e-6, abs=0)
    assert slab(2.0) == pytest.approx(spiral.factor_at(1.0, 1.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("ratio", [0.1, 0.999e-3, 1.001e-3, 1e-5])
def test_factor_near_dc_follows_the_series(ratio):
    # Re(x coth x) = 1 + 4 D^4 / 45 - 16 D^8 / 4725 + ...; the model switches to the series below D = 1e-3
    series = 1 + 4 * ratio**4 / 45 - 16 * ratio**8 / 4725
    found = spiral.factor_at(ratio**2, 1.0)
    print(f"F({ratio:g}) - 1 = {found - 1:.6e}, series {series - 1:.6e}")
    assert found == pytest.approx(series, rel=1e-10, abs=0)


def test_factor_excess_at_a_tenth_of_a_skin_depth():
    found = spiral.factor_at(0.01, 1.0)
    assert found - 1 == pytest.approx(4e-4 / 45 - 16e-8 / 4725, rel=1e-6, abs=0)


def test_ladder_constants_are_the_fit():
    ratios = np.geomspace(1e-3, 80.0, 2000)
    target = np.array([spiral.factor_at(ratio, 1.0) for ratio in ratios])
    corners = np.array([corner for corner, _ in spiral.LADDER])
    constants = np.array([weight for _, weight in spiral.LADDER])
    shares = (ratios[:, None] / corners) ** 2 / (1 + (ratios[:, None] / corners) ** 2)

    # Fit the relative error, weight 1/F
    weights, _ = nnls(shares / target[:, None], (target - 1) / target)
    print(f"fitted weights {weights.round(5).tolist()} against {constants.tolist()}")
    assert weights == pytest.approx(constants, abs=1e-4)

    # Error of the ladder on a grid ten times finer
    fine = np.geomspace(1e-3, 80.0, 20000)
    exact = np.array([spiral.factor_at(ratio, 1.0) for ratio in fine])
    laddered = 1 + ((fine[:, None] / corners) ** 2 / (1 + (fine[:, None] / corners) ** 2)) @ constants
    error = laddered / exact - 1
    worst = int(np.argmax(np.abs(error)))
    print(f"worst ladder error {error[worst] * 100:+.3f} % at f = {fine[worst]:.2f} f_s")
    assert abs(error[worst]) < 0.005


def test_model_ladder_follows_the_expression():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    frequencies = np.geomspace(1e6, 80 * lumped.skin2, 60)
    errors = [lumped.resistance(frequency) / lumped.expected_resistance(frequency) - 1 for frequency in frequencies]
    worst = max(errors, key=abs)
    print(f"hand geometry: worst ladder error {worst * 100:+.3f} % up to {frequencies[-1] / 1e9:.1f} GHz")
    assert abs(worst) < 0.005
    assert lumped.resistance(1e3) == pytest.approx(lumped.dc_resistance(), rel=1e-9, abs=0)


def test_ladder_corners_follow_the_skin_frequency():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    for branches, skin in ((lumped.branches[:3], lumped.skin2), (lumped.branches[3:], lumped.skin1)):
        found = [branch.corner / skin for branch in branches]
        assert found == pytest.approx([corner for corner, _ in spiral.LADDER], rel=1e-12, abs=0)


def test_ladder_excess_scales_with_temperature():
    # R and L of each branch carry the layer's coefficient, so the whole excess scales
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    for branches, coefficient in ((lumped.branches[:3], spiral.TC_TM2), (lumped.branches[3:], spiral.TC_TM1)):
        for frequency in HARMONICS:
            nominal = sum(branch.impedance(frequency) for branch in branches)
            hot = sum(branch.impedance(frequency, 85.0) for branch in branches)
            assert hot == pytest.approx(nominal * (1 + coefficient * (85.0 - 27.0)), rel=1e-12, abs=0)

    # The same through the model's own series resistance
    w = 2 * math.pi * F0
    excess = lumped.series(F0, 85.0) - lumped.dc_resistance(85.0) - 1j * w * lumped.series_inductance
    rise = 85.0 - 27.0
    by_hand = (sum(branch.impedance(F0) for branch in lumped.branches[:3]) * (1 + spiral.TC_TM2 * rise)
               + sum(branch.impedance(F0) for branch in lumped.branches[3:]) * (1 + spiral.TC_TM1 * rise))
    print(f"ladder excess at 85 C: {excess:.6g}, by hand {by_hand:.6g}")
    assert excess == pytest.approx(by_hand, rel=1e-12, abs=0)


def test_resistance_at_the_high_corner_by_hand():
    # 14.5/11 of typical at 27 C, then 1 + 3800e-6 (85 - 27) on the TopMetal2 share
    shape = spiral.geometry(10e-6, 2.1e-6, 160e-6, 1)
    typical = spiral.model(shape, PROCESS, F0)
    high = spiral.model(shape, PROCESS, F0, rsh_tm2=0.0145, rsh_tm1=0.021)
    ratio = high.resistance(F0, 85.0) / typical.resistance(F0)
    print(f"one turn on TopMetal2: {ratio:.6f} of typical at 27 C")
    assert shape.tm1_length == 0.0
    assert high.tm1 == spiral.TM1_FLOOR

    # The micro-ohm floor that stands in for TopMetal1 moves the ratio by about 1e-6
    assert ratio == pytest.approx(14.5 / 11 * (1 + 3800e-6 * 58), rel=1e-5, abs=0)
    assert ratio == pytest.approx(1.61, abs=0.005)


def test_temperature_coefficient_mixes_both_layers():
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    coefficient = (lumped.dc_resistance(85.0) / lumped.dc_resistance() - 1) / 58.0
    assert spiral.TC_TM1 < coefficient < spiral.TC_TM2
    assert lumped.resistance(F0, -40.0) < lumped.resistance(F0) < lumped.resistance(F0, 85.0)


def test_self_resonance_by_hand():
    # With R and L read at the resonance itself, Im Y = 0 where w^2 = 1 / (L C) - (R / L)^2
    lumped = spiral.model(hand_shape(), PROCESS, F0)
    resonance = lumped.self_resonance()
    series = lumped.series(resonance)
    capacitance = lumped.across + lumped.end
    inductance = series.imag / (2 * math.pi * resonance)
    by_hand = math.sqrt(1 / (inductance * capacitance) - (series.real / inductance) ** 2)
    print(f"self-resonance {resonance / 1e9:.4f} GHz, by hand {by_hand / (2 * math.pi * 1e9):.4f} GHz")
    assert resonance == pytest.approx(by_hand / (2 * math.pi), rel=1e-6, abs=0)
    assert abs(lumped.impedance(resonance).imag) < 1e-6 * abs(lumped.impedance(F0))


def test_model_refuses_a_bad_frequency():
    with pytest.raises(spiral.SpiralError):
        spiral.model(hand_shape(), PROCESS, 0.0)


# Python against the SPICE subcircuit

def subckt_deck(shape, temperature=27, rsh_tm2=0.011, rsh_tm1=0.018, ends=1, branch=False, lind=True):
    """AC run at f0, 2f0 and 3f0 with m and the shield grounded.

    With branch set, p is driven by 1 V and the deck reads the current of the
    series inductor, so 1/i is the series branch alone without any capacitance.
    """
    values = shape.parameters()
    source = "V1 a 0 dc 0 ac 1" if branch else "I1 0 a dc 0 ac 1"
    reading = "1/i(l.x1.lseries)" if branch else "v(a)"
    inductance = f" lind={spiral.drawn_inductance(shape):.9e}" if lind else ""
    return f"""* spiral subcircuit, one port
.param rsh_tm2={rsh_tm2} rsh_tm1={rsh_tm1}
.temp {temperature}
.include {spiral.MODEL_FILE}
X1 a 0 0 inductor w={values['w']:.9e} s={values['s']:.9e} d={values['d']:.9e} nr_r={values['nr_r']}{inductance} ends={ends}
{source}
.control
set numdgt=12
ac lin 3 {F0:.6e} {3 * F0:.6e}
let hz = real(frequency)
let zr = real({reading})
let zi = imag({reading})
print hz[0] hz[1] hz[2]
print zr[0] zr[1] zr[2]
print zi[0] zi[1] zi[2]
.endc
.end
"""


def run_deck(deck, folder):
    """Frequencies and impedances that the deck printed."""
    (folder / "spiral.sp").write_text(deck)
    values = device.parse_printed(spice.run(folder / "spiral.sp", folder))
    points = []
    for index, harmonic in enumerate(HARMONICS):
        frequency = values[f"hz[{index}]"]
        assert frequency == pytest.approx(harmonic, rel=1e-9, abs=0)
        points.append((frequency, complex(values[f"zr[{index}]"], values[f"zi[{index}]"])))
    return points


@pytest.mark.parametrize("arguments", SHAPES)
def test_subcircuit_agrees_with_python(arguments, tmp_path):
    shape = spiral.geometry(*arguments)
    lumped = spiral.model(shape, PROCESS, F0)
    print(f"ngspice: {shape}")
    for frequency, found in run_deck(subckt_deck(shape), tmp_path):
        expected = lumped.impedance(frequency)
        print(f"{frequency / 1e9:.2f} GHz: ngspice {found:.10g}, python {expected:.10g}")
        assert found == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("arguments", SHAPES)
def test_subcircuit_resistance_follows_the_expression(arguments, tmp_path):
    shape = spiral.geometry(*arguments)
    lumped = spiral.model(shape, PROCESS, F0)
    print(f"ngspice series branch, ends=0: {shape}")
    for frequency, found in run_deck(subckt_deck(shape, ends=0, branch=True), tmp_path):
        expected = lumped.expected_resistance(frequency)
        error = (found.real / expected - 1) * 100
        print(f"{frequency / 1e9:.2f} GHz: ngspice R {found.real:.5f} ohm, expression {expected:.5f} ohm, "
              f"{error:+.3f} %")
        assert found.real == pytest.approx(expected, rel=0.10, abs=0)


def test_subcircuit_at_the_hot_high_corner(tmp_path):
    corners = {corner.name: corner for corner in device.locked_corners(LIMITS)}
    hot = corners["ss_wcs_hot"]
    params = dict(hot.params)
    shape = hand_shape()
    lumped = spiral.model(shape, PROCESS, F0, params["rsh_tm2"], params["rsh_tm1"])
    deck = subckt_deck(shape, hot.temp, params["rsh_tm2"], params["rsh_tm1"])
    for frequency, found in run_deck(deck, tmp_path):
        expected = lumped.impedance(frequency, hot.temp)
        print(f"ss_wcs_hot at {frequency / 1e9:.2f} GHz: ngspice {found:.10g}, python {expected:.10g}")
        assert found == pytest.approx(expected, rel=1e-6, abs=0)


def test_subcircuit_needs_the_corner_parameters(tmp_path):
    deck = subckt_deck(hand_shape()).replace(".param rsh_tm2=0.011 rsh_tm1=0.018\n", "")
    (tmp_path / "spiral.sp").write_text(deck)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "spiral.sp", tmp_path)


def test_subcircuit_needs_lind(tmp_path):
    (tmp_path / "spiral.sp").write_text(subckt_deck(hand_shape(), lind=False))
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(tmp_path / "spiral.sp", tmp_path)

    # Check the message and the run's own log, which holds every line that ngspice wrote
    print(f"SpiceError: {str(caught.value)[:300]}")
    assert "inductor_lind_not_given" in str(caught.value)
    log = (tmp_path / "spiral.out").read_text()
    first = next(line for line in log.splitlines() if "Undefined parameter" in line)
    print(f"first error of the run: {first}")
    assert first.strip() == "Undefined parameter [inductor_lind_not_given]"


def test_guide_shows_the_subcircuit_header():
    model = next(line for line in spiral.MODEL_FILE.read_text().splitlines() if line.startswith(".subckt"))
    lines = GUIDE.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().startswith(".subckt inductor"))
    shown = [lines[start].strip()]
    for line in lines[start + 1:]:
        if not line.strip().startswith("+"):
            break
        shown.append(line.strip()[1:])
    print(f"guide: {' '.join(shown)}")
    assert " ".join(shown).split() == model.split()


# Synthesis

def brute_inner(target, width, space, turns, largest):
    """Inner diameter on the grid whose working inductance from the segment sums is nearest the target."""
    least = spiral.minimum_inner(width, space, turns)
    most = largest - spiral.Geometry(width, space, 0.0, turns).outer

    def working(inner):
        shape = spiral.Geometry(width, space, spiral.grid_fix(inner / 2) * 2, turns)
        return spiral.model(shape, PROCESS, F0).working_inductance, shape

    if most < least or working(least)[0] > target or working(most)[0] < target:
        return None
    low, high = least, most
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (middle, high) if working(middle)[0] < target else (low, middle)
    return min((working(low), working(high)), key=lambda item: abs(item[0] - target))[1]


def test_synthesis_against_a_brute_force_search():
    # Every geometry of a reduced grid placed on the segment sums alone, the best Q kept
    grid = [6.0, 8.0, 10.0, 12.0]
    least = 1.2 * 3 * F0
    choice = spiral.synthesise(4e-9, F0, PROCESS, 300e-6, least, width_grid=grid, turns=range(2, 5))
    found = []
    for turns in range(2, 5):
        for width in grid:
            shape = brute_inner(4e-9, width, 2.1, turns, 300.0)
            if shape is None or shape.outer > 300.0:
                continue
            lumped = spiral.model(shape, PROCESS, F0)
            if lumped.self_resonance() >= least:
                found.append((lumped.quality(F0), shape))
    best_quality, best_shape = max(found, key=lambda item: item[0])
    print(f"synthesis {choice.shape} Q {choice.quality:.4f}; brute force {best_shape} Q {best_quality:.4f} "
          f"over {len(found)} geometries")
    assert (choice.shape.width, choice.shape.turns) == (best_shape.width, best_shape.turns)
    assert choice.shape.inner == pytest.approx(best_shape.inner, abs=0.2)
    assert choice.quality == pytest.approx(best_quality, rel=2e-3, abs=0)
    assert choice.model.working_inductance == pytest.approx(4e-9, rel=spiral.REFINE_TOLERANCE, abs=0)
    assert choice.shape.outer <= 300.0


@pytest.mark.parametrize("target", [1.5e-9, 3.6e-9, 6.3e-9, 8.5e-9])
def test_refined_geometry_meets_the_target(target):
    choice = spiral.synthesise(target, F0, PROCESS, 360e-6, 1.2 * 3 * F0)
    error = choice.model.working_inductance / target - 1
    sheet = spiral.sheet_inductance(choice.shape) / target - 1
    print(f"{target * 1e9:.1f} nH: {choice.shape}, segment sums {error * 100:+.4f} %, current sheet {sheet * 100:+.2f} %")
    assert abs(error) <= spiral.REFINE_TOLERANCE
    assert sheet > 0.02


def test_refined_gives_up_outside_the_outer_limit():
    # The segment sums read below the current sheet, so they need a larger d for the same 4 nH
    shape = spiral.Geometry(12.0, 2.1, spiral.inner_for(4e-9, 12.0, 2.1, 3, 400.0), 3)
    moved = spiral.refined(4e-9, shape, PROCESS, F0, 400.0)
    print(f"current sheet d {shape.inner:.2f} um, segment sums d {moved.inner:.2f} um, outer {moved.outer:.2f} um")
    assert moved.inner > shape.inner
    assert spiral.refined(4e-9, shape, PROCESS, F0, moved.outer) == moved
    assert spiral.refined(4e-9, shape, PROCESS, F0, moved.outer - 0.5) is None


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


# The measured octagon L3_2n0

class FixtureError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    """Figures of both dies; geometry in m except the outer diameter (um)."""
    frequency: float
    width: float
    space: float
    inner: float
    turns: int
    outer: float
    inductance: tuple
    resistance: tuple
    quality: tuple
    low_resistance: tuple
    low_range: tuple


def measured_field(table, key, where=""):
    if key not in table:
        raise FixtureError(f"the measurement has no {where}{key}")
    return table[key]


def measured_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise FixtureError(f"{name} in the measurement must be a number above zero, got {value!r}")
    return float(value)


def measured_pair(table, key):
    values = measured_field(table, key)
    if not isinstance(values, list) or len(values) != 2:
        raise FixtureError(f"{key} in the measurement must hold two values, got {values!r}")
    return tuple(measured_number(value, f"{key}[{index}]") for index, value in enumerate(values))


def read_measurement(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise FixtureError(f"cannot read the measurement {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FixtureError(f"the measurement {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FixtureError(f"the measurement {path} is not a table")

    # Geometry as drawn
    shape = measured_field(data, "geometry")
    if not isinstance(shape, dict):
        raise FixtureError("geometry in the measurement must be a table")
    turns = measured_field(shape, "turns", "geometry.")
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise FixtureError(f"geometry.turns in the measurement must be a whole number, got {turns!r}")
    sizes = {key: measured_number(measured_field(shape, key, "geometry."), f"geometry.{key}")
             for key in ("width_um", "space_um", "inner_diameter_um", "outer_diameter_um")}

    # Figures of both dies
    low_range = measured_pair(data, "low_frequency_range_hz")
    if low_range[0] >= low_range[1]:
        raise FixtureError(f"low_frequency_range_hz in the measurement must rise, got {list(low_range)}")
    return Measurement(
        frequency=measured_number(measured_field(data, "frequency_hz"), "frequency_hz"),
        width=sizes["width_um"] * 1e-6,
        space=sizes["space_um"] * 1e-6,
        inner=sizes["inner_diameter_um"] * 1e-6,
        turns=turns,
        outer=sizes["outer_diameter_um"],
        inductance=tuple(value * 1e-9 for value in measured_pair(data, "series_inductance_nh")),
        resistance=measured_pair(data, "series_resistance_ohm"),
        quality=measured_pair(data, "single_ended_q"),
        low_resistance=measured_pair(data, "low_frequency_series_resistance_ohm"),
        low_range=low_range,
    )


def worst_error(found, measured):
    """Relative error in % of the largest size over every pair of model and measured value."""
    errors = [(value / reference - 1.0) * 100.0 for value in found for reference in measured]
    if not errors:
        raise ValueError("no model or measured value to compare")
    return max(errors, key=abs)


def pending_rows(text):
    """Reason of every row of signoff/pending by its key."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"signoff/pending line {number} has no reason: {stripped}")
        if parts[0] in rows:
            raise ValueError(f"signoff/pending line {number} repeats {parts[0]}")
        rows[parts[0]] = parts[1]
    return rows


def verdict(key, worst, bound, rows):
    """A missed bound must stand as a row that states its figure, and a met one must have none."""
    figure = f"{worst:+.1f} %"
    if abs(worst) <= bound:
        assert key not in rows, f"{key}: {figure} lies within {bound:g} %, so its row in signoff/pending must go"
        return "met"
    assert key in rows, f"{key}: {figure} misses {bound:g} % and signoff/pending has no row for it"
    assert figure in rows[key], f"{key}: its row in signoff/pending does not state {figure}: {rows[key]}"
    return "missed, listed in signoff/pending"


def one_face(ratio):
    """Yue and Wong's exponential, current in one skin depth under one face."""
    return ratio / (1.0 - math.exp(-ratio))


def two_face(ratio):
    return one_face(ratio / 2)


def slab(ratio):
    """Re(x coth x) with x = (1 + j) t / (2 delta), current at both faces."""
    x = (1 + 1j) * ratio / 2
    return (x / cmath.tanh(x)).real


CONTRASTS = {"one-face exp": one_face, "two-face exp": two_face, "symmetric slab": slab}


def contrast_impedance(lumped, frequency, factor):
    """Port impedance with the ends off, with a skin expression in place of the ladder."""
    w = 2 * math.pi * frequency
    resistance = (lumped.tm2 * factor(math.sqrt(frequency / lumped.skin2))
                  + lumped.tm1 * factor(math.sqrt(frequency / lumped.skin1)))
    return 1.0 / (1.0 / (resistance + 1j * w * lumped.inductance) + 1j * w * lumped.across)


def readings(impedance, measurement):
    """Q, L and R at the measured frequency and R over the low range, from one impedance function."""
    frequency = measurement.frequency
    port = impedance(frequency)
    low = np.linspace(*measurement.low_range, 4)
    return {"q": port.imag / port.real, "l": port.imag / (2 * math.pi * frequency), "r_f0": port.real,
            "r_low": [impedance(point).real for point in low], "low": low}


def octagon_model():
    measurement = read_measurement(FIXTURE)
    shape = spiral.geometry(measurement.width, measurement.space, measurement.inner, measurement.turns)
    return measurement, spiral.model(shape, PROCESS, measurement.frequency)


# Bounds on the octagon, against both dies (%)
BOUNDS = {"q": ("gorharmonic:spiral:octagon_q", 15.0), "l": ("gorharmonic:spiral:octagon_l", 5.0),
          "r_f0": ("gorharmonic:spiral:octagon_r_f0", 15.0), "r_low": ("gorharmonic:spiral:octagon_r_low", 10.0)}

# What the model and the contrast expressions read at the octagon's geometry
OCTAGON = {"q": 11.229, "l": 1.6968e-9, "r_f0": 2.3308, "r_low": [1.6243, 1.6287, 1.6359, 1.6460],
           "sheet": 1.8070e-9}
CONTRAST = {"one-face exp": (3.1977, 8.290), "two-face exp": (2.3379, 11.339), "symmetric slab": (1.6848, 15.735)}


def test_fixture_is_the_octagon():
    measurement, lumped = octagon_model()
    shape = spiral.geometry(measurement.width, measurement.space, measurement.inner, measurement.turns)
    print(f"octagon: {shape}, d_out {shape.outer:.2f} um against {measurement.outer:g} um, "
          f"{lumped.inductance * 1e9:.4f} nH, R_dc {lumped.tm2:.4f} + {lumped.tm1:.4f} ohm")
    assert shape == spiral.geometry(12e-6, 3e-6, 200e-6, 2)
    assert shape.outer == pytest.approx(measurement.outer, abs=0.05)
    assert measurement.frequency == pytest.approx(2.455e9, rel=1e-12, abs=0)
    assert np.linspace(*measurement.low_range, 4) == pytest.approx([0.1e9, 0.2e9, 0.3e9, 0.4e9], rel=1e-12, abs=0)


def test_octagon_against_the_measurement():
    measurement, lumped = octagon_model()
    model = readings(lambda frequency: lumped.impedance(frequency, ends=False), measurement)
    contrasts = {name: readings(lambda frequency, factor=factor: contrast_impedance(lumped, frequency, factor),
                                measurement) for name, factor in CONTRASTS.items()}
    columns = {"Dowell ladder": model} | contrasts

    # Comparison table, each figure with its worst error against both dies
    low = measurement.low_resistance
    lines = [("R at 0.1 GHz (ohm)", f"{min(low):.3f} to {max(low):.3f}", lambda item: item["r_low"][0], low, 1.0),
             ("R at 0.4 GHz (ohm)", f"{min(low):.3f} to {max(low):.3f}", lambda item: item["r_low"][-1], low, 1.0),
             ("R at 2.455 GHz (ohm)", f"{min(measurement.resistance):.3f} to {max(measurement.resistance):.3f}",
              lambda item: item["r_f0"], measurement.resistance, 1.0),
             ("L at 2.455 GHz (nH)", f"{min(measurement.inductance) * 1e9:.3f} to "
              f"{max(measurement.inductance) * 1e9:.3f}", lambda item: item["l"], measurement.inductance, 1e9),
             ("Q at 2.455 GHz", f"{min(measurement.quality):.2f} to {max(measurement.quality):.2f}",
              lambda item: item["q"], measurement.quality, 1.0)]
    print("octagon L3_2n0, ends off, worst error against both dies")
    print(f"{'figure':<22}{'measured':<16}" + "".join(f"{name:<18}" for name in columns))
    for label, measured, pick, reference, scale in lines:
        cells = "".join(f"{pick(item) * scale:<7.3f}{worst_error([pick(item)], reference):+6.1f} %   "
                        for item in columns.values())
        print(f"{label:<22}{measured:<16}{cells}")
    print("model R at " + ", ".join(f"{point / 1e9:.1f} GHz {value:.4f} ohm"
                                     for point, value in zip(model["low"], model["r_low"])))
    shape = spiral.geometry(measurement.width, measurement.space, measurement.inner, measurement.turns)
    sheet = spiral.sheet_inductance(shape)
    print(f"DC inductance: segment sums {lumped.inductance * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH "
          f"({worst_error([sheet], measurement.inductance):+.1f} % against the measured L at 2.455 GHz)")
    assert sheet == pytest.approx(OCTAGON["sheet"], rel=1e-3, abs=0)
    dc = [(lumped.dc_resistance() / value - 1) * 100 for value in measurement.low_resistance]
    print(f"model R_dc {lumped.dc_resistance():.4f} ohm, {min(dc):+.2f} % to {max(dc):+.2f} % "
          f"against the measured R at low frequency")

    # Fixed figures of the model and the contrasts
    assert model["q"] == pytest.approx(OCTAGON["q"], rel=1e-3, abs=0)
    assert model["l"] == pytest.approx(OCTAGON["l"], rel=1e-3, abs=0)
    assert model["r_f0"] == pytest.approx(OCTAGON["r_f0"], rel=1e-3, abs=0)
    assert model["r_low"] == pytest.approx(OCTAGON["r_low"], rel=1e-3, abs=0)
    for name, (resistance, quality) in CONTRAST.items():
        assert contrasts[name]["r_f0"] == pytest.approx(resistance, rel=1e-3, abs=0)
        assert contrasts[name]["q"] == pytest.approx(quality, rel=1e-3, abs=0)

    # Bounds, a miss standing as a row of signoff/pending
    errors = {"q": worst_error([model["q"]], measurement.quality),
              "l": worst_error([model["l"]], measurement.inductance),
              "r_f0": worst_error([model["r_f0"]], measurement.resistance),
              "r_low": worst_error(model["r_low"], measurement.low_resistance)}
    rows = pending_rows(PENDING.read_text())
    for figure, (key, bound) in BOUNDS.items():
        outcome = verdict(key, errors[figure], bound, rows)
        print(f"{key}: worst {errors[figure]:+.1f} % against {bound:g} %, {outcome}")


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("series_resistance_ohm"), "no series_resistance_ohm"),
    (lambda data: data["geometry"].pop("width_um"), "no geometry.width_um"),
    (lambda data: data.pop("geometry"), "no geometry"),
    (lambda data: data["series_inductance_nh"].__setitem__(0, "1.658"), r"series_inductance_nh\[0\] .* number"),
    (lambda data: data["single_ended_q"].__setitem__(1, True), r"single_ended_q\[1\] .* number"),
    (lambda data: data.__setitem__("frequency_hz", None), "frequency_hz .* number"),
    (lambda data: data.__setitem__("single_ended_q", [12.64]), "two values"),
    (lambda data: data["geometry"].__setitem__("turns", 2.0), "whole number"),
    (lambda data: data.__setitem__("low_frequency_range_hz", [0.4e9, 0.1e9]), "must rise"),
])
def test_garbled_measurement_fails(damage, message, tmp_path):
    data = json.loads(FIXTURE.read_text())
    damage(data)
    (tmp_path / "octagon.json").write_text(json.dumps(data))
    with pytest.raises(FixtureError, match=message):
        read_measurement(tmp_path / "octagon.json")


def test_unreadable_measurement_fails(tmp_path):
    with pytest.raises(FixtureError, match="cannot read"):
        read_measurement(tmp_path / "missing.json")
    (tmp_path / "broken.json").write_text(FIXTURE.read_text()[:-20])
    with pytest.raises(FixtureError, match="not JSON"):
        read_measurement(tmp_path / "broken.json")


@pytest.mark.parametrize("measured", [(1.0, 1.2), (1.2, 1.0)])
def test_worst_error_in_both_orders(measured):
    assert worst_error([1.1], measured) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert worst_error([1.3, 0.9], measured) == pytest.approx(30.0, rel=1e-12, abs=0)
    assert worst_error([0.9, 1.3], measured) == pytest.approx(30.0, rel=1e-12, abs=0)
    assert worst_error([0.7, 1.1], measured) == pytest.approx(-41.666667, rel=1e-6, abs=0)


def test_worst_error_of_nothing_fails():
    with pytest.raises(ValueError, match="no model or measured value"):
        worst_error([], [1.0])


def test_verdict_just_past_the_bound():
    row = {"gorharmonic:spiral:octagon_r_f0": "reads +15.1 % (pessimistic)"}
    assert verdict("gorharmonic:spiral:octagon_r_f0", 15.0, 15.0, {}) == "met"
    assert verdict("gorharmonic:spiral:octagon_r_f0", -15.0, 15.0, {}) == "met"
    assert verdict("gorharmonic:spiral:octagon_r_f0", 15.06, 15.0, row).startswith("missed")

    # A met bound with a row, a miss without one and a row with a stale figure all fail
    with pytest.raises(AssertionError, match="must go"):
        verdict("gorharmonic:spiral:octagon_r_f0", 14.9, 15.0, row)
    with pytest.raises(AssertionError, match="has no row"):
        verdict("gorharmonic:spiral:octagon_r_f0", 15.06, 15.0, {})
    with pytest.raises(AssertionError, match="does not state"):
        verdict("gorharmonic:spiral:octagon_r_f0", 15.2, 15.0, row)
    with pytest.raises(AssertionError, match="does not state"):
        verdict("gorharmonic:spiral:octagon_r_f0", -15.1, 15.0, row)


def test_garbled_pending_fails():
    with pytest.raises(ValueError, match="line 2 has no reason"):
        pending_rows("# heading\ngorharmonic:spiral:octagon_q\n")
    with pytest.raises(ValueError, match="line 3 repeats"):
        pending_rows("a first\n\na second\n")
    assert pending_rows("# heading\n\nkey   a reason  here\n") == {"key": "a reason  here"}


# lind of a netlist line

@pytest.mark.parametrize("space", [2.1e-6, 2.097e-6, 2.093e-6, 2.0901e-6])
def test_line_inductance_reads_the_decks_space_as_the_minimum(space):
    # The kit's LVS deck reads the PCell's 2.1 um space up to 7 nm short; within 10 nm it stands for 2.1 um
    found = spiral.line_inductance(7e-6, space, 138.206e-6, 5)
    assert found == spiral.drawn_inductance(spiral.geometry(7e-6, 2.1e-6, 138.206e-6, 5))


@pytest.mark.parametrize("space", [2.0899e-6, 2.0e-6, math.nan])
def test_line_inductance_refuses_a_space_past_the_slack(space):
    with pytest.raises(spiral.SpiralError):
        spiral.line_inductance(7e-6, space, 138.206e-6, 5)
