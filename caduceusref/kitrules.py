"""Two of the kit's rules measured on a drawn GDS: the substrate-tie distance of N+ areas (LU.b) and the space beside wide metal.

    python3 -m caduceusref.kitrules build/gds/bgr_core.gds

Exits 1 on any violation, and 2 when the GDS is missing or unreadable or lacks a layer that the checks need.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db

# layer numbers from the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS["Metal1"]}

TIE_DISTANCE_UM = 20.0
SAMPLE_STEP_UM = 0.25


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES += [WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# how far beyond its limit the least space beside a wide line is still looked for
SEARCH_FACTOR = 10.0


class KitRuleError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    distance_um: float
    limit_um: float
    what: str

    def __str__(self):
        return (f"{self.rule}: {self.what} at ({self.x:.3f}, {self.y:.3f}) um, "
                f"{self.distance_um:.3f} um against {self.limit_um:g} um")


@dataclass
class Figure:
    name: str
    value_um: float | None
    x: float | None = None
    y: float | None = None
    note: str = ""

    def __str__(self):
        if self.value_um is None:
            return f"{self.name}: none ({self.note})"
        return f"{self.name}: {self.value_um:.3f} um at ({self.x:.3f}, {self.y:.3f}){' ' + self.note if self.note else ''}"


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KitRuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def has_layer(layout, top, spec):
    index = layout.find_layer(*spec)
    return index is not None and not top.bbox_per_layer(index).empty()


def nplus_and_ties(layout, top):
    """N+ areas outside a well and the contacted P+ substrate ties, as the kit's deck derives them.

    npn13G2 is drawn wholly under pSD, so the deck's N+ Activ misses its collector. Its TRANS area is
    added to the N+ areas here, and Activ that touches TRANS (the device's own ring) is no tie.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside_well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    trans = region(layout, top, TRANS)
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) - outside_well
    nplus = (nplus + (trans - outside_well)).merged()
    ties = ((activ & psd) - outside_well).merged()
    ties = ties.interacting(region(layout, top, CONT)).not_interacting(trans)
    return nplus, ties


def polygon_points(polygon, step_dbu):
    """Points of one polygon: its vertices, points along its edges and a grid over its inside."""
    hull = np.array([(p.x, p.y) for p in polygon.each_point_hull()], dtype=float)
    points = [hull]
    for a, b in zip(hull, np.roll(hull, -1, axis=0)):
        count = max(int(np.hypot(*(b - a)) // step_dbu), 1)
        t = np.arange(1, count)[:, None] / count
        points.append(a + t * (b - a))
    box = polygon.bbox()
    xs = np.arange(box.left + step_dbu / 2, box.right, step_dbu)
    ys = np.arange(box.bottom + step_dbu / 2, box.top, step_dbu)
    if xs.size and ys.size:
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        inside = [polygon.inside(db.Point(int(x), int(y))) for x, y in grid]
        points.append(grid[np.array(inside, dtype=bool)])
    return np.concatenate(points)


def edge_distance(points, edges):
    """Least distance from each point to a set of edges, all in database units."""
    best = np.full(len(points), np.inf)
    for start in range(0, len(edges), 256):
        chunk = edges[start:start + 256]
        a, b = chunk[:, :2], chunk[:, 2:]
        ab = b - a
        length2 = np.maximum((ab ** 2).sum(axis=1), 1e-12)
        ap = points[:, None, :] - a[None, :, :]
        t = np.clip((ap * ab[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        nearest = a[None] + t[..., None] * ab[None]
        best = np.minimum(best, np.hypot(*(points[:, None, :] - nearest).transpose(2, 0, 1)).min(axis=1))
    return best


def check_ties(layout, top):
    dbu = layout.dbu
    nplus, ties = nplus_and_ties(layout, top)
    if nplus.is_empty():
        return [], Figure("LU.b worst distance of N+ to a tie", None, note="no N+ area outside a well")
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()], dtype=float).reshape(-1, 4)
    violations = []
    worst = (-1.0, 0.0, 0.0)
    for polygon in nplus.each():
        points = polygon_points(polygon, SAMPLE_STEP_UM / dbu)
        distance = edge_distance(points, edges) * dbu if len(edges) else np.full(len(points), np.inf)
        k = int(np.argmax(distance))
        x, y = points[k] * dbu
        if distance[k] > worst[0]:
            worst = (float(distance[k]), float(x), float(y))
        if distance[k] > TIE_DISTANCE_UM:
            violations.append(Violation("LU.b", x, y, float(distance[k]), TIE_DISTANCE_UM,
                                        "N+ area outside a well too far from a substrate tie"))
    figure = Figure("LU.b worst distance of N+ to a tie", *worst,
                    note=f"over {nplus.count()} N+ areas, sampled every {SAMPLE_STEP_UM:g} um")
    return violations, figure


def wide_pairs(metal, rule, space_dbu, dbu):
    """Edge pairs closer than space_dbu between a wide line and any metal, over a run above the rule's."""
    half = int(round(rule.width_um / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    run = int(round(rule.run_um / dbu)) + 1
    # wide lines against each other, then the rest of the metal against them; a two-layer check
    # of the metal against its own wide part finds nothing, because each wide edge shields itself
    pairs = list(wide.space_check(space_dbu, False, db.Metrics.Euclidian, None, run, None).each())
    pairs += list((metal - wide).separation_check(wide, space_dbu, False, db.Metrics.Euclidian, None, run, None).each())
    return [pair for pair in pairs if pair.distance() > 0]


def check_spacing(layout, top):
    dbu = layout.dbu
    violations, figures = [], []
    for rule in WIDE_RULES:
        name = f"{rule.name} least space beside {rule.layer} wider than {rule.width_um:g} um over a run above {rule.run_um:g} um"
        metal = region(layout, top, METALS[rule.layer])
        if metal.is_empty():
            figures.append(Figure(name, None, note=f"no {rule.layer}"))
            continue
        search = int(round(rule.space_um * SEARCH_FACTOR / dbu))
        pairs = wide_pairs(metal, rule, search, dbu)
        if not pairs:
            figures.append(Figure(name, None, note=f"no such pair within {rule.space_um * SEARCH_FACTOR:g} um"))
            continue
        least = None
        for pair in pairs:
            distance = pair.distance() * dbu
            centre = pair.bbox().center()
            if least is None or distance < least[0]:
                least = (distance, centre.x * dbu, centre.y * dbu)
            if distance < rule.space_um - dbu / 2:
                violations.append(Violation(rule.name, centre.x * dbu, centre.y * dbu, distance, rule.space_um,
                                            f"{rule.layer} too close beside a line wider than {rule.width_um:g} um"))
        figures.append(Figure(name, *least))
    return violations, figures


def run(path):
    layout, top = read_top(path)
    missing = [name for name, spec in REQUIRED.items() if not has_layer(layout, top, spec)]
    if missing:
        raise KitRuleError(f"{path}: no shapes on {', '.join(missing)}, which the checks need")
    tie_violations, tie_figure = check_ties(layout, top)
    space_violations, space_figures = check_spacing(layout, top)
    return tie_violations + space_violations, [tie_figure] + space_figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        violations, figures = run(arguments.gds)
    except KitRuleError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    for violation in violations:
        print(violation)
    for figure in figures:
        print(figure)
    verdict = "PASS" if not violations else f"FAIL, {len(violations)} violations"
    print(f"kit rules on {arguments.gds}: {verdict}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
