"""Noise spectrum of VREF from the model: each block's own noise, carried to VREF by the model's sensitivities.

Each block runs alone in .noise, its ports held by noiseless sources at the whole circuit's settled
operating point, and gives its noise in the quantity through which the model sees it:

| Block | Quantity | Held |
|---|---|---|
| core, bipolars and resistors of bgr_core | VCORE | collectors, I_Z into E3 and I_trim into E; an ideal loop holds IC2/IC1 |
| tap, RT1 and RT2 of bgr_core with the level trim | VTRIM | every other port of bgr_core, and the level code |
| slope trim, trim_slope | current into E | VGP, VGPC, E and the slope code |
| PMOS mirror, bgr_loads | relative IC2/IC1 | collector currents, VCORE and D2 |
| core amplifier, bgr_amp | D2 against its reference, and the current into D2 over IC2 | an ideal follower from VCORE to D2 |
| curvature bias, curv_bias and curv_rz | relative I_Z | VTAP, its bias and E3 |
| buffer, ref_buffer | VREF | VTRIM and its bias |

The densities add in power, each times the square of its transfer to VREF. The transfers come from
caduceusref.model at the corner's temperature: the change of VTRIM per unit of the block's quantity,
through the Brokaw relation, the divider, the tap and the curvature loop, times the buffer's gain on
the range. The buffer's own density reaches VREF directly. The whole circuit's .noise at VREF runs
beside them as the transistors' figure, and its operating point is the one that every block is held at.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caduceusref import blocks, mismatch, model, noise, spiceio
from caduceusref.blocks import BlockSimError
from caduceusref.spiceio import SpiceDataError

SETTLE_TABLE = blocks.ROOT / "benches" / "settle.inc"
CIRCUITS = blocks.ROOT / "circuits"

RANGES = (0, 1)
START_HZ = 0.1
STOP_HZ = 1e5
POINTS_PER_DECADE = 10
RMS_BAND_HZ = (1.0, 1e3)
PEAK_TO_PEAK_BAND_HZ = (0.1, 10.0)

# gaussian noise stays within 6.6 times its rms, peak to peak, for 99.9 % of the time
PEAK_TO_PEAK_FACTOR = 6.6

LOAD = "100p"
SETTLE_TIME = "100u"
# the whole circuit settles from its supply ramp on steps of 0.2 us, ten times the benches' step,
# to keep a block run short, and the operating point after it is solved afresh
SETTLE_STEP = "0.2u"

# the benches' op check refuses a VREF more than 5 % off its target
TARGET_TOLERANCE = 0.05
# every node of a block alone must sit this close to the same node of the whole circuit
OP_MATCH_V = 2e-3
# and the current that a held port carries this close to the whole circuit's
CURRENT_MATCH = 0.01

# the ideal core loop moves VCORE by 1 V per 0.1 uA of IC2 - r IC1, a loop gain near 1e3, which holds the noise
# to 0.1 %; at a gain near 1e5 the extracted core's operating point at fast_hot took six minutes of source stepping
CORE_LOOP_V_PER_A = 1e7

# steps of the model's central differences
VOLT_STEP = 1e-4
RATIO_STEP = 1e-4
IZ_STEP = 1e-3
TRIM_STEP_A = 1e-9

# relative slack when comparing frequency grids, above wrdata's 9 digits
GRID_TOLERANCE = 1e-7

BLOCKS = ("core", "tap", "slope", "loads", "amp", "amp_current", "curv", "buffer")
BLOCK_NAMES = {
    "core": "core bipolars and resistors",
    "tap": "tap and level trim",
    "slope": "slope trim",
    "loads": "PMOS mirror",
    "amp": "core amplifier, referred to D2",
    "amp_current": "core amplifier, current into D2",
    "curv": "curvature bias",
    "buffer": "buffer",
}
# the blocks ahead of the buffer, each run in a deck of its own; the amplifier's deck gives two outputs
BLOCK_DECKS = ("core", "tap", "slope", "loads", "amp", "curv")
QUANTITIES = {
    "core": "VCORE, V",
    "tap": "VTRIM, V",
    "slope": "I_trim, A",
    "loads": "IC2/IC1, relative",
    "amp": "D2, V",
    "amp_current": "IC2/IC1, relative",
    "curv": "I_Z, relative",
    "buffer": "VREF, V",
}

BLOCK_NOISE = "noise_{}.txt"
BUFFER_NOISE = "noise_buffer_range{}.txt"
WHOLE_NOISE = "noise_whole_range{}.txt"
BLOCK_OP = "op_{}.txt"
BUFFER_OP = "op_buffer_range{}.txt"
WHOLE_OP = "op_whole_range{}.txt"
WHOLE_CURRENTS = "currents_whole_range{}.txt"

LEVEL_PINS = [f"l{bit}{suffix}" for suffix in ("", "b") for bit in reversed(range(model.LEVEL_BITS))]
SLOPE_PINS = [f"s{bit}{suffix}" for suffix in ("", "b") for bit in reversed(range(model.SLOPE_BITS))]

NODESET = re.compile(r"\.nodeset v\((\S+)\)=\{(\w+)\}")


@dataclass
class RangeNoise:
    """One range's composed density and the transistors' in V/sqrt(Hz), with each block's part, transfer and share."""
    range_pin: int
    density: np.ndarray
    parts: dict
    transfers: dict
    shares: dict
    transistor_density: np.ndarray
    rms_uv: float
    peak_to_peak_uv: float
    transistor_rms_uv: float
    transistor_peak_to_peak_uv: float


