import math
import re
from collections.abc import Mapping
from pathlib import Path


class LogError(RuntimeError):
    pass


# An ngspice 'print' or 'meas' figure, possibly behind the prompt of pipe mode. A meas line
# may carry trailing fields such as 'targ=  1.2e-09 trig=  5.0e-10'.
FIGURE = re.compile(r"^(?:ngspice \d+ -> )?\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>\S*)(?P<rest>.*)$")
TRAILER = re.compile(r"(\s+\w+=\s*\S+)*\s*")
VOIDING = re.compile(r"\b(error|failed)\b", re.IGNORECASE)


# FIGURES FROM A LOG

def parse_figures(text, names, source="log"):
    """The value of each name printed as 'name = number' in the text of an ngspice run.

    Names match without regard to case, as ngspice lowers them. Raises LogError on an empty
    text, a line that mentions an error or a failure, a value that is not a finite number, a
    name printed twice with different values or a name that is never printed.
    """
    wanted = {name.lower() for name in names}
    if not wanted:
        raise ValueError("ask for at least one name")
    if not text.strip():
        raise LogError(f"{source} is empty")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if VOIDING.search(line):
            raise LogError(f"{source}:{number}: {line.strip()[:200]}")
        match = FIGURE.match(line)
        if not match or match["name"].lower() not in wanted:
            continue
        name = match["name"].lower()
        if not TRAILER.fullmatch(match["rest"]):
            raise LogError(f"{source}:{number}: unexpected text after {name}: {line.strip()[:200]}")
        value = parse_number(match["value"], f"{source}:{number}: {name}")
        if name in found and found[name] != value:
            raise LogError(f"{source}:{number}: {name} = {value!r} after {name} = {found[name]!r}")
        found[name] = value

    missing = sorted(wanted - found.keys())
    if missing:
        raise LogError(f"{source} has no value of {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_figures(path, names):
    """parse_figures on the log file at path; a missing or unreadable file raises LogError."""
    path = Path(path)
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from None
    return parse_figures(text, names, source=str(path))


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{where} = {text!r} is not finite")
    return value


# WORST OVER CORNERS OR SAMPLES

def worst_of(values, direction):
    """The key and value of the worst entry: the largest for direction 'max', the smallest for 'min'.

    values is a mapping (corner or sample to figure) or a sequence, whose keys are then its
    indices. A tie goes to the first entry.
    """
    if direction not in ("max", "min"):
        raise ValueError(f"direction must be 'max' or 'min', not {direction!r}")
    items = list(values.items() if isinstance(values, Mapping) else enumerate(values))
    if not items:
        raise ValueError("no values to take the worst of")
    for key, value in items:
        if not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not a finite number")
    pick = max if direction == "max" else min
    return pick(items, key=lambda item: item[1])
