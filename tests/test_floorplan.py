# Pick of the floorplan study (its layouts and net runs are outside CI)

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("floorplan_bench", ROOT / "benches" / "floorplan.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()


def figures(z1, phase1, z2, phase2, z3, phase3):
    return {"z1_ohm": z1, "z1_phase_deg": phase1, "z2_ohm": z2, "z2_phase_deg": phase2, "z3_ohm": z3,
            "z3_phase_deg": phase3}


BARE = figures(230.6, 7.9, 5.4, 0.9, 795.6, 8.6)


@pytest.mark.parametrize("scores, index", [([0.2, 0.1], 1), ([0.1, 0.2], 0), ([0.3, 0.1, 0.1], 1),
                                           ([0.0875, 0.0870], 0), ([0.0885, 0.0870], 1), ([0.0870, 0.0885], 0)])
def test_the_least_movement_is_picked_and_a_tie_keeps_the_first(scores, index):
    assert bench.least_moved(scores) == index


@pytest.mark.parametrize("scores", [[], [0.1, math.nan], [math.inf]])
def test_no_usable_score_fails(scores):
    with pytest.raises(ValueError):
        bench.least_moved(scores)


def test_no_coupling_moves_nothing():
    assert bench.movement(BARE, dict(BARE), 300.0) == pytest.approx(0.0, abs=1e-12)


def test_the_3f0_turn_sets_the_movement():
    # 733 ohm at 20.4 degrees against 795.6 ohm at 8.6 degrees, compared as admittances at the open
    turned = dict(BARE, z3_ohm=733.2, z3_phase_deg=20.4)
    found = bench.movement(BARE, turned, 300.0)
    first, second = (bench.impedance(table, 3) for table in (BARE, turned))
    by_hand = abs(1 / first - 1 / second) / max(abs(1 / first), abs(1 / second), 1 / 300.0)
    print(f"3f0 turned by 11.8 degrees: movement {found:.4f}, by hand {by_hand:.4f}")
    assert found == pytest.approx(by_hand, rel=1e-9)
    assert found == pytest.approx(0.087, abs=0.001)


def test_a_missing_figure_fails():
    with pytest.raises(KeyError):
        bench.movement(BARE, {"z1_ohm": 230.6}, 300.0)


def test_the_drawn_orientation_comes_first():
    script = 'ORIENT = globals().get("orient", "L1=m135,L2=r270,L3=r90,LM=m45")'
    assert bench.drawn_first(script) == {"L1": ("m135", "r90"), "L2": ("r270", "m45"), "L3": ("r90", "m135"),
                                         "LM": ("m45", "r270")}
    committed = bench.drawn_first(bench.LAYOUT.read_text())
    assert [codes[0] for codes in committed.values()] == ["m135", "r270", "m135", "r270"]


@pytest.mark.parametrize("script, message", [
    ('ORIENT = "L1=m135"', "no default orientation"),
    ('ORIENT = globals().get("orient", "L1=m135,L2=r270,L3=m135,LM=r90")', "LM as 'r90'"),
    ('ORIENT = globals().get("orient", "L1=m135,L2=r270,L3=m135")', "LM as None"),
])
def test_a_drawn_orientation_off_the_choices_fails(script, message):
    with pytest.raises(ValueError, match=message):
        bench.drawn_first(script)
