"""Untrimmed error of VREF from the mismatch that the kit's models draw for each instance.

The figures are parsed from the kit's model files under $PDK_ROOT at run time. A file that is
missing, or a draw that is not written in the form that the formulas below assume, is refused
with a KitError rather than read approximately.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")

HBT_MISMATCH = "sg13g2_hbt_mod_mismatch.lib"
HBT_STAT = "sg13g2_hbt_stat.lib"
RES_MISMATCH = "resistors_mod_mismatch.lib"
RES_STAT = "resistors_stat.lib"
RES_CORNERS = "cornerRES.lib"
MOS_PARAMETERS = "sg13g2_moshv_mismatch.lib"
MOS_MISMATCH = "sg13g2_moshv_mod_mismatch.lib"
MOS_STAT = "sg13g2_moshv_stat.lib"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)")
MM_SWITCH = re.compile(r"\(?mm_ok!=1\?0:1\)?")


class KitError(Exception):
    """A kit model file that is missing, or a mismatch figure that can't be found or read."""


class NetlistError(Exception):
    """A leaf netlist with a line that is not read, or without the devices that a group needs."""


# kit files

@dataclass(frozen=True)
class Draw:
    function: str
    nominal: str
    variation: str
    divisor: str


@dataclass(frozen=True)
class Bipolar:
    area_sigma: float
    process_is_sigma: float


@dataclass(frozen=True)
class Resistor:
    sheet_sigma_um: float
    width_sigma_um15: float
    length_sigma_um15: float
    width_bias_um: float
    model_xw_um: float
    head_ohm_um: float
    heads: int
    sheet_ohm: float
    process_sheet_sigma: float


@dataclass(frozen=True)
class Mos:
    vt_area_v_um: float
    beta_area_um: float
    width_sigma_um: float
    length_sigma_um: float
    process_vfb_sigma: float
    process_mobility_sigma: float


@dataclass(frozen=True)
class Kit:
    npn: Bipolar
    rppd: Resistor
    nmos: Mos
    pmos: Mos

    def mos(self, kind):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"'{kind}' is neither nmos nor pmos")
        return self.nmos if kind == "nmos" else self.pmos


def models_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's model files can't be found")
    return Path(pdk_root) / MODELS


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                return None
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class _File:
    def __init__(self, folder, name):
        self.path = Path(folder) / name
        if not self.path.is_file():
            raise KitError(f"{self.path}: no such file")
        # the kit's bipolar files write a micro sign in Latin-1 in a comment
        try:
            text = self.path.read_text(encoding="latin-1")
        except OSError as error:
            raise KitError(f"{self.path}: can't be read ({error})") from None
        self.lines = _logical_lines(text)
        if self.lines is None:
            raise KitError(f"{self.path}: begins with a continuation line")

    def fail(self, message):
        raise KitError(f"{self.path}: {message}")

    def block(self, opener, closer, name):
        """The lines from '.subckt NAME' (or '.lib NAME') to its closing line."""
        inside = None
        for line in self.lines:
            words = line.split()
            if inside is None:
                if words[0].lower() == opener and len(words) > 1 and words[1].lower() == name.lower():
                    inside = [line]
            elif words[0].lower() == closer:
                return inside
            else:
                inside.append(line)
        if inside is None:
            self.fail(f"no {opener} {name}")
        self.fail(f"{opener} {name} has no {closer}")

    def model(self, name):
        for line in self.lines:
            words = line.split()
            if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == name.lower():
                if len(positional(line)) != 3:
                    self.fail(f".model {name} holds a word that is not name=value")
                return assignments(line)
        self.fail(f"no .model {name}")

    def parameters(self, lines):
        """The name=value pairs of the .subckt and .param lines among lines."""
        found = {}
        for line in lines:
            keyword = line.split()[0].lower()
            if keyword == ".param" and len(positional(line)) != 1:
                self.fail(f"'{line}' holds a word that is not name=value")
            if keyword in (".subckt", ".param"):
                found.update(assignments(line))
        return found

    def number(self, text, what):
        text = text.strip("'{} ")
        if not NUMBER.fullmatch(text):
            self.fail(f"{what} is '{text}', not a number")
        return float(text)

    def value(self, parameters, name, what):
        key = name.lower()
        if key not in parameters:
            self.fail(f"{what}: parameter {name} not found")
        return self.number(parameters[key], f"{what} ({name})")

    def draw(self, expression, what):
        compact = expression.strip("' ").replace(" ", "")
        match = re.fullmatch(r"(a?gauss)\((.*)\)", compact)
        arguments = _split_arguments(match[2]) if match else []
        if len(arguments) != 3:
            self.fail(f"{what} is '{expression}', not a gauss or agauss draw of three arguments")
        return Draw(match[1], *arguments)

    def divisor(self, draw, parameters, what):
        if MM_SWITCH.fullmatch(draw.divisor):
            return 1.0
        if NUMBER.fullmatch(draw.divisor):
            divisor = float(draw.divisor)
        else:
            divisor = self.value(parameters, draw.divisor, what)
        if divisor <= 0:
            self.fail(f"{what} is divided by {divisor:g} sigmas")
        return divisor


