#!/usr/bin/env python3
"""The project's benches at crossings of the specification's ranges, the saturation margin of every analog
sg13_hv device there, and start-up under mismatch, through signoff sim on scripts/crossings.toml."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import stress
from stress import ROOT, CONFIG

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio  # noqa: E402
from caduceusref.spiceio import SpiceDataError  # noqa: E402

LIMITS = ROOT / "signoff" / "caduceusref.limits.toml"
WORKERS = 3

# bench, the parameters of its one run at each crossing, and the figures that the table shows
BENCHES = [
    ("startup", {"range": ["0", "1"]}, ["settle_us", "restart_us", "idle_na", "first_final_v", "second_final_v"]),
    ("tc", {"range": ["0"]}, ["tc_ppm"]),
    ("corepm", {}, ["pm_deg"]),
    ("noise", {"range": ["0"]}, ["vn_uv"]),
    ("psrr", {"range": ["0", "1"]}, ["psrr_db"]),
    ("bufpm", {"range": ["0"], "cload": ["100p"], "iload": ["0", "0.5m"]}, ["pm_deg", "peaking"]),
    ("vref", {"range": ["0"], "iload": ["0"]}, ["error_pct"]),
    ("margin", {}, ["margin_worst_v"]),
]

# rows of one crossing in the record, operating point first; the runs go longest first
TABLE_ORDER = ["vref", "tc", "noise", "psrr", "bufpm", "corepm", "margin", "startup"]

# every one of these starts from an operating point that must be the state that a start-up reaches
OPERATING_POINT_BENCHES = {"vref", "tc", "noise", "psrr", "bufpm", "corepm", "margin"}

# agreement asked of two VREF readings of one settled state, the start-up row's band
SETTLE_BAND = 1e-3

# devices left out of the saturation margin, each with its reason
NOT_ANALOG = [
    (r"\.xstart\.xmp_sense$", "run detector, pulled to the supply once the core runs"),
    (r"\.xm[np]_inv_[ab]$", "logic inverter of bgr_start or ref_buffer"),
    (r"\.xbuffer\.xm[np]_sel_\w+$", "RANGE switch, carries no dc current"),
    (r"\.xbuffer\.xm[np]_schmitt_\w+$", "RANGE Schmitt trigger, logic"),
]

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * SI.get(match[2] or "", 1.0)


# limits

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    at: dict = field(default_factory=dict)

    def applies(self, parameters):
        for key, values in self.at.items():
            if key in parameters:
                values = values if isinstance(values, list) else [values]
                if not any(math.isclose(si_value(value), si_value(parameters[key]), abs_tol=1e-15) for value in values):
                    return False
        return True

    def judge(self, value):
        if not math.isfinite(value):
            return f"{self.figure} is not a number"
        if self.low is not None and value < self.low:
            return f"{self.figure} {value:.4g} below {self.low:g}"
        if self.high is not None and value > self.high:
            return f"{self.figure} {value:.4g} above {self.high:g}"
        return None


def read_rows(path=LIMITS, own=ROOT / "signoff" / "caduceusref.toml"):
    """The locked rows that hold at every corner, and the configuration's own rows that name no corners.

    Rows kept to the typical corner do not apply at a crossing, nor do the configuration's rows for one crossing."""
    rows = []
    for source, every_corner_only in ((path, False), (own, True)):
        try:
            limits = tomllib.loads(Path(source).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SystemExit(f"{source}: can't be read ({error})")
        for spec in limits.get("spec", []):
            if spec.get("corners") is not None and (every_corner_only or spec["corners"] == ["tt"]):
                continue
            bench, figure = spec["figure"].split(".", 1)
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("stretch", False),
                            spec.get("at", {})))
    if not rows:
        raise SystemExit(f"{path}: holds no rows")
    return rows


