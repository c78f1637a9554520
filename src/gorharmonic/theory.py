# Resistive-harmonic class-F theory

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

CLASS_F_K2 = 0.0
CLASS_F_K3 = -1.0 / 6.0
CLASS_B_BETA = math.pi
REFERENCE_IMPEDANCE = 50.0

# The reference paper gives no R_opt for its sweeps. R_opt = 2 Z_o, that is
# (V_dc - V_k)/I_m = Z_o, gives its 83 % with the third harmonic at the centre.
DEFAULT_R_OPT = 2 * REFERENCE_IMPEDANCE

THETA_POINTS = 1025
REFINE_STEPS = 48
SOLVE_STEPS = 52
CROSS_CHECK_LIMIT = 1e-9
PEAK_BLOCK = 4096
MAX_SWEEP_POINTS = 101

# The harmonics table starts at 90 degrees, above 84.47 degrees where no rho sets I_F3
BETA_TABLE_START = 0.5 * math.pi
THIRD_LEVELS = (0.0, -0.05, -0.1)

# Slack of the device bound on the drain current of equation (11), in units of I_m
PULSE_SLACK = 1e-6
COEFFICIENT_LIMIT = 1.0


class TheoryError(ValueError):
    pass


def number(value, name):
    """A finite real number, or TheoryError naming the input."""
    if isinstance(value, bool):
        raise TheoryError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise TheoryError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result):
        raise TheoryError(f"{name} must be a finite number, got {value!r}")
    return result


def check_beta(beta):
    beta = number(beta, "beta")
    if not 0.0 < beta <= 2.0 * math.pi * (1.0 + 1e-12):
        raise TheoryError(f"beta must lie in (0, 2 pi] rad, that is (0, 360] degrees, "
                          f"got {beta:g} rad ({math.degrees(beta):g} degrees)")
    return min(beta, 2.0 * math.pi)


def check_knee(knee_ratio):
    knee_ratio = number(knee_ratio, "V_k/V_dc")
    if knee_ratio < 0.0:
        raise TheoryError(f"V_k/V_dc must not be negative, got {knee_ratio:g}")
    if knee_ratio >= 1.0:
        raise TheoryError(f"V_k must lie below V_dc, got V_k/V_dc = {knee_ratio:g}")
    return knee_ratio


def check_coefficient(value, name):
    """k2 or k3 within +-1, where delta stays at 1/3 or more.

    Beyond 1 a harmonic swings the drain further than the fundamental and delta
    falls towards zero (1e-30 at k2 = 1e30), so the point means nothing.
    """
    value = number(value, name)
    if abs(value) > COEFFICIENT_LIMIT:
        raise TheoryError(f"{name} = {value:g} lies outside -{COEFFICIENT_LIMIT:g} to {COEFFICIENT_LIMIT:g}, "
                          "where the voltage gain function is 1/3 or more")
    return value


def check_positive(value, name):
    value = number(value, name)
    if value <= 0.0:
        raise TheoryError(f"{name} must be positive, got {value:g}")
    return value


# Voltage mapping

def normalised_voltage(theta, k2, k3):
    """Normalised drain voltage with the signs that reproduce the paper's numbers."""
    return np.cos(theta) + k2 * np.cos(2 * theta) + k3 * np.cos(3 * theta)


def printed_voltage(theta, k2, k3):
    """Normalised drain voltage with the signs of the printed equation (2)."""
    return np.cos(theta) - k2 * np.cos(2 * theta) - k3 * np.cos(3 * theta)


def voltage_slope(theta, k2, k3):
    """d/dtheta of the normalised voltage, the bracket of equation (4)."""
    cosine = np.cos(theta)
    return -np.sin(theta) * (1 - 3 * k3 + 4 * cosine * (k2 + 3 * k3 * cosine))


def drain_voltage(theta, k2, k3, vdc=1.0, knee=0.0):
    """Drain voltage of equation (1) with the swing set by the voltage gain function."""
    delta = gain_function(k2, k3)
    return vdc - delta * (vdc - knee) * normalised_voltage(theta, k2, k3)


