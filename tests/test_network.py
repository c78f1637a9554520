# Harmonic network tests

import math

import pytest

from gorharmonic import ac, network

F0 = 2.44e9
W0 = 2 * math.pi * F0
C_DS = 300e-15
C_DEV = 24e-15
NODES = network.Nodes(drain=190e-15, block1=50e-15, tank=50e-15, overlap=3e-15, load=50e-15, output=50e-15)


def series(*impedances):
    return sum(impedances)


def parallel(*impedances):
    return 1 / sum(1 / value for value in impedances)


def inductor(value, frequency, q=math.inf):
    w = 2 * math.pi * frequency
    return w * value * (0 if q == math.inf else W0 / w / q) + 1j * w * value


def capacitor(value, frequency):
    return 1 / (1j * 2 * math.pi * frequency * value)


# Closed forms

def test_drain_fed_by_hand():
    values = network.drain_fed_form(F0, C_DS, 150e-15)
    print(f"drain-fed: L1 {values.l1 * 1e9:.3f} nH, L3 {values.l3 * 1e9:.3f} nH")

    # Starting point of the plan: 3.8 nH, 281 fF, 6.3 nH, 3.2 nH, 1.2 pF
    assert values.l1 == pytest.approx(3.78e-9, rel=2e-3, abs=0)
    assert values.c1 == pytest.approx(281.25e-15, rel=1e-6, abs=0)
    assert values.l3 == pytest.approx(6.30e-9, rel=2e-3, abs=0)
    assert values.l2 == pytest.approx(3.15e-9, rel=2e-3, abs=0)
    assert values.c3 == pytest.approx(1.2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("form", network.FORMS)
def test_resonances_of_each_form(form):
    values = network.closed_form(form, F0, C_DS, 150e-15)

    # Block 1 is a series short at 2f0, the tank an open at 3f0
    assert 1 / math.sqrt(values.l1 * values.c1) == pytest.approx(2 * W0, rel=1e-6, abs=0)
    assert 1 / math.sqrt(values.l2 * values.c2) == pytest.approx(3 * W0, rel=1e-6, abs=0)


@pytest.mark.parametrize("form", network.FORMS)
def test_ideal_terminations(form):
    _, elements = network.ideal_network(form, F0, C_DS, 150e-15, 550.0)
    found = network.terminations(elements, F0)
    print(f"{form}: Z(f0) {found.fundamental:.4g}, |Z(2f0)| {abs(found.second):.3g}, |Z(3f0)| {abs(found.third):.3g}")
    assert found.fundamental == pytest.approx(550.0, rel=1e-9, abs=0)
    assert abs(found.second) < 1e-6
    assert abs(found.third) > 1e6


@pytest.mark.parametrize("f0, c_ds, c2", [(0.0, C_DS, 1e-13), (F0, -1e-15, 1e-13), (F0, C_DS, 0.0),
                                          (float("nan"), C_DS, 1e-13), (F0, C_DS, "100f"), (F0, True, 1e-13)])
def test_bad_closed_form_input_fails(f0, c_ds, c2):
    with pytest.raises(network.NetworkError):
        network.drain_fed_form(f0, c_ds, c2)


def test_unknown_form_fails():
    with pytest.raises(network.NetworkError, match="form"):
        network.closed_form("nokit", F0, C_DS, 1e-13)


# L-section

@pytest.mark.parametrize("form", network.SECTIONS)
@pytest.mark.parametrize("q", [math.inf, 15.0])
def test_lsection_shows_the_target(form, q):
    section = network.lsection(F0, 550.0, q=q, c_out=50e-15, form=form)
    out = parallel(50.0, capacitor(50e-15, F0))
    if form == "lowpass":
        shown = parallel(capacitor(section.capacitance, F0), series(inductor(section.inductance, F0, q), out))
    else:
        shown = parallel(inductor(section.inductance, F0, q), series(capacitor(section.capacitance, F0), out))
    print(f"{form} Q {q}: {section.inductance * 1e9:.3f} nH, {section.capacitance * 1e15:.2f} fF, shows {shown:.6g}")
    assert shown == pytest.approx(550.0, rel=1e-9, abs=0)


def test_lossless_lowpass_by_hand():
    # Q = sqrt(550/50 - 1), C = Q/(w R), L = Q 50/w: 375 fF and 10.3 nH
    section = network.lsection(F0, 550.0)
    quality = math.sqrt(10.0)
    assert section.capacitance == pytest.approx(quality / (W0 * 550.0), rel=1e-6, abs=0)
    assert section.inductance == pytest.approx(quality * 50.0 / W0, rel=1e-6, abs=0)
    assert section.series_resistance == 0.0


def test_lsection_cannot_lower_the_load():
    with pytest.raises(network.NetworkError, match="above the output"):
        network.lsection(F0, 45.0)


@pytest.mark.parametrize("target", [complex(-1.0, 0.0), complex(math.nan, 0.0)])
def test_lsection_needs_a_real_target(target):
    with pytest.raises(network.NetworkError):
        network.lsection(F0, target)


def test_unknown_section_fails():
    with pytest.raises(network.NetworkError, match="L-section form"):
        network.lsection(F0, 550.0, form="bandpass")


# Re-solve with node capacitances

@pytest.mark.parametrize("section", network.SECTIONS)
def test_resolve_matches_the_ideal_form(section):
    _, ideal = network.ideal_network("drain-fed", F0, C_DS, 100e-15, 550.0)
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, section=section)
    first, second = network.terminations(ideal, F0), network.terminations(sized.elements, F0)
    print(f"re-solve {section}: Z(f0) {second.fundamental:.6g}, C_pad {sized.c_pad * 1e15:.2f} fF")
    assert ac.compare(first, second, 550.0, limit=0.01) < 1e-9
    assert sized.c_pad == pytest.approx(C_DS - C_DEV - NODES.drain, rel=1e-6, abs=0)
    assert sized.values.c1 == pytest.approx(15 / 16 * C_DS - NODES.block1, rel=1e-6, abs=0)


