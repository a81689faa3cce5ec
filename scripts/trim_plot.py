#!/usr/bin/env python3
"""Draws doc/vref_trim.png: VREF against temperature at the three locked corners before trim (the tc bench, mid
codes) and after the two-temperature trim (the trim bench), from the run folders of a `signoff run` of
signoff/caduceusref.toml."""

import argparse
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from caduceusref import spiceio, tc  # noqa: E402
from caduceusref.spiceio import SpiceDataError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def corner_folder(bench_folder, corner):
    """The one run folder of a bench at a corner, whatever its conditions add to the name."""
    found = [path for path in bench_folder.glob(f"{corner}*") if path.is_dir()]
    if len(found) != 1:
        raise SpiceDataError(f"{bench_folder}: {len(found)} run folders at {corner}, not one")
    return found[0]


def untrimmed(folder):
    single = folder / tc.FILE_NAME
    return tc.read_sweep(single) if single.is_file() else tc.read_legs(folder)


def trimmed(folder):
    """The trim bench's sweep at the two-temperature codes: one leg from a corner at an end of the range, two from
    one inside it."""
    legs = [folder / f"sweep_two_temp_{leg}.txt" for leg in ("down", "up")]
    found = [tc.read_sweep(path) for path in legs if path.is_file()]
    if not found:
        raise SpiceDataError(f"{folder}: no sweep of the two-temperature codes")
    return tc.join_legs(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "caduceusref" / "spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--label", required=True, help="the run named in the figure's title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "vref_trim.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=False)
    for corner in CORNERS:
        before = untrimmed(corner_folder(arguments.runs / "tc", corner))
        after = trimmed(corner_folder(arguments.runs / "trim", corner))
        for axis, (temperature, vref), title in ((axes[0], before, "mid codes"), (axes[1], after, "two-temperature trim")):
            axis.plot(temperature, (vref / 1.024 - 1) * 1e6, label=f"{corner}, {tc.box_tc(temperature, vref).tc_ppm:.1f} ppm/C")
            axis.set_title(title)
    for axis in axes:
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("VREF against 1.024 V (ppm)")
    title = f"VREF before and after trim, 1.024 V range ({arguments.label})"
    figure.suptitle("\n".join(textwrap.wrap(title, 110)), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except SpiceDataError as error:
        sys.exit(f"error: {error}")
