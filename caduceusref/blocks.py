"""Block simulations for the model, run through the header and netlists that sign-off hands a command bench.

Sign-off sets SIGNOFF_HEADER (models, corner, temperature and vdd), SIGNOFF_NETLIST (the listed
cells, schematic or extracted) and SIGNOFF_DIR (the run folder). The same variables can be set by
hand to run the model outside sign-off, for example on another extraction of the core.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "caduceusref.spice"

# a run that prints any of these has not given a result, whatever its exit code
FAILURE_MARKS = (
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class BlockSimError(Exception):
    """A block simulation that failed, or whose output is missing or garbled."""


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float


def context_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_TEMP", "SIGNOFF_VDD") if not environment.get(name)]
    if missing:
        raise BlockSimError("not set: " + ", ".join(missing))
    context = Context(
        header=Path(environment["SIGNOFF_HEADER"]),
        netlist=Path(environment["SIGNOFF_NETLIST"]),
        folder=Path(environment["SIGNOFF_DIR"]),
        corner=environment["SIGNOFF_CORNER"],
        temp=float(environment["SIGNOFF_TEMP"]),
        vdd=float(environment["SIGNOFF_VDD"]),
    )
    for path in (context.header, context.netlist):
        if not path.is_file():
            raise BlockSimError(f"{path}: no such file")
    context.folder.mkdir(parents=True, exist_ok=True)
    return context


def top_level_text():
    """The top level's wiring, without its includes, since the leaves come from the netlist."""
    lines = TOP_LEVEL.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def run_deck(context, name, title, body, top_level=False):
    """Writes NAME.sp in the run folder, runs it in batch mode and returns its log."""
    deck = context.folder / f"{name}.sp"
    parts = [title, f".include {context.header}", f".include {context.netlist}"]
    if top_level:
        parts.append(top_level_text())
    parts.append(body)
    parts.append(".end")
    deck.write_text("\n".join(parts) + "\n")

    log_path = context.folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=context.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise BlockSimError(f"{deck.name}: ngspice exited with {done.returncode}\n{log[-1500:]}")
    for mark in FAILURE_MARKS:
        found = mark.search(log)
        if found:
            raise BlockSimError(f"{deck.name}: '{found.group(0).strip()}' in the log\n{log[-1500:]}")
    return log
