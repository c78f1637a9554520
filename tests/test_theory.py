# Theory layer tests

import math
import subprocess
import sys

import numpy as np
import pytest

from gorharmonic import cli, theory

ROOT3 = math.sqrt(3.0)
BETAS = (0.6 * math.pi, math.pi, 1.3 * math.pi)
PEAK = 2.0
RHO = 0.3


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "gorharmonic.cli", "theory", *arguments],
                          capture_output=True, text=True)


# Acceptance values

def test_delta_of_class_f():
    assert theory.gain_function(0.0, -1.0 / 6.0) == pytest.approx(2 / ROOT3, rel=1e-4, abs=0)


def test_class_b_harmonics():
    values = theory.current_harmonics(math.pi, third=0.0, peak=1.0)
    assert values.dc == pytest.approx(1 / math.pi, rel=1e-4, abs=0)
    assert values.first == pytest.approx(1 / 2, rel=1e-4, abs=0)
    assert values.second == pytest.approx(2 / (3 * math.pi), rel=1e-4, abs=0)
    assert values.third == pytest.approx(0.0, abs=1e-4)


def test_class_b_harmonics_scale_with_peak():
    values = theory.current_harmonics(math.pi, third=0.0, peak=PEAK)
    assert values.dc == pytest.approx(PEAK / math.pi, rel=1e-4, abs=0)
    assert values.first == pytest.approx(PEAK / 2, rel=1e-4, abs=0)
    assert values.second == pytest.approx(2 * PEAK / (3 * math.pi), rel=1e-4, abs=0)


def test_class_f_efficiency_and_load():
    class_f = theory.point()
    assert class_f.efficiency == pytest.approx(math.pi / (2 * ROOT3), rel=1e-4, abs=0)
    assert 100 * class_f.efficiency == pytest.approx(90.69, abs=0.005)
    assert class_f.load == pytest.approx(2 / ROOT3, rel=1e-4, abs=0)


def test_acceptance_rows_pass():
    rows = theory.acceptance()
    assert [row.name for row in rows][0] == "delta(0, -1/6)"
    assert all(row.passed for row in rows)


def test_acceptance_row_just_past_limit_fails():
    assert theory.Row("x", 1.0 + 0.99e-4, 1.0, 1.0).passed
    assert not theory.Row("x", 1.0 + 1.01e-4, 1.0, 1.0).passed
    assert not theory.Row("x", 1.0 - 1.01e-4, 1.0, 1.0).passed
    assert not theory.Row("x", math.nan, 1.0, 1.0).passed


def test_knee_scales_efficiency():
    assert theory.point(knee_ratio=0.25).efficiency == pytest.approx(0.75 * math.pi / (2 * ROOT3), rel=1e-9, abs=0)


# Voltage gain function

def test_delta_with_resistive_second_harmonic():
    assert theory.gain_function(1.0, -0.16) == pytest.approx(0.55, abs=1e-2)
    assert theory.gain_function(0.0, -0.16) == pytest.approx(1.15, abs=1e-2)


def test_delta_falls_over_the_second_harmonic_range():
    deltas = theory.gain_function(np.linspace(0.0, 1.0, 51), -0.16)
    assert np.all(np.diff(deltas) < 0)


def test_printed_signs_give_a_peaked_waveform():
    theta = np.linspace(0.0, math.pi, 100001)
    printed = 1.0 / theory.printed_voltage(theta, 0.0, -1.0 / 6.0).max()
    assert printed == pytest.approx(6 / 7, rel=1e-9, abs=0)
    assert abs(printed - theory.gain_function(0.0, -1.0 / 6.0)) > 0.2


def test_slope_matches_equation_four_and_vanishes_at_the_peak():
    theta = np.linspace(0.1, 3.0, 7)
    step = 1e-6
    numerical = (theory.normalised_voltage(theta + step, 0.3, -0.1)
                 - theory.normalised_voltage(theta - step, 0.3, -0.1)) / (2 * step)
    assert theory.voltage_slope(theta, 0.3, -0.1) == pytest.approx(numerical, abs=1e-8)
    peak_theta, _ = theory.waveform_peak(0.3, -0.1)
    assert abs(theory.voltage_slope(peak_theta, 0.3, -0.1)) < 1e-10


