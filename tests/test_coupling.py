# Coupling between the spirals: estimate, K elements and their paths

import math

import pytest

from gorharmonic import coupling, device, spice, spiral, tran

# Four spirals at the tightest grid, left column mirrored, as the driver draws them
SHAPES = {
    "L1": (12e-6, 2.1e-6, 188.34e-6, 3),
    "L2": (10e-6, 2.1e-6, 166.29e-6, 4),
    "L3": (9e-6, 2.1e-6, 175.92e-6, 4),
    "LM": (5e-6, 2.1e-6, 131.93e-6, 6),
}
LEFT = ((0.0, -1.0), (-1.0, 0.0))
RIGHT = ((0.0, 1.0), (-1.0, 0.0))
PLACES = {"L1": (LEFT, (-63.0, 506.0)), "L2": (RIGHT, (63.0, 506.0)), "L3": (LEFT, (-63.0, 163.3)),
          "LM": (RIGHT, (63.0, 163.3))}
FREQUENCY = 10e6


def shapes():
    return {role: spiral.geometry(*values) for role, values in SHAPES.items()}


def placements(places=PLACES):
    return {role: coupling.Placement(matrix, shift) for role, (matrix, shift) in places.items()}


@pytest.fixture(scope="module")
def drawn_pairs():
    return coupling.estimate(shapes(), placements())


def test_the_tightest_grid_couples_each_column_most(drawn_pairs):
    for line in coupling.table_lines(drawn_pairs):
        print(line)
    assert drawn_pairs["L1_L3"].k == pytest.approx(-0.0198, abs=0.001)
    assert drawn_pairs["L2_LM"].k == pytest.approx(-0.0123, abs=0.001)
    assert max(abs(pair.k) for key, pair in drawn_pairs.items() if key not in ("L1_L3", "L2_LM")) < 0.005


def test_k_against_the_series_inductors_exceeds_k_against_lind(drawn_pairs):
    # The ladder holds 5 % to 8 % of lind, so k on the series inductors is that much larger
    for pair in drawn_pairs.values():
        assert 1.02 < pair.k / pair.k_total < 1.10


def test_the_estimate_is_the_same_both_ways():
    forward = coupling.estimate(shapes(), placements())["L1_L3"].mutual
    swapped = dict(PLACES, L1=PLACES["L3"], L3=PLACES["L1"])
    table = shapes()
    table["L1"], table["L3"] = table["L3"], table["L1"]
    backward = coupling.estimate(table, placements(swapped))["L1_L3"].mutual
    assert forward == pytest.approx(backward, rel=1e-9)


def test_mirroring_one_cell_turns_the_sign():
    plain = coupling.estimate(shapes(), placements())["L1_L3"]
    mirrored = coupling.estimate(shapes(), placements(dict(PLACES, L3=(((0.0, -1.0), (1.0, 0.0)), (-63.0, 163.3)))))
    print(f"L1-L3: k {plain.k:+.5f} with L3 mirrored like L1, {mirrored['L1_L3'].k:+.5f} without")
    assert plain.k < 0 < mirrored["L1_L3"].k
    assert abs(mirrored["L1_L3"].k) == pytest.approx(abs(plain.k), rel=0.2)


@pytest.mark.parametrize("matrix", [((1.0, 0.0), (0.0, 2.0)), ((1.0, 0.5), (0.0, 1.0)), ((1.0, 0.0),),
                                    ((math.nan, 0.0), (0.0, 1.0))])
def test_a_placement_that_is_no_turn_or_mirror_is_refused(matrix):
    with pytest.raises(coupling.CouplingError):
        coupling.Placement(matrix, (0.0, 0.0))


@pytest.mark.parametrize("offset, passes", [(0.005, True), (0.02, False)])
def test_a_label_off_the_model_lead_is_refused(offset, passes):
    shape = shapes()["L1"]
    placement = placements()["L1"]
    pins = {name: tuple(placement.point(x, y)) for name, (x, y) in coupling.pin_points(shape).items()}
    pins["LB"] = (pins["LB"][0] + offset, pins["LB"][1])
    if passes:
        coupling.check_pins("L1", shape, placement, pins)
    else:
        with pytest.raises(coupling.CouplingError, match="LB lies at"):
            coupling.check_pins("L1", shape, placement, pins)


