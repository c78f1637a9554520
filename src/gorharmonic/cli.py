# gorharmonic command line

import argparse
import json
import math
import os
import sys
import tempfile
import traceback
from pathlib import Path

import numpy as np

from gorharmonic import ac, device, network, sizing, spice, spiral, theory
from gorharmonic.choice import read_choice

# Exit status of both commands
PASSED = 0
MISSED = 1
BAD_INPUT = 2
UNEXPECTED = 3


class InputError(Exception):
    pass


def real(text):
    """argparse type: a finite real number."""
    try:
        return theory.number(text, "value")
    except theory.TheoryError as error:
        raise argparse.ArgumentTypeError(f"expected a finite number, got {text!r}") from error


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}") from None
    if not 2 <= value <= theory.MAX_SWEEP_POINTS:
        raise argparse.ArgumentTypeError(f"expected 2 to {theory.MAX_SWEEP_POINTS}, got {value}")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"expected 1 or more, got {value}")
    return value


def parser():
    top = argparse.ArgumentParser(prog="gorharmonic", description="Class-F driver sizing on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("theory", help="resistive-harmonic class-F theory and its acceptance values")
    command.add_argument("--beta", type=real, default=180.0, help="conduction angle in degrees, in (0, 360] (180)")
    command.add_argument("--k2", type=real, default=theory.CLASS_F_K2, help="second-harmonic voltage coefficient (0)")
    command.add_argument("--k3", type=real, default=theory.CLASS_F_K3, help="third-harmonic voltage coefficient (-1/6)")
    command.add_argument("--i3", type=real, default=0.0, help="third-harmonic current over I_m, 0 for an open (0)")
    command.add_argument("--vk-ratio", type=real, default=0.0, help="knee voltage over V_dc, below 1 (0)")
    command.add_argument("--r-opt", type=real, default=theory.DEFAULT_R_OPT,
                         help="class-B optimum load of the sweeps in ohm (100)")
    command.add_argument("--z0", type=real, default=theory.REFERENCE_IMPEDANCE,
                         help="reference impedance of equation (20) in ohm (50)")
    command.add_argument("--points", type=whole, default=21, help="sweep points along each reflection axis (21)")
    command.add_argument("--plot", type=Path, metavar="DIR", help="write the maps and the harmonics as PNG files")

    command = commands.add_parser("size", help="size the harmonic network and the L-section, checked in AC")
    command.add_argument("--design", type=Path, help="design file (the embedded 2.44 GHz driver when left out)")
    command.add_argument("--f0", type=real, help="fundamental frequency in Hz")
    command.add_argument("--c2", type=real, help="tank capacitor C2 in F")
    command.add_argument("--c-ds", type=real, help="total capacitance at the current-generator plane in F")
    command.add_argument("--r-load", type=real, help="R_load in ohm, the only candidate tried")
    command.add_argument("--supply", type=real, help="drain supply VDD_PA in V, the only candidate tried")
    command.add_argument("--section", choices=network.SECTIONS, help="L-section form")
    command.add_argument("--output-floor", type=real,
                         help="least worst-corner output in dBm, the estimate's optimism taken off")
    command.add_argument("--corners", type=Path, default=Path("signoff/classf_driver.limits.toml"),
                         help="locked limits file that lists the corners (signoff/classf_driver.limits.toml)")
    command.add_argument("--out", type=Path, default=Path("build/sizing/classf_driver.json"),
                         help="sizing record to write (build/sizing/classf_driver.json)")
    command.add_argument("--runs", type=Path, help="folder for the ngspice runs (beside the record)")
    command.add_argument("--estimate", action="store_true",
                         help="rank every pair by the estimate, leaving the choice file of make choose aside")
    command.add_argument("--jobs", type=count, default=1,
                         help="ngspice runs at once, one thread each, up to the cores and the corners (1)")
    return top


# Step of the printed harmonics table in degrees, and the plots' ranges in units of I_m
HARMONICS_STEP = 15.0
HARMONIC_LIMITS = (-0.2, 1.0)
LEAST_LIMITS = (-0.1, 0.1)
PEAK_LIMITS = (0.9, 2.0)


def shown(value):
    """Value for printing, with rounding residue below 1e-12 shown as zero."""
    return 0.0 if abs(value) < 1e-12 else value


def print_acceptance(rows):
    print("Acceptance (class F: beta = 180 deg, k2 = 0, k3 = -1/6, I_F3 = 0, V_k = 0)")
    print(f"  {'quantity':<20} {'tool':>12} {'expected':>12} {'error':>10}")
    for row in rows:
        verdict = "pass" if row.passed else "FAIL"
        print(f"  {row.name:<20} {shown(row.value):>12.6f} {row.expected:>12.6f} {row.error:>10.1e}  {verdict}")
    print(f"  limit {theory.ACCEPTANCE_LIMIT:g} relative (I_3 in units of I_m)")


def print_point(options, selected):
    harmonics = selected.harmonics
    print()
    print(f"Selected point (beta = {options.beta:g} deg, k2 = {options.k2:g}, k3 = {options.k3:g}, "
          f"I_F3/I_m = {options.i3:g}, V_k/V_dc = {options.vk_ratio:g})")
    rows = [
        ("delta", selected.delta),
        ("rho", harmonics.rho),
        ("I_dc / I_m", harmonics.dc),
        ("I_1 / I_m", harmonics.first),
        ("I_2 / I_m", harmonics.second),
        ("I_3 / I_m", harmonics.third),
        ("drain efficiency", selected.efficiency),
        ("Z_F1 / R_opt", selected.load),
        ("pulse least / I_m", harmonics.least),
        ("pulse peak / I_m", harmonics.greatest),
    ]
    for name, value in rows:
        print(f"  {name:<20} {shown(value):>12.6f}")
    print(f"  {'realisable':<20} {mark(selected.realisable):>12}"
          + ("" if selected.realisable else "  (the pulse leaves [0, I_m])"))


def mark(held):
    return "yes" if held else "no"


def print_cross_check(tables):
    found = theory.cross_check(tables.k2_axis, tables.k3_axis)
    total = tables.k2_axis.size * tables.k3_axis.size
    print()
    print(f"Closed-form angles of (5) to (9) against the numerical maximum: "
          f"{total - len(found)} of {total} points agree within {theory.CROSS_CHECK_LIMIT:g}")
    for miss in found[:10]:
        print(f"  disagree at k2 = {miss.k2:g}, k3 = {miss.k3:g}: "
              f"numerical {miss.numerical:.9f}, closed form {miss.closed:.9f}")
    return not found


def print_comparison(options, compared):
    print()
    print(f"Resistive harmonics at beta = 180 deg, k3 = {options.k3:g}, R_opt = {options.r_opt:g} ohm, "
          f"Z_o = {options.z0:g} ohm")
    print("  comparison with the reference paper only, gating nothing")
    print(f"  {'case':<36} {'figure':<18} {'tool':>8} {'paper':>8} {'difference':>11}")
    for name, figure, value, paper in compared:
        if figure == "efficiency":
            label, tool, quoted, unit = "drain efficiency %", 100 * value, 100 * paper, " points"
        else:
            label, tool, quoted, unit = "Z_F1 / R_opt", value, paper, ""
        if math.isnan(tool):
            print(f"  {name:<36} {label:<18} {'-':>8} {quoted:>8.3f}  out of reach at this k3")
            continue
        print(f"  {name:<36} {label:<18} {tool:>8.3f} {quoted:>8.3f} {tool - quoted:>+9.3f}{unit}")


def print_sweep(tables):
    sweep = tables.sweep
    print()
    print(f"Sweep at beta = {math.degrees(sweep.beta):g} deg, k3 = {sweep.k3:g} "
          f"({sweep.gamma2.shape[0]} x {sweep.gamma2.shape[1]} points), corners and centre")
    print(f"  {'gamma2':>7} {'gamma3':>7} {'k2':>9} {'I_F3/I_m':>9} {'efficiency':>11} {'Z_F1/R_opt':>11} "
          f"{'peak/I_m':>9}")
    last = sweep.gamma2.shape[0] - 1
    middle = last // 2
    for i, j in ((0, 0), (0, last), (last, 0), (last, last), (middle, middle)):
        print(f"  {sweep.gamma2[i, j]:>7.3f} {sweep.gamma3[i, j]:>7.3f} {sweep.k2[i, j]:>9.5f} "
              f"{shown(sweep.third[i, j]):>9.5f} {100 * sweep.efficiency[i, j]:>9.2f} % {sweep.load[i, j]:>11.4f} "
              f"{sweep.peak[i, j]:>9.4f}")
    print(f"  the maps keep I_m of equation (11), the current at theta = 0; the pulse peaks at up to "
          f"{np.nanmax(sweep.peak):.4f} I_m where the third harmonic is drawn")


def print_harmonics(tables):
    degrees = np.degrees(tables.beta_axis)
    print()
    print(f"Harmonics against the conduction angle, {degrees[0]:.1f} to {degrees[-1]:.1f} deg "
          f"({degrees.size} angles), in units of I_m")
    print(f"  {'beta':>7} {'rho':>9} {'I_dc':>8} {'I_1':>8} {'I_2':>8} {'I_3':>8} {'least':>9} {'peak':>8}  "
          "realisable")
    open_third = tables.third_levels.index(0.0)
    stride = max(1, round(HARMONICS_STEP / (degrees[1] - degrees[0])))
    rows = sorted({*range(0, degrees.size, stride), degrees.size - 1})
    for j in rows:
        values = theory.current_harmonics(tables.beta_axis[j], 0.0)
        least, greatest = tables.extremes[open_third, j]
        print(f"  {degrees[j]:>7.2f} {shown(values.rho):>9.4g} {values.dc:>8.5f} {values.first:>8.5f} "
              f"{values.second:>8.5f} {shown(values.third):>8.5f} {shown(least):>9.2e} {greatest:>8.4f}  "
              f"{mark(tables.realisable[open_third, j])}")
    print("  third open; realisable means the pulse stays within [0, I_m] (1e-6 slack), least and peak over the cycle")
    for i, level in enumerate(tables.third_levels):
        spans = theory.realisable_spans(tables.beta_axis, tables.realisable[i])
        held = ", ".join(f"{math.degrees(first):.1f}" if first == last else
                         f"{math.degrees(first):.1f} to {math.degrees(last):.1f}" for first, last in spans)
        held = f"at {held} deg of the grid" if held else "at no angle of the grid"
        print(f"  I_F3 = {level:+.3f} I_m: realisable {held}, "
              f"{int(np.count_nonzero(~tables.realisable[i]))} angles marked, peak up to "
              f"{np.max(tables.extremes[i, :, 1]):.4g} I_m")


def plot(tables, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure, name):
        path = folder / name
        figure.tight_layout()
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)

    # Voltage gain function
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    shape = axes.contourf(tables.k3_axis, tables.k2_axis, tables.delta_map, levels=24, cmap="viridis")
    figure.colorbar(shape, label="delta")
    axes.set_xlabel("k3")
    axes.set_ylabel("k2")
    axes.set_title("Voltage gain function")
    save(figure, "delta_map.png")

    # Current harmonics and pulse extremes against conduction angle, dotted where not realisable
    figure, panels = pyplot.subplots(3, 2, figsize=(8, 8.5), sharex=True)
    degrees = np.degrees(tables.beta_axis)
    curves = [(f"{name} / I_m", tables.harmonics[:, :, order], HARMONIC_LIMITS)
              for order, name in enumerate(("I_dc", "I_1", "I_2", "I_3"))]
    curves += [("pulse least / I_m", tables.extremes[:, :, 0], LEAST_LIMITS),
               ("pulse peak / I_m", tables.extremes[:, :, 1], PEAK_LIMITS)]
    for axes, (title, values, limits) in zip(panels.flat, curves):
        for i, level in enumerate(tables.third_levels):
            held = tables.realisable[i]
            line, = axes.plot(degrees, np.where(held, values[i], np.nan), label=f"I_F3 = {level:.3f} I_m")
            axes.plot(degrees, np.where(held, np.nan, values[i]), ":", color=line.get_color())
        axes.set_ylim(*limits)
        axes.set_title(title)
        axes.grid(True, alpha=0.3)
    for axes in panels[-1]:
        axes.set_xlabel("conduction angle (deg)")
    panels[0, 0].legend(fontsize=7, title="dotted: not realisable", title_fontsize=7)
    save(figure, "harmonics_beta.png")

    # Efficiency and fundamental load over the harmonic reflections
    sweep = tables.sweep
    for field, label, name, scale in (("efficiency", "drain efficiency (%)", "efficiency_map.png", 100.0),
                                      ("load", "Z_F1 / R_opt", "load_map.png", 1.0)):
        figure, axes = pyplot.subplots(figsize=(6, 4.5))
        shape = axes.contourf(sweep.gamma3[0], sweep.gamma2[:, 0], scale * getattr(sweep, field),
                              levels=20, cmap="viridis")
        figure.colorbar(shape, label=label)
        axes.set_xlabel("gamma3 (1 open, 0 centre)")
        axes.set_ylabel("gamma2 (-1 short, 0 centre)")
        axes.set_title(f"{label} at beta = {math.degrees(sweep.beta):g} deg")
        save(figure, name)
    return written


