"""Figures printed by a bench as `name = number` lines."""

import re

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
