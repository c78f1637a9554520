# Crossing-grid judge tests

import pytest

from gorharmonic import crossings

ROWS = [
    {"name": "core_iq", "figure": "iq_ua", "min": 60, "max": 240},
    {"name": "core_pbias", "figure": "pbias_uw", "min": None, "max": 10},
]


def results(*pairs):
    return [(f"p{index}", {"iq_ua": iq, "pbias_uw": pbias}) for index, (iq, pbias) in enumerate(pairs)]


LIMITS = """
[[corner]]
name = "tt"
params = {rsh_tm2 = 0.011, rsh_tm1 = 0.018}

[[corner]]
name = "ff_cold"
res = "bcs"
params = {rsh_tm2 = 0.0075, rsh_tm1 = 0.015}

[[corner]]
name = "ss_hot"
res = "wcs"
params = {rsh_tm2 = 0.0145, rsh_tm1 = 0.021}
"""


def test_grid_covers_every_crossing():
    points = crossings.grid(crossings.params_by_resistor_corner(LIMITS))
    assert len(points) == 5 * 3 * 3 * 3 * 3
    assert len({point.name for point in points}) == len(points)
    low_r = next(point for point in points if point.res == "bcs")
    assert low_r.params == {"rsh_tm2": 0.0075, "rsh_tm1": 0.015}


def test_resistor_corner_missing_from_the_limits_fails():
    with pytest.raises(crossings.CrossingError, match="wcs"):
        crossings.params_by_resistor_corner(LIMITS.split('[[corner]]\nname = "ss_hot"')[0])


def test_conflicting_resistor_corner_parameters_fail():
    clash = LIMITS + '\n[[corner]]\nname = "ff_hot"\nres = "bcs"\nparams = {rsh_tm2 = 0.008, rsh_tm1 = 0.015}\n'
    with pytest.raises(crossings.CrossingError, match="ff_hot"):
        crossings.params_by_resistor_corner(clash)


def test_locked_limits_give_every_resistor_corner():
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "signoff" / "classf_driver.limits.toml").read_text()
    params = crossings.params_by_resistor_corner(text)
    assert set(params) == {"typ", "bcs", "wcs"}


def test_inside_every_limit_holds():
    verdicts = crossings.judge(results((60.0, 9.99), (240.0, 5.0)), ROWS)
    assert all(not verdict.misses for verdict in verdicts)


@pytest.mark.parametrize("iq, pbias, row", [(59.99, 5.0, "core_iq"), (240.01, 5.0, "core_iq"), (100.0, 10.01, "core_pbias")])
def test_just_past_a_limit_misses(iq, pbias, row):
    verdicts = {verdict.row: verdict for verdict in crossings.judge(results((100.0, 5.0), (iq, pbias)), ROWS)}
    assert verdicts[row].misses == [("p1", iq if row == "core_iq" else pbias)]


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_and_highest_in_either_order(order):
    pairs = [(70.0, 9.0), (150.0, 4.0)]
    if order:
        pairs.reverse()
    verdicts = {verdict.row: verdict for verdict in crossings.judge(results(*pairs), ROWS)}
    assert verdicts["core_iq"].lowest[0] == 70.0
    assert verdicts["core_iq"].highest[0] == 150.0
    assert verdicts["core_pbias"].highest[0] == 9.0
    assert verdicts["core_pbias"].lowest[0] == 4.0


def test_missing_figure_fails():
    broken = results((100.0, 5.0))
    del broken[0][1]["pbias_uw"]
    with pytest.raises(crossings.CrossingError, match="printed no"):
        crossings.judge(broken, ROWS)


@pytest.mark.parametrize("garbled", ["5.0", float("nan"), None, True])
def test_garbled_figure_fails(garbled):
    broken = results((100.0, garbled))
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.judge(broken, ROWS)


def test_no_results_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.judge([], ROWS)


def test_rows_come_from_the_configuration():
    text = """
[[spec]]
name = "core_iq"
figure = "dc.iq_ua"
min = 60
max = 240

[[spec]]
name = "pout"
figure = "tran.pout_dbm"
min = -12
"""
    rows = crossings.rows_from_config(text, "dc")
    assert rows == [{"name": "core_iq", "figure": "iq_ua", "min": 60, "max": 240}]
    with pytest.raises(crossings.CrossingError):
        crossings.rows_from_config(text, "nobench")