def folder_for(path, flag):
    """Create a folder that the command writes into, or refuse the path."""
    if path.exists() and not path.is_dir():
        raise InputError(f"{flag} {path} is not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise InputError(f"cannot create the folder {path} of {flag}: {error.strerror}") from None
    if not os.access(path, os.W_OK | os.X_OK):
        raise InputError(f"cannot write into the folder {path} of {flag}")
    return path


def run_theory(options):
    # Settle every input before anything is printed
    if options.plot:
        folder_for(options.plot, "--plot")
    beta = theory.check_beta(math.radians(options.beta))
    selected = theory.point(beta, options.k2, options.k3, options.i3, options.vk_ratio, options.r_opt, options.z0)
    try:
        tables = theory.sweep_tables(options.points, beta, options.k3, options.vk_ratio, options.r_opt, options.z0)
    except theory.TheoryError as error:
        tables, refusal = None, error
    compared = theory.comparison(k3=options.k3, r_opt=options.r_opt, z0=options.z0)
    rows = theory.acceptance()

    print("Normalised drain voltage cos(theta) + k2 cos(2 theta) + k3 cos(3 theta), delta = 1 / max over theta")
    print()
    print_acceptance(rows)
    print_point(options, selected)

    # Show the selected point before a sweep that is out of reach stops the command
    if tables is None:
        raise refusal
    agreed = print_cross_check(tables)
    print_comparison(options, compared)
    print_sweep(tables)
    print_harmonics(tables)

    if options.plot:
        print()
        for path in plot(tables, options.plot):
            print(f"wrote {path}")

    passed = all(row.passed for row in rows) and agreed
    print()
    print("theory: acceptance " + ("passed" if passed else "FAILED"))
    if not selected.realisable:
        print(f"theory: the selected point is not realisable, its pulse runs from {selected.harmonics.least:.6g} "
              f"to {selected.harmonics.greatest:.6g} I_m")
    return 0 if passed and selected.realisable else 1


def femto(value):
    return f"{value * 1e15:9.2f} fF"


def nano(value):
    return f"{value * 1e9:9.3f} nH"


def print_record(record):
    dev = record["device"]
    net, closed = record["network"], record["closed_form"]
    print(f"Sizing of {record['name']} at f0 = {record['f0_hz'] / 1e9:g} GHz, C2 = {record['c2_f'] * 1e15:g} fF, "
          f"VDD_PA = {record['supply_v']:g} V, R_load = {record['r_load_ohm']:g} ohm, drain-fed form, "
          f"{net['section']} L-section")
    print()
    print("Device (sg13_lv_nmos)")
    print(f"  W, L, fingers        {dev['width_m'] * 1e6:.2f} um, {dev['length_m'] * 1e6:.2f} um, {dev['fingers']}")
    print(f"  drain load           {record['sized_for_ohm']:.2f} ohm sized for, {record['drain_load_ohm']:.2f} ohm "
          f"found, R_load {record['r_load_ohm']:g} ohm at the load node ({dev['passes']} passes)")
    print(f"  peak current I_m     {dev['peak_current_a'] * 1e3:.3f} mA needed, {dev['capability_a'] * 1e3:.3f} mA "
          f"at V_GS = {dev['gate_peak_v']:g} V, V_DS = {dev['knee_v']:g} V ({dev['sizing_corner']}, the least)")
    if dev["cap"] == "none":
        print(f"  width cap            none, the flat top of {dev['flat_top_v']:.3f} V is reached")
    else:
        print(f"  width cap            {dev['cap']} holds W to {dev['width_m'] * 1e6:.2f} um of "
              f"{dev['uncapped_width_m'] * 1e6:.2f} um; swing {dev['swing_v']:.3f} V of {dev['flat_top_v']:.3f} V, "
              f"{100 * dev['swing_shortfall']:.1f} % short")
    power = dev["dc_power_estimate_w"]
    print("  DC power estimate    " + ", ".join(f"{name} {value * 1e6:.0f} uW" for name, value in power.items())
          + f" (budget {dev['dc_budget_w'] * 1e6:.0f} uW, supplies raised)")
    print(f"  C_dev at tt          {femto(record['c_dev_f']['tt'])} (Im(Y22)/omega {femto(record['c_dev_ac_f']['tt'])})")
    spread = record["c_dev_f"].values()
    print(f"  C_dev over corners   {femto(min(spread))} to {femto(max(spread))}")
    print()
    print("Current capability at every corner (mA)")
    readings = list(dev["capability_by_corner_a"].items())
    for index in range(0, len(readings), 5):
        print("  " + "  ".join(f"{name} {value * 1e3:.3f}" for name, value in readings[index:index + 5]))
    print()
    print("Current-generator plane")
    for name, key, note in (("C_ds", "c_ds_f", "equations"), ("C_ds built", "c_ds_built_f", "with C_pad as solved"),
                            ("C_dev", None, "device at tt"), ("C_spiral", "c_spiral_f", "drain ends of L1, L2, L3, and across L3"),
                            ("C_wire", "c_wire_f", wiring_note(record)), ("C_pad", "c_pad_f", "cap_cmim, solved last")):
        value = record["c_dev_f"]["tt"] if key is None else record[key]
        print(f"  {name:<10} {femto(value)}  {note}")
    print()
    print(f"  {'element':<8} {'closed form':>12} {'sized':>12}")
    rows = (("L1", nano(closed["l1_h"]), nano(net["l1_h"])), ("C1", femto(closed["c1_f"]), femto(net["c1_f"])),
            ("L2", nano(closed["l2_h"]), nano(net["l2_h"])), ("C2", femto(closed["c2_f"]), femto(net["c2_f"])),
            ("C3", femto(closed["c3_f"]), femto(net["c3_f"])), ("L3", nano(closed["l3_h"]), nano(net["l3_h"])),
            ("LM", "", nano(net["lm_h"])), ("CL", "", femto(net["cl_f"])))
    for name, first, second in rows:
        print(f"  {name:<8} {first:>12} {second:>12}")
    if net["centred"]:
        print("  C_pad centred between the MIM corners")
    print()
    print("Spirals (inductor2 over its shield, model at f0, typical sheet resistance, 27 C)")
    print(f"  {'':<4} {'w':>6} {'s':>5} {'d':>7} {'nr_r':>4} {'outer':>7} {'L':>8} {'R dc':>7} {'R f0':>7} "
          f"{'R 2f0':>7} {'R 3f0':>7} {'end':>7} {'across':>7} {'Q':>6} {'SRF':>6} {'short':>6} {'Q 707um':>7}")
    for name, entry in record["spirals"].items():
        whole = "-" if entry["q_block_side"] is None else f"{entry['q_block_side']:.2f}"
        print(f"  {name:<4} {entry['w_m'] * 1e6:6.2f} {entry['s_m'] * 1e6:5.2f} {entry['d_m'] * 1e6:7.2f} "
              f"{entry['nr_r']:>4} {entry['outer_m'] * 1e6:7.1f} {entry['inductance_h'] * 1e9:8.3f} "
              f"{entry['resistance_dc_ohm']:7.3f} {entry['resistance_ohm']:7.3f} {entry['resistance_2f0_ohm']:7.3f} "
              f"{entry['resistance_3f0_ohm']:7.3f} {entry['end_f'] * 1e15:7.2f} {entry['across_f'] * 1e15:7.2f} "
              f"{entry['q_f0']:6.2f} {entry['self_resonance_hz'] / 1e9:6.2f} {entry['q_shortfall']:6.2f} {whole:>7}")
    print(f"  um, nH, ohm, fF, GHz; 'short' is the Q missing to {entry['q_target']:g}, 'Q 707um' the best Q "
          f"of a spiral given the whole 0.5 mm2; spirals take {record['spirals_area_m2'] * 1e6:.3f} mm2")
    print()
    print(f"Sized network at the current-generator plane (ngspice, {record['terminations']['second_by']})")
    for label in ("f0", "2f0", "3f0"):
        first = complex(*record["terminations"]["ngspice"][label])
        second = complex(*record["terminations"]["second"][label])
        print(f"  Z({label:<3}) {abs(first):10.2f} ohm {network.phase(first):8.2f} deg   "
              f"{abs(second):10.2f} ohm {network.phase(second):8.2f} deg")
    couplings = record.get("couplings", {})
    if couplings.get("k"):
        print("  spiral couplings (k against the series inductors): "
              + ", ".join(f"{key} {k:+.4f}" for key, k in couplings["k"].items()))
        for label in ("f0", "2f0", "3f0"):
            value = complex(*couplings["uncoupled"][label])
            print(f"  Z({label:<3}) {abs(value):10.2f} ohm {network.phase(value):8.2f} deg with the couplings taken out")
    print(f"  f0 power reaching the 50 ohm output {100 * record['delivered']:.1f} %")
    drive = record["drive"]
    print(f"  source EMF           {drive['emf_v']:.4f} V peak behind {drive['source_ohm']:g} ohm "
          f"({drive['available_dbm']:.2f} dBm available) for {drive['gate_amplitude_v']:g} V at the gate at "
          f"{drive['corner']}, gain {drive['gate_gain']:.4f}")
    print(f"  theory drain efficiency at |Z(3f0)| {100 * record['efficiency_theory']:.1f} %")
    print()
    print(f"MIM corners with every spiral's L 5 % low and high, printed and not held to the rows (2f0 path over "
          f"Block 1, bound {record['ratio_bound']:g} at each)")
    print(f"  {'':<17} {'Re Z(f0)':>9} {'phase':>7} {'|Z(2f0)|':>9} {'|Z(3f0)|':>9} {'ratio':>6} {'eff.':>6} "
          f"{'output':>6}")
    for corner in record["mim_corners"]:
        print(f"  C x {corner['scale']:.2f}, L x {corner['inductance_scale']:.2f} "
              f"{corner['z_f0_real_ohm']:9.2f} {corner['z_f0_phase_deg']:7.2f} "
              f"{corner['z_2f0_ohm']:9.2f} {corner['z_3f0_ohm']:9.1f} {corner['ratio_2f0']:6.2f} "
              f"{100 * corner['efficiency_theory']:5.1f}% {100 * corner['delivered']:5.1f}%")
    print("  ohm and deg; eff. is the theory's drain efficiency at |Z(3f0)|, output the f0 power reaching 50 ohm")
    print()
    print("Spirals at the locked corners (sheet resistance, temperature, MIM corner)")
    table = list(record["locked_corners"].items())
    for index in range(0, len(table), 3):
        print("  " + "   ".join(f"{name:<12} {value['drain_load_ohm']:7.1f} ohm {100 * value['delivered']:5.1f} %"
                                for name, value in table[index:index + 3]))


def wiring_note(record):
    source = record.get("wiring", {})
    return f"back-annotated ({source['path']})" if "path" in source else "design file's estimate"


def print_candidates(table):
    print()
    print("Candidates (estimate at the high-R hot corners, DC power at the low-R cold corners with the supplies raised)")
    print(f"  {'VDD_PA':>6} {'R_load':>6} {'W':>7} {'cap':<9} {'C_pad':>7} {'2f0':>5} {'DC':>5} {'output':>7} "
          f"{'corner':<11} {'rank':>4}  lost")
    for row in table:
        width = f"{row['width_m'] * 1e6:7.2f}" if "width_m" in row else f"{'-':>7}"
        cap = row.get("cap", "-")
        pad = f"{row['c_pad_f'] * 1e15:7.2f}" if "c_pad_f" in row else f"{'-':>7}"
        ratio = f"{row['ratio_2f0_least']:5.2f}" if "ratio_2f0_least" in row else f"{'-':>5}"
        power = f"{row['dc_power_w'] * 1e6:5.0f}" if "dc_power_w" in row else f"{'-':>5}"
        output = f"{row['output_dbm']:7.2f}" if "output_dbm" in row else f"{'-':>7}"
        rank = f"{row['rank']:>4}" if row["rank"] is not None else f"{'-':>4}"
        mark = "*" if row["leading"] else " "
        print(f"  {row['supply_v']:6.2f} {row['r_load_ohm']:6g} {width} {cap:<9} {pad} {ratio} {power} {output} "
              f"{row.get('worst_corner', '-'):<11} {rank}{mark} {row['lost']}")
    print("  V, ohm, um, fF, uW, dBm; * marks the leading pairs that the tran bench rescores")


def print_choice(choice):
    print()
    print(f"Chosen: VDD_PA = {choice['supply_v']:g} V, R_load = {choice['r_load_ohm']:g} ohm, estimated "
          f"{choice['output_dbm']:.2f} dBm at {choice['worst_corner']} within {choice['dc_power_w'] * 1e6:.0f} uW, "
          f"because {choice['why']}")


def print_rows(rows):
    print()
    print("Acceptance")
    for row in rows:
        verdict = "pass" if row.passed else "FAIL"
        relation = {"below": "<", "above": ">", "at least": ">="}[row.sense]
        print(f"  {row.name:<44} {row.value:>11.3e} {relation} {row.limit:<8g} {verdict}")


def same_path(first, second):
    if first.resolve() == second.resolve():
        return True
    try:
        return first.exists() and second.exists() and os.path.samefile(first, second)
    except OSError:
        return False


def written_by_tool(path):
    """True when a file is a sizing record that carries the tool's own about line."""
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return False
    return isinstance(data, dict) and data.get("about") == sizing.ABOUT


def job_count(requested, runs, cores=None):
    """Runs at once: the request, capped at the usable cores and at the runs there are."""
    cores = cores or len(os.sched_getaffinity(0))
    jobs = min(requested, cores, runs)
    if jobs < requested:
        limit = "the machine's usable cores" if jobs == cores else "the corners run at once"
        sizing.say(f"size: --jobs {requested} capped at {jobs}, {limit}")
    return jobs


def check_record_path(options):
    """Refuse an --out that is a folder, an input or a file that the tool did not write."""
    out = options.out
    if out.is_dir():
        raise InputError(f"--out {out} is a folder, give a file name for the record")
    for flag, path in (("--design", options.design), ("--corners", options.corners)):
        if path is not None and same_path(out, path):
            raise InputError(f"--out {out} is the {flag} input, the record needs a file of its own")
    if out.exists() and not written_by_tool(out):
        raise InputError(f"--out {out} exists and is not a record of gorharmonic size, so it is left as it is")


def run_size(options):
    check_record_path(options)
    out = options.out
    written = False
    try:
        written = size_into(options)
    finally:
        # Remove an earlier record of the tool's own, so no later stage reads a stale one
        if not written and out.exists() and written_by_tool(out):
            out.unlink()
    return PASSED if written else MISSED


def size_into(options):
    """Size the design and write the record; False when a row missed or the bound refused."""
    overrides = {"f0": options.f0, "c2": options.c2, "drain.c_ds": options.c_ds, "section": options.section,
                 "output.floor_dbm": options.output_floor,
                 "drain.r_load_candidates": None if options.r_load is None else [options.r_load],
                 "drain.supply_candidates": None if options.supply is None else [options.supply]}
    # Take the pair that make choose picked, unless a pair is given or the estimate is asked for
    choice = None
    if options.design is not None and not options.estimate and options.supply is None and options.r_load is None:
        choice = read_choice(options.design)
    if choice is not None:
        overrides["drain.supply_candidates"] = [choice["supply_v"]]
        overrides["drain.r_load_candidates"] = [choice["r_load_ohm"]]
        if choice["l3_scale"] is not None:
            overrides["drain.l3_scales"] = [choice["l3_scale"]]
        sizing.say(f"size: {choice['supply_v']:g} V and {choice['r_load_ohm']:g} ohm from {choice['path']}")
    design = sizing.load_design(options.design, overrides)

    # Take the wiring from the back-annotation of the last extraction, where there is one
    if options.design is not None:
        wiring = sizing.read_wiring(options.design)
        if wiring is None:
            sizing.say(f"size: no back-annotation at {sizing.wiring_path(options.design)}, "
                       "so the design file's [wiring] estimate stands")
        else:
            design = design.with_backannotation(wiring)
            sizing.say(f"size: wiring from {wiring['path']}")
    corners = device.locked_corners(options.corners)
    spice.check_tools()
    jobs = job_count(options.jobs, len(corners))

    # Stage the record beside --out, so a failure never leaves half a file there
    out = options.out
    folder_for(out.parent, "--out")
    runs = folder_for(options.runs or out.parent / "runs", "--runs")
    try:
        handle, name = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".part", dir=out.parent)
    except OSError as error:
        raise InputError(f"cannot write beside --out {out}: {error.strerror}") from None
    os.close(handle)
    staged = Path(name)
    try:
        return sized_record(design, corners, runs, jobs, staged, out, choice)
    finally:
        staged.unlink(missing_ok=True)


