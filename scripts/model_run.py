#!/usr/bin/env python3
"""Runs the model bench outside sign-off at the locked corners, on the schematic core or on the core that
signoff extracts from the drawn layout (with selft=0 put back, as make extracted-tc does)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import CORNERS, ROOT, header, prepare  # noqa: E402

LEAVES = ["bgr_core", "bgr_loads", "bgr_amp", "bgr_start", "curv_bias", "curv_rz", "ref_buffer"]


def extracted_core(folder):
    done = subprocess.run(["signoff", "extract", "signoff/bgr_core.toml", "bgr_core", "--to", str(folder),
                           "--out", str(folder / "extract")], cwd=ROOT, capture_output=True, text=True)
    extracted = folder / "bgr_core.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise SystemExit(f"signoff extract failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    text, count = re.subn(r"^(x\S+ .* npn13g2 .*)$", r"\1 selft=0", extracted.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if count == 0:
        raise SystemExit("the extracted core holds no npn13G2 line")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--core", choices=["schematic", "extracted"], default="schematic")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    folder = arguments.out.resolve() / arguments.core / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    process, vdd, temp, passives = CORNERS[arguments.corner]
    (folder / "header.spice").write_text(os.path.expandvars(header(process, vdd, temp, passives)) + ".option seed=1\n")
    core = extracted_core(folder) if arguments.core == "extracted" else (ROOT / "circuits" / "bgr_core.spice").read_text()
    cells = [core] + [(ROOT / "circuits" / f"{leaf}.spice").read_text() for leaf in LEAVES[1:]]
    (folder / "cells.spice").write_text("\n".join(cells))

    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": arguments.corner, "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, "-m", "caduceusref.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
