# Choice of the pair on the extracted block

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import sizing
from .device import is_number

TIE = 1e-3


class ChoiceError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """One row that the choice judges: its printed figure, the bench that prints it, the specification's
    limit and sense, and the budget's headroom over that limit (None for a row that only gates)."""
    figure: str
    bench: str
    limit: float
    sense: str
    headroom: float | None
    unit: str

    def margin(self, value):
        """The value's distance inside the limit in units of the headroom, negative past the limit."""
        if not is_number(value):
            raise ChoiceError(f"{self.figure} reads {value!r}, not a finite number")
        inside = value - self.limit if self.sense == "min" else self.limit - value
        return inside / self.headroom if self.headroom else inside

    def met(self, value):
        return self.margin(value) >= 0.0


# Headroom of each row's budget over its limit; a row without one only gates
HEADROOM = {
    ("tran", "pout_dbm"): (3.0, "dB"),
    ("tran", "pdc_uw"): (40.0, "uW"),
    ("tran", "drain_eff_pct"): (5.0, "points"),
    ("tran", "h2_dbc"): (3.0, "dB"),
    ("tran", "h3_dbc"): (None, "dB"),
    ("tran", "vd_peak_v"): (0.07, "V"),
    ("off", "off_pout_dbm"): (3.0, "dB"),
    ("off", "off_pdc_uw"): (0.5, "uW"),
}

# Runs of the choice: corner, VDD, bench; the supplies go 5 % high where DC power and the drain peak bind
RUNS = (
    ("ss_wcs_hot", 1.2, "tran"),
    ("tt_wcs_hot", 1.2, "tran"),
    ("ss_bcs_hot", 1.2, "tran"),
    ("tt_bcs_cold", 1.2, "tran"),
    ("ff_bcs_cold", 1.26, "tran"),
    ("ff_wcs_cold", 1.26, "tran"),
    ("ff_bcs_hot", 1.14, "off"),
)


def run_label(corner, vdd, bench):
    return f"{bench} at {corner}, VDD {vdd:g} V"


def rows_from(*paths):
    """The judged rows, each with the limit that the specification gives its figure in the signoff files.

    A row's limit is taken from the one [[spec]] entry on its figure without samples and not marked
    stretch; a figure with none, or with two, is refused.
    """
    specs = []
    for path in paths:
        try:
            specs += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise ChoiceError(f"cannot read the rows of {path}: {error}") from None
    rows = []
    for (bench, figure), (headroom, unit) in HEADROOM.items():
        found = [spec for spec in specs if isinstance(spec, dict) and spec.get("figure") == f"{bench}.{figure}"
                 and not spec.get("samples") and not spec.get("stretch") and not spec.get("corners")]
        if len(found) != 1:
            raise ChoiceError(f"the signoff files give {len(found)} binding rows on {bench}.{figure}, not one")
        spec = found[0]
        senses = [sense for sense in ("min", "max") if sense in spec]
        if len(senses) != 1 or not is_number(spec[senses[0]]):
            raise ChoiceError(f"the row {spec.get('name')} on {bench}.{figure} gives no single limit")
        rows.append(Row(figure, bench, float(spec[senses[0]]), senses[0], headroom, unit))
    return tuple(rows)


@dataclass
class Judgement:
    """Every row's worst value over the runs, where it fell and its margin, and the least margin."""
    worst: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    least: float = math.inf
    least_row: str = ""
    least_run: str = ""

    @property
    def meets(self):
        return not self.misses


