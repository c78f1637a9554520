# Segment sum tests

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, special

from gorharmonic import segments, spice, spiral

MU0 = 4e-7 * math.pi
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PROCESS = spiral.kit_process()
FIXTURE = ROOT / "tests" / "fixtures" / "octagon_l3_2n0.json"


def ring(radius, count=128, z=0.0, centre=(0.0, 0.0), width=1.0, thickness=1.0, reverse=False):
    """A closed polygon of `count` sides on a circle (um), counter-clockwise unless reversed."""
    angles = np.linspace(0.0, 2 * math.pi, count + 1)
    if reverse:
        angles = angles[::-1]
    points = np.column_stack([centre[0] + radius * np.cos(angles), centre[1] + radius * np.sin(angles),
                              np.full(count + 1, z)])
    return segments.polyline(points, width, thickness)


def polygon_area(radius, count):
    return 0.5 * count * radius**2 * math.sin(2 * math.pi / count) * 1e-12


def round_wire(radius):
    """Width and thickness of a square strip whose mean distance is a round wire's, e^(-1/4) r."""
    side = math.exp(-0.25) * radius / (2 * segments.RECTANGLE_GMD)
    return side, side


def maxwell(first, second, height):
    """Maxwell's mutual inductance of two coaxial circular filaments (um in, H out)."""
    m = 4 * first * second / ((first + second) ** 2 + height**2)
    k = math.sqrt(m)
    return MU0 * math.sqrt(first * second) * 1e-6 * ((2 / k - k) * special.ellipk(m) - 2 / k * special.ellipe(m))


def filament_mutual(first, second):
    """Neumann's integral of two straight filaments by plain double quadrature (points in um)."""
    a0, a1, b0, b1 = (np.asarray(point, float) for point in (*first, *second))
    span_a, span_b = a1 - a0, b1 - b0

    def kernel(t, u):
        return float(np.dot(span_a, span_b) / np.linalg.norm(a0 + u * span_a - b0 - t * span_b))

    value, _ = integrate.dblquad(kernel, 0.0, 1.0, 0.0, 1.0, epsabs=1e-14, epsrel=1e-11)
    return 1e-7 * value * 1e-6


# Closed forms

@pytest.mark.parametrize("count", [64, 128, 256])
def test_circular_loop_against_its_closed_form(count):
    # L = mu0 R (ln(8 R / a) - 7/4) for a thin round wire at DC
    width, thickness = round_wire(1.0)
    found = segments.inductance(ring(100.0, count, width=width, thickness=thickness))
    expected = MU0 * 100e-6 * (math.log(8 * 100.0 / 1.0) - 1.75)
    print(f"{count}-gon loop: {found * 1e12:.3f} pH, closed form {expected * 1e12:.3f} pH, "
          f"{(found / expected - 1) * 100:+.3f} %")
    assert found == pytest.approx(expected, rel=5e-3, abs=0)


@pytest.mark.parametrize("first, second, height", [(100.0, 80.0, 10.0), (100.0, 100.0, 50.0), (50.0, 120.0, 5.0)])
def test_coaxial_loops_against_maxwell(first, second, height):
    found = segments.mutual(ring(first), ring(second, z=height))
    expected = maxwell(first, second, height)
    print(f"coaxial {first:g} and {second:g} um, {height:g} um apart: {found * 1e12:.4f} pH, "
          f"Maxwell {expected * 1e12:.4f} pH, {(found / expected - 1) * 100:+.3f} %")
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("distance", [1000.0, 3000.0])
def test_far_coplanar_loops_against_the_dipole_limit(distance):
    # Side by side in one plane, M = -mu0 A1 A2 / (4 pi r^3), the correction of order (R / r)^2
    found = segments.mutual(ring(50.0, 64), ring(50.0, 64, centre=(distance, 0.0)))
    area = polygon_area(50.0, 64)
    expected = -MU0 * area * area / (4 * math.pi * (distance * 1e-6) ** 3)
    print(f"loops {distance:g} um apart: {found:.5e} H, dipole limit {expected:.5e} H, "
          f"{(found / expected - 1) * 100:+.3f} %")
    assert found == pytest.approx(expected, rel=8 * (50.0 / distance) ** 2, abs=0)


