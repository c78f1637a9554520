# Choice of the pair on the extracted block

import math
from pathlib import Path

import pytest

from gorharmonic import choice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "classf_driver.limits.toml"
CONFIG = ROOT / "signoff" / "classf_driver.toml"

ROWS = (
    choice.Row("pout_dbm", "tran", -12.0, "min", 3.0, "dBm"),
    choice.Row("drain_eff_pct", "tran", 45.0, "min", 5.0, "%"),
    choice.Row("h3_dbc", "tran", -15.0, "max", None, "dBc"),
    choice.Row("off_pout_dbm", "off", -40.0, "max", 3.0, "dBm"),
)


def runs(hot=(-9.8, 46.5), cold=(-6.3, 60.5), off=-44.0):
    """Printed figures of two tran runs and one off run."""
    return {
        "tran at ss_wcs_hot": ("tran", {"pout_dbm": hot[0], "drain_eff_pct": hot[1], "h3_dbc": -60.0}),
        "tran at ff_bcs_cold": ("tran", {"pout_dbm": cold[0], "drain_eff_pct": cold[1], "h3_dbc": -55.0}),
        "off at ff_bcs_hot": ("off", {"off_pout_dbm": off}),
    }


# Rows and margins

def test_rows_come_from_the_signoff_files():
    rows = {row.figure: row for row in choice.rows_from(LIMITS, CONFIG)}
    print("rows: " + ", ".join(f"{row.figure} {row.sense} {row.limit:g}" for row in rows.values()))
    assert (rows["pout_dbm"].limit, rows["pout_dbm"].sense, rows["pout_dbm"].headroom) == (-12.0, "min", 3.0)
    assert (rows["drain_eff_pct"].limit, rows["drain_eff_pct"].headroom) == (45.0, 5.0)
    assert (rows["pdc_uw"].limit, rows["pdc_uw"].sense, rows["pdc_uw"].headroom) == (750.0, "max", 40.0)
    assert (rows["off_pout_dbm"].limit, rows["off_pdc_uw"].limit) == (-40.0, 1.0)
    assert rows["h3_dbc"].headroom is None