def judge(figures, rows):
    """Judge the printed figures of every run, given as {run label: (bench, {figure: value})}.

    A figure that a run of the row's bench did not print, or printed as no number, fails the choice.
    """
    if not figures:
        raise ChoiceError("no run to judge")
    found = Judgement()
    for row in rows:
        readings = []
        for label in sorted(figures):
            bench, printed = figures[label]
            if bench != row.bench:
                continue
            if not isinstance(printed, dict) or row.figure not in printed:
                raise ChoiceError(f"the {label} run printed no {row.figure}")
            readings.append((row.margin(printed[row.figure]), label, printed[row.figure]))
        if not readings:
            raise ChoiceError(f"no {row.bench} run judges {row.figure}")
        margin, label, value = min(readings)
        found.worst[row.figure] = {"value": value, "run": label, "margin": margin, "limit": row.limit,
                                   "sense": row.sense, "headroom": row.headroom}
        if margin < 0.0:
            found.misses.append(f"{row.figure} {value:.4g} {row.unit} at {label} against the limit "
                                f"{row.limit:g} ({row.sense})")
        if row.headroom and margin < found.least:
            found.least, found.least_row, found.least_run = margin, row.figure, label
    return found


def pick(trials):
    """The trial that meets every row with the greatest least margin.

    trials is a list of (key, Judgement), key a tuple that orders the trials
    the same way each time (supply, R_load and the rest); margins within TIE
    count as equal and the least key wins among them. No trial that meets
    every row fails the choice, with each trial's misses.
    """
    if not trials:
        raise ChoiceError("no trial to choose from")
    standing = [(key, found) for key, found in trials if found.meets]
    if not standing:
        lines = [f"{key}: " + "; ".join(found.misses) for key, found in sorted(trials, key=lambda item: item[0])]
        raise ChoiceError("no trial meets every row:\n  " + "\n  ".join(lines))
    best = max(found.least for _, found in standing)
    return min((item for item in standing if item[1].least >= best - TIE), key=lambda item: item[0])


def off_inside_budget(found, rows):
    """True when the EN-low output lies past its budget, inside the headroom over its limit."""
    row = next((row for row in rows if row.figure == "off_pout_dbm"), None)
    if row is None or "off_pout_dbm" not in found.worst:
        raise ChoiceError("the judgement holds no EN-low output")
    return found.worst["off_pout_dbm"]["margin"] < 1.0


# The committed choice file

def choice_path(design_path):
    """The choice file that make choose writes beside a design file."""
    design_path = Path(design_path)
    return design_path.with_name(design_path.stem + ".choice.toml")


# Entries of a choice file, each table with the keys it may hold
CHOICE_KEYS = {"design", "design_sha256", "wiring_sha256", "dc_budget_uw", "rule", "seconds", "chosen", "stabiliser",
               "clamp", "shunt", "trial", "candidate", "fault_margin"}
CHOSEN_KEYS = {"supply_v", "r_load_ohm", "l3_scale", "emf_v", "least_margin", "least_row", "least_run"}
STABILISER_KEYS = {"r_shunt_ohm", "c_shunt_f", "mu_min", "mu_min_at", "k_at_dip", "k_at_dip_at", "delta_max"}
CLAMP_KEYS = {"clamp_width_m", "clamp_fingers"}


def finite_entries(value, where, path):
    """Refuse a number anywhere in a choice file's entry that is not finite."""
    if isinstance(value, float) and not math.isfinite(value):
        raise sizing.SizingError(f"the choice file {path} gives {where} = {value!r}, not a finite number")
    if isinstance(value, dict):
        for key, item in value.items():
            finite_entries(item, f"{where}.{key}", path)
    elif isinstance(value, list):
        for index, item in enumerate(value, 1):
            finite_entries(item, f"{where}[{index}]", path)


