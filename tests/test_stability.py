# Stability figures and bench

import cmath
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from gorharmonic import device, spice, stability, tran

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "classf_driver" / "classf_driver.spice"
RECORD = ROOT / "build" / "sizing" / "classf_driver.json"
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
MODEL = ROOT / "src" / "gorharmonic" / "models" / "inductor.spice"
Z0 = 50.0
FIGURES = ("mu_min", "mu_min_ghz", "mu_min_gate_v", "mu_min_vdd_pa_v", "k_at_mu_min", "delta_at_mu_min", "mu_dip_min",
           "mu_dip_ghz", "mu_dip_gate_v", "mu_dip_vdd_pa_v", "k_at_mu_dip", "k_min", "k_min_ghz", "k_min_gate_v", "delta_max",
           "s21_max_db", "mu_f0_min", "drain_min_ua", "drain_max_ua")


def load_bench():
    spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def matrix(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def hand(s11, s12, s21, s22):
    """K, |Delta| and mu written out from their definitions."""
    determinant = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - determinant * s11.conjugate()) + abs(s12 * s21))
    return k, abs(determinant), mu


def figures(s):
    return stability.rollett_k(s)[0], stability.delta(s)[0], stability.mu(s)[0]


# Hand cases

def test_matched_pad():
    # A 6 dB pad: K = (1 + 1/16) / (2 / 4), Delta = -1/4, mu = 1 / (0 + 1/4)
    k, delta, mu = figures(matrix(0, 0.5, 0.5, 0))
    print(f"6 dB pad: K {k:.6g}, |Delta| {delta:.6g}, mu {mu:.6g}")
    assert k == pytest.approx(2.125, rel=1e-12)
    assert delta == pytest.approx(0.25, rel=1e-12)
    assert mu == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("angle", [0.0, 0.7, -2.9])
def test_lossless_line_sits_on_the_boundary(angle):
    through = cmath.exp(-1j * angle)
    k, delta, mu = figures(matrix(0, through, through, 0))
    print(f"matched line of {angle} rad: K {k:.12g}, |Delta| {delta:.12g}, mu {mu:.12g}")
    assert k == pytest.approx(1.0, abs=1e-12)
    assert delta == pytest.approx(1.0, abs=1e-12)
    assert mu == pytest.approx(1.0, abs=1e-12)


def test_unequal_transfer_by_hand():
    # Delta = 0.1 - 0.2 = -0.1, K = (1 - 0.25 - 0.04 + 0.01) / 0.4, mu = 0.75 / (|0.2 + 0.05| + 0.2)
    s = matrix(0.5, 0.1, 2.0, 0.2)
    k, delta, mu = figures(s)
    print(f"S11 0.5, S12 0.1, S21 2, S22 0.2: K {k:.6g}, |Delta| {delta:.6g}, mu {mu:.6g}")
    assert k == pytest.approx(1.8, rel=1e-12)
    assert delta == pytest.approx(0.1, rel=1e-12)
    assert mu == pytest.approx(5 / 3, rel=1e-12)

    # Check that the hand values reject the usual slips
    assert abs(k - 0.72 / 0.2) > 1 and abs(delta - 0.3) > 0.1
    assert abs(mu - 0.75 / (0.25 + 0.4)) > 0.1


def test_mu_reads_s11_not_s22():
    # Swapping the ports puts S22 in the numerator: 0.96 / (|0.5 + 0.02| + 0.2)
    s = matrix(0.5, 0.1, 2.0, 0.2)
    swapped = matrix(0.2, 2.0, 0.1, 0.5)
    print(f"mu {stability.mu(s)[0]:.6g}, ports swapped {stability.mu(swapped)[0]:.6g}")
    assert stability.mu(swapped)[0] == pytest.approx(4 / 3, rel=1e-12)
    assert abs(stability.mu(s)[0] - stability.mu(swapped)[0]) > 0.3

    # Check that K and |Delta| do not depend on the port order
    assert stability.rollett_k(swapped)[0] == pytest.approx(stability.rollett_k(s)[0], rel=1e-12)
    assert stability.delta(swapped)[0] == pytest.approx(stability.delta(s)[0], rel=1e-12)


