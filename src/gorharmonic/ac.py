# AC check of the harmonic network

import math

from gorharmonic import network, spice, spiral
from gorharmonic.device import parse_printed

AGREEMENT_LIMIT = 1e-3
HARMONICS = (1, 2, 3)

DECK = """* {title}
{header}{elements}
Igen 0 {port} dc 0 ac 1
.option rshunt=1e15
.control
set num_threads=1
set numdgt=12
{analyses}
.endc
.end
"""

ANALYSIS = """ac lin 1 {frequency:.12e} {frequency:.12e}
let z{n}_re = real(v({port}))
let z{n}_im = imag(v({port}))
print z{n}_re
print z{n}_im"""


class CheckError(Exception):
    pass


def coupling_line(item, coils=()):
    """K element between two series inductors; a coil written as a spiral instance is reached inside it."""
    if not item.name.upper().startswith("K"):
        raise CheckError(f"{item.name} must start with K to be read as a coupling by ngspice")
    if not (math.isfinite(item.value) and abs(item.value) < 1.0):
        raise CheckError(f"{item.name} has no usable k ({item.value!r})")
    names = [f"l.x{name}.lseries" if name in coils else name for name in (item.first, item.second)]
    return f"{item.name} {names[0]} {names[1]} {item.value:.12e}"


def element_line(item):
    if item.kind not in ("R", "L", "C"):
        raise CheckError(f"{item.name} is of unknown kind {item.kind!r}")
    if not item.name.upper().startswith(item.kind):
        raise CheckError(f"{item.name} must start with {item.kind} to be read as one by ngspice")
    if not (math.isfinite(item.value) and item.value > 0.0):
        raise CheckError(f"{item.name} has no usable value ({item.value!r})")
    return f"{item.name} {item.first} {item.second} {item.value:.12e}"


def coil_line(name, first, second, coil):
    """Instance of the spiral subcircuit with the PCell's parameters and the drawn inductance of those."""
    if coil.shape is None:
        raise CheckError(f"{name} has no spiral geometry to instantiate")
    values = coil.shape.parameters()
    lengths = [f"{values[key]:.6e}" for key in ("w", "s", "d")]

    # Take lind from the lengths as written on the line
    try:
        lind = spiral.line_inductance(*(float(length) for length in lengths), values["nr_r"])
    except spiral.SpiralError as error:
        raise CheckError(f"{name}: {error}") from None
    return (f"X{name} {first} {second} 0 inductor w={lengths[0]} s={lengths[1]} d={lengths[2]} "
            f"nr_r={values['nr_r']} lind={lind:.9e}")


def deck(elements, f0, title="harmonic network, current source at the current-generator plane",
         port=network.DRAIN, coils=None, corner=(("rsh_tm2", 0.011), ("rsh_tm1", 0.018))):
    """ngspice deck that drives the port with 1 A and prints Z at f0, 2f0 and 3f0.

    Coils given by name are written as instances of the spiral subcircuit in
    place of their primitive elements, with the corner's sheet resistances.
    """
    f0 = network.positive(f0, "f0")
    coils = coils or {}
    lines = [element_line(item) for item in elements if item.group not in coils and item.kind != "K"]
    lines += [coil_line(name, first, second, coil) for name, (first, second, coil) in coils.items()]
    lines += [coupling_line(item, coils) for item in elements if item.kind == "K"]
    header = ""
    if coils:
        params = " ".join(f"{name}={value:g}" for name, value in corner)
        header = f".param {params}\n.include {spiral.MODEL_FILE}\n"
    analyses = "\n".join(ANALYSIS.format(frequency=n * f0, n=n, port=port) for n in HARMONICS)
    return DECK.format(title=title, header=header, elements="\n".join(lines), port=port, analyses=analyses)


def parse(text):
    """Terminations from the deck's printout; every value must be there."""
    values = parse_printed(text)
    found = []
    for n in HARMONICS:
        parts = []
        for part in ("re", "im"):
            name = f"z{n}_{part}"
            if name not in values:
                raise CheckError(f"ngspice printed no {name}")
            parts.append(values[name])
        found.append(complex(*parts))
    return network.Terminations(*found)


def ngspice_terminations(elements, f0, folder, kit=spice.KIT, name="network", coils=None):
    """Run the deck in its own folder and read Z(f0), Z(2f0) and Z(3f0)."""
    path = folder / f"{name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(elements, f0, coils=coils))
    return parse(spice.run(path, folder, kit=kit))


def skrf_terminations(elements, f0, port=network.DRAIN):
    """Second computation of the same impedances with scikit-rf."""
    import skrf
    from skrf.circuit import Circuit
    from skrf.media import DefinedGammaZ0

    f0 = network.positive(f0, "f0")
    frequency = skrf.Frequency.from_f([n * f0 for n in HARMONICS], unit="hz")
    media = DefinedGammaZ0(frequency=frequency, z0=50.0)
    makers = {"R": media.resistor, "L": media.inductor, "C": media.capacitor}
    nodes = {port: [(Circuit.Port(frequency, "port", z0=50.0), 0)], network.GROUND: [(Circuit.Ground(frequency, "ground"), 0)]}
    if any(item.kind == "K" for item in elements):
        raise CheckError("scikit-rf's circuit has no coupled inductors; compare a coupled network with the network's own solve")
    for item in elements:
        if item.kind not in makers:
            raise CheckError(f"{item.name} is of unknown kind {item.kind!r}")
        two_port = makers[item.kind](item.value, name=item.name)
        nodes.setdefault(item.first, []).append((two_port, 0))
        nodes.setdefault(item.second, []).append((two_port, 1))
    impedances = Circuit(list(nodes.values())).network.z[:, 0, 0]
    return network.Terminations(*(complex(value) for value in impedances))


def distance(first, second, scale):
    """Difference of two impedances, relative to the larger and to a floor.

    Shorts are compared as impedances and opens as admittances, each with
    the scale (R_load) as the floor, so an exact zero or pole compares too.
    An infinite impedance is an admittance of zero.
    """
    first, second = complex(first), complex(second)
    for value in (first, second):
        if math.isnan(value.real) or math.isnan(value.imag):
            raise CheckError(f"{value} is not an impedance")
    scale = network.positive(scale, "scale")
    admittances = [0j if math.isinf(abs(value)) else (math.inf if value == 0.0 else 1.0 / value)
                   for value in (first, second)]
    if math.inf in admittances:
        return abs(first - second) / max(abs(first), abs(second), scale)
    by_admittance = abs(admittances[0] - admittances[1]) / max(abs(admittances[0]), abs(admittances[1]), 1.0 / scale)
    if math.isinf(abs(first)) or math.isinf(abs(second)):
        return by_admittance
    by_impedance = abs(first - second) / max(abs(first), abs(second), scale)
    return min(by_impedance, by_admittance)


def worst_distance(first, second, scale):
    """Greatest distance over the three harmonics, and the harmonic where it lies."""
    distances = [distance(a, b, scale) for a, b in zip(
        (first.fundamental, first.second, first.third), (second.fundamental, second.second, second.third))]
    worst = max(distances)
    return worst, distances.index(worst) + 1


def compare(first, second, scale, limit=AGREEMENT_LIMIT):
    """Greatest distance over the three harmonics, failing past the limit."""
    worst, harmonic = worst_distance(first, second, scale)
    if not worst <= limit:
        raise CheckError(f"the two computations differ by {worst:.3e} at {harmonic} f0, over {limit:g}")
    return worst
