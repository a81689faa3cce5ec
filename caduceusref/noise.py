"""Output noise of VREF integrated over the band, with each device's share.

The bench runs `.noise ... dec 10 1 1k 1` (the last argument asks for the
summary that names every device) and writes its results with these control lines:

    set wr_singlescale
    set wr_vecnames
    setplot noise1
    wrdata noise_spectrum.txt onoise_spectrum
    setplot noise2
    print all > noise_devices.txt
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caduceusref import spiceio
from caduceusref.spiceio import SpiceDataError

SPECTRUM_FILE = "noise_spectrum.txt"
DEVICES_FILE = "noise_devices.txt"
BAND_LOW_HZ = 1.0
BAND_HIGH_HZ = 1e3
TOTAL = "onoise_total"

# relative slack on the band edges, far above the 9 digits that wrdata writes
EDGE_TOLERANCE = 1e-9

# the devices' powers must add up to ngspice's own total, which it prints to 7 digits
SUM_TOLERANCE = 1e-4


def _segment_power(f1, f2, p1, p2):
    """Integral of a power density over [f1, f2], taken as a straight line in log-log between its ends."""
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    span = math.log(f2 / f1)
    growth = (math.log(p2 / p1) / span + 1.0) * span
    if abs(growth) < 1e-12:
        return p1 * f1 * span
    return p1 * f1 * math.expm1(growth) / growth * span


def _log_interpolate(f, f1, f2, p1, p2):
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (f - f1) / (f2 - f1)
    return p1 * math.exp(math.log(p2 / p1) * math.log(f / f1) / math.log(f2 / f1))


def band_power(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of density**2 from low to high, in V^2 for a density in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise SpiceDataError("frequency and density must be two vectors of one length")
    if frequency.size < 2:
        raise SpiceDataError(f"the spectrum holds {frequency.size} points, fewer than 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpiceDataError("the spectrum holds NaN or an infinite value")
    if not low < high:
        raise SpiceDataError(f"the band runs from {low:g} Hz to {high:g} Hz, so its edges are swapped or equal")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise SpiceDataError("the frequencies are not positive and strictly increasing")
    if np.any(density < 0):
        at = frequency[np.argmax(density < 0)]
        raise SpiceDataError(f"the noise density is negative at {at:g} Hz")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise SpiceDataError(f"the spectrum runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz and does not cover {low:g} Hz to {high:g} Hz")

    power = density**2
    total = 0.0
    for index in range(frequency.size - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        p1, p2 = power[index], power[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        q1 = _log_interpolate(start, f1, f2, p1, p2) if start > f1 else p1
        q2 = _log_interpolate(stop, f1, f2, p1, p2) if stop < f2 else p2
        total += _segment_power(start, stop, q1, q2)
    return total


def band_rms(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS noise in V over the band, from a density in V/sqrt(Hz)."""
    return math.sqrt(band_power(frequency, density, low, high))


@dataclass
class Contribution:
    device: str
    power: float


def device_contributions(values):
    """Each device's integrated output noise in V^2, largest first, from the noise2 values.

    ngspice names a device's total onoise_total_DEVICE and each of its sources
    onoise_total_DEVICE_SOURCE, all as rms volts. A device's power is the sum of its
    sources' squares, because the device totals that ngspice 45 prints for OSDI
    models (PSP, r3_cmc) are wrong. A negative or NaN value anywhere is refused
    with the device named, and the powers must add up to ngspice's own total.
    """
    prefix = TOTAL + "_"
    totals = [value for name, value in values if name == TOTAL]
    if len(totals) != 1:
        raise SpiceDataError(f"expected one {TOTAL} line, found {len(totals)} (print all in the noise2 plot)")
    entries = [(name[len(prefix):], value) for name, value in values if name.startswith(prefix)]
    if not entries:
        raise SpiceDataError(f"no {prefix}* lines, so the .noise run gave no summary (its last argument must be 1)")

    names = {name for name, _ in entries}
    owners = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_" and name[:index] in names]
        owners[name] = name[:cuts[-1]] if cuts else name
    devices = {device for name, device in owners.items() if device != name}

    power = {}
    for name, value in entries:
        device = owners[name]
        if math.isnan(value) or value < 0:
            raise SpiceDataError(f"device {device} has a negative noise contribution ({prefix}{name} = {value:g}), "
                                 "so the summary is garbled")
        if name in devices:
            continue
        power[device] = power.get(device, 0.0) + value**2

    total = totals[0]
    if math.isnan(total) or total < 0:
        raise SpiceDataError(f"{TOTAL} is {total:g}")
    summed = sum(power.values())
    if abs(summed - total**2) > SUM_TOLERANCE * total**2:
        raise SpiceDataError(f"the devices add up to {summed:.6g} V^2 but {TOTAL} is {total**2:.6g} V^2, so the list is incomplete")
    return sorted((Contribution(device, value) for device, value in power.items()), key=lambda item: (-item.power, item.device))


def input_paths(arguments):
    """The spectrum and device files: one argument names the folder or the spectrum, a second the device list."""
    if len(arguments) > 2:
        raise SpiceDataError(f"expected at most two arguments, {SPECTRUM_FILE} and {DEVICES_FILE}, or their folder")
    spectrum = spiceio.input_path(arguments[:1], SPECTRUM_FILE)
    devices = Path(arguments[1]) if len(arguments) == 2 else spectrum.parent / DEVICES_FILE
    return spectrum, devices


def main(arguments):
    spectrum_path, devices_path = input_paths(arguments)
    header, data = spiceio.read_table(spectrum_path, scale="frequency", columns=1)
    if header[1] != "onoise_spectrum":
        raise SpiceDataError(f"{spectrum_path}: the vector is '{header[1]}', not onoise_spectrum")
    rms = band_rms(data[:, 0], data[:, 1])
    contributions = device_contributions(spiceio.read_values(devices_path))

    print(f"vn_uv = {rms * 1e6:.9g}")
    total = sum(item.power for item in contributions)
    for item in contributions:
        share = 100 * item.power / total if total > 0 else 0.0
        print(f"contribution {item.device} {item.power:.4e} V^2 {share:.1f} %")


if __name__ == "__main__":
    spiceio.run(main)