def assignments(line):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(line)}


def positional(line):
    """The words of a line that are not name=value, with quoted expressions taken whole."""
    return ASSIGNMENT.sub(" ", line).split()


def _split_arguments(text):
    arguments, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            arguments.append(text[start:index])
            start = index + 1
    arguments.append(text[start:])
    return arguments


def _process_sigma(stat, parameters, name, what):
    """The relative sigma of a global gauss() draw of the stat corner, which is common to every instance."""
    key = f"mc_{name}".lower()
    if key not in parameters:
        stat.fail(f"{what}: parameter mc_{name} not found")
    draw = stat.draw(parameters[key], f"{what} (mc_{name})")
    if draw.function != "gauss":
        stat.fail(f"{what} (mc_{name}) is an {draw.function} draw, not a relative gauss draw")
    return stat.number(draw.variation, f"{what} (mc_{name})") / stat.divisor(draw, parameters, what)


def _file_parameters(kit_file):
    return kit_file.parameters([line for line in kit_file.lines if line.split()[0].lower() == ".param"])


def _lone_instance(kit_file, cell, letter, what):
    """The subcircuit's parameters and its one instance line of the given letter."""
    block = kit_file.block(".subckt", ".ends", cell)
    devices = [line for line in block if line[0].lower() == letter]
    if len(devices) != 1:
        kit_file.fail(f"{cell} holds {len(devices)} {what}, not one")
    return kit_file.parameters(block), devices[0]


def read_npn(folder):
    mismatch = _File(folder, HBT_MISMATCH)
    parameters, line = _lone_instance(mismatch, "npn13G2", "q", "bipolar instances")
    device = assignments(line)
    if "area" not in device:
        mismatch.fail("the npn13G2 instance has no area, so its mismatch draw is not found")
    area_name = device["area"].lower()
    if area_name not in parameters:
        mismatch.fail(f"npn13G2: parameter {area_name} not found")

    # one draw an instance, on an area that scales the model's own Nx-scaled saturation current
    what = f"npn13G2 area draw {area_name}"
    draw = mismatch.draw(parameters[area_name], what)
    if draw.function != "agauss" or mismatch.number(draw.nominal, what) != 1.0:
        mismatch.fail(f"{what} is not an agauss draw about 1")
    if not NUMBER.fullmatch(draw.variation):
        mismatch.fail(f"{what} has the sigma '{draw.variation}', not a number, so its scaling is not read here")
    area_sigma = float(draw.variation) / mismatch.divisor(draw, parameters, what)

    stat = _File(folder, HBT_STAT)
    process = _process_sigma(stat, _file_parameters(stat), "vbic_is", "npn13G2 saturation current")
    return Bipolar(area_sigma=area_sigma, process_is_sigma=process)