def test_class_f_peak_is_at_thirty_degrees():
    angle, value = theory.waveform_peak(0.0, -1.0 / 6.0)
    assert math.degrees(angle) == pytest.approx(30.0, abs=1e-6)
    assert value == pytest.approx(ROOT3 / 2, rel=1e-12, abs=0)


def test_drain_voltage_touches_the_knee():
    theta = np.linspace(-math.pi, math.pi, 200001)
    for k2, k3 in ((0.0, -1.0 / 6.0), (0.4, -0.1)):
        voltage = theory.drain_voltage(theta, k2, k3, vdc=1.2, knee=0.15)
        assert voltage.min() == pytest.approx(0.15, abs=1e-8)


# Greatest values, unequal candidates in both orders

def test_greatest_in_both_orders():
    assert theory.greatest([0.0, math.pi], [1.0, 2.0]) == (math.pi, 2.0)
    assert theory.greatest([math.pi, 0.0], [2.0, 1.0]) == (math.pi, 2.0)
    assert theory.greatest([0.0, math.pi], [2.0, 1.0]) == (0.0, 2.0)
    assert theory.greatest([math.pi, 0.0], [1.0, 2.0]) == (0.0, 2.0)


def test_greatest_rejects_bad_samples():
    with pytest.raises(theory.TheoryError):
        theory.greatest([], [])
    with pytest.raises(theory.TheoryError):
        theory.greatest([0.0, 1.0], [1.0])
    with pytest.raises(theory.TheoryError):
        theory.greatest([0.0, 1.0], [1.0, math.nan])


def test_waveform_peak_is_the_same_across_blocks():
    k2 = np.linspace(-1.0, 1.0, theory.PEAK_BLOCK + 7)
    angles, values = theory.waveform_peak(k2, -0.1)
    single = [float(theory.waveform_peak(value, -0.1)[1]) for value in k2[[0, theory.PEAK_BLOCK - 1, theory.PEAK_BLOCK, -1]]]
    assert values[[0, theory.PEAK_BLOCK - 1, theory.PEAK_BLOCK, -1]] == pytest.approx(single, rel=1e-15, abs=0)
    assert angles.shape == k2.shape


def test_waveform_peak_at_either_end_in_both_orders():
    # (3, -1.5) peaks at pi with 3.5 over a local peak of 2.5 near 0; (3, 1.5) peaks at 0
    k2 = np.array([3.0, 3.0])
    for k3 in (np.array([-1.5, 1.5]), np.array([1.5, -1.5])):
        angles, values = theory.waveform_peak(k2, k3)
        for angle, value, coefficient in zip(angles, values, k3):
            if coefficient < 0:
                assert (angle, value) == pytest.approx((math.pi, 3.5), rel=1e-6, abs=0)
            else:
                assert (angle, value) == pytest.approx((0.0, 5.5), rel=1e-6, abs=0)


def test_closed_form_picks_the_greatest_candidate():
    assert theory.closed_form_gain(3.0, -1.5) == pytest.approx(1 / 3.5, rel=1e-6, abs=0)
    assert theory.closed_form_gain(3.0, 1.5) == pytest.approx(1 / 5.5, rel=1e-6, abs=0)


def test_closed_form_angles_of_class_f():
    angles = theory.closed_form_angles(0.0, -1.0 / 6.0)
    assert any(abs(math.degrees(angle) - 30.0) < 1e-9 for angle in angles)


# Cross-check of the closed-form minima

def test_cross_check_agrees_on_the_map():
    assert theory.cross_check(np.linspace(-1, 1, 41), np.linspace(-0.5, 0.5, 41)) == []


def test_cross_check_along_the_special_axes():
    axis = np.linspace(-1, 1, 81)
    assert theory.cross_check(axis, [0.0]) == []
    assert theory.cross_check([0.0], axis) == []


def test_disagreement_just_past_the_limit():
    assert not theory.disagrees(1.0 + 0.99e-9, 1.0)
    assert theory.disagrees(1.0 + 1.01e-9, 1.0)
    assert theory.disagrees(1.0 - 1.01e-9, 1.0)
    assert theory.disagrees(math.nan, 1.0)


# Current harmonics against the printed closed forms

