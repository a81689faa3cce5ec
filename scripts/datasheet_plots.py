#!/usr/bin/env python3
"""Datasheet figures as small PNGs in doc/: the transistor curves from the tables of make datasheet-runs, and VREF over
temperature and the noise density of the model against the transistors from the model bench's tables."""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

import datasheet_runs
from datasheet_runs import CLOADS, MARGIN_FLOOR_DEG, ROOT, SERIES_OHM, run_folder, si_value

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio  # noqa: E402
from caduceusref.spiceio import SpiceDataError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
RANGE_COLOURS = {0: "tab:blue", 1: "tab:red"}
CORNER_COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
MODEL_VREF = "model_vref.txt"
MODEL_NOISE = "model_noise.txt"

# figure size and resolution, which keep every PNG under 100 kB
SIZE_IN = (6.4, 4.0)
DPI = 100
SIZE_LIMIT_BYTES = 100_000
FOOTER_CHARACTERS = 120

# bounds that a table's values must respect, so that a wrong unit is refused rather than drawn
VREF_RANGE_V = (0.5, 2.5)
MARGIN_RANGE_DEG = (-180.0, 180.0)
DENSITY_LIMIT = 1e-3


def range_label(level):
    return f"{1.024 * (1 + level):.3f} V range"


def shown(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


# tables

def read_curve(path, scale, names, low=None, high=None):
    """A wrdata table whose header is exactly names and whose scale is strictly monotonic and covers low to high, in increasing order."""
    header, data = spiceio.read_table(path, scale=scale, columns=len(names) - 1)
    if header != names:
        raise SpiceDataError(f"{shown(path)}: the header names {' '.join(header)}, not {' '.join(names)}")
    if len(data) < 3:
        raise SpiceDataError(f"{shown(path)}: {len(data)} rows, fewer than 3")
    if data[0, 0] > data[-1, 0]:
        data = data[::-1]
    if not np.all(np.diff(data[:, 0]) > 0):
        raise SpiceDataError(f"{shown(path)}: the {scale} column is not strictly monotonic")
    if low is not None and data[0, 0] > low * (1 + 1e-9):
        raise SpiceDataError(f"{shown(path)}: starts at {data[0, 0]:g}, after {low:g}")
    if high is not None and data[-1, 0] < high * (1 - 1e-9):
        raise SpiceDataError(f"{shown(path)}: ends at {data[-1, 0]:g}, before {high:g}")
    return data


def check_density(path, density):
    if np.any(density <= 0) or np.any(density > DENSITY_LIMIT):
        raise SpiceDataError(f"{shown(path)}: a density outside 0 to {DENSITY_LIMIT:g} V/sqrt(Hz)")


def check_vref(path, vref):
    low, high = VREF_RANGE_V
    if np.any(vref < low) or np.any(vref > high):
        raise SpiceDataError(f"{shown(path)}: a VREF outside {low:g} V to {high:g} V")


def psrr_curves():
    curves = {}
    for corner in CORNERS:
        for level in (0, 1):
            path = run_folder("psrr_sweep", corner, level) / "psrr_curve.txt"
            curves[corner, level] = read_curve(path, "frequency", ["frequency", "psrr_db"], 10, 1e6)
    return curves


def noise_curves():
    curves = {}
    for level in (0, 1):
        path = run_folder("noise_density", "tt", level) / "noise_density.txt"
        curves[level] = read_curve(path, "frequency", ["frequency", "onoise_spectrum"], 0.1, 100e3)
        check_density(path, curves[level][:, 1])
    return curves


def startup_curves():
    curves = {}
    for level in (0, 1):
        path = run_folder("startup_wave", "slow_cold", level) / "startup_wave.txt"
        curves[level] = read_curve(path, "time", ["time", "v(vref)", "v(vdd)"])
    return curves


def margin_curves():
    """The phase margin against the load capacitor of each corner, range and series resistor, keyed by (variant, corner, level)."""
    curves = {}
    capacitance = [si_value(name) for name in CLOADS]
    for variant in SERIES_OHM:
        for corner in CORNERS:
            for level in (0, 1):
                folder = run_folder("bufpm_cload", corner, level)
                path = (folder.with_name(f"{folder.name}_{variant}") if variant else folder) / "pm_curve.txt"
                data = read_curve(path, "cload", ["cload", "pm_deg", "crossover_hz"], capacitance[0], capacitance[-1])
                low, high = MARGIN_RANGE_DEG
                if np.any(data[:, 1] < low) or np.any(data[:, 1] > high):
                    raise SpiceDataError(f"{shown(path)}: a margin outside {low:g} to {high:g} deg")
                curves[variant, corner, level] = data
    return curves


def model_vref_tables(folder):
    tables = {}
    for corner in CORNERS:
        path = Path(folder) / corner / MODEL_VREF
        tables[corner] = read_curve(path, "temp", ["temp", "vref_model", "vref_transistors"])
        check_vref(path, tables[corner][:, 1:])
    return tables


def model_noise_table(folder):
    path = Path(folder) / "tt" / MODEL_NOISE
    table = read_curve(path, "frequency", ["frequency", "density_model", "density_model_2v048"])
    check_density(path, table[:, 1:])
    return table


# figures

def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(SIZE_IN[0], SIZE_IN[1] * (1 + 0.4 * (rows - 1))), dpi=DPI,
                                   sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, source):
    """Writes the PNG with its source under the plot, and refuses one over the size limit."""
    lines = textwrap.wrap(source, FOOTER_CHARACTERS)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * len(lines) / (figure.get_figheight() / SIZE_IN[1]), 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT_BYTES:
        Path(path).unlink()
        raise SpiceDataError(f"{shown(path)}: {size} bytes, over {SIZE_LIMIT_BYTES}")
    print(f"{shown(path)}: {size} bytes")