def test_reflection_gain_gives_negative_figures():
    # Delta = 0.36 - 0.1, K = (1 - 1.44 - 0.09 + 0.0676) / 0.2, mu = -0.44 / (|0.3 - 0.312| + 0.1)
    k, delta, mu = figures(matrix(1.2, 0.1, 1.0, 0.3))
    print(f"|S11| 1.2: K {k:.6g}, |Delta| {delta:.6g}, mu {mu:.6g}")
    assert k == pytest.approx(-2.312, rel=1e-12)
    assert delta == pytest.approx(0.26, rel=1e-12)
    assert mu == pytest.approx(-0.44 / 0.112, rel=1e-12)


def test_complex_case_against_the_definitions():
    s11, s12 = cmath.rect(0.6, math.radians(-150)), cmath.rect(0.05, math.radians(30))
    s21, s22 = cmath.rect(4.0, math.radians(80)), cmath.rect(0.5, math.radians(-40))
    k, delta, mu = figures(matrix(s11, s12, s21, s22))
    expected = hand(s11, s12, s21, s22)
    print(f"amplifier case: K {k:.6g}, |Delta| {delta:.6g}, mu {mu:.6g}, by hand {expected}")
    assert (k, delta, mu) == pytest.approx(expected, rel=1e-12)

    # Check that the conjugate and the port order matter here
    determinant = s11 * s22 - s12 * s21
    assert abs(mu - (1 - abs(s11) ** 2) / (abs(s22 - determinant * s11) + abs(s12 * s21))) > 0.01
    assert abs(mu - (1 - abs(s22) ** 2) / (abs(s11 - determinant * s22.conjugate()) + abs(s12 * s21))) > 0.01


def test_sweep_and_network_agree():
    rng = np.random.default_rng(20240611)
    s = 0.4 * (rng.standard_normal((7, 2, 2)) + 1j * rng.standard_normal((7, 2, 2)))
    network = skrf.Network(s=s, f=np.linspace(1e9, 7e9, 7), f_unit="Hz")
    for name in ("rollett_k", "delta", "mu"):
        function = getattr(stability, name)
        assert function(network) == pytest.approx(function(s), rel=1e-15)
    expected = np.array([hand(*sample.ravel()) for sample in s])
    print(f"seven random two-ports: mu from {np.min(expected[:, 2]):.4g} to {np.max(expected[:, 2]):.4g}")
    assert stability.rollett_k(s) == pytest.approx(expected[:, 0], rel=1e-12)
    assert stability.delta(s) == pytest.approx(expected[:, 1], rel=1e-12)
    assert stability.mu(s) == pytest.approx(expected[:, 2], rel=1e-12)


# Refused input

@pytest.mark.parametrize("s, message", [
    (np.full((3, 2, 2), 0.1 + 0j), None),
    (np.zeros((0, 2, 2)), "shape"),
    (np.zeros((4, 3, 3)), "shape"),
    (np.zeros(4), "shape"),
    (np.zeros((2, 2, 2, 2)), "shape"),
    ([["a", "b"], ["c", "d"]], "not numbers"),
])
def test_shape(s, message):
    print(f"S-parameters of shape {np.shape(s)}")
    if message is None:
        assert stability.two_port(s).shape == (3, 2, 2)
    else:
        with pytest.raises(stability.StabilityError, match=message):
            stability.two_port(s)


@pytest.mark.parametrize("bad", [math.nan, math.inf, complex(0, math.nan)])
@pytest.mark.parametrize("name", ["rollett_k", "delta", "mu"])
def test_non_finite_input_fails(name, bad):
    s = np.tile(matrix(0, 0.5, 0.5, 0), (3, 1, 1))
    s[1, 1, 1] = bad
    print(f"{name} with S22 = {bad} at one of three frequencies")
    with pytest.raises(stability.StabilityError, match="not finite"):
        getattr(stability, name)(s)


def test_three_port_network_fails():
    network = skrf.Network(s=np.zeros((2, 3, 3)), f=[1e9, 2e9], f_unit="Hz")
    with pytest.raises(stability.StabilityError, match="shape"):
        stability.mu(network)