def crossing_corners(path=ROOT / CONFIG):
    """The corners that scripts/crossings.toml adds to the locked ones, in its order."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{path}: holds no corners")
    return corners


def describe(corner):
    passives = f"res {corner.get('res', 'typ')}, hbt {corner.get('hbt', 'typ')}"
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives}"


# run folders

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MESSAGE = re.compile(r"away from|no figure printed|not settled|failed|error", re.IGNORECASE)


def read_figures(path):
    """Every 'name = number' line of a run log, in order, and the lines that explain a missing figure."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    figures, messages = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            # a garbled figure is kept as NaN, so that it is judged and refused rather than taken as printed
            try:
                value = spiceio.parse_number(match[2], str(path))
            except SpiceDataError:
                value = math.nan
            figures.setdefault(match[1], []).append(value)
        elif MESSAGE.search(line) and not line.lstrip().startswith(("*", "Note")):
            messages.append(line.strip())
    return figures, messages


def parameters_of(folder_name, corner):
    """{'range': '1', 'cload': '100p'} from a run folder name such as CORNER_cload_100p_iload_0.0_range_1.0."""
    rest = folder_name[len(corner):].strip("_")
    words = rest.split("_") if rest else []
    keys = {"range", "cload", "iload", "temp", "vdd", "sample"}
    parameters = {}
    while words:
        key = words.pop(0)
        if key not in keys or not words:
            raise SpiceDataError(f"run folder {folder_name} is not CORNER followed by name and value pairs")
        parameters[key] = words.pop(0)
    return parameters


# the first cause that a log gives for a missing figure, in this order
CAUSES = ["could not be simulated", "away from", "timestep too small"]


def first_cause(messages):
    for cause in CAUSES:
        for message in messages:
            if cause in message:
                return message.removeprefix("Error: ")
    return messages[-1] if messages else None


@dataclass
class Result:
    corner: str
    bench: str
    parameters: dict
    figures: dict
    failures: list
    notes: list = field(default_factory=list)
    margin: tuple = None

    @property
    def vref_op(self):
        values = self.figures.get("vref_op_v")
        return values[0] if values else None


def span_minutes(folder):
    """Minutes from the first file written under a build folder to the last, for runs tabulated again."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    return (max(times) - min(times)) / 60 if times else 0.0


def signoff_sim(bench, corner, parameters, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for key, values in parameters.items():
        command += ["--at", f"{key}={','.join(values)}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "signoff.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done


def collect(bench, corner, out, figure_names, rows, done):
    """One Result for each run folder of a bench at one corner."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if not folders:
        said = (done.stdout + done.stderr) if done is not None else "not simulated in this call"
        cause = [line for line in said.splitlines() if line.strip()][-1:] or ["no output"]
        return [Result(corner, bench, {}, {}, [f"no run folder: {cause[0]}"])]
    results = []
    for folder in folders:
        parameters = parameters_of(folder.name, corner)
        logs = [folder / name for name in ("run.log", "command.log", "post.log", "margin.log") if (folder / name).is_file()]
        if not logs:
            results.append(Result(corner, bench, parameters, {}, [f"{folder.relative_to(ROOT)} holds no log"]))
            continue
        figures, messages = {}, []
        for log in logs:
            found, said = read_figures(log)
            for name, values in found.items():
                figures.setdefault(name, []).extend(values)
            messages += said
        failures = []
        where = logs[0].relative_to(ROOT) if logs[0].is_relative_to(ROOT) else logs[0]
        for name in figure_names:
            if name not in figures:
                failures.append(f"no {name} printed ({first_cause(messages) or f'see {where}'})")
            elif not all(math.isfinite(value) for value in figures[name]):
                failures.append(f"{name} printed as something that is not a number ({where})")
        if not failures:
            failures += [message for message in messages if "away from" in message]
        result = Result(corner, bench, parameters, figures, failures)
        for row in rows:
            if row.bench != bench or row.figure not in figures or not row.applies(parameters):
                continue
            for value in figures[row.figure]:
                verdict = row.judge(value)
                if verdict and row.stretch:
                    result.notes.append(f"stretch {row.name}: {verdict}")
                elif verdict:
                    result.failures.append(f"{row.name}: {verdict}")
        if bench == "margin" and not failures:
            try:
                result.margin = read_margins(folder / "margin_devices.txt")[0]
            except SpiceDataError as error:
                result.failures.append(str(error))
            else:
                device, vds, vdsat, margin = result.margin
                if margin < 0:
                    result.failures.append(f"{device} in triode, vds {vds:.3f} V against vdsat {vdsat:.3f} V")
        results.append(result)
    return results


