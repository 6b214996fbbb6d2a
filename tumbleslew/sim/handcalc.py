"""Hand calculations from the kit's BSIM4 model cards."""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from tumbleslew import kit
from tumbleslew.sim import measure, ngspice

VACUUM_PERMITTIVITY = 8.8541878128e-12
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

# The tt section's poly and active CD shifts, which the cards' lint and wint add.
TYPICAL = {"sw_polycd": 0.0, "sw_activecd": 0.0}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CardError(ValueError):
    pass


def _evaluate(node, names):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, names)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id.lower() in names:
        return float(names[node.id.lower()])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _evaluate(node.operand, names)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    raise ValueError(ast.dump(node))


@dataclass(frozen=True)
class Card:
    """One .model card: its name, its file and each keyword's value as written."""
    name: str
    path: Path
    values: dict

    def number(self, key, default=None, names=None):
        """A parameter as a number; a {...} value may use + - * / and the given names."""
        key = key.lower()
        if key not in self.values:
            if default is None:
                raise CardError(f"{self.name} in {self.path} has no {key}")
            return float(default)
        text = self.values[key]
        if re.fullmatch(measure.NUMBER, text):
            return float(text)
        if text.startswith("{") and text.endswith("}"):
            try:
                known = {name.lower(): value for name, value in (names or {}).items()}
                return _evaluate(ast.parse(text[1:-1].strip(), mode="eval"), known)
            except (SyntaxError, ValueError, ZeroDivisionError):
                pass
        raise CardError(f"{key} = {text} of {self.name} in {self.path} is not a number"
                        + (f" in terms of {', '.join(sorted(names))}" if names else ""))

    def holds(self, w, l):
        """Whether the bin holds a device of w x l um, by lmin <= L < lmax and wmin <= W < wmax."""
        length, width = l * 1e-6, w * 1e-6
        return (_within(length, self.number("lmin"), self.number("lmax"))
                and _within(width, self.number("wmin"), self.number("wmax")))

    def effective(self, w, l, names=TYPICAL):
        """Effective width and length of a w x l um device, in m, as BSIM4 bins them."""
        def value(key, default=0):
            return self.number(key, default, names)

        width = w * 1e-6 + value("xw")
        length = l * 1e-6 + value("xl")
        along_l, along_w = length ** value("lln", 1), width ** value("lwn", 1)
        dl = value("lint") + value("ll") / along_l + value("lw") / along_w + value("lwl") / (along_l * along_w)
        along_l, along_w = length ** value("wln", 1), width ** value("wwn", 1)
        dw = value("wint") + value("wl") / along_l + value("ww") / along_w + value("wwl") / (along_l * along_w)
        return width - 2 * dw, length - 2 * dl

    def binned(self, key, w, l, names=TYPICAL):
        """A parameter for a w x l um device: P + lP / Leff + wP / Weff + pP / (Leff Weff)."""
        width, length = self.effective(w, l, names)
        if self.number("binunit", 1) == 1:
            width, length = width * 1e6, length * 1e6
        return (self.number(key, names=names) + self.number(f"l{key}", 0, names) / length
                + self.number(f"w{key}", 0, names) / width + self.number(f"p{key}", 0, names) / (length * width))


def _within(value, least, most):
    at_least = value > least or math.isclose(value, least, rel_tol=1e-9)
    return at_least and value < most and not math.isclose(value, most, rel_tol=1e-9)


def model_file(device, section="tt", library=None):
    """The file of a library section that defines a device's subcircuit."""
    name = kit.model(device)
    library = ngspice.library() if library is None else Path(library)
    defining = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.MULTILINE | re.IGNORECASE)
    found = []
    for line in ngspice.section_cards(library, section):
        words = line.split()
        if words[0].lower() != ".include":
            continue
        path = Path(words[1])
        if not path.is_file():
            raise FileNotFoundError(f"{path}, included by section {section} of {library}, does not exist")
        if defining.search(path.read_text(errors="replace")):
            found.append(path)
    if len(found) != 1:
        raise CardError(f"section {section} of {library} defines {name} in {len(found)} files, expected one"
                        + (f": {', '.join(map(str, found))}" if found else ""))
    return found[0]


def model_cards(path, device):
    """The .model cards inside a device's subcircuit, in file order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model file {path} does not exist")
    name = kit.model(device)
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", path.read_text(errors="replace"),
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise CardError(f"{path} defines no subcircuit {name}")

    # continuation lines joined
    lines = []
    for line in body.group(0).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cards = []
    for line in lines:
        words = line.split(maxsplit=3)
        if words[0].lower() != ".model":
            continue
        text = (words[3] if len(words) > 3 else "").replace("(", " ").replace(")", " ")
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)", text)
        cards.append(Card(words[1], path, {key.lower(): value for key, value in pairs}))
    if not cards:
        raise CardError(f"subcircuit {name} in {path} holds no .model card")
    return cards


def bin_card(path, device, w, l):
    """The one card of a device whose bin holds w x l um."""
    holding = [card for card in model_cards(path, device) if card.holds(w, l)]
    if not holding:
        raise CardError(f"no bin of {kit.model(device)} in {path} holds w = {w} um, l = {l} um")
    if len(holding) > 1:
        raise CardError(f"bins {', '.join(card.name for card in holding)} of {kit.model(device)} in {path} "
                        f"all hold w = {w} um, l = {l} um")
    return holding[0]


def oxide_capacitance(card):
    """Gate oxide capacitance, F/m2."""
    return card.number("epsrox", 3.9) * VACUUM_PERMITTIVITY / card.number("toxe")


def threshold(card, w, l):
    """abs(vth0) of a w x l um device at zero body bias and the card's tnom, V."""
    return abs(card.binned("vth0", w, l))


def overdrive(card, w, l, current):
    """Vgs - Vth that carries `current` A in saturation by the square law, I = u0 Cox Weff / (2 Leff) Vov^2."""
    mobility = card.binned("u0", w, l)
    # BSIM4 reads a u0 over 1 as cm2/Vs
    if mobility > 1:
        mobility *= 1e-4
    width, length = card.effective(w, l)
    return math.sqrt(2 * current / (mobility * oxide_capacitance(card) * width / length))


def slope_factor(gates, currents, current, temp):
    """Subthreshold slope factor n = dVgs / d(ln Id) / (kT/q) of a swept device, where it carries `current`."""
    gates = numpy.asarray(gates, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if gates.ndim != 1 or gates.shape != currents.shape or gates.size < 3:
        raise ValueError(f"need matching sweeps of 3 or more points, got {gates.shape} and {currents.shape}")
    if not (numpy.all(numpy.isfinite(gates)) and numpy.all(numpy.isfinite(currents))):
        raise ValueError("the sweep holds a value that is not finite")
    if not (numpy.all(numpy.diff(gates) > 0) and numpy.all(numpy.diff(currents) > 0) and currents[0] > 0):
        raise ValueError("the sweep's gate voltage and current must both rise at every step")
    if not currents[0] < current < currents[-1]:
        raise ValueError(f"{current:g} A lies outside the sweep, {currents[0]:g} to {currents[-1]:g} A")
    logs = numpy.log(currents)
    index = int(numpy.searchsorted(currents, current))
    slope = (logs[index] - logs[index - 1]) / (gates[index] - gates[index - 1])
    return 1 / (slope * thermal_voltage(temp))


def thermal_voltage(temp):
    """kT/q in V at temp in C."""
    return BOLTZMANN * (temp + 273.15) / ELEMENTARY_CHARGE
