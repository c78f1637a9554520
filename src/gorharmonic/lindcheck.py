# Drawn inductance on spiral lines

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gorharmonic import spiral

LIMIT = 1e-3
MODEL = "inductor"
LENGTHS = ("w", "s", "d")
REQUIRED = LENGTHS + ("nr_r", "lind")
KNOWN = REQUIRED + ("rsh2", "rsh1", "ends")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
EQUALS = re.compile(r"\s*=\s*")


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    path: str
    line: int
    name: str
    message: str
    passed: bool

    def __str__(self):
        where = f"{self.path}:{self.line}" if self.line else self.path
        return f"{'ok  ' if self.passed else 'FAIL'} {where}: {self.name + ' ' if self.name else ''}{self.message}"


def number(text, key):
    """A SPICE value, quoted or bare, with an optional scale suffix."""
    value = text
    if len(value) >= 2 and value[0] == value[-1] and value[0] in "'\"":
        value = value[1:-1].strip()
    match = NUMBER.match(value)
    if not match:
        raise CheckError(f"{key} = {text} is not a number")
    result = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
    if not math.isfinite(result):
        raise CheckError(f"{key} = {text} is not finite")
    return result


def statements(text):
    """Statements with their first line number, continuation lines joined and comments dropped."""
    found = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise CheckError(f"line {index} continues no statement")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((index, line))
    return found


def parameters(words):
    """Key and raw value of every word after the model."""
    params = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise CheckError(f"has a garbled parameter {word!r}")
        if key in params:
            raise CheckError(f"gives {key} twice")
        params[key] = value
    return params


def derive(params):
    """Written and drawn lind of one line's parameters (H)."""
    for key in params:
        if key not in KNOWN:
            raise CheckError(f"passes {key}, which the {MODEL} subcircuit does not take")
    for key in LENGTHS + ("nr_r",):
        if key not in params:
            raise CheckError(f"has no {key}")
    lengths = [number(params[key], key) for key in LENGTHS]
    turns = number(params["nr_r"], "nr_r")
    if turns != int(turns):
        raise CheckError(f"nr_r = {params['nr_r']} is not a whole number")
    try:
        derived = spiral.line_inductance(*lengths, int(turns))
    except spiral.SpiralError as error:
        raise CheckError(f"has no drawn inductance: {error}") from None

    # Check lind last, so its failures name the drawn value too
    if "lind" not in params:
        raise CheckError(f"has no lind, drawn {derived:.7g} H")
    try:
        written = number(params["lind"], "lind")
    except CheckError as error:
        raise CheckError(f"{error}, drawn {derived:.7g} H") from None
    if not written > 0.0:
        raise CheckError(f"lind = {params['lind']} is not above zero, drawn {derived:.7g} H")
    return written, derived


def check_text(text, path="netlist"):
    """One result for every inductor line of a netlist, or one failure when it holds none."""
    try:
        found = statements(text)
    except CheckError as error:
        return [Result(path, 0, "", str(error), False)]
    results = []
    for line, statement in found:
        words = EQUALS.sub("=", statement).split()
        if words[0].startswith(".") or not any(word.lower() == MODEL for word in words[1:]):
            continue
        name = words[0]
        model = next(index for index, word in enumerate(words) if index and word.lower() == MODEL)
        try:
            if model < 2 or any("=" in word for word in words[1:model]):
                raise CheckError(f"has no nodes before {MODEL}")
            written, derived = derive(parameters(words[model + 1:]))
        except CheckError as error:
            results.append(Result(path, line, name, str(error), False))
            continue
        difference = written / derived - 1.0
        passed = abs(difference) <= LIMIT
        message = (f"lind {written:.7g} H, drawn {derived:.7g} H, {difference * 100:+.4f} %"
                   + ("" if passed else f", over {LIMIT * 100:g} %"))
        results.append(Result(path, line, name, message, passed))
    if not results:
        results.append(Result(path, 0, "", f"holds no {MODEL} line", False))
    return results


def check_file(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        return [Result(str(path), 0, "", f"cannot be read: {reason}", False)]
    return check_text(text, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every inductor line carries the drawn lind of its "
                                                 "own w, s, d and nr_r")
    parser.add_argument("files", nargs="+", help="netlists")
    args = parser.parse_args(argv)

    results = []
    for path in args.files:
        for result in check_file(path):
            print(result, flush=True)
            results.append(result)
    checked = sum(1 for result in results if result.name)
    failed = sum(1 for result in results if not result.passed)
    print(f"lindcheck: {checked} inductor lines in {len(args.files)} files, {failed} failed, limit {LIMIT * 100:g} %: "
          f"{'PASS' if not failed else 'FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