@dataclass
class NoiseSpectrum:
    """The frequency grid in Hz and a RangeNoise for each RANGE pin level (0 gives 1.024 V, 1 gives 2.048 V)."""
    frequency: np.ndarray
    ranges: dict


def target_v(range_pin):
    return 1.024 * (1 + range_pin)


# integration

def rms_uv(frequency, density):
    """RMS noise from 1 Hz to 1 kHz in uVrms, from a density in V/sqrt(Hz)."""
    return 1e6 * noise.band_rms(frequency, density, *RMS_BAND_HZ)


def peak_to_peak_uv(frequency, density):
    """Noise from 0.1 Hz to 10 Hz in uVpp, taken as 6.6 times its rms."""
    return 1e6 * PEAK_TO_PEAK_FACTOR * noise.band_rms(frequency, density, *PEAK_TO_PEAK_BAND_HZ)


# transfers to vref

def transfers(point, gain, ratio_per_d2_volt):
    """Volts at VREF per unit of each block's quantity, from the model at one temperature and the range's buffer gain.

    ratio_per_d2_volt is the change of IC2/IC1 per volt at D2 that the loads' output conductance gives."""
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(ratio_per_d2_volt)):
        raise model.ModelError(f"a buffer gain of {gain} or {ratio_per_d2_volt} per volt at D2 can't carry noise")

    def vtrim(change, step):
        return model.sensitivity(point, change, step, "vtrim")

    ratio = vtrim(model.scale_collector_ratio, RATIO_STEP)
    return {
        "core": gain * vtrim(model.add_vcore_offset, VOLT_STEP),
        "tap": gain * vtrim(model.add_vtap_offset, VOLT_STEP),
        "slope": gain * vtrim(model.add_trim_current, TRIM_STEP_A),
        "loads": gain * ratio,
        "amp": gain * ratio * ratio_per_d2_volt / point.collector_ratio,
        "amp_current": gain * ratio,
        "curv": gain * vtrim(model.scale_iz, IZ_STEP),
        "buffer": model.sensitivity(point, model.add_buffer_offset, VOLT_STEP),
    }


# composition

