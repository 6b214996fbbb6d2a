"""Batch ngspice runs on the kit's combined model library."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from tumbleslew import kit

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# A run that outlives this is taken as hung and fails.
HANG_SECONDS = 600

QUOTES = "\"'"

ERROR_LINE = re.compile(
    r"^\s*(error\b.*|.*\bfatal error\b.*|doanalyses:.*|.*simulation\(s\) aborted.*"
    r"|.*simulation interrupted.*|warning from checkvalid.*)$",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def library():
    return kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def cards(text):
    """SPICE cards with continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def section_cards(path, name):
    """The cards of a section of the kit's library, with whole paths.

    ngspice reads a `.lib FILE SECTION` card about twenty times slower than the same section's
    includes written out, so the section is written out here.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model library {path} does not exist")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.MULTILINE | re.DOTALL)
    if found is None:
        raise ValueError(f"{path} has no section {name}")
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        if words[0] == ".lib":
            yield from section_cards(path.parent / words[1].strip(QUOTES), words[2])
        elif words[0] == ".include":
            yield f".include {path.parent / words[1].strip(QUOTES)}"
        else:
            yield line.strip()


def header(netlist, section="tt", seed=None, temp=27, vdd=3.3, params=None):
    """Model section, seed, temperature, supply, further parameters (such as vddio) and cell, as signoff supplies them."""
    mismatch = section.endswith("_mm")
    if seed is None and mismatch:
        raise ValueError(f"section {section} draws mismatch, so it needs a seed to be repeatable")
    if seed is not None and not mismatch:
        raise ValueError(f"seed {seed} given with section {section}, which draws no mismatch")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} does not exist")

    lines = list(section_cards(library(), section))
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(f".include {netlist}")
    return "\n".join(lines) + "\n"


def deck(bench, header_text):
    """The bench with the header placed under its title line."""
    title, _, body = bench.partition("\n")
    return f"{title}\n{header_text}{body}"


def run(deck_text, folder, hang_seconds=HANG_SECONDS):
    """Runs a deck in its own folder and returns the log, raising on any failure."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")

    try:
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=hang_seconds)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice in {folder} did not finish within {hang_seconds} s") from error
    log = result.stdout
    (folder / "run.log").write_text(log)

    errors = [match.group(0).strip() for match in ERROR_LINE.finditer(log)]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors or log.splitlines()[-15:])
        raise SimulationError(f"ngspice in {folder} exited with {result.returncode}:\n{detail}")
    return log
