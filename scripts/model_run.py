#!/usr/bin/env python3
"""Runs the model bench outside sign-off: one corner, or a record of the locked corners on the schematic core,
on the drawn core extracted with capacitance as sign-off takes it (make extracted), and on a copy of the project
with a planted fault, or the model's own trimmed population at the locked corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import CORNERS, ROOT, header, prepare  # noqa: E402

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio  # noqa: E402

LEAVES = ["bgr_core", "bgr_loads", "bgr_amp", "bgr_start", "curv_bias", "curv_rz", "ref_buffer", "trim_slope", "trim_level",
          "trim_ls", "vddd_ok"]
LOCKED = ["tt", "slow_cold", "fast_hot"]
NOISE_FIGURES = [f"{source}_noise{kind}_uv{suffix}" for suffix in ("", "_2v048") for source in ("model", "transistor")
                 for kind in ("", "_pp")]
TRIM_FIGURES = ([f"model_{figure}_slope{code}" for code in (0, 64, 127) for figure in ("tilt_ppm", "tc_ppm", "vref_27c_v")]
                + ["model_tilt_step_ppm", "model_slope_step_27c_uv"]
                + [f"model_vref_27c_v_level{code}" for code in (0, 32, 63)] + ["model_level_step_uv"])
FIGURES = (["vref_error_mv", "model_vref_27c_v", "model_tc_ppm", "transistor_tc_ppm", "model_sigma_mv"] + NOISE_FIGURES
           + TRIM_FIGURES)
POPULATION_COUNT = 200
POPULATION_SEED = 1
ROW_LIMIT_MV = 1.0
# the model's transfers are static, so its density is compared with the transistors' up to the top of the rms band
AGREEMENT_HZ = 1e3
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


EXTRACTED = ROOT / "build" / "extracted_c" / "bgr_core.spice"


def extracted_core():
    """The drawn core as signoff/caduceusref.toml simulates it, written by make extracted."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} is missing: run make extracted first")
    return EXTRACTED.read_text()


def run_corner(corner, core_text, folder, options=("--noise",)):
    """The model bench at one corner with the given core; returns its figures, or stops on a failure."""
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    process, vdd, temp, passives = CORNERS[corner]
    (folder / "header.spice").write_text(os.path.expandvars(header(process, vdd, temp, passives)) + ".option seed=1\n")
    cells = [core_text] + [(ROOT / "circuits" / f"{leaf}.spice").read_text() for leaf in LEAVES[1:]]
    (folder / "cells.spice").write_text("\n".join(cells))

    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, "-m", "caduceusref.model_bench", *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "model_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"the model bench failed at {corner}:\n{done.stderr[-1500:]}")
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(done.stdout)}
    missing = [] if "--population" in options else [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"the model bench printed no {', '.join(missing)} at {corner}")
    return figures


def fault_figures(patch, folder):
    """The model bench at tt on a copy of the project with a planted fault, its generated core remade."""
    copy = Path(tempfile.mkdtemp(prefix="model_fault_", dir=folder))
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "scripts/gen_bgr_core.py"], cwd=copy, check=True)
    done = subprocess.run([sys.executable, "scripts/model_run.py", "--corner", "tt", "--out", str(copy / "build" / "model")],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"the model bench failed on the copy with {patch}:\n{done.stderr[-1500:]}")
    return {name: float(value) for name, value in FIGURE_LINE.findall(done.stdout)}


def density_agreement(run):
    """Largest relative difference of the model's density from the transistors' up to 1 kHz, and at the top of the
    sweep, on each range, from the tables of one run."""
    _, model = spiceio.read_table(run / "model_noise.txt", scale="frequency", columns=2)
    _, transistors = spiceio.read_table(run / "transistor_noise.txt", scale="frequency", columns=2)
    if model.shape != transistors.shape or not (model[:, 0] == transistors[:, 0]).all():
        raise SystemExit(f"{run}: the model's and the transistors' noise tables are not on one grid")
    ratio = model[:, 1:] / transistors[:, 1:] - 1
    band = model[:, 0] <= AGREEMENT_HZ * (1 + 1e-9)
    return abs(ratio[band]).max(), model[-1, 0], ratio[-1]