def test_unabsorbed_nodes_detune():
    # The same node capacitances hung on the closed form move Z(f0) far off
    _, ideal = network.ideal_network("drain-fed", F0, C_DS, 100e-15, 550.0)
    loaded = ideal + (network.Element("Cx", "C", network.DRAIN, network.GROUND, 150e-15, "drain"),
                      network.Element("Cy", "C", "b1", network.GROUND, 50e-15, "block1"))
    found = network.terminations(loaded, F0)
    print(f"unabsorbed: Z(f0) {abs(found.fundamental):.1f} ohm at {network.phase(found.fundamental):.1f} deg")
    assert abs(network.phase(found.fundamental)) > 45


def test_c_pad_at_zero_passes_and_just_below_fails():
    exact = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, network.Nodes(drain=C_DS - C_DEV))
    assert exact.c_pad == pytest.approx(0.0, abs=1e-24)
    with pytest.raises(network.NetworkError, match="C_pad would be negative"):
        network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, network.Nodes(drain=C_DS - C_DEV + 1e-18))


def test_c_ds_below_c_dev_fails():
    with pytest.raises(network.NetworkError, match="below C_dev"):
        network.resolve(F0, 20e-15, 100e-15, 550.0, 24e-15)


def test_c1_used_up_fails():
    with pytest.raises(network.NetworkError, match="C1 would be"):
        network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, network.Nodes(block1=15 / 16 * C_DS + 1e-18))


def test_load_node_too_heavy_fails():
    with pytest.raises(network.NetworkError, match="no lowpass L-section"):
        network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, network.Nodes(load=400e-15))


@pytest.mark.parametrize("name, value", [("drain", -1e-15), ("load", math.nan)])
def test_negative_node_capacitance_fails(name, value):
    with pytest.raises(network.NetworkError):
        network.Nodes(**{name: value})


@pytest.mark.parametrize("c2", [0.0, -1e-13])
def test_resolve_refuses_c2(c2):
    with pytest.raises(network.NetworkError, match="C2"):
        network.resolve(F0, C_DS, c2, 550.0, C_DEV)


# MIM corners

