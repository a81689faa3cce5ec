"""The Brokaw core as a netlist describes it, schematic or extracted: its bipolar groups and resistor strings.

Q1, Q2 and Q3 are told apart by their collector ports (C1, C2 and C3), so the reader serves the
generated schematic and the extraction alike, whatever their instance names. The tap is open between
VTAP_HI and VTAP_LO, where the level trim's fine string sits, and the slope trim's current enters at E.
"""

import re
from dataclasses import dataclass, field

CORE = "bgr_core"
PORTS = ("VCORE", "VBG", "VTAP_HI", "VTAP_LO", "C1", "C2", "C3", "E3", "E", "VSS")
NETWORK_PORTS = ("VCORE", "VBG", "VTAP_HI", "VTAP_LO", "E3", "E", "E2", "VSS")
GROUPS = {"q1": "c1", "q2": "c2", "q3": "c3"}
BIPOLAR_MODEL = "npn13g2"
RESISTOR_MODEL = "rppd"
LEVEL = "trim_level"
LEVEL_PORTS = ("VDD", "VSS", "VTAP_HI", "VTAP_LO", "VTAP", "VTRIM")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class NetlistError(Exception):
    """A core netlist that can't be read, or that lacks a part the model needs."""


@dataclass
class Bipolar:
    name: str
    collector: str
    base: str
    emitter: str
    substrate: str
    model: str
    parameters: dict


@dataclass
class Resistor:
    """A kit rppd, or a plain resistor (body None) such as the extraction's ties on floating dummy nets."""
    name: str
    plus: str
    minus: str
    body: str
    model: str
    parameters: dict


@dataclass
class Group:
    """The units of one of Q1, Q2 and Q3: their count, emitter net and one unit's instance text."""
    units: int
    emitter: str
    device: str


@dataclass
class Core:
    ports: list
    groups: dict
    resistors: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _split(words, line):
    """Nodes, model and parameters of an x instance line."""
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            match = PARAMETER.match(word)
            if not match:
                raise NetlistError(f"'{word}' in '{line}' is not a parameter")
            parameters[match[1].lower()] = match[2]
    if len(positional) < 2:
        raise NetlistError(f"'{line}' has no nodes")
    return [node.lower() for node in positional[:-1]], positional[-1], parameters


