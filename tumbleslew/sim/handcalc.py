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

    cards = []
    for line in ngspice.cards(body.group(0)):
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


# Monte Carlo draws, each taken at its mean
DRAWS = ("agauss", "gauss", "aunif", "unif")


class _Nominal(ast.NodeTransformer):
    def __init__(self, names):
        self.names = names

    def visit_Call(self, node):
        self.generic_visit(node)
        name = node.func.id.lower() if isinstance(node.func, ast.Name) else None
        if name in DRAWS and node.args:
            return ast.Constant(_evaluate(node.args[0], self.names))
        if name == "sqrt" and len(node.args) == 1:
            return ast.Constant(math.sqrt(_evaluate(node.args[0], self.names)))
        raise ValueError(ast.dump(node))


def nominal(text, names=None):
    """A parameter expression's value, with sqrt and every Monte Carlo draw taken at its mean."""
    known = {name.lower(): value for name, value in (names or {}).items()}
    expression = text.strip().strip(ngspice.QUOTES).replace("{", "(").replace("}", ")")
    try:
        tree = _Nominal(known).visit(ast.parse(expression, mode="eval"))
        return _evaluate(tree, known)
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise CardError(f"{text.strip()} is not a number in terms of the known parameters") from error


def _assignments(text):
    """The name = value pairs of a card, in order, names in lower case."""
    pieces = re.split(r"(\w+)\s*=(?!=)", text)
    return [(name.lower(), value.strip()) for name, value in zip(pieces[1::2], pieces[2::2])]


def section_parameters(section="tt", library=None):
    """Nominal values of the .param cards that a library section reads outside any subcircuit.

    A parameter whose value cannot be worked out here (a unit suffix, a function) is left out.
    """
    library = ngspice.library() if library is None else Path(library)
    values = {}

    def take(card):
        for name, text in _assignments(card[len(".param"):]):
            try:
                values[name] = nominal(text, values)
            except CardError:
                pass

    for line in ngspice.section_cards(library, section):
        words = line.split()
        if words[0].lower() == ".param":
            take(line)
        elif words[0].lower() == ".include":
            inside = False
            for card in ngspice.cards(Path(words[1]).read_text(errors="replace")):
                head = card.split()[0].lower()
                inside = (inside or head == ".subckt") and head != ".ends"
                if not inside and head == ".param":
                    take(card)
    return values


def subcircuit_values(path, device, given, names=TYPICAL):
    """Nominal values of a device subcircuit's own parameters, with `given` (name: number or expression)
    in place of their defaults, and of those it passes to its transistor, such as delvto."""
    path = Path(path)
    name = kit.model(device)
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", path.read_text(errors="replace"),
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise CardError(f"{path} defines no subcircuit {name}")

    given = {key.lower(): value for key, value in given.items()}
    known = {key.lower(): value for key, value in names.items()}
    for key, text in given.items():
        known[key] = float(text) if isinstance(text, (int, float)) else nominal(text, known)
    values = {key: known[key] for key in given}

    for card in ngspice.cards(body.group(0)):
        head = card.split()[0].lower()
        if head in (".subckt", ".param") or head.startswith("m"):
            for key, text in _assignments(card):
                if key in given and not head.startswith("m"):
                    continue
                # passed on under its own name, as `as = {as}`, whose name Python reserves
                if key in known and re.fullmatch(rf"\{{\s*{key}\s*\}}", text, re.IGNORECASE):
                    values[key] = known[key]
                    continue
                try:
                    values[key] = known[key] = nominal(text, known)
                except CardError as error:
                    raise CardError(f"{key} of {name} in {path}: {error}") from error
    return values


# ni of silicon near room temperature, in the cm-3 of the cards' ndep
INTRINSIC = 1.0e10


@dataclass(frozen=True)
class Transistor:
    """One device at the corner and temperature, in SI units; vth is abs(Vth) at zero body bias."""
    vth: float
    mobility: float
    ua: float
    ub: float
    uc: float
    vsat: float
    capacitance: float
    toxe: float
    width: float
    length: float
    series: float
    k1: float
    phi: float