@pytest.mark.parametrize("beta", BETAS)
def test_printed_12_14_15_16_agree_with_the_integrals(beta):
    values = theory.harmonics_at_rho(beta, RHO, PEAK)
    assert theory.printed_12(beta, PEAK, RHO * PEAK) == pytest.approx(values.third, rel=1e-9, abs=1e-12)
    assert theory.printed_14(beta, PEAK, RHO) == pytest.approx(values.first, rel=1e-9, abs=0)
    assert theory.printed_15(beta, PEAK, RHO) == pytest.approx(values.second, rel=1e-9, abs=0)
    assert theory.printed_16(beta, PEAK, values.third) == pytest.approx(RHO, rel=1e-9, abs=0)


@pytest.mark.parametrize("beta", BETAS)
def test_printed_13_carries_a_stray_peak_current(beta):
    values = theory.harmonics_at_rho(beta, RHO, PEAK)
    assert abs(theory.printed_13(beta, PEAK, RHO) / values.dc - 1) > 0.1
    assert theory.corrected_13(beta, PEAK, RHO) == pytest.approx(values.dc, rel=1e-9, abs=0)


def test_printed_13_at_the_class_b_point():
    assert theory.harmonics_at_rho(math.pi, RHO, PEAK).dc == pytest.approx(0.8913, abs=1e-4)
    assert theory.printed_13(math.pi, PEAK, RHO) == pytest.approx(1.1459, abs=1e-4)


@pytest.mark.parametrize("beta", BETAS)
def test_sympy_forms_agree_with_the_integrals(beta):
    functions, _ = theory.derived_forms()
    values = theory.harmonics_at_rho(beta, RHO, PEAK)
    assert functions["dc"](beta, PEAK, RHO) == pytest.approx(values.dc, rel=1e-9, abs=0)
    assert functions["first"](beta, PEAK, RHO) == pytest.approx(values.first, rel=1e-9, abs=0)
    assert functions["second"](beta, PEAK, RHO) == pytest.approx(values.second, rel=1e-9, abs=0)
    assert functions["third"](beta, PEAK, RHO) == pytest.approx(values.third, rel=1e-9, abs=1e-12)
    assert functions["rho"](beta, PEAK, values.third) == pytest.approx(RHO, rel=1e-9, abs=0)


def test_integrals_match_a_sampled_waveform():
    beta = 1.3 * math.pi
    theta = np.linspace(-math.pi, math.pi, 1 << 16, endpoint=False)
    current = theory.drain_current(theta, beta, RHO, PEAK)
    sampled = [current.mean()] + [2 * (current * np.cos(order * theta)).mean() for order in (1, 2, 3)]
    values = theory.harmonics_at_rho(beta, RHO, PEAK)
    assert sampled == pytest.approx([values.dc, values.first, values.second, values.third], abs=1e-4)


def test_requested_third_harmonic_is_met():
    # At most of these angles the pulse rises above I_m, which marks it and changes nothing else
    for beta in BETAS:
        values = theory.current_harmonics(beta, third=-0.1, peak=PEAK)
        assert values.third == pytest.approx(-0.1, rel=1e-9, abs=0)


def test_class_a_end_of_the_range():
    values = theory.current_harmonics(2 * math.pi, third=0.0)
    assert (values.dc, values.first, values.second) == pytest.approx((0.5, 0.5, 0.0), abs=1e-12)


# Resistive sweeps

def test_sweep_corner_is_class_f():
    sweep = theory.resistive_sweep(-1.0, 1.0)
    assert float(sweep.efficiency) == pytest.approx(math.pi / (2 * ROOT3), rel=1e-9, abs=0)
    assert float(sweep.load) == pytest.approx(2 / ROOT3, rel=1e-9, abs=0)


def test_resistive_third_against_a_hand_calculation():
    # At beta = pi, rho = -2 I_F3 / I_m, and Z_F3 = Z_o with R_opt = 2 Z_o gives I_F3 = delta k3 I_m
    rho = 2 * (2 / ROOT3) / 6
    sweep = theory.resistive_sweep(-1.0, 0.0)
    assert float(sweep.third) == pytest.approx(-rho / 2, rel=1e-9, abs=0)
    assert float(sweep.efficiency) == pytest.approx(math.pi / (2 * ROOT3) * (1 + rho) / (1 + 4 * rho / 3), rel=1e-9, abs=0)
    assert float(sweep.load) == pytest.approx((2 / ROOT3) / (1 + rho), rel=1e-9, abs=0)


