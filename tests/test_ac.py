# AC check tests

import math

import pytest

from gorharmonic import ac, lindcheck, network, spice, spiral

F0 = 2.44e9
R_LOAD = 550.0
NODES = network.Nodes(drain=190e-15, block1=50e-15, tank=50e-15, overlap=3e-15, load=50e-15, output=50e-15)
PRINTED = """No. of Data Rows : 1
z1_re = 5.500000000000e+02
z1_im = -3.47736885583e-10
z2_re = 2.165308309164e-26
z2_im = 8.226571307247e-12
z3_re = 1.849747107451e-01
z3_im = -4.05258612925e+14
"""


def terminations(first, second, third):
    return network.Terminations(complex(first), complex(second), complex(third))


@pytest.mark.parametrize("form", network.FORMS)
def test_ideal_forms_in_ngspice_and_scikit_rf(form, tmp_path):
    _, elements = network.ideal_network(form, F0, 300e-15, 100e-15, R_LOAD)
    print(f"ngspice: {form} form on ideal elements")
    found = ac.ngspice_terminations(elements, F0, tmp_path, name=form)
    second = ac.skrf_terminations(elements, F0)
    print(f"{form}: Z(f0) {found.fundamental:.6g}, |Z(2f0)| {abs(found.second):.3g}, |Z(3f0)| {abs(found.third):.3g}")

    # Short, open and real load at the current-generator plane
    assert abs(found.second) < 0.01 * R_LOAD
    assert abs(found.third) > 100 * R_LOAD
    assert abs(found.fundamental - R_LOAD) < 0.01 * R_LOAD
    assert abs(network.phase(found.fundamental)) < 1.0
    assert ac.compare(found, second, R_LOAD) < ac.AGREEMENT_LIMIT


def test_resolved_network_in_ngspice(tmp_path):
    sized = network.resolve(F0, 300e-15, 100e-15, R_LOAD, 24e-15, NODES, q=15.0)
    print("ngspice: re-solved network with Q = 15 spirals")
    found = ac.ngspice_terminations(sized.elements, F0, tmp_path)
    own = network.terminations(sized.elements, F0)
    print(f"sized: Z(f0) {found.fundamental:.6g}, Z(2f0) {found.second:.4g}, Z(3f0) {found.third:.5g}")
    assert ac.compare(found, own, R_LOAD) < 1e-6
    assert ac.compare(found, ac.skrf_terminations(sized.elements, F0), R_LOAD) < ac.AGREEMENT_LIMIT


def test_deck_lines():
    _, elements = network.ideal_network("drain-fed", F0, 300e-15, 100e-15, R_LOAD)
    deck = ac.deck(elements, F0)
    assert deck.startswith("* ")
    assert "L3 drain 0 6.303138321684e-09" in deck
    assert "Igen 0 drain dc 0 ac 1" in deck
    assert "ac lin 1 7.320000000000e+09 7.320000000000e+09" in deck


@pytest.mark.parametrize("element", [
    network.Element("X1", "C", "drain", "0", 1e-15, "drain"),
    network.Element("Cbad", "C", "drain", "0", 0.0, "drain"),
    network.Element("Qbad", "Q", "drain", "0", 1e-15, "drain"),
])
def test_deck_refuses_an_element(element):
    with pytest.raises(ac.CheckError):
        ac.deck((element,), F0)


def test_parse_printed_impedances():
    found = ac.parse(PRINTED)
    assert found.fundamental == pytest.approx(550.0, rel=1e-6, abs=0)
    assert found.third.imag == pytest.approx(-4.05258612925e14, rel=1e-6, abs=0)


def test_missing_impedance_fails():
    with pytest.raises(ac.CheckError, match="z3_im"):
        ac.parse(PRINTED.replace("z3_im", "z3_xx"))


def test_garbled_impedance_fails():
    with pytest.raises(ac.CheckError, match="z2_re"):
        ac.parse(PRINTED.replace("2.165308309164e-26", "2.16.5e-26"))


def test_unknown_kit_fails(tmp_path):
    _, elements = network.ideal_network("paper", F0, 300e-15, 100e-15, R_LOAD)
    with pytest.raises(spice.SpiceError, match="nokit"):
        ac.ngspice_terminations(elements, F0, tmp_path, kit="nokit")


# Distance between two computations

def test_distance_relative_near_the_load():
    assert ac.distance(550.0, 550.55, R_LOAD) == pytest.approx(0.55 / 550.55, rel=1e-6, abs=0)


def test_distance_of_shorts_and_opens():
    # A short compares against R_load, an open as an admittance against 1/R_load
    assert ac.distance(0.0, 0.55, R_LOAD) == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert ac.distance(1e14j, complex(math.inf, 0.0), R_LOAD) == pytest.approx(550.0 / 1e14, rel=1e-6, abs=0)
    assert ac.distance(1e14j, -7e12j, R_LOAD) < 1e-9


@pytest.mark.parametrize("first, second", [(550.0, 1100.0), (1100.0, 550.0), (0.0, 5.5), (5.5, 0.0)])
def test_distance_catches_a_factor_of_two(first, second):
    assert ac.distance(first, second, R_LOAD) > 5e-3


