"""Figures printed by a bench as `name = number` lines."""

import re
from pathlib import Path

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

# .meas may follow the value with its trig, targ or at points
VALUE = re.compile(rf"^({NUMBER})(?:\s+\w+=\s*{NUMBER})*$")


class MeasureError(ValueError):
    pass


def figures(log, names):
    """The value of each named figure, each of which must be printed exactly once as a number."""
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
        values = [match.group(1).strip() for match in pattern.finditer(log)]
        if not values:
            raise MeasureError(f"{name} is not in the log")
        if len(values) > 1:
            raise MeasureError(f"{name} is printed {len(values)} times in one run: {', '.join(values)}")
        number = VALUE.match(values[0])
        if number is None:
            raise MeasureError(f"{name} = {values[0]} is not a number")
        found[name] = float(number.group(1))
    return found


def figure(log, name):
    return figures(log, [name])[name]


def runs(out, bench, pattern):
    """(the folder name's match of pattern, folder, log text) of every run that `signoff sim --out out`
    left for a bench; a folder that pattern can't read, or a run without its log, fails."""
    found = Path(out) / "spec" / bench
    if not found.is_dir():
        raise MeasureError(f"{found} does not exist")
    for folder in sorted(found.iterdir()):
        match = pattern.match(folder.name)
        if match is None:
            raise MeasureError(f"{folder}: can't tell the corner and point of this run folder")
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} does not exist")
        yield match, folder, log.read_text()