def transistor_source(deck, corners):
    return f"Transistors, schematic: benches/datasheet/{deck}.sp at {corners}, by make datasheet-runs (runs/datasheet_runs.md), drawn by scripts/datasheet_plots.py."


def draw_psrr(curves, out):
    figure, (axis,) = new_figure()
    for (corner, level), data in curves.items():
        axis.semilogx(data[:, 0], data[:, 1], CORNER_STYLES[corner], color=RANGE_COLOURS[level],
                      linewidth=1.6 if corner == "tt" else 1.0, label=f"{range_label(level)}, {corner}")
    axis.set_xlim(10, 1e6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    save(figure, out / "psrr_vs_frequency.png", transistor_source("psrr_sweep", "tt, slow_cold and fast_hot") + " 100 pF on VREF.")


def draw_noise(curves, out, model=None, name="noise_density.png", source=None):
    figure, (axis,) = new_figure()
    for level in sorted(curves):
        data = curves[level]
        axis.loglog(data[:, 0], data[:, 1] * 1e9, color=RANGE_COLOURS[level], label=f"transistors, {range_label(level)}")
        if model is not None:
            axis.loglog(model[:, 0], model[:, 1 + level] * 1e9, "--", color="black", linewidth=1.0,
                        label="model" if level == 0 else None)
    axis.set_xlim(0.1, 100e3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density of VREF (nV/$\\sqrt{Hz}$)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / name, source or transistor_source("noise_density", "tt") + " 100 pF on VREF.")


def draw_startup(curves, out, stop_us=80):
    figure, (axis,) = new_figure()
    for level, data in curves.items():
        time_us = data[:, 0] * 1e6
        shown_part = time_us <= stop_us
        if level == 0:
            axis.plot(time_us[shown_part], data[shown_part, 2], color="0.6", linewidth=1.0, label="VDD")
        axis.plot(time_us[shown_part], data[shown_part, 1], color=RANGE_COLOURS[level], label=f"VREF, {range_label(level)}")
    axis.set_xlim(0, stop_us)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out / "startup.png", transistor_source("startup_wave", "slow_cold") + " 10 us supply ramp, 100 pF on VREF.")