def test_distance_refuses_nan():
    with pytest.raises(ac.CheckError):
        ac.distance(complex(math.nan, 0.0), 550.0, R_LOAD)


def test_compare_just_inside_and_just_past():
    base = terminations(550.0, 0.0, 1e15j)
    assert ac.compare(base, terminations(550.0, 0.5499, 1e15j), R_LOAD) < ac.AGREEMENT_LIMIT
    with pytest.raises(ac.CheckError, match="at 2 f0"):
        ac.compare(base, terminations(550.0, 0.5501, 1e15j), R_LOAD)


@pytest.mark.parametrize("second, third, harmonic", [(0.6, 0.7, 3), (0.7, 0.6, 2)])
def test_compare_names_the_worst_harmonic(second, third, harmonic):
    base = terminations(550.0, 0.0, 0.0)
    with pytest.raises(ac.CheckError, match=f"at {harmonic} f0"):
        ac.compare(base, terminations(550.0, second, third), R_LOAD)


# Spiral subcircuit lines

def test_coil_line_carries_the_drawn_inductance():
    shape = spiral.geometry(13.5e-6, 2.1e-6, 201.35e-6, 3)
    coil = network.Coil(3.7e-9, shape=shape)
    line = ac.coil_line("L1", "drain", "b1", coil)
    lind = spiral.drawn_inductance(shape)
    print(line)
    assert line == (f"XL1 drain b1 0 inductor w=1.350000e-05 s=2.100000e-06 d=2.013500e-04 nr_r=3 "
                    f"lind={lind:.9e}")
    results = lindcheck.check_text(line)
    print(results[0])
    assert results[0].passed


def test_coil_line_refuses_a_coil_without_geometry():
    with pytest.raises(ac.CheckError, match="no spiral geometry"):
        ac.coil_line("L1", "drain", "b1", network.Coil(3.7e-9))


def test_coil_line_refuses_a_geometry_the_pcell_would_not_draw():
    coil = network.Coil(3.7e-9, shape=spiral.Geometry(13.5, 2.0, 201.35, 3))
    with pytest.raises(ac.CheckError, match="L1: s = 2 um lies below the inductor2 minimum"):
        ac.coil_line("L1", "drain", "b1", coil)


def test_deck_with_a_spiral_runs(tmp_path):
    # At 10 MHz the spiral reads its lind, which the deck must hand to the subcircuit
    shape = spiral.geometry(13.5e-6, 2.1e-6, 201.35e-6, 3)
    elements = (network.Element("Rload", "R", "b1", "0", 1e-3, "Rload"),)
    coils = {"L1": ("drain", "b1", network.Coil(3.7e-9, shape=shape))}
    found = ac.ngspice_terminations(elements, 10e6, tmp_path, name="spiral", coils=coils)
    inductance = found.fundamental.imag / (2 * math.pi * 10e6)
    lind = spiral.drawn_inductance(shape)
    print(f"L1 at 10 MHz: {inductance * 1e9:.5f} nH against lind {lind * 1e9:.5f} nH")
    assert "freq" not in ac.deck(elements, 10e6, coils=coils)
    assert inductance == pytest.approx(lind, rel=1e-3, abs=0)


def test_coupled_network_in_ngspice_against_its_own_solve(tmp_path):
    # A resolved network with three couplings; ngspice reads the K lines between the series inductors
    nodes = network.Nodes(drain=190e-15, block1=50e-15, tank=50e-15, overlap=3e-15, load=50e-15, output=50e-15)
    couplings = {("L1", "L3"): -0.02, ("L2", "LM"): -0.012, ("L1", "L2"): 0.003}
    sized = network.resolve(F0, 300e-15, 150e-15, 300.0, 24e-15, nodes, 15.0, couplings=couplings)
    deck = ac.deck(sized.elements, F0)
    assert deck.count("\nKL") == 3
    found = ac.ngspice_terminations(sized.elements, F0, tmp_path, name="coupled")
    own = network.terminations(sized.elements, F0)
    worst = ac.compare(found, own, 300.0)
    print(f"coupled network: ngspice against the network's own solve within {worst:.2e}")


def test_scikit_rf_refuses_a_coupled_network():
    elements = (network.Element("L1", "L", "drain", "0", 1e-9, "block1"),
                network.Element("L2", "L", "drain", "0", 1e-9, "block2"),
                network.Element("KL1_L2", "K", "L1", "L2", 0.1, "coupling"))
    with pytest.raises(ac.CheckError, match="no coupled inductors"):
        ac.skrf_terminations(elements, F0)


def test_coupling_line_reaches_inside_a_spiral_instance():
    item = network.Element("KL1_L3", "K", "L1", "L3", -0.02, "coupling")
    assert ac.coupling_line(item, {"L1": None}) == "KL1_L3 l.xL1.lseries L3 -2.000000000000e-02"
    with pytest.raises(ac.CheckError, match="no usable k"):
        ac.coupling_line(network.Element("KL1_L3", "K", "L1", "L3", 1.5, "coupling"))