def state_key(result):
    """A settled state is the crossing's on one range at one temperature, which a row's at may set."""
    return result.corner, si_value(result.parameters.get("range", "0")), result.parameters.get("temp")


def prove_states(results):
    """Holds every operating point against the settled start-up at its crossing, range and temperature."""
    settled = {}
    for result in results:
        if result.bench != "startup":
            continue
        level = si_value(result.parameters.get("range", "0"))
        first, second = (result.figures.get(name, [None])[0] for name in ("first_final_v", "second_final_v"))
        if first is None or second is None:
            continue
        if abs(first - second) > SETTLE_BAND * abs(second):
            result.failures.append(f"VREF at 399 us ({first:.5f} V) and at 680 us ({second:.5f} V) differ by more than 0.1 %, so the start had not settled")
            continue
        target = 1.024 * (1 + level)
        if abs(second / target - 1) < 0.02:
            settled[state_key(result)] = second

    for result in results:
        reference = settled.get(state_key(result))
        if result.bench == "startup":
            operating = [other.vref_op for other in results if other.bench in OPERATING_POINT_BENCHES
                         and state_key(other) == state_key(result) and other.vref_op is not None]
            if reference is not None and operating:
                furthest = max(operating, key=lambda value: abs(value - reference))
                if abs(furthest - reference) > SETTLE_BAND * reference:
                    result.failures.append(f"settled VREF {reference:.5f} V is not the operating point {furthest:.5f} V")
            continue
        if result.bench not in OPERATING_POINT_BENCHES or result.vref_op is None:
            continue
        if reference is None:
            result.failures.append("no settled start-up at this crossing and range, so the operating point is not shown to be the true state")
        elif abs(result.vref_op - reference) > SETTLE_BAND * reference:
            result.failures.append(f"operating point VREF {result.vref_op:.5f} V is not the settled start-up's {reference:.5f} V")


def figures_text(result, names):
    parts = []
    for name in names:
        for value in result.figures.get(name, []):
            parts.append(f"{name} {value:.4g}")
    if result.margin:
        device, vds, vdsat, margin = result.margin
        parts = [f"{device.removeprefix('xdut.')}: vds {vds:.3f}, vdsat {vdsat:.3f}, margin {margin:.3f} V"]
    return ", ".join(parts)


