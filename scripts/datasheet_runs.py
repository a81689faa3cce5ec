#!/usr/bin/env python3
"""Transistor runs behind the datasheet's curves: the decks of benches/datasheet/ at their corners, with the
curve tables kept under build/datasheet/ and the figures recorded in runs/datasheet_runs.md."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kit import CORNERS, ROOT, header, prepare, run

sys.path.insert(0, str(ROOT))
from caduceusref import noise, spiceio  # noqa: E402
from caduceusref.spiceio import SpiceDataError  # noqa: E402

BUILD = ROOT / "build" / "datasheet"
DECKS = ROOT / "benches" / "datasheet"
COMMAND = "make datasheet-runs"
SCRIPT = "scripts/datasheet_runs.py"

# settling band, as in the start-up row
SETTLE_BAND = 1e-3

# the last stretch before an edge that gives the value VREF has settled to
FINAL_WINDOW_S = 5e-6

# step ceiling of the transient decks, and the finer one of the load step's check run
STEP_S = 0.2e-6
FINE_STEP_S = 10e-9

# edge times of the transient decks, passed to them as parameters
STARTUP = {"t_max": STEP_S, "t_stop": 200e-6}
RANGE_SWITCH = {"t_max": STEP_S, "t_rise": 150e-6, "t_fall": 300e-6, "t_stop": 450e-6}
LOAD_STEP = {"t_max": STEP_S, "t_step": 150e-6, "t_edge": 100e-9, "t_hold": 100e-6, "i_step": 0.5e-3}
SUPPLY_STEP = {"t_max": STEP_S, "t_step": 150e-6, "t_edge": 1e-6, "t_hold": 100e-6, "vdd_low": 3.0, "vdd_high": 3.6}

PSRR_POINTS_HZ = [10, 100, 1e3, 10e3, 100e3, 1e6]
NOISE_POINTS_HZ = [0.1, 1, 10, 100, 1e3, 10e3, 100e3]
NOISE_BANDS_HZ = [(0.1, 10), (1, 1e3), (10, 100e3)]
# load capacitors of the phase-margin sweep, as the deck's foreach names them, and the series resistors tried
CLOADS = ["10p", "22p", "47p", "100p", "220p", "470p", "1n", "2.2n", "4.7n", "10n"]
SERIES_OHM = {"": 1e-3, "riso_1k": 1e3}
MARGIN_FLOOR_DEG = 45.0

# RANGE ramps of the range input's run, and the times before and after a switch in which the supply current is not read
RANGE_RAMP = {"t_max": STEP_S, "t_up": 100e-6, "t_ramp": 1e-3, "t_down": 1.3e-3, "t_stop": 2.5e-3}
RANGE_GUARD_S = (5e-6, 50e-6)
LEAVES = ["loads", "amp", "start", "curv", "buffer"]
LEAF_CELLS = {"loads": "bgr_loads", "amp": "bgr_amp", "start": "bgr_start", "curv": "curv_bias", "buffer": "ref_buffer"}

# the leaves' currents must add up to the supply's, which ngspice prints to 6 digits
IDD_SUM_TOLERANCE = 1e-4


class RunFailed(Exception):
    """A run whose deck failed or whose output gives no figure."""


@dataclass(frozen=True)
class Run:
    deck: str
    corner: str
    range_level: int = None
    parameters: tuple = ()
    variant: str = ""

    @property
    def name(self):
        return f"{self.deck}_{self.folder.name}"

    @property
    def folder(self):
        folder = run_folder(self.deck, self.corner, self.range_level)
        return folder.with_name(f"{folder.name}_{self.variant}") if self.variant else folder

    @property
    def deck_path(self):
        return DECKS / f"{self.deck}.sp"


def run_folder(deck, corner, range_level=None):
    """The folder of one run under build/datasheet/, where its deck writes its tables."""
    return BUILD / deck / (corner if range_level is None else f"{corner}_range_{range_level}")


def plan():
    runs = []
    for corner in ["tt", "slow_cold", "fast_hot"]:
        runs += [Run("psrr_sweep", corner, level) for level in (0, 1)]
    runs += [Run("noise_density", "tt", level) for level in (0, 1)]
    runs += [Run("startup_wave", "slow_cold", level, tuple(STARTUP.items())) for level in (0, 1)]
    runs += [Run("range_switch", corner, None, tuple(RANGE_SWITCH.items())) for corner in ("tt", "slow_cold", "fast_hot")]
    runs += [Run("load_step", corner, level, tuple(LOAD_STEP.items())) for corner in ("tt", "slow_cold", "fast_hot") for level in (0, 1)]
    fine = {**LOAD_STEP, "t_max": FINE_STEP_S}
    runs.append(Run("load_step", "tt", 0, tuple(fine.items()), "fine"))
    runs += [Run("supply_step", corner, level, tuple(SUPPLY_STEP.items())) for corner in ("tt", "slow_cold", "fast_hot") for level in (0, 1)]
    runs += [Run("idd_blocks", corner, level) for corner in ("tt", "slow_cold", "fast_hot") for level in (0, 1)]
    runs += [Run("range_input", corner, None, tuple(RANGE_RAMP.items())) for corner in ("tt", "slow_cold", "fast_hot")]
    runs += [Run("bufpm_cload", corner, level, (("riso", ohm),), variant) for variant, ohm in SERIES_OHM.items()
             for corner in ("tt", "slow_cold", "fast_hot") for level in (0, 1)]
    return runs


# deck and run

def deck_text(item):
    """The bench's deck with the corner's models and the run's parameters after its title, and its includes made absolute."""
    lines = item.deck_path.read_text().splitlines()
    process, vdd, temp, passives = CORNERS[item.corner]
    parameters = dict(item.parameters)
    if item.range_level is not None:
        parameters["range"] = item.range_level
    body = [re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: match[1] + str(ROOT / match[2]), line, flags=re.IGNORECASE)
            for line in lines[1:]]
    extra = "".join(f".param {name}={value:g}\n" for name, value in parameters.items())
    return "\n".join([lines[0], header(process, vdd, temp, passives) + extra.rstrip("\n")] + body) + "\n"


