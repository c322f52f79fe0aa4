"""Block simulations for the model"""

import dataclasses
import math
import os
import re
import subprocess

from chirp.model import SimulationError
from chirp.spectrum import RecordError, read_record

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddo: float
    temp: float
    header: str
    netlist: str
    folder: str
    seed: str = ""


def corner_from_environment(environ=os.environ):
    """The corner that signoff gives a command bench."""
    try:
        corner = Corner(
            name=environ["SIGNOFF_CORNER"],
            process=environ["SIGNOFF_PROCESS"],
            vdd=float(environ["SIGNOFF_VDD"]),
            vddo=float(environ.get("SIGNOFF_VDDO", environ["SIGNOFF_VDD"])),
            temp=float(environ["SIGNOFF_TEMP"]),
            header=environ["SIGNOFF_HEADER"],
            netlist=environ["SIGNOFF_NETLIST"],
            folder=environ["SIGNOFF_DIR"],
            seed=environ.get("SIGNOFF_SEED", ""),
        )
    except KeyError as missing:
        raise SimulationError(f"no {missing.args[0]} in the environment") from None
    except ValueError as error:
        raise SimulationError(f"corner setting not a number: {error}") from None
    for path in (corner.header, corner.netlist, corner.folder):
        if not os.path.exists(path):
            raise SimulationError(f"{path}: missing")
    return corner


def mismatch_header(corner, seed):
    """A copy of the corner's header with the kit's mismatch sections and its own seed."""
    with open(corner.header) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == ".lib" and "cornerDIO" not in fields[1]:
            if not fields[2].endswith("_mismatch"):
                line = f"{line}_mismatch"
        elif fields[:1] == [".option"] and fields[1].startswith("seed="):
            continue
        out.append(line)
    out.append(f".option seed={seed}")
    path = os.path.join(corner.folder, f"header_mismatch_{seed}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path


def figures_of(log):
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SimulationError(f"{match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def simulate(corner, deck, name=None, parameters=None, header=None, expect=()):
    """Run one of the model's decks on the corner's netlist and return its figures.

    The deck's title line is kept, and the corner's header, the configured cells and any
    parameters are placed below it. Circuit files that are no cell of the configuration
    (circuits/doubler.sp) are included by the deck through ngspice's sourcepath.
    """
    name = name or os.path.splitext(deck)[0]
    with open(os.path.join(DECKS, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    lines = [title, f".include {header or corner.header}", f".include {corner.netlist}"]
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value}")
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)

    log_path = os.path.join(corner.folder, f"{name}.log")
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder,
                                stdout=log_file, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SimulationError(f"{deck} at {corner.name}: {detail} (see {log_path})")
    figures = figures_of(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{deck} at {corner.name}: no {', '.join(missing)} (see {log_path})")
    return figures


def table(corner, filename, scale):
    """A wrdata table that a deck wrote into the run folder."""
    try:
        return read_record(os.path.join(corner.folder, filename), scale=scale)
    except RecordError as error:
        raise SimulationError(str(error)) from None
