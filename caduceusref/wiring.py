"""What the drawn wiring adds to R1, R2 and RC, read from a resistance-and-capacitance extraction of bgr_core.

The core's resistors and wiring form a linear network between the emitters of Q1, Q2 and Q3, the E3 and E
ports and VSS. Current is fed into each group's emitters, shared equally among its units, and each group's
emitter voltage is the mean over its units, which is what the group's VBE sees. From the responses
(Q1, Q2 and Q3 emitters, E3 port, E port) come the resistances that set the core's ratios, with Q1 and Q2
at equal currents and Q3 carrying the curvature bias I_Z, as in the running core:

    R1 = (Z21 - Z11) + (Z22 - Z12) + (Z23 - Z13) - (Z24 - Z14)    sets the PTAT current from delta VBE
    R2 = (Z11 + Z12 + Z13 - Z14) / 2                               turns it into VBG's PTAT term
    RC = Z33 - Z13                                                 carries the curvature current
    R2E = Z15                                                      turns the slope trim's current into VBG

Each is compared with the same figure on the schematic, whose wiring is ideal.

With --coupling, the record also gives the capacitance between the core's sensitive nets from an extraction
with capacitance, so that C1 and C2, the amplifier's two inputs, can be seen to face alike neighbours.

    python3 -m caduceusref.wiring SCHEMATIC EXTRACTED [--coupling EXTRACTED_C] [--out RECORD]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from caduceusref import corenet

# the kit's rppd at tt: 258.4 ohm a square in the body and 70 ohm um of contact heads
RPPD_SHEET_OHM = 258.4
RPPD_HEAD_OHM_UM = 70.0

# the wiring may move a ratio of the core by no more than this, in percent
RATIO_LIMIT_PCT = 0.05

# nets whose coupling the record gives, the amplifier's inputs first
SENSITIVE = ["C1", "C2", "C3", "VBG", "E", "e2", "E3", "VCORE", "VTAP_HI", "VTAP_LO", "VSS"]
LENGTH = re.compile(r"^([0-9.eE+-]+)(m|u)?$")

class WiringError(Exception):
    """A netlist that can't be read as the core's resistor network."""


def rppd_ohm(length_um, width_um):
    """Resistance of one rppd at tt, its contact heads included."""
    return (RPPD_HEAD_OHM_UM + RPPD_SHEET_OHM * length_um) / width_um


def _micrometres(text, line):
    match = LENGTH.match(text)
    if not match:
        raise WiringError(f"'{text}' in '{line}' is not a length")
    scale = {"m": 1e3, "u": 1.0, None: 1e6}[match[2]]
    return float(match[1]) * scale


@dataclass
class Network:
    """Resistors between nodes, in ohms, and each group's emitter nodes."""
    resistors: list
    emitters: dict


def read_network(text):
    """The core's resistors, wiring and emitter nodes from a netlist's text."""
    try:
        core = corenet.read_core(text)
    except corenet.NetlistError as error:
        raise WiringError(str(error)) from None
    resistors = []
    for resistor in core.resistors:
        if resistor.body is None:
            try:
                ohm = float(resistor.model)
            except ValueError:
                raise WiringError(f"resistor {resistor.name} has no value in ohms: '{resistor.model}'") from None
        else:
            if "l" not in resistor.parameters or "w" not in resistor.parameters:
                raise WiringError(f"rppd {resistor.name} lacks l or w")
            line = f"{resistor.name} l={resistor.parameters['l']} w={resistor.parameters['w']}"
            ohm = rppd_ohm(_micrometres(resistor.parameters["l"], line), _micrometres(resistor.parameters["w"], line))
        if not ohm > 0:
            raise WiringError(f"resistor {resistor.name} has {ohm} ohm")
        resistors.append((resistor.plus, resistor.minus, ohm))
    # every unit of a group shares one emitter net, which the extraction joins to its wiring at one node
    emitters = {group: [core.groups[group].emitter] for group in ("q1", "q2", "q3")}
    return Network(resistors=resistors, emitters=emitters)