def simulate(item):
    """Runs one deck in its own folder and returns its log."""
    folder = item.folder
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    prepare(folder)
    deck = folder / "run.sp"
    deck.write_text(deck_text(item))
    try:
        log = run(deck, folder, cwd=folder)
    except RuntimeError as error:
        (folder / "run.log").write_text(str(error))
        raise RunFailed(first_cause(str(error))) from None
    (folder / "run.log").write_text(log)
    if "no figure printed" in log:
        raise RunFailed("operating point away from the target")
    return log


def first_cause(log):
    for line in log.splitlines()[1:]:
        if re.search(r"too small|^error|failed|away|not converge|singular", line.strip(), re.IGNORECASE):
            return line.strip()
    return "ngspice failed without a message that names the cause"


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        raise RunFailed(f"the log holds no '{name} = ' line")
    return spiceio.parse_number(match[1], name)


# measurements

def crossing_value(scale, values, at, logarithmic=True):
    """The curve's value at one point of its scale, interpolated between the neighbouring points."""
    if not scale[0] <= at <= scale[-1] * (1 + 1e-9):
        raise SpiceDataError(f"{at:g} lies outside the table's {scale[0]:g} to {scale[-1]:g}")
    if logarithmic:
        return float(np.interp(math.log10(at), np.log10(scale), values))
    return float(np.interp(at, scale, values))


def settled_value(time_s, vref, end_s):
    """VREF averaged over the stretch before end_s, refused where it still moves by more than half the band."""
    window = (time_s >= end_s - FINAL_WINDOW_S) & (time_s <= end_s)
    if np.count_nonzero(window) < 3:
        raise SpiceDataError(f"fewer than 3 points in the {FINAL_WINDOW_S * 1e6:g} us before {end_s * 1e6:g} us")
    final = float(np.mean(vref[window]))
    spread = float(np.max(np.abs(vref[window] - final)))
    if spread > 0.5 * SETTLE_BAND * abs(final):
        raise SpiceDataError(f"VREF still moves by {spread * 1e3:.3f} mV before {end_s * 1e6:g} us")
    return final