def subcircuit(text, name):
    """The ports and the body's logical lines of one subcircuit of a netlist's text."""
    body, ports, inside = [], None, False
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise NetlistError(f"the netlist defines {name} twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    if inside:
        raise NetlistError(f"{name} has no .ends")
    return ports, body


def read_core(text):
    """The bgr_core subcircuit of a netlist's text."""
    ports, body = subcircuit(text, CORE)
    if [port.upper() for port in ports] != list(PORTS):
        raise NetlistError(f"{CORE} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    bipolars, resistors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind == "r":
            if len(words) != 4:
                raise NetlistError(f"'{line}' is not a plain resistor")
            resistors.append(Resistor(words[0], words[1].lower(), words[2].lower(), None, words[3], {}))
            continue
        if kind != "x":
            raise NetlistError(f"'{line}' is neither a kit device nor a capacitor")
        nodes, model, parameters = _split(words, line)
        if model.lower() == BIPOLAR_MODEL:
            if len(nodes) != 4:
                raise NetlistError(f"'{line}' does not have four bipolar nodes")
            bipolars.append(Bipolar(words[0], *nodes, model, parameters))
        elif model.lower() == RESISTOR_MODEL:
            if len(nodes) != 3:
                raise NetlistError(f"'{line}' does not have three resistor nodes")
            resistors.append(Resistor(words[0], *nodes, model, parameters))
        else:
            raise NetlistError(f"'{line}' is a {model}, which the core does not hold")

    groups = {}
    for group, collector in GROUPS.items():
        members = [device for device in bipolars if device.collector == collector]
        if not members:
            raise NetlistError(f"no npn13G2 has its collector on {collector.upper()}, so {group} is missing")
        emitters = {device.emitter for device in members}
        bases = {device.base for device in members}
        devices = {(device.model, tuple(sorted(device.parameters.items()))) for device in members}
        if len(emitters) != 1 or bases != {"vbg"} or len(devices) != 1:
            raise NetlistError(f"the units of {group} differ in emitter, base or parameters")
        model, parameters = devices.pop()
        device = " ".join([model] + [f"{key}={value}" for key, value in parameters])
        groups[group] = Group(units=len(members), emitter=emitters.pop(), device=device)
    if groups["q3"].emitter != "e3":
        raise NetlistError(f"q3's emitter is on {groups['q3'].emitter}, not E3")
    if len({group.emitter for group in groups.values()}) != 3:
        raise NetlistError("q1, q2 and q3 share an emitter net")
    if not any(resistor.body for resistor in resistors):
        raise NetlistError(f"{CORE} holds no rppd")
    return Core(ports=ports, groups=groups, resistors=resistors)


def resistor_network(core, name="core_resistors"):
    """A subcircuit of the core's resistors alone, with Q2's emitter net brought out as E2.

    The slope trim's current and Q1's emitters must meet at the port E, as R2 turns both into VBG."""
    e, e2 = core.groups["q1"].emitter, core.groups["q2"].emitter
    if e != "e":
        raise NetlistError(f"q1's emitter is on {e}, not on the port E that the slope trim feeds")
    lines = [f".subckt {name} {' '.join(NETWORK_PORTS)}"]
    rename = {e: "E", e2: "E2"}
    for index, resistor in enumerate(core.resistors):
        if resistor.body is None:
            nodes = [rename.get(node, node) for node in (resistor.plus, resistor.minus)]
            lines.append(f"rtie{index} {' '.join(nodes)} {resistor.model}")
            continue
        nodes = [rename.get(node, node) for node in (resistor.plus, resistor.minus, resistor.body)]
        parameters = " ".join(f"{key}={value}" for key, value in resistor.parameters.items())
        lines.append(f"xr{index} {' '.join(nodes)} {resistor.model} {parameters}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_level_string(text):
    """The level trim's rppd segments in order from VTAP_LO (tap 0) to VTAP_HI, and the tap at VTAP.

    Each segment is returned with its plus node toward VTAP_HI flagged, so that a copy keeps its orientation."""
    ports, body = subcircuit(text, LEVEL)
    if [port.upper() for port in ports[:len(LEVEL_PORTS)]] != list(LEVEL_PORTS):
        raise NetlistError(f"{LEVEL} has ports {' '.join(ports)}, not {' '.join(LEVEL_PORTS)} and the code pins")
    segments = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nodes, model, parameters = _split(words, line)
        if model.lower() == RESISTOR_MODEL:
            if len(nodes) != 3 or nodes[2] != "vss":
                raise NetlistError(f"'{line}' is not an rppd with its body on VSS")
            segments.append(Resistor(words[0], *nodes, model, parameters))

    ordered, node, seen = [], "vtap_lo", set()
    while node != "vtap_hi":
        touching = [segment for segment in segments if node in (segment.plus, segment.minus) and segment.name not in seen]
        if len(touching) != 1:
            raise NetlistError(f"{LEVEL}'s string has {len(touching)} segments onward from {node}, not one")
        segment = touching[0]
        seen.add(segment.name)
        upward = segment.minus == node
        ordered.append((segment, upward))
        node = segment.plus if upward else segment.minus
    if len(seen) != len(segments):
        raise NetlistError(f"{LEVEL} holds rppd off the string from VTAP_LO to VTAP_HI")
    taps = ["vtap_lo"] + [segment.plus if upward else segment.minus for segment, upward in ordered]
    if taps.count("vtap") != 1:
        raise NetlistError(f"VTAP is not a tap of {LEVEL}'s string")
    return ordered, taps.index("vtap")