def test_k_without_feedback_fails():
    print("unilateral two-port: K is undefined, mu is 1 / |S22|")
    with pytest.raises(stability.StabilityError, match="S12 S21 is zero"):
        stability.rollett_k(matrix(0.3, 0, 2.0, 0.5))
    assert stability.mu(matrix(0.3, 0, 2.0, 0.5))[0] == pytest.approx(2.0, rel=1e-12)


def test_mu_without_a_denominator_fails():
    with pytest.raises(stability.StabilityError, match="denominator is zero"):
        stability.mu(matrix(1.0, 0, 0, 0))


# Two AC runs

def port_voltages(z, drive):
    """Port voltages of a Z-matrix two-port with EMF 2 V behind Z0 on the driven port and Z0 on the other."""
    emf = np.zeros(2, dtype=complex)
    emf[drive] = 2.0
    # Solve V = Z I with I = (emf - V) / Z0 at both ports
    current = np.linalg.solve(z + Z0 * np.eye(2), emf)
    return z @ current


def test_port_voltages_against_scikit_rf():
    z = np.array([[80 - 30j, 5 + 2j], [-400 + 150j, 120 + 60j]])
    found = stability.from_port_voltages(port_voltages(z, 0), port_voltages(z, 1))
    expected = skrf.network.z2s(z[np.newaxis], z0=Z0)
    print(f"S from two runs {np.round(found[0], 6).tolist()}")
    assert np.max(np.abs(found - expected)) < 1e-12
    assert abs(found[0, 0, 1] - found[0, 1, 0]) > 1


def test_port_voltages_of_a_series_resistor():
    # S11 = R / (R + 2 Z0) and S21 = 2 Z0 / (R + 2 Z0)
    resistor = 100.0
    v1, v2 = 2 * (resistor + Z0) / (resistor + 2 * Z0), 2 * Z0 / (resistor + 2 * Z0)
    found = stability.from_port_voltages((v1, v2), (v2, v1))[0]
    assert found == pytest.approx(matrix(0.5, 0.5, 0.5, 0.5), abs=1e-15)


