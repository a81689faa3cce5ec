#!/usr/bin/env python3
"""Largest terminal voltages of every sg13_hv MOS and npn13G2 in caduceusref through start-up at 3.6 V, against the kit's ratings."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kit import prepare

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from caduceusref import spiceio  # noqa: E402
from caduceusref.spiceio import SpiceDataError  # noqa: E402

CONFIG = "scripts/crossings.toml"
TOP = ROOT / "circuits" / "caduceusref.spice"
TRIM_PINS = "vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0".split()
CELLS = ["bgr_core", "bgr_loads", "bgr_amp", "bgr_start", "curv_bias", "curv_rz", "ref_buffer", "trim_slope", "trim_level", "trim_ls", "vddd_ok"]

# kit devices and the order of their terminals
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13g2": ("c", "b", "e", "s"),
}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}

# quantities of each device kind, as (name, positive terminal, negative terminal)
QUANTITIES = {
    "mos": [("vgs", "g", "s"), ("vds", "d", "s"), ("vgb", "g", "b")],
    "npn": [("vce", "c", "e"), ("vcb", "c", "b")],
}

# ratings from the SG13G2 Process Specification (rev. 1.2): sections 2.4 HV-NMOS and 2.5 HV-PMOS give
# VGS at most 3.3 V and BVDSS at least 5.3 V, section 3.1 npn13g2 gives BVCEO at least 1.4 V and BVCBO
# at least 3.8 V. The gate-to-bulk voltage stresses the same oxide, so it is held to the VGS maximum.
RATINGS = {
    "vgs": (3.3, "VGS maximum, sections 2.4 and 2.5"),
    "vds": (5.3, "BVDSS minimum, sections 2.4 and 2.5"),
    "vgb": (3.3, "VGS maximum applied to the gate oxide, sections 2.4 and 2.5"),
    "vce": (1.4, "BVCEO minimum, section 3.1"),
    "vcb": (3.8, "BVCBO minimum, section 3.1"),
}

# the start-up must have finished before the device voltages count as those of the running reference
SETTLED_FROM_S = 400e-6
STOP_S = 450e-6
SETTLE_BAND = 1e-3


class NetlistError(Exception):
    """A circuit file that can't be read or flattened."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def kind(self):
        return "npn" if self.model == "npn13g2" else "mos"

    def node(self, terminal):
        return self.nodes[TERMINALS[self.model].index(terminal)]


@dataclass(frozen=True)
class Stress:
    quantity: str
    device: str
    value: float
    time_s: float


# netlist