def compose(densities, transfer):
    """VREF density in V/sqrt(Hz) and each block's part of it: every density times its transfer, summed in power."""
    if set(densities) != set(transfer):
        raise SpiceDataError(f"densities of {sorted(densities)} against transfers of {sorted(transfer)}")
    parts = {}
    length = None
    for block, density in densities.items():
        density = np.asarray(density, dtype=float)
        if density.ndim != 1 or (length is not None and density.size != length):
            raise SpiceDataError("the blocks' densities must be vectors of one length")
        length = density.size
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise SpiceDataError(f"the density of block {block} holds a negative, NaN or infinite value")
        if not math.isfinite(transfer[block]):
            raise SpiceDataError(f"the transfer of block {block} is {transfer[block]}")
        parts[block] = abs(transfer[block]) * density
    if not parts:
        raise SpiceDataError("no block densities to compose")
    return np.sqrt(sum(part**2 for part in parts.values())), parts


def shares(frequency, parts):
    """Each part's fraction of the composed power from 1 Hz to 1 kHz."""
    powers = {block: noise.band_power(frequency, part, *RMS_BAND_HZ) for block, part in parts.items()}
    total = sum(powers.values())
    if not total > 0:
        raise SpiceDataError("the composed noise holds no power from 1 Hz to 1 kHz")
    return {block: power / total for block, power in powers.items()}


def check_grid(frequency, other, what):
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=GRID_TOLERANCE, atol=0):
        raise SpiceDataError(f"{what} is not on the whole circuit's frequency grid")


# block outputs

def read_vector(path, vector):
    """Frequency and one vector from a block's wrdata file, refused if it is missing, garbled or names another vector."""
    header, data = spiceio.read_table(path, scale="frequency", columns=1)
    if header[1] != vector:
        raise SpiceDataError(f"{path}: the vector is '{header[1]}', not {vector}")
    return data[:, 0], data[:, 1]


