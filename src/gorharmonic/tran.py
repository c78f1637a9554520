# Transient bench analysis

import cmath
import json
import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .device import MODEL, TERMINALS, on_net, parse_printed

SETTLED_LIMIT = 1e-3
MIN_SAMPLES_PER_CYCLE = 32
GRID_TOLERANCE = 1e-6
REFERENCE = 50.0
WORD = re.compile(r"\S+")
PROBE = re.compile(r"vprobe_\d+", re.IGNORECASE)


class TranError(Exception):
    pass


# Sizing record of a bench

def read_record(path, keys):
    """The sizing record that a bench reads, refused when it is unreadable or lacks a key the bench needs."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TranError(f"cannot read the sizing record {path}: {error}") from None
    if not isinstance(record, dict):
        raise TranError(f"{path} is not a sizing record")
    for key in keys:
        if key not in record:
            raise TranError(f"the sizing record {path} lacks {key}")
    return record


# Probes on the main device

def statements(lines):
    """Netlist statements as [raw line indices, folded text], comments and blanks left out."""
    found = []
    for index, raw in enumerate(lines):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise TranError(f"continuation before any statement: {text}")
            found[-1][0].append(index)
            found[-1][1] += " " + text[1:].strip()
        else:
            found.append([[index], text])
    return found


def cell_statements(found, cell):
    """Statements between the .subckt line of one cell and its .ends."""
    inside, body, definitions = False, [], 0
    for statement in found:
        words = statement[1].split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise TranError(f"subcircuit {cell} holds a nested .subckt")
            if len(words) < 2:
                raise TranError(f"cannot read a subcircuit name from {statement[1]!r}")
            inside = words[1].lower() == cell.lower()
            definitions += inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(statement)
    if inside:
        raise TranError(f"subcircuit {cell} has no .ends")
    if definitions == 0:
        raise TranError(f"no subcircuit {cell} in the netlist")
    if definitions > 1:
        raise TranError(f"subcircuit {cell} is defined {definitions} times")
    return body


# Couplings between the spirals

SPIRAL_MODEL = "inductor"
SERIES_INDUCTOR = "lseries"


def instance_model(words):
    """Subcircuit name of an instance statement: its last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise TranError(f"cannot read the subcircuit of {' '.join(words)!r}")
    return names[-1]


def series_inductor_paths(netlist, path="xdut", cell="classf_driver", roles=("L1", "L2", "L3", "LM")):
    """Expanded name of each spiral's series inductor from the deck's top level.

    A spiral is the cell's instance X<role>, either of the spiral model itself
    (the schematic) or of a subcircuit that holds one instance of it (the
    extracted cells), whose first terminal must be the subcircuit's first port,
    so that the current runs from LA to LB as the coupling estimate takes it.
    """
    found = statements(netlist.splitlines())
    body = cell_statements(found, cell)
    ports = {}
    for _, text in found:
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 2:
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    paths = {}
    for role in roles:
        name = f"x{role}".lower()
        matches = [text.split() for _, text in body if text.split()[0].lower() == name]
        if len(matches) != 1:
            raise TranError(f"{cell} holds {len(matches)} instances {name}, not one")
        model = instance_model(matches[0]).lower()
        if model == SPIRAL_MODEL:
            paths[role] = f"l.{path}.{name}.{SERIES_INDUCTOR}"
            continue
        inner = [text.split() for _, text in cell_statements(found, model)
                 if text.split()[0].lower().startswith("x") and instance_model(text.split()).lower() == SPIRAL_MODEL]
        if len(inner) != 1:
            raise TranError(f"{model}, the subcircuit of {name}, holds {len(inner)} spiral models, not one")
        if model not in ports or inner[0][1].lower() != ports[model][0]:
            raise TranError(f"the spiral model in {model} does not start at the subcircuit's first port")
        paths[role] = f"l.{path}.{name}.{inner[0][0].lower()}.{SERIES_INDUCTOR}"
    return paths