def test_resistive_second_meets_its_load():
    sweep = theory.resistive_sweep(0.0, 1.0)
    k2, delta = float(sweep.k2), float(sweep.delta)
    assert delta == pytest.approx(float(theory.gain_function(k2, -1.0 / 6.0)), rel=1e-6, abs=0)
    second = 2 / (3 * math.pi)
    assert delta * 50.0 * k2 / second == pytest.approx(50.0, rel=1e-9, abs=0)
    assert float(sweep.efficiency) == pytest.approx(math.pi / 4 * float(sweep.load), rel=1e-9, abs=0)


def test_paper_combined_load_follows_from_an_open_third_current():
    # Holding I_F2 at its open-third value while I_F3 is resistive gives the paper's 0.72
    delta = float(theory.resistive_sweep(0.0, 1.0).delta)
    rho = 2 * delta / 6
    assert delta / (1 + rho) == pytest.approx(0.72, abs=0.005)
    assert abs(float(theory.resistive_sweep(0.0, 0.0).load) - 0.72) > 0.03


def test_sweep_scale_follows_r_opt():
    low = float(theory.resistive_sweep(-1.0, 0.0, r_opt=50.0).efficiency)
    high = float(theory.resistive_sweep(-1.0, 0.0, r_opt=200.0).efficiency)
    assert high < low < math.pi / (2 * ROOT3)


def test_sweep_out_of_reach_fails_or_is_blank():
    with pytest.raises(theory.TheoryError, match="out of reach"):
        theory.resistive_sweep(0.0, 0.0, beta=math.radians(330))
    sweep = theory.resistive_sweep([-1.0, 0.0], 0.0, beta=math.radians(330), strict=False)
    assert math.isfinite(sweep.efficiency[0]) and math.isnan(sweep.efficiency[1])


def test_sweep_rejects_reflections_off_the_paths():
    for gamma2, gamma3 in ((0.01, 1.0), (-1.01, 1.0), (-1.0, 1.01), (-1.0, -0.01), (math.nan, 1.0)):
        with pytest.raises(theory.TheoryError):
            theory.resistive_sweep(gamma2, gamma3)


def test_sweep_tables():
    tables = theory.sweep_tables(points=5)
    assert tables.delta_map.shape == (9, 9)
    assert tables.harmonics.shape == (len(theory.THIRD_LEVELS), tables.beta_axis.size, 4)
    assert tables.extremes.shape == (len(theory.THIRD_LEVELS), tables.beta_axis.size, 2)
    assert tables.beta_axis.size == 37
    assert tables.sweep.efficiency.shape == (5, 5)
    assert not np.any(np.isnan(tables.sweep.efficiency))


def test_sweep_peak_by_hand():
    # Third at the centre, second short: rho = 2 (2/sqrt 3)/6, and the slope of
    # (1 + rho) cos - rho cos 3 theta vanishes where sin^2 = (3 - (1 + rho)/(3 rho))/4
    rho = 2 * (2 / ROOT3) / 6
    square = (3 - (1 + rho) / (3 * rho)) / 4
    cosine = math.sqrt(1 - square)
    by_hand = (1 + rho) * cosine - rho * (4 * cosine**3 - 3 * cosine)
    print(f"peak {by_hand:.6f} I_m by hand")
    assert float(theory.resistive_sweep(-1.0, 0.0).peak) == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert by_hand == pytest.approx(1.2554, abs=1e-4)
    assert float(theory.resistive_sweep(-1.0, 1.0).peak) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_comparison_rows():
    rows = theory.comparison()
    assert [paper for _, _, _, paper in rows] == [0.83, 0.73, 0.94, 0.84, 0.72]
    assert rows[0][2] == pytest.approx(0.83, abs=0.005)


# Bad input

@pytest.mark.parametrize("beta", [0.0, -1.0, 2 * math.pi * (1 + 1e-9), math.nan, math.inf, "pi", None])
def test_beta_outside_the_range_fails(beta):
    with pytest.raises(theory.TheoryError):
        theory.current_harmonics(beta)


def test_beta_at_both_ends():
    assert theory.current_harmonics(2 * math.pi).realisable
    narrow = theory.current_harmonics(1e-3)
    assert math.isfinite(narrow.dc) and not narrow.realisable


# Pulse of equation (11) within [0, I_m]

