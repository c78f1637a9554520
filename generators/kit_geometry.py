# Kit geometry of rppd and cap_cmim

import math


class GeometryError(ValueError):
    pass


# Kit figures for rppd and cap_cmim at the typical corner, read from the
# kit's resistor and capacitor model files and fitted to a 10 mV ngspice
# run (0.5 x 10 um gives 5218 ohm, 0.5 x 40 um gives 20453 ohm).
RPPD_SHEET = 260.0
RPPD_WIDTH_GROWTH = 0.012e-6
RPPD_HEAD = 35e-6
CMIM_AREA = 1.5e-3
CMIM_FRINGE = 40e-12

GRID = 0.005e-6
RPPD_SEGMENT_MAX = 40e-6
RPPD_MIN_LENGTH = 0.5e-6
CMIM_MIN_SIDE = 1.14e-6
CMIM_MAX_AREA = 5625e-12


def snap(value):
    return round(value / GRID) * GRID


def rppd_segments(resistance, width, step=1):
    """Split a resistance into equal straight rppd segments."""
    head = 2 * RPPD_HEAD / width
    effective = width + RPPD_WIDTH_GROWTH
    count = step
    while True:
        length = (resistance / count - head) * effective / RPPD_SHEET
        if length <= RPPD_SEGMENT_MAX:
            break
        count += step
    length = snap(length)
    if length < RPPD_MIN_LENGTH:
        raise GeometryError(f"rppd of {resistance} ohm at w = {width} is below the kit's {RPPD_MIN_LENGTH * 1e6:g} um length")
    actual = count * (RPPD_SHEET * length / effective + head)
    return count, length, actual


def cmim_side(capacitance):
    """Side of the square cap_cmim for a capacitance."""
    side = (-4 * CMIM_FRINGE + math.sqrt(16 * CMIM_FRINGE**2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    side = snap(side)
    if side < CMIM_MIN_SIDE:
        raise GeometryError(f"cap_cmim of {capacitance} F is below the kit's {CMIM_MIN_SIDE * 1e6:g} um side")
    if side * side > CMIM_MAX_AREA:
        raise GeometryError(f"cap_cmim of {capacitance} F is over the kit's {CMIM_MAX_AREA * 1e12:g} um2 for one device")
    actual = CMIM_AREA * side * side + 4 * CMIM_FRINGE * side
    return side, actual
