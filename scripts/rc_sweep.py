#!/usr/bin/env python3
"""Sweeps the curvature resistor RC of bgr_core on the schematic at tt and records tc_ppm and Q3's current.

For each RC the emitter resistor R2 is retuned for equal VREF at -20 C and 85 C, by interpolating between
two runs 2 % either side of the netlist's R2, so that each point shows the curvature left once the slope is trimmed."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gen_bgr_core
from kit import CORNERS, ROOT, header, prepare, run

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio, tc  # noqa: E402

VALUES = [6000, 8000, 10000, 12000, 15000, 20000, 30000, 1e9]


NOMINAL_R2 = gen_bgr_core.R2


def deck(top, folder, tag):
    table = folder / f"tc_{tag}.txt"
    emitters = [f"@q.xdut.xcore.xq3_{k}.qnpn13g2[ie]" for k in range(1, gen_bgr_core.Q3_UNITS + 1)]
    body = f"""* rc sweep point {tag}
{header(*CORNERS['tt'])}.include {top}
.include {ROOT}/benches/nodeset.inc
vsupply vdd 0 {{vdd}}
xdut vdd 0 0 vref caduceusref
cload vref 0 100p
.control
save v(vref) {" ".join(emitters)}
dc temp -20 85 5
set wr_singlescale
set wr_vecnames
let iq3 = -({" + ".join(emitters)})
wrdata {table} v(vref) iq3
.endc
.end
"""
    return body, table


def curve(folder, rc, r2):
    # the top level, with this point's core in place of the committed one
    tag = f"{rc:.0f}_{r2:.0f}"
    gen_bgr_core.R2 = r2
    core = folder / f"core_{tag}.spice"
    core.write_text(gen_bgr_core.netlist(rc))
    top = folder / f"top_{tag}.spice"
    text = (ROOT / "circuits" / "caduceusref.spice").read_text()
    text = text.replace(".include bgr_core.spice", f".include {core}")
    for leaf in ("bgr_loads", "bgr_amp", "bgr_start", "curv_bias", "ref_buffer"):
        text = text.replace(f".include {leaf}.spice", f".include {ROOT}/circuits/{leaf}.spice")
    top.write_text(text)
    body, table = deck(top, folder, tag)
    path = folder / f"rc_{tag}.sp"
    path.write_text(body)
    run(path, folder)
    names, rows = spiceio.read_table(table, scale="temp-sweep", columns=2)
    return rows


def point(folder, rc):
    r2 = NOMINAL_R2
    try:
        low, high = curve(folder, rc, 0.98 * r2), curve(folder, rc, 1.02 * r2)
    except RuntimeError as error:
        return rc, None, str(error).splitlines()[0]
    slope_low, slope_high = low[-1, 1] - low[0, 1], high[-1, 1] - high[0, 1]
    share = slope_low / (slope_low - slope_high)
    vref = low[:, 1] + share * (high[:, 1] - low[:, 1])
    retuned = tc.box_tc(low[:, 0], vref)
    current = low[:, 2] + share * (high[:, 2] - low[:, 2])
    return rc, (retuned, current[0], current[-1], r2 * (0.98 + 0.04 * share)), None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        prepare(folder)
        # R2 is a module setting of the generator, so the points run one after another
        with ThreadPoolExecutor(max_workers=1) as pool:
            results = list(pool.map(lambda rc: point(folder, rc), VALUES))
    lines = ["# RC sweep of bgr_core at tt", "",
             f"Made by `make rc-sweep` (scripts/rc_sweep.py) on the schematic of the whole circuit at tt. R2 is retuned at each point for equal VREF at the ends of the range (netlist: RC {gen_bgr_core.RC:.0f} ohm, R2 {NOMINAL_R2:.0f} ohm).", "",
             "| RC (ohm) | retuned R2 (ohm) | tc_ppm | I(Q3) at -20 C (uA) | I(Q3) at 85 C (uA) |", "|---|---|---|---|---|"]
    for rc, result, error in results:
        label = "open" if rc >= 1e9 else f"{rc:.0f}"
        if result is None:
            lines.append(f"| {label} | failed: {error} | | | |")
        else:
            retuned, cold, hot, r2 = result
            lines.append(f"| {label} | {r2:.0f} | {retuned.tc_ppm:.2f} | {cold * 1e6:.3f} | {hot * 1e6:.3f} |")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if any(result is None for _, result, _ in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