def hand_corner(sized, scale):
    """Drain impedances of the sized network with every MIM moved, by series and parallel sums."""
    values, section, nodes, coils = sized.values, sized.section, sized.nodes, sized.coils

    def coil(name, frequency):
        made = coils[name][2]
        return series(made.resistance, 1j * 2 * math.pi * frequency * made.inductance)

    def block1(frequency):
        return series(coil("L1", frequency),
                      parallel(capacitor(values.c1 * scale, frequency), capacitor(nodes.block1, frequency)))

    def path(frequency):
        tank = parallel(coil("L2", frequency), capacitor(values.c2 * scale, frequency),
                        capacitor(nodes.overlap, frequency))
        out = parallel(sized.r_out, capacitor(nodes.output, frequency))
        load = parallel(capacitor(section.capacitance * scale, frequency), capacitor(nodes.load, frequency),
                        series(coil("LM", frequency), out))
        return series(tank, parallel(capacitor(nodes.tank, frequency),
                                     series(capacitor(values.c3 * scale, frequency), load)))

    drain = parallel(capacitor(sized.c_dev, F0), capacitor(sized.c_pad * scale, F0), capacitor(nodes.drain, F0),
                     coil("L3", F0), block1(F0), path(F0))
    return drain, abs(path(2 * F0)) / abs(block1(2 * F0))


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_mim_corner_by_hand(scale):
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, q=15.0)
    corner = network.corner_load(sized.elements, F0, scale)
    drain, ratio = hand_corner(sized, scale)
    print(f"C x {scale}: Re Z(f0) {corner.fundamental.real:.3f} ohm (hand {drain.real:.3f}), "
          f"ratio {corner.ratio:.3f} (hand {ratio:.3f})")
    assert corner.fundamental.real == pytest.approx(drain.real, rel=1e-9, abs=0)
    assert corner.ratio == pytest.approx(ratio, rel=1e-9, abs=0)

    # Moving the MIMs detunes the f0 load by about 20 degrees
    assert 10 < abs(network.phase(corner.fundamental)) < 35


def test_typical_corner_is_the_sized_network():
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, q=15.0)
    corner = network.corner_load(sized.elements, F0, 1.0)
    assert corner.fundamental == pytest.approx(network.impedance(sized.elements, F0), rel=1e-6, abs=0)
    assert abs(network.phase(corner.fundamental)) < 1e-6


def test_scaled_moves_only_mims():
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, q=15.0)
    moved = {item.name: item.value for item in network.scaled(sized.elements, 1.1)}
    for item in sized.elements:
        expected = item.value * 1.1 if item.name in ("Cpad", "C1", "C2", "C3", "CL") else item.value
        assert moved[item.name] == pytest.approx(expected, rel=1e-6, abs=0)


def test_c2_150_breaks_the_bound_at_the_low_corner():
    # The plan's C2 = 150 fF at R_load = 550 ohm puts the 2f0 path near Block 1 on the MIM corners alone
    sized = network.resolve(F0, C_DS, 150e-15, 550.0, C_DEV, NODES, q=15.0)
    corners = network.mim_corners(sized.elements, F0, inductances=(1.0,))
    least = network.least_ratio(corners)
    print(f"C2 150 fF: least ratio {least.ratio:.2f} at C x {least.scale}")
    assert least.scale == 0.9
    assert least.ratio < network.RATIO_BOUND

    # C2 = 100 fF holds it there, but not with every spiral 5 % low at the low MIM corner
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, q=15.0)
    assert network.least_ratio(network.mim_corners(sized.elements, F0, inductances=(1.0,))).ratio >= 3
    least = network.least_ratio(network.mim_corners(sized.elements, F0))
    print(f"C2 100 fF: least ratio {least.ratio:.2f} at C x {least.scale}, L x {least.inductance}")
    assert (least.scale, least.inductance) == (0.9, 0.95)
    assert least.ratio < network.RATIO_BOUND

    # C2 = 80 fF holds over both spreads
    sized = network.resolve(F0, C_DS, 80e-15, 550.0, C_DEV, NODES, q=15.0)
    assert network.least_ratio(network.mim_corners(sized.elements, F0)).ratio >= network.RATIO_BOUND


