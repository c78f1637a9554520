#!/usr/bin/env python3
# Stability bench of classf_driver

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, spice, stability, tran  # noqa: E402

CELL = "classf_driver"
PATH = "xdut"
NOMINAL_VDD = 1.2
Z0 = 50.0
FIRST_LEVEL = 0.45
LEVEL_STEP = 0.05
LEVELS = tuple(round(FIRST_LEVEL + LEVEL_STEP * step, 2) for step in range(9))
SUPPLY_SCALES = (0.95, 1.05)
BOND_H = 1e-9
BOND_OHM = 0.5
START_HZ = 0.1e9
STOP_HZ = 20e9
PER_DECADE = 175
GATE_TOLERANCE = 1e-3
TABLE = "sp.dat"

DECK = """* classf_driver S-parameters over gate level and supply
.include {header}
.include {netlist}
Vvddpa vdd_pa_ideal 0 dc {vdd_pa}
Lvddpa vdd_pa_ideal vdd_pa_bond {bond_h}
Rvddpa vdd_pa_bond vdd_pa {bond_ohm}
Vvdd vdd_ideal 0 dc {vdd}
Lvdd vdd_ideal vdd_bond {bond_h}
Rvdd vdd_bond vdd {bond_ohm}
Ven en 0 dc {vdd}
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 {z0}
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 {z0}
{path} rf_in rf_out vdd_pa vdd en 0 {cell}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
set appendwrite
{blocks}.endc
.end
"""

BLOCK = """alter @vvddpa[dc] = {vdd_pa}
alter @vvdd[dc] = {vdd}
alter @ven[dc] = {vdd}
foreach level {levels}
alter @v.{path}.xcore.vforce[dc] = $level
op
let force_v = 2 * $level - v({path}.xcore.gate)
alter @v.{path}.xcore.vforce[dc] = $&force_v
op
let gate_v = v({path}.xcore.gate)
let drain_a = -i(vvddpa)
echo point {setting} $level $&gate_v $&drain_a
sp dec {per_decade} {start} {stop}
wrdata {table} S_1_1 S_1_2 S_2_1 S_2_2
destroy all
end
"""


def say(text):
    print(text, file=sys.stderr, flush=True)


def sweep_stop(start=START_HZ, stop=STOP_HZ, per_decade=PER_DECADE):
    """Stop frequency of a log sweep whose last point lies at or just past stop."""
    steps = math.ceil(per_decade * math.log10(stop / start) - 1e-9)
    return start * 10 ** (steps / per_decade) * (1 + 1e-9)


def supplies(record, vdd):
    """(VDD_PA, VDD) of each supply setting.

    VDD_PA is the record's value scaled with VDD, as in the tran bench. Both supplies and EN
    move together to 5 % low and 5 % high.
    """
    vdd_pa = float(record["supply_v"]) * vdd / NOMINAL_VDD
    return [(vdd_pa * scale, vdd * scale) for scale in SUPPLY_SCALES]


def levels_for(record):
    """Forced gate levels from 0.45 V up to the record's gate peak (bias plus amplitude), in 0.05 V steps."""
    peak = record.get("device", {}).get("gate_peak_v") if isinstance(record.get("device"), dict) else None
    if isinstance(peak, bool) or not isinstance(peak, (int, float)):
        raise stability.StabilityError(f"the sizing record gives device.gate_peak_v as {peak!r}, not a number")
    if not math.isfinite(peak) or peak <= FIRST_LEVEL:
        raise stability.StabilityError(f"a gate peak of {peak} V leaves no level above {FIRST_LEVEL} V")
    steps = math.ceil((peak - FIRST_LEVEL) / LEVEL_STEP - 1e-9)
    return tuple(round(FIRST_LEVEL + LEVEL_STEP * step, 2) for step in range(steps + 1))


def deck(header, netlist, settings, per_decade=PER_DECADE, levels=LEVELS):
    """One deck that sweeps every gate level at every supply setting.

    The clamp's leakage drops a millivolt or so across the gate feed at the hot, fast corners, so
    each level is forced once, and then again with that drop added back.
    """
    blocks = []
    for number, (vdd_pa, vdd) in enumerate(settings):
        blocks.append(BLOCK.format(vdd_pa=f"{vdd_pa:.9g}", vdd=f"{vdd:.9g}", setting=number + 1,
                                   levels=" ".join(f"{level:g}" for level in levels), path=PATH,
                                   per_decade=per_decade, start=f"{START_HZ:.9g}",
                                   stop=f"{sweep_stop(per_decade=per_decade):.12g}", table=TABLE))
    vdd_pa, vdd = settings[0]
    return DECK.format(header=header, netlist=netlist, vdd_pa=f"{vdd_pa:.9g}", vdd=f"{vdd:.9g}", bond_h=BOND_H,
                       bond_ohm=BOND_OHM, z0=Z0, path=PATH, cell=CELL, blocks="".join(blocks))