def sampled_extremes(beta, rho):
    theta = np.linspace(-0.5 * beta, 0.5 * beta, 400001)[1:-1]
    current = theory.drain_current(theta, beta, rho)
    return current.min(), current.max()


@pytest.mark.parametrize("degrees, rho", [(85, 148.358807), (120, 0.70502), (180, 0.3849), (234, 0.0046),
                                          (300, -0.05), (180, 0.0), (360, 0.2)])
def test_pulse_extremes_against_a_sampled_pulse(degrees, rho):
    beta = math.radians(degrees)
    least, greatest = theory.pulse_extremes(beta, rho)
    sampled_least, sampled_greatest = sampled_extremes(beta, rho)
    print(f"beta {degrees} deg, rho {rho}: {least:.6f} to {greatest:.6f}, sampled "
          f"{sampled_least:.6f} to {sampled_greatest:.6f}")
    assert greatest == pytest.approx(sampled_greatest, rel=1e-6, abs=1e-9)
    # The least can be a limit at the window edge, which the samples reach only within a step
    assert least == pytest.approx(sampled_least, rel=0, abs=1e-4)


def test_class_b_pulse_holds_up_to_a_sixteenth():
    # At beta = pi the pulse is (1 + rho) cos - rho cos 3 theta with rho = -2 I_F3 / I_m; its slope
    # first turns at theta = 0 when rho = 1/8, so I_F3 = -I_m/16 is the last that peaks at I_m
    assert theory.current_harmonics(math.pi, third=-1 / 16).realisable
    assert theory.current_harmonics(math.pi, third=-1 / 16 * (1 - 1e-9)).realisable
    past = theory.current_harmonics(math.pi, third=-1 / 16 - 0.002)
    assert not past.realisable and past.greatest == pytest.approx(1.000, abs=5e-4)


