#!/usr/bin/env python3
"""Start-up of the whole circuit from a 10 us supply ramp at crossings of the specification's ranges, recorded in runs/."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit import ROOT, header, prepare, run

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio  # noqa: E402

# process, vdd, temp, passives and bipolars
CROSSINGS = [
    ("ff", 2.7, -20, "typ"),
    ("ff", 3.6, -20, "bcs"),
    ("ss", 2.7, 85, "wcs"),
    ("ss", 3.6, -20, "wcs"),
    ("tt", 3.3, -20, "typ"),
]
STOP_US = 200


def start(folder, crossing, level):
    process, vdd, temp, passives = crossing
    tag = f"{process}_{vdd}_{temp}_{passives}_{level}"
    table = folder / f"{tag}.txt"
    path = folder / f"{tag}.sp"
    path.write_text(f"""* start-up at {tag}
{header(process, vdd, temp, passives)}.include {ROOT}/circuits/caduceusref.spice
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vrange range_src 0 {level * vdd}
rrange range_src range 1k
xdut vdd 0 range vref caduceusref
cload vref 0 100p
.control
save v(vref)
tran 10n {STOP_US}u 0 10n
set wr_singlescale
set wr_vecnames
wrdata {table} v(vref)
.endc
.end
""")
    try:
        run(path, folder)
    except RuntimeError as error:
        return None, str(error).splitlines()[0]
    names, rows = spiceio.read_table(table, scale="time", columns=1)
    time, vref = rows[:, 0], rows[:, 1]
    final = vref[-1]
    target = 1.024 * (1 + level)
    if abs(final / target - 1) > 0.02:
        return None, f"ended at {final:.4f} V"
    outside = abs(vref - final) > 1e-3 * final
    settle = time[outside][-1] if outside.any() else 0.0
    return (settle * 1e6, final), None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    jobs = [(crossing, level) for crossing in CROSSINGS for level in (0, 1)]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        prepare(folder)
        with ThreadPoolExecutor(max_workers=4) as pool:
            results = list(pool.map(lambda job: start(folder, *job), jobs))
    lines = ["# Start-up at crossings of the ranges", "",
             f"Made by `make startup-crossings` (scripts/startup_crossings.py) on the schematic of the whole circuit: a 10 us supply ramp, 100 pF and no load, settle time to 0.1 % of the value at {STOP_US} us. These runs are outside CI.", "",
             "| Process | VDD (V) | Temperature (C) | Passives and bipolars | Range (V) | Settle (us) | VREF at the end (V) |",
             "|---|---|---|---|---|---|---|"]
    failed = False
    for (crossing, level), (result, error) in zip(jobs, results):
        process, vdd, temp, passives = crossing
        cells = f"| {process} | {vdd} | {temp} | {passives} | {1.024 * (1 + level):.3f} |"
        if result is None:
            failed = True
            lines.append(f"{cells} failed: {error} | |")
        else:
            lines.append(f"{cells} {result[0]:.1f} | {result[1]:.4f} |")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