def settle_time(time_s, vref, start_s, end_s, final):
    """Time from start_s until VREF last leaves the band about final before end_s, 0 if it never leaves."""
    window = (time_s >= start_s) & (time_s <= end_s)
    t, v = time_s[window], vref[window]
    outside = np.abs(v - final) > SETTLE_BAND * abs(final)
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(t) - 1:
        raise SpiceDataError(f"VREF is outside the band at {end_s * 1e6:g} us")
    # linear crossing of the band edge between the last point outside and the next
    edge = final + math.copysign(SETTLE_BAND * abs(final), v[last] - final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start_s)


def edge_response(time_s, vref, start_s, end_s):
    """Value before the edge, settled value after it, peak deviation from the value before, and settling time."""
    before = settled_value(time_s, vref, start_s)
    final = settled_value(time_s, vref, end_s)
    window = (time_s >= start_s) & (time_s <= end_s)
    deviation = vref[window] - before
    peak = float(deviation[np.argmax(np.abs(deviation))])
    return before, final, peak, settle_time(time_s, vref, start_s, end_s, final)


def si_value(text):
    """The float of a capacitor value as the deck writes it, such as 2.2n."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([pnu])", text)
    if not match:
        raise SpiceDataError(f"'{text}' is not a capacitance such as 2.2n")
    return float(match[1]) * {"p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2]]


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin and crossover of a loop gain, at its first fall through 0 dB, interpolated in log frequency."""
    if gain_db[0] <= 0:
        raise SpiceDataError(f"the loop gain is {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, not above 0 dB")
    falls = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if not falls.size:
        raise SpiceDataError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    index = int(falls[0])
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossover = 10 ** (math.log10(frequency[index]) + fraction * math.log10(frequency[index + 1] / frequency[index]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 180.0 + phase, crossover


def capacitance_at_margin(capacitance, margin_deg, floor_deg=MARGIN_FLOOR_DEG):
    """The load capacitance above which the margin first falls below the floor, interpolated in log capacitance.
    None when it never falls below it; refused when it is below it at the smallest capacitance."""
    order = np.argsort(capacitance)
    capacitance, margin_deg = np.asarray(capacitance, dtype=float)[order], np.asarray(margin_deg, dtype=float)[order]
    if margin_deg[0] < floor_deg:
        raise SpiceDataError(f"the margin is {margin_deg[0]:.1f} deg already at {capacitance[0]:g} F")
    below = np.flatnonzero(margin_deg < floor_deg)
    if not below.size:
        return None
    index = int(below[0]) - 1
    fraction = (margin_deg[index] - floor_deg) / (margin_deg[index] - margin_deg[index + 1])
    return float(10 ** (math.log10(capacitance[index]) + fraction * math.log10(capacitance[index + 1] / capacitance[index])))


def switching_time(time_s, decoded, threshold):
    """The time at which the decoded signal crosses threshold, refused unless it crosses exactly once."""
    crossings = np.flatnonzero(np.diff(decoded > threshold))
    if crossings.size != 1:
        raise SpiceDataError(f"the decoded range crosses {threshold:g} V {crossings.size} times, not once")
    index = int(crossings[0])
    fraction = (threshold - decoded[index]) / (decoded[index + 1] - decoded[index])
    return float(time_s[index] + fraction * (time_s[index + 1] - time_s[index]))


def added_current(time_s, current, start_s, switch_s, stop_s, before, after, guard_s=RANGE_GUARD_S):
    """Largest supply current above the rail value on the same side of the switching point, leaving out the guard
    about it, in which the decoder's edges pass and the buffer charges the load capacitor to the other range."""
    early = (time_s >= start_s) & (time_s <= switch_s - guard_s[0])
    late = (time_s >= switch_s + guard_s[1]) & (time_s <= stop_s)
    if np.count_nonzero(early) < 3 or np.count_nonzero(late) < 3:
        raise SpiceDataError(f"fewer than 3 points on a side of the switching point at {switch_s * 1e6:.1f} us")
    return max(float(np.max(current[early] - before)), float(np.max(current[late] - after)))


def read_transient(item, name, columns):
    _, data = spiceio.read_table(item.folder / name, scale="time", columns=columns)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise SpiceDataError(f"{name}: the times are not strictly increasing")
    return data


def measure_psrr(item, log):
    _, data = spiceio.read_table(item.folder / "psrr_curve.txt", scale="frequency", columns=1)
    frequency, psrr = data[:, 0], data[:, 1]
    worst = int(np.argmin(psrr))
    figures = {f"{point:g}": crossing_value(frequency, psrr, point) for point in PSRR_POINTS_HZ}
    figures["least"] = float(psrr[worst])
    figures["least_at"] = float(frequency[worst])
    figures["vref_op"] = echoed(log, "vref_op_v")
    return figures


def measure_noise(item, log):
    _, data = spiceio.read_table(item.folder / "noise_density.txt", scale="frequency", columns=1)
    frequency, density = data[:, 0], data[:, 1]
    figures = {f"{point:g}": crossing_value(frequency, density, point) for point in NOISE_POINTS_HZ}
    for low, high in NOISE_BANDS_HZ:
        figures[f"{low:g}-{high:g}"] = math.sqrt(noise.band_power(frequency, density, low, high))
    figures["vref_op"] = echoed(log, "vref_op_v")
    return figures


def measure_startup(item, log):
    data = read_transient(item, "startup_wave.txt", 2)
    time_s, vref = data[:, 0], data[:, 1]
    final = settled_value(time_s, vref, time_s[-1])
    target = 1.024 * (1 + item.range_level)
    if abs(final / target - 1) > 0.02:
        raise RunFailed(f"VREF ends at {final:.4f} V, away from {target:.3f} V")
    return {"final": final, "settle": settle_time(time_s, vref, 0.0, time_s[-1], final), "peak": float(np.max(vref))}


def measure_range_switch(item, log):
    data = read_transient(item, "range_switch.txt", 2)
    time_s, vref = data[:, 0], data[:, 1]
    times = dict(item.parameters)
    rise = edge_response(time_s, vref, times["t_rise"], times["t_fall"])
    fall = edge_response(time_s, vref, times["t_fall"], times["t_stop"])
    for (before, final, _, _), (low, high) in zip((rise, fall), ((1.024, 2.048), (2.048, 1.024))):
        if abs(before / low - 1) > 0.02 or abs(final / high - 1) > 0.02:
            raise RunFailed(f"VREF goes from {before:.4f} V to {final:.4f} V, not from {low} V to {high} V")
    rising = (time_s >= times["t_rise"]) & (time_s <= times["t_fall"])
    falling = time_s >= times["t_fall"]
    overshoot = {"rise": float(np.max(vref[rising])) - rise[1], "fall": fall[1] - float(np.min(vref[falling]))}
    return {"rise": rise, "fall": fall, "overshoot": overshoot}


def measure_load_step(item, log):
    data = read_transient(item, "load_step.txt", 1)
    time_s, vref = data[:, 0], data[:, 1]
    times = dict(item.parameters)
    step, hold = times["t_step"], times["t_hold"]
    edges = ["source on", "source off", "sink on", "sink off"]
    return {edge: edge_response(time_s, vref, step + index * hold, step + (index + 1) * hold) for index, edge in enumerate(edges)}


def measure_supply_step(item, log):
    data = read_transient(item, "supply_step.txt", 2)
    time_s, vref = data[:, 0], data[:, 1]
    times = dict(item.parameters)
    step, hold = times["t_step"], times["t_hold"]
    return {"up": edge_response(time_s, vref, step, step + hold), "down": edge_response(time_s, vref, step + hold, step + 2 * hold)}


def measure_idd(item, log):
    figures = {leaf: echoed(log, f"idd_{leaf}_ua") for leaf in LEAVES}
    figures["total"] = echoed(log, "idd_total_ua")
    figures["range_pin"] = echoed(log, "idd_range_ua")
    figures["vref_op"] = echoed(log, "vref_op_v")
    leaves = sum(figures[leaf] for leaf in LEAVES)
    if abs(leaves - figures["total"]) > IDD_SUM_TOLERANCE * abs(figures["total"]):
        raise RunFailed(f"the leaves draw {leaves:.4f} uA in all but the supply gives {figures['total']:.4f} uA")
    return figures


def measure_range_input(item, log):
    vdd = CORNERS[item.corner][1]
    data = read_transient(item, "range_input.txt", 4)
    time_s, current, vref, level, decoded = data[:, 0], -data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    times = dict(item.parameters)
    up, down, stop = times["t_up"], times["t_down"], times["t_stop"]

    figures = {"vdd": vdd}
    rails = {}
    for name, end_s, target in (("low", up, 1.024), ("high", down, 2.048), ("low again", stop, 1.024)):
        value = settled_value(time_s, vref, end_s)
        if abs(value / target - 1) > 0.02:
            raise RunFailed(f"VREF is {value:.4f} V at {end_s * 1e6:g} us, away from {target:.3f} V")
        rails[name] = float(np.mean(current[(time_s >= end_s - FINAL_WINDOW_S) & (time_s <= end_s)]))
    figures["rails"] = (rails["low"], rails["high"])

    for edge, start_s, end_s, before, after in (("rise", up, down, rails["low"], rails["high"]),
                                                ("fall", down, stop, rails["high"], rails["low again"])):
        ramp = (time_s >= start_s) & (time_s <= start_s + times["t_ramp"])
        switch_s = switching_time(time_s[ramp], decoded[ramp], vdd / 2)
        figures[edge] = float(np.interp(switch_s, time_s, level))
        figures[f"{edge}_added"] = added_current(time_s, current, start_s, switch_s, end_s, before, after)
        window = (time_s >= switch_s - RANGE_GUARD_S[0]) & (time_s <= switch_s + RANGE_GUARD_S[1])
        figures[f"{edge}_peak"] = float(np.max(current[window]))
    if figures["rise"] <= figures["fall"]:
        raise SpiceDataError(f"RANGE switches up at {figures['rise']:.3f} V, not above the {figures['fall']:.3f} V where it switches down")
    return figures


def measure_bufpm_cload(item, log):
    capacitance, margin, crossover = [], [], []
    for name in CLOADS:
        path = item.folder / f"loop_gain_{name}.txt"
        _, data = spiceio.read_table(path, scale="frequency", columns=2)
        try:
            pm, unity = phase_margin(data[:, 0], data[:, 1], data[:, 2])
        except SpiceDataError as error:
            raise SpiceDataError(f"{path.name}: {error}") from None
        capacitance.append(si_value(name))
        margin.append(pm)
        crossover.append(unity)
    spiceio.write_table(item.folder / "pm_curve.txt", ["cload", "pm_deg", "crossover_hz"], [capacitance, margin, crossover])
    return {"cload": capacitance, "pm": margin, "crossover": crossover, "floor_at": capacitance_at_margin(capacitance, margin),
            "series": dict(item.parameters)["riso"], "vref_op": echoed(log, "vref_op_v")}


MEASURES = {
    "psrr_sweep": measure_psrr,
    "noise_density": measure_noise,
    "startup_wave": measure_startup,
    "range_switch": measure_range_switch,
    "load_step": measure_load_step,
    "supply_step": measure_supply_step,
    "idd_blocks": measure_idd,
    "bufpm_cload": measure_bufpm_cload,
    "range_input": measure_range_input,
}


def execute(item):
    """One run: (figures, seconds, None) or (None, seconds, cause)."""
    began = time.monotonic()
    try:
        log = simulate(item)
        figures = MEASURES[item.deck](item, log)
    except (RunFailed, SpiceDataError) as error:
        return None, time.monotonic() - began, str(error).replace(f"{ROOT}/", "")
    return figures, time.monotonic() - began, None


# record

def hz(value):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def range_volts(level):
    return f"{1.024 * (1 + level):.3f} V"


def where(item):
    return f"`{item.name}`"


STEP_HEADER = "| Run | Corner | Range | Edge | Peak deviation (mV) | Shift (mV) | Time to 0.1 % (us) |"
STEP_RULE = "|---|---|---|---|---|---|---|"


def step_rows(items, done, edge_prefix, peak_digits):
    """Rows of a step table: each edge's peak deviation, its settled shift and its settling time."""
    rows = []
    for item in items:
        for edge, (before, final, peak, settle) in done[item].items():
            rows.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {edge_prefix}{edge} | "
                        f"{peak * 1e3:+.{peak_digits}f} | {(final - before) * 1e3:+.3f} | {settle * 1e6:.2f} |")
    return rows


def record(results, minutes, workers, not_run):
    done = {item: figures for item, (figures, _, cause) in results.items() if cause is None}
    seconds = {item: spent for item, (_, spent, _) in results.items()}
    failed = [(item, cause) for item, (_, _, cause) in results.items() if cause is not None]

    def rows_of(deck):
        return [item for item in results if item.deck == deck and item in done]

    def deck_line(deck):
        return f"Deck benches/datasheet/{deck}.sp."

    lines = ["# Datasheet runs", "",
             "Curves and figures of the datasheet on the schematic of all seven leaves, transistors throughout, 100 pF on VREF, "
             "VDD fed through 1 ohm and RANGE through 1 kohm. Each run is one deck of benches/datasheet/ at one corner, with "
             "the models, temperature and supply of scripts/kit.py. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, "
             "-20 C, wcs passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, bcs). The curve tables stay in "
             "build/datasheet/ and are drawn by `make datasheet-plots` (scripts/datasheet_plots.py).", "",
             f"Made by `{COMMAND}` ({SCRIPT}), {len(results)} runs in {minutes:.1f} minutes, at most {workers} at a time. "
             f"One run is made again by `python3 {SCRIPT} --only RUN`, with RUN from the tables' Run column. "
             "Operating-point decks settle the circuit by the transient of benches/settle_control.inc first and refuse an "
             "operating point away from the target. Transient decks start from a 10 us supply ramp, save only the nodes that "
             f"they measure and hold the time step to {STEP_S * 1e6:g} us at most. Settling times are to within 0.1 % of the "
             f"value that VREF holds over the last {FINAL_WINDOW_S * 1e6:g} us before the next edge, counted from the start of "
             "the edge.", ""]

    lines += ["## Supply rejection", "", deck_line("psrr_sweep") + " AC of VREF from 1 V on the supply, at the operating point, whose VREF is given last.", "",
              "| Run | Corner | Range | " + " | ".join(f"{hz(point)} (dB)" for point in PSRR_POINTS_HZ) + " | Least (dB) | at | VREF (V) |",
              "|---|---|---|" + "---|" * len(PSRR_POINTS_HZ) + "---|---|---|"]
    for item in rows_of("psrr_sweep"):
        figures = done[item]
        cells = " | ".join(f"{figures[f'{point:g}']:.1f}" for point in PSRR_POINTS_HZ)
        lines.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {cells} | {figures['least']:.1f} | {hz(figures['least_at'])} | "
                     f"{figures['vref_op']:.4f} |")

    lines += ["", "## Output noise", "", deck_line("noise_density") + " `.noise` of VREF, 20 points a decade, and its integral over each band.", "",
              "| Run | Corner | Range | " + " | ".join(f"{hz(point)} (nV/rtHz)" for point in NOISE_POINTS_HZ) + " | VREF (V) |",
              "|---|---|---|" + "---|" * (len(NOISE_POINTS_HZ) + 1)]
    for item in rows_of("noise_density"):
        figures = done[item]
        cells = " | ".join(f"{figures[f'{point:g}'] * 1e9:.0f}" for point in NOISE_POINTS_HZ)
        lines.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {cells} | {figures['vref_op']:.4f} |")
    lines += ["", "| Run | " + " | ".join(f"{hz(low)} to {hz(high)} (uVrms)" for low, high in NOISE_BANDS_HZ) + " |",
              "|---|" + "---|" * len(NOISE_BANDS_HZ)]
    for item in rows_of("noise_density"):
        lines.append(f"| {where(item)} | " + " | ".join(f"{done[item][f'{low:g}-{high:g}'] * 1e6:.2f}" for low, high in NOISE_BANDS_HZ) + " |")

    lines += ["", "## Start-up", "", deck_line("startup_wave") + " VREF from a 10 us supply ramp, RANGE following the supply. "
              "The settling time is counted from the start of the ramp.", "",
              "| Run | Corner | Range | Settled VREF (V) | Highest VREF (V) | Time to 0.1 % (us) |", "|---|---|---|---|---|---|"]
    for item in rows_of("startup_wave"):
        figures = done[item]
        lines.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {figures['final']:.4f} | "
                     f"{figures['peak']:.4f} | {figures['settle'] * 1e6:.1f} |")

    lines += ["", "## RANGE switching", "", deck_line("range_switch") + f" RANGE rises at {RANGE_SWITCH['t_rise'] * 1e6:g} us and falls at "
              f"{RANGE_SWITCH['t_fall'] * 1e6:g} us, each edge 10 ns at the source and through 1 kohm.", "",
              "| Run | Corner | Edge | VREF before (V) | VREF after (V) | Overshoot past the value after (mV) | Time to 0.1 % (us) |",
              "|---|---|---|---|---|---|---|"]
    for item in rows_of("range_switch"):
        for edge in ("rise", "fall"):
            before, final, _, settle = done[item][edge]
            overshoot = done[item]["overshoot"][edge]
            lines.append(f"| {where(item)} | {item.corner} | RANGE {edge}s | {before:.4f} | {final:.4f} | {overshoot * 1e3:.2f} | {settle * 1e6:.2f} |")

    lines += ["", "## Load steps", "", deck_line("load_step") + f" {LOAD_STEP['i_step'] * 1e3:g} mA sourced and then sunk, each edge "
              f"{LOAD_STEP['t_edge'] * 1e9:g} ns, {LOAD_STEP['t_hold'] * 1e6:g} us apart. The shift is the settled value after the "
              "edge less the value before it. The run at tt on the 1.024 V range is repeated with the time step held to "
              f"{FINE_STEP_S * 1e9:g} ns (`{Run('load_step', 'tt', 0, (), 'fine').name}`) to show that the response does not "
              "depend on the simulator's step.", "", STEP_HEADER, STEP_RULE]
    lines += step_rows(rows_of("load_step"), done, "", 2)

    lines += ["", "## Supply steps", "", deck_line("supply_step") + f" VDD steps from {SUPPLY_STEP['vdd_low']:g} V to "
              f"{SUPPLY_STEP['vdd_high']:g} V in {SUPPLY_STEP['t_edge'] * 1e6:g} us and back, {SUPPLY_STEP['t_hold'] * 1e6:g} us "
              "apart, with RANGE driven from the supply. The corner's models and temperature apply, not its supply.", "",
              STEP_HEADER, STEP_RULE]
    lines += step_rows(rows_of("supply_step"), done, "VDD ", 3)

    lines += ["", "## Supply current by block", "", deck_line("idd_blocks") + " The leaves are wired as in circuits/caduceusref.spice, "
              "each leaf's VDD through its own 0 V source in the bench, at the operating point with no load. bgr_core and curv_rz "
              "have no VDD pin. The leaves add up to the supply current within 0.01 %.", "",
              "| Run | Corner | Range | " + " | ".join(f"{LEAF_CELLS[leaf]} (uA)" for leaf in LEAVES) + " | VDD in all (uA) | VREF (V) |",
              "|---|---|---|" + "---|" * len(LEAVES) + "---|---|"]
    for item in rows_of("idd_blocks"):
        figures = done[item]
        cells = " | ".join(f"{figures[leaf]:.3f}" for leaf in LEAVES)
        lines.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {cells} | {figures['total']:.3f} | {figures['vref_op']:.4f} |")
    if rows_of("idd_blocks"):
        largest = max(abs(done[item]["range_pin"]) for item in rows_of("idd_blocks"))
        drawn = "less than 1 pA" if largest < 1e-6 else f"{largest * 1e3:.3g} nA at most"
        lines += ["", f"The RANGE pin draws {drawn} in these runs."]

    lines += ["", "## RANGE input", "", deck_line("range_input") + f" RANGE held low through start-up, then ramped through 1 kohm "
              f"to VDD in {RANGE_RAMP['t_ramp'] * 1e3:g} ms from {RANGE_RAMP['t_up'] * 1e6:g} us, held, and ramped back from "
              f"{RANGE_RAMP['t_down'] * 1e6:g} us. A threshold is the RANGE level at which the decoded range signal in ref_buffer "
              "(range_on) crosses half the supply. The added current is the largest supply current above that with RANGE held at "
              f"the rail on the same side of the threshold, leaving out the {RANGE_GUARD_S[0] * 1e6:g} us before and the "
              f"{RANGE_GUARD_S[1] * 1e6:g} us after each switch, in which the decoder's edges pass and the buffer charges the load "
              "capacitor to the new range. The largest supply current inside that window is given as the switching peak.", "",
              "| Run | Corner | VDD (V) | Rising threshold (V) | Rising, of VDD | Falling threshold (V) | Falling, of VDD | Hysteresis (mV) | "
              "Largest added current (uA) | Supply current, RANGE low and high (uA) | Switching peak (uA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in rows_of("range_input"):
        figures = done[item]
        vdd = figures["vdd"]
        low, high = figures["rails"]
        lines.append(f"| {where(item)} | {item.corner} | {vdd:g} | {figures['rise']:.3f} | {figures['rise'] / vdd:.3f} | {figures['fall']:.3f} | "
                     f"{figures['fall'] / vdd:.3f} | {(figures['rise'] - figures['fall']) * 1e3:.0f} | "
                     f"{max(figures['rise_added'], figures['fall_added']) * 1e6:.2f} | {low * 1e6:.2f} and {high * 1e6:.2f} | "
                     f"{max(figures['rise_peak'], figures['fall_peak']) * 1e6:.0f} |")

    lines += ["", "## Buffer phase margin against the load capacitor", "", deck_line("bufpm_cload") + " Loop gain by a Tian probe "
              "between VREF and the buffer's inverting input, as in the bufpm bench, no load. The operating point is solved with "
              "100 pF, and each capacitor is set by alter before its two ac runs. The margin is taken where the loop gain first falls "
              "through 0 dB. In the runs with a series resistor the capacitor sits behind it, and VREF, where the loop is closed, "
              f"stays on the buffer's side. The last column is the capacitance above which the margin falls below {MARGIN_FLOOR_DEG:g} deg.", "",
              "| Run | Corner | Range | Series resistor | " + " | ".join(f"{name}F (deg)" for name in CLOADS) + f" | Below {MARGIN_FLOOR_DEG:g} deg above |",
              "|---|---|---|---|" + "---|" * (len(CLOADS) + 1)]
    for item in rows_of("bufpm_cload"):
        figures = done[item]
        series = "none" if figures["series"] < 1 else f"{figures['series']:g} ohm"
        floor = f"{figures['floor_at'] * 1e12:.0f} pF" if figures["floor_at"] is not None else f"none up to {CLOADS[-1]}F"
        lines.append(f"| {where(item)} | {item.corner} | {range_volts(item.range_level)} | {series} | "
                     + " | ".join(f"{value:.1f}" for value in figures["pm"]) + f" | {floor} |")

    lines += ["", "## Run times", "", "| Run | Wall time (s) | Result |", "|---|---|---|"]
    lines += [f"| {where(item)} | {seconds[item]:.0f} | {'failed' if item not in done else 'figures above'} |" for item in results]

    lines += ["", "## Failed and not run", ""]
    if failed:
        lines += [f"- `{item.name}` failed: {cause}" for item, cause in failed]
    lines += [f"- {reason}" for reason in not_run]
    if not failed and not not_run:
        lines.append("Every run of the plan gave its figures.")
    return "\n".join(lines).replace(f"{ROOT}/", "") + "\n"


NOT_RUN = [
    "Output noise density at slow_cold and fast_hot was not run. The sign-off noise rows cover those corners from 1 Hz to 1 kHz.",
    "Start-up waveforms at tt and fast_hot were not run. The sign-off startup row covers all three corners.",
    "The phase margin against the load capacitor was run with no load current, and with no series resistor or 1 kohm only. "
    "The sign-off buffer_pm row covers 0.5 mA either way at 10 pF and 100 pF.",
    "Nothing here runs on the extracted core or under mismatch.",
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", action="append", default=[], help="run only this run (repeatable); the record is printed, not written")
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "datasheet_runs.md")
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2], help="simulations at once")
    arguments = parser.parse_args()

    runs = plan()
    if arguments.only:
        unknown = sorted(set(arguments.only) - {item.name for item in runs})
        if unknown:
            sys.exit(f"no such run: {', '.join(unknown)}")
        runs = [item for item in runs if item.name in arguments.only]

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        outcomes = list(pool.map(execute, runs))
    minutes = (time.monotonic() - began) / 60
    results = dict(zip(runs, outcomes))

    for item, (figures, spent, cause) in results.items():
        print(f"{item.name}: {spent:.0f} s, " + (f"failed: {cause}" if cause else "done"))
    text = record(results, minutes, arguments.workers, NOT_RUN)
    if not arguments.only:
        arguments.out.write_text(text)
    print(text, end="")
    failures = sum(cause is not None for _, _, cause in outcomes)
    if failures:
        sys.exit(f"{failures} of {len(runs)} datasheet runs failed")


if __name__ == "__main__":
    main()