def test_side_by_side_loops_flip_when_one_is_mirrored():
    # Coplanar neighbours couple negatively; reversing one loop's sense turns the sign
    first = ring(50.0, 64)
    same = segments.mutual(first, ring(50.0, 64, centre=(150.0, 0.0)))
    reversed_sense = segments.mutual(first, ring(50.0, 64, centre=(150.0, 0.0), reverse=True))
    mirrored = segments.mutual(first, ring(50.0, 64).moved((150.0, 0.0, 0.0), mirror_x=True))
    print(f"side by side {same:.5e} H, reversed {reversed_sense:.5e} H, mirrored {mirrored:.5e} H")
    assert same < 0.0 < reversed_sense
    assert reversed_sense == pytest.approx(-same, rel=1e-9, abs=0)
    assert mirrored == pytest.approx(-same, rel=1e-6, abs=0)


@pytest.mark.parametrize("ends", [
    (((0, 0, 0), (10, 0, 0)), ((10, 0, 0), (15, 7, 0))),
    (((0, 0, 0), (10, 0, 0)), ((0, 0, 0), (-3, 8, 0))),
    (((0, 0, 0), (80, 0, 0)), ((90, 15, 0), (140, 65, 0))),
    (((0, 0, -5.3), (40, 0, -5.3)), ((20, -20, 0), (25, 30, 0))),
    (((0, 0, 0), (10, 0, 0)), ((15, 0, 0), (25, 0, 0))),
    (((0, 0, 0), (10, 0, 0)), ((3, 40, 0), (13, 40, 0))),
])
def test_far_filaments_against_a_double_quadrature(ends):
    # Pairs that do not meet are plain filaments; pairs that meet are softened, so only the far ones compare.
    # Unequal widths keep the strips' mean distance out of the parallel pair
    first, second = ends
    touching = any(np.allclose(a, b) for a in first for b in second)
    found = segments.mutual_matrix(segments.Segments([first[0]], [first[1]], [0.5], [0.5]),
                                   segments.Segments([second[0]], [second[1]], [0.6], [0.5]))[0, 0]
    expected = filament_mutual(first, second)
    print(f"{first} with {second}: {found:.6e} H, quadrature {expected:.6e} H")
    if touching:
        assert found == pytest.approx(expected, rel=0.1, abs=0)
    else:
        assert found == pytest.approx(expected, rel=1e-6, abs=1e-20)


def test_a_split_strip_sums_to_the_whole():
    whole = segments.inductance(segments.polyline([(0, 0, 0), (100, 0, 0)], 12.0, 3.0))
    split = segments.inductance(segments.polyline([(0, 0, 0), (30, 0, 0), (100, 0, 0)], 12.0, 3.0))
    bent = segments.inductance(segments.polyline([(0, 0, 0), (50, 0, 0), (100, 1e-3, 0)], 12.0, 3.0))
    print(f"straight strip {whole * 1e12:.4f} pH, split {split * 1e12:.4f} pH, bent by 1 nm {bent * 1e12:.4f} pH")
    assert split == pytest.approx(whole, rel=1e-12, abs=0)
    assert bent == pytest.approx(whole, rel=1e-6, abs=0)


def test_straight_strip_against_grover():
    # L = (mu0 / 2 pi) l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l] for l >> w + t, Grover's bar form
    length, width, thickness = 2000.0, 10.0, 3.0
    found = segments.inductance(segments.polyline([(0, 0, 0), (length, 0, 0)], width, thickness))
    bar = 2e-7 * length * 1e-6 * (math.log(2 * length / (width + thickness)) + 0.5
                                  + 0.2235 * (width + thickness) / length)
    print(f"2 mm strip: {found * 1e12:.3f} pH, Grover {bar * 1e12:.3f} pH")
    assert found == pytest.approx(bar, rel=2e-3, abs=0)


def strip_gmd_by_quadrature(distance, width):
    value, _ = integrate.dblquad(lambda y, x: math.log(abs(distance + y - x)), -width / 2, width / 2,
                                 -width / 2, width / 2, epsabs=1e-13, epsrel=1e-12)
    return math.exp(value / width**2)


@pytest.mark.parametrize("ratio", [1e-4, 0.049, 0.051, 0.5, 0.9])
def test_strip_mean_distance_against_a_quadrature(ratio):
    # Both sides of the switch to the series, and strips nearly touching
    found = float(segments.strip_gmd(10.0, 10.0 * ratio))
    expected = strip_gmd_by_quadrature(10.0, 10.0 * ratio)
    print(f"w/d {ratio:g}: {found:.12f} um, quadrature {expected:.12f} um")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)
    assert found < 10.0


