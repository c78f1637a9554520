#!/usr/bin/env python3
# Transient bench of classf_driver

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gorharmonic import backannotate, drive, spice, tran  # noqa: E402

CELL = "classf_driver"
PATH = "xdut"
NOMINAL_VDD = 1.2
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
TABLE = "tran.dat"

# Run forms: cycles to settle, cycles per analysis window, cycles of ring-down, samples per cycle
FORMS = {
    "short": {"settle": 300, "window": 20, "ring": 20, "samples": 128},
    "reference": {"settle": 380, "window": 20, "ring": 20, "samples": 128},
    "long": {"settle": 1200, "window": 40, "ring": 40, "samples": 256},
}

DECK = """* classf_driver transient, {form} form
.include {header}
.include {netlist}
Vvddpa vdd_pa 0 dc {vdd_pa}
Vvdd vdd 0 dc {vdd}
Ven en 0 dc {enable}
Bsource source 0 V = {emf} * sin(2 * 3.141592653589793 * {f0} * time) * (1 - u(time - {off}))
Rsource source source_r {source_ohm}
Vin source_r rf_in 0
Rload rf_out 0 {load_ohm}
{path} rf_in rf_out vdd_pa vdd en 0 {cell}
.control
set num_threads=1
tran {step} {stop} 0 {step}
let vd_peak = vecmax(v({path}.drain))
print vd_peak
let id = {drain_current}
linearize v(rf_out) v({path}.drain) v(rf_in) v({path}.xcore.gate) id i(vin) i(vvddpa) i(vvdd) i(ven){gates}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {table} v(rf_out) v({path}.drain) v(rf_in) v({path}.xcore.gate) id i(vin) i(vvddpa) i(vvdd) i(ven){gates}
.endc
.end
"""


def say(text):
    print(text, file=sys.stderr, flush=True)


def deck(form, header, netlist, probes, record, vdd, enable=None, emf=None, gates=None):
    """The deck of one run, and its timing: settle, two analysis windows, then the drive off and the ring-down.

    emf is the source's peak EMF (V), the record's own when it is not given; gates names the vector of
    each finger gate net that the table must carry besides the cell's gate.
    """
    shape = FORMS[form]
    f0 = float(record["f0_hz"])
    period = 1.0 / f0
    driven = shape["settle"] + 2 * shape["window"]
    stop = (driven + shape["ring"]) * period
    step = period / shape["samples"]

    # Scale VDD_PA with VDD, so a corner's supply rise raises both
    vdd_pa = float(record["supply_v"]) * vdd / NOMINAL_VDD
    current = " + ".join(f"i(v.{PATH}.xcore.{probe.lower()})" for probe in probes)
    extra = "".join(f" {name}" for name in (gates or {}) if name != f"v({PATH}.xcore.gate)")
    emf = float(record["drive"]["emf_v"]) if emf is None else emf
    text = DECK.format(form=form, header=header, netlist=netlist, vdd_pa=f"{vdd_pa:.9g}", vdd=f"{vdd:.9g}",
                       enable=f"{vdd if enable is None else enable:.9g}",
                       emf=f"{emf:.12g}", f0=f"{f0:.9g}", off=f"{driven * period:.17g}", gates=extra,
                       source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM, path=PATH, cell=CELL, step=f"{step:.17g}",
                       stop=f"{stop:.17g}", drain_current=current, table=TABLE)
    return text, {"period": period, "step": step, "settle": shape["settle"], "window": shape["window"],
                  "samples": shape["samples"], "vdd_pa": vdd_pa, "vdd": vdd}


