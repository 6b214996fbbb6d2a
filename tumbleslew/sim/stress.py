"""Largest voltage across any two terminals of every kit MOS device over a transient, read from the raw file."""

import argparse
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy

from tumbleslew.sim.raw import RawError
from tumbleslew.sim.raw import waveforms as read_raw

KINDS = {
    "1v8": {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_esd",
            "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"},
    "5v": {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
           "sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__esd_pfet_g5v0d10v5"},
}
KIT = "sky130_fd_pr__"
KIT_MOS = re.compile(rf"{KIT}(\w+_)?[np]fet_")
TERMINALS = "dgsb"
PAIRS = list(combinations(range(len(TERMINALS)), 2))

# ngspice takes gnd for ground at every level
GROUND = {"0", "gnd"}

# a word with its quoted or braced parts, which may hold spaces
WORD = r"(?:[^\s'{}]|'[^']*'|\{[^{}]*\})+"


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple

    @property
    def kind(self):
        return next(kind for kind, models in KINDS.items() if self.model in models)


@dataclass(frozen=True)
class Stress:
    device: Device
    pair: tuple
    volts: float
    time: float


def cards(text, source, title):
    """(line number, card) of a netlist, lower case, with continuations joined and comments and control blocks dropped."""
    found = []
    control = False
    for number, line in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = re.sub(r"(\s\$|;).*", "", line).strip().lower()
        head = line.split()[0] if line else ""
        if control:
            control = head != ".endc"
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StressError(f"{source}:{number}: continuation with no card ahead of it")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:]}")
        elif head == ".control":
            control = True
        elif head == ".end":
            break
        else:
            found.append((number, line))
    if control:
        raise StressError(f"{source}: .control without .endc")
    return found


def positional(words):
    """The words ahead of the first name=value parameter."""
    words = [word for word in words if word != "params:"]
    return next((words[:index] for index, word in enumerate(words) if "=" in word), words)


