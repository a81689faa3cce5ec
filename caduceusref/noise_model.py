"""Noise spectrum of VREF for the model, composed from .noise runs of two blocks.

The reference up to the tap runs as the whole caduceusref, settled as the benches settle it, and
gives the density at VTAP with the buffer as its load. The buffer runs alone, fed at VTAP, VGP and
VGPC from noiseless sources set to the whole circuit's operating point, so it sees its real bias
while the bias generator's own noise stays out of its output. It gives its own output density and
its gain from VTAP to VREF, and VREF's density is |H|^2 S_VTAP + S_buffer.
"""

import re
import sys
from dataclasses import dataclass

import numpy as np

from caduceusref import blocks, noise, spiceio
from caduceusref.blocks import BlockSimError
from caduceusref.spiceio import SpiceDataError

SETTLE_TABLE = blocks.ROOT / "benches" / "settle.inc"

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
# the buffer alone sees the whole circuit's bias and tap, so its VREF must agree closely
BUFFER_MATCH_V = 1e-3

# relative slack when comparing the blocks' frequency grids, above wrdata's 9 digits
GRID_TOLERANCE = 1e-7

TAP_OP = "tap_op_range{}.txt"
TAP_NOISE = "tap_noise_range{}.txt"
BUFFER_OP = "buffer_op_range{}.txt"
BUFFER_NOISE = "buffer_noise_range{}.txt"
BUFFER_GAIN = "buffer_gain_range{}.txt"

NODESET = re.compile(r"\.nodeset v\((\S+)\)=\{(\w+)\}")


@dataclass
class RangeNoise:
    """One range's densities in V/sqrt(Hz), with the rms from 1 Hz to 1 kHz and the peak to peak from 0.1 Hz to 10 Hz."""
    range_pin: int
    density: np.ndarray
    tap_density: np.ndarray
    buffer_density: np.ndarray
    buffer_gain: np.ndarray
    rms_uv: float
    peak_to_peak_uv: float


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


# composition

def compose(tap_density, gain, buffer_density):
    """VREF density in V/sqrt(Hz): the tap's density through the buffer's gain, plus the buffer's own, in power."""
    tap_density, gain, buffer_density = (np.asarray(vector, dtype=float) for vector in (tap_density, gain, buffer_density))
    if not tap_density.shape == gain.shape == buffer_density.shape or tap_density.ndim != 1:
        raise SpiceDataError("the tap density, the buffer's gain and its density must be vectors of one length")
    for name, vector in (("tap density", tap_density), ("buffer gain", gain), ("buffer density", buffer_density)):
        if not np.all(np.isfinite(vector)) or np.any(vector < 0):
            raise SpiceDataError(f"the {name} holds a negative, NaN or infinite value")
    return np.sqrt((gain * tap_density)**2 + buffer_density**2)


def check_grid(frequency, other, what):
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=GRID_TOLERANCE, atol=0):
        raise SpiceDataError(f"{what} is not on the tap block's frequency grid")


# block outputs

def read_vector(path, vector):
    """Frequency and one vector from a block's wrdata file, refused if it is missing, garbled or names another vector."""
    header, data = spiceio.read_table(path, scale="frequency", columns=1)
    if header[1] != vector:
        raise SpiceDataError(f"{path}: the vector is '{header[1]}', not {vector}")
    return data[:, 0], data[:, 1]


def read_operating_point(path, names):
    values = dict(spiceio.read_values(path))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceDataError(f"{path}: no value for " + ", ".join(missing))
    return values


def check_target(path, vref, range_pin):
    if not abs(vref / target_v(range_pin) - 1) < TARGET_TOLERANCE:
        raise SpiceDataError(f"{path}: VREF is {vref:.6g} V, away from the {target_v(range_pin):g} V target, "
                             "so the operating point is not the reference's state")


def read_range(folder, range_pin):
    """Frequency and the composed noise of one range, from the three block outputs in folder."""
    frequency, tap_density = read_vector(folder / TAP_NOISE.format(range_pin), "onoise_spectrum")
    buffer_frequency, buffer_density = read_vector(folder / BUFFER_NOISE.format(range_pin), "onoise_spectrum")
    gain_frequency, gain = read_vector(folder / BUFFER_GAIN.format(range_pin), "gain")
    check_grid(frequency, buffer_frequency, BUFFER_NOISE.format(range_pin))
    check_grid(frequency, gain_frequency, BUFFER_GAIN.format(range_pin))

    density = compose(tap_density, gain, buffer_density)
    return frequency, RangeNoise(
        range_pin=range_pin,
        density=density,
        tap_density=tap_density,
        buffer_density=buffer_density,
        buffer_gain=gain,
        rms_uv=rms_uv(frequency, density),
        peak_to_peak_uv=peak_to_peak_uv(frequency, density),
    )


# block decks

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


def sweep():
    return f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"