def read_rppd(folder):
    mismatch = _File(folder, RES_MISMATCH)
    parameters, line = _lone_instance(mismatch, "rppd", "n", "compact-model instances")
    device = assignments(line)
    card = mismatch.model(positional(line)[-1])

    if device.get("w", "").lower() != "weff" or device.get("l", "").lower() != "leff":
        mismatch.fail("the rppd instance is not given W=weff and L=leff")
    if mismatch.value(device, "sw_mman", "rppd instance") != 1:
        mismatch.fail("rppd does not draw its mismatch by instance (sw_mman is not 1)")
    if "sw_mmgeo" in card and mismatch.number(card["sw_mmgeo"], "rppd sw_mmgeo") != 0:
        mismatch.fail("rppd scales its mismatch by the effective geometry (sw_mmgeo), which is not read here")

    # nsmm_* are the numbers of standard deviations, each its own gauss draw
    draws = {}
    for name in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        what = f"rppd {name}"
        if name not in device:
            mismatch.fail(f"{what}: parameter not found")
        draw = mismatch.draw(device[name], what)
        nominal = mismatch.number(draw.nominal, what)
        variation = mismatch.number(draw.variation, f"{what} sigma") / mismatch.divisor(draw, parameters, what)
        draws[name] = variation * nominal if draw.function == "gauss" else variation

    smm_rsh = mismatch.value(card, "smm_rsh", "rppd model") / 100
    smm_w = mismatch.value(card, "smm_w", "rppd model")
    smm_l = mismatch.value(card, "smm_l", "rppd model")
    model_xw = mismatch.value(card, "xw", "rppd model") if "xw" in card else 0.0

    weff = parameters.get("weff", "").replace(" ", "")
    bias = re.fullmatch(rf"w(?:([-+])({NUMBER.pattern}))?", weff)
    if not bias:
        mismatch.fail(f"rppd weff is '{weff}', not w plus a number")
    width_bias = float(bias[1] + bias[2]) * 1e6 if bias[1] else 0.0

    if card.get("rc", "").lower() != "rz" or not re.match(r"rzspec/w(?![\w.])", parameters.get("rz", "").replace(" ", "")):
        mismatch.fail("rppd heads are not rc = rz = rzspec/w")
    head = mismatch.value(parameters, "rzspec", "rppd head") * 1e6
    heads = sum(mismatch.value(device, name, "rppd instance") > 0 for name in ("c1", "c2"))

    if "rsh" not in card:
        mismatch.fail("rppd model: parameter rsh not found")
    sheet_name = card["rsh"]
    if NUMBER.fullmatch(sheet_name):
        sheet = float(sheet_name)
    else:
        corners = _File(folder, RES_CORNERS)
        sheet = corners.value(corners.parameters(corners.block(".lib", ".endl", "res_typ_mismatch")), sheet_name,
                              "rppd sheet resistance of res_typ_mismatch")

    stat = _File(folder, RES_STAT)
    process = _process_sigma(stat, _file_parameters(stat), "rsh_rppd", "rppd sheet resistance")
    return Resistor(
        sheet_sigma_um=smm_rsh * draws["nsmm_rsh"],
        width_sigma_um15=smm_w * draws["nsmm_w"],
        length_sigma_um15=smm_l * draws["nsmm_l"],
        width_bias_um=width_bias,
        model_xw_um=model_xw,
        head_ohm_um=head,
        heads=heads,
        sheet_ohm=sheet,
        process_sheet_sigma=process,
    )