def crossings(out, output, only, workers, simulate):
    rows = read_rows()
    corners = [corner for corner in crossing_corners() if not only or corner["name"] in only]
    if not corners:
        raise SystemExit(f"no crossing named {', '.join(only)} in {CONFIG}")
    jobs = [(corner["name"], bench, parameters, names) for bench, parameters, names in BENCHES for corner in corners]
    began = time.monotonic()

    def job(item):
        corner, bench, parameters, names = item
        folder = Path(out) / corner / bench
        done = signoff_sim(bench, corner, parameters, folder) if simulate else None
        return collect(bench, corner, folder, names, rows, done)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(job, jobs))
    minutes = (time.monotonic() - began) / 60 if simulate else span_minutes(out)
    results = [result for found in outcomes for result in found]
    prove_states(results)

    names = {bench: figure_names for bench, _, figure_names in BENCHES}
    order = {bench: index for index, bench in enumerate(TABLE_ORDER)}
    corner_order = {corner["name"]: index for index, corner in enumerate(corners)}
    results.sort(key=lambda result: (corner_order[result.corner], order[result.bench], sorted(result.parameters.items())))
    described = {corner["name"]: describe(corner) for corner in corners}

    failed = sum(1 for result in results if result.failures)
    lines = ["# Crossings of the specification's ranges", "",
             "Each bench of the sign-off run, run once at each crossing of process, supply, temperature and the passive and "
             "bipolar corners that the specification's ranges allow, on the schematic of the whole circuit. The blocks are "
             "covered as the sign-off benches cover them: bgr_core, bgr_loads and bgr_amp by vref, tc and the core loop of "
             "corepm, curv_bias by corepm's curvature loop, bgr_start by startup, and ref_buffer by bufpm (100 pF, no load and 0.5 mA sourced, its phase margin and output impedance) "
             "and psrr. The figures are judged against the locked rows that hold at every corner and the sign-off "
             "configuration's own rows that name no corners, and a stretch row is noted but fails nothing.", "",
             "Every bench that starts from an operating point must reach the state that a start-up reaches. Its VREF is held "
             "within 0.1 % of the start-up bench's VREF at 680 us on the same range and at the same temperature, and that value must agree within 0.1 % "
             "with the start-up's own reading at 399 us. The margin row gives the sg13_hv device closest to triode at the "
             "operating point (vds less the model's vdss), and fails below zero. Logic inverters, the RANGE switches and the "
             "start-up's run detector are left out of it.", "",
             f"Made by `make crossings` (scripts/crossings.py on scripts/crossings.toml), {len(jobs)} sign-off calls "
             f"over {minutes:.0f} minutes, at most three simulations at a time. {failed} of {len(results)} rows fail.", "",
             "| Crossing | Process, supply, temperature and passives | Rows met | Rows failed |",
             "|---|---|---|---|"]
    for corner in corners:
        mine = [result for result in results if result.corner == corner["name"]]
        bad = [result for result in mine if result.failures]
        lines.append(f"| {corner['name']} | {described[corner['name']]} | {len(mine) - len(bad)} | {len(bad)} |")
    lines += ["", "| Crossing | Bench | Conditions | Figures | VREF at the operating point (V) | Status |",
              "|---|---|---|---|---|---|"]
    for result in results:
        conditions = ", ".join(f"{key} {value}" for key, value in sorted(result.parameters.items())) or "as the bench sets"
        operating = f"{result.vref_op:.5f}" if result.vref_op is not None else ""
        status = "failed: " + "; ".join(result.failures) if result.failures else "met"
        if result.notes:
            status += " (" + "; ".join(result.notes) + ")"
        lines.append(f"| {result.corner} | {result.bench} | {conditions} | "
                     f"{figures_text(result, names[result.bench])} | {operating} | {status} |")

    text = "\n".join(lines).replace(f"{ROOT}/", "") + "\n"
    Path(output).write_text(text)
    print(text, end="")
    if failed:
        sys.exit(f"{failed} of {len(results)} crossing rows failed, see {output}")


# saturation margin, run by sign-off as a command for one corner

def analog_devices(devices):
    """The sg13_hv devices whose margin counts; each pattern of NOT_ANALOG must still name a device."""
    for pattern, _ in NOT_ANALOG:
        if not any(re.search(pattern, device.name) for device in devices):
            raise stress.NetlistError(f"no device matches the exclusion {pattern}, so the list is out of date")
    return [device for device in devices if device.kind == "mos" and not any(re.search(pattern, device.name) for pattern, _ in NOT_ANALOG)]


def probe(device, quantity):
    return f"@n.{device.name}.n{device.model}[{quantity}]"


def margins(devices, values):
    """(device, |vds|, vdss, margin) for each device, the smallest margin first."""
    found = dict(values)
    rows = []
    for device in devices:
        try:
            vds, vdss = abs(found[probe(device, "vds")]), found[probe(device, "vdss")]
        except KeyError as error:
            raise SpiceDataError(f"{error.args[0]} is missing from the operating point") from None
        if math.isnan(vds) or math.isnan(vdss):
            raise SpiceDataError(f"{device.name} has no operating point")
        rows.append((device.name, vds, vdss, vds - vdss))
    if not rows:
        raise SpiceDataError("no device to hold")
    return sorted(rows, key=lambda row: row[3])