def sized_record(design, corners, runs, jobs, staged, out, choice=None):
    result = sizing.size(design, corners, runs, jobs, None if choice is None else choice["stabiliser"],
                         None if choice is None else choice["clamp"])
    if choice is not None and not result.refused:
        result.record["choice"].update({"why": f"make choose picked it by the transient rescore ({choice['path']})",
                                        "rescore": choice["table"]})
    if result.refused:
        print_candidates(result.record.get("candidates", []))
        print()
        print(f"gorharmonic size: refused: {result.refused}")
        return False

    print_record(result.record)
    print_rows(result.rows)
    print_candidates(result.record["candidates"])
    print_choice(result.record["choice"])
    if not all(row.passed for row in result.rows):
        print()
        print("size: acceptance FAILED, no record written")
        return False
    staged.write_text(json.dumps(result.record, indent=2) + "\n")

    # Give the record the usual permissions, since the staged file is made private
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(staged, 0o666 & ~umask)
    os.replace(staged, out)
    print()
    print(f"size: wrote {out}")
    return True


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        if options.command == "size":
            return run_size(options)
        return run_theory(options)
    except (InputError, theory.TheoryError, sizing.SizingError, network.NetworkError, device.DeviceError,
            ac.CheckError, spiral.SpiralError) as error:
        print(f"gorharmonic {options.command}: error: {error}", file=sys.stderr)
        return BAD_INPUT
    except spice.SpiceError as error:
        print(f"gorharmonic {options.command}: ngspice: {error}", file=sys.stderr)
        return BAD_INPUT
    except OSError as error:
        print(f"gorharmonic {options.command}: error: {error}", file=sys.stderr)
        return BAD_INPUT
    except Exception:
        traceback.print_exc()
        print(f"gorharmonic {options.command}: unexpected failure (exit {UNEXPECTED}), please report it "
              "with the command line", file=sys.stderr)
        return UNEXPECTED


if __name__ == "__main__":
    sys.exit(main())