def record(out, folder, with_fault):
    rows, missed = [], []
    cores = {"schematic": (ROOT / "circuits" / "bgr_core.spice").read_text()}
    cores["extracted"] = extracted_core()
    for core in ["schematic", "extracted"]:
        for corner in LOCKED:
            figures = run_corner(corner, cores[core], folder / core / corner)
            rows.append((core, corner, figures))
            if figures["vref_error_mv"] > ROW_LIMIT_MV:
                missed.append(f"{core} {corner}")

    lines = ["# Model against the transistors", "",
             "Made by `make model-runs` (scripts/model_run.py), which runs the model bench "
             "(`python3 -m caduceusref.model_bench`, the command of the model row) at the locked corners "
             "on the schematic core and on the drawn core extracted with capacitance and selft=0 put back on its "
             "npn13G2 lines, the netlist that `make extracted` writes and signoff/caduceusref.toml simulates. "
             "The sigma is the model's standard deviation of VREF at 27 C from the kit's mismatch parameters.", "",
             "| core | corner | largest error, mV | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C "
             "| sigma at 27 C, mV |",
             "|---|---|---|---|---|---|---|"]
    for core, corner, f in rows:
        lines.append(f"| {core} | {corner} | {f['vref_error_mv']:.4f} | {f['model_vref_27c_v']:.6f} | "
                     f"{f['model_tc_ppm']:.2f} | {f['transistor_tc_ppm']:.2f} | {f['model_sigma_mv']:.2f} |")
    lines += ["", f"The model row allows {ROW_LIMIT_MV:g} mV. "
              + (f"Missed: {', '.join(missed)}." if missed else "Every run above meets it.")]

    lines += ["", "## Noise, model and transistors", "",
              "The model's noise is composed from block .noise runs: each block alone at the whole circuit's operating "
              "point, its density carried to VREF by the model's sensitivities at the corner's temperature and summed "
              "in power (caduceusref/noise_model.py). The transistors' noise is the .noise of the whole circuit at VREF "
              "in the same run. Both are integrated from 1 Hz to 1 kHz in uVrms, and from 0.1 Hz to 10 Hz in uVpp as "
              "6.6 times the rms, with 100 pF on VREF.", "",
              "| core | corner | range | model, uVrms | transistors, uVrms | model less transistors | model, uVpp "
              "| transistors, uVpp |",
              "|---|---|---|---|---|---|---|---|"]
    for core, corner, f in rows:
        for suffix, label in (("", "1.024 V"), ("_2v048", "2.048 V")):
            model_uv, transistor_uv = f[f"model_noise_uv{suffix}"], f[f"transistor_noise_uv{suffix}"]
            lines.append(f"| {core} | {corner} | {label} | {model_uv:.3f} | {transistor_uv:.3f} | "
                         f"{100 * (model_uv / transistor_uv - 1):+.3f} % | {f[f'model_noise_pp_uv{suffix}']:.1f} | "
                         f"{f[f'transistor_noise_pp_uv{suffix}']:.1f} |")
    shown_core = "extracted"
    worst, top_hz, top = density_agreement(folder / shown_core / "tt")
    lines += ["", f"Up to 1 kHz the composed density and the transistors' differ by at most {100 * worst:.2f} % at any "
              f"frequency of the sweep ({shown_core} core, tt, both ranges). The blocks hold the same devices at the "
              "same operating point, and each transfer is the model's static derivative, which the circuit's loops "
              "follow while they have gain. What the blocks leave out (the start-up circuit, the bias lines VBP and "
              "VGPC where they reach other blocks, and the loads' clamp replica into VCORE) is below 0.01 % of the "
              "power in the noise bench's per-device shares at tt. Above 1 kHz the core loop and the buffer run out "
              f"of gain and the static transfers no longer hold, so at {top_hz / 1e3:g} kHz the model reads "
              f"{100 * top[0]:+.0f} % on the 1.024 V range and {100 * top[1]:+.0f} % on the 2.048 V range against "
              "the transistors."]
    for corner in LOCKED:
        lines += ["", f"### Noise by block, {shown_core} core, {corner}", "",
                  "Each block's transfer to VREF from the model, its rms at VREF from 1 Hz to 1 kHz and its share of "
                  "the composed power (model_noise_blocks.md of the run).", "",
                  (folder / shown_core / corner / "model_noise_blocks.md").read_text().rstrip()]

    # the terms of the brokaw relation and the mismatch budget, extracted core at tt
    tt = folder / "extracted" / "tt"
    terms = dict(line.split(" = ") for line in (tt / "model_terms.txt").read_text().splitlines())
    lines += ["", "## Terms at 27 C, extracted core, tt", "",
              "The model's terms of VBG = VBE1 + PTAT term + curvature term, and what follows it, at 27 C "
              "(model_terms.txt of the run).", "",
              "| Term | Value |", "|---|---|"]
    lines += [f"| {name} | {float(value):.6g} |" for name, value in terms.items()]
    lines += ["", "## Mismatch budget at 27 C, extracted core, tt", "",
              "Standard deviation of VREF on the 1.024 V range from the kit's mismatch parameters and the model's "
              "sensitivities (model_budget.md of the run).", "", (tt / "model_budget.md").read_text().rstrip()]
    if with_fault:
        patch = "tests/faults/r2_half_miscounted.patch"
        fault = fault_figures(patch, folder)
        clean = rows[0][2]
        lines += ["", "## With the planted fault r2_half_miscounted", "",
                  f"The same bench at tt on a copy of the project with {patch} applied and the core remade:", "",
                  "| | model VREF at 27 C, V | model TC, ppm/C | transistor TC, ppm/C | largest error, mV |",
                  "|---|---|---|---|---|",
                  f"| clean | {clean['model_vref_27c_v']:.6f} | {clean['model_tc_ppm']:.2f} | "
                  f"{clean['transistor_tc_ppm']:.2f} | {clean['vref_error_mv']:.4f} |",
                  f"| fault | {fault['model_vref_27c_v']:.6f} | {fault['model_tc_ppm']:.2f} | "
                  f"{fault['transistor_tc_ppm']:.2f} | {fault['vref_error_mv']:.4f} |"]
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missed else 0