def geometry_table():
    table = {"spirals": [], "pads": []}
    for role, placement in placements().items():
        table["spirals"].append({"role": role, "matrix": [list(row) for row in placement.matrix],
                                 "shift": list(placement.shift)})
        for name, (x, y) in coupling.pin_points(shapes()[role]).items():
            table["pads"].append({"role": role, "end": name, "point": list(placement.point(x, y))})
    plan = {"spirals": {role: {"w_m": w, "s_m": s, "d_m": d, "nr_r": turns}
                        for role, (w, s, d, turns) in SHAPES.items()}}
    return table, plan


def test_the_drawn_table_gives_the_estimate(drawn_pairs):
    table, plan = geometry_table()
    found = coupling.drawn(table, plan)
    assert found["L2_LM"].mutual == pytest.approx(drawn_pairs["L2_LM"].mutual, rel=1e-12)


@pytest.mark.parametrize("damage, message", [
    (lambda table, plan: table["spirals"].pop(), "places no LM"),
    (lambda table, plan: table["spirals"][0].pop("matrix"), "garbled"),
    (lambda table, plan: plan["spirals"].pop("L2"), "holds no L2"),
    (lambda table, plan: plan["spirals"]["L3"].pop("d_m"), "garbled"),
    (lambda table, plan: table["pads"].pop(0), "no LA label for L1"),
])
def test_a_missing_or_garbled_input_fails(damage, message):
    table, plan = geometry_table()
    damage(table, plan)
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.drawn(table, plan)


# Paths of the series inductors in the two netlists

SCHEMATIC = """.SUBCKT classf_driver
+ RF_IN RF_OUT VDD_PA VDD EN VSS
xl1
+ DRAIN b1 VSS
+ inductor
+ w='12u' s='2.1u' d='188.34u' nr_r='3' lind='3.367221E-9'
xl2 DRAIN tank VSS inductor w='10u'
xl3 DRAIN VDD_PA VSS inductor w='9u'
xlm load RF_OUT VSS inductor w='5u'
.ENDS
"""

EXTRACTED = """.subckt spiral_l1 LA LB VSS
XL LA LB VSS inductor w=12.0000u lind=3.368230e-09 ends=0
.ends spiral_l1
.subckt spiral_l2 LA LB VSS
XL LA LB VSS inductor w=10u
.ends spiral_l2
.subckt spiral_l3 LA LB VSS
XL LA LB VSS inductor w=9u
.ends spiral_l3
.subckt spiral_lm LA LB VSS
XL LA LB VSS inductor w=5u
.ends spiral_lm
.subckt classf_driver RF_IN RF_OUT VDD_PA VDD EN VSS
XL1 DRAIN__1 b1 VSS spiral_l1
XL2 DRAIN__5 tank VSS spiral_l2
XL3 DRAIN__7 VDD_PA__1 VSS spiral_l3
XLM load RF_OUT__2 VSS spiral_lm
.ends
"""


def test_the_schematic_paths_reach_each_spiral():
    paths = tran.series_inductor_paths(SCHEMATIC)
    assert paths == {"L1": "l.xdut.xl1.lseries", "L2": "l.xdut.xl2.lseries", "L3": "l.xdut.xl3.lseries",
                     "LM": "l.xdut.xlm.lseries"}


def test_the_extracted_paths_reach_inside_each_cell():
    assert tran.series_inductor_paths(EXTRACTED)["LM"] == "l.xdut.xlm.xl.lseries"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XL3 DRAIN__7", "XL9 DRAIN__7"), "0 instances xl3"),
    (lambda text: text.replace("XL LA LB VSS inductor w=9u", "XL LB LA VSS inductor w=9u"), "first port"),
    (lambda text: text.replace("XL LA LB VSS inductor w=5u", "XL LA LB VSS inductor w=5u\nXL2 LA LB VSS inductor"),
     "2 spiral models"),
    (lambda text: text.replace(".subckt classf_driver", ".subckt other"), "no subcircuit classf_driver"),
])
def test_a_netlist_without_a_clear_path_fails(edit, message):
    with pytest.raises(tran.TranError, match=message):
        tran.series_inductor_paths(edit(EXTRACTED))