def coupling_lines(netlist, couplings, path="xdut", cell="classf_driver"):
    """K elements at the deck's top level between the spirals' series inductors.

    ngspice reaches an inductor inside an instance only from the top level,
    so the benches write these beside their instance of the cell.
    """
    paths = series_inductor_paths(netlist, path, cell)
    lines = []
    for key, k in couplings.items():
        first, _, second = key.partition("_")
        if first not in paths or second not in paths or not (math.isfinite(k) and abs(k) < 1.0):
            raise TranError(f"cannot couple {key} with k = {k!r}")
        lines.append(f"K{key} {paths[first]} {paths[second]} {k:.9e}")
    return lines


def with_couplings(netlist, couplings, path="xdut", cell="classf_driver"):
    """The netlist with the K elements appended at its top level, for a deck that includes it."""
    if not couplings:
        return netlist
    lines = coupling_lines(netlist, couplings, path, cell)
    return (netlist.rstrip("\n") + f"\n* Couplings between the spirals' series inductors, at the deck's top level\n"
            + "\n".join(lines) + "\n")


def drain_side(words, drain, model):
    """Terminal ('d' or 's') of a model instance that sits on the drain net, or None."""
    if len(words) < 6 or words[5].lower() != model.lower():
        raise TranError(f"cannot read the four terminals of {words[0]} from {' '.join(words)!r}")
    nets = dict(zip(TERMINALS, words[1:5]))
    sides = [side for side in ("d", "s") if on_net(nets[side], drain)]
    if len(sides) == 2:
        raise TranError(f"{words[0]} has both channel terminals on {drain}")
    return sides[0] if sides else None


def insert_probes(netlist, cell="classf_core", drain="DRAIN", model=MODEL):
    """Netlist with a 0 V source in series with the drain-side terminal of every main-device finger.

    Vprobe_k runs from the drain net (+) to the new node <net>_probe_k (-), so i(Vprobe_k) is the
    current into that finger from the drain net. Only the finger lines of the cell are rewritten
    (folded onto one line), and every other line is kept as it was. Returns the text and the
    probe names in netlist order.
    """
    lines = netlist.splitlines(keepends=True)
    found = statements(lines)
    body = cell_statements(found, cell)

    # Refuse a netlist that was probed before
    earlier = [statement[1].split()[0] for statement in found if PROBE.fullmatch(statement[1].split()[0])]
    if earlier:
        raise TranError(f"the netlist already holds the probes {', '.join(earlier)}")

    # Find the fingers
    fingers = []
    for statement in body:
        words = statement[1].split()
        if words[0].startswith(".") or model.lower() not in (word.lower() for word in words):
            continue
        side = drain_side(words, drain, model)
        if side:
            fingers.append((statement, side))
    if not fingers:
        raise TranError(f"no {model} in {cell} has a channel terminal on {drain}")

    # Refuse names that the netlist already holds
    probes, nodes = [], []
    for number, (statement, side) in enumerate(fingers, 1):
        probes.append(f"Vprobe_{number}")
        nodes.append(f"{statement[1].split()[1 + TERMINALS.index(side)]}_probe_{number}")
    taken = {word.lower() for statement in found for word in statement[1].split()}
    clashes = [name for name in (*probes, *nodes) if name.lower() in taken]
    if clashes:
        raise TranError(f"the netlist already holds {', '.join(clashes)}")

    # Rewrite each finger behind its probe
    replaced, dropped = {}, set()
    for (statement, side), probe, node in zip(fingers, probes, nodes):
        indices, text = statement
        span = list(WORD.finditer(text))[1 + TERMINALS.index(side)]
        net = span.group()
        ending = lines[indices[-1]][len(lines[indices[-1]].rstrip("\r\n")):] or "\n"
        rewritten = text[:span.start()] + node + text[span.end():]
        replaced[indices[0]] = f"{probe} {net} {node} dc 0{ending}{rewritten}{ending}"
        dropped.update(indices[1:])

    text = "".join(replaced.get(index, line) for index, line in enumerate(lines) if index not in dropped)
    return text, probes


