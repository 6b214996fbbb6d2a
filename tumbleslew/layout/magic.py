"""Magic Tcl writing and running. Coordinates are integer nanometres on the 5 nm grid."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tumbleslew import kit
from tumbleslew.params import grid_nm

GRID = 5

# Geometry of the kit's drawn contacts, nm
VIA1 = 260
VIA1_M1_GROW = 50
MCON = 170


def um(value):
    """A nanometre coordinate as Magic reads it."""
    return f"{value / 1000:.3f}um"


# a size in um as integer nm, through the parameter sets' own grid check
nm = grid_nm


def on_grid(name, value):
    if value % GRID:
        raise ValueError(f"{name}: {value} nm is off the {GRID} nm grid")
    return value


@dataclass
class Script:
    """A Magic Tcl script for one top cell, built up a shape at a time."""
    cell: str
    lines: list = field(default_factory=list)
    extent: tuple = None

    def cover(self, x0, y0, x1, y1):
        """Grow the drawn extent to hold a box."""
        if self.extent is None:
            self.extent = (x0, y0, x1, y1)
        else:
            low_x, low_y, high_x, high_y = self.extent
            self.extent = (min(low_x, x0), min(low_y, y0), max(high_x, x1), max(high_y, y1))

    def add(self, *lines):
        self.lines.extend(lines)

    def box(self, x0, y0, x1, y1):
        for name, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
            on_grid(name, value)
        if x1 < x0 or y1 < y0:
            raise ValueError(f"box: ({x0}, {y0}) to ({x1}, {y1}) is inverted")
        self.add(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def rect(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")
        self.cover(x0, y0, x1, y1)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire from one centre point to another, horizontal or vertical."""
        half = width // 2
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer}: ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        low_x, high_x = sorted((x0, x1))
        low_y, high_y = sorted((y0, y1))
        self.rect(layer, low_x - half, low_y - half, high_x + half, high_y + half)

    def via1(self, x, y):
        """A minimum via1 between metal1 and metal2, centred on a point."""
        half = VIA1 // 2
        self.box(x - half, y - half, x + half, y + half)
        self.add("sky130::via1_draw")
        self.cover(x - half - VIA1_M1_GROW, y - half - VIA1_M1_GROW, x + half + VIA1_M1_GROW, y + half + VIA1_M1_GROW)

    def tap_strip(self, polarity, x0, x1, y):
        """A substrate or well tap along a row: diffusion, contacts, li1, mcon and metal1, centred on y."""
        diffusion, contact = {"p": ("mvpsd", "mvpsc"), "n": ("mvnsd", "mvnsc")}[polarity]
        self.rect(diffusion, x0, y - 265, x1, y + 265)
        self.rect(contact, x0 + 120, y - 85, x1 - 120, y + 85)
        self.rect("li", x0 + 40, y - 85, x1 - 40, y + 85)
        self.box(x0 + 120, y - 85, x1 - 120, y + 85)
        self.add("sky130::mcon_draw horz")
        self.rect("m1", x0, y - 145, x1, y + 145)

    def port(self, name, layer, x, y, index):
        """A port label on a drawn shape of the top cell."""
        self.box(x, y, x, y)
        self.add(f"label {name} c {layer}", f"port make {index}", "port use signal", "port class inout")

    def place(self, cell, x0, y0, width=0, height=0):
        """An instance of a subcell with its lower-left corner at (x0, y0), and its size in nm."""
        self.box(x0, y0, x0, y0)
        self.add(f"getcell {cell}")
        self.cover(x0, y0, x0 + width, y0 + height)

    def subcell(self, block, x, y):
        """Another script's drawing as a subcell of this one, with the block's origin at (x, y)."""
        self.add(f"load {block.cell}_hier -silent", *block.lines, f"load {self.cell}_hier -silent")
        self.box(x, y, x, y)
        self.add(f"getcell {block.cell}_hier child 0 0")
        x0, y0, x1, y1 = block.extent
        self.cover(x0 + x, y0 + y, x1 + x, y1 + y)

    def text(self, gds):
        """The whole script: draw, flatten into the top cell, write GDS and the .mag."""
        return "\n".join([
            "drc off",
            "snap internal",
            f"load {self.cell}_hier -silent",
            *self.lines,
            "select top cell",
            f"flatten {self.cell}",
            f"load {self.cell}",
            "select top cell",
            "gds write " + str(gds),
            "quit -noprompt",
        ]) + "\n"


def run(script, folder, gds):
    """Run a script in Magic with the kit's rc file. Returns Magic's output; raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{script.cell}.tcl"
    path.write_text(script.text(Path(gds).resolve()))
    rcfile = kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), path.name],
                              cwd=folder, capture_output=True, text=True, timeout=600,
                              env={**os.environ, "MAGTYPE": "mag"})
    except FileNotFoundError:
        raise RuntimeError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"magic did not finish {path} in 600 s") from None
    output = done.stdout + done.stderr
    (folder / f"{script.cell}.magic.out").write_text(output)
    problems = [line for line in output.splitlines()
                if line.startswith(("Error", "error")) or "must be at least" in line or "invalid command" in line]
    if done.returncode != 0 or problems or not Path(gds).is_file():
        raise RuntimeError(f"magic failed on {path} (exit {done.returncode}): " + "; ".join(problems[:3]))
    return output