def read_mos(folder, kind):
    subckt = f"sg13_hv_{kind}"
    mismatch = _File(folder, MOS_MISMATCH)
    block = mismatch.block(".subckt", ".ends", subckt)
    devices = [line for line in block if line[0].lower() == "n"]
    if not devices:
        mismatch.fail(f"{subckt} holds no compact-model instance")

    # every branch of the subcircuit must draw alike
    area = r"/sqrt\(m\*l\*w\*1e12\)"
    forms = {
        "delvto": (rf"0,(\w+){area}", "threshold"),
        "factuo": (rf"1,(\w+){area}", "current factor"),
        "w": (r"w,(\w+)", "width"),
        "l": (r"l,(\w+)", "length"),
    }
    names = set()
    for line in devices:
        device = assignments(line)
        found = []
        for parameter, (form, what) in forms.items():
            if parameter not in device:
                mismatch.fail(f"{subckt}: an instance draws no {parameter}")
            draw = mismatch.draw(device[parameter], f"{subckt} {parameter}")
            match = re.fullmatch(form, f"{draw.nominal},{draw.variation}")
            if draw.function != "agauss" or not match or not MM_SWITCH.fullmatch(draw.divisor):
                mismatch.fail(f"{subckt} {what} draw is {device[parameter]}, not the form read here")
            found.append(match[1].lower())
        names.add(tuple(found))
    if len(names) != 1:
        mismatch.fail(f"{subckt}: its instances draw from different parameters")
    vt_name, beta_name, width_name, length_name = names.pop()

    figures = _File(folder, MOS_PARAMETERS)
    values = _file_parameters(figures)
    stat = _File(folder, MOS_STAT)
    stat_parameters = _file_parameters(stat)
    return Mos(
        vt_area_v_um=figures.value(values, vt_name, subckt),
        beta_area_um=figures.value(values, beta_name, subckt),
        width_sigma_um=figures.value(values, width_name, subckt) * 1e6,
        length_sigma_um=figures.value(values, length_name, subckt) * 1e6,
        process_vfb_sigma=_process_sigma(stat, stat_parameters, f"sg13g2_hv_{kind}_vfbo", subckt),
        process_mobility_sigma=_process_sigma(stat, stat_parameters, f"sg13g2_hv_{kind}_mueo", subckt),
    )


def read_kit(folder=None):
    folder = Path(folder) if folder is not None else models_folder()
    return Kit(npn=read_npn(folder), rppd=read_rppd(folder), nmos=read_mos(folder, "nmos"),
               pmos=read_mos(folder, "pmos"))


# device sigmas

def npn_is_sigma(kit, instances=1):
    """Relative saturation current of instances in parallel. Each instance draws its own area, whatever its Nx."""
    _check_count(instances, "instances")
    return kit.npn.area_sigma / math.sqrt(instances)


def rppd_unit_sigma(kit, w_um, l_um):
    """Relative resistance of one unbent rppd unit, heads included.

    The compact model (R3-CMC, statistical variation) moves the sheet resistance by
    smm_rsh / sqrt(W L), the width by smm_w / sqrt(L) and the length by smm_l / sqrt(W),
    with W and L as the subcircuit hands them over. The heads draw nothing, so they dilute the body's share.
    """
    _check_geometry(w_um, l_um)
    rppd = kit.rppd
    width = w_um + rppd.width_bias_um
    effective_width = width + rppd.model_xw_um
    sheet = rppd.sheet_sigma_um / math.sqrt(width * l_um)
    across = rppd.width_sigma_um15 / math.sqrt(l_um) / effective_width
    along = rppd.length_sigma_um15 / math.sqrt(width) / l_um
    body = rppd.sheet_ohm * l_um / effective_width
    heads = rppd.heads * rppd.head_ohm_um / w_um
    return math.sqrt(sheet**2 + across**2 + along**2) * body / (body + heads)


def rppd_string_sigma(kit, w_um, l_um, units):
    _check_count(units, "units")
    return rppd_unit_sigma(kit, w_um, l_um) / math.sqrt(units)


def mos_vt_sigma(kit, kind, w_um, l_um, ng=1, m=1):
    """Threshold voltage in V. w is the width of all ng fingers together, so ng does not enter."""
    _check_geometry(w_um, l_um)
    _check_count(ng, "ng")
    _check_count(m, "m")
    return kit.mos(kind).vt_area_v_um / math.sqrt(m * w_um * l_um)


def mos_beta_sigma(kit, kind, w_um, l_um, ng=1, m=1):
    """Relative current factor: the mobility factor and the absolute width and length draws."""
    _check_geometry(w_um, l_um)
    _check_count(ng, "ng")
    _check_count(m, "m")
    mos = kit.mos(kind)
    mobility = mos.beta_area_um / math.sqrt(m * w_um * l_um)
    return math.sqrt(mobility**2 + (mos.width_sigma_um / w_um) ** 2 + (mos.length_sigma_um / l_um) ** 2)