def finger_gates(netlist, cell="classf_core", drain="DRAIN", model=MODEL):
    """Gate net of the main device's fingers, each with its finger count, in netlist order.

    A schematic instance carries its fingers as ng, an extracted netlist one
    instance per finger, so the count is the sum of ng over the instances on
    each gate net.
    """
    found = statements(netlist.splitlines(keepends=True))
    counts = {}
    for statement in cell_statements(found, cell):
        words = statement[1].split()
        if words[0].startswith(".") or model.lower() not in (word.lower() for word in words):
            continue
        if not drain_side(words, drain, model):
            continue
        fingers = 1
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() == "ng":
                try:
                    fingers = int(value.strip("'\""))
                except ValueError:
                    raise TranError(f"{words[0]} gives ng as {value!r}, not a whole number") from None
                if fingers < 1:
                    raise TranError(f"{words[0]} gives ng = {fingers}")
        counts[words[2]] = counts.get(words[2], 0) + fingers
    if not counts:
        raise TranError(f"no {model} in {cell} has a channel terminal on {drain}")
    return counts


def gate_vectors(gates, path="xdut", cell_path="xcore"):
    """ngspice vector of each finger gate net, with its finger count."""
    return {f"v({path}.{cell_path}.{net.lower()})": count for net, count in gates.items()}


def mean_gate_amplitude(phasor_by_vector, gates):
    """Fundamental amplitude at the main gate, the mean over every finger's gate terminal (V)."""
    total = sum(gates.values())
    if total < 1:
        raise TranError("no finger to take the gate amplitude over")
    return sum(abs(phasor_by_vector[name]) * count for name, count in gates.items()) / total


# Table from ngspice wrdata

def replace_device(netlist, c_dev, cell="classf_core", drain="DRAIN", model=MODEL):
    """Netlist with the main device's fingers taken out of the cell and C_dev and a 1 A AC source in their place.

    The fingers are commented out, and Cdev_plane and Iplane run from the drain net to the net
    of the fingers' other channel terminal, so v(drain) is the impedance at the current-generator
    plane with the device's own capacitance in place. Returns the text.
    """
    if not (isinstance(c_dev, (int, float)) and math.isfinite(c_dev) and c_dev > 0):
        raise TranError(f"C_dev {c_dev!r} F is not a capacitance")
    lines = netlist.splitlines(keepends=True)
    found = statements(lines)
    body = cell_statements(found, cell)

    # Find the fingers and the net they return to
    fingers, returns = [], set()
    for statement in body:
        words = statement[1].split()
        if words[0].startswith(".") or model.lower() not in (word.lower() for word in words):
            continue
        side = drain_side(words, drain, model)
        if side:
            fingers.append(statement)

            # An extracted finger returns to a piece of its net (NET__...), so the plane takes the net itself
            returns.add(words[1 + TERMINALS.index("s" if side == "d" else "d")].split("__")[0])
    if not fingers:
        raise TranError(f"no {model} in {cell} has a channel terminal on {drain}")
    if len(returns) != 1:
        raise TranError(f"the fingers return to {', '.join(sorted(returns))}, not to one net")
    taken = {statement[1].split()[0].lower() for statement in found}
    if {"cdev_plane", "iplane"} & taken:
        raise TranError("the netlist already holds Cdev_plane or Iplane")

    # Comment the fingers out and put the plane's elements after the first
    ground = returns.pop()
    for number, (indices, _) in enumerate(fingers):
        for index in indices:
            lines[index] = "* taken out for the plane: " + lines[index]
        if number == 0:
            ending = lines[indices[-1]][len(lines[indices[-1]].rstrip("\r\n")):] or "\n"
            lines[indices[-1]] += (f"Cdev_plane {drain} {ground} {c_dev:.9e}{ending}"
                                   f"Iplane {ground} {drain} dc 0 ac 1{ending}")
    return "".join(lines)