def test_spirals_scaled_moves_each_coil_dc_inductance():
    # Lossy coils with ladders: the series inductor takes the whole change of lind
    coil = network.Coil(4e-9, 1.0, 0.0, 0.0, None, ((2.0, 0.2e-9), (8.0, 0.1e-9)), 3.7e-9)
    elements = network.coil_elements("L1", network.DRAIN, "b1", coil, "block1", "drain", "block1")
    for scale in (0.95, 1.05):
        moved = network.spirals_scaled(elements, scale)
        before = sum(item.value for item in elements if item.kind == "L")
        after = sum(item.value for item in moved if item.kind == "L")
        print(f"L x {scale}: DC inductance {before * 1e9:.4f} nH to {after * 1e9:.4f} nH")
        assert after == pytest.approx(scale * before, rel=1e-12, abs=0)
        assert [item.value for item in moved if item.kind != "L" or item.name != "L1"] == \
            [item.value for item in elements if item.kind != "L" or item.name != "L1"]
    assert network.spirals_scaled(elements, 1.0) == tuple(elements)


def corner(scale, path, inductance=1.0):
    return network.CornerLoad(scale, 550.0, 10.0, path, inductance)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_ratio_in_both_orders(order):
    corners = [corner(0.9, 29.0), corner(1.1, 31.0)]
    chosen = network.least_ratio([corners[index] for index in order])
    assert chosen.scale == 0.9


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_ratio_over_the_inductance_in_both_orders(order):
    corners = [corner(0.9, 31.0, 1.0), corner(0.9, 29.5, 0.95), corner(0.9, 30.5, 1.05)]
    chosen = network.least_ratio([corners[index] for index in order])
    assert (chosen.scale, chosen.inductance) == (0.9, 0.95)


def test_least_ratio_of_nothing_fails():
    with pytest.raises(network.NetworkError):
        network.least_ratio([])


def test_shorted_block1_gives_an_endless_ratio():
    assert corner(1.0, 5.0).ratio == pytest.approx(0.5, rel=1e-6, abs=0)
    assert network.CornerLoad(1.0, 550.0, 0.0, 5.0).ratio == math.inf


def test_centring_balances_the_corners():
    plain = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, 15.0, "lowpass")
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, 15.0, "lowpass", centre=True)
    low, high = (network.corner_load(sized.elements, F0, value).fundamental for value in (0.9, 1.1))
    print(f"centred C_pad {sized.c_pad * 1e15:.3f} fF against {plain.c_pad * 1e15:.3f} fF: "
          f"phases {network.phase(low):.3f} and {network.phase(high):.3f} deg")
    assert network.phase(low) == pytest.approx(-network.phase(high), abs=1e-6)
    assert abs(sized.c_pad - plain.c_pad) < 10e-15


def test_delivered_power_by_hand():
    # The L-section alone: C_L is lossless, so R_M and 50 ohm share one current
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, network.Nodes(), q=15.0)
    section = [item for item in sized.elements if item.block in ("lsection", "output")]
    by_hand = 50.0 / (50.0 + sized.section.series_resistance)
    shown = network.impedance(section, F0, port="load")
    print(f"L-section: {100 * network.delivered(section, F0, port='load'):.3f} % (hand {100 * by_hand:.3f} %)")
    assert network.delivered(section, F0, port="load") == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert shown.real > 0


def test_lossless_network_delivers_everything():
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES)
    assert network.delivered(sized.elements, F0) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_delivered_needs_its_resistor():
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES)
    with pytest.raises(network.NetworkError, match="Rnone"):
        network.delivered(sized.elements, F0, resistor="Rnone")


@pytest.mark.parametrize("ratio, inside", [(3.0, True), (3.0001, True), (2.9999, False), (None, False)])
def test_ratio_bound_edge(ratio, inside):
    assert network.within_bound(ratio) is inside


# Coils with a skin ladder

LADDER_COIL = network.Coil(4e-9, 2.0, 10e-15, 0.0, None, ((4.0, 0.2e-9), (5.0, 0.05e-9)), 3.8e-9)