def tap_deck(range_pin):
    nodes = settle_nodes()
    buffer_nodes = [node for node, _ in nodes if node.startswith("xdut.xbuffer.")]
    probes = ["v(vref)", "v(xdut.vtap)", "v(xdut.vbp)", "v(xdut.vgpc)"] + [f"v({node})" for node in buffer_nodes]
    settle = [f"tran {SETTLE_STEP} {SETTLE_TIME} 99u {SETTLE_STEP} uic", "let last = length(time) - 1"]
    for node, parameter in nodes:
        settle += [f"let settled = v({node})[last]", f"alterparam {parameter} = $&settled"]

    return "\n".join([
        "* supply and range pin",
        "vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1",
        "rsupply vdd_src vdd 1",
        f"vrange range_src 0 dc {{{range_pin}*vdd}} pwl(0 0 10u {{{range_pin}*vdd}})",
        "rrange range_src range 1k",
        "",
        "xdut vdd 0 range vref caduceusref",
        f"cload vref 0 {LOAD}",
        "",
        SETTLE_TABLE.read_text(),
        ".control",
        *settle,
        "reset",
        "op",
        "set numdgt=10",
        f"print {' '.join(probes)} > {TAP_OP.format(range_pin)}",
        f"noise v(xdut.vtap) vsupply {sweep()}",
        "set wr_singlescale",
        "set wr_vecnames",
        "setplot noise1",
        f"wrdata {TAP_NOISE.format(range_pin)} onoise_spectrum",
        ".endc",
    ])


def buffer_deck(range_pin, operating_point):
    nodesets = [f".nodeset v({name[len('v(xdut.'):-1]})={value:.10g}" for name, value in operating_point.items()
                if name.startswith("v(xdut.xbuffer.")]
    return "\n".join([
        "* quiet supply, range pin, tap and bias at the whole circuit's operating point",
        "vsupply vdd 0 dc {vdd}",
        f"vrange range 0 dc {{{range_pin}*vdd}}",
        f"vtap vtap 0 dc {operating_point['v(xdut.vtap)']:.10g} ac 1",
        f"vgp vgp 0 dc {operating_point['v(xdut.vbp)']:.10g}",
        f"vgpc vgpc 0 dc {operating_point['v(xdut.vgpc)']:.10g}",
        "",
        "xbuffer vdd 0 vtap vref vref range vgp vgpc ref_buffer",
        f"cload vref 0 {LOAD}",
        "",
        *nodesets,
        "",
        ".control",
        "op",
        "set numdgt=10",
        f"print v(vref) > {BUFFER_OP.format(range_pin)}",
        f"noise v(vref) vtap {sweep()}",
        "set wr_singlescale",
        "set wr_vecnames",
        "setplot noise1",
        f"wrdata {BUFFER_NOISE.format(range_pin)} onoise_spectrum",
        f"ac {sweep()}",
        "let gain = mag(v(vref))",
        f"wrdata {BUFFER_GAIN.format(range_pin)} gain",
        ".endc",
    ])


def run_range(context, range_pin):
    """Runs both blocks of one range in the context's folder and returns the composed noise."""
    folder = context.folder

    # an earlier run's outputs are removed first, because a deck that fails to write one would otherwise pass on it
    for name in (TAP_OP, TAP_NOISE, BUFFER_OP, BUFFER_NOISE, BUFFER_GAIN):
        (folder / name.format(range_pin)).unlink(missing_ok=True)

    blocks.run_deck(context, f"noise_tap_range{range_pin}", "caduceusref block: noise density at VTAP",
                    tap_deck(range_pin), top_level=True)
    tap_op_path = folder / TAP_OP.format(range_pin)
    operating_point = read_operating_point(tap_op_path, ["v(vref)", "v(xdut.vtap)", "v(xdut.vbp)", "v(xdut.vgpc)"])
    check_target(tap_op_path, operating_point["v(vref)"], range_pin)

    blocks.run_deck(context, f"noise_buffer_range{range_pin}", "ref_buffer block: own output noise and gain from VTAP",
                    buffer_deck(range_pin, operating_point))
    buffer_op_path = folder / BUFFER_OP.format(range_pin)
    buffer_vref = read_operating_point(buffer_op_path, ["v(vref)"])["v(vref)"]
    if not abs(buffer_vref - operating_point["v(vref)"]) < BUFFER_MATCH_V:
        raise SpiceDataError(f"{buffer_op_path}: the buffer alone gives VREF = {buffer_vref:.6g} V against "
                             f"{operating_point['v(vref)']:.6g} V in the whole circuit, so its bias is not the real one")

    return read_range(folder, range_pin)


def noise_spectrum(context):
    """VREF's noise density on both ranges, with its rms from 1 Hz to 1 kHz and its peak to peak from 0.1 Hz to 10 Hz."""
    frequency = None
    ranges = {}
    for range_pin in RANGES:
        grid, ranges[range_pin] = run_range(context, range_pin)
        if frequency is None:
            frequency = grid
        else:
            check_grid(frequency, grid, f"range {range_pin}")
    return NoiseSpectrum(frequency=frequency, ranges=ranges)


def main():
    try:
        spectrum = noise_spectrum(blocks.context_from_environment())
    except (BlockSimError, SpiceDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for range_pin, result in spectrum.ranges.items():
        label = f"{target_v(range_pin):.3f}".replace(".", "v")
        print(f"vn_uv_{label} = {result.rms_uv:.6g}")
        print(f"vpp_uv_{label} = {result.peak_to_peak_uv:.6g}")


if __name__ == "__main__":
    main()