@pytest.mark.parametrize("couplings, message", [({"L1_L5": 0.01}, "cannot couple"), ({"L1_L2": 1.0}, "cannot couple"),
                                                ({"L1_L2": math.nan}, "cannot couple")])
def test_a_bad_coupling_line_is_refused(couplings, message):
    with pytest.raises(tran.TranError, match=message):
        tran.coupling_lines(EXTRACTED, couplings)


def test_no_coupling_leaves_the_netlist_alone():
    assert tran.with_couplings(EXTRACTED, {}) == EXTRACTED


# M in ngspice from the open secondaries

def coupled_deck(pairs, against="k"):
    """Four extracted-style spiral cells in one driver cell, L1 driven by 1 A, the others open."""
    cells = []
    for role, shape in shapes().items():
        values = shape.parameters()
        lind = spiral.line_inductance(values["w"], values["s"], values["d"], values["nr_r"])
        cells.append(f".subckt spiral_{role.lower()} LA LB VSS\n"
                     f"XL LA LB VSS inductor w={values['w']:.6e} s={values['s']:.6e} d={values['d']:.6e} "
                     f"nr_r={values['nr_r']} lind={lind:.9e} ends=0\n.ends spiral_{role.lower()}")
    driver = """.subckt classf_driver p1 s2 s3 sm VSS
XL1 p1 VSS VSS spiral_l1
XL2 s2 VSS VSS spiral_l2
XL3 s3 VSS VSS spiral_l3
XLM sm VSS VSS spiral_lm
.ends classf_driver"""
    netlist = "\n".join(cells) + "\n" + driver + "\n"
    couplings = {key: getattr(pair, against) for key, pair in pairs.items()}
    return f"""* coupled spirals, L1 driven, the others open
.param rsh_tm2=0.011 rsh_tm1=0.018
.include {spiral.MODEL_FILE}
{tran.with_couplings(netlist, couplings)}
Idrive 0 p1 dc 0 ac 1
xdut p1 s2 s3 sm 0 classf_driver
.control
set num_threads=1
set numdgt=12
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let m2 = imag(v(s2)) / (2 * 3.141592653589793 * {FREQUENCY:g})
let m3 = imag(v(s3)) / (2 * 3.141592653589793 * {FREQUENCY:g})
let mm = imag(v(sm)) / (2 * 3.141592653589793 * {FREQUENCY:g})
print m2 m3 mm
.endc
.end
"""


def ngspice_mutuals(tmp_path, pairs, against):
    path = tmp_path / f"coupled_{against}.sp"
    path.write_text(coupled_deck(pairs, against))
    printed = device.parse_printed(spice.run(path, tmp_path))
    return {"L1_L2": printed["m2"], "L1_L3": printed["m3"], "L1_LM": printed["mm"]}


def test_ngspice_carries_the_estimated_mutual_inductance(tmp_path, drawn_pairs):
    found = ngspice_mutuals(tmp_path, drawn_pairs, "k")
    for key, mutual in found.items():
        estimate = drawn_pairs[key].mutual
        print(f"{key}: M {mutual * 1e12:+.3f} pH from the open secondary, {estimate * 1e12:+.3f} pH estimated")
        assert mutual == pytest.approx(estimate, rel=0.01)


def test_k_written_against_lind_would_miss_by_more_than_the_bar(tmp_path, drawn_pairs):
    found = ngspice_mutuals(tmp_path, drawn_pairs, "k_total")
    short = found["L1_L3"] / drawn_pairs["L1_L3"].mutual
    print(f"L1_L3 with k against lind: {short:.4f} of the estimate")
    assert short < 0.97