def read_table(text, names):
    """Time and the named vectors of a wrdata table written with wr_singlescale and wr_vecnames.

    Names match the table's header without regard to case. Returns the time array (s) and a
    dict from each requested name to its array.
    """
    if isinstance(names, str):
        names = [names]
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise TranError("the table is empty")
    head, *rows = rows
    if not rows:
        raise TranError(f"the table holds a header ({' '.join(head)}) but no rows")

    # Locate the columns
    header = [word.lower() for word in head]
    if header[0] in header[1:]:
        raise TranError(f"the scale {head[0]} repeats in the header, so the table lacks wr_singlescale")
    columns = {}
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise TranError(f"the table holds no vector {name} (it holds {', '.join(head[1:])})")
        if count > 1:
            raise TranError(f"the table holds {name} {count} times")
        columns[name] = header.index(name.lower())

    # Read the rows
    values = np.empty((len(rows), len(head)))
    for number, row in enumerate(rows, 2):
        if len(row) != len(head):
            raise TranError(f"table line {number} has {len(row)} columns, not {len(head)}")
        try:
            values[number - 2] = [float(word) for word in row]
        except ValueError:
            raise TranError(f"table line {number} is not numeric: {' '.join(row)}") from None
        if not np.all(np.isfinite(values[number - 2])):
            raise TranError(f"table line {number} is not finite: {' '.join(row)}")

    # Check that time rises from row to row
    time = values[:, 0]
    if len(time) < 2:
        raise TranError("the table holds a single row, so time cannot rise")
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if stalls.size:
        raise TranError(f"the time scale does not rise at table line {stalls[0] + 3}")
    return time, {name: values[:, column].copy() for name, column in columns.items()}