def test_ladder_coil_by_hand():
    # R + j w L0 plus each R || j w L
    for frequency in (F0, 2 * F0, 3 * F0):
        w = 2 * math.pi * frequency
        by_hand = 2.0 + 1j * w * 3.8e-9 + parallel(4.0, 1j * w * 0.2e-9) + parallel(5.0, 1j * w * 0.05e-9)
        assert LADDER_COIL.series(frequency) == pytest.approx(by_hand, rel=1e-12, abs=0)
        assert LADDER_COIL.branch(frequency) == pytest.approx(parallel(by_hand, capacitor(10e-15, frequency)),
                                                              rel=1e-12, abs=0)
    print(f"ladder coil: R {LADDER_COIL.series(F0).real:.4f} ohm at f0, {LADDER_COIL.series(3 * F0).real:.4f} at 3f0")
    assert LADDER_COIL.series(3 * F0).real > LADDER_COIL.series(F0).real


def test_ladder_coil_elements_agree_with_the_coil():
    elements = network.coil_elements("L3", network.DRAIN, network.GROUND, LADDER_COIL, "block3", "drain", "block3")
    names = [item.name for item in elements]
    print(f"ladder coil elements: {', '.join(names)}")
    assert all(item.name.upper().startswith(item.kind) for item in elements)
    for frequency in (F0, 2 * F0, 3 * F0):
        assert network.impedance(elements, frequency) == pytest.approx(LADDER_COIL.branch(frequency), rel=1e-9, abs=0)
    found = ac.skrf_terminations(elements, F0)
    assert found.third == pytest.approx(LADDER_COIL.branch(3 * F0), rel=1e-9, abs=0)


def test_scaled_coil_keeps_its_q():
    stretched = LADDER_COIL.scaled(6e-9)
    for frequency in (F0, 3 * F0):
        assert stretched.loss(frequency) == pytest.approx(LADDER_COIL.loss(frequency), rel=1e-12, abs=0)
    assert stretched.across == LADDER_COIL.across and stretched.shape is None


# L3 scaled after the solve

def test_drain_shifted_holds_c_pad_and_moves_the_resonance():
    sized = network.resolve(F0, C_DS, 100e-15, 550.0, C_DEV, NODES, 15.0, "lowpass", centre=True)
    shifted = network.drain_shifted(sized, network.ideal_coils(F0, 15.0)("L3", 0.95 * sized.values.l3))
    assert shifted.c_pad == sized.c_pad and shifted.values.l3 == pytest.approx(0.95 * sized.values.l3, rel=1e-12)
    for name in ("l1", "c1", "l2", "c2", "c3"):
        assert getattr(shifted.values, name) == getattr(sized.values, name), name

    # A smaller L3 raises the drain's resonance, so f0 sees it inductive and the high-C corner comes nearer
    before = {scale: network.phase(network.corner_load(sized.elements, F0, scale).fundamental) for scale in (1.0, 1.1)}
    after = {scale: network.phase(network.corner_load(shifted.elements, F0, scale).fundamental) for scale in (1.0, 1.1)}
    print(f"f0 phase: {before[1.0]:.2f} to {after[1.0]:.2f} deg at tt, {before[1.1]:.2f} to {after[1.1]:.2f} deg "
          f"at C x 1.1")
    assert after[1.0] > before[1.0] + 1.0 and abs(after[1.1]) < abs(before[1.1])

    # The drain's admittance moves by exactly the change of L3's own branch
    coil = shifted.coils["L3"][2]
    moved = 1 / network.impedance(shifted.elements, F0) - 1 / network.impedance(sized.elements, F0)
    expected = 1 / coil.series(F0) - 1 / sized.coils["L3"][2].series(F0)
    assert moved == pytest.approx(expected, rel=1e-9, abs=0)


# Coupled coils

def coupled_pair(k, load=None):
    """L1 from the drain to a middle node, L2 from there to ground, or L2 alone across a resistor."""
    l1, l2 = 3.6e-9, 5.1e-9
    if load is None:
        elements = [network.Element("L1", "L", network.DRAIN, "mid", l1, "block1"),
                    network.Element("L2", "L", "mid", network.GROUND, l2, "block2")]
    else:
        elements = [network.Element("L1", "L", network.DRAIN, network.GROUND, l1, "block1"),
                    network.Element("L2", "L", "sec", network.GROUND, l2, "block2"),
                    network.Element("Rsec", "R", "sec", network.GROUND, load, "block2")]
    return l1, l2, elements + network.coupling_elements(network.coupling_table({("L1", "L2"): k}))