# Pairs in both orders

def test_mutual_in_both_orders():
    first, second = ring(60.0, 48), ring(40.0, 48, z=5.0, centre=(30.0, -10.0))
    forward, backward = segments.mutual(first, second), segments.mutual(second, first)
    print(f"M(a, b) {forward:.9e} H, M(b, a) {backward:.9e} H")
    assert forward == pytest.approx(backward, rel=1e-6, abs=0)


def test_coupling_of_two_spirals_in_both_orders():
    small = spiral.geometry(8e-6, 2.1e-6, 130e-6, 4)
    large = spiral.geometry(12e-6, 2.1e-6, 200e-6, 3)
    forward = spiral.coupling(small, large, (400.0, 0.0))
    backward = spiral.coupling(large, small, (-400.0, 0.0))
    print(f"M {forward[0] * 1e12:.4f} pH, k {forward[1]:+.5f}; swapped M {backward[0] * 1e12:.4f} pH, k {backward[1]:+.5f}")
    assert forward == pytest.approx(backward, rel=1e-6, abs=0)
    assert forward[0] < 0.0


def test_coupling_of_neighbouring_spirals_flips_when_one_is_mirrored():
    shape = spiral.geometry(10e-6, 2.1e-6, 160e-6, 3)
    beside = spiral.coupling(shape, shape, (300.0, 0.0))
    flipped = spiral.coupling(shape, shape, (300.0, 0.0), mirror_x=True)
    print(f"k beside {beside[1]:+.5f}, with the second mirrored {flipped[1]:+.5f}")
    assert beside[1] < 0.0 < flipped[1]
    assert flipped[1] == pytest.approx(-beside[1], rel=0.05, abs=0)


# Bad input

@pytest.mark.parametrize("arguments, message", [
    (([(0, 0, 0)], [(1, 0)], [1.0], [1.0]), "three coordinates"),
    (([(0, 0, 0)], [(1, 0, 0)], [1.0, 2.0], [1.0]), "one width and one thickness"),
    (([(0, 0, 0)], [(1, 0, math.nan)], [1.0], [1.0]), "finite"),
    (([(0, 0, 0)], [(1, 0, 0)], [0.0], [1.0]), "above zero"),
    (([(0, 0, 0)], [(0, 0, 0)], [1.0], [1.0]), "shorter than"),
    (([], [], [], []), "three coordinates"),
])
def test_garbled_segments_fail(arguments, message):
    with pytest.raises(segments.SegmentError, match=message):
        segments.Segments(*arguments)


def test_short_polyline_fails():
    with pytest.raises(segments.SegmentError, match="two or more points"):
        segments.polyline([(0, 0, 0)], 1.0, 1.0)
    with pytest.raises(segments.SegmentError, match="nothing to join"):
        segments.joined()


@pytest.mark.parametrize("arguments", [(12e-6, 3e-6, 10e-6, 2), (12e-6, 3e-6, 200e-6, 0), ("12u", 3e-6, 200e-6, 2)])
def test_spiral_the_pcell_cannot_draw_has_no_inductance(arguments):
    with pytest.raises(spiral.SpiralError):
        spiral.drawn_inductance(spiral.geometry(*arguments))


# The drawn path