def read_operating_point(path, names=()):
    values = dict(spiceio.read_values(path))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceDataError(f"{path}: no value for " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise SpiceDataError(f"{path}: no number for " + ", ".join(bad))
    return values


def check_target(path, vref, range_pin):
    if not abs(vref / target_v(range_pin) - 1) < TARGET_TOLERANCE:
        raise SpiceDataError(f"{path}: VREF is {vref:.6g} V, away from the {target_v(range_pin):g} V target, "
                             "so the operating point is not the reference's state")


def block_files(range_pin):
    return {block: (BUFFER_NOISE.format(range_pin) if block == "buffer" else BLOCK_NOISE.format(block)) for block in BLOCKS}


def read_range(folder, range_pin, transfer):
    """Frequency and the noise of one range, composed from the block outputs in folder, beside the transistors'."""
    folder = Path(folder)
    frequency, transistor_density = read_vector(folder / WHOLE_NOISE.format(range_pin), "onoise_spectrum")
    densities = {}
    for block, name in block_files(range_pin).items():
        block_frequency, densities[block] = read_vector(folder / name, "onoise_spectrum")
        check_grid(frequency, block_frequency, name)

    density, parts = compose(densities, transfer)
    return frequency, RangeNoise(
        range_pin=range_pin,
        density=density,
        parts=parts,
        transfers=dict(transfer),
        shares=shares(frequency, parts),
        transistor_density=transistor_density,
        rms_uv=rms_uv(frequency, density),
        peak_to_peak_uv=peak_to_peak_uv(frequency, density),
        transistor_rms_uv=rms_uv(frequency, transistor_density),
        transistor_peak_to_peak_uv=peak_to_peak_uv(frequency, transistor_density),
    )


def block_table(spectrum):
    """Markdown table of each block's transfer, rms at VREF and share, one column group per range."""
    ranges = sorted(spectrum.ranges)
    header = "| Block | Quantity | " + " | ".join(
        f"{target_v(r):.3f} V: V at VREF per unit | uVrms | share" for r in ranges) + " |"
    lines = [header, "|---|---|" + "---|---|---|" * len(ranges)]
    for block in BLOCKS:
        cells = []
        for r in ranges:
            result = spectrum.ranges[r]
            part_uv = rms_uv(spectrum.frequency, result.parts[block])
            cells.append(f"{result.transfers[block]:.4g} | {part_uv:.3f} | {100 * result.shares[block]:.1f} %")
        lines.append(f"| {BLOCK_NAMES[block]} | {QUANTITIES[block]} | " + " | ".join(cells) + " |")
    cells = [f" | {spectrum.ranges[r].rms_uv:.3f} | 100 %" for r in ranges]
    lines.append("| model, composed | | " + " | ".join(cells) + " |")
    cells = [f" | {spectrum.ranges[r].transistor_rms_uv:.3f} |" for r in ranges]
    lines.append("| transistors, .noise of the whole circuit | | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# operating point

def settle_nodes():
    """(node, parameter) of every .nodeset in the benches' settling table."""
    pairs = []
    for line in SETTLE_TABLE.read_text().splitlines():
        if line.lower().startswith(".nodeset"):
            match = NODESET.fullmatch(line.strip())
            if not match:
                raise BlockSimError(f"{SETTLE_TABLE.name}: can't read '{line.strip()}'")
            pairs.append((match[1], match[2]))
    if not pairs:
        raise BlockSimError(f"{SETTLE_TABLE.name}: holds no .nodeset lines")
    return pairs


def _devices_on(leaf, terminal, net):
    """Instance names of a leaf's MOS devices with the given terminal (0 drain, 2 source) on net."""
    devices = mismatch.read_leaf(CIRCUITS / f"{leaf}.spice")
    return sorted(name for name, device in devices.items()
                  if device.model.startswith("sg13_hv_") and device.nodes[terminal].lower() == net)


def current_probes():
    """Probes of the whole circuit's collector currents, through the loads' clamps, and of I_Z, through the sinks."""
    probes = {}
    for collector in ("c1", "c2", "c3"):
        clamps = _devices_on("bgr_loads", 2, collector)
        if len(clamps) != 1:
            raise mismatch.NetlistError(f"bgr_loads has {len(clamps)} devices with their source on {collector.upper()}, not one")
        probes[collector] = [f"@n.xdut.xloads.{clamps[0]}.nsg13_hv_nmos[ids]"]
    sinks = _devices_on("curv_bias", 0, "e3")
    if not sinks:
        raise mismatch.NetlistError("curv_bias has no device with its drain on E3")
    probes["iz"] = [f"@n.xdut.xcurv.{sink}.nsg13_hv_nmos[ids]" for sink in sinks]
    switches = _devices_on("trim_slope", 0, "e")
    if not switches:
        raise mismatch.NetlistError("trim_slope has no device with its drain on E")
    probes["trim"] = [f"@n.xdut.xslope.{switch}.nsg13_hv_pmos[ids]" for switch in switches]
    return probes


def read_currents(path, probes):
    values = read_operating_point(path, [probe for group in probes.values() for probe in group])
    currents = {name: sum(abs(values[probe]) for probe in group) for name, group in probes.items()}
    for name, current in currents.items():
        if not current > 0:
            raise SpiceDataError(f"{path}: {name} carries no current")
    return currents


def whole_value(whole, node):
    """A node of the whole circuit by its name in a block deck, inside the reference or at its top level."""
    for name in (f"xdut.{node}", node):
        if name in whole:
            return whole[name]
    return None


def check_operating_point(path, whole, block):
    """Every node of a block's own operating point against the same node of the whole circuit."""
    values = read_operating_point(path)
    differences = {}
    for node, value in values.items():
        reference = whole_value(whole, node)
        if "#" in node or reference is None:
            continue
        if not math.isfinite(value):
            raise SpiceDataError(f"{path}: {node} of block {block} has no number")
        differences[node] = abs(value - reference)
    if not differences:
        raise SpiceDataError(f"{path}: no node of block {block} is found in the whole circuit")
    worst = max(differences, key=differences.get)
    if differences[worst] > OP_MATCH_V:
        raise SpiceDataError(f"{path}: {worst} of block {block} sits {differences[worst] * 1e3:.3g} mV from the whole "
                             "circuit, so the block is not at the reference's operating point")
    return values


def nodesets(whole, instances, nets=()):
    """.nodeset lines for every internal node of the given instances and for the given nets, from the whole circuit."""
    lines = []
    for name, value in whole.items():
        if "#" in name or not name.startswith("xdut."):
            continue
        node = name[len("xdut."):]
        if node in nets or any(node.startswith(f"{instance}.") for instance in instances):
            lines.append(f".nodeset v({node})={value:.10g}")
    return lines


def volts(whole, node):
    value = whole_value(whole, node)
    if value is None:
        raise SpiceDataError(f"the whole circuit's operating point holds no {node}")
    return f"{value:.10g}"


# block decks

def sweep():
    return f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"


def noise_lines(op_file, *runs):
    """Operating point and its node voltages, then for each (output, source, file) the .noise density at output.

    ngspice's default solver is kept, as KLU breaks .noise, and each run adds two plots, the density first."""
    lines = [".control", "op", "set numdgt=10", f"print all > {op_file}", "set wr_singlescale", "set wr_vecnames"]
    for index, (output, source, noise_file) in enumerate(runs):
        lines += [f"noise {output} {source} {sweep()}", f"setplot noise{2 * index + 1}",
                  f"wrdata {noise_file} onoise_spectrum"]
    return lines + [".endc"]


def whole_deck(range_pin, probes):
    nodes = settle_nodes()
    settle = [f"tran {SETTLE_STEP} {SETTLE_TIME} 99u {SETTLE_STEP} uic", "let last = length(time) - 1"]
    for node, parameter in nodes:
        settle += [f"let settled = v({node})[last]", f"alterparam {parameter} = $&settled"]
    currents = " ".join(probe for group in probes.values() for probe in group)

    return "\n".join([
        "* supply and range pin",
        "vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1",
        "rsupply vdd_src vdd 1",
        f"vrange range_src 0 dc {{{range_pin}*vdd}} pwl(0 0 10u {{{range_pin}*vdd}})",
        "rrange range_src range 1k",
        "",
        "xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref",
        f".include {blocks.ROOT}/benches/trim_code.inc",
        f"cload vref 0 {LOAD}",
        "",
        SETTLE_TABLE.read_text(),
        ".control",
        *settle,
        "reset",
        "op",
        "set numdgt=10",
        f"print all > {WHOLE_OP.format(range_pin)}",
        f"print {currents} > {WHOLE_CURRENTS.format(range_pin)}",
        f"noise v(vref) vsupply {sweep()}",
        "set wr_singlescale",
        "set wr_vecnames",
        "setplot noise1",
        f"wrdata {WHOLE_NOISE.format(range_pin)} onoise_spectrum",
        ".endc",
    ])


def core_deck(whole, currents):
    ratio = currents["c2"] / currents["c1"]
    return "\n".join([
        "* collectors held at the whole circuit's levels, and I_Z drawn from E3 by a noiseless sink",
        f"vc1 c1 0 dc {volts(whole, 'c1')} ac 1",
        f"vc2 c2 0 dc {volts(whole, 'c2')}",
        f"vc3 c3 0 dc {volts(whole, 'c3')}",
        f"iz e3 0 dc {currents['iz']:.10g}",
        f"itrim 0 e dc {currents['trim']:.10g}",
        "* the amplifier's place taken by an ideal loop, which moves VCORE until IC2 is r IC1",
        f"bloop vcore 0 v = {volts(whole, 'vcore')} + {CORE_LOOP_V_PER_A:g} * ({ratio:.12g} * i(vc1) - i(vc2))",
        "* the level string carries the tap's current between VTAP_HI and VTAP_LO, as in the whole circuit; its noise",
        "* does not reach VCORE, which the ideal loop holds",
        "vsupply vdd 0 dc {vdd}",
        *level_pins(whole),
        "xcore vcore vbg vtap_hi vtap_lo c1 c2 c3 e3 e 0 bgr_core",
        "xlevel vdd 0 vtap_hi vtap_lo vtap vtrim " + " ".join(LEVEL_PINS) + " trim_level",
        *nodesets(whole, ["xcore", "xlevel"], ["vbg", "vtap_hi", "vtap_lo", "vtap", "vtrim", "e3", "e"]),
        *noise_lines(BLOCK_OP.format("core"), ("v(vcore)", "vc1", BLOCK_NOISE.format("core"))),
    ])


def level_pins(whole):
    return [f"v{pin} {pin} 0 dc {volts(whole, pin)}" for pin in LEVEL_PINS]


def tap_deck(whole, currents):
    return "\n".join([
        "* every port of the core held but the tap's ends, and the level code, so that only the tap's own noise "
        "reaches VTRIM",
        "vsupply vdd 0 dc {vdd}",
        f"vcore vcore 0 dc {volts(whole, 'vcore')} ac 1",
        f"vbg vbg 0 dc {volts(whole, 'vbg')}",
        f"vc1 c1 0 dc {volts(whole, 'c1')}",
        f"vc2 c2 0 dc {volts(whole, 'c2')}",
        f"vc3 c3 0 dc {volts(whole, 'c3')}",
        f"ve3 e3 0 dc {volts(whole, 'e3')}",
        f"itrim 0 e dc {currents['trim']:.10g}",
        *level_pins(whole),
        "xcore vcore vbg vtap_hi vtap_lo c1 c2 c3 e3 e 0 bgr_core",
        "xlevel vdd 0 vtap_hi vtap_lo vtap vtrim " + " ".join(LEVEL_PINS) + " trim_level",
        *nodesets(whole, ["xcore", "xlevel"], ["vtap_hi", "vtap_lo", "vtap", "vtrim", "e"]),
        *noise_lines(BLOCK_OP.format("tap"), ("v(vtrim)", "vcore", BLOCK_NOISE.format("tap"))),
    ])


def slope_deck(whole, currents):
    return "\n".join([
        "* bias lines, E and the slope code held",
        "vsupply vdd 0 dc {vdd} ac 1",
        f"vgp vgp 0 dc {volts(whole, 'vgp')}",
        f"vgpc vgpc 0 dc {volts(whole, 'vgpc')}",
        f"ve e 0 dc {volts(whole, 'e')}",
        *[f"v{pin} {pin} 0 dc {volts(whole, pin)}" for pin in SLOPE_PINS],
        "* the current into E, in volts per ampere",
        "htrim trim 0 ve 1",
        "xslope vdd 0 vgp vgpc e " + " ".join(SLOPE_PINS) + " trim_slope",
        *nodesets(whole, ["xslope"]),
        *noise_lines(BLOCK_OP.format("slope"), ("v(trim)", "vsupply", BLOCK_NOISE.format("slope"))),
    ])


def loads_deck(whole, currents):
    return "\n".join([
        "* collector currents from noiseless sinks, VCORE and D2 held",
        "vsupply vdd 0 dc {vdd} ac 1",
        f"vcore vcore 0 dc {volts(whole, 'vcore')}",
        f"ic1 c1 0 dc {currents['c1']:.10g}",
        f"ic2 c2 0 dc {currents['c2']:.10g}",
        f"ic3 c3 0 dc {currents['c3']:.10g}",
        f"vd2 d2 0 dc {volts(whole, 'd2')}",
        "* the current into D2 over IC2, the relative error of the collector ratio",
        f"hratio ratio 0 vd2 {1 / currents['c2']:.10g}",
        "xloads vdd 0 vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads",
        *nodesets(whole, ["xloads"], ["vgp", "vgpc", "vcas", "vbp", "c1", "c2", "c3"]),
        *noise_lines(BLOCK_OP.format("loads"), ("v(ratio)", "vsupply", BLOCK_NOISE.format("loads"))),
    ])


def amp_deck(whole, currents, vcore_current):
    shift = float(volts(whole, "d2")) - float(volts(whole, "vcore"))
    return "\n".join([
        "* D2 follows VCORE through a noiseless source, so VCORE carries the noise referred to D2",
        "vsupply vdd 0 dc {vdd} ac 1",
        "* the net current that the loads and the core return into VCORE, which the amplifier takes up",
        f"iothers 0 vcore dc {vcore_current:.10g}",
        "efollow d2_follow 0 vcore 0 1",
        f"vshift d2 d2_follow dc {shift:.10g}",
        "* the current that the amplifier drives into D2, through its miller capacitor, over IC2",
        f"hcurrent d2_current 0 vshift {1 / currents['c2']:.10g}",
        "xamp vdd 0 d2 vcore nbias dref bgr_amp",
        *nodesets(whole, ["xamp"], ["vcore", "nbias", "dref"]),
        *noise_lines(BLOCK_OP.format("amp"), ("v(vcore)", "vsupply", BLOCK_NOISE.format("amp")),
                     ("v(d2_current)", "vsupply", BLOCK_NOISE.format("amp_current"))),
    ])


def curv_deck(whole, currents):
    return "\n".join([
        "* tap, bias and E3 held",
        "vsupply vdd 0 dc {vdd} ac 1",
        f"vtap vtap 0 dc {volts(whole, 'vtap')}",
        f"vbp vbp 0 dc {volts(whole, 'vbp')}",
        f"vgpc vgpc 0 dc {volts(whole, 'vgpc')}",
        f"ve3 e3 0 dc {volts(whole, 'e3')}",
        "* the current out of E3 over I_Z",
        f"hiz iz 0 ve3 {1 / currents['iz']:.10g}",
        "xcurv vdd 0 vtap e3 vbp vgpc vsense vsense curv_bias",
        "xrz vsense 0 curv_rz",
        *nodesets(whole, ["xcurv", "xrz"], ["vsense"]),
        *noise_lines(BLOCK_OP.format("curv"), ("v(iz)", "vsupply", BLOCK_NOISE.format("curv"))),
    ])


def buffer_deck(range_pin, whole):
    return "\n".join([
        "* quiet supply, range pin, tap and bias at the whole circuit's operating point",
        "vsupply vdd 0 dc {vdd}",
        f"vrange range 0 dc {{{range_pin}*vdd}}",
        f"vtrim vtrim 0 dc {volts(whole, 'vtrim')} ac 1",
        f"vgp vbp 0 dc {volts(whole, 'vbp')}",
        f"vgpc vgpc 0 dc {volts(whole, 'vgpc')}",
        "",
        "xbuffer vdd 0 vtrim vref vref range vbp vgpc ref_buffer",
        f"cload vref 0 {LOAD}",
        *nodesets(whole, ["xbuffer"]),
        *noise_lines(BUFFER_OP.format(range_pin), ("v(vref)", "vtrim", BUFFER_NOISE.format(range_pin))),
    ])


def run_blocks(context):
    """Runs the whole circuit on both ranges and every block alone at its operating point, in the context's folder."""
    folder = context.folder

    # an earlier run's outputs are removed first, because a deck that fails to write one would otherwise pass on it
    names = [BLOCK_NOISE.format(block) for block in BLOCKS] + [BLOCK_OP.format(deck) for deck in BLOCK_DECKS]
    for range_pin in RANGES:
        names += [name.format(range_pin) for name in (BUFFER_NOISE, BUFFER_OP, WHOLE_NOISE, WHOLE_OP, WHOLE_CURRENTS)]
    for name in names:
        (folder / name).unlink(missing_ok=True)

    probes = current_probes()
    wholes, currents = {}, None
    for range_pin in RANGES:
        blocks.run_deck(context, f"noise_whole_range{range_pin}", "caduceusref on transistors: noise density at VREF",
                        whole_deck(range_pin, probes), top_level=True)
        path = folder / WHOLE_OP.format(range_pin)
        wholes[range_pin] = read_operating_point(path, ["vref"])
        check_target(path, wholes[range_pin]["vref"], range_pin)
        if range_pin == 0:
            currents = read_currents(folder / WHOLE_CURRENTS.format(range_pin), probes)

    # the blocks ahead of the buffer do not see RANGE, so they run once, at the 1.024 V range's operating point
    whole = wholes[0]
    decks = {
        "core": ("bgr_core block: noise at VCORE inside an ideal loop", lambda: core_deck(whole, currents)),
        "tap": ("bgr_core and trim_level block: the tap's noise at VTRIM", lambda: tap_deck(whole, currents)),
        "slope": ("trim_slope block: noise of the current into E", lambda: slope_deck(whole, currents)),
        "loads": ("bgr_loads block: noise of the collector ratio", lambda: loads_deck(whole, currents)),
        "amp": ("bgr_amp block: noise referred to D2, and its current into D2",
                lambda: amp_deck(whole, currents, vcore_current(folder))),
        "curv": ("curv_bias and curv_rz block: noise of I_Z", lambda: curv_deck(whole, currents)),
    }
    for block, (title, deck) in decks.items():
        blocks.run_deck(context, f"noise_{block}", title, deck())
        check_operating_point(folder / BLOCK_OP.format(block), whole, block)
    check_held_currents(folder, currents)

    for range_pin in RANGES:
        blocks.run_deck(context, f"noise_buffer_range{range_pin}", "ref_buffer block: own noise at VREF",
                        buffer_deck(range_pin, wholes[range_pin]))
        check_operating_point(folder / BUFFER_OP.format(range_pin), wholes[range_pin], "buffer")


def vcore_current(folder):
    """The current into VCORE from the loads' clamp replica, less what the core draws, from their own runs."""
    loads = read_operating_point(folder / BLOCK_OP.format("loads"), ["vcore#branch"])
    core = read_operating_point(folder / BLOCK_OP.format("core"), ["bloop#branch"])
    return loads["vcore#branch"] + core["bloop#branch"]


def check_held_currents(folder, currents):
    """The core's collectors and E3, the curvature bias's E3 and the slope trim's E carry the whole circuit's currents."""
    core = read_operating_point(folder / BLOCK_OP.format("core"), ["vc1#branch", "vc2#branch", "vc3#branch"])
    curv = read_operating_point(folder / BLOCK_OP.format("curv"), ["ve3#branch"])
    slope = read_operating_point(folder / BLOCK_OP.format("slope"), ["ve#branch"])
    held = {"c1": core["vc1#branch"], "c2": core["vc2#branch"], "c3": core["vc3#branch"], "iz": curv["ve3#branch"],
            "trim": slope["ve#branch"]}
    for name, current in held.items():
        if not abs(abs(current) / currents[name] - 1) < CURRENT_MATCH:
            raise SpiceDataError(f"{name} carries {current:.6g} A in its block against {currents[name]:.6g} A "
                                 "in the whole circuit, so the block is not at the reference's operating point")


def noise_spectrum(context, point, gains, ratio_per_d2_volt):
    """VREF's noise on both ranges, composed from the blocks and beside the transistors'.

    point is the model's CoreParameters at the corner's temperature, gains the buffer's gain on each range."""
    run_blocks(context)
    frequency, ranges = None, {}
    for range_pin in RANGES:
        grid, ranges[range_pin] = read_range(context.folder, range_pin,
                                             transfers(point, gains[range_pin], ratio_per_d2_volt))
        if frequency is None:
            frequency = grid
        else:
            check_grid(frequency, grid, f"range {range_pin}")
    return NoiseSpectrum(frequency=frequency, ranges=ranges)