# Fourier components over whole cycles

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def samples_per_cycle(time, f0):
    """Samples in one cycle of f0 on a uniform time grid."""
    if not is_number(f0) or f0 <= 0:
        raise TranError(f"{f0!r} Hz is not a frequency")
    if time.ndim != 1 or len(time) < 2:
        raise TranError(f"a window needs a row of at least two times, not shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise TranError("the time samples are not finite")

    # Compare every step with the mean step. wrdata writes nine digits unless numdgt is raised, and on a
    # long run that alone makes the steps look uneven, so the deck must set numdgt to 15.
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise TranError(f"the time scale does not rise (mean step {step} s)")
    deviation = np.max(np.abs(np.diff(time) - step)) / step
    if deviation > GRID_TOLERANCE:
        raise TranError(
            f"the time step varies by {deviation:.3g} of {step:.6g} s, so the samples are not on a "
            f"uniform grid (linearize, and write with numdgt 15)"
        )

    exact = 1 / (f0 * step)
    count = round(exact)
    if abs(exact - count) > GRID_TOLERANCE:
        raise TranError(f"one cycle of {f0:.6g} Hz holds {exact:.9g} samples, not a whole number")
    if count < MIN_SAMPLES_PER_CYCLE:
        raise TranError(f"one cycle holds {count} samples, fewer than {MIN_SAMPLES_PER_CYCLE}")
    return count


def phasors(time, values, f0, orders=(0, 1, 2, 3)):
    """Fourier components of a signal over whole cycles of f0 on a uniform grid.

    The window is [t0, t0 + N/f0), so the sample at its end is left out. Order 0 gives the
    mean. Order n gives the complex peak amplitude X_n, for which the signal holds
    Re(X_n exp(j 2 pi n f0 (t - t0))), so its phase is referred to the window start t0.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise TranError(f"{values.shape} values against {time.shape} times")
    if not np.all(np.isfinite(values)):
        raise TranError(f"the signal holds {np.count_nonzero(~np.isfinite(values))} values that are not finite")
    count = samples_per_cycle(time, f0)
    if len(time) % count:
        raise TranError(
            f"{len(time)} samples are {len(time) / count:.4g} cycles of {count} samples, not a whole number "
            f"(leave out the end point)"
        )

    # Sum against the exact grid phase
    angle = 2 * np.pi * np.arange(len(time)) / count
    result = {}
    for order in orders:
        if not isinstance(order, numbers.Integral) or isinstance(order, bool) or order < 0:
            raise TranError(f"harmonic order {order!r} is not a whole number of at least zero")
        if 2 * order >= count:
            raise TranError(f"order {order} lies at or above half of {count} samples per cycle")
        if order == 0:
            result[0] = float(np.mean(values))
        else:
            result[order] = complex(2 * np.mean(values * np.exp(-1j * order * angle)))
    return result


def cycle_window(time, f0, first, cycles):
    """Index slice of the samples in cycles [first, first + cycles) of f0, counted from time zero."""
    time = np.asarray(time, dtype=float)
    per_cycle = samples_per_cycle(time, f0)
    for value in (first, cycles):
        if not isinstance(value, numbers.Integral) or isinstance(value, bool):
            raise TranError(f"{value!r} is not a whole number of cycles")
    if first < 0 or cycles < 1:
        raise TranError(f"cycles {first} to {first + cycles} do not form a window")

    # Place the window start on a sample
    step = (time[-1] - time[0]) / (len(time) - 1)
    exact = (first / f0 - time[0]) / step
    start = round(exact)
    if abs(exact - start) > GRID_TOLERANCE or start < 0:
        raise TranError(f"cycle {first} does not start on a sample of the run")
    stop = start + cycles * per_cycle
    if stop > len(time):
        raise TranError(
            f"cycles {first} to {first + cycles} end past the run, which holds {len(time) / per_cycle:.4g} cycles"
        )
    return slice(start, stop)


# Settling between windows

def window_change(first, second):
    """Relative change of the DC power from one window to the next."""
    for value in (first, second):
        if not is_number(value):
            raise TranError(f"window power {value!r} is not a finite number")
    if first == 0:
        raise TranError("the first window's power is zero, so no relative change can be formed")
    return abs(second - first) / abs(first)


def check_settled(first, second, limit=SETTLED_LIMIT):
    change = window_change(first, second)
    if change > limit:
        raise TranError(
            f"the DC power moved from {first:.6g} to {second:.6g} between the last two windows, "
            f"{100 * change:.4g} %, over {100 * limit:.3g} %, so the run has not settled"
        )
    return change


# Printed figures

@dataclass(frozen=True)
class Measured:
    """Readings of the last window of the run.

    Phasors are complex peak amplitudes from phasors() (V and A), powers are window means (W).
    vout maps orders 1, 2 and 3 to the output voltage phasors. idrain is the sum of the probe
    phasors, so it flows into the drain, and iin flows into RF_IN. pdrain_dc is the drain's DC
    power, the mean of v_d times the mean of i_d (the mean of v_d i_d would be the device's
    dissipation, which the RF output lowers), and psupply the mean of v i summed over the supplies, with i delivered by each
    supply. vd_peak is the greatest drain voltage over the whole run (V) and emf the peak EMF of
    the source (V), which sits behind the source resistance (ohm).
    """

    vout: dict
    vdrain: complex
    idrain: complex
    pdrain_dc: float
    psupply: float
    vin: complex
    iin: complex
    vd_peak: float
    emf: float
    load: float = REFERENCE
    source: float = REFERENCE


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def figures(measured):
    """The bench's printed figures, in dBm, dBc, dB, uW, percent and V."""
    out = measured.vout

    # Refuse readings that are not finite
    if not isinstance(out, Mapping):
        raise TranError(f"the output phasors come as {type(out).__name__}, not a mapping from order")
    for order in (1, 2, 3):
        if order not in out:
            raise TranError(f"no output phasor of order {order}")
    phasor_values = (out[1], out[2], out[3], measured.vdrain, measured.idrain, measured.vin, measured.iin)
    if not all(isinstance(value, numbers.Complex) and cmath.isfinite(value) for value in phasor_values):
        raise TranError("a phasor is not a finite number")
    for name in ("pdrain_dc", "psupply", "vd_peak", "emf", "load", "source"):
        if not is_number(getattr(measured, name)):
            raise TranError(f"{name} {getattr(measured, name)!r} is not a finite number")
    for name in ("emf", "load", "source"):
        if not getattr(measured, name) > 0:
            raise TranError(f"{name} {getattr(measured, name)!r} must lie above zero")

    # Refuse powers that leave a ratio undefined
    pout = abs(out[1]) ** 2 / (2 * measured.load)
    pin = 0.5 * (measured.vin * complex(measured.iin).conjugate()).real
    if not pout > 0:
        raise TranError("the output carries no fundamental, so gain and efficiency are undefined")
    for order in (2, 3):
        if out[order] == 0:
            raise TranError(f"the output carries no harmonic {order}, so its level in dBc is undefined")
    if not pin > 0:
        raise TranError(f"the input takes {pin * 1e6:.6g} uW, not a positive power, so the gain is undefined")
    if not measured.pdrain_dc > 0:
        raise TranError(f"the drain takes {measured.pdrain_dc * 1e6:.6g} uW DC, not a positive power")
    if not measured.psupply > 0:
        raise TranError(f"the supplies deliver {measured.psupply * 1e6:.6g} uW, not a positive power")

    # Work out the figures
    pdrain = -0.5 * (measured.vdrain * complex(measured.idrain).conjugate()).real
    return {
        "pout_dbm": dbm(pout),
        "h2_dbc": 10 * math.log10(abs(out[2]) ** 2 / abs(out[1]) ** 2),
        "h3_dbc": 10 * math.log10(abs(out[3]) ** 2 / abs(out[1]) ** 2),
        "pdc_uw": measured.psupply * 1e6,
        "drain_eff_pct": 100 * pdrain / measured.pdrain_dc,
        "vd_peak_v": float(measured.vd_peak),
        "pin_uw": pin * 1e6,
        "gain_db": 10 * math.log10(pout / pin),
        "overall_eff_pct": 100 * pout / (measured.psupply + pin),
        "pavail_dbm": dbm(measured.emf ** 2 / (8 * measured.source)),
    }


# One run of the bench

SUPPLIES = (("i(vvddpa)", "vdd_pa"), ("i(vvdd)", "vdd"), ("i(ven)", "vdd"))


def window_readings(time, waves, f0, window, supplies, path, gates=None):
    """DC powers (W) and phasors (V and A) over one window, with the fundamental at each finger gate net."""
    drain = waves[f"v({path}.drain)"]
    readings = {
        "psupply": sum(-voltage * phasors(time[window], waves[name][window], f0, (0,))[0]
                       for name, voltage in supplies),
        "pdrain_dc": (phasors(time[window], drain[window], f0, (0,))[0]
                      * phasors(time[window], waves["id"][window], f0, (0,))[0]),
    }
    for name, vector in (("vout", "v(rf_out)"), ("vdrain", f"v({path}.drain)"), ("idrain", "id"),
                         ("vin", "v(rf_in)"), ("iin", "i(vin)"), ("vgate", f"v({path}.xcore.gate)")):
        readings[name] = phasors(time[window], waves[vector][window], f0)
    readings["gates"] = {vector: phasors(time[window], waves[vector][window], f0, (1,))[1]
                         for vector in (gates or {})}
    return readings


def generator_phasors(vdrain, idrain, c_dev, f0, orders=(1, 2, 3)):
    """Current of the device's own generator at each order, with C_dev taken out of the drain current.

    vdrain and idrain map orders to phasors (V and A), idrain flowing into the drain, so
    I_gen,n = I_d,n - j n w0 C_dev V_n.
    """
    if not (is_number(c_dev) and c_dev >= 0):
        raise TranError(f"C_dev {c_dev!r} F is not a capacitance")
    if not (is_number(f0) and f0 > 0):
        raise TranError(f"f0 {f0!r} Hz is not a frequency")
    found = {}
    for order in orders:
        if order not in vdrain or order not in idrain:
            raise TranError(f"no drain phasor of order {order}")
        found[order] = complex(idrain[order]) - 1j * order * 2 * math.pi * f0 * c_dev * complex(vdrain[order])
    return found


def generator_current(time, vdrain, idrain, c_dev):
    """The generator's current over time, i_d - C_dev dv_d/dt, on a uniform grid (A)."""
    time, vdrain, idrain = (np.asarray(values, dtype=float) for values in (time, vdrain, idrain))
    if not (time.shape == vdrain.shape == idrain.shape) or time.size < 3:
        raise TranError("the drain waveforms need three or more samples each, on one time scale")
    return idrain - c_dev * np.gradient(vdrain, time)


def drain_figures(vdrain, generator):
    """V_n / I_gen,n seen by the generator at n = 1, 2, 3, with the sign that makes a resistive load positive."""
    found = {}
    for order in (1, 2, 3):
        current = generator[order]
        if current == 0:
            raise TranError(f"the generator carries no current at {order} f0")
        impedance = -complex(vdrain[order]) / current
        found[f"drain_z{order}_ohm"] = abs(impedance)
        found[f"drain_z{order}_phase_deg"] = math.degrees(cmath.phase(impedance))
    return found


def analyse(output, table, timing, record, source_ohm=REFERENCE, load_ohm=REFERENCE, path="xdut", c_dev=None,
            gates=None):
    """Figures of one transient run, from its ngspice output and wrdata table.

    The run must print vd_peak (the whole-run maximum of the drain voltage) and write, on the
    linearized grid from time zero, v(rf_out), v(<path>.drain), v(rf_in), v(<path>.xcore.gate),
    id (the sum of the probe currents), i(vin) (into RF_IN) and the supply currents i(vvddpa),
    i(vvdd) and i(ven).
    timing gives the cycles to settle and per window, and the supply voltages vdd_pa and vdd (V).
    record gives f0_hz and drive.emf_v. The two windows after the settling cycles are compared,
    and the figures come from the second. gates maps the vector of each finger gate net to its
    finger count (gate_vectors); without it the gate amplitude is read at <path>.xcore.gate.
    """
    gates = gates or {f"v({path}.xcore.gate)": 1}
    try:
        f0 = float(record["f0_hz"])
        emf = float(record["drive"]["emf_v"])
        settle, cycles = timing["settle"], timing["window"]
        supplies = [(name, float(timing[key])) for name, key in SUPPLIES]
    except (KeyError, TypeError, ValueError) as error:
        raise TranError(f"the timing or sizing record lacks a usable {error}") from None

    # Read the peak and the table
    printed = parse_printed(output)
    if "vd_peak" not in printed:
        raise TranError("ngspice printed no vd_peak")
    names = ["v(rf_out)", f"v({path}.drain)", "v(rf_in)", f"v({path}.xcore.gate)", "id", "i(vin)",
             *(name for name, _ in supplies)]
    time, waves = read_table(table, [*names, *(name for name in gates if name not in names)])

    # Compare the two windows
    first = window_readings(time, waves, f0, cycle_window(time, f0, settle, cycles), supplies, path)
    second = window_readings(time, waves, f0, cycle_window(time, f0, settle + cycles, cycles), supplies, path,
                             gates)
    change = check_settled(first["psupply"], second["psupply"])

    found = figures(Measured(
        vout=second["vout"], vdrain=second["vdrain"][1], idrain=second["idrain"][1],
        pdrain_dc=second["pdrain_dc"], psupply=second["psupply"], vin=second["vin"][1], iin=second["iin"][1],
        vd_peak=printed["vd_peak"], emf=emf, load=load_ohm, source=source_ohm,
    ))

    # Add the gate's amplitude over the fingers, which the drive is closed on, and the settling of the DC power
    found["vgate_amp_v"] = mean_gate_amplitude(second["gates"], gates)
    found["window_change_pct"] = 100 * change

    # Add what the generator sees, with the device's own C_dev taken out, when it is given
    if c_dev is not None:
        found.update(drain_figures(second["vdrain"], generator_phasors(second["vdrain"], second["idrain"], c_dev, f0)))
    return found


def analyse_off(table, timing, record, load_ohm=REFERENCE, path="xdut", gates=None):
    """DC power and output power of a run with EN low, over the last window before the drive goes off."""
    gates = gates or {f"v({path}.xcore.gate)": 1}
    try:
        f0 = float(record["f0_hz"])
        settle, cycles = timing["settle"], timing["window"]
        supplies = [(name, float(timing[key])) for name, key in SUPPLIES]
    except (KeyError, TypeError, ValueError) as error:
        raise TranError(f"the timing or sizing record lacks a usable {error}") from None
    names = ["v(rf_out)", f"v({path}.drain)", "v(rf_in)", f"v({path}.xcore.gate)", "id", "i(vin)",
             *(name for name, _ in supplies)]
    time, waves = read_table(table, [*names, *(name for name in gates if name not in names)])
    window = window_readings(time, waves, f0, cycle_window(time, f0, settle + cycles, cycles), supplies, path,
                             gates)

    # The output may carry nothing at all, which reads as the floor of the arithmetic
    power = abs(window["vout"][1]) ** 2 / (2 * load_ohm)
    return {"off_pdc_uw": window["psupply"] * 1e6, "off_pout_dbm": dbm(max(power, 1e-30)),
            "off_vgate_amp_v": mean_gate_amplitude(window["gates"], gates)}
