#!/usr/bin/env python3
"""Runs the production trim bench on fixed-seed mismatch samples at tt and slow_cold and at the four passives
crossings, on the transistors with the core extracted, and records every figure, failures too."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["one_temp_slope_code", "one_temp_error_pct", "one_temp_tc_ppm", "two_temp_slope_code", "two_temp_level_code",
           "two_temp_error_pct", "two_temp_tc_ppm", "zero_slope_margin_codes"]
# limits of the project's own trim rows, for the record's verdict column
LIMITS = {"one_temp_error_pct": (-0.05, 0.05), "two_temp_error_pct": (-0.05, 0.05), "one_temp_tc_ppm": (None, 18.0),
          "two_temp_tc_ppm": (None, 2.5), "zero_slope_margin_codes": (0.0, None)}
# configuration, corner and sample count of each run; the crossings have no mismatch
RUNS = [("signoff/caduceusref.toml", "tt", 10), ("signoff/caduceusref.toml", "slow_cold", 10)] + [
    ("scripts/crossings.toml", corner, 0)
    for corner in ("tt_res_bcs_hbt_wcs", "tt_res_wcs_hbt_bcs", "ss_res_bcs_hbt_wcs", "ss_res_wcs_hbt_bcs")]


def run(config, corner, samples, folder, run_them=True):
    """The figures of every sample of one corner, by the run folder that signoff gave the sample."""
    command = ["signoff", "sim", config, "trim", "--corner", corner, "-j", "1", "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True) if run_them else None
    found = {}
    for log in sorted((folder / "spec" / "trim").glob("*/command.log")):
        text = log.read_text()
        values = {}
        for name in FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            values[name] = float(match.group(1)) if match else None
        if all(value is None for value in values.values()):
            values["why"] = failure(log.parent)
        found[log.parent.name] = values
    return done, found


def failure(folder):
    """The first line of a failed run's logs that says why it stopped."""
    for name in ("trim.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text().splitlines():
                if re.search(r"timestep too small|error", line, re.IGNORECASE):
                    return " ".join(line.split())[:160]
    return "no figure and no error in its logs"


def verdict(name, value):
    low, high = LIMITS.get(name, (None, None))
    if value is None or not np.isfinite(value):
        return "missing"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--record-only", action="store_true", help="write the record from the run folders already made")
    arguments = parser.parse_args()

    def one(item):
        config, corner, samples = item
        folder = ROOT / "build" / "trim_samples" / corner
        return item, run(config, corner, samples, folder, not arguments.record_only)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, RUNS))

    lines = ["# Trim on mismatch samples and at the passives crossings", "",
             "Made by `make trim-samples` (scripts/trim_samples.py): the trim bench (caduceusref/trim_bench.py) on the "
             "whole circuit, bgr_core extracted with capacitance, ten fixed-seed mismatch samples at tt and at slow_cold "
             "and one run at each passives crossing of scripts/crossings.toml. Each cell gives the figure and, for a figure "
             "that a trim row holds, whether it meets that row's limit.", "",
             "| Corner | Sample | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 2) + "|"]
    for (config, corner, samples), (done, found) in results:
        if not found:
            said = "" if done is None else " ".join((done.stdout + done.stderr).split())[-300:]
            lines.append(f"| {corner} | all | run failed: {said} |")
            continue
        for where, values in found.items():
            if "why" in values:
                lines.append(f"| {corner} | {where} | run failed: {values['why']} |")
                continue
            cells = []
            for name in FIGURES:
                value = values[name]
                if value is None:
                    cells.append("missing")
                elif name in LIMITS:
                    cells.append(f"{value:.4g} ({verdict(name, value)})")
                else:
                    cells.append(f"{value:.4g}")
            lines.append(f"| {corner} | {where} | " + " | ".join(cells) + " |")
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