@pytest.mark.parametrize("k", [0.02, -0.02, 0.3])
def test_series_pair_carries_two_m(k):
    l1, l2, elements = coupled_pair(k)
    mutual = k * math.sqrt(l1 * l2)
    found = network.impedance(elements, F0)
    print(f"coupled series pair, k {k:+g}: {found.imag / W0 * 1e9:.4f} nH against L1 + L2 + 2M")
    assert found == pytest.approx(1j * W0 * (l1 + l2 + 2 * mutual), rel=1e-12)


def test_loaded_secondary_by_hand():
    k, load = 0.4, 30.0
    l1, l2, elements = coupled_pair(k, load)
    mutual = k * math.sqrt(l1 * l2)
    expected = 1j * W0 * l1 + (W0 * mutual) ** 2 / (load + 1j * W0 * l2)
    found = network.impedance(elements, F0)
    print(f"loaded secondary: {found:.4f} ohm against {expected:.4f} ohm")
    assert found == pytest.approx(expected, rel=1e-12)


def test_sign_of_k_moves_the_pair_both_ways():
    aiding = network.impedance(coupled_pair(0.05)[2], F0).imag
    opposing = network.impedance(coupled_pair(-0.05)[2], F0).imag
    alone = network.impedance(coupled_pair(0.0)[2], F0).imag
    assert opposing < alone < aiding


@pytest.mark.parametrize("k, words", [(1.0, "under 1"), (-1.2, "under 1"), (math.nan, "under 1"),
                                      (math.inf, "under 1"), ("0.1", "under 1")])
def test_bad_coupling_is_refused(k, words):
    with pytest.raises(network.NetworkError, match=words):
        network.coupling_table({("L1", "L2"): k})


@pytest.mark.parametrize("pair, words", [(("L1", "L5"), "two of"), (("L2", "L2"), "two of")])
def test_unknown_coupled_pair_is_refused(pair, words):
    with pytest.raises(network.NetworkError, match=words):
        network.coupling_table({pair: 0.01})


def test_pair_given_twice_is_refused():
    with pytest.raises(network.NetworkError, match="twice"):
        network.coupling_table((("L1", "L2", 0.01), ("L2", "L1", 0.02)))


def test_coupling_to_a_missing_inductor_is_refused():
    elements = coupled_pair(0.1)[2][:1] + coupled_pair(0.1)[2][2:]
    elements = elements + [network.Element("R2", "R", "mid", network.GROUND, 10.0, "block2")]
    with pytest.raises(network.NetworkError, match="no inductor"):
        network.impedance(elements, F0)


def test_branch_drops_a_coupling_it_cuts():
    elements = coupled_pair(0.3, 30.0)[2]
    alone = network.branch(elements, ("block1",))
    assert [item.kind for item in alone] == ["L"]
    both = network.branch(elements, ("block1", "block2"))
    assert sum(item.kind == "K" for item in both) == 1


def test_resolve_holds_the_open_and_the_resonance_with_couplings():
    couplings = {("L1", "L3"): -0.02, ("L2", "LM"): -0.012, ("L1", "L2"): 0.003}
    plain = network.resolve(F0, C_DS, 150e-15, 300.0, C_DEV, NODES, 15.0)
    held = network.resolve(F0, C_DS, 150e-15, 300.0, C_DEV, NODES, 15.0, couplings=couplings)
    moved = network.recoupled(plain, couplings)
    print(f"3f0 phase: {network.phase(network.impedance(plain.elements, 3 * F0)):.2f} deg uncoupled, "
          f"{network.phase(network.impedance(moved.elements, 3 * F0)):.2f} deg coupled as sized, "
          f"{network.phase(network.impedance(held.elements, 3 * F0)):.2f} deg re-solved")
    assert sum(item.kind == "K" for item in held.elements) == 3
    assert abs((1 / network.impedance(held.elements, 3 * F0)).imag) < 1e-9
    assert abs(network.impedance(held.elements, F0).imag) < 1e-6 * 300.0
    assert held.values.l3 != pytest.approx(plain.values.l3, rel=1e-4)
