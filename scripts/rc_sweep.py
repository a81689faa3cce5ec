#!/usr/bin/env python3
"""Temperature curves of the whole circuit with another core in place of the committed schematic.

`--table sweep` steps RC and R2 over whole units at tt, slow_cold and fast_hot, which chooses the curvature ratio
and centres the tilt between the two locked corners. `--table crossings` runs the passives crossings (resistors at
one extreme, bipolars at the other) for a few centrings of the core, each recorded as an attempt."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gen_bgr_core
from kit import ROOT, header, prepare, run

sys.path.insert(0, str(ROOT))
from caduceusref import spiceio, tc  # noqa: E402

# name: process, vdd, start temperature, resistors and capacitors, bipolars
CONDITIONS = {
    "tt": ("tt", 3.3, 27, "typ", "typ"),
    "slow_cold": ("ss", 2.7, -20, "wcs", "wcs"),
    "fast_hot": ("ff", 3.6, 85, "bcs", "bcs"),
    "tt, res bcs, hbt wcs": ("tt", 3.3, 27, "bcs", "wcs"),
    "tt, res wcs, hbt bcs": ("tt", 3.3, 27, "wcs", "bcs"),
    "ss 2.7 V, res bcs, hbt wcs": ("ss", 2.7, 27, "bcs", "wcs"),
    "ss 2.7 V, res wcs, hbt bcs": ("ss", 2.7, 27, "wcs", "bcs"),
}
LOCKED = ["tt", "slow_cold", "fast_hot"]
CROSSINGS = [name for name in CONDITIONS if name not in LOCKED]

SWEEP_RC_UNITS = [16, 17, 18, 19, 20]
SWEEP_R2_UNITS = [37, 38, 39]

# attempts at the passives crossings, in order: name, r1, r2 and rc units, unit length in um
ATTEMPTS = [
    ("1: centred on the locked corners, 622 ohm unit (netlist)", 11, 38, 18, 4.54),
    ("2: RC one unit up, tilt moved toward the crossings", 11, 38, 19, 4.54),
    ("3: 311 ohm unit, RC set to balance the crossings", 22, 76, 39, 2.14),
]


def top_level(folder, tag, core_text):
    """The top level with this point's core in place of the committed one."""
    core = folder / f"core_{tag}.spice"
    core.write_text(core_text)
    text = (ROOT / "circuits" / "caduceusref.spice").read_text()
    text = text.replace(".include bgr_core.spice", f".include {core}")
    for leaf in ("bgr_loads", "bgr_amp", "bgr_start", "curv_bias", "curv_rz", "ref_buffer", "trim_slope", "trim_level",
                 "trim_ls", "vddd_ok"):
        text = text.replace(f".include {leaf}.spice", f".include {ROOT}/circuits/{leaf}.spice")
    top = folder / f"top_{tag}.spice"
    top.write_text(text)
    return top


def curve(folder, tag, top, condition, probe_q3=True):
    """VREF from -20 C to 85 C, the sweep starting at the end nearer the corner's own temperature.

    With probe_q3 the table also holds Q3's emitter current, which needs the schematic's instance names."""
    process, vdd, start, passives, hbt = CONDITIONS[condition]
    label = f"{tag}_{LOCKED.index(condition) if condition in LOCKED else 3 + CROSSINGS.index(condition)}"
    table = folder / f"tc_{label}.txt"
    emitters = [f"@q.xdut.xcore.xq3_{k}.qnpn13g2[ie]" for k in range(1, gen_bgr_core.Q3_UNITS + 1)] if probe_q3 else []
    current = f"let iq3 = -({' + '.join(emitters)})\n" if probe_q3 else ""
    sweep = "85 -20 -5" if start > 50 else "-20 85 5"
    deck = folder / f"tc_{label}.sp"
    deck.write_text(f"""* temperature curve {label}
{header(process, vdd, start, passives, hbt)}.include {top}
.include {ROOT}/benches/settle.inc
vsupply vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
xdut vdd 0 0 vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref
.include {ROOT}/benches/trim_code.inc
cload vref 0 100p
.control
.include {ROOT}/benches/settle_control.inc
save v(vref) {" ".join(emitters)}
dc temp {sweep}
set wr_singlescale
set wr_vecnames
{current}wrdata {table} v(vref) {"iq3" if probe_q3 else ""}
.endc
.end
""")
    run(deck, folder)
    names, rows = spiceio.read_table(table, scale="temp-sweep", columns=2 if probe_q3 else 1)
    if rows[0, 0] > rows[-1, 0]:
        rows = rows[::-1]
    temperature, vref = rows[:, 0], rows[:, 1]
    box = tc.box_tc(temperature, vref)
    # end-point slope, whose sign tells which way the corner tilts
    slope = (vref[-1] - vref[0]) / box.vref_27c_v / (temperature[-1] - temperature[0]) * 1e6
    cold, hot = (rows[0, 2], rows[-1, 2]) if probe_q3 else (float("nan"), float("nan"))
    return box.tc_ppm, slope, box.vref_27c_v, cold, hot


