#!/usr/bin/env python3
"""Runs the long transients of the sign-off benches at their committed time step and at other steps, and records
the figures side by side with each run's time, so that a bench keeps the largest step that gives the same figures."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "step_compare"
CONFIG = "signoff/caduceusref.toml"

# bench, its deck, the transient line with {step} for the maximum step, the figures compared, the places (corner
# and range), and the steps compared, the finest first
CASES = {
    "startup": ("benches/startup.sp", "tran {step} 680u 0 {step}", ["settle_us", "restart_us", "peak_pct", "restart_peak_pct"],
                [("tt", 0), ("tt", 1), ("slow_cold", 0), ("slow_cold", 1)], ["10n", "100n", "200n"]),
    "idd": ("benches/idd.sp", "tran {step} 220u 0 {step}", ["idd_ua"], [("tt", 0)], ["10n", "100n", "200n"]),
    "vce": ("benches/vce.sp", "tran {step} 150u 0 {step}", ["vce_max_v"], [("slow_cold", None)], ["10n", "100n", "200n"]),
    "range_mid": ("benches/range_mid.sp", "tran {step} 220u 0 {step}", ["idd_ua", "error_pct"], [("tt", None)],
                  ["10n", "100n", "200n"]),
    "settle": ("benches/settle_control.inc", "tran {step} 100u 99u {step} uic", ["vref_op_v", "error_pct"],
               [("tt", 0), ("slow_cold", 1)], ["20n", "100n", "200n"]),
}
# the settling transient is judged through the vref bench, whose operating point it seeds
SETTLE_HOST = "benches/vref.sp"


def committed_step(case):
    deck, line = CASES[case][:2]
    pattern = re.escape(line).replace(re.escape("{step}"), r"(\S+)")
    found = re.search(pattern, (ROOT / deck).read_text())
    if not found:
        sys.exit(f"{deck}: no line of the form '{line}'")
    return found.group(1)


def variant(case, step):
    """A copy of the case's deck with its transient at this step, and the bench name that runs it."""
    deck, line = CASES[case][:2]
    text = (ROOT / deck).read_text()
    text = text.replace(line.format(step=committed_step(case)), line.format(step=step))
    tag = step.replace(".", "p")
    if case == "settle":
        include = FOLDER / f"settle_control_{tag}.inc"
        include.write_text(text.replace(".include klu.inc", ".include benches/klu.inc"))
        host = (ROOT / SETTLE_HOST).read_text()
        text = host.replace(".include benches/settle_control.inc", f".include {include.relative_to(ROOT)}")
    path = FOLDER / f"{case}_{tag}.sp"
    path.write_text(text)
    return f"{case}_{tag}", path


def figures(log, names):
    """Every value printed under each name, in order, from an ngspice log."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        found[name] = [float(value) for value in values]
    return found


def run(bench, corner, range_level):
    command = ["signoff", "sim", str((FOLDER / "steps.toml").relative_to(ROOT)), bench, "--corner", corner]
    if range_level is not None:
        command += ["--at", f"range={range_level}"]
    if bench.startswith("settle_"):
        # the host deck, the vref bench, also takes a load current
        command += ["--at", "iload=0"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    logs = sorted((ROOT / "build" / "signoff").glob(f"steps.sim.{bench}/spec/{bench}/{corner}*/run.log"))
    if done.returncode != 0 or not logs:
        return seconds, None, done.stdout[-800:] + done.stderr[-800:]
    return seconds, logs[-1].read_text(), ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--append", action="store_true", help="add the rows to an existing record of the same form")
    arguments = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    cases = arguments.cases.split(",")
    benches = []
    config = [f'include = "{CONFIG}"', ""]
    for case in cases:
        for step in CASES[case][4]:
            name, path = variant(case, step)
            config += ["[[bench]]", f'name = "{name}"', f'deck = "{path.relative_to(ROOT)}"', "minutes = 30", ""]
            for corner, range_level in CASES[case][3]:
                benches.append((case, step, name, corner, range_level))
    (FOLDER / "steps.toml").write_text("\n".join(config))

    # the places of one bench run one after another, because each signoff sim empties that bench's folder
    groups = {}
    for item in benches:
        groups.setdefault(item[2], []).append(item)

    def run_group(items):
        return [(item, run(*item[2:])) for item in items]

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = [result for group in pool.map(run_group, groups.values()) for result in group]

    lines = ["# Time steps of the long transients", "",
             "Made by `make step-compare` (scripts/step_compare.py): each long transient of the sign-off benches run at its "
             "committed maximum step and at coarser ones, on the circuit of the commit that added this file (bgr_core extracted "
             "with capacitance, the other leaves as transistor schematics, mid trim code). A bench keeps the coarsest step whose "
             "figures stay within 0.5 us of settling time and 0.5 % of peak of the finest step's; the time is that of one "
             "single-threaded run while other runs shared the machine.", "",
             "| Bench | Corner | Range | Max step | Figures | Run time (s) |", "|---|---|---|---|---|---|"]
    failed = 0
    for (case, step, name, corner, range_level), (seconds, log, error) in results:
        if log is None:
            failed += 1
            text = "run failed: " + " ".join(error.split())[:200]
        else:
            values = figures(log, CASES[case][2])
            text = ", ".join(f"{key} {' / '.join(f'{v:.5g}' for v in found) or 'missing'}" for key, found in values.items())
            if any(not found for found in values.values()):
                failed += 1
        place = "" if range_level is None else str(range_level)
        lines.append(f"| {case} | {corner} | {place} | {step} | {text} | {seconds:.0f} |")
    if arguments.append:
        rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Bench")]
        kept = [line for line in arguments.out.read_text().splitlines()
                if not any(line.startswith(f"| {case} |") for case in cases)]
        lines = kept + rows
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(f"{failed} runs failed or lost a figure")


if __name__ == "__main__":
    main()