def test_tm1_depth_from_the_process_description():
    # TopMetal1 2.0 um at the foot of its oxide, TopMetal2 3.0 um on top of it
    text = (spice.kit_root() / spiral.ITF).read_text()
    layers = {name: (kind, fields) for kind, name, fields, _ in spiral.read_itf(text)}
    oxide = float(layers["oxTopMetal1"][1]["THICKNESS"])
    tm1, tm2 = float(layers["TopMetal1"][1]["THICKNESS"]), float(layers["TopMetal2"][1]["THICKNESS"])
    assert (tm1, tm2) == (spiral.TM1_THICKNESS, spiral.TM2_THICKNESS)
    assert spiral.TM1_DEPTH == pytest.approx(oxide - tm1 / 2 + tm2 / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("turns", [1, 2, 3, 4, 5, 6])
def test_centre_lines_follow_the_drawn_extent(turns):
    width, space = 8.0, 2.1
    shape = spiral.geometry(width * 1e-6, space * 1e-6, (spiral.minimum_inner(width, space, turns) + 40) * 1e-6, turns)
    path = spiral.drawn_segments(shape)
    upper = path.starts[:, 2] == 0.0
    xs = np.concatenate([path.starts[upper, 0], path.ends[upper, 0]])
    tm2 = path.lengths[upper].sum()
    tm1 = path.lengths[~upper].sum()
    print(f"{turns} turns: outer {2 * xs.max() + width:.3f} um (model {shape.outer:.3f}), TopMetal2 {tm2:.1f} um "
          f"(resistance model {shape.tm2_length:.1f}), TopMetal1 {tm1:.1f} um (model {shape.tm1_length:.1f})")

    # The path is continuous from LA to LB, both pins at y = -1
    gaps = np.linalg.norm(path.starts[1:, :2] - path.ends[:-1, :2], axis=1)
    assert np.all(gaps < 1e-9)
    assert path.starts[0, 1] == -1.0 and path.ends[-1, 1] == -1.0
    assert path.starts[0, 0] == pytest.approx(-path.ends[-1, 0], abs=1e-9)

    # The outermost vertical side reaches the drawn outer diameter
    assert 2 * xs.max() + width == pytest.approx(shape.outer, abs=0.02)


@pytest.mark.parametrize("role", ["L1", "L2", "L3", "LM"])
def test_centre_lines_against_the_drawn_cell(role):
    # The built cell's TopMetal2 and TopMetal1 areas against the path's lengths times the width
    record = BUILD / "sizing" / "classf_driver.json"
    gds = BUILD / "gds" / f"spiral_{role.lower()}.gds"
    assert record.exists() and gds.exists(), "run make layout first"
    geometry = json.loads(record.read_text())["spirals"][role]
    shape = spiral.geometry(geometry["w_m"], geometry["s_m"], geometry["d_m"], geometry["nr_r"])
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "measure_spiral.py"), "-rd", f"gds={gds}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    measured = json.loads(result.stdout.strip().splitlines()[-1])
    path = spiral.drawn_segments(shape)
    upper = path.starts[:, 2] == 0.0
    tm2 = path.lengths[upper].sum() * shape.width
    tm1 = path.lengths[~upper].sum() * shape.width
    # The path runs each TopMetal1 crossing between the turns' ends, not out to its vias one width
    # further, and stops the leads half a width short of their drawn end
    landings = shape.width**2 * (2 * (shape.turns - 1) + 1)
    print(f"{role}: TopMetal2 {measured['tm2_area_um2']:.0f} um2 drawn, {tm2:.0f} um2 by the path; "
          f"TopMetal1 {measured['tm1_area_um2']:.0f} um2 drawn, {tm1:.0f} um2 by the path and {landings:.0f} um2 "
          "of via landings")
    assert tm2 == pytest.approx(measured["tm2_area_um2"], rel=0.02, abs=0)
    assert tm1 + landings == pytest.approx(measured["tm1_area_um2"], rel=0.05, abs=0)


# The measured octagon

def test_octagon_inductance_within_five_percent():
    data = json.loads(FIXTURE.read_text())
    shape = data["geometry"]
    octagon = spiral.geometry(shape["width_um"] * 1e-6, shape["space_um"] * 1e-6, shape["inner_diameter_um"] * 1e-6,
                              shape["turns"])
    lumped = spiral.model(octagon, PROCESS, data["frequency_hz"])
    frequency = data["frequency_hz"]
    found = lumped.impedance(frequency, ends=False).imag / (2 * math.pi * frequency)
    measured = [value * 1e-9 for value in data["series_inductance_nh"]]
    errors = [(found / value - 1) * 100 for value in measured]
    sheet = [(spiral.sheet_inductance(octagon) / value - 1) * 100 for value in measured]
    print(f"octagon at {frequency / 1e9:g} GHz: segment sums {found * 1e9:.4f} nH ({min(errors):+.2f} % to "
          f"{max(errors):+.2f} %), DC {lumped.inductance * 1e9:.4f} nH; current sheet at DC "
          f"{spiral.sheet_inductance(octagon) * 1e9:.4f} nH ({min(sheet):+.2f} % to {max(sheet):+.2f} %)")
    assert max(abs(error) for error in errors) <= 5.0
