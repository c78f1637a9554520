# Crossing grid of corners

import itertools
import math
import tomllib
from dataclasses import dataclass, field

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTORS = ("typ", "bcs", "wcs")
CAPACITORS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40, 27, 85)
SUPPLY_SCALES = (0.95, 1.0, 1.05)



class CrossingError(Exception):
    pass


@dataclass
class Point:
    process: str
    res: str
    cap: str
    temp: float
    supply: float
    params: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.process}_{self.res}_{self.cap}_{self.temp:g}C_{self.supply:g}"


@dataclass
class Verdict:
    row: str
    lowest: tuple
    highest: tuple
    misses: list = field(default_factory=list)


def params_by_resistor_corner(text):
    """Corner parameters that each resistor corner carries in the limits."""
    config = tomllib.loads(text)
    found = {}
    for corner in config.get("corner", []):
        res = corner.get("res", "typ")
        params = corner.get("params", {})
        if found.setdefault(res, params) != params:
            raise CrossingError(f"corner {corner['name']} gives {res} other parameters than an earlier corner")
    missing = [res for res in RESISTORS if res not in found]
    if missing:
        raise CrossingError(f"no locked corner carries the resistor corner {', '.join(missing)}")
    return found


def grid(params=None):
    params = params or {}
    return [
        Point(process, res, cap, temp, supply, params.get(res, {}))
        for process, res, cap, temp, supply in itertools.product(PROCESSES, RESISTORS, CAPACITORS, TEMPERATURES, SUPPLY_SCALES)
    ]


def rows_from_config(text, bench):
    """Rows of the configuration whose figure the bench prints."""
    config = tomllib.loads(text)
    rows = []
    for spec in config.get("spec", []):
        bench_name, _, figure = spec["figure"].partition(".")
        if bench_name != bench:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"row {spec['name']} has no bound")
        rows.append({"name": spec["name"], "figure": figure, "min": spec.get("min"), "max": spec.get("max")})
    if not rows:
        raise CrossingError(f"no row reads a figure of bench {bench}")
    return rows


def value_of(figures, figure, where):
    if figure not in figures:
        raise CrossingError(f"{where} printed no {figure}")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{where} gave {figure} = {value!r}, which is not a number")
    return float(value)


def judge(results, rows):
    """Lowest and highest value of each row over the grid, and every miss."""
    if not results:
        raise CrossingError("no crossing point gave results")
    verdicts = []
    for row in rows:
        values = [(value_of(figures, row["figure"], where), where) for where, figures in results]
        verdict = Verdict(row["name"], min(values), max(values))
        for value, where in values:
            if row["min"] is not None and value < row["min"]:
                verdict.misses.append((where, value))
            elif row["max"] is not None and value > row["max"]:
                verdict.misses.append((where, value))
        verdicts.append(verdict)
    return verdicts