@pytest.mark.parametrize("text, message", [
    ("[[spec\n", "cannot read"),
    ('[[spec]]\nname = "pout"\nfigure = "tran.pout_dbm"\n', "no single limit"),
    ('[[spec]]\nname = "a"\nfigure = "tran.pout_dbm"\nmin = -12\n[[spec]]\nname = "b"\nfigure = "tran.pout_dbm"\n'
     'min = -11\n', "2 binding rows"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(choice.ChoiceError, match=message):
        choice.rows_from(path)
    with pytest.raises(choice.ChoiceError):
        choice.rows_from(tmp_path / "missing.toml")


@pytest.mark.parametrize("row, inside, outside", [
    (ROWS[0], -11.999, -12.001),
    (ROWS[1], 45.001, 44.999),
    (ROWS[3], -40.001, -39.999),
])
def test_a_value_just_past_a_limit_misses(row, inside, outside):
    print(f"{row.figure}: {inside} margin {row.margin(inside):.5f}, {outside} margin {row.margin(outside):.5f}")
    assert row.met(inside) and not row.met(outside)


def test_margin_in_units_of_headroom():
    assert ROWS[1].margin(48.0) == pytest.approx(0.6, rel=1e-12, abs=0)
    assert ROWS[3].margin(-44.65) == pytest.approx(1.55, rel=1e-12, abs=0)
    assert ROWS[0].margin(-15.0) == pytest.approx(-1.0, rel=1e-12, abs=0)


# Judging the runs of one trial

def test_judge_takes_the_worst_run_in_either_order():
    first = runs(hot=(-9.8, 46.5), cold=(-6.3, 60.5))
    second = runs(hot=(-6.3, 60.5), cold=(-9.8, 46.5))
    for figures in (first, second):
        found = choice.judge(figures, ROWS)
        print(f"worst: {found.worst['drain_eff_pct']}, least {found.least:.4f} on {found.least_row}")
        assert found.worst["drain_eff_pct"]["value"] == 46.5 and found.worst["pout_dbm"]["value"] == -9.8
        assert found.least == pytest.approx(0.3, rel=1e-9, abs=0) and found.least_row == "drain_eff_pct"
        assert found.meets


def test_judge_names_a_miss():
    found = choice.judge(runs(hot=(-9.8, 44.9)), ROWS)
    print(found.misses)
    assert not found.meets and "drain_eff_pct 44.9" in found.misses[0] and "ss_wcs_hot" in found.misses[0]


@pytest.mark.parametrize("broken, message", [
    ({"drain_eff_pct": math.nan}, "not a finite number"),
    ({"drain_eff_pct": "46.5"}, "not a finite number"),
    ({"drain_eff_pct": None}, "not a finite number"),
])
def test_garbled_figure_fails(broken, message):
    figures = runs()
    figures["tran at ss_wcs_hot"][1].update(broken)
    with pytest.raises(choice.ChoiceError, match=message):
        choice.judge(figures, ROWS)


def test_missing_figure_or_run_fails():
    figures = runs()
    del figures["tran at ss_wcs_hot"][1]["drain_eff_pct"]
    with pytest.raises(choice.ChoiceError, match="printed no drain_eff_pct"):
        choice.judge(figures, ROWS)
    figures = runs()
    del figures["off at ff_bcs_hot"]
    with pytest.raises(choice.ChoiceError, match="no off run"):
        choice.judge(figures, ROWS)
    with pytest.raises(choice.ChoiceError, match="no run"):
        choice.judge({}, ROWS)


# Picking the trial

def test_pick_takes_the_greatest_least_margin_in_either_order():
    low = ((0.5, 300.0), choice.judge(runs(hot=(-9.8, 46.5)), ROWS))
    high = ((0.4, 150.0), choice.judge(runs(hot=(-9.2, 49.0)), ROWS))
    for order in ([low, high], [high, low]):
        key, found = choice.pick(order)
        print(f"picked {key} with {found.least:.3f}")
        assert key == (0.4, 150.0)


def test_pick_breaks_a_tie_the_same_way():
    first = ((0.5, 300.0), choice.judge(runs(hot=(-9.8, 47.0)), ROWS))
    second = ((0.45, 200.0), choice.judge(runs(hot=(-9.8, 47.0 + 1e-4)), ROWS))
    picked = {choice.pick(order)[0] for order in ([first, second], [second, first])}
    print(f"tie picked {picked}")
    assert picked == {(0.45, 200.0)}


def test_pick_passes_over_a_trial_just_past_a_limit():
    past = ((0.4, 150.0), choice.judge(runs(hot=(-9.2, 60.0), off=-39.999), ROWS))
    inside = ((0.5, 300.0), choice.judge(runs(hot=(-9.8, 45.5)), ROWS))
    for order in ([past, inside], [inside, past]):
        assert choice.pick(order)[0] == (0.5, 300.0)


def test_no_trial_that_meets_every_row_is_refused_with_its_figures():
    trials = [((0.5, 300.0), choice.judge(runs(hot=(-9.8, 44.0)), ROWS)),
              ((0.4, 150.0), choice.judge(runs(hot=(-12.5, 50.0)), ROWS))]
    with pytest.raises(choice.ChoiceError, match="no trial meets every row") as refused:
        choice.pick(trials)
    print(refused.value)
    assert "drain_eff_pct 44" in str(refused.value) and "pout_dbm -12.5" in str(refused.value)
    with pytest.raises(choice.ChoiceError, match="no trial"):
        choice.pick([])


def test_off_output_inside_its_budget_grows_the_clamp():
    for value, inside in ((-42.9, True), (-43.1, False)):
        found = choice.judge(runs(off=value), ROWS)
        print(f"EN-low output {value} dBm: margin {found.worst['off_pout_dbm']['margin']:.3f}")
        assert choice.off_inside_budget(found, ROWS) is inside