def draw_margin(curves, out):
    variants = list(SERIES_OHM)
    figure, axes = new_figure(rows=len(variants))
    for axis, variant in zip(axes, variants):
        for (name, corner, level), data in curves.items():
            if name != variant:
                continue
            axis.semilogx(data[:, 0] * 1e12, data[:, 1], CORNER_STYLES[corner], color=RANGE_COLOURS[level],
                          linewidth=1.6 if corner == "tt" else 1.0, label=f"{range_label(level)}, {corner}")
        axis.axhline(MARGIN_FLOOR_DEG, color="0.4", linewidth=0.8)
        series = SERIES_OHM[variant]
        axis.set_title("capacitor directly on VREF" if series < 1 else f"capacitor behind {series:g} ohm in series", fontsize=9)
        axis.set_ylabel("Phase margin (deg)")
        axis.set_ylim(0, 90)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    axes[-1].set_xlabel("Load capacitor (pF)")
    axes[-1].set_xlim(si_value(CLOADS[0]) * 1e12, si_value(CLOADS[-1]) * 1e12)
    save(figure, out / "buffer_pm_vs_cload.png", transistor_source("bufpm_cload", "tt, slow_cold and fast_hot") + " No load.")


def draw_vref_temperature(tables, out, label):
    figure, (top, bottom) = new_figure(rows=2)
    for corner, data in tables.items():
        colour = CORNER_COLOURS[corner]
        top.plot(data[:, 0], data[:, 2], "-", color=colour, marker="o", markersize=3, label=f"transistors, {corner}")
        top.plot(data[:, 0], data[:, 1], "--", color=colour, label=f"model, {corner}")
        bottom.plot(data[:, 0], (data[:, 1] - data[:, 2]) * 1e3, "-", color=colour, label=corner)
    top.set_ylabel("VREF (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, ncol=3)
    bottom.set_xlabel("Temperature (C)")
    bottom.set_ylabel("Model less\ntransistors (mV)")
    bottom.legend(fontsize=7, ncol=3)
    bottom.grid(True, alpha=0.3)
    save(figure, out / "vref_vs_temperature.png", f"Model and transistors: {MODEL_VREF} of each corner from {label}, drawn by scripts/datasheet_plots.py.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", choices=["all", "transistors", "model"], default="all")
    parser.add_argument("--model-runs", type=Path, help=f"folder with tt/, slow_cold/ and fast_hot/, each holding {MODEL_VREF}, and tt/{MODEL_NOISE}")
    parser.add_argument("--model-label", default="the model bench", help="the run that wrote the model tables, named under the figures")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if arguments.figures != "transistors" and arguments.model_runs is None:
        parser.error("--model-runs is needed for the model figures (or give --figures transistors)")
    if arguments.model_runs is not None and not arguments.model_runs.is_dir():
        sys.exit(f"error: {arguments.model_runs}: no such folder")

    # every table is read and checked before any figure is drawn, so that a bad input leaves no figure half made
    try:
        noise = noise_curves()
        if arguments.figures in ("all", "transistors"):
            psrr = psrr_curves()
            startup = startup_curves()
            margin = margin_curves()
    except SpiceDataError as error:
        sys.exit(f"error: {error} (make datasheet-runs writes the transistor tables)")
    try:
        if arguments.figures in ("all", "model"):
            vref_tables = model_vref_tables(arguments.model_runs)
            model_noise = model_noise_table(arguments.model_runs)
    except SpiceDataError as error:
        sys.exit(f"error: {error} (the model bench writes the model tables)")

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.figures in ("all", "transistors"):
            draw_psrr(psrr, arguments.out)
            draw_noise(noise, arguments.out)
            draw_startup(startup, arguments.out)
            draw_margin(margin, arguments.out)
        if arguments.figures in ("all", "model"):
            draw_vref_temperature(vref_tables, arguments.out, arguments.model_label)
            draw_noise(noise, arguments.out, model_noise, "noise_density_model.png",
                       f"Model: tt/{MODEL_NOISE} from {arguments.model_label}. "
                       + transistor_source("noise_density", "tt"))
    except SpiceDataError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