def read(netlists):
    """Top-level instances, subcircuits and global nets of a deck (title line first) and the cell netlists it uses."""
    top, subckts, nets = [], {}, set()
    for index, path in enumerate(netlists):
        path = Path(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StressError(f"netlist {path} can't be read: {error}") from error

        body, cell = top, None
        for number, card in cards(text, path, title=index == 0):
            where = f"{path}:{number}"
            card = re.sub(r"\s*=\s*", "=", card)
            if re.sub(WORD, "", card).strip():
                raise StressError(f"{where}: unbalanced quote or brace in '{card}'")
            words = re.findall(WORD, card)
            head = words[0]
            if head == ".subckt":
                names = positional(words)
                if cell is not None:
                    raise StressError(f"{where}: .subckt inside {cell}, and nested subcircuits are not read")
                if len(names) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                if names[1] in subckts:
                    raise StressError(f"{where}: subcircuit {names[1]} is defined twice")
                cell, body = names[1], []
                subckts[cell] = (names[2:], body)
            elif head == ".ends":
                if cell is None:
                    raise StressError(f"{where}: .ends without .subckt")
                cell, body = None, top
            elif head == ".global":
                nets.update(words[1:])
            elif head.startswith("."):
                continue
            elif head.startswith("x"):
                names = positional(words)
                if len(names) < 2:
                    raise StressError(f"{where}: can't parse instance '{card}'")
                body.append((names[0], names[1:-1], names[-1], where))
            elif head.startswith("m"):
                raise StressError(f"{where}: MOS element {head} outside the kit's subcircuits, which the scan can't rate")
            elif not head[0].isalpha() or len(words) < 3:
                raise StressError(f"{where}: can't parse '{card}'")
        if cell is not None:
            raise StressError(f"{path}: .subckt {cell} without .ends")
    return top, subckts, nets


def devices(netlists):
    """Every rated kit MOS device under the deck's top level, with the raw file's names of its d, g, s and b nets."""
    top, subckts, global_nets = read(netlists)
    rated = set().union(*KINDS.values())
    found = []

    def place(instances, prefix, ports, stack):
        for name, nodes, cell, where in instances:
            nets = tuple("0" if node in GROUND else node if node in global_nets else ports.get(node, prefix + node)
                         for node in nodes)
            if cell in rated:
                if len(nets) != len(TERMINALS):
                    raise StressError(f"{where}: {name} of {cell} has {len(nets)} nets, not {len(TERMINALS)}")
                found.append(Device(prefix + name, cell, nets))
            elif KIT_MOS.match(cell):
                raise StressError(f"{where}: {name} is a {cell}, which is neither a 1.8 V nor a 5 V device")
            elif cell.startswith(KIT):
                # kit resistors, capacitors, diodes and bipolars carry no MOS rating
                continue
            elif cell in subckts:
                ports_of_cell, body = subckts[cell]
                if len(nets) != len(ports_of_cell):
                    raise StressError(f"{where}: {name} gives {len(nets)} nets to {cell}, "
                                      f"which has {len(ports_of_cell)} ports")
                if cell in stack:
                    raise StressError(f"{where}: {cell} holds itself")
                place(body, f"{prefix}{name}.", dict(zip(ports_of_cell, nets)), stack + (cell,))
            else:
                raise StressError(f"{where}: {name} is an instance of {cell}, which no netlist given defines")

    place(top, "", {}, ())
    return found


def waveforms(raw):
    try:
        return read_raw(raw)
    except RawError as error:
        raise StressError(str(error)) from None


def stresses(devices, time, nets):
    """Each device's largest voltage across a pair of its terminals, over the whole run."""
    found = []
    for device in devices:
        missing = [net for net in device.nets if net != "0" and net not in nets]
        if missing:
            raise StressError(f"net {missing[0]} of {device.name} is not in the raw file")
        waves = numpy.array([numpy.zeros_like(time) if net == "0" else nets[net] for net in device.nets])
        if not numpy.all(numpy.isfinite(waves)):
            raise StressError(f"a net of {device.name} holds a value that is not finite")

        across = numpy.abs(waves[[first for first, _ in PAIRS]] - waves[[second for _, second in PAIRS]])
        pair, index = numpy.unravel_index(numpy.argmax(across), across.shape)
        first, second = PAIRS[pair]
        found.append(Stress(device, (TERMINALS[first], TERMINALS[second]), float(across[pair, index]),
                            float(time[index])))
    return found


def scan(netlists, raw, kinds=tuple(KINDS)):
    """The most stressed device of each kind, by kind."""
    for kind in kinds:
        if kind not in KINDS:
            raise StressError(f"kind {kind} is not one of {', '.join(KINDS)}")
    found = stresses(devices(netlists), *waveforms(raw))

    worst = {}
    for kind in kinds:
        own = [stress for stress in found if stress.device.kind == kind]
        if not own:
            raise StressError(f"the netlists hold no {kind} device")
        worst[kind] = max(own, key=lambda stress: stress.volts)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumbleslew.sim.stress",
                                     description="Largest voltage across the terminals of any 1.8 V and any 5 V "
                                                 "device over a transient")
    parser.add_argument("netlists", nargs="+", type=Path, help="the deck, title line first, then its cell netlists")
    parser.add_argument("raw", type=Path, help="the raw file the deck wrote")
    parser.add_argument("--kind", action="append", choices=list(KINDS), help="one kind only (repeatable)")
    args = parser.parse_args(argv)

    try:
        worst = scan(args.netlists, args.raw, args.kind or tuple(KINDS))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for kind, stress in worst.items():
        first, second = stress.pair
        print(f"stress_{kind}_v = {stress.volts:.4f}")
        print(f"worst {kind} device: {stress.device.name} ({stress.device.model}) {first}-{second} "
              f"at {stress.time:.4g} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