def responses(network, ground="vss", ports=("e3", "e")):
    """Z[i][j]: the mean emitter voltage of group i (or the E3 and E ports for i = 3, 4) per ampere fed in at j."""
    nodes = sorted({node for plus, minus, _ in network.resistors for node in (plus, minus)})
    index = {node: k for k, node in enumerate(nodes)}
    terminals = [network.emitters[group] for group in ("q1", "q2", "q3")] + [[port] for port in ports]
    for members in terminals + [[ground]]:
        for node in members:
            if node not in index:
                raise WiringError(f"node {node} is on no resistor of the core")

    rows, columns, values = [], [], []
    for plus, minus, ohm in network.resistors:
        a, b = index[plus], index[minus]
        conductance = 1.0 / ohm
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    size = len(nodes)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()

    # only the part of the network that reaches VSS carries current
    _, labels = connected_components(matrix != 0, directed=False)
    reached = labels == labels[index[ground]]
    for members in terminals:
        if not all(reached[index[node]] for node in members):
            raise WiringError(f"{members[0]} has no resistive path to {ground}")
    keep = [k for k in range(size) if reached[k] and k != index[ground]]
    position = {k: n for n, k in enumerate(keep)}
    reduced = matrix[keep][:, keep].tocsc()

    response = np.zeros((len(terminals), len(terminals)))
    for j, members in enumerate(terminals):
        feed = np.zeros(len(keep))
        for node in members:
            feed[position[index[node]]] += 1.0 / len(members)
        voltage = spsolve(reduced, feed)
        for i, observed in enumerate(terminals):
            response[i, j] = np.mean([voltage[position[index[node]]] for node in observed])
    if not np.all(np.isfinite(response)):
        raise WiringError("the core's resistor network could not be solved")
    return response


def couplings(text):
    """Capacitance in farads between each pair of nets of the core, summed over the extraction's capacitors."""
    totals = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == corenet.CORE:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"'{line}' is not a plain capacitor")
            try:
                farad = float(words[3])
            except ValueError:
                raise WiringError(f"capacitor {words[0]} has no value in farads: '{words[3]}'") from None
            pair = tuple(sorted((words[1].split("__")[0], words[2].split("__")[0])))
            totals[pair] = totals.get(pair, 0.0) + farad
    if not totals:
        raise WiringError("the extraction holds no capacitors of the core")
    return totals


def coupling_table(totals, rows=("C1", "C2", "VBG")):
    lines = ["| Net | " + " | ".join(SENSITIVE) + " |", "|---|" + "---|" * len(SENSITIVE)]
    for net in rows:
        cells = ["" if other == net else f"{1e15 * totals.get(tuple(sorted((net, other))), 0.0):.1f}" for other in SENSITIVE]
        lines.append(f"| {net} | " + " | ".join(cells) + " |")
    return lines


@dataclass
class Ratios:
    r1: float
    r2: float
    rc: float
    r2e: float

    @property
    def gain(self):
        return self.r2 / self.r1

    @property
    def curvature(self):
        return self.r2 / self.rc

    @property
    def trim_gain(self):
        return self.r2e / self.r1


def ratios(response):
    z = response
    r1 = (z[1, 0] - z[0, 0]) + (z[1, 1] - z[0, 1]) + (z[1, 2] - z[0, 2]) - (z[1, 3] - z[0, 3])
    r2 = (z[0, 0] + z[0, 1] + z[0, 2] - z[0, 3]) / 2
    rc = z[2, 2] - z[0, 2]
    r2e = z[0, 4]
    if min(r1, r2, rc, r2e) <= 0:
        raise WiringError(f"the network gives R1 {r1:.4g}, R2 {r2:.4g}, RC {rc:.4g} and R2E {r2e:.4g} ohm")
    return Ratios(r1, r2, rc, r2e)