def positive_entry(table, key, where, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise sizing.SizingError(f"the choice file {path} gives no usable {where}.{key} ({value!r})")
    return float(value)


def choice_entries(table, path):
    """The choice file's own values, each checked, before any digest is compared."""
    unknown = sorted(set(table) - CHOICE_KEYS)
    if unknown:
        raise sizing.SizingError(f"the choice file {path} holds an unknown entry {unknown[0]}")
    finite_entries(table, "the file", path)
    for key in ("design_sha256", "wiring_sha256"):
        if key in table and not isinstance(table[key], str):
            raise sizing.SizingError(f"the choice file {path} gives {key} = {table[key]!r}, not a digest")
    chosen = table.get("chosen")
    if not isinstance(chosen, dict) or "supply_v" not in chosen or "r_load_ohm" not in chosen:
        raise sizing.SizingError(f"the choice file {path} names no chosen supply_v and r_load_ohm")
    unknown = sorted(set(chosen) - CHOSEN_KEYS)
    if unknown:
        raise sizing.SizingError(f"the choice file {path} holds an unknown entry chosen.{unknown[0]}")
    found = {"path": str(path), "supply_v": positive_entry(chosen, "supply_v", "chosen", path),
             "r_load_ohm": positive_entry(chosen, "r_load_ohm", "chosen", path), "table": table.get("candidate", []),
             "stabiliser": None, "l3_scale": None, "clamp": None}
    scale = chosen.get("l3_scale")
    if scale is not None:
        if isinstance(scale, bool) or not isinstance(scale, (int, float)):
            raise sizing.SizingError(f"the choice file {path} gives chosen.l3_scale = {scale!r}, not a number")
        sizing.within(scale, "chosen.l3_scale", sizing.L3_SCALE_RANGE, "", sizing.L3_SCALE_REASON)
        found["l3_scale"] = float(scale)
    clamp = table.get("clamp")
    if clamp is not None:
        if not isinstance(clamp, dict) or set(clamp) - CLAMP_KEYS:
            raise sizing.SizingError(f"the choice file {path} gives a [clamp] table with other entries than "
                              f"{', '.join(sorted(CLAMP_KEYS))}")
        width = positive_entry(clamp, "clamp_width_m", "clamp", path)
        fingers = clamp.get("clamp_fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise sizing.SizingError(f"the choice file {path} gives no usable clamp.clamp_fingers (an even count)")
        found["clamp"] = {"clamp_width": width, "clamp_fingers": fingers}
    stabiliser = table.get("stabiliser")
    if stabiliser is not None:
        if not isinstance(stabiliser, dict) or set(stabiliser) - STABILISER_KEYS:
            raise sizing.SizingError(f"the choice file {path} gives a [stabiliser] table with an unknown entry")
        for key in ("r_shunt_ohm", "c_shunt_f"):
            positive_entry(stabiliser, key, "stabiliser", path)
        found["stabiliser"] = dict(stabiliser)
    for key in ("shunt", "trial", "candidate", "fault_margin"):
        if key in table and not (isinstance(table[key], list) and all(isinstance(item, dict) for item in table[key])):
            raise sizing.SizingError(f"the choice file {path} gives {key} as no list of tables")
    return found


def read_choice(design_path):
    """The pair that make choose picked for a design file, or None when it has not run.

    The choice file and the back-annotation beside it are read and checked
    entry by entry first, so a garbled one is named as such; a well-formed
    choice made for another version of the design or back-annotation file is
    then refused as stale, so a changed design is never sized on an old pair.
    """
    path = choice_path(design_path)
    if not path.exists():
        return None
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise sizing.SizingError(f"cannot read the choice file {path}: {error}") from None
    found = choice_entries(table, path)
    sizing.read_wiring(design_path)

    # Compare the digests of the files the choice was made for
    now = sizing.digest(design_path)
    if table.get("design_sha256") != now:
        raise sizing.SizingError(f"the choice file {path} was made for another version of {design_path} "
                          f"(digest {str(table.get('design_sha256'))[:12]}, the file's {now[:12]}); run make choose")
    wiring = sizing.wiring_path(design_path)
    now = sizing.digest(wiring) if wiring.exists() else "none"
    if table.get("wiring_sha256", "none") != now:
        raise sizing.SizingError(f"the choice file {path} was made for another back-annotation than {wiring} "
                          f"(digest {str(table.get('wiring_sha256', 'none'))[:12]}, now {now[:12]}); run make choose")
    return found