def read_margins(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 4:
            raise SpiceDataError(f"{path}: line {number} is not 'device vds vdss margin'")
        rows.append((words[0], *(spiceio.parse_number(word, f"{path}: line {number}") for word in words[1:])))
    if not rows:
        raise SpiceDataError(f"{path}: holds no devices")
    return sorted(rows, key=lambda row: row[3])


def margin_bench():
    folder = Path(stress.environment("SIGNOFF_DIR"))
    devices = analog_devices(stress.reference_devices())
    stress.prepare(folder)
    values = folder / "margin_op.txt"
    probes = "\n".join(f"print {probe(device, 'vds')} {probe(device, 'vdss')} >> {values.name}" for device in devices)
    deck = folder / "margin.sp"
    deck.write_text(f"""* caduceusref saturation margin of every analog sg13_hv device at the operating point
.include {stress.environment('SIGNOFF_HEADER')}
.include {stress.environment('SIGNOFF_NETLIST')}
{stress.top_subcircuit()}
vsupply vdd_src 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
rsupply vdd_src vdd 1
vrange range_src 0 0
rrange range_src range 1k

xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
cload vref 0 100p
.include {ROOT}/benches/trim_code.inc

.include {ROOT}/benches/settle.inc

.csparam target_v=1.024

.control
.include {ROOT}/benches/settle_control.inc
save v(vref)
.include {ROOT}/benches/op_check.inc
{probes}
.endc

.end
""")
    values.unlink(missing_ok=True)
    log = stress.ngspice(deck, folder)
    for line in log.splitlines():
        if line.startswith("vref_op_v"):
            print(line)
    if "no figure printed" in log:
        raise SystemExit("operating point away from the target, no margin printed")
    rows = margins(devices, spiceio.read_values(values))
    (folder / "margin_devices.txt").write_text("".join(f"{name} {vds:.5f} {vdss:.5f} {margin:.5f}\n" for name, vds, vdss, margin in rows))
    print(f"margin_worst_v = {rows[0][3]:.6g}")


# start-up under mismatch

def mismatch(out, output, simulate, workers):
    rows = [row for row in read_rows() if row.bench == "startup"]
    spec = next(spec for spec in tomllib.loads((ROOT / CONFIG).read_text())["spec"] if spec["name"] == "startup_mismatch")
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    corners = {corner["name"]: corner for corner in crossing_corners() + locked}
    began = time.monotonic()
    if simulate:
        command = ["signoff", "sim", CONFIG, "startup", "--corner", ",".join(spec["corners"]), "--samples", str(spec["samples"]),
                   "--at", "range=0", "-j", str(workers), "--out", str(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        (Path(out).parent / "signoff.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    minutes = (time.monotonic() - began) / 60 if simulate else span_minutes(out)

    table = []
    failed = 0
    counts = {}
    for corner in spec["corners"]:
        folders = sorted((Path(out) / "spec" / "startup").glob(f"{corner}_range_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]) if "_sample_" in path.name else 0)
        samples = [folder for folder in folders if "_sample_" in folder.name]
        if len(samples) != spec["samples"]:
            raise SystemExit(f"{corner}: {len(samples)} sample runs under {out}, not {spec['samples']}")
        counts[corner] = 0
        for folder in folders:
            sample = folder.name.rsplit("_", 1)[1] if "_sample_" in folder.name else "nominal"
            if "_temp_" in folder.name:
                sample += f" at {folder.name.split('_temp_')[1].split('_')[0]} C"
            cells, failures = mismatch_row(folder, rows)
            table.append(f"| {corner} | {sample} | " + " | ".join(cells) + " | " + ("failed: " + "; ".join(failures) if failures else "met") + " |")
            if "_sample_" in folder.name:
                counts[corner] += not failures
                failed += bool(failures)

    summary = ", and ".join(f"{passed} of {spec['samples']} samples start and settle in time at {corner} ({describe(corners[corner])})"
                            for corner, passed in counts.items())
    lines = ["# Start-up under mismatch", "",
             f"The start-up bench of the sign-off run with the kit's mismatch models, {spec['samples']} fixed seeds at each of "
             "the two slowest corners, 1.024 V range, on the schematic of the whole circuit. Each sample is a 10 us supply "
             "ramp, then VCORE held at 0 V and d2 at VDD from 400 us to 410 us and released. The bench reads the first "
             "start's settling against its VREF at 399 us and the restart's against the same value, so a sample also "
             "fails when VREF at 399 us and at 680 us differ by more than the 0.1 % band. The nominal runs without "
             "mismatch are listed first. The limits are the locked startup and startup_idle rows and the configuration's startup_zero_state row.", "",
             summary[0].upper() + summary[1:] + ".", "",
             f"Made by `make startup-mismatch` (scripts/crossings.py mismatch), {len(table)} runs over {minutes:.0f} minutes, "
             "at most three at a time.", "",
             "| Corner | Sample | Seed | First start (us) | Restart (us) | VREF at 399 us (V) | VREF at 680 us (V) | Idle (nA) | Status |",
             "|---|---|---|---|---|---|---|---|---|"] + table
    text = "\n".join(lines).replace(f"{ROOT}/", "") + "\n"
    Path(output).write_text(text)
    print(text, end="")
    if failed:
        sys.exit(f"{failed} mismatch samples failed, see {output}")


def mismatch_row(folder, rows):
    """The cells and the failures of one run of the start-up bench."""
    seed = re.search(r"seed=(\d+)", (folder / "run.sp").read_text()) if (folder / "run.sp").is_file() else None
    if "_sample_" not in folder.name:
        seed = None
    try:
        figures, messages = read_figures(folder / "run.log")
    except SpiceDataError as error:
        return [seed[1] if seed else "none", "", "", "", "", ""], [str(error)]

    # the bench prints a settle time only for a start that ends near its target, and a restart time only for a
    # restart that comes back to VREF before the hold
    first_settle = figures.get("settle_us", [None])[0]
    restart = figures.get("restart_us", [None])[0]
    first, second = (figures.get(name, [None])[0] for name in ("first_final_v", "second_final_v"))
    idle = figures.get("idle_na", [None])[0]

    failures = [message for message in messages if "away from" in message]
    if first is None or second is None or idle is None:
        failures.append("the run stopped before its measurements")
    elif not all(math.isfinite(value) for value in (first, second, idle, first_settle or 0.0, restart or 0.0)):
        failures.append("a figure of the run is not a number")
    elif abs(first - second) > SETTLE_BAND * abs(second):
        failures.append("VREF at 399 us and at 680 us differ by more than 0.1 %")
    for row in rows:
        values = {"settle_us": [first_settle] if first_settle is not None else [],
                  "restart_us": [restart] if restart is not None else [],
                  "idle_na": [idle] if idle is not None else []}[row.figure]
        failures += [f"{row.name}: {verdict}" for verdict in map(row.judge, values) if verdict]

    def number(value, digits):
        return "" if value is None else f"{value:.{digits}f}"

    cells = [seed[1] if seed else "none", number(first_settle, 1), number(restart, 1), number(first, 5), number(second, 5), number(idle, 1)]
    return cells, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="crossings", choices=["crossings", "margin", "mismatch"],
                        help="margin runs under signoff sim for one corner")
    parser.add_argument("--out", type=Path, help="the record in runs/")
    parser.add_argument("--build", type=Path, help="folder of the sign-off runs")
    parser.add_argument("--no-simulate", action="store_true", help="tabulate the runs already in the build folder")
    parser.add_argument("--corner", action="append", default=[], help="crossings: this crossing only, repeatable")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=[1, 2, 3], help="simulations at once")
    arguments = parser.parse_args()
    try:
        if arguments.mode == "margin":
            margin_bench()
        elif arguments.mode == "mismatch":
            mismatch(ROOT / (arguments.build or "build/startup_mismatch/signoff"), ROOT / (arguments.out or "runs/startup_mismatch.md"),
                     not arguments.no_simulate, arguments.workers)
        else:
            crossings(ROOT / (arguments.build or "build/crossings"), ROOT / (arguments.out or "runs/crossings.md"), arguments.corner,
                      arguments.workers, not arguments.no_simulate)
    except (SpiceDataError, stress.NetlistError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