def evaluate(folder, jobs):
    with ThreadPoolExecutor(max_workers=4) as pool:
        return list(pool.map(lambda job: curve(folder, *job), jobs))


def sweep_table(folder):
    tops = {(r2, rc): top_level(folder, f"{r2}_{rc}", gen_bgr_core.netlist(r2, rc))
            for r2 in SWEEP_R2_UNITS for rc in SWEEP_RC_UNITS}
    jobs = [(f"{r2}_{rc}", top, condition) for (r2, rc), top in tops.items() for condition in LOCKED]
    results = iter(evaluate(folder, jobs))
    unit = gen_bgr_core.unit_ohm(gen_bgr_core.MATCHED_UNIT_L_UM)
    lines = ["# RC and R2 sweep of bgr_core", "",
             f"Made by `make rc-sweep` (scripts/rc_sweep.py) on the schematic of the whole circuit, 1.024 V range, no load. "
             f"R1 is {gen_bgr_core.R1_UNITS} units of {unit:.0f} ohm; R2 and RC are whole units of the same rppd, and the "
             "drawn string, which holds R1 whole at its centre and halves the other two, takes even counts of R2 and RC only. "
             "Each cell gives the box-method figure in ppm/C and, in brackets, the end-point slope, whose sign tells "
             "whether VREF rises (+) or falls (-) with temperature. The netlist's choice is marked with *.", "",
             "| R2 units | RC units | RC (kohm) | tt | slow_cold | fast_hot | worst locked | VREF at 27 C, tt (V) | I(Q3) at -20 C, tt (uA) | I(Q3) at 85 C, tt (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (r2, rc) in tops:
        figures = [next(results) for _ in LOCKED]
        chosen = " *" if (r2, rc) == (gen_bgr_core.R2_UNITS, gen_bgr_core.RC_UNITS) else ""
        cells = " | ".join(f"{box:.1f} ({slope:+.1f})" for box, slope, *_ in figures)
        worst = max(box for box, *_ in figures)
        _, _, vref, cold, hot = figures[0]
        lines.append(f"| {r2}{chosen} | {rc} | {rc * unit / 1e3:.2f} | {cells} | {worst:.1f} | {vref:.4f} | {cold * 1e6:.3f} | {hot * 1e6:.3f} |")
    return lines


def crossings_table(folder):
    tops = [top_level(folder, f"attempt{index}", gen_bgr_core.netlist(r2, rc, r1, length))
            for index, (_, r1, r2, rc, length) in enumerate(ATTEMPTS)]
    jobs = [(f"attempt{index}", top, condition) for index, top in enumerate(tops) for condition in LOCKED + CROSSINGS]
    results = iter(evaluate(folder, jobs))
    lines = ["# Temperature coefficient at the passives crossings", "",
             "Made by `make tc-crossings` (scripts/rc_sweep.py) on the schematic of the whole circuit, 1.024 V range, no load, "
             "outside CI. Resistors and capacitors sit at one extreme and the bipolars at the other. Each attempt is another "
             "centring of the core's R2 and RC. Cells give the box-method figure in ppm/C and, in brackets, the end-point slope.", "",
             "| Attempt | R1, R2, RC units | unit (ohm) | " + " | ".join(LOCKED + CROSSINGS) + " | worst crossing |",
             "|---|---|---|" + "---|" * (len(LOCKED) + len(CROSSINGS)) + "---|"]
    for name, r1, r2, rc, length in ATTEMPTS:
        figures = [next(results) for _ in LOCKED + CROSSINGS]
        cells = " | ".join(f"{box:.1f} ({slope:+.1f})" for box, slope, *_ in figures)
        worst = max(box for box, *_ in figures[len(LOCKED):])
        lines.append(f"| {name} | {r1}, {r2}, {rc} | {gen_bgr_core.unit_ohm(length):.0f} | {cells} | {worst:.1f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", choices=["sweep", "crossings"], required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        prepare(folder)
        lines = sweep_table(folder) if arguments.table == "sweep" else crossings_table(folder)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