@pytest.mark.parametrize("first, second, emf, message", [
    ((1, 0.5), (0.5, 1), 0.0, "EMF"),
    ((1, 0.5), (0.5, 1), math.nan, "EMF"),
    (([1, 1], [0.5, 0.5]), ([0.5], [1]), 2.0, "length"),
    ((1, math.nan), (0.5, 1), 2.0, "not finite"),
    ((1, "x"), (0.5, 1), 2.0, "not two pairs"),
])
def test_bad_port_voltages_fail(first, second, emf, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.from_port_voltages(first, second, emf)


# Table from ngspice

HEADER = " frequency  S_1_1  S_1_1  S_1_2  S_1_2  S_2_1  S_2_1  S_2_2  S_2_2\n"


def block(frequencies, offset=0.0):
    rows = [HEADER]
    for number, frequency in enumerate(frequencies):
        values = [frequency, 0.1 + offset, -0.2, 0.01, 0.02, 1.5 + number, -0.5, 0.3, 0.4]
        rows.append(" ".join(f"{value:.15e}" for value in values) + "\n")
    return "".join(rows)


def test_read_sweeps():
    frequencies = [1e8, 1e9, 1e10]
    frequency, s = stability.read_sweeps(block(frequencies) + block(frequencies, 0.5), 2)
    print(f"two sweeps of {len(frequency)} frequencies")
    assert frequency.tolist() == frequencies
    assert s.shape == (2, 3, 2, 2)
    assert s[1, 2].tolist() == [[0.6 - 0.2j, 0.01 + 0.02j], [3.5 - 0.5j, 0.3 + 0.4j]]


@pytest.mark.parametrize("text, count, message", [
    ("", 1, "0 sweeps, not 1"),
    (block([1e8, 1e9]), 2, "1 sweeps, not 2"),
    (block([1e8, 1e9]) + block([1e8, 1e9]), 1, "2 sweeps, not 1"),
    (block([1e8, 1e9]).replace("S_2_2  S_2_2", "S_2_2"), 1, "heads"),
    (block([1e8, 1e9]).replace("S_1_2  S_1_2  S_2_1", "S_2_1  S_2_1  S_1_2"), 1, "heads"),
    ("1e8 0 0 0 0 0 0 0 0\n" + block([1e8, 1e9]), 1, "before any header"),
    (block([1e8, 1e9]).replace("1.000000000000000e+09", "1.000000000000000e+09 7"), 1, "10 columns"),
    (block([1e8, 1e9]).replace("1.000000000000000e+09", "garbled"), 1, "not numeric"),
    (block([1e8, 1e9]).replace("3.000000000000000e-01", "nan", 1), 1, "not finite"),
    (block([1e8]), 1, "fewer than two"),
    (block([1e9, 1e8]), 1, "do not rise"),
    (block([1e8, 1e9]) + block([1e8, 1.01e9]), 2, "another frequency grid"),
    (block([1e8, 1e9]) + block([1e8, 1e9, 1e10]), 2, "another frequency grid"),
])
def test_bad_table_fails(text, count, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.read_sweeps(text, count)


def test_read_points():
    output = "Note: something\npoint 1 0.45 0.449999 0.000148084\npoint 2 0.5 0.5 3.5e-4\n"
    assert stability.read_points(output, 2) == [(1, 0.45, 0.449999, 0.000148084), (2, 0.5, 0.5, 3.5e-4)]


@pytest.mark.parametrize("output, message", [
    ("point 1 0.45 0.45 1e-4\n", "1 operating points, not 2"),
    ("point 1 0.45 0.45 1e-4\npoint 2 0.5 0.5\n", "cannot read"),
    ("point 1 0.45 0.45 1e-4\npoint 2 0.5 nan 1e-4\n", "cannot read"),
    ("point 1 0.45 0.45 1e-4\npoint 2 0.5 0.5 1e999\n", "not finite"),
])
def test_bad_points_fail(output, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.read_points(output, 2)


# Forced gate level

SMALL = """* small driver
.SUBCKT classf_core
+ RF_IN DRAIN VDD EN VSS
xmain
+ DRAIN gate VSS VSS
+ sg13_lv_nmos
+ w='55.4u' l='0.13u' ng='20' m='1'
xreplica
+ bias bias VSS VSS
+ sg13_lv_nmos
+ w='2.77u' l='0.13u' ng='1' m='1'
.ENDS

.SUBCKT classf_driver
+ RF_IN RF_OUT VDD_PA VDD EN VSS
xcore
+ RF_IN DRAIN VDD EN VSS
+ classf_core
.ENDS
"""


def test_force_gate_adds_one_line():
    text = stability.force_gate(SMALL, 0.65)
    added = [line for line in text.splitlines() if line not in SMALL.splitlines()]
    print(f"added {added}")
    assert added == ["Vforce bias VSS dc 0.65"]
    lines = text.splitlines()
    place = SMALL.splitlines().index(".ENDS")
    assert lines.index("Vforce bias VSS dc 0.65") == place
    assert lines[:place] + lines[place + 1:] == SMALL.splitlines()


def test_force_gate_keeps_crlf_endings():
    text = stability.force_gate(SMALL.replace("\n", "\r\n"), 0.5)
    assert "Vforce bias VSS dc 0.5\r\n.ENDS\r\n" in text
    assert text.replace("Vforce bias VSS dc 0.5\r\n", "") == SMALL.replace("\n", "\r\n")


@pytest.mark.parametrize("netlist, level, message", [
    (SMALL.replace("classf_core", "classf_other"), 0.65, "no subcircuit classf_core"),
    (SMALL.replace("bias bias", "vb vb"), 0.65, "no node bias"),
    (SMALL.replace("VSS", "GND"), 0.65, "no node VSS"),
    (SMALL.replace("xreplica", "Vforce"), 0.65, "already holds"),
    (SMALL + SMALL, 0.65, "defined 2 times"),
    (SMALL.replace(".ENDS\n\n.SUBCKT classf_driver", "\n.SUBCKT classf_driver"), 0.65, "nested"),
    (SMALL.rsplit(".ENDS", 1)[0].replace(".SUBCKT classf_driver", ".ENDS\n.SUBCKT classf_core"), 0.65, "no .ends"),
    (SMALL, math.nan, "not a gate level"),
    (SMALL, "0.65", "not a gate level"),
])
def test_force_gate_fails(netlist, level, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.force_gate(netlist, level)


def test_force_gate_holds_the_gate(tmp_path):
    netlist = tmp_path / "forced.spice"
    netlist.write_text(stability.force_gate(NETLIST.read_text(), 0.6))
    deck = tmp_path / "op.sp"
    deck.write_text(f"""* forced gate
{spice.corner_header(params={"rsh_tm2": 0.011, "rsh_tm1": 0.018})}.include {MODEL}
.include {netlist}
Vvddpa vdd_pa 0 dc 0.5
Vvdd vdd 0 dc 1.2
Ven en 0 dc 1.2
xdut 0 0 vdd_pa vdd en 0 classf_driver
.control
op
print v(xdut.xcore.gate)
.endc
.end
""")
    gate = device.parse_printed(spice.run(deck, tmp_path))["v(xdut.xcore.gate)"]
    print(f"gate at {gate:.6g} V with 0.6 V forced")
    assert gate == pytest.approx(0.6, abs=1e-3)


# Bench analysis

def pad_sweeps(count, frequency, reflection=0.3):
    """A 6 dB pad with S11 peaking mid-sweep, so mu dips to (1 - r^2) / (0.25 r + 0.25) there."""
    s = np.tile(matrix(0, 0.5, 0.5, 0), (count, len(frequency), 1, 1))
    middle = len(frequency) // 2
    s[:, :, 0, 0] = reflection * np.exp(-((np.arange(len(frequency)) - middle) / 8) ** 2)
    return s


def points(settings, shift=0.0):
    return [(setting, level, level + shift, 1e-4) for setting in range(1, len(settings) + 1)
            for level in bench.LEVELS]


SETTINGS = [(0.475, 1.14), (0.525, 1.26)]
GRID = np.geomspace(bench.START_HZ, bench.STOP_HZ, 50)


def test_analyse_locates_the_least_mu():
    # Raise S11 to 0.5 at one point: Delta = -0.25, mu = 0.75 / (0.125 + 0.25), K = 0.8125 / 0.5
    s = pad_sweeps(18, GRID)
    s[12, 10, 0, 0] = 0.5
    found = bench.analyse(GRID, s, points(SETTINGS), SETTINGS, 2.44e9)
    print(f"least mu {found['mu_min']:.6g} at {found['mu_min_ghz']:.4g} GHz, {found['mu_min_gate_v']} V gate")
    assert found["mu_min"] == pytest.approx(2.0, rel=1e-12)
    assert found["mu_min_ghz"] == pytest.approx(GRID[10] / 1e9, rel=1e-12)
    assert found["mu_min_gate_v"] == pytest.approx(bench.LEVELS[3])
    assert found["mu_min_vdd_pa_v"] == pytest.approx(0.525)
    assert found["k_at_mu_min"] == pytest.approx(1.625, rel=1e-12)
    assert found["delta_at_mu_min"] == pytest.approx(0.25, rel=1e-12)
    assert (found["mu_dip_min"], found["mu_dip_ghz"]) == pytest.approx((2.0, GRID[10] / 1e9), rel=1e-12)
    assert (found["mu_dip_gate_v"], found["mu_dip_vdd_pa_v"]) == pytest.approx((bench.LEVELS[3], 0.525))

    # Check mu at the grid point nearest f0, on the flank of the mid-sweep dip
    nearest = int(np.argmin(np.abs(GRID - 2.44e9)))
    assert found["mu_f0_min"] == pytest.approx(stability.mu(s[0])[nearest], rel=1e-12)


def test_dip_apart_from_the_sweep_end():
    # Put the least mu at the first point, below the mid-sweep dip of 0.91 / 0.325
    s = pad_sweeps(18, GRID)
    s[:, 0, 0, 0] = 0.5
    found = bench.analyse(GRID, s, points(SETTINGS), SETTINGS, 2.44e9)
    print(f"least mu {found['mu_min']:.6g} at {found['mu_min_ghz']:.4g} GHz, least dip {found['mu_dip_min']:.6g} "
          f"at {found['mu_dip_ghz']:.4g} GHz")
    assert found["mu_min"] == pytest.approx(2.0, rel=1e-12)
    assert found["mu_min_ghz"] == pytest.approx(GRID[0] / 1e9, rel=1e-12)
    assert found["mu_dip_min"] == pytest.approx(0.91 / 0.325, rel=1e-12)
    assert found["mu_dip_ghz"] == pytest.approx(GRID[25] / 1e9, rel=1e-12)
    assert found["k_at_mu_dip"] == pytest.approx((1 - 0.09 + 0.0625) / 0.5, rel=1e-12)


def test_no_dip_fails():
    with pytest.raises(stability.StabilityError, match="no dip"):
        bench.analyse(GRID, pad_sweeps(18, GRID, reflection=0.0), points(SETTINGS), SETTINGS, 2.44e9)


@pytest.mark.parametrize("shift, fails", [(0.9e-3, False), (-0.9e-3, False), (1.1e-3, True), (-1.1e-3, True)])
def test_gate_tolerance(shift, fails):
    print(f"gate {shift * 1e3:+.1f} mV from the forced level")
    arguments = (GRID, pad_sweeps(18, GRID), points(SETTINGS, shift), SETTINGS, 2.44e9)
    if fails:
        with pytest.raises(stability.StabilityError, match="the gate sits at"):
            bench.analyse(*arguments)
    else:
        assert bench.analyse(*arguments)["mu_min"] > 2


def test_points_out_of_order_fail():
    found = points(SETTINGS)
    found[0], found[1] = found[1], found[0]
    with pytest.raises(stability.StabilityError, match="was due"):
        bench.analyse(GRID, pad_sweeps(18, GRID), found, SETTINGS, 2.44e9)


def test_missing_sweep_fails():
    with pytest.raises(stability.StabilityError, match="17 sweeps, not 18"):
        bench.analyse(GRID, pad_sweeps(17, GRID), points(SETTINGS), SETTINGS, 2.44e9)


@pytest.mark.parametrize("grid", [GRID[1:], GRID[:-1]])
def test_short_sweep_fails(grid):
    with pytest.raises(stability.StabilityError, match="the sweep covers"):
        bench.analyse(grid, pad_sweeps(18, grid), points(SETTINGS), SETTINGS, 2.44e9)


@pytest.mark.parametrize("per_decade", [10, 175, 400])
def test_sweep_reaches_the_stop(per_decade):
    stop = bench.sweep_stop(per_decade=per_decade)
    print(f"{per_decade} per decade stop at {stop / 1e9:.6g} GHz")
    assert bench.STOP_HZ <= stop < bench.STOP_HZ * 10 ** (1 / per_decade)


# Bench on the whole driver

def corner_header(folder, name="tt"):
    corner = next(corner for corner in device.locked_corners(LIMITS) if corner.name == name)
    path = folder / f"{name}.spice"
    path.write_text(spice.corner_header(corner.process, corner.res, corner.cap, corner.temp, corner.vdd,
                                        dict(corner.params)) + f".include {MODEL}\n")
    return path


def run_bench(folder, netlist=NETLIST, header=None):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "benches/stability.py", "--header", str(header or corner_header(folder)),
               "--netlist", str(netlist), "--dir", str(folder / "run"), "--record", str(RECORD)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    assert NETLIST.exists(), "run make netlist first"
    folder = tmp_path_factory.mktemp("stability_tt")
    print("stability bench at tt")
    result = run_bench(folder)
    assert result.returncode == 0, result.stderr
    return folder, device.parse_printed(result.stdout)


def test_bench_figures_at_tt(typical):
    _, found = typical
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    assert set(FIGURES) <= set(found)
    assert all(math.isfinite(found[name]) for name in FIGURES)
    assert found["mu_min"] > 0
    for name in ("mu_min_gate_v", "mu_dip_gate_v", "k_min_gate_v"):
        assert found[name] in bench.LEVELS, name
    for name in ("mu_min_ghz", "mu_dip_ghz", "k_min_ghz"):
        assert 0.1 <= found[name] <= 20.2, name


def ac_deck(folder, header, frequency, vdd_pa, vdd, level, drive):
    emf = [0.0, 0.0]
    emf[drive] = 2.0
    path = folder / f"ac{drive + 1}.sp"
    path.write_text(f"""* two-port by AC, port {drive + 1} driven
.include {header}
.include {folder / "run" / "forced.spice"}
Vvddpa vdd_pa_ideal 0 dc {vdd_pa:.9g}
Lvddpa vdd_pa_ideal vdd_pa_bond {bench.BOND_H}
Rvddpa vdd_pa_bond vdd_pa {bench.BOND_OHM}
Vvdd vdd_ideal 0 dc {vdd:.9g}
Lvdd vdd_ideal vdd_bond {bench.BOND_H}
Rvdd vdd_bond vdd {bench.BOND_OHM}
Ven en 0 dc {vdd:.9g}
Vemf1 emf1 0 dc 0 ac {emf[0]}
Rsource1 emf1 rf_in {Z0}
Vemf2 emf2 0 dc 0 ac {emf[1]}
Rsource2 emf2 rf_out {Z0}
xdut rf_in rf_out vdd_pa vdd en 0 classf_driver
.control
set num_threads=1
set wr_singlescale
set numdgt=15
alter @v.xdut.xcore.vforce[dc] = {level}
op
let force_v = 2 * {level} - v(xdut.xcore.gate)
alter @v.xdut.xcore.vforce[dc] = $&force_v
ac lin 1 {frequency:.15e} {frequency:.15e}
wrdata ac{drive + 1}.dat v(rf_in) v(rf_out)
.endc
.end
""")
    spice.run(path, folder)
    words = [float(word) for word in (folder / f"ac{drive + 1}.dat").read_text().split()]
    assert len(words) == 5 and words[0] == pytest.approx(frequency, rel=1e-12)
    return complex(words[1], words[2]), complex(words[3], words[4])


def test_sp_against_two_ac_runs(typical):
    folder, _ = typical
    settings = bench.supplies(tran.read_record(RECORD, ("supply_v", "f0_hz")), 1.2)
    frequency, s = stability.read_sweeps((folder / "run" / bench.TABLE).read_text(), 18)
    setting, level = 1, 0.65
    sweep = setting * len(bench.LEVELS) + bench.LEVELS.index(level)
    point = int(np.argmin(np.abs(frequency - 2.44e9)))

    # Drive each port in turn and compare with the sp sweep
    header = folder / "tt.spice"
    first = ac_deck(folder, header, frequency[point], *settings[setting], level, 0)
    second = ac_deck(folder, header, frequency[point], *settings[setting], level, 1)
    found = stability.from_port_voltages(first, second)[0]
    error = np.max(np.abs(found - s[sweep, point]))
    print(f"at {frequency[point] / 1e9:.4f} GHz, {level} V gate: sp {np.round(s[sweep, point], 5).tolist()}, "
          f"largest difference from two AC runs {error:.3g}")
    assert error < 1e-6


def test_bench_fails_without_the_core(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace(".SUBCKT classf_core", ".SUBCKT classf_other"))
    result = run_bench(tmp_path, netlist=broken)
    print(result.stderr.strip())
    assert result.returncode != 0 and "no subcircuit classf_core" in result.stderr


def test_bench_fails_when_ngspice_fails(tmp_path):
    header = tmp_path / "garbled.spice"
    header.write_text(".lib /no/such/models.lib mos_tt\n")
    result = run_bench(tmp_path, header=header)
    print(result.stderr.strip()[-300:])
    assert result.returncode != 0 and "stability: ngspice" in result.stderr


# Forced gate levels follow the record's gate peak

@pytest.mark.parametrize("peak, last", [(0.85, 0.85), (0.851, 0.9), (0.88, 0.9), (0.9, 0.9), (0.5, 0.5)])
def test_levels_reach_the_gate_peak(peak, last):
    levels = bench.levels_for({"device": {"gate_peak_v": peak}})
    print(f"gate peak {peak} V: levels {levels}")
    assert levels[0] == 0.45 and levels[-1] == last
    assert all(second - first == pytest.approx(0.05, abs=1e-12) for first, second in zip(levels, levels[1:]))


def test_levels_of_the_plan_at_0_85():
    assert bench.levels_for({"device": {"gate_peak_v": 0.85}}) == bench.LEVELS


@pytest.mark.parametrize("record", [{}, {"device": {}}, {"device": {"gate_peak_v": "0.85"}},
                                    {"device": {"gate_peak_v": math.nan}}, {"device": {"gate_peak_v": 0.45}}])
def test_levels_refuse_a_garbled_peak(record):
    with pytest.raises(stability.StabilityError):
        bench.levels_for(record)