@dataclass
class Comparison:
    schematic: Ratios
    extracted: Ratios

    @property
    def series(self):
        return {name: getattr(self.extracted, name) - getattr(self.schematic, name) for name in ("r1", "r2", "rc", "r2e")}

    @property
    def errors_pct(self):
        return {"R2/R1": 100 * (self.extracted.gain / self.schematic.gain - 1),
                "R2/RC": 100 * (self.extracted.curvature / self.schematic.curvature - 1),
                "R2E/R1": 100 * (self.extracted.trim_gain / self.schematic.trim_gain - 1)}

    @property
    def met(self):
        return all(abs(error) < RATIO_LIMIT_PCT for error in self.errors_pct.values())


def compare(schematic_text, extracted_text):
    schematic = responses(read_network(schematic_text))
    extracted = responses(read_network(extracted_text))
    return Comparison(ratios(schematic), ratios(extracted))


def report(comparison, source, totals=None):
    lines = [
        "# Wiring of the drawn core",
        "",
        f"Made by `make wiring` (python3 -m caduceusref.wiring) from {source}, which this file names.",
        "",
        "## Matched string",
        "",
        "R1, R2 and RC are the resistances that the core's loop sees between the emitters of Q1, Q2 and Q3 and VSS, each",
        "emitter group fed equally and read as the mean over its units, on the schematic (ideal wiring) and on the extraction",
        "with its wiring resistance. R2E is the rise of Q1's emitters per ampere of slope trim into the E port. Series is",
        "the difference, most of it the same few ohms on every unit. The ratios R2/R1, R2/RC and R2E/R1 set the PTAT gain,",
        "the curvature correction and the slope trim's step, and the wiring may move none by 0.05 % or more.",
        "The extraction joins the 64 emitters of a group at one point, the first label of its net: e, e2 and E3 are labelled",
        "at the feet of their trunks, so the figures hold the jogs, lines, via arrays and contacts from there to the string,",
        "and not the array's buses and trunks above, which are drawn alike for Q1 and Q2. The E port's label on the string",
        "is not the first of its net, so the extraction feeds the trim at Q1's point.",
        "",
        "| Resistor | Schematic (ohm) | Extracted (ohm) | Series (ohm) | Series (%) |",
        "|---|---|---|---|---|",
    ]
    for name in ("r1", "r2", "rc", "r2e"):
        before, after = getattr(comparison.schematic, name), getattr(comparison.extracted, name)
        lines.append(f"| {name.upper()} | {before:.2f} | {after:.2f} | {after - before:.3f} | {100 * (after / before - 1):.4f} |")
    lines += ["", "| Ratio | Schematic | Extracted | Error (%) | Limit (%) | Status |", "|---|---|---|---|---|---|"]
    attributes = {"R2/R1": "gain", "R2/RC": "curvature", "R2E/R1": "trim_gain"}
    for name, error in comparison.errors_pct.items():
        attribute = attributes[name]
        status = "met" if abs(error) < RATIO_LIMIT_PCT else "missed"
        lines.append(f"| {name} | {getattr(comparison.schematic, attribute):.6f} | {getattr(comparison.extracted, attribute):.6f} "
                     f"| {error:+.4f} | {RATIO_LIMIT_PCT} | {status} |")
    if totals is not None:
        lines += ["", "## Coupling of the sensitive nets", "",
                  "Capacitance between nets in fF, from the extraction with capacitance. C1 and C2 are the amplifier's inputs.", ""]
        lines += coupling_table(totals)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--coupling", type=Path)
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        comparison = compare(arguments.schematic.read_text(), arguments.extracted.read_text())
        totals = couplings(arguments.coupling.read_text()) if arguments.coupling else None
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    sources = [f"the extraction with resistance ({arguments.extracted})", f"the schematic ({arguments.schematic})"]
    if arguments.coupling:
        sources.append(f"the extraction with capacitance ({arguments.coupling})")
    text = report(comparison, ", ".join(sources[:-1]) + " and " + sources[-1], totals)
    if arguments.out:
        arguments.out.write_text(text)
    print(text, end="")
    for name, error in comparison.errors_pct.items():
        print(f"wiring.{name.replace('/', '_').lower()}_error_pct = {error:.5f}")
    return 0 if comparison.met else 1


if __name__ == "__main__":
    sys.exit(main())