def transistor(device, given, section, corner, temp):
    """One device of a netlist (its short name and its instance's w, l, nrd and nrs) at a corner and temperature."""
    path = model_file(device, corner)
    w, l = float(given["w"]), float(given["l"])
    card = bin_card(path, device, w, l)
    subcircuit = subcircuit_values(path, device, {key: given[key] for key in ("w", "l", "nrd", "nrs")},
                                            section)
    names = {**section, **subcircuit}

    def binned(key):
        return card.binned(key, w, l, names)

    # temperature terms as BSIM4 takes them with tempmod 0
    ratio = (temp + 273.15) / (card.number("tnom") + 273.15)
    sign = 1 if kit.device(device).polarity == "n" else -1
    vth = sign * (binned("vth0") + subcircuit.get("delvto", 0)) + binned("kt1") * (ratio - 1)
    mobility = binned("u0") * (1e-4 if binned("u0") > 1 else 1) * subcircuit.get("mulu0", 1)
    mobility *= ratio ** binned("ute")

    # rdsmod 0 puts rdsw inside the channel, and we split it evenly between source and drain.
    # The diffusion's own rsh x nrd sits outside, on each side.
    width, length = card.effective(w, l, names)
    inside = binned("rdsw") / (width * 1e6) ** card.number("wr", 1) / 2
    outside = card.number("rsh", names=names) * subcircuit["nrd"]

    return Transistor(
        vth=vth,
        mobility=mobility,
        ua=binned("ua") + binned("ua1") * (ratio - 1),
        ub=binned("ub") + binned("ub1") * (ratio - 1),
        uc=binned("uc") + binned("uc1") * (ratio - 1),
        vsat=(binned("vsat") - binned("at") * (ratio - 1)) * subcircuit.get("mulvsat", 1),
        capacitance=oxide_capacitance(card),
        toxe=card.number("toxe"),
        width=width,
        length=length,
        series=inside + outside,
        k1=binned("k1"),
        phi=2 * thermal_voltage(card.number("tnom")) * math.log(card.number("ndep") / INTRINSIC),
    )


# DIBL, channel-length modulation and the bulk-charge factor are left out. Across a 0.35 um
# effective channel they add about a tenth to the current.
def channel_current(device, vgs, vds, vsb):
    """Drain current of the bare channel, as magnitudes in V and A."""
    vth = device.vth + device.k1 * (math.sqrt(device.phi + vsb) - math.sqrt(device.phi))
    overdrive = vgs - vth
    if overdrive <= 0:
        return 0.0

    # mobmod 0 degradation at the effective vertical field
    field = (overdrive + 2 * vth) / device.toxe
    mobility = device.mobility / (1 + (device.ua - device.uc * vsb) * field + device.ub * field ** 2)

    # velocity saturation, with the linear region below vdsat
    saturation = 2 * device.vsat / mobility * device.length
    vds = min(vds, saturation * overdrive / (saturation + overdrive))
    beta = mobility * device.capacitance * device.width / device.length
    return beta * (overdrive - vds / 2) * vds / (1 + vds / saturation)


def bisect(function, low, high):
    """The root of a function that changes sign once between low and high."""
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def drain_current(device, vgs, vds, vsb=0.0):
    """Drain current with the series resistance on each side, from terminal magnitudes."""
    def excess(current):
        drop = current * device.series
        return channel_current(device, vgs - drop, vds - 2 * drop, vsb + drop) - current

    return bisect(excess, 0.0, channel_current(device, vgs, vds, vsb))


def band_slew(device, fingers, supply, edge, load, points=61):
    """20-80 % slew in V/ns of a load driven through `fingers` parallel devices with their gates fully on:
    the band's swing over the load's charge time, with the current taken at every pad voltage."""
    pads = numpy.linspace(0.2 * supply, 0.8 * supply, points)
    across = supply - pads if edge == "rise" else pads
    current = numpy.array([fingers * drain_current(device, supply, value) for value in across])
    return 0.6 * supply / numpy.trapezoid(load / current, pads) * 1e-9
