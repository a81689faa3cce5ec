#!/usr/bin/env python3
"""Draws bgr_core with the kit's PCells and writes build/gds/bgr_core.gds and doc/bgr_core_layout.png.

Device counts and unit sizes come from scripts/gen_bgr_core.py, so the drawing stays in step with the netlist.
"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bgr_core as core  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# the kit's pcell code imports pya, which is the application's name for the same module
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "bgr_core"

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
METAL5_TEXT = (67, 25)
EMITTER_WINDOW = (33, 0)
VIA_SIZE = 0.19
PAD = 0.44

# transistor array grid
SLOT = 7.1
ROW = 10.0
BUS_PITCH = 1.2
BUS_WIDTH = 0.3
STUB_WIDTH = 0.3
STRAP_WIDTH = 0.3
TAP_OFFSET = {"C": -0.7, "E": 0.0, "B": 0.7}
TAP_PAD_Y = 2.35
TIE_SIDE = 1.0

# resistor strings
RES_PITCH = 3.0
RES_DUMMIES = 2
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_GAP = 1.2

# Metal5 trunks, one a net: the string-only nets left of the block, the array's nets between the divider and the array
OUTER_TRUNKS = ["VSS", "VCORE", "VTAP"]
ARRAY_TRUNKS = ["VBG", "E3", "e", "e2", "C1", "C2", "C3"]
TRUNK_PITCH = 2.0
TRUNK_WIDTH = 1.0
PORTS = ["VCORE", "VBG", "VTAP", "C1", "C2", "C3", "E3", "VSS"]

# group of each matched transistor: collector, base and emitter nets
GROUPS = {
    "q1": ("C1", "VBG", "e"),
    "q2": ("C2", "VBG", "e2"),
    "q3": ("C3", "VBG", "E3"),
}
ROW_BUS = ["VBG", "e", "C1", "C3", "E3", "e2", "C2"]

# left halves of the active rows, outer slot first; each row is mirrored about the array's centre line
HALF_ROWS = {
    "a": ["q1", "q2", "q3", "q2", "q1", "q3"],
    "b": ["q3", "q2", "q1", "q2", "q3", "q1"],
    "c": ["q2", "q1", "q3", "q2", "q3", "q1"],
    "d": ["q2", "q3", "q1", "q2", "q1", "q3"],
}
ROW_ORDER = ["a", "c", "b", "d", "d", "b", "c", "a"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.cells[key]

    def dummy(self, cell):
        """The device's own geometry without its emitter window, so it is no transistor to LVS or ngspice.

        An npn13G2 with every terminal on VSS sits at exactly zero bias, where the kit's model gives NaN
        (or a singular matrix with selft=0) and the operating point of the whole reference fails.
        """
        copy = self.layout.create_cell(f"{cell.name}_dummy")
        copy.copy_tree(cell)
        copy.flatten(True)
        copy.shapes(self.layer(EMITTER_WINDOW)).clear()
        return copy

    def place(self, cell, x, y):
        # DTrans(x, y) with numbers is a rotation code, not a shift, so always pass a vector
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on every metal between."""
        for level in range(low, high + 1):
            self.box(METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(low, high):
            self.via(level, x, y)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Trunks:
    """Vertical Metal5 trunks; a horizontal line reaches its own net's trunk and no further."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.x = {}

    def add(self, nets, x0):
        """Places trunks from x0 rightwards and returns the right edge of the group."""
        for k, net in enumerate(nets):
            self.x[net] = x0 + (k + 0.5) * TRUNK_PITCH
        return x0 + len(nets) * TRUNK_PITCH

    def join(self, net, layer, y, x_end, width, x_begin=None):
        """A line on a metal from the trunk to x_end (and back to x_begin), with the vias up to the trunk."""
        x = self.x[net]
        ends = [x - PAD / 2, x + PAD / 2, x_end] + ([] if x_begin is None else [x_begin])
        self.drawing.box(METAL[layer], min(ends), y - width / 2, max(ends), y + width / 2)
        self.drawing.stack(x, y, layer, 5)

    def draw(self, y0, y1):
        for net, x in self.x.items():
            self.drawing.box(METAL[5], x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1)
            if net in PORTS:
                self.drawing.label(METAL5_TEXT, net, x, y1 - 1.0)


def spread(counts, length):
    """Orders the groups over length places so that each keeps close to its share along the row."""
    placed = {group: 0 for group in counts}
    order = []
    for _ in range(length):
        group = min((group for group in counts if placed[group] < counts[group]),
                    key=lambda group: ((placed[group] + 0.5) / counts[group], group))
        placed[group] += 1
        order.append(group)
    return order


def mirrored(counts, centre=()):
    """A mirror-symmetric order of the groups, each count halved on either side of the centre places."""
    half = {group: count // 2 for group, count in counts.items() if count // 2}
    left = spread(half, sum(half.values()))
    return left + list(centre) + left[::-1]


def matched_order():
    counts = {"r1": core.R1_UNITS, "r2": core.R2_UNITS, "rc": core.RC_UNITS}
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise SystemExit(f"a mirror-symmetric string holds one odd group at most, got {odd}")
    return mirrored(counts, centre=odd)


def divider_order():
    counts = {"rb1": core.RB1_UNITS, "rb2": core.RB2_UNITS, "rt1": core.RT1_UNITS, "rt2": core.RT2_UNITS}
    # odd groups leave one unit each, which takes the middle of the string
    centre = [group for group in ("rb2", "rb1", "rt1", "rt2") if counts[group] % 2]
    return mirrored(counts, centre=centre)


def draw_array(drawing, trunks, x0, y0, vss_y):
    """The npn13G2 array with its dummy ring and tie strips; returns its top edge.

    The left side of the tie ring runs down to vss_y, a tie strip of the matched string below, for its VSS.
    """
    q1_units, q2_units, q3_units = core.Q1_UNITS, core.Q2_UNITS, core.Q3_UNITS
    per_row = {group: sum(1 for g in HALF_ROWS["a"] if g == group) * 2 for group in GROUPS}
    rows = q2_units // per_row["q2"]
    if (q1_units, q2_units, q3_units) != (per_row["q1"] * rows, per_row["q2"] * rows, per_row["q3"] * rows) \
            or rows % len(ROW_ORDER):
        raise SystemExit(f"the array pattern holds Q1, Q2 and Q3 as {per_row} a row, not {q1_units}, {q2_units}, {q3_units}")

    unit = drawing.pcell("npn13G2", Nx=1)
    wide = drawing.pcell("npn13G2", Nx=core.Q2_NX)
    dummies = {unit: drawing.dummy(unit), wide: drawing.dummy(wide)}
    emitter_span = {unit: 0.0, wide: (core.Q2_NX - 1) * 1.85}
    slots = {unit: 1, wide: math.ceil(wide.dbbox().width() / SLOT)}
    bbox_centre_y = unit.dbbox().center().y

    active = [HALF_ROWS[name] for name in ROW_ORDER] * (rows // len(ROW_ORDER))
    layout_rows = [(False, active[0])] + [(True, half) for half in active] + [(False, active[-1])]
    width_slots = 2 + 2 * sum(slots[wide] if group == "q2" else 1 for group in active[0])
    right = x0 + width_slots * SLOT

    # tie strips on every row boundary, and side ties between them
    strip = drawing.pcell("ptap1", w=f"{width_slots * SLOT + 4 * TIE_SIDE:g}u", l="1u")
    side = drawing.pcell("ptap1", w=f"{TIE_SIDE:g}u", l=f"{ROW - 2 * TIE_SIDE:g}u")
    for boundary in range(len(layout_rows) + 1):
        y = y0 + boundary * ROW
        drawing.place(strip, x0 - 2 * TIE_SIDE, y - 0.5)
        if boundary < len(layout_rows):
            for x in (x0 - 2 * TIE_SIDE, right + TIE_SIDE):
                drawing.place(side, x, y + TIE_SIDE)
    drawing.box(METAL[1], x0 - 2 * TIE_SIDE + 0.16, vss_y, x0 - TIE_SIDE - 0.16, y0 + len(layout_rows) * ROW)
    drawing.box(METAL[1], right + TIE_SIDE + 0.16, y0, right + 2 * TIE_SIDE - 0.16, y0 + len(layout_rows) * ROW)

    for row, (is_active, half) in enumerate(layout_rows):
        centre_y = y0 + (row + 0.5) * ROW
        origin_y = centre_y - bbox_centre_y
        sequence = ["dummy1"] + half + half[::-1] + ["dummy1"]
        slot = 0
        for group in sequence:
            cell = wide if group == "q2" else unit
            is_dummy = not is_active or group == "dummy1"
            centre_x = x0 + (slot + slots[cell] / 2) * SLOT
            origin_x = centre_x - emitter_span[cell] / 2
            drawing.place(dummies[cell] if is_dummy else cell, origin_x, origin_y)
            left, right_pin = origin_x - 0.975, origin_x + emitter_span[cell] + 0.975
            if is_dummy:
                # collector and base contacts of a dummy go to the tie strips
                drawing.box(METAL[1], left, centre_y - ROW / 2 + 0.3, right_pin, centre_y + ROW / 2 - 0.3)
            else:
                draw_taps(drawing, GROUPS[group], centre_x, origin_y, centre_y)
            slot += slots[cell]

        if is_active:
            for index, net in enumerate(ROW_BUS):
                y = centre_y + (index - (len(ROW_BUS) - 1) / 2) * BUS_PITCH
                trunks.join(net, 4, y, right - SLOT, BUS_WIDTH)
    return y0 + len(layout_rows) * ROW


def draw_taps(drawing, nets, x, origin_y, centre_y):
    """Collector, emitter and base of one matched device, each by a Metal3 stub to its own bus of the row."""
    collector, base, emitter = nets
    for terminal, net in (("C", collector), ("E", emitter), ("B", base)):
        tap_x = x + TAP_OFFSET[terminal]
        if terminal == "E":
            pad_y = origin_y
        else:
            sign = 1 if terminal == "C" else -1
            pin_edge = origin_y + sign * 1.1
            pad_y = origin_y + sign * TAP_PAD_Y
            drawing.box(METAL[1], tap_x - STRAP_WIDTH / 2, pin_edge, tap_x + STRAP_WIDTH / 2, pad_y + sign * 0.25)
            drawing.stack(tap_x, pad_y, 1, 2)
        drawing.via(2, tap_x, pad_y)
        bus_y = centre_y + (ROW_BUS.index(net) - (len(ROW_BUS) - 1) / 2) * BUS_PITCH
        drawing.box(METAL[3], tap_x - STUB_WIDTH / 2, min(pad_y, bus_y) - 0.25, tap_x + STUB_WIDTH / 2, max(pad_y, bus_y) + 0.25)
        drawing.via(3, tap_x, bus_y)


def draw_string(drawing, trunks, x0, y0, order, length, ends):
    """One row of rppd units in series groups, with dummies at both ends; returns its top and right edges.

    ends maps a group to its first and last net. Consecutive units of a group are joined alternately
    at the top and the bottom, on one Metal2 track a group and side, and the free ends go to net tracks.
    """
    unit = drawing.pcell("rppd", w=f"{core.RPPD_WIDTH_UM:g}u", l=f"{length:g}u")
    units = ["dummy"] * RES_DUMMIES + order + ["dummy"] * RES_DUMMIES
    x_of = [x0 + k * RES_PITCH for k in range(len(units))]
    for x in x_of:
        drawing.place(unit, x, y0)

    # every connection as (side, track, unit index)
    links = []
    for group, (first, last) in ends.items():
        chain = [k for k, g in enumerate(units) if g == group]
        links.append(("bottom", f"net {first}", chain[0]))
        for i in range(len(chain) - 1):
            side = "top" if i % 2 == 0 else "bottom"
            links += [(side, f"link {group}", chain[i]), (side, f"link {group}", chain[i + 1])]
        links.append(("top" if len(chain) % 2 else "bottom", f"net {last}", chain[-1]))
    for k, group in enumerate(units):
        if group == "dummy":
            links += [("bottom", "net VSS", k), ("top", "net VSS", k)]

    tracks = {"bottom": [], "top": []}
    for side, track, _ in links:
        if track not in tracks[side]:
            tracks[side].append(track)
    track_y = {}
    for side, names in tracks.items():
        for j, name in enumerate(names):
            if side == "bottom":
                track_y[side, name] = y0 - TRACK_GAP - j * TRACK_PITCH
            else:
                track_y[side, name] = y0 + length + TRACK_GAP + j * TRACK_PITCH

    for side, track, k in links:
        x = x_of[k] + core.RPPD_WIDTH_UM / 2
        y = track_y[side, track]
        pin = y0 - 0.28 if side == "bottom" else y0 + length + 0.28
        drawing.box(METAL[1], x - 0.2, pin, x + 0.2, y + (0.2 if y > pin else -0.2))
        drawing.via(1, x, y)

    # link segments join consecutive members; net tracks run to their trunk
    for (side, track), y in track_y.items():
        xs = sorted(x_of[k] + core.RPPD_WIDTH_UM / 2 for s, t, k in links if (s, t) == (side, track))
        if track.startswith("link"):
            for a, b in zip(xs[0::2], xs[1::2]):
                drawing.box(METAL[2], a - 0.3, y - TRACK_WIDTH / 2, b + 0.3, y + TRACK_WIDTH / 2)
        else:
            trunks.join(track.split()[1], 2, y, xs[-1] + 0.3, TRACK_WIDTH, x_begin=xs[0] - 0.3)

    # ties along both sides of the string, outside its tracks
    width = len(units) * RES_PITCH
    strip = drawing.pcell("ptap1", w=f"{width:g}u", l="1u")
    bottom = y0 - TRACK_GAP - len(tracks["bottom"]) * TRACK_PITCH - 1.5
    top = y0 + length + TRACK_GAP + len(tracks["top"]) * TRACK_PITCH + 0.5
    for y in (bottom, top):
        drawing.place(strip, x0 - 0.5, y)
        trunks.join("VSS", 1, y + 0.5, x0, 0.94)
    return top + 1.0, x0 + width


def render(gds, image):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(image), 900, 560)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=Path("build/gds") / f"{CELL}.gds")
    parser.add_argument("--image", type=Path, default=Path("doc") / f"{CELL}_layout.png")
    parser.add_argument("--no-image", action="store_true")
    arguments = parser.parse_args()

    drawing = Drawing()
    # the divider sits between the outer trunks and the array's trunks, the matched string under all three
    trunks = Trunks(drawing)
    x0 = trunks.add(OUTER_TRUNKS, 1.0) + 6.0
    divider_units = core.RB1_UNITS + core.RB2_UNITS + core.RT1_UNITS + core.RT2_UNITS + 2 * RES_DUMMIES
    array_x0 = trunks.add(ARRAY_TRUNKS, x0 + divider_units * RES_PITCH + 4.0) + 4.0 + 2 * TIE_SIDE

    matched_top, _ = draw_string(drawing, trunks, x0, 14.0, matched_order(), core.MATCHED_UNIT_L_UM,
                                 {"r1": ("e2", "e"), "r2": ("e", "VSS"), "rc": ("E3", "e")})
    divider_top, _ = draw_string(
        drawing, trunks, x0, matched_top + 10.0, divider_order(), core.DIVIDER_UNIT_L_UM,
        {"rb1": ("VCORE", "VBG"), "rb2": ("VBG", "VSS"), "rt1": ("VCORE", "VTAP"), "rt2": ("VTAP", "VSS")})
    array_top = draw_array(drawing, trunks, array_x0, matched_top + 4.0, matched_top - 0.5)
    trunks.draw(0.0, max(divider_top, array_top) + 3.0)

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(arguments.gds))
    if not arguments.no_image:
        render(arguments.gds, arguments.image)


if __name__ == "__main__":
    main()