def mos_current_sigma(kit, kind, w_um, l_um, gm_over_i, ng=1, m=1):
    """Relative drain current of one device at a fixed gate voltage."""
    _check_gm_over_i(gm_over_i)
    vt = mos_vt_sigma(kit, kind, w_um, l_um, ng, m)
    return math.hypot(mos_beta_sigma(kit, kind, w_um, l_um, ng, m), gm_over_i * vt)


def mirror_ratio_sigma(kit, kind, w_um, l_um, gm_over_i, ng=1, m=1, input_devices=1, output_devices=1):
    """Relative error of a mirror's ratio, with input_devices and output_devices equal devices in parallel."""
    _check_count(input_devices, "input_devices")
    _check_count(output_devices, "output_devices")
    device = mos_current_sigma(kit, kind, w_um, l_um, gm_over_i, ng, m)
    return device * math.sqrt(1 / input_devices + 1 / output_devices)


def pair_offset_sigma(kit, kind, w_um, l_um, gm_over_i, ng=1, m=1):
    """Input offset in V of a differential pair of two equal devices."""
    _check_gm_over_i(gm_over_i)
    vt = mos_vt_sigma(kit, kind, w_um, l_um, ng, m)
    beta = mos_beta_sigma(kit, kind, w_um, l_um, ng, m)
    return math.sqrt(2) * math.hypot(vt, beta / gm_over_i)


def load_offset_sigma(kit, kind, w_um, l_um, gm_over_i_load, gm_over_i_input, ng=1, m=1):
    """Input offset in V that a pair's two load devices add, at the pair's own current."""
    _check_gm_over_i(gm_over_i_input)
    return math.sqrt(2) * mos_current_sigma(kit, kind, w_um, l_um, gm_over_i_load, ng, m) / gm_over_i_input


def _check_geometry(w_um, l_um):
    if not (w_um > 0 and l_um > 0 and math.isfinite(w_um) and math.isfinite(l_um)):
        raise ValueError(f"w = {w_um} um and l = {l_um} um must both be positive")


def _check_count(count, what):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"{what} = {count!r} must be a whole number of at least 1")


def _check_gm_over_i(gm_over_i):
    if not (0 < gm_over_i < 50):
        raise ValueError(f"gm/I = {gm_over_i} 1/V lies outside (0, 50)")


# leaf netlists

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict

    def um(self, name):
        if name not in self.parameters:
            raise NetlistError(f"{self.name} has no {name}")
        return round(self.parameters[name] * 1e6, 9)

    def count(self, name):
        value = self.parameters.get(name, 1.0)
        if value != int(value) or value < 1:
            raise NetlistError(f"{self.name}: {name} = {value:g} is not a whole number")
        return int(value)


@dataclass(frozen=True)
class Units:
    count: int
    w_um: float | None = None
    l_um: float | None = None
    nx: int | None = None