def draw(folder, timing, c_dev, corner):
    """Drain voltage and generator current over the last cycle before the drive goes off."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = [f"v({PATH}.drain)", "id"]
    time, waves = tran.read_table((folder / TABLE).read_text(), names)
    end = (timing["settle"] + 2 * timing["window"]) * timing["samples"]
    cycle = slice(end - timing["samples"], end + 1)
    current = tran.generator_current(time, waves[names[0]], waves[names[1]], c_dev)[cycle]
    phase = (time[cycle] - time[cycle][0]) / timing["period"] * 360

    figure, left = pyplot.subplots(figsize=(6, 4))
    left.plot(phase, waves[names[0]][cycle], color="tab:blue")
    left.set_xlabel("phase (deg)")
    left.set_ylabel("drain voltage (V)", color="tab:blue")
    right = left.twinx()
    right.plot(phase, 1e3 * current, color="tab:red")
    right.set_ylabel("generator current (mA)", color="tab:red")
    left.set_title(f"classf_driver at {corner}, C_dev {c_dev * 1e15:.1f} fF taken out")
    figure.tight_layout()
    figure.savefig(folder / "drain.png", dpi=110)
    pyplot.close(figure)
    say(f"tran: drew {folder / 'drain.png'}")


def main():
    parser = argparse.ArgumentParser(description="Transient of classf_driver with its rows")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model and corner lines")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist holding classf_driver")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", NOMINAL_VDD)))
    parser.add_argument("--record", default=str(ROOT / "build" / "sizing" / "classf_driver.json"), help="sizing record")
    parser.add_argument("--form", choices=sorted(FORMS), default="short", help="run form (short)")
    parser.add_argument("--off", action="store_true", help="run with EN low and judge the off state")
    parser.add_argument("--drain", action="store_true",
                        help="also de-embed the drain by the corner's C_dev and draw one cycle")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), help="corner of C_dev")
    parser.add_argument("--design", default=str(ROOT / "designs" / "classf_driver.toml"),
                        help="design file, beside which the drive file lies")
    parser.add_argument("--emf", type=float, help="source EMF in V peak, in place of the drive file's")
    options = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise tran.TranError(f"no --{name} given and no SIGNOFF_{name.upper()} set")

    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    record = tran.read_record(options.record, ("supply_v", "f0_hz", "drive"))

    # Take the EMF that make drive closed on the extracted driver, unless one is given
    if options.emf is None:
        closed = drive.load(options.design, record)
        emf = closed["emf_v"]
        say(f"tran: EMF {emf:.6f} V from {closed['path']}")
    elif math.isfinite(options.emf) and options.emf > 0:
        emf = options.emf
        say(f"tran: EMF {emf:.6f} V as given")
    else:
        raise tran.TranError(f"an EMF of {options.emf} V is not a drive")
    record = dict(record, drive=dict(record["drive"], emf_v=emf))

    # Probe every main-device finger of a copy of the netlist, and couple its spirals
    source = Path(options.netlist).read_text()
    text, probes = tran.insert_probes(source)
    gates = tran.gate_vectors(tran.finger_gates(source), PATH)
    couplings, origin = backannotate.bench_couplings(options.design)
    say(f"tran: {origin}")
    probed = folder / "probed.spice"
    probed.write_text(tran.with_couplings(text, couplings, PATH, CELL))
    say(f"tran: {len(probes)} drain probes in {probed}, gate read on {', '.join(gates)}")

    # Run once, then analyse the last two windows before the drive goes off
    (folder / TABLE).unlink(missing_ok=True)
    written, timing = deck(options.form, Path(options.header).resolve(), probed.resolve(), probes, record,
                           options.vdd, enable=0.0 if options.off else None, emf=emf, gates=gates)
    (folder / "tran.sp").write_text(written)
    output = spice.run(folder / "tran.sp", folder)
    say(f"tran: {options.form} form done, VDD_PA {timing['vdd_pa']:.4f} V")
    if options.off:
        off = tran.analyse_off((folder / TABLE).read_text(), timing, record, LOAD_OHM, PATH, gates)
        for name, found in {**off, "emf_v": emf}.items():
            print(f"{name} = {found:.6g}")
        return 0
    c_dev = None
    if options.drain:
        table = record.get("c_dev_f", {})
        if options.corner not in table:
            raise tran.TranError(f"the sizing record holds no C_dev at corner {options.corner!r}")
        c_dev = float(table[options.corner])
    figures = tran.analyse(output, (folder / TABLE).read_text(), timing, record, SOURCE_OHM, LOAD_OHM, PATH, c_dev,
                           gates)
    figures["emf_v"] = emf
    if options.drain:
        draw(folder, timing, c_dev, options.corner)
    for name, found in figures.items():
        print(f"{name} = {found:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tran.TranError, drive.DriveError, backannotate.BackannotationError, spice.SpiceError,
            OSError) as error:
        print(f"tran: {error}", file=sys.stderr)
        sys.exit(1)