def _logical_lines(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: line {number} continues nothing")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip().lower(), lines[-1][1])
            continue
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise NetlistError(f"{path}: line {number} is a .include without one file")
            lines += _logical_lines(path.parent / words[1].strip("'\""), seen)
            continue
        lines.append((line.lower(), f"{path.name}: line {number}"))
    return lines


def read_subcircuits(path):
    """The subcircuits of a netlist and its includes, as {name: (ports, [(instance, nets, model)])}."""
    subcircuits = {}
    current = None
    for line, where in _logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance {words[0]} has no model")
            subcircuits[current][1].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, instance, nets):
    """Every kit MOS and bipolar under one instance of cell, with node names as ngspice gives them."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name == "0" or name == "gnd":
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    devices = []
    for name, local, model in instances:
        path = f"{instance}.{name}"
        if model in subcircuits:
            devices += flatten(subcircuits, model, path, [net(n) for n in local])
        elif model in TERMINALS:
            if len(local) != len(TERMINALS[model]):
                raise NetlistError(f"{path}: {len(local)} nodes for the {len(TERMINALS[model])} terminals of {model}")
            devices.append(Device(path, model, tuple(net(n) for n in local)))
        elif model not in PASSIVES:
            raise NetlistError(f"{path}: model {model} is neither a subcircuit nor a known kit device")
    return devices


def reference_devices(top=TOP):
    """The devices of caduceusref as a bench instantiates it: xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref."""
    devices = flatten(read_subcircuits(top), "caduceusref", "xdut", ["vdd", "0", "range", "vref"] + TRIM_PINS)
    if not devices:
        raise NetlistError(f"{top}: caduceusref holds no kit transistors")
    return devices


def top_subcircuit(top=TOP):
    """The top level's own lines, without its includes, for a deck that takes the leaves from sign-off."""
    lines = [line for line in Path(top).read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def nodes_of(devices):
    return sorted({node for device in devices for node in device.nodes if node != "0"})


# measurement

def read_waveforms(path):
    """Node voltages over time from a wrdata table; the names may be written as v(node) or node."""
    names, data = spiceio.read_table(path, scale="time")
    waveforms = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        waveforms[(match[1] if match else name).lower()] = data[:, index]
    return data[:, 0], waveforms


def device_stresses(devices, time_s, waveforms):
    """The largest magnitude of each quantity of each device over the whole run."""
    zero = np.zeros_like(time_s)

    def voltage(node):
        if node == "0":
            return zero
        if node not in waveforms:
            raise SpiceDataError(f"node {node} is missing from the waveforms")
        return waveforms[node]

    stresses = []
    for device in devices:
        for quantity, plus, minus in QUANTITIES[device.kind]:
            # a dummy with its base on its emitter has no open-base breakdown: its VCE is its VCB, held to BVCBO
            if quantity == "vce" and device.node("b") == device.node("e"):
                continue
            difference = np.abs(voltage(device.node(plus)) - voltage(device.node(minus)))
            index = int(np.argmax(difference))
            stresses.append(Stress(quantity, device.name, float(difference[index]), float(time_s[index])))
    return stresses


def worst(stresses, quantity):
    """The stress of the largest value for one quantity; the first device listed wins a tie."""
    chosen = [stress for stress in stresses if stress.quantity == quantity]
    if not chosen:
        raise SpiceDataError(f"no device has a {quantity}")
    return max(chosen, key=lambda stress: stress.value)


def settled_value(time_s, vref):
    """VREF averaged from 400 us to the end, refused if the run ends early or VREF still moves there."""
    if time_s[-1] < STOP_S * 0.999:
        raise SpiceDataError(f"the run ends at {time_s[-1] * 1e6:.1f} us, before {STOP_S * 1e6:.0f} us")
    window = time_s >= SETTLED_FROM_S
    final = float(np.mean(vref[window]))
    spread = float(np.max(np.abs(vref[window] - final)))
    if spread > SETTLE_BAND * abs(final):
        raise SpiceDataError(f"VREF still moves by {spread * 1e3:.2f} mV after {SETTLED_FROM_S * 1e6:.0f} us")
    return final


# bench, run by sign-off as a command for one corner

def deck_text(devices, header, netlist, vdd, range_level, table):
    nodes = " ".join(f"v({node})" for node in nodes_of(devices))
    range_v = range_level * vdd
    return f"""* caduceusref device voltages through start-up from a 10 us supply ramp
.include {header}
.include {netlist}
{top_subcircuit()}
* supply ramp, range pin driven from the same supply so that it never leads VDD
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 pwl(0 0 10u {range_v})
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p
.include {ROOT / 'benches' / 'trim_code.inc'}

.control
option method=gear
.include {ROOT / 'benches' / 'klu.inc'}
save {nodes}
tran 10n {STOP_S * 1e6:g}u 0 10n
set wr_singlescale
set wr_vecnames
wrdata {table} {nodes}
.endc

.end
"""


def ngspice(deck, folder):
    """Runs one deck in batch mode and stops with the log's end when the run fails."""
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    Path(folder, Path(deck).stem + ".log").write_text(log)
    if done.returncode != 0 or "Timestep too small" in log or re.search(r"^Error", log, re.MULTILINE):
        raise SystemExit(f"{Path(deck).name} failed:\n{log[-1500:]}")
    return log


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"{name} is not set; this command runs under signoff sim")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    range_level = int(float(environment("SIGNOFF_RANGE")))
    devices = reference_devices()
    prepare(folder)
    table = folder / "stress_nodes.txt"
    deck = folder / "stress.sp"
    deck.write_text(deck_text(devices, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, range_level, table))
    ngspice(deck, folder)

    time_s, waveforms = read_waveforms(table)
    final = settled_value(time_s, waveforms["vref"])
    target = 1.024 * (1 + range_level)
    if abs(final / target - 1) > 0.02:
        raise SystemExit(f"VREF settled at {final:.4f} V, away from {target:.3f} V, so the start-up failed")
    stresses = device_stresses(devices, time_s, waveforms)
    lines = [f"{stress.quantity} {stress.device} {stress.value:.5f} {stress.time_s:.4e}" for stress in stresses]
    (folder / "stress_devices.txt").write_text("\n".join(lines) + "\n")
    table.unlink()

    print(f"vref_final_v = {final:.6g}")
    for quantity in RATINGS:
        print(f"{quantity}_max_v = {worst(stresses, quantity).value:.6g}")


# record over the corners, from the sign-off runs