def spice_number(word, where):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"{where}: '{word}' is not a number")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def read_leaf(path):
    """The devices of a leaf's one subcircuit, by lower-case instance name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    devices, inside, seen = {}, None, False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        where = f"{path}: line {number}"
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read in a leaf")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None or seen:
                raise NetlistError(f"{where}: a leaf holds one subcircuit")
            inside, seen = words[1], True
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(f"{where}: .ends outside the subcircuit")
            inside = None
        elif inside is None:
            raise NetlistError(f"{where}: '{line}' outside the subcircuit")
        elif keyword[0] == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2 or any("=" not in word for word in words[len(named) + 1:]):
                raise NetlistError(f"{where}: '{line}' is not an instance with its nodes, model and parameters")
            parameters = {}
            for word in words[len(named) + 1:]:
                name, _, value = word.partition("=")
                parameters[name.lower()] = spice_number(value, where)
            device = Device(keyword, tuple(named[:-1]), named[-1].lower(), parameters)
            if keyword in devices:
                raise NetlistError(f"{where}: {keyword} appears twice")
            devices[keyword] = device
        elif keyword[0] == "c" and len(words) == 4:
            spice_number(words[3], where)
        else:
            raise NetlistError(f"{where}: '{line}' is not read")
    if inside is not None or not seen:
        raise NetlistError(f"{path}: no complete subcircuit")
    return devices


CORE_BIPOLARS = {"c1": "q1", "c2": "q2", "c3": "q3"}
CORE_STRINGS = ("r1", "r2", "rc", "rb1", "rb2", "rt1", "rt2")


def _uniform(devices, group, path):
    shapes = {(device.model, tuple(sorted(device.parameters.items()))) for device in devices}
    if len(shapes) != 1:
        raise NetlistError(f"{path}: the devices of {group} differ in model or geometry")


def core_units(path=CIRCUITS / "bgr_core.spice"):
    """Unit count and geometry of q1, q2 and q3 (by collector port) and of each resistor string of bgr_core.

    Dummy npn13G2 units, with base and emitter on VSS, are left out."""
    groups = {name: [] for name in list(CORE_BIPOLARS.values()) + list(CORE_STRINGS)}
    for device in read_leaf(path).values():
        if device.model == "npn13g2" and {node.lower() for node in device.nodes[1:3]} == {"vss"}:
            # a dummy, its base and emitter on VSS, carries no current and draws nothing that moves VREF
            continue
        if device.model == "npn13g2":
            group = CORE_BIPOLARS.get(device.nodes[0].lower())
            if group is None:
                raise NetlistError(f"{path}: {device.name} has its collector on {device.nodes[0]}, not C1, C2 or C3")
            if not device.name.startswith(f"x{group}_"):
                raise NetlistError(f"{path}: {device.name} sits on the collector of {group}")
        else:
            match = re.fullmatch(r"x(\w+?)_\d+", device.name)
            group = match[1] if match else None
            if group not in CORE_STRINGS:
                raise NetlistError(f"{path}: {device.name} belongs to no group")
            if device.model != "rppd":
                raise NetlistError(f"{path}: {device.name} is a {device.model}, not an rppd unit")
        groups[group].append(device)

    units = {}
    for group, devices in groups.items():
        if not devices:
            raise NetlistError(f"{path}: no device of {group}")
        _uniform(devices, group, path)
        first = devices[0]
        if first.model == "npn13g2":
            units[group] = Units(count=len(devices), nx=first.count("nx"))
        else:
            units[group] = Units(count=len(devices), w_um=first.um("w"), l_um=first.um("l"))
    return units


def matched(path, names):
    """The common geometry (w, l, ng, m) of devices that must be drawn alike."""
    devices = read_leaf(path)
    missing = [name for name in names if name not in devices]
    if missing:
        raise NetlistError(f"{path}: no device {', '.join(missing)}")
    chosen = [devices[name] for name in names]
    _uniform(chosen, " and ".join(names), path)
    return chosen[0].um("w"), chosen[0].um("l"), chosen[0].count("ng"), chosen[0].count("m")


def loads_mirror_sigma(kit, gm_over_i, circuits=CIRCUITS):
    """Relative error of the collector ratio IC2/IC1 that the PMOS mirror of bgr_loads sets."""
    w, l, ng, m = matched(Path(circuits) / "bgr_loads.spice", ["xmp_mirror_a", "xmp_mirror_b"])
    return mirror_ratio_sigma(kit, "pmos", w, l, gm_over_i, ng, m)


# budget

class Term(NamedTuple):
    group: str
    block: str
    sigma: float
    sensitivity_v: float


class GroupSigma(NamedTuple):
    group: str
    block: str
    quantity: str
    sigma: float


@dataclass(frozen=True)
class GroupContribution:
    group: str
    block: str
    sigma_v: float
    share: float


@dataclass(frozen=True)
class BlockContribution:
    block: str
    sigma_v: float
    share: float


@dataclass(frozen=True)
class Budget:
    sigma_v: float
    blocks: list
    groups: list


GM_OVER_I_GROUPS = ("loads_mirror", "amp_pair", "curv_pair", "curv_load", "curv_sink", "curv_copy",
                    "buffer_pair", "buffer_load")


def design_sigmas(kit, gm_over_i, circuits=CIRCUITS):
    """Sigma of each group's quantity at this design's geometries, read from the leaf netlists.

    gm_over_i gives, for each name of GM_OVER_I_GROUPS, the gm/I in 1/V of that group's devices at
    the operating point. A load's offset is referred to its pair's input through the pair's gm/I.
    """
    missing = sorted(set(GM_OVER_I_GROUPS) - set(gm_over_i))
    unknown = sorted(set(gm_over_i) - set(GM_OVER_I_GROUPS))
    if missing or unknown:
        raise ValueError(f"gm/I missing for {missing or 'none'}, not used for {unknown or 'none'}")
    circuits = Path(circuits)
    core = core_units(circuits / "bgr_core.spice")
    sigmas = []

    for group in ("q1", "q2", "q3"):
        sigmas.append(GroupSigma(group, "core bipolars", "relative IS", npn_is_sigma(kit, core[group].count)))
    for group, block in [("r1", "core resistor ratios"), ("r2", "core resistor ratios"), ("rc", "core resistor ratios"),
                         ("rb1", "divider and tap ratios"), ("rb2", "divider and tap ratios"),
                         ("rt1", "divider and tap ratios"), ("rt2", "divider and tap ratios")]:
        string = core[group]
        sigmas.append(GroupSigma(group, block, "relative R",
                                 rppd_string_sigma(kit, string.w_um, string.l_um, string.count)))

    sigmas.append(GroupSigma("loads_mirror", "loads mirror", "collector ratio",
                             loads_mirror_sigma(kit, gm_over_i["loads_mirror"], circuits)))

    w, l, ng, m = matched(circuits / "bgr_amp.spice", ["xmn_in_d2", "xmn_in_ref"])
    sigmas.append(GroupSigma("amp_pair", "core amplifier", "offset V",
                             pair_offset_sigma(kit, "nmos", w, l, gm_over_i["amp_pair"], ng, m)))

    # curvature bias
    curv = circuits / "curv_bias.spice"
    w, l, ng, m = matched(curv, ["xmp_in_tap", "xmp_in_sense"])
    sigmas.append(GroupSigma("curv_pair", "curvature bias", "offset V",
                             pair_offset_sigma(kit, "pmos", w, l, gm_over_i["curv_pair"], ng, m)))
    w, l, ng, m = matched(curv, ["xmn_load_d", "xmn_load_o"])
    sigmas.append(GroupSigma("curv_load", "curvature bias", "offset V",
                             load_offset_sigma(kit, "nmos", w, l, gm_over_i["curv_load"], gm_over_i["curv_pair"], ng, m)))
    sinks = [name for name in read_leaf(curv) if re.fullmatch(r"xmn_sink_\d+", name)]
    w, l, ng, m = matched(curv, ["xmn_ref"] + sinks)
    sigmas.append(GroupSigma("curv_sink", "curvature bias", "relative I_Z",
                             mirror_ratio_sigma(kit, "nmos", w, l, gm_over_i["curv_sink"], ng, m, 1, len(sinks))))
    w, l, ng, m = matched(curv, ["xmp_ref", "xmp_copy"])
    sigmas.append(GroupSigma("curv_copy", "curvature bias", "relative I_Z",
                             mirror_ratio_sigma(kit, "pmos", w, l, gm_over_i["curv_copy"], ng, m)))
    rz = circuits / "curv_rz.spice"
    units = [name for name in read_leaf(rz) if re.fullmatch(r"xrz_\d+", name)]
    w, l, ng, m = matched(rz, units)
    sigmas.append(GroupSigma("rz", "curvature bias", "relative R", rppd_string_sigma(kit, w, l, len(units))))

    # buffer
    buffer = circuits / "ref_buffer.spice"
    w, l, ng, m = matched(buffer, ["xmp_in_fb", "xmp_in_tap"])
    sigmas.append(GroupSigma("buffer_pair", "buffer input pair", "offset V",
                             pair_offset_sigma(kit, "pmos", w, l, gm_over_i["buffer_pair"], ng, m)))
    w, l, ng, m = matched(buffer, ["xmn_load_d", "xmn_load_o"])
    sigmas.append(GroupSigma("buffer_load", "buffer input pair", "offset V",
                             load_offset_sigma(kit, "nmos", w, l, gm_over_i["buffer_load"], gm_over_i["buffer_pair"], ng, m)))
    for name in ("xrf1", "xrf2"):
        w, l, ng, m = matched(buffer, [name])
        sigmas.append(GroupSigma(name[1:], "buffer divider", "relative R", rppd_unit_sigma(kit, w, l)))
    return sigmas


def join(sigmas, sensitivities):
    """Terms from the groups' sigmas and a {group: V per unit} map that must name exactly the same groups."""
    names = [item.group for item in sigmas]
    missing = sorted(set(names) - set(sensitivities))
    unknown = sorted(set(sensitivities) - set(names))
    if missing or unknown:
        raise ValueError(f"sensitivity missing for {missing or 'none'}, given for unknown {unknown or 'none'}")
    return [Term(item.group, item.block, item.sigma, float(sensitivities[item.group])) for item in sigmas]