def analyse(frequency, s, points, settings, f0, levels=LEVELS):
    """Printed figures over every sweep; s has shape (sweeps, frequencies, 2, 2)."""
    if frequency[0] > START_HZ * (1 + 1e-6) or frequency[-1] < STOP_HZ * (1 - 1e-6):
        raise stability.StabilityError(f"the sweep covers {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
                                       f"not {START_HZ:.6g} Hz to {STOP_HZ:.6g} Hz")

    # Check that every forced level reached the gate
    order = [(setting, level) for setting in range(1, len(settings) + 1) for level in levels]
    if len(points) != len(order) or len(s) != len(order):
        raise stability.StabilityError(f"{len(points)} operating points and {len(s)} sweeps, not {len(order)}")
    for (setting, level, gate, _), (expected_setting, expected) in zip(points, order):
        if setting != expected_setting or abs(level - expected) > 1e-9:
            raise stability.StabilityError(f"the run swept setting {setting} at {level:.6g} V where setting "
                                           f"{expected_setting} at {expected:.6g} V was due")
        if abs(gate - level) > GATE_TOLERANCE:
            raise stability.StabilityError(f"the gate sits at {gate:.6g} V with {level:.6g} V forced")

    # Work out the figures of every sweep
    mu = np.array([stability.mu(sweep) for sweep in s])
    k = np.array([stability.rollett_k(sweep) for sweep in s])
    delta = np.array([stability.delta(sweep) for sweep in s])
    gain = 20 * np.log10(np.abs(s[:, :, 1, 0]))
    for name, values in (("mu", mu), ("K", k), ("|Delta|", delta), ("|S21|", gain)):
        if not np.all(np.isfinite(values)):
            raise stability.StabilityError(f"{name} is not finite at {np.count_nonzero(~np.isfinite(values))} points")

    # Locate the least mu and the least K
    sweep, point = np.unravel_index(np.argmin(mu), mu.shape)
    k_sweep, k_point = np.unravel_index(np.argmin(k), k.shape)

    # Locate the least dip inside the sweep. Both ports reflect almost fully at the sweep ends, so mu
    # approaches 1 there whatever the device does, and the dips are the resonances worth watching.
    inner = mu[:, 1:-1]
    dips = (inner <= mu[:, :-2]) & (inner < mu[:, 2:])
    if not dips.any():
        raise stability.StabilityError("mu has no dip inside the sweep at any gate level or supply")
    dip_sweep, dip_point = np.unravel_index(np.argmin(np.where(dips, inner, np.inf)), inner.shape)
    dip_point += 1

    nearest = int(np.argmin(np.abs(frequency - f0)))
    currents = [current for *_, current in points]
    return {
        "mu_min": mu[sweep, point],
        "mu_min_ghz": frequency[point] / 1e9,
        "mu_min_gate_v": points[sweep][1],
        "mu_min_vdd_pa_v": settings[sweep // len(levels)][0],
        "k_at_mu_min": k[sweep, point],
        "delta_at_mu_min": delta[sweep, point],
        "mu_dip_min": mu[dip_sweep, dip_point],
        "mu_dip_ghz": frequency[dip_point] / 1e9,
        "mu_dip_gate_v": points[dip_sweep][1],
        "mu_dip_vdd_pa_v": settings[dip_sweep // len(levels)][0],
        "k_at_mu_dip": k[dip_sweep, dip_point],
        "k_min": k[k_sweep, k_point],
        "k_min_ghz": frequency[k_point] / 1e9,
        "k_min_gate_v": points[k_sweep][1],
        "delta_max": np.max(delta),
        "s21_max_db": np.max(gain),
        "mu_f0_min": np.min(mu[:, nearest]),
        "drain_min_ua": min(currents) * 1e6,
        "drain_max_ua": max(currents) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="S-parameter stability of classf_driver over gate level and supply")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model and corner lines")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist holding classf_driver")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", NOMINAL_VDD)))
    parser.add_argument("--record", default=str(ROOT / "build" / "sizing" / "classf_driver.json"), help="sizing record")
    parser.add_argument("--per-decade", type=int, default=PER_DECADE, help=f"points per decade ({PER_DECADE})")
    parser.add_argument("--design", default=str(ROOT / "designs" / "classf_driver.toml"),
                        help="design file, beside which the back-annotation lies")
    options = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise stability.StabilityError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
    if not math.isfinite(options.vdd) or options.vdd <= 0:
        raise stability.StabilityError(f"VDD {options.vdd} V is not a supply")
    if options.per_decade < 1:
        raise stability.StabilityError(f"{options.per_decade} points per decade cannot form a sweep")

    started = time.monotonic()
    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    record = tran.read_record(options.record, ("supply_v", "f0_hz", "device"))
    settings = supplies(record, options.vdd)
    levels = levels_for(record)

    # Force the gate through the replica node of a copy of the netlist, and couple its spirals
    couplings, origin = backannotate.bench_couplings(options.design)
    forced = folder / "forced.spice"
    forced.write_text(tran.with_couplings(stability.force_gate(Path(options.netlist).read_text(), levels[0]),
                                          couplings, PATH, CELL))
    say(f"stability: gate forced through the replica node in {forced}, {origin}")

    # Sweep every level at both supply settings in one run
    (folder / TABLE).unlink(missing_ok=True)
    (folder / "stability.sp").write_text(deck(Path(options.header).resolve(), forced.resolve(), settings,
                                              options.per_decade, levels))
    count = len(settings) * len(levels)
    say(f"stability: {count} sweeps, gate {levels[0]:g} V to {levels[-1]:g} V, VDD_PA {' and '.join(f'{vdd_pa:.4f}' for vdd_pa, _ in settings)} V")
    output = spice.run(folder / "stability.sp", folder)
    if not (folder / TABLE).exists():
        raise stability.StabilityError(f"ngspice wrote no {TABLE}")
    frequency, s = stability.read_sweeps((folder / TABLE).read_text(), count)
    points = stability.read_points(output, count)

    figures = analyse(frequency, s, points, settings, float(record["f0_hz"]), levels)
    say(f"stability: {len(frequency)} frequencies, done in {time.monotonic() - started:.2f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (stability.StabilityError, tran.TranError, backannotate.BackannotationError, spice.SpiceError,
            OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