def greatest(thetas, values):
    """Angle and value of the greatest sample, in whatever order they come."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape != np.shape(thetas):
        raise TheoryError("greatest needs one value per angle")
    if not np.all(np.isfinite(values)):
        raise TheoryError("the waveform holds a value that is not finite")
    index = int(np.argmax(values))
    return float(np.asarray(thetas, dtype=float)[index]), float(values[index])


@functools.lru_cache(maxsize=4)
def _theta_grid(points):
    theta = np.linspace(0.0, math.pi, points)
    return theta, np.cos(theta), np.cos(2 * theta), np.cos(3 * theta)


def waveform_peak(k2, k3, points=THETA_POINTS):
    """Angle and value of the waveform's maximum, found numerically.

    The waveform is even in theta, so [0, pi] is searched on a grid and the
    best grid point is refined by bisection on the slope between its
    neighbours. Arrays of k2 and k3 broadcast.
    """
    k2, k3 = np.broadcast_arrays(np.asarray(k2, dtype=float), np.asarray(k3, dtype=float))
    if not (np.all(np.isfinite(k2)) and np.all(np.isfinite(k3))):
        raise TheoryError("k2 and k3 must be finite numbers")
    flat2, flat3 = k2.ravel(), k3.ravel()
    angles, values = np.empty(flat2.size), np.empty(flat2.size)

    # Search in blocks so that a large map does not hold every sample at once
    for start in range(0, flat2.size, PEAK_BLOCK):
        block = slice(start, start + PEAK_BLOCK)
        angles[block], values[block] = _block_peak(flat2[block], flat3[block], points)
    return angles.reshape(k2.shape), values.reshape(k2.shape)


def _block_peak(k2, k3, points):
    theta, first, second, third = _theta_grid(points)
    samples = first + k2[:, None] * second + k3[:, None] * third
    index = np.argmax(samples, axis=-1)
    step = theta[1] - theta[0]
    best = theta[index]
    value = samples[np.arange(index.size), index]

    # Refine where the slope changes sign across the best grid point
    low = np.clip(best - step, 0.0, math.pi)
    high = np.clip(best + step, 0.0, math.pi)
    bracketed = (voltage_slope(low, k2, k3) > 0) & (voltage_slope(high, k2, k3) < 0)
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (low + high)
        rising = voltage_slope(middle, k2, k3) > 0
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    refined = 0.5 * (low + high)
    refined_value = normalised_voltage(refined, k2, k3)
    better = bracketed & (refined_value > value)
    return np.where(better, refined, best), np.where(better, refined_value, value)


def gain_function(k2, k3):
    """Voltage gain function delta(k2, k3) = 1 / max over theta."""
    return 1.0 / waveform_peak(k2, k3)[1]


def closed_form_angles(k2, k3):
    """Candidate angles of the printed equations (5) to (9) that are defined."""
    k2 = number(k2, "k2")
    k3 = number(k3, "k3")
    angles = [0.0, math.pi]

    def add(argument):
        if -1.0 <= argument <= 1.0:
            angles.append(math.acos(argument))

    if k3 == 0.0:
        if k2 != 0.0:
            add(-1.0 / (4.0 * k2))
    elif k2 == 0.0:
        radicand = (3.0 * k3 - 1.0) / (3.0 * k3)
        if radicand >= 0.0:
            add(0.5 * math.sqrt(radicand))
            add(-0.5 * math.sqrt(radicand))
    else:
        discriminant = k2 * k2 - 3.0 * k3 + 9.0 * k3 * k3
        if discriminant >= 0.0:
            root = math.sqrt(discriminant)
            add(-(k2 + root) / (6.0 * k3))
            add(-(k2 - root) / (6.0 * k3))
    return angles


def closed_form_gain(k2, k3):
    """delta from the greatest waveform value over the closed-form angles."""
    angles = closed_form_angles(k2, k3)
    values = [float(normalised_voltage(angle, k2, k3)) for angle in angles]
    return 1.0 / greatest(angles, values)[1]


def disagrees(numerical, closed, limit=CROSS_CHECK_LIMIT):
    """True when two values of delta differ by more than the relative limit."""
    if not (math.isfinite(numerical) and math.isfinite(closed)):
        return True
    return abs(numerical - closed) > limit * abs(closed)


@dataclass
class Disagreement:
    k2: float
    k3: float
    numerical: float
    closed: float


def cross_check(k2_values, k3_values, limit=CROSS_CHECK_LIMIT):
    """Points of a k2 x k3 grid where the numerical and closed-form delta differ."""
    k2_grid, k3_grid = np.meshgrid(np.asarray(k2_values, float), np.asarray(k3_values, float), indexing="ij")
    numerical = gain_function(k2_grid, k3_grid)
    found = []
    for (i, j), value in np.ndenumerate(numerical):
        k2, k3 = float(k2_grid[i, j]), float(k3_grid[i, j])
        closed = closed_form_gain(k2, k3)
        if disagrees(float(value), closed, limit):
            found.append(Disagreement(k2, k3, float(value), closed))
    return found


# Current formulation

def drain_current(theta, beta, rho, peak=1.0):
    """Drain current of equation (11), with gamma_3 = rho I_m."""
    half = 0.5 * beta
    theta = np.asarray(theta, dtype=float)
    wrapped = np.angle(np.exp(1j * theta))
    inside = np.abs(wrapped) < half if beta < 2 * math.pi else np.ones_like(wrapped, dtype=bool)
    pulse = (1 + rho) * (np.cos(wrapped) - math.cos(half)) / (1 - math.cos(half)) - rho * np.cos(3 * wrapped)
    return np.where(inside, peak * pulse, 0.0)


@functools.lru_cache(maxsize=512)
def window_coefficients(beta):
    """Fourier coefficients of the two parts of equation (11), per unit I_m and gamma_3.

    Equation (11) is linear in I_m and gamma_3, so each harmonic is
    I_m P[n] + gamma_3 Q[n]. Index 0 is the dc component.
    """
    beta = check_beta(beta)
    half = 0.5 * beta
    base = 1.0 - math.cos(half)

    def pulse(theta):
        return (math.cos(theta) - math.cos(half)) / base

    def trap(theta):
        return math.cos(3 * theta)

    def part(function, order):
        options = {} if order == 0 else {"weight": "cos", "wvar": order}
        value, error, *_ = integrate.quad(function, 0.0, half, epsabs=1e-13, epsrel=1e-12,
                                          full_output=1, **options)
        if not (math.isfinite(value) and error <= 1e-10):
            raise TheoryError(f"Fourier integral of order {order} did not converge at beta = {beta:g} rad")
        return value

    p_part, q_part = [], []
    for order in range(4):
        scale = 1.0 / math.pi if order == 0 else 2.0 / math.pi
        pulse_term = part(pulse, order)
        trap_term = part(trap, order)
        p_part.append(scale * pulse_term)
        q_part.append(scale * (pulse_term - trap_term))
    return tuple(p_part), tuple(q_part)


@dataclass
class Harmonics:
    """Harmonics of equation (11), with the least and greatest current of its pulse in units of I_m."""
    beta: float
    peak: float
    rho: float
    dc: float
    first: float
    second: float
    third: float
    least: float
    greatest: float

    @property
    def realisable(self):
        return realisable(self.least, self.greatest)


def rho_for_third(beta, third_ratio):
    """rho = gamma_3 / I_m that gives I_F3 = third_ratio I_m."""
    p_part, q_part = window_coefficients(beta)
    # The gamma_3 part of (11) has no third harmonic near 56.6 and 84.5
    # degrees, so no rho sets I_F3 there
    if abs(q_part[3]) < 1e-12:
        raise TheoryError(f"the third harmonic cannot be set at beta = {math.degrees(beta):.6g} degrees")
    return (third_ratio - p_part[3]) / q_part[3]


def pulse_extremes(beta, rho):
    """Least and greatest drain current of equation (11) over its window, in units of I_m.

    The slope is sin(theta) [3 rho (3 - 4 sin^2 theta) - (1 + rho) / (1 - cos(beta/2))],
    so the extremes lie at theta = 0, at the window's edge or where the bracket
    vanishes. The edge value is the limit from inside the window.
    """
    half = 0.5 * beta
    base = 1.0 - math.cos(half)

    def current(theta):
        return (1 + rho) * (math.cos(theta) - math.cos(half)) / base - rho * math.cos(3 * theta)

    angles = [0.0, min(half, math.pi)]
    if rho != 0.0:
        square = (3.0 - (1.0 + rho) / (3.0 * rho * base)) / 4.0
        if 0.0 <= square <= 1.0:
            inner = math.asin(math.sqrt(square))
            angles += [angle for angle in (inner, math.pi - inner) if angle <= half]
    values = [current(angle) for angle in angles]
    return min(values), max(values)


def cycle_extremes(beta, rho):
    """Least and greatest drain current over the whole cycle, zero outside the window included."""
    least, greatest = pulse_extremes(beta, rho)
    if beta < 2.0 * math.pi:
        least, greatest = min(least, 0.0), max(greatest, 0.0)
    return least, greatest


def realisable(least, greatest):
    """True when a pulse stays within [0, I_m], the range of a device sized for I_m."""
    least, greatest = number(least, "least current"), number(greatest, "greatest current")
    if least > greatest:
        raise TheoryError(f"the least current {least:g} I_m lies above the greatest {greatest:g} I_m")
    return least >= -PULSE_SLACK and greatest <= 1.0 + PULSE_SLACK


def current_harmonics(beta, third=0.0, peak=1.0):
    """dc, first, second and third harmonic of equation (11) for a requested I_F3.

    A pulse that leaves [0, I_m] is returned with its extremes and marked as
    not realisable, never refused.
    """
    beta = check_beta(beta)
    peak = check_positive(peak, "I_m")
    third = number(third, "I_F3")
    rho = rho_for_third(beta, third / peak)
    return harmonics_at_rho(beta, rho, peak)


def harmonics_at_rho(beta, rho, peak=1.0):
    beta = check_beta(beta)
    rho = number(rho, "rho")
    p_part, q_part = window_coefficients(beta)
    values = [peak * (p + rho * q) for p, q in zip(p_part, q_part)]
    return Harmonics(beta, peak, rho, *values, *cycle_extremes(beta, rho))


def realisable_spans(beta_axis, marks):
    """Runs of neighbouring angles whose pulse is realisable, as (first, last) pairs in radians."""
    beta_axis = np.asarray(beta_axis, dtype=float)
    marks = np.asarray(marks, dtype=bool)
    if beta_axis.ndim != 1 or beta_axis.shape != marks.shape:
        raise TheoryError("realisable_spans needs one mark per angle")
    spans, start = [], None
    for index, held in enumerate(marks):
        if held and start is None:
            start = index
        if start is not None and (not held or index == marks.size - 1):
            last = index if held else index - 1
            spans.append((float(beta_axis[start]), float(beta_axis[last])))
            start = None
    return spans


# Printed closed forms, typed as extracted from the reference paper

def printed_12(beta, peak, gamma3):
    """I_F3 of the printed equation (12)."""
    a = beta / 2
    return (peak * (math.sin(a) + 2 * math.sin(beta) + math.sin(3 * a)) / (6 * math.pi)
            + gamma3 * (math.sin(a) + 3 * math.sin(beta) + math.sin(3 * a) - 3 * beta
                        - 4 * math.sin(beta) * math.cos(beta) ** 2) / (6 * math.pi))


def printed_13(beta, peak, rho):
    """I_F,dc of the printed equation (13), stray I_m in the rho term included."""
    a = beta / 2
    return peak / (6 * math.pi * (math.cos(a) - 1)) * (
        (3 * beta * math.cos(a) - 6 * math.sin(a))
        - rho * peak * (math.sin(2 * beta) + 6 * math.sin(a) - 2 * math.sin(3 * a)
                        - 3 * beta * math.cos(a) + math.sin(beta)))


def corrected_13(beta, peak, rho):
    """Equation (13) with the stray I_m of the rho term removed."""
    return printed_13(beta, 1.0, rho) * peak


def printed_14(beta, peak, rho):
    """I_F1 of the printed equation (14)."""
    a = beta / 2
    return (peak * math.sin(a) / math.pi
            - rho * peak * math.sin(a) * (2 * math.cos(a) ** 3 - 1) / math.pi
            + peak * (1 + rho) * (2 * math.sin(a) - beta) / (2 * math.pi * (math.cos(a) - 1)))


def printed_15(beta, peak, rho):
    """I_F2 of the printed equation (15)."""
    a = beta / 2
    return (peak / (3 * math.pi) * (2 * math.sin(a) + math.sin(beta))
            + peak * rho / math.pi * ((math.sin(beta) - math.sin(a)) / 3 - math.sin(5 * a) / 5))


def printed_16(beta, peak, third):
    """rho of the printed equation (16) for a requested I_F3."""
    a = beta / 2
    return -((math.sin(a) + 2 * math.sin(beta) + math.sin(3 * a)) - 6 * math.pi * third / peak) / (
        4 * math.sin(beta) ** 3 - math.sin(beta) - 3 * beta + math.sin(a) + math.sin(3 * a))


@functools.lru_cache(maxsize=1)
def derived_forms():
    """Closed forms of the harmonics of equation (11), integrated by sympy.

    Returns functions of (beta, I_m, rho) for dc, first, second and third,
    and of (beta, I_m, I_F3) for rho. sympy is imported here because it takes
    a second or two to load and integrate.
    """
    import sympy

    theta = sympy.Symbol("theta", real=True)
    beta = sympy.Symbol("beta", positive=True)
    peak, rho, third = sympy.symbols("I_m rho I_F3", real=True)
    half = beta / 2
    current = (peak * (1 + rho) / (1 - sympy.cos(half)) * (sympy.cos(theta) - sympy.cos(half))
               - rho * peak * sympy.cos(3 * theta))

    forms = {"dc": sympy.integrate(current, (theta, -half, half)) / (2 * sympy.pi)}
    for order, name in ((1, "first"), (2, "second"), (3, "third")):
        forms[name] = sympy.integrate(current * sympy.cos(order * theta), (theta, -half, half)) / sympy.pi

    # Solve I_F3 = third for rho; the form is linear in rho
    slope = sympy.diff(forms["third"], rho)
    forms["rho"] = (third - forms["third"].subs(rho, 0)) / slope

    functions = {name: sympy.lambdify((beta, peak, rho), form, "math")
                 for name, form in forms.items() if name != "rho"}
    functions["rho"] = sympy.lambdify((beta, peak, third), forms["rho"], "math")
    return functions, forms


# Efficiency and fundamental load

def drain_efficiency(delta, harmonics, knee_ratio=0.0):
    """Drain efficiency of equation (22)."""
    knee_ratio = check_knee(knee_ratio)
    if harmonics.dc <= 0.0:
        raise TheoryError("the drain current has no positive dc component")
    return (1.0 - knee_ratio) * harmonics.first * delta / (2.0 * harmonics.dc)


def fundamental_load(delta, harmonics):
    """Z_F1 / R_opt of equation (21), with I_F1 in units of I_m / 2."""
    if harmonics.first <= 0.0:
        raise TheoryError("the drain current has no positive fundamental")
    return delta * (0.5 * harmonics.peak) / harmonics.first


def third_region(delta, k3, r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE):
    """Least I_F3 / I_m of the sweep region, where Z_F3 reaches Z_o.

    The region runs from the open (I_F3 = 0) to the centre of the chart, and
    Z_F3 = delta (V_dc - V_k) k3 / I_F3 with V_dc - V_k = R_opt I_m / 2.
    """
    return delta * 0.5 * r_opt * k3 / z0 if k3 < 0 else 0.0


def check_third(third_ratio, delta, k3, r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE):
    third_ratio = number(third_ratio, "I_F3/I_m")
    least = third_region(delta, k3, r_opt, z0)
    if third_ratio > 0.0 or third_ratio < least:
        raise TheoryError(
            f"I_F3/I_m = {third_ratio:g} lies outside the region of equation (20): "
            f"Z_F3 must run from open to Z_o = {z0:g} ohm, so I_F3/I_m must lie in "
            f"[{least:.6g}, 0] at k3 = {k3:g} and R_opt = {r_opt:g} ohm")
    return third_ratio


@dataclass
class Point:
    k2: float
    k3: float
    delta: float
    harmonics: Harmonics
    efficiency: float
    load: float

    @property
    def realisable(self):
        return self.harmonics.realisable


def point(beta=CLASS_B_BETA, k2=CLASS_F_K2, k3=CLASS_F_K3, third=0.0, knee_ratio=0.0,
          r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE):
    """delta, harmonics, efficiency and Z_F1 / R_opt at one operating point."""
    beta = check_beta(beta)
    k2 = check_coefficient(k2, "k2")
    k3 = check_coefficient(k3, "k3")
    knee_ratio = check_knee(knee_ratio)
    r_opt = check_positive(r_opt, "R_opt")
    z0 = check_positive(z0, "Z_o")
    delta = float(gain_function(k2, k3))
    third = check_third(third, delta, k3, r_opt, z0)
    harmonics = current_harmonics(beta, third)
    return Point(k2, k3, delta, harmonics,
                 drain_efficiency(delta, harmonics, knee_ratio), fundamental_load(delta, harmonics))


# Resistive sweeps of section III

@dataclass
class Sweep:
    beta: float
    k3: float
    gamma2: np.ndarray
    gamma3: np.ndarray
    k2: np.ndarray
    delta: np.ndarray
    third: np.ndarray
    efficiency: np.ndarray
    load: np.ndarray
    peak: np.ndarray
    least: np.ndarray


def resistive_sweep(gamma2, gamma3, beta=CLASS_B_BETA, k3=CLASS_F_K3, knee_ratio=0.0,
                    r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE, strict=True):
    """Efficiency and Z_F1 / R_opt for real harmonic reflections, broadcast.

    gamma2 runs from -1 (short) to 0 (centre), gamma3 from 1 (open) to 0. At
    each point k2 and I_F3 are solved together, because Z_F3 of equation (19)
    scales with the delta that k2 sets, and Z_F2 of equation (18) with the
    I_F2 that I_F3 sets. A point out of reach raises, or is NaN when strict
    is False.
    """
    beta = check_beta(beta)
    k3 = check_coefficient(k3, "k3")
    knee_ratio = check_knee(knee_ratio)
    r_opt = check_positive(r_opt, "R_opt")
    z0 = check_positive(z0, "Z_o")
    gamma2, gamma3 = np.broadcast_arrays(np.asarray(gamma2, float), np.asarray(gamma3, float))
    if not (np.all(np.isfinite(gamma2)) and np.all(np.isfinite(gamma3))):
        raise TheoryError("reflection coefficients must be finite numbers")
    if np.any(gamma2 < -1.0) or np.any(gamma2 > 0.0):
        raise TheoryError("gamma2 must run from -1 (short) to 0 (centre)")
    if np.any(gamma3 < 0.0) or np.any(gamma3 > 1.0):
        raise TheoryError("gamma3 must run from 1 (open) to 0 (centre)")

    p_part, q_part = window_coefficients(beta)
    swing = 0.5 * r_opt
    target2 = z0 * (1 + gamma2) / (1 - gamma2)
    conductance3 = (1 - gamma3) / (z0 * (1 + gamma3))

    def state(k2):
        delta = gain_function(k2, k3)
        third = delta * swing * k3 * conductance3
        rho = (third - p_part[3]) / q_part[3]
        second = p_part[2] + rho * q_part[2]
        return delta, third, rho, second

    def mismatch(k2):
        delta, _, _, second = state(k2)
        return delta * swing * k2 - target2 * second

    # Bisect on 0 <= k2 <= 1, the range of the resistive second harmonic
    low = np.zeros(gamma2.shape)
    high = np.ones(gamma2.shape)
    slack = 1e-12 * swing
    reachable = (mismatch(low) <= slack) & (mismatch(high) >= -slack) & ((gamma3 >= 1.0) | (k3 < 0.0))
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        above = mismatch(middle) >= 0.0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    k2 = np.where(gamma2 <= -1.0, 0.0, 0.5 * (low + high))
    reachable &= np.abs(mismatch(k2)) <= 1e-9 * swing

    delta, third, rho, second = state(k2)
    dc = p_part[0] + rho * q_part[0]
    first = p_part[1] + rho * q_part[1]
    reachable &= (dc > 0.0) & (first > 0.0)
    if strict and not np.all(reachable):
        raise TheoryError(f"a harmonic load is out of reach at beta = {math.degrees(beta):g} degrees: "
                          "Z_F2 needs 0 <= k2 <= 1 and a positive I_F2, Z_F3 a negative k3, and the "
                          "current a positive dc and fundamental")
    with np.errstate(divide="ignore", invalid="ignore"):
        efficiency = np.where(reachable, (1.0 - knee_ratio) * first * delta / (2.0 * dc), np.nan)
        load = np.where(reachable, delta * 0.5 / first, np.nan)
    k2, delta, third = (np.where(reachable, values, np.nan) for values in (k2, delta, third))

    # Keep the extremes of each pulse, whose peak rises above I_m as the third is drawn
    extremes = np.vectorize(lambda value: cycle_extremes(beta, float(value)), otypes=[float, float])
    least, greatest = extremes(np.where(reachable, rho, 0.0))
    peak = np.where(reachable, greatest, np.nan)
    least = np.where(reachable, least, np.nan)
    return Sweep(beta, k3, gamma2, gamma3, k2, delta, third, efficiency, load, peak, least)


# Tables for the command and the plots

@dataclass
class Tables:
    k2_axis: np.ndarray
    k3_axis: np.ndarray
    delta_map: np.ndarray
    beta_axis: np.ndarray
    third_levels: tuple
    harmonics: np.ndarray
    extremes: np.ndarray
    sweep: Sweep

    @property
    def realisable(self):
        """Mark of each level and angle of the harmonics table."""
        return (self.extremes[..., 0] >= -PULSE_SLACK) & (self.extremes[..., 1] <= 1.0 + PULSE_SLACK)


def sweep_tables(points=21, beta=CLASS_B_BETA, k3=CLASS_F_K3, knee_ratio=0.0,
                 r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE):
    """delta map, harmonics against beta, and the efficiency and Z_F1 maps."""
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or not 2 <= points <= MAX_SWEEP_POINTS:
        raise TheoryError(f"sweep points must be a whole number from 2 to {MAX_SWEEP_POINTS}, got {points!r}")
    k2_axis = np.linspace(-1.0, 1.0, 2 * points - 1)
    k3_axis = np.linspace(-0.5, 0.5, 2 * points - 1)
    delta_map = gain_function(*np.meshgrid(k2_axis, k3_axis, indexing="ij"))

    # Tabulate every level from 90 degrees, marking the pulses that leave [0, I_m]
    third_levels = THIRD_LEVELS
    beta_axis = np.linspace(BETA_TABLE_START, 2 * math.pi, 9 * (points - 1) + 1)
    harmonics = np.empty((len(third_levels), beta_axis.size, 4))
    extremes = np.empty((len(third_levels), beta_axis.size, 2))
    for i, level in enumerate(third_levels):
        for j, angle in enumerate(beta_axis):
            values = current_harmonics(angle, level)
            harmonics[i, j] = (values.dc, values.first, values.second, values.third)
            extremes[i, j] = (values.least, values.greatest)

    # Refuse a sweep with a point out of reach
    gamma2, gamma3 = np.meshgrid(np.linspace(-1.0, 0.0, points), np.linspace(1.0, 0.0, points), indexing="ij")
    sweep = resistive_sweep(gamma2, gamma3, beta, k3, knee_ratio, r_opt, z0, strict=False)
    missing = np.argwhere(np.isnan(sweep.efficiency))
    if missing.size:
        i, j = missing[0]
        raise TheoryError(
            f"{len(missing)} of {sweep.efficiency.size} sweep points are out of reach at beta = "
            f"{math.degrees(sweep.beta):g} degrees, k3 = {k3:g}, R_opt = {r_opt:g} ohm and Z_o = {z0:g} ohm, "
            f"the first at gamma2 = {gamma2[i, j]:g}, gamma3 = {gamma3[i, j]:g} (Z_F2 needs 0 <= k2 <= 1 and a "
            "positive I_F2, Z_F3 a negative k3, and the current a positive dc and fundamental)")
    return Tables(k2_axis, k3_axis, delta_map, beta_axis, third_levels, harmonics, extremes, sweep)


# Acceptance values and the paper's resistive-harmonic figures

ACCEPTANCE_LIMIT = 1e-4


@dataclass
class Row:
    name: str
    value: float
    expected: float
    scale: float

    @property
    def error(self):
        return abs(self.value - self.expected) / self.scale

    @property
    def passed(self):
        return math.isfinite(self.value) and self.error <= ACCEPTANCE_LIMIT


def acceptance():
    """Class F at beta = pi with an open third harmonic and V_k = 0."""
    peak = 1.0
    class_f = point(CLASS_B_BETA, CLASS_F_K2, CLASS_F_K3, 0.0, 0.0)
    harmonics = class_f.harmonics
    root3 = math.sqrt(3.0)

    # A zero expectation is held to the limit in units of I_m
    return [
        Row("delta(0, -1/6)", class_f.delta, 2 / root3, 2 / root3),
        Row("I_dc / I_m", harmonics.dc, peak / math.pi, peak / math.pi),
        Row("I_1 / I_m", harmonics.first, peak / 2, peak / 2),
        Row("I_2 / I_m", harmonics.second, 2 * peak / (3 * math.pi), 2 * peak / (3 * math.pi)),
        Row("I_3 / I_m", harmonics.third, 0.0, peak),
        Row("drain efficiency", class_f.efficiency, math.pi / (2 * root3), math.pi / (2 * root3)),
        Row("Z_F1 / R_opt", class_f.load, 2 / root3, 2 / root3),
    ]


PAPER_FIGURES = (
    # name, gamma2, gamma3, figure, paper's value
    ("third at the centre, second short", -1.0, 0.0, "efficiency", 0.83),
    ("second at the centre, third open", 0.0, 1.0, "efficiency", 0.73),
    ("second at the centre, third open", 0.0, 1.0, "load", 0.94),
    ("third at the centre, second short", -1.0, 0.0, "load", 0.84),
    ("both at the centre", 0.0, 0.0, "load", 0.72),
)


def comparison(beta=CLASS_B_BETA, k3=CLASS_F_K3, knee_ratio=0.0, r_opt=DEFAULT_R_OPT, z0=REFERENCE_IMPEDANCE):
    """The tool's values at the paper's resistive-harmonic points, NaN where out of reach."""
    rows = []
    for name, gamma2, gamma3, figure, paper in PAPER_FIGURES:
        sweep = resistive_sweep(gamma2, gamma3, beta, k3, knee_ratio, r_opt, z0, strict=False)
        rows.append((name, figure, float(getattr(sweep, figure)), paper))
    return rows