def combine(terms):
    """Root sum of squares of independent terms, with the contributions of groups and blocks, largest first.

    The terms must be independent, so a group is one string or one device set, never a ratio that
    shares a string with another group.
    """
    terms = [Term(*term) for term in terms]
    if not terms:
        raise ValueError("no terms to combine")
    names = [term.group for term in terms]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"groups given twice: {', '.join(repeated)}")
    for term in terms:
        if not (math.isfinite(term.sigma) and math.isfinite(term.sensitivity_v)) or term.sigma < 0:
            raise ValueError(f"{term.group}: sigma {term.sigma} and sensitivity {term.sensitivity_v} must be finite, "
                             "the sigma not negative")

    variances = {term.group: (term.sigma * term.sensitivity_v) ** 2 for term in terms}
    block_variances = {}
    for term in terms:
        block_variances[term.block] = block_variances.get(term.block, 0.0) + variances[term.group]
    total = sum(variances.values())

    def share(variance):
        return variance / total if total > 0 else 0.0

    groups = [GroupContribution(term.group, term.block, math.sqrt(variances[term.group]), share(variances[term.group]))
              for term in terms]
    blocks = [BlockContribution(block, math.sqrt(variance), share(variance)) for block, variance in block_variances.items()]
    groups.sort(key=lambda item: (-item.sigma_v, item.group))
    blocks.sort(key=lambda item: (-item.sigma_v, item.block))
    return Budget(sigma_v=math.sqrt(total), blocks=blocks, groups=groups)


def draws(sigmas, count, seed):
    """count draws of every group's quantity, each a normal draw at the group's sigma, from one fixed seed.

    The groups are drawn in their order in sigmas, so a group's draws do not change when another is added
    after it."""
    if not (isinstance(count, int) and count > 0):
        raise ValueError(f"{count!r} is not a number of draws")
    names = [item.group for item in sigmas]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"groups given twice: {', '.join(repeated)}")
    generator = np.random.default_rng(seed)
    drawn = {}
    for item in sigmas:
        if not (math.isfinite(item.sigma) and item.sigma >= 0):
            raise ValueError(f"{item.group}: a sigma of {item.sigma} can't be drawn")
        drawn[item.group] = item.sigma * generator.standard_normal(count)
    return [{group: float(values[index]) for group, values in drawn.items()} for index in range(count)]


def table(budget):
    lines = ["| Block | Sigma of VREF (mV) | Share of variance |", "|---|---|---|"]
    lines += [f"| {item.block} | {item.sigma_v * 1e3:.3f} | {item.share * 100:.1f} % |" for item in budget.blocks]
    lines.append(f"| all | {budget.sigma_v * 1e3:.3f} | 100 % |")
    return "\n".join(lines)
