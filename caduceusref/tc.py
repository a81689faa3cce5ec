"""Box-method temperature coefficient of VREF from a .dc temp sweep.

The bench writes the sweep with these control lines:

    set wr_singlescale
    set wr_vecnames
    wrdata tc_sweep.txt v(vref)
"""

from dataclasses import dataclass

import numpy as np

from caduceusref import spiceio
from caduceusref.spiceio import SpiceDataError

FILE_NAME = "tc_sweep.txt"
# a sweep from a corner inside the range runs in two legs outward from it, each written to its own file
LEG_NAMES = ("tc_sweep_cold.txt", "tc_sweep_hot.txt")
SCALE = "temp-sweep"
COLD_C = -20.0
HOT_C = 85.0
NOMINAL_C = 27.0

# a sweep written with a step of 5 C lands on its ends to far better than this
EDGE_TOLERANCE_C = 1e-6


@dataclass
class BoxResult:
    tc_ppm: float
    vref_27c_v: float
    t_vmax_c: float
    t_vmin_c: float


def box_tc(temperature, vref):
    """The box-method figure of VREF(T) over the whole sweep, in ppm/C.

    The sweep may be written in either direction but must be strictly monotonic,
    hold at least 3 points and reach from -20 C to 85 C.
    """
    temperature = np.asarray(temperature, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temperature.shape != vref.shape or temperature.ndim != 1:
        raise SpiceDataError("temperature and VREF must be two vectors of one length")
    if temperature.size < 3:
        raise SpiceDataError(f"the sweep holds {temperature.size} points, fewer than 3")
    if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(vref))):
        raise SpiceDataError("the sweep holds NaN or an infinite value")

    steps = np.diff(temperature)
    if np.all(steps < 0):
        temperature, vref = temperature[::-1], vref[::-1]
    elif not np.all(steps > 0):
        raise SpiceDataError("the temperatures are not strictly monotonic")

    low, high = temperature[0], temperature[-1]
    if low > COLD_C + EDGE_TOLERANCE_C or high < HOT_C - EDGE_TOLERANCE_C:
        raise SpiceDataError(f"the sweep runs from {low:g} C to {high:g} C and must reach {COLD_C:g} C and {HOT_C:g} C")

    nominal = float(np.interp(NOMINAL_C, temperature, vref))
    if nominal <= 0:
        raise SpiceDataError(f"VREF at {NOMINAL_C:g} C is {nominal:g} V, not a positive reference")

    # first occurrence on the rising temperature axis, whatever the order written
    highest, lowest = int(np.argmax(vref)), int(np.argmin(vref))
    spread = vref[highest] - vref[lowest]
    return BoxResult(
        tc_ppm=float(spread / (nominal * (high - low)) * 1e6),
        vref_27c_v=nominal,
        t_vmax_c=float(temperature[highest]),
        t_vmin_c=float(temperature[lowest]),
    )


def read_sweep(path):
    _, data = spiceio.read_table(path, scale=SCALE, columns=1)
    return data[:, 0], data[:, 1]


def join_legs(legs, tolerance_v=1e-6):
    """Sweeps that leave one temperature in opposite directions, as one rising sweep.

    The temperature that both legs start from is kept once, and both legs must agree there.
    """
    temperature = np.concatenate([np.asarray(t, dtype=float) for t, _ in legs])
    vref = np.concatenate([np.asarray(v, dtype=float) for _, v in legs])
    order = np.argsort(temperature, kind="stable")
    temperature, vref = temperature[order], vref[order]
    repeated = np.flatnonzero(np.abs(np.diff(temperature)) < EDGE_TOLERANCE_C)
    for index in repeated:
        if abs(vref[index] - vref[index + 1]) > tolerance_v:
            raise SpiceDataError(f"the legs disagree at {temperature[index]:g} C by {abs(vref[index] - vref[index + 1]):g} V")
    keep = np.ones(temperature.size, dtype=bool)
    keep[repeated + 1] = False
    return temperature[keep], vref[keep]


def read_legs(folder):
    paths = [folder / name for name in LEG_NAMES]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise SpiceDataError(f"{folder}: neither {FILE_NAME} nor both legs ({', '.join(missing)} missing)")
    return join_legs([read_sweep(path) for path in paths])


def main(arguments):
    path = spiceio.input_path(arguments, FILE_NAME)
    sweep = read_sweep(path) if path.is_file() else read_legs(path.parent)
    result = box_tc(*sweep)
    print(f"tc_ppm = {result.tc_ppm:.9g}")
    print(f"vref_27c_v = {result.vref_27c_v:.9g}")
    print(f"t_vmax_c = {result.t_vmax_c:.9g}")
    print(f"t_vmin_c = {result.t_vmin_c:.9g}")


if __name__ == "__main__":
    spiceio.run(main)
