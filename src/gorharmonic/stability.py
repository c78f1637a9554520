# Two-port stability

import math
import numbers
import re

import numpy as np
import skrf

from .tran import TranError, statements

VECTORS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^point\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", re.IGNORECASE)
GRID_TOLERANCE = 1e-9


class StabilityError(Exception):
    pass


# Stability figures

def two_port(s):
    """S-parameters as a complex array of shape (frequencies, 2, 2).

    Takes an skrf.Network, an array of that shape, or a single 2 x 2 matrix.
    """
    if isinstance(s, skrf.Network):
        s = s.s
    try:
        array = np.array(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise StabilityError(f"the S-parameters are not numbers: {error}") from None
    if array.shape == (2, 2):
        array = array[np.newaxis]
    if array.ndim != 3 or array.shape[1:] != (2, 2) or array.shape[0] == 0:
        raise StabilityError(f"S-parameters of shape {array.shape} are not a two-port over frequency")
    bad = ~np.isfinite(array)
    if bad.any():
        raise StabilityError(f"{np.count_nonzero(bad.any(axis=(1, 2)))} of {len(array)} frequencies hold "
                             f"S-parameters that are not finite")
    return array


def delta(s):
    """|S11 S22 - S12 S21| at each frequency."""
    array = two_port(s)
    return np.abs(array[:, 0, 0] * array[:, 1, 1] - array[:, 0, 1] * array[:, 1, 0])


def rollett_k(s):
    """Rollett's K at each frequency, from scikit-rf.

    K is undefined where S12 S21 is zero, so such a two-port is refused rather than given
    scikit-rf's infinity.
    """
    array = two_port(s)
    feedback = np.abs(array[:, 0, 1] * array[:, 1, 0])
    if not np.all(feedback > 0):
        raise StabilityError(f"S12 S21 is zero at {np.count_nonzero(feedback == 0)} frequencies, so K is undefined")
    return np.asarray(skrf.Network(s=array).stability, dtype=float)


def mu(s):
    """Edwards-Sinsky mu at each frequency, with S11 in the numerator.

    scikit-rf has no mu, so it is worked out here. mu above 1 is necessary and sufficient for
    unconditional stability, and its value grows with the distance to the unstable region.
    """
    array = two_port(s)
    s11, s12, s21, s22 = array[:, 0, 0], array[:, 0, 1], array[:, 1, 0], array[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21)
    if not np.all(denominator > 0):
        raise StabilityError(f"the mu denominator is zero at {np.count_nonzero(denominator == 0)} frequencies")
    return (1 - np.abs(s11) ** 2) / denominator


def from_port_voltages(first, second, emf=2.0):
    """S-parameters from two AC runs in a Z0 system.

    In the first run port 1 is driven by an EMF behind Z0 and port 2 is terminated in Z0; the
    second run is the mirror image. Each argument holds the complex voltages (port 1, port 2)
    of one run, as scalars or arrays over frequency.
    """
    if not isinstance(emf, numbers.Real) or isinstance(emf, bool) or not math.isfinite(emf) or emf == 0:
        raise StabilityError(f"{emf!r} V is not a usable EMF")
    try:
        voltages = [np.atleast_1d(np.asarray(value, dtype=complex)) for pair in (first, second) for value in pair]
    except (TypeError, ValueError) as error:
        raise StabilityError(f"the port voltages are not two pairs of numbers: {error}") from None
    shapes = {voltage.shape for voltage in voltages}
    if len(voltages) != 4 or len(shapes) != 1 or len(shapes.pop()) != 1:
        raise StabilityError("the port voltages differ in length or are not two pairs of rows")
    v11, v21, v12, v22 = voltages
    s = np.empty((len(v11), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v11 / emf - 1
    s[:, 1, 0] = 2 * v21 / emf
    s[:, 0, 1] = 2 * v12 / emf
    s[:, 1, 1] = 2 * v22 / emf - 1
    return two_port(s)


# Table from ngspice wrdata

def read_sweeps(text, count):
    """Frequency and S-parameters of every sweep in a wrdata table.

    The table holds one block per sp run, each headed by frequency and the real and imaginary
    columns of S_1_1, S_1_2, S_2_1 and S_2_2 (wr_singlescale, wr_vecnames, appendwrite). Every
    block must share one frequency grid. Returns the grid (Hz) and an array of shape
    (count, frequencies, 2, 2).
    """
    expected = ["frequency", *(name.lower() for name in VECTORS for _ in range(2))]
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "frequency":
            if [word.lower() for word in words] != expected:
                raise StabilityError(f"table line {number} heads {' '.join(words)}, not {' '.join(expected)}")
            blocks.append([])
            continue
        if not blocks:
            raise StabilityError(f"table line {number} comes before any header")
        if len(words) != len(expected):
            raise StabilityError(f"table line {number} has {len(words)} columns, not {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StabilityError(f"table line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise StabilityError(f"table line {number} is not finite: {line.strip()}")
        blocks[-1].append(values)

    # Check the block count and grid
    if len(blocks) != count:
        raise StabilityError(f"the table holds {len(blocks)} sweeps, not {count}")
    empty = [index for index, block in enumerate(blocks, 1) if len(block) < 2]
    if empty:
        raise StabilityError(f"sweep {empty[0]} holds fewer than two frequencies")
    arrays = [np.array(block) for block in blocks]
    frequency = arrays[0][:, 0]
    if not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise StabilityError("the frequencies of the first sweep do not rise from above zero")
    for index, array in enumerate(arrays[1:], 2):
        if array.shape != arrays[0].shape or np.max(np.abs(array[:, 0] / frequency - 1)) > GRID_TOLERANCE:
            raise StabilityError(f"sweep {index} lies on another frequency grid than sweep 1")

    # Pair the real and imaginary columns
    s = np.empty((count, len(frequency), 2, 2), dtype=complex)
    for index, array in enumerate(arrays):
        for column, (row, col) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
            s[index, :, row, col] = array[:, 1 + 2 * column] + 1j * array[:, 2 + 2 * column]
    return frequency, s


def read_points(output, count):
    """The operating points that the bench echoes before each sweep, in run order.

    Each line reads 'point SETTING LEVEL GATE_V DRAIN_A'. Returns a list of (setting, level,
    gate voltage, drain current).
    """
    found = []
    for line in output.splitlines():
        text = line.strip()
        if not text.lower().startswith("point"):
            continue
        match = POINT.match(text)
        if not match:
            raise StabilityError(f"cannot read the operating point line {text!r}")
        values = tuple(float(match.group(group)) for group in (2, 3, 4))
        if not all(math.isfinite(value) for value in values):
            raise StabilityError(f"an operating point is not finite: {text}")
        found.append((int(match.group(1)), *values))
    if len(found) != count:
        raise StabilityError(f"the run echoed {len(found)} operating points, not {count}")
    return found


# Forced gate level

def force_gate(netlist, level, cell="classf_core", node="bias", ground="VSS", name="Vforce"):
    """Copy of a netlist with a DC source from one node of a subcircuit to its ground.

    The line 'Vforce bias VSS dc LEVEL' is placed just before the cell's .ends and every other
    line is kept as it was. The node and the ground must both appear in the cell.
    """
    if not isinstance(level, numbers.Real) or isinstance(level, bool) or not math.isfinite(level):
        raise StabilityError(f"{level!r} V is not a gate level")
    lines = netlist.splitlines(keepends=True)
    try:
        found = statements(lines)
    except TranError as error:
        raise StabilityError(str(error)) from None

    # Find the cell and its nets
    starts, ends, nets, inside = [], [], set(), False
    for indices, text in found:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise StabilityError(f"subcircuit {cell} holds a nested .subckt")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                starts.append(indices[0])
                nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            if inside:
                ends.append(indices[0])
            inside = False
        elif inside and not keyword.startswith("."):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
            if words[0].lower() == name.lower():
                raise StabilityError(f"subcircuit {cell} already holds {words[0]}")
    if inside:
        raise StabilityError(f"subcircuit {cell} has no .ends")
    if not starts:
        raise StabilityError(f"no subcircuit {cell} in the netlist")
    if len(starts) > 1:
        raise StabilityError(f"subcircuit {cell} is defined {len(starts)} times")
    for net in (node, ground):
        if net.lower() not in nets:
            raise StabilityError(f"subcircuit {cell} has no node {net}")

    # Insert the source above .ends
    ending = lines[ends[0]][len(lines[ends[0]].rstrip("\r\n")):] or "\n"
    source = f"{name} {node} {ground} dc {level:.9g}{ending}"
    return "".join(lines[:ends[0]]) + source + "".join(lines[ends[0]:])