def population(out, folder, count, seed):
    """The model's population at every locked corner on the drawn core, trimmed, written as a record."""
    core = extracted_core()
    lines = ["# Trimmed population of the model", "",
             f"Generated by `python3 scripts/model_run.py --population --out {out.relative_to(ROOT)}` "
             f"(`python3 -m caduceusref.model_bench --population {count} --seed {seed}` at each corner). "
             f"The model draws {count} parts from the kit's mismatch parameters with seed {seed}, each group of the "
             "mismatch budget at its own sigma, on the drawn core extracted with capacitance. Each part is trimmed by "
             "the production procedures of caduceusref/trim.py, reading the model's VREF, and its box TC from "
             "-20 C to 85 C and its VREF error from 1.024 V at 27 C are taken at the codes written. The 3 sigma "
             "figures are the mean plus or minus three standard deviations, the larger magnitude for the error.", ""]
    for corner in LOCKED:
        run_corner(corner, core, folder / corner, ["--population", str(count), "--seed", str(seed)])
        lines += [f"## {corner}", "", (folder / corner / "model_population.md").read_text().rstrip(), ""]
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--core", choices=["schematic", "extracted"], default="schematic")
    parser.add_argument("--out", type=Path, required=True, help="run folder, or the record with --record")
    parser.add_argument("--record", choices=["full"], help="every locked corner, written as a record")
    parser.add_argument("--population", action="store_true", help="the trimmed population at every locked corner")
    arguments = parser.parse_args()

    if arguments.population:
        folder = ROOT / "build" / "model_population"
        shutil.rmtree(folder, ignore_errors=True)
        sys.exit(population(arguments.out.resolve(), folder, POPULATION_COUNT, POPULATION_SEED))
    if arguments.record:
        folder = ROOT / "build" / f"model_{arguments.record}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        sys.exit(record(arguments.out, folder, arguments.record == "full"))
    if not arguments.corner:
        parser.error("--corner is needed without --record")
    folder = arguments.out.resolve() / arguments.core / arguments.corner
    core = extracted_core() if arguments.core == "extracted" else (ROOT / "circuits" / "bgr_core.spice").read_text()
    figures = run_corner(arguments.corner, core, folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.9g}")


if __name__ == "__main__":
    main()