def test_pulse_just_inside_and_past_each_bound():
    # Above: a peak of I_m (1 + 0.9e-6) holds and one of I_m (1 + 1.1e-6) is marked; below: -0.9e-6 and -1.1e-6 I_m
    from scipy.optimize import brentq

    def peak_of(rho):
        return theory.pulse_extremes(math.pi, rho)[1] - 1.0

    inside = brentq(lambda rho: peak_of(rho) - 0.9e-6, 0.125, 0.2, xtol=1e-15)
    past = brentq(lambda rho: peak_of(rho) - 1.1e-6, 0.125, 0.2, xtol=1e-15)
    assert theory.harmonics_at_rho(math.pi, inside).realisable
    assert not theory.harmonics_at_rho(math.pi, past).realisable

    # At beta = 2 pi the pulse falls to -rho at the window's edge for a negative rho
    assert theory.harmonics_at_rho(2 * math.pi, -0.9e-6).realisable
    below = theory.harmonics_at_rho(2 * math.pi, -1.1e-6)
    assert not below.realisable and below.least == pytest.approx(-1.1e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("least, greatest, held", [
    (0.0, 1.0, True), (-0.9e-6, 1.0, True), (-1.1e-6, 1.0, False), (0.0, 1 + 0.9e-6, True),
    (0.0, 1 + 1.1e-6, False), (-1.1e-6, 1 + 1.1e-6, False)])
def test_realisable_at_each_bound(least, greatest, held):
    assert theory.realisable(least, greatest) == held


@pytest.mark.parametrize("least, greatest", [(1 + 1.1e-6, -1.1e-6), (0.5, 0.4), (math.nan, 1.0), (0.0, None)])
def test_realisable_refuses_swapped_or_garbled_extremes(least, greatest):
    with pytest.raises(theory.TheoryError):
        theory.realisable(least, greatest)


def test_cycle_extremes_count_the_time_off():
    # At 120 degrees the window's least is its edge value rho, while the device is off for the rest of the cycle
    beta = math.radians(120)
    rho = theory.rho_for_third(beta, 0.0)
    window = theory.pulse_extremes(beta, rho)
    assert window[0] == pytest.approx(rho, rel=1e-12, abs=0)
    assert theory.cycle_extremes(beta, rho) == (0.0, window[1])
    # With no time off the window's own least stands
    assert theory.cycle_extremes(2 * math.pi, 0.05) == pytest.approx((0.05, 1.0), rel=1e-12, abs=0)


# The calls that used to be refused, with I_m = 2
ISSUE_CALLS = [
    # degrees, I_F3, rho, least, greatest
    (144, 0.0, 0.221351, 0.0, 1.00482),
    (144, -0.1, 0.35692, 0.0, 1.09598),
    (216, -0.1, 0.0116533, -0.0094277, 1.0),
]


def integrated_harmonics(beta, rho, peak):
    """dc and harmonics of equation (11) by plain quadrature of the whole expression."""
    from scipy import integrate

    half = 0.5 * beta

    def current(theta):
        return float(theory.drain_current(theta, beta, rho, peak))

    values = []
    for order in range(4):
        scale = 1.0 / (2 * math.pi) if order == 0 else 1.0 / math.pi
        value, _ = integrate.quad(lambda theta: current(theta) * math.cos(order * theta), -half, half,
                                  epsabs=1e-12, epsrel=1e-12, limit=200)
        values.append(scale * value)
    return values


@pytest.mark.parametrize("degrees, third, rho, least, greatest", ISSUE_CALLS)
def test_pulses_outside_the_bound_are_marked_not_refused(degrees, third, rho, least, greatest):
    beta = math.radians(degrees)
    values = theory.current_harmonics(beta, third=third, peak=PEAK)
    print(f"beta {degrees} deg, I_F3 {third}: rho {values.rho:.6g}, pulse {values.least:.6g} to "
          f"{values.greatest:.6g} I_m, dc {values.dc:.6f}, I_1 {values.first:.6f}, I_2 {values.second:.6f}")
    assert not values.realisable
    assert values.rho == pytest.approx(rho, rel=1e-5, abs=0)
    assert values.least == pytest.approx(least, rel=1e-4, abs=1e-12)
    assert values.greatest == pytest.approx(greatest, rel=1e-5, abs=0)
    found = [values.dc, values.first, values.second, values.third]
    assert all(math.isfinite(value) for value in found)
    assert found == pytest.approx(integrated_harmonics(beta, values.rho, PEAK), rel=0, abs=1e-6)
    assert values.third == pytest.approx(third, rel=0, abs=1e-12)


@pytest.mark.parametrize("third", [0.0, -0.05])
def test_class_b_harmonics_hold_with_either_third(third):
    values = theory.current_harmonics(math.pi, third=third, peak=PEAK)
    assert values.realisable
    assert values.greatest == pytest.approx(1.0, rel=1e-12, abs=0)


def test_point_outside_the_pulse_bound_carries_its_figures():
    selected = theory.point(math.radians(85))
    print(f"85 deg: rho {selected.harmonics.rho:.6f}, peak {selected.harmonics.greatest:.4f} I_m")
    assert not selected.realisable
    assert selected.harmonics.greatest == pytest.approx(90.71, abs=0.01)
    assert selected.harmonics.rho == pytest.approx(148.358807, rel=1e-6, abs=0)
    assert math.isfinite(selected.efficiency) and math.isfinite(selected.load)
    marked = theory.point(math.radians(234), third=-0.05, k3=-0.1)
    assert not marked.realisable and marked.harmonics.least < -theory.PULSE_SLACK


def test_sweep_over_the_conduction_angle_returns_every_point():
    angles = np.radians(np.arange(90.0, 360.5, 0.5))
    found = [theory.current_harmonics(angle, 0.0) for angle in angles]
    marks = np.array([values.realisable for values in found])
    assert len(found) == angles.size
    assert all(math.isfinite(values.dc) and math.isfinite(values.first) for values in found)
    spans = [(round(math.degrees(first), 1), round(math.degrees(last), 1))
             for first, last in theory.realisable_spans(angles, marks)]
    print(f"open third realisable at {spans} deg")
    assert spans == [(148.5, 300.0), (358.0, 360.0)]


def test_realisable_spans_at_the_ends_and_alone():
    axis = np.arange(6.0)
    assert theory.realisable_spans(axis, [True, True, False, True, False, True]) == [(0.0, 1.0), (3.0, 3.0), (5.0, 5.0)]
    assert theory.realisable_spans(axis, [False] * 6) == []
    assert theory.realisable_spans(axis, [True] * 6) == [(0.0, 5.0)]


def test_realisable_spans_need_one_mark_per_angle():
    with pytest.raises(theory.TheoryError):
        theory.realisable_spans(np.arange(3.0), [True, False])
    with pytest.raises(theory.TheoryError):
        theory.realisable_spans(np.ones((2, 2)), np.ones((2, 2), dtype=bool))


@pytest.mark.parametrize("degrees, holds", [(148.2, False), (148.4, True), (299.9, True), (300.1, False),
                                             (357.5, False), (357.7, True)])
def test_open_third_pulse_holds_between(degrees, holds):
    beta = math.radians(degrees)
    least, greatest = theory.pulse_extremes(beta, theory.rho_for_third(beta, 0.0))
    print(f"beta {degrees} deg: {least:.3e} to {greatest:.9f} I_m")
    assert (least >= -theory.PULSE_SLACK and greatest <= 1 + theory.PULSE_SLACK) == holds


def test_open_third_pulse_below_zero_at_350_degrees():
    beta = math.radians(350)
    least = theory.pulse_extremes(beta, theory.rho_for_third(beta, 0.0))[0]
    assert least == pytest.approx(-7.2e-5, abs=0.1e-5)


def test_harmonics_table_marks_every_angle():
    tables = theory.sweep_tables(points=21)
    degrees = np.degrees(tables.beta_axis)
    print(f"table from {degrees[0]:.2f} to {degrees[-1]:.2f} deg, {degrees.size} angles")
    assert degrees[0] == pytest.approx(90.0) and degrees[-1] == pytest.approx(360.0)
    assert np.all(np.isfinite(tables.harmonics)) and np.all(np.isfinite(tables.extremes))

    # Every mark and figure is the one that current_harmonics gives at that angle
    for i, level in enumerate(tables.third_levels):
        for j in (0, 40, 60, 90, 160, 180):
            values = theory.current_harmonics(tables.beta_axis[j], level)
            assert tables.realisable[i, j] == values.realisable
            assert tuple(tables.extremes[i, j]) == (values.least, values.greatest)
            assert tuple(tables.harmonics[i, j]) == (values.dc, values.first, values.second, values.third)
    assert not tables.realisable[0, 0] and tables.realisable[0, 60]


# k2 and k3 where delta is defined

@pytest.mark.parametrize("name", ["k2", "k3"])
def test_coefficients_just_inside_and_past_the_bound(name):
    theory.point(**{name: 1.0})
    theory.point(**{name: -1.0})
    for value in (1.0 + 1e-9, -1.0 - 1e-9, 1e30):
        with pytest.raises(theory.TheoryError, match=f"{name} = .* lies outside -1 to 1"):
            theory.point(**{name: value})


def test_beta_where_no_rho_sets_the_third_harmonic_fails():
    from scipy.optimize import brentq

    singular = brentq(lambda beta: theory.window_coefficients(beta)[1][3], 0.42 * math.pi, 0.49 * math.pi, xtol=1e-15)
    with pytest.raises(theory.TheoryError, match="cannot be set"):
        theory.current_harmonics(singular)


@pytest.mark.parametrize("ratio", [1.0, 1.5, -0.01, math.nan, "high", True])
def test_knee_at_or_above_supply_fails(ratio):
    with pytest.raises(theory.TheoryError):
        theory.point(knee_ratio=ratio)


def test_knee_just_below_supply_passes():
    assert theory.point(knee_ratio=0.9999).efficiency > 0


@pytest.mark.parametrize("name", ["k2", "k3", "third"])
@pytest.mark.parametrize("value", [math.nan, "text", [1.0]])
def test_bad_numbers_fail(name, value):
    with pytest.raises(theory.TheoryError):
        theory.point(**{name: value})


def test_third_harmonic_region_edges():
    edge = theory.third_region(2 / ROOT3, -1.0 / 6.0)
    assert edge == pytest.approx(-1 / (3 * ROOT3), rel=1e-6, abs=0)

    # Inside the region the edge at beta = pi is computed, its pulse marked above I_m
    inside = theory.point(third=edge * (1 - 1e-6))
    assert not inside.realisable and inside.harmonics.greatest > 1.1
    with pytest.raises(theory.TheoryError, match="region of equation"):
        theory.point(third=edge * (1 + 1e-6))
    with pytest.raises(theory.TheoryError, match="region of equation"):
        theory.point(third=1e-6)


def test_third_harmonic_needs_a_negative_k3():
    with pytest.raises(theory.TheoryError, match="region of equation"):
        theory.point(k3=0.1, third=-0.01)


def test_sweep_points_must_be_whole():
    for points in (1, theory.MAX_SWEEP_POINTS + 1, 2.5, "21", True):
        with pytest.raises(theory.TheoryError):
            theory.sweep_tables(points)


# Command

def test_command_prints_the_tables(tmp_path):
    result = run_cli("--points", "5", "--plot", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "acceptance passed" in result.stdout
    assert "gating nothing" in result.stdout
    for name in ("delta_map.png", "harmonics_beta.png", "efficiency_map.png", "load_map.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_options_move_the_selected_point():
    result = run_cli("--beta", "234", "--k2", "0.2", "--k3", "-0.1", "--i3", "-0.02", "--vk-ratio", "0.1",
                     "--points", "3")
    assert result.returncode == 0, result.stderr
    selected = theory.point(math.radians(234), 0.2, -0.1, -0.02, 0.1)
    assert f"{selected.efficiency:12.6f}" in result.stdout


def test_command_with_a_positive_k3_refuses_the_sweep():
    result = run_cli("--k3", "0.1", "--points", "3")
    assert result.returncode == 2
    assert "6 of 9 sweep points are out of reach" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (("--k2", "1e30"), "k2 = 1e+30 lies outside -1 to 1"),
    (("--k3", "1e30"), "k3 = 1e+30 lies outside -1 to 1"),
])
def test_command_refuses_what_it_accepted_silently(arguments, message):
    result = run_cli(*arguments, "--points", "3")
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert "acceptance passed" not in result.stdout


def test_command_prints_the_mark_before_the_sweep_stops_it():
    # The pulse at 85 degrees peaks at 90.7 I_m, and the section III sweep at that angle is out of reach
    result = run_cli("--beta", "85", "--points", "3")
    print(result.stdout[-600:], result.stderr)
    assert result.returncode != 0
    assert "pulse peak / I_m        90.712331" in result.stdout
    assert "realisable                     no  (the pulse leaves [0, I_m])" in result.stdout
    assert "sweep points are out of reach at beta = 85 degrees" in result.stderr
    assert "acceptance passed" not in result.stdout


def test_command_marks_a_class_ab_point_and_exits_one():
    result = run_cli("--beta", "144", "--points", "3")
    assert result.returncode == 1, result.stderr
    assert "pulse peak / I_m         1.004817" in result.stdout
    assert "acceptance passed" in result.stdout
    assert "the selected point is not realisable, its pulse runs from 0 to 1.00482 I_m" in result.stdout


def test_command_prints_the_harmonics_table_with_its_marks():
    result = run_cli("--points", "3")
    assert result.returncode == 0, result.stderr
    table = result.stdout[result.stdout.index("Harmonics against the conduction angle"):]
    assert "90.0 to 360.0 deg (19 angles)" in table
    assert "   135.00" in table and table.split("   135.00")[1].split("\n")[0].endswith("no")
    assert table.split("   180.00")[1].split("\n")[0].endswith("yes")
    assert "I_F3 = +0.000 I_m: realisable at 150.0 to 300.0, 360.0 deg of the grid" in table


@pytest.mark.parametrize("arguments, message", [
    (("--beta", "0"), "(0, 360] degrees"),
    (("--beta", "400"), "(0, 360] degrees"),
    (("--vk-ratio", "1"), "V_k must lie below V_dc"),
    (("--k2", "nan"), "finite number"),
    (("--k3", "minus"), "finite number"),
    (("--i3", "-0.3"), "region of equation (20)"),
    (("--i3", "0.01"), "region of equation (20)"),
    (("--points", "1"), "expected 2 to 101"),
    (("--points", "102"), "expected 2 to 101"),
    (("--points", "many"), "whole number"),
])
def test_command_rejects_bad_input(arguments, message):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Acceptance" not in result.stdout


def test_command_fails_on_an_acceptance_miss(monkeypatch, capsys):
    rows = theory.acceptance()
    rows[0] = theory.Row(rows[0].name, rows[0].value * (1 + 2e-4), rows[0].expected, rows[0].scale)
    monkeypatch.setattr(theory, "acceptance", lambda: rows)
    assert cli.main(["theory", "--points", "3"]) == 1
    assert "FAIL" in capsys.readouterr().out