def read_device_stresses(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    stresses = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 4 or words[0] not in RATINGS:
            raise SpiceDataError(f"{path}: line {number} is not 'quantity device value time'")
        stresses.append(Stress(words[0], words[1], spiceio.parse_number(words[2], f"{path}: line {number}"),
                               spiceio.parse_number(words[3], f"{path}: line {number}")))
    if not stresses:
        raise SpiceDataError(f"{path}: holds no devices")
    return stresses


def run_folder_label(folder):
    """'tt temp=-20 range=1' from a sign-off run folder name such as tt_range_1_temp_-20_vdd_3.6."""
    words = folder.name.split("_")
    corner = []
    while words and words[0] not in ("range", "temp", "vdd"):
        corner.append(words.pop(0))
    pairs = dict(zip(words[0::2], words[1::2]))
    return "_".join(corner), int(float(pairs["temp"])), int(float(pairs["range"]))


def record(out, output, workers):
    began = time.monotonic()
    command = ["signoff", "sim", CONFIG, "stress", "--corner", "tt,slow_cold,fast_hot", "--at", "vdd=3.6",
               "--at", "temp=-20,85", "--at", "range=0,1", "-j", str(workers), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / "stress.log").write_text(done.stdout + done.stderr)
    minutes = (time.monotonic() - began) / 60

    runs = sorted((Path(out) / "spec" / "stress").glob("*"))
    if len(runs) != 12:
        raise SystemExit(f"expected 12 runs under {out}/spec/stress, found {len(runs)}\n{done.stdout[-2000:]}")
    failures = []
    results = []
    for folder in runs:
        corner, temp, range_level = run_folder_label(folder)
        try:
            results.append((corner, temp, range_level, read_device_stresses(folder / "stress_devices.txt")))
        except SpiceDataError:
            log = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
            causes = [line.strip() for line in log.splitlines() if re.search(r"too small|^error|failed|away", line.strip(), re.IGNORECASE)]
            failures.append(f"{corner}, {temp} C, range {range_level}: {causes[0] if causes else 'no stress_devices.txt and no cause in command.log'}")

    lines = ["# Device voltages at 3.6 V", "",
             "The largest terminal voltage of every sg13_hv MOS and npn13G2 of the whole circuit, taken over a start-up "
             "from a 10 us supply ramp to 3.6 V and the settled state up to 450 us, with 100 pF on VREF and no load. "
             "RANGE follows the supply ramp through 1 kohm. Each run is held only once VREF has settled "
             "within 0.1 % from 400 us on. Magnitudes are given, so a reversed junction counts too. "
             f"Made by `make stress` (scripts/stress.py) on the schematic, 12 runs in {minutes:.0f} minutes, {workers} at a time.", "",
             "The ratings are those of the SG13G2 Process Specification (rev. 1.2). Sections 2.4 (HV-NMOS) and 2.5 "
             "(HV-PMOS) give a VGS of at most 3.3 V and a drain breakdown of at least 5.3 V, and section 3.1 (npn13g2) "
             "a BVCEO of at least 1.4 V and a BVCBO of at least 3.8 V. The gate-to-bulk voltage is held to the VGS "
             "maximum, because it stresses the same oxide. The specification's own limit on the npn13G2 VCE (1.2 V) "
             "is judged by the vce row of the sign-off run.", "",
             "## Worst device of each quantity", "",
             "| Quantity | Rating (V) | Largest (V) | Device | Process corner | Temperature (C) | RANGE | Time (us) | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    everything = [(stress, corner, temp, range_level) for corner, temp, range_level, stresses in results for stress in stresses]
    over = []
    for quantity, (rating, source) in RATINGS.items():
        chosen = [item for item in everything if item[0].quantity == quantity]
        if not chosen:
            continue
        stress, corner, temp, range_level = max(chosen, key=lambda item: item[0].value)
        status = "within" if stress.value <= rating else "over the rating"
        lines.append(f"| {quantity.upper()} | {rating} | {stress.value:.3f} | {stress.device} | {corner} | {temp} | {range_level} | "
                     f"{stress.time_s * 1e6:.1f} | {status} |")
        worst_each = {}
        for item in chosen:
            if item[0].value > rating and (item[0].device not in worst_each or item[0].value > worst_each[item[0].device][0].value):
                worst_each[item[0].device] = item
        over += sorted(worst_each.values(), key=lambda item: -item[0].value)

    lines += ["", "## Largest figures of each run", "",
              "| Process corner | Temperature (C) | RANGE | VGS (V) | VDS (V) | VGB (V) | VCE (V) | VCB (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, temp, range_level, stresses in results:
        figures = " | ".join(f"{worst(stresses, quantity).value:.3f}" for quantity in RATINGS)
        lines.append(f"| {corner} | {temp} | {range_level} | {figures} |")

    lines += ["", "## Devices over a rating", ""]
    if over:
        lines += ["| Device | Quantity | Largest (V) | Rating (V) | Process corner | Temperature (C) | RANGE | Time (us) |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {stress.device} | {stress.quantity.upper()} | {stress.value:.3f} | {RATINGS[stress.quantity][0]} | {corner} | "
                  f"{temp} | {range_level} | {stress.time_s * 1e6:.1f} |" for stress, corner, temp, range_level in over]
    else:
        lines.append("No device exceeds a rating.")
    if failures:
        lines += ["", "## Runs that failed", ""] + [f"- {failure}" for failure in failures]

    text = "\n".join(lines).replace(f"{ROOT}/", "") + "\n"
    Path(output).write_text(text)
    print(text, end="")
    if failures or done.returncode != 0:
        sys.exit(f"{len(failures)} of 12 stress runs failed, see {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="record", choices=["bench", "record"],
                        help="bench runs one corner under signoff sim; record runs them all")
    parser.add_argument("--out", type=Path, default=Path("runs/stress.md"))
    parser.add_argument("--build", type=Path, default=Path("build/stress/signoff"))
    parser.add_argument("--workers", type=int, default=3, choices=[1, 2, 3], help="simulations at once")
    arguments = parser.parse_args()
    try:
        if arguments.mode == "bench":
            bench()
        else:
            record(ROOT / arguments.build, ROOT / arguments.out, arguments.workers)
    except (SpiceDataError, NetlistError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
