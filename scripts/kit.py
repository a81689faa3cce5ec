"""ngspice runs on the IHP SG13G2 models for the design scripts (sweeps and generated files), outside sign-off."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# name: process, vdd, temp, passives and bipolars
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ"),
    "slow_cold": ("ss", 2.7, -20, "wcs"),
    "fast_hot": ("ff", 3.6, 85, "bcs"),
}


def header(process, vdd, temp, passives, hbt=None, vddd=1.2):
    """Model and corner lines; hbt names the bipolars' corner where it differs from the resistors' and capacitors'."""
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt or passives}",
        ".option method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={vddd}",
    ]) + "\n"


def prepare(folder):
    """Writes the start-up file that loads the kit's compiled models, one thread a run."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("no compiled models under PDK_ROOT")
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))


def run(deck_path, folder, cwd=None):
    """Runs one deck in batch mode, in cwd where given; a failed run or an ngspice error stops the script."""
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=cwd,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    if done.returncode != 0 or "Timestep too small" in log or "\nError" in log:
        raise RuntimeError(f"{Path(deck_path).name} failed:\n{log[-1500:]}")
    return log
