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
METAL4_TEXT = (50, 25)
METAL2_TEXT = (10, 25)
VIA_SIZE = 0.19
VIA_PITCH = 0.48
VIA_MARGIN = 0.06
PAD = 0.44
GRID = 0.005

# transistor array grid
SLOT = 7.1
ROW = 10.0
STUB_WIDTH = 0.3
STRAP_WIDTH = 0.3
TAP_OFFSET = {"C": -0.7, "E": 0.0, "B": 0.7}
TAP_PAD_Y = 2.35
TIE_SIDE = 1.0

# Metal4 buses of a row, as offsets from its centre: C1 and C2, e and e2 sit in mirrored places,
# and a VSS shield on every row boundary keeps C1 and C2 from facing the next row's buses
ROW_BUS = {"C1": -3.6, "e": -2.4, "E3": -1.2, "VBG": 0.0, "C3": 1.2, "e2": 2.4, "C2": 3.6}
EMITTER_BUS_WIDTH = 0.6
BUS_WIDTH = 0.3
SHIELD_WIDTH = 0.5
# a dummy row keeps the active rows' buses, the collector places on VCORE and the rest on VSS
DUMMY_BUS = {net: "VCORE" if net.startswith("C") else "VSS" for net in ROW_BUS}

# left halves of the active rows, outer slot first; each row is mirrored about the array's centre line
HALF_ROWS = {
    "a": ["q1", "q2", "q3", "q2", "q1", "q3"],
    "b": ["q3", "q2", "q1", "q2", "q3", "q1"],
    "c": ["q2", "q1", "q3", "q2", "q3", "q1"],
    "d": ["q2", "q3", "q1", "q2", "q1", "q3"],
}
ROW_ORDER = ["a", "c", "b", "d", "d", "b", "c", "a"]

# group of each matched transistor: collector, base and emitter nets
GROUPS = {
    "q1": ("C1", "VBG", "e"),
    "q2": ("C2", "VBG", "e2"),
    "q3": ("C3", "VBG", "E3"),
}

# Metal5 trunks between the divider and the array, left to right, with their widths
TRUNKS = [("VTAP_LO", 1.0), ("VTAP_HI", 1.0), ("VCORE", 1.0), ("VBG", 1.0), ("C3", 1.0), ("E3", 2.5), ("VSS", 2.0),
          ("C1", 1.0), ("e", 2.5), ("e2", 2.5), ("C2", 1.0)]
TRUNK_GAP = 1.0
# ports labelled at the top of their trunks; E3, E and VSS are labelled where the precision currents meet
TOP_PORTS = ["VCORE", "VBG", "VTAP_HI", "VTAP_LO", "C1", "C2", "C3"]

# resistor strings
RES_PITCH = 3.0
RES_DUMMIES = 2
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_GAP = 1.2

# matched string: heads, straps and the pads of a group's ends, as distances from the resistor body
HEAD = (0.13, 0.43)
STRAP_REACH = 0.8
END_PAD_REACH = 3.0
# the gaps on both sides of r1 are widened for the e and e2 lines, mirrored so that both sides look alike
LINE_GAP = 3.0
LINE_WIDTH = 2.0
LINK_WIDTH = 3.0
# E3's jog runs above those of e and e2
E3_RISE = LINK_WIDTH + 1.0


def snap(value):
    return round(value / GRID) * GRID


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

    def place(self, cell, x, y):
        # DTrans(x, y) with numbers is a rotation code, not a shift, so always pass a vector
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        x, y = snap(x), snap(y)
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def via_array(self, level, x0, y0, x1, y1):
        """As many vias as fit in the box with the array's margin, centred, and one at least."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, math.floor((x1 - x0 - 2 * VIA_MARGIN - VIA_SIZE) / VIA_PITCH) + 1)
        rows = max(1, math.floor((y1 - y0 - 2 * VIA_MARGIN - VIA_SIZE) / VIA_PITCH) + 1)
        first_x = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2
        first_y = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
        for i in range(columns):
            for j in range(rows):
                self.via(level, first_x + i * VIA_PITCH, first_y + j * VIA_PITCH)

    def stack(self, x, y, low, high):
        """Single vias from metal low up to metal high at one point, with a pad on every metal between."""
        for level in range(low, high + 1):
            self.box(METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(low, high):
            self.via(level, x, y)

    def stack_area(self, x0, y0, x1, y1, low, high):
        """Via arrays from metal low up to metal high over a box, with that box on every metal between."""
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.via_array(level, x0, y0, x1, y1)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Trunks:
    """Vertical Metal5 trunks; a horizontal line reaches its own net's trunk and no further."""

    def __init__(self, drawing, x0):
        self.drawing = drawing
        self.x = {}
        self.width = {}
        self.low = {}
        x = x0
        for net, width in TRUNKS:
            x += TRUNK_GAP
            self.x[net] = x + width / 2
            self.width[net] = width
            x += width
        self.right = x

    def join(self, net, layer, y, x_end, width, x_begin=None):
        """A line on a metal from the trunk to x_end (and back to x_begin), with via arrays up to the trunk."""
        x, half = self.x[net], self.width[net] / 2
        ends = [x - half, x + half, x_end] + ([] if x_begin is None else [x_begin])
        self.drawing.box(METAL[layer], min(ends), y - width / 2, max(ends), y + width / 2)
        self.drawing.stack_area(x - half, y - width / 2, x + half, y + width / 2, layer, 5)
        self.low[net] = min(self.low.get(net, y - width / 2), y - width / 2)

    def draw(self, y1):
        for net, x in self.x.items():
            if net not in self.low:
                raise SystemExit(f"trunk {net} has no connection")
            half = self.width[net] / 2
            self.drawing.box(METAL[5], x - half, self.low[net], x + half, y1)
            if net in TOP_PORTS:
                self.drawing.label(METAL5_TEXT, net, x, y1 - 1.0)


def flip(side):
    return "bottom" if side == "top" else "top"


def exit_side(entry, units):
    """The side at which a chain of units entered at entry leaves its last unit."""
    return flip(entry) if units % 2 else entry


def halves(count, link_below):
    """Left and right halves of a mirrored group, the extra unit of an odd count on the side that puts the link below."""
    options = [(count // 2, count - count // 2), (count - count // 2, count // 2)]
    if min(options[0]) < 2:
        raise SystemExit(f"a mirrored group needs at least two units a half, not {count} in all")
    return next((option for option in options if link_below(*option)), options[0])


def matched_blocks():
    """The matched string as mirrored blocks, outer first: half of r2, half of rc, all of r1 at the centre.

    rc enters its right half at the top from E3 and r2 its left half at the top from e, so the halves' counts
    decide on which side each link between halves and each far end lies.
    """
    if core.R1_UNITS % 2 == 0:
        raise SystemExit("r1 runs from e2 at the bottom to e at the top, so its count must be odd")
    rc_left, rc_right = halves(core.RC_UNITS, lambda left, right: exit_side("top", right) == "bottom")
    r2_left, r2_right = halves(core.R2_UNITS, lambda left, right: exit_side("top", left) == "bottom")
    return [("r2", r2_left), ("rc", rc_left), ("r1", core.R1_UNITS), ("rc", rc_right), ("r2", r2_right)]


def draw_array(drawing, trunks, x0, y0):
    """The npn13G2 array with its dummy ring, tie strips and Metal5 VSS ring; returns its right and top edges."""
    q1_units, q2_units, q3_units = core.Q1_UNITS, core.Q2_UNITS, core.Q3_UNITS
    per_row = {group: sum(1 for g in HALF_ROWS["a"] if g == group) * 2 for group in GROUPS}
    rows = q2_units // per_row["q2"]
    if (q1_units, q2_units, q3_units) != (per_row["q1"] * rows, per_row["q2"] * rows, per_row["q3"] * rows) \
            or rows % len(ROW_ORDER):
        raise SystemExit(f"the array pattern holds Q1, Q2 and Q3 as {per_row} a row, not {q1_units}, {q2_units}, {q3_units}")

    unit = drawing.pcell("npn13G2", Nx=1)
    wide = drawing.pcell("npn13G2", Nx=core.Q2_NX)
    emitter_span = {unit: 0.0, wide: (core.Q2_NX - 1) * 1.85}
    slots = {unit: 1, wide: math.ceil(wide.dbbox().width() / SLOT)}
    bbox_centre_y = unit.dbbox().center().y

    active = [HALF_ROWS[name] for name in ROW_ORDER] * (rows // len(ROW_ORDER))
    layout_rows = [(False, active[0])] + [(True, half) for half in active] + [(False, active[-1])]
    width_slots = 2 + 2 * sum(slots[wide] if group == "q2" else 1 for group in active[0])
    right = x0 + width_slots * SLOT
    top = y0 + len(layout_rows) * ROW
    ring_left = (x0 - 2 * TIE_SIDE, x0 - TIE_SIDE)
    ring_right = (right + TIE_SIDE, right + 2 * TIE_SIDE)

    # tie strips on every row boundary, and side ties between them
    strip = drawing.pcell("ptap1", w=f"{width_slots * SLOT + 4 * TIE_SIDE:g}u", l="1u")
    side = drawing.pcell("ptap1", w=f"{TIE_SIDE:g}u", l=f"{ROW - 2 * TIE_SIDE:g}u")
    for boundary in range(len(layout_rows) + 1):
        y = y0 + boundary * ROW
        drawing.place(strip, x0 - 2 * TIE_SIDE, y - 0.5)
        if boundary < len(layout_rows):
            for x in (ring_left[0], ring_right[0]):
                drawing.place(side, x, y + TIE_SIDE)
    for x_low, x_high in (ring_left, ring_right):
        drawing.box(METAL[1], x_low + 0.16, y0, x_high - 0.16, top)

    # Metal5 ring over the tie ring, reaching down to Metal1 and the shields at every row boundary
    for x_low, x_high in (ring_left, ring_right):
        drawing.box(METAL[5], x_low, y0 - 0.5, x_high, top + 0.5)
    for y in (y0, top):
        drawing.box(METAL[5], ring_left[0], y - 0.5, ring_right[1], y + 0.5)
    for boundary in range(len(layout_rows) + 1):
        y = y0 + boundary * ROW
        trunks.join("VSS", 4, y, ring_right[1], SHIELD_WIDTH)
        for x_low, x_high in (ring_left, ring_right):
            drawing.stack_area(x_low + 0.16, y - 0.3, x_high - 0.16, y + 0.3, 1, 5)

    dummy_count = {unit: 0, wide: 0}
    end_columns = []
    for row, (is_active, half) in enumerate(layout_rows):
        centre_y = y0 + (row + 0.5) * ROW
        origin_y = centre_y - bbox_centre_y
        sequence = ["dummy"] + half + half[::-1] + ["dummy"]
        slot = 0
        for index, group in enumerate(sequence):
            cell = wide if group == "q2" else unit
            centre_x = x0 + (slot + slots[cell] / 2) * SLOT
            drawing.place(cell, centre_x - emitter_span[cell] / 2, origin_y)
            if group == "dummy":
                # a dummy gets an active unit's metal; at a row's end its stubs join the ring's column lines
                dummy_count[cell] += 1
                end_columns.append(centre_x)
                draw_taps(drawing, {"C": None, "B": None, "E": None}, centre_x, origin_y, centre_y)
            else:
                # in a dummy row the buses at the group's places carry VCORE and VSS
                dummy_count[cell] += not is_active
                draw_taps(drawing, dict(zip("CBE", GROUPS[group])), centre_x, origin_y, centre_y)
            slot += slots[cell]

        for net, offset in ROW_BUS.items():
            width = EMITTER_BUS_WIDTH if net in ("e", "e2", "E3") else BUS_WIDTH
            trunk = net if is_active else DUMMY_BUS[net]
            end = right - SLOT if is_active else right
            trunks.join(trunk, 4, centre_y + offset, end, width)

    if (dummy_count[unit], dummy_count[wide]) != (core.DUMMY_NX1_UNITS, core.DUMMY_NX8_UNITS):
        raise SystemExit(f"the array draws {dummy_count[unit]} and {dummy_count[wide]} dummies, "
                         f"the netlist holds {core.DUMMY_NX1_UNITS} and {core.DUMMY_NX8_UNITS}")

    # column lines of the end dummies: collectors to the dummy rows' VCORE buses, bases and emitters to VSS
    for x in sorted(set(end_columns)):
        for terminal, offset in TAP_OFFSET.items():
            line_x = x + offset
            drawing.box(METAL[3], line_x - STUB_WIDTH / 2, y0 + 0.5, line_x + STUB_WIDTH / 2, top - 0.5)
            for row in (0, len(layout_rows) - 1):
                centre_y = y0 + (row + 0.5) * ROW
                for net, offset_y in ROW_BUS.items():
                    if (DUMMY_BUS[net] == "VCORE") == (terminal == "C"):
                        drawing.via(3, line_x, centre_y + offset_y)
                        break
    return right + 2 * TIE_SIDE, top


def draw_taps(drawing, nets, x, origin_y, centre_y):
    """Collector, base and emitter of one device, each by a Metal3 stub to the bus at its net's place in the row.

    A net of None leaves the stub to a column line drawn over the whole array.
    """
    for terminal in ("C", "E", "B"):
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
        if nets[terminal] is None:
            continue
        bus_y = centre_y + ROW_BUS[nets[terminal]]
        drawing.box(METAL[3], tap_x - STUB_WIDTH / 2, min(pad_y, bus_y) - 0.25, tap_x + STUB_WIDTH / 2, max(pad_y, bus_y) + 0.25)
        drawing.via(3, tap_x, bus_y)


def draw_divider(drawing, trunks, x0, y0):
    """The base divider and the tap as one serpentine of identical rppd units; returns its top edge.

    From VSS at the left the chain runs through RT2, RT1, RB1 and RB2 back to VSS at the right, every pair of
    neighbours joined by the same Metal1 strap, alternately at the bottom and the top. VCORE and VBG are the
    straps where one group meets the next, so every unit is wired alike and no link runs beside another. RT2 and
    RT1 are not joined: VTAP_LO and VTAP_HI are tapped at their own heads, because the level trim's fine string
    is placed between them.
    """
    length = core.DIVIDER_UNIT_L_UM
    unit = drawing.pcell("rppd", w=f"{core.RPPD_WIDTH_UM:g}u", l=f"{length:g}u")
    # each group with the nets at its two ends, in the order of the chain
    chain = [(core.RT2_UNITS, "VSS", "VTAP_LO"), (core.RT1_UNITS, "VTAP_HI", "VCORE"),
             (core.RB1_UNITS, "VCORE", "VBG"), (core.RB2_UNITS, "VBG", "VSS")]
    units = sum(count for count, _, _ in chain)
    x_of = [x0 + (RES_DUMMIES + k) * RES_PITCH for k in range(units)]
    dummies = [x0 + k * RES_PITCH for k in range(RES_DUMMIES)] + \
              [x0 + (RES_DUMMIES + units + k) * RES_PITCH for k in range(RES_DUMMIES)]
    for x in x_of + dummies:
        drawing.place(unit, x, y0)

    def head(x, side):
        if side == "top":
            return x + 0.02, x + core.RPPD_WIDTH_UM - 0.02, y0 + length + HEAD[0], y0 + length + STRAP_REACH
        return x + 0.02, x + core.RPPD_WIDTH_UM - 0.02, y0 - STRAP_REACH, y0 - HEAD[0]

    # group boundaries by the last unit before them; each net is tapped by its own Metal2 track to its trunk
    boundaries, position = {}, 0
    for (count, _, end), (_, start, _) in zip(chain, chain[1:]):
        position += count
        boundaries[position - 1] = (end, start)

    side, tap_sides = "bottom", {}
    for k in range(units - 1):
        side = "top" if side == "bottom" else "bottom"
        end, start = boundaries.get(k, (None, None))
        if end is not None and end != start:
            tap_sides[end] = (side, x_of[k] + core.RPPD_WIDTH_UM / 2)
            tap_sides[start] = (side, x_of[k + 1] + core.RPPD_WIDTH_UM / 2)
            continue
        a0, _, low, high = head(x_of[k], side)
        _, b1, _, _ = head(x_of[k + 1], side)
        drawing.box(METAL[1], a0, low, b1, high)
        if end is not None:
            tap_sides[end] = (side, (x_of[k] + x_of[k + 1] + core.RPPD_WIDTH_UM) / 2)
    end_side = "top" if side == "bottom" else "bottom"

    track_y = {}
    for side in ("bottom", "top"):
        nets = [net for net, (s, _) in tap_sides.items() if s == side]
        for j, net in enumerate(nets):
            offset = TRACK_GAP + j * TRACK_PITCH
            track_y[net] = y0 - offset if side == "bottom" else y0 + length + offset
    for net, (side, x) in tap_sides.items():
        y = track_y[net]
        inner = y0 - HEAD[0] if side == "bottom" else y0 + length + HEAD[0]
        drawing.box(METAL[1], x - 0.2, inner, x + 0.2, y + (0.2 if side == "top" else -0.2))
        drawing.via(1, x, y)
        trunks.join(net, 2, y, x - 0.3, TRACK_WIDTH)

    # ties along all four sides, outside the tracks; VSS ends and dummies on them
    count = {side: sum(1 for s, _ in tap_sides.values() if s == side) for side in ("bottom", "top")}
    width = (len(x_of) + len(dummies)) * RES_PITCH
    strip = drawing.pcell("ptap1", w=f"{width:g}u", l="1u")
    bottom = y0 - TRACK_GAP - count["bottom"] * TRACK_PITCH - 1.5
    top = y0 + length + TRACK_GAP + count["top"] * TRACK_PITCH + 0.5
    for y in (bottom, top):
        drawing.place(strip, x0 - 0.5, y)
        trunks.join("VSS", 1, y + 0.5, x0, 0.94)
    ends = [(x_of[0], "bottom"), (x_of[-1], end_side)]
    for x, side in ends + [(x, side) for x in dummies for side in ("bottom", "top")]:
        if side == "bottom":
            drawing.box(METAL[1], x + 0.02, bottom + 0.5, x + core.RPPD_WIDTH_UM - 0.02, y0 - HEAD[0])
        else:
            drawing.box(METAL[1], x + 0.02, y0 + length + HEAD[0], x + core.RPPD_WIDTH_UM - 0.02, top + 0.5)
    column = drawing.pcell("ptap1", w="1u", l=f"{top - bottom - 1.0:g}u")
    for x in (x0 - 2.5, x0 - 0.5 + width + 1.0):
        drawing.place(column, x, bottom + 1.0)
        drawing.box(METAL[1], x + 0.08, bottom + 0.5, x + 0.92, top + 0.5)
        for y in (bottom, top):
            drawing.box(METAL[1], min(x + 0.08, x0 - 0.5), y + 0.08, max(x + 0.92, x0 - 0.5 + width), y + 0.92)
    return top + 1.0


class MatchedString:
    """R1, R2 and RC as one row of identical rppd units in mirrored blocks, every unit wired alike.

    Neighbouring units of a block are joined by the same short Metal1 strap, alternately at the top and the
    bottom, so the wiring of a block scales with its unit count. Only a group's ends and the two links between
    the halves of rc and r2 are drawn apart from that, on via arrays and wide metal.
    """

    def __init__(self, drawing, x_centre, y0):
        self.drawing = drawing
        self.length = core.MATCHED_UNIT_L_UM
        self.y0 = y0
        self.unit = drawing.pcell("rppd", w=f"{core.RPPD_WIDTH_UM:g}u", l=f"{self.length:g}u")

        self.groups = []
        for group, count in matched_blocks():
            self.groups += [group] * count
        r1 = [k for k, group in enumerate(self.groups) if group == "r1"]
        self.r1_first, self.r1_last = r1[0], r1[-1]
        # positions of the active units, the two gaps beside r1 widened for the e and e2 lines
        offsets = []
        x = 0.0
        for k in range(len(self.groups)):
            if k in (self.r1_first, self.r1_last + 1):
                x += LINE_GAP - (RES_PITCH - core.RPPD_WIDTH_UM)
            offsets.append(x)
            x += RES_PITCH
        centre = (offsets[self.r1_first] + offsets[self.r1_last] + core.RPPD_WIDTH_UM) / 2
        self.x = [x_centre - centre + offset for offset in offsets]
        self.dummies = [self.x[0] - (RES_DUMMIES - k) * RES_PITCH for k in range(RES_DUMMIES)] + \
                       [self.x[-1] + (k + 1) * RES_PITCH for k in range(RES_DUMMIES)]
        self.right_edge = self.dummies[-1] + core.RPPD_WIDTH_UM + 1.5

        def members(group, left):
            return [k for k, g in enumerate(self.groups) if g == group and (k < self.r1_first) == left]

        self.rc_left, self.rc_right = members("rc", True), members("rc", False)
        self.r2_left, self.r2_right = members("r2", True), members("r2", False)
        self.rc_link_side = exit_side("top", len(self.rc_right))
        self.rc_e_side = exit_side(self.rc_link_side, len(self.rc_left))
        self.r2_link_side = exit_side("top", len(self.r2_left))
        self.r2_end_side = exit_side(self.r2_link_side, len(self.r2_right))

        # tracks above the string, lowest first: rc's link if it runs there, r2's start, r2's link if it runs there;
        # a track crosses the lines and columns of other nets on Metal4 and Metal5 only
        top = [name for name, side in (("rc", self.rc_link_side),) if side == "top"] + ["r2_start"] + \
              [name for name, side in (("r2", self.r2_link_side),) if side == "top"]
        base = END_PAD_REACH + 0.6 + 1.0 + 0.6
        self.track_y = {name: self.outward("top", base + j * (LINK_WIDTH + 1.0) + LINK_WIDTH / 2) for j, name in enumerate(top)}
        self.line_top = self.outward("top", base + len(top) * LINK_WIDTH + (len(top) - 1) * 1.0)
        bottom = [name for name, side in (("rc", self.rc_link_side), ("r2", self.r2_link_side)) if side == "bottom"]
        line_bottom = self.outward("bottom", END_PAD_REACH)
        self.bottom_track_y = {name: line_bottom - 1.0 - (j + 0.5) * LINK_WIDTH - j * 1.0 for j, name in enumerate(bottom)}
        self.bottom_tracks = max(1, len(bottom))

    def head(self, k, side):
        """Top or bottom contact head of active unit k, as its Metal1 box edges (x0, x1, inner y, outer y)."""
        x = self.x[k]
        if side == "top":
            return x + 0.02, x + core.RPPD_WIDTH_UM - 0.02, self.y0 + self.length + HEAD[0], self.y0 + self.length + HEAD[1]
        return x + 0.02, x + core.RPPD_WIDTH_UM - 0.02, self.y0 - HEAD[0], self.y0 - HEAD[1]

    def outward(self, side, reach):
        return self.y0 + self.length + reach if side == "top" else self.y0 - reach

    def chain(self, units, entry):
        """Straps along units in order, entered at side entry of the first; returns the exit side of the last."""
        side = entry
        for first, second in zip(units, units[1:]):
            side = flip(side)
            x0, _, inner, _ = self.head(min(first, second), side)
            _, x1, _, _ = self.head(max(first, second), side)
            self.drawing.box(METAL[1], x0, inner, x1, self.outward(side, STRAP_REACH))
        return flip(side)

    def end_pad(self, k, side, toward=0.0):
        """Metal1 and Metal2 over a via array at a group's end, widened by toward (+ right, - left)."""
        x0, x1, inner, _ = self.head(k, side)
        x0, x1 = (x0, x1 + toward) if toward > 0 else (x0 + toward, x1)
        outer = self.outward(side, END_PAD_REACH)
        self.drawing.stack_area(x0, inner, x1, outer, 1, 2)
        return x0, x1, inner, outer

    def top_column(self, k, y):
        """A group's end at the top of unit k, carried on Metal2 and Metal3 up to a track centred at y."""
        a0, a1, inner, _ = self.end_pad(k, "top")
        self.drawing.stack_area(a0, inner, a1, y + LINK_WIDTH / 2, 2, 3)
        return a0, a1

    def draw(self, trunks, jog_y):
        drawing = self.drawing
        for x in self.x + self.dummies:
            drawing.place(self.unit, x, self.y0)

        r1 = list(range(self.r1_first, self.r1_last + 1))
        rc_left, rc_right, r2_left, r2_right = self.rc_left, self.rc_right, self.r2_left, self.r2_right

        # r1 from e2 at the bottom of its right end to e at the top of its left end
        if self.chain(r1[::-1], "bottom") != "top":
            raise SystemExit("r1 must leave its left end at the top")
        # rc from E3 at the top of its right end, through both halves, to e beside r1
        self.chain(rc_right[::-1], "top")
        self.chain(rc_left, self.rc_link_side)
        # r2 from e to the inner end of its left half, out to the left end, over to its right half and VSS
        self.chain(r2_left[::-1], "top")
        self.chain(r2_right, self.r2_link_side)

        gap_left = (self.x[self.r1_first - 1] + core.RPPD_WIDTH_UM + self.x[self.r1_first]) / 2
        gap_right = (self.x[self.r1_last] + core.RPPD_WIDTH_UM + self.x[self.r1_last + 1]) / 2
        line_bottom = self.outward("bottom", END_PAD_REACH)

        # node e: r1's top head, and rc's when rc ends at the top, on one Metal1 plate across the left gap
        _, x1, inner, _ = self.head(self.r1_first, "top")
        x0 = self.head(rc_left[-1], "top")[0] if self.rc_e_side == "top" else gap_left - LINE_WIDTH / 2
        plate_top = self.outward("top", END_PAD_REACH)
        drawing.box(METAL[1], x0, inner, x1, plate_top)
        self.line(gap_left, line_bottom, jog_y, via_low=inner, via_high=plate_top)
        trunks.join("e", 4, jog_y, gap_left - LINE_WIDTH / 2, LINK_WIDTH)
        # an odd rc ends at the bottom, on a pad widened to the e line
        if self.rc_e_side == "bottom":
            k = rc_left[-1]
            self.end_pad(k, "bottom", toward=gap_left + LINE_WIDTH / 2 - self.x[k] - core.RPPD_WIDTH_UM)

        # node e2: r1's right end, by its own line in the right gap
        self.end_pad(self.r1_last, "bottom", toward=gap_right - self.x[self.r1_last] - core.RPPD_WIDTH_UM + LINE_WIDTH / 2)
        self.line(gap_right, line_bottom, jog_y)
        trunks.join("e2", 4, jog_y, gap_right + LINE_WIDTH / 2, LINK_WIDTH)
        # the emitters' labels come first, so that the extraction joins Q1's emitters at the foot of the trunk
        for net in ("e", "e2"):
            drawing.label(METAL4_TEXT, net, trunks.x[net], jog_y)
        # port E where the e line meets the string, so that a trim current meets R2 as the core's currents do
        drawing.label(METAL2_TEXT, "E", gap_left, (inner + plate_top) / 2)

        # r2's start: off the e line on Metal3 and Metal4, over to the inner end of r2's left half
        y = self.track_y["r2_start"]
        a0, a1 = self.top_column(r2_left[-1], y)
        for level in (3, 4):
            drawing.box(METAL[level], a0, y - LINK_WIDTH / 2, gap_left + LINE_WIDTH / 2, y + LINK_WIDTH / 2)
        drawing.via_array(3, a0, y - LINK_WIDTH / 2, gap_left + LINE_WIDTH / 2, y + LINK_WIDTH / 2)

        # E3 at the top of rc's right end, its jog on Metal3 and Metal4
        k = rc_right[-1]
        a0, a1, inner, outer = self.end_pad(k, "top")
        e3_y = jog_y + E3_RISE
        drawing.stack_area(a0, inner, a1, e3_y + LINK_WIDTH / 2, 2, 3)
        drawing.stack_area(a0, e3_y - LINK_WIDTH / 2, a1, e3_y + LINK_WIDTH / 2, 3, 4)
        trunks.join("E3", 4, e3_y, a1, LINK_WIDTH)
        trunk_x, half = trunks.x["E3"], trunks.width["E3"] / 2
        drawing.box(METAL[3], trunk_x - half, e3_y - LINK_WIDTH / 2, a1, e3_y + LINK_WIDTH / 2)
        drawing.via_array(3, trunk_x - half, e3_y - LINK_WIDTH / 2, trunk_x + half, e3_y + LINK_WIDTH / 2)
        drawing.label(METAL4_TEXT, "E3", trunk_x, e3_y)

        # links between the halves of rc and of r2: below the string on Metal2 to Metal4, or above it on
        # Metal4 and Metal5, over the lines and columns of other nets
        for name, a, b, side in [("rc", rc_right[0], rc_left[0], self.rc_link_side),
                                 ("r2", r2_left[0], r2_right[0], self.r2_link_side)]:
            ends = []
            if side == "bottom":
                track = self.bottom_track_y[name]
                for k in (a, b):
                    p0, p1, inner, outer = self.end_pad(k, "bottom")
                    drawing.box(METAL[2], p0, inner, p1, track - LINK_WIDTH / 2)
                    ends += [p0, p1]
                drawing.stack_area(min(ends), track - LINK_WIDTH / 2, max(ends), track + LINK_WIDTH / 2, 2, 4)
                continue
            track = self.track_y[name]
            for k in (a, b):
                p0, p1 = self.top_column(k, track)
                drawing.via_array(3, p0, track - LINK_WIDTH / 2, p1, track + LINK_WIDTH / 2)
                ends += [p0, p1]
            drawing.stack_area(min(ends), track - LINK_WIDTH / 2, max(ends), track + LINK_WIDTH / 2, 4, 5)

        # VSS at r2's right end: at the top it rises there, at the bottom a strap takes it past the string's end
        k = r2_right[-1]
        a0, a1, inner, outer = self.end_pad(k, self.r2_end_side)
        drawing.label(METAL2_TEXT, "VSS", (a0 + a1) / 2, (inner + outer) / 2)
        if self.r2_end_side == "top":
            self.riser = (a0, a1, self.outward("top", HEAD[0]))
        else:
            x0 = self.right_edge + 0.5
            drawing.box(METAL[2], a0, outer, x0 + LINE_WIDTH, inner)
            self.riser = (x0, x0 + LINE_WIDTH, outer)

        # dummies: both heads on the tie strips
        return self.ties()

    def line(self, x, y_low, y_high, via_low=None, via_high=None):
        """A Metal2 line in a gap beside r1, up to its jog, with a via array onto Metal1 between via_low and via_high."""
        drawing = self.drawing
        x0, x1 = x - LINE_WIDTH / 2, x + LINE_WIDTH / 2
        drawing.stack_area(x0, y_low, x1, y_high - LINK_WIDTH / 2, 2, 3)
        if via_low is not None:
            drawing.box(METAL[1], x0, via_low, x1, via_high)
            drawing.via_array(1, x0, via_low, x1, via_high)
        drawing.stack_area(x0, y_high - LINK_WIDTH / 2, x1, y_high + LINK_WIDTH / 2, 2, 4)

    def ties(self):
        """Tie strips along both sides of the string, with the dummies' heads on them; returns (bottom, top)."""
        drawing = self.drawing
        left = self.dummies[0] - 1.5
        right = self.right_edge
        top = self.outward("top", END_PAD_REACH + 0.6)
        tracks = self.bottom_tracks
        bottom = self.outward("bottom", END_PAD_REACH + 1.0 + tracks * LINK_WIDTH + (tracks - 1) * 1.0 + 1.6)
        strip = drawing.pcell("ptap1", w=f"{right - left:g}u", l="1u")
        for y in (bottom, top):
            drawing.place(strip, left, y)
        for x in self.dummies:
            drawing.box(METAL[1], x + 0.02, self.outward("top", HEAD[0]), x + core.RPPD_WIDTH_UM - 0.02, top + 0.5)
            drawing.box(METAL[1], x + 0.02, bottom + 0.5, x + core.RPPD_WIDTH_UM - 0.02, self.outward("bottom", HEAD[0]))
        for x in (left + 0.08, right - 0.92):
            drawing.box(METAL[1], x, bottom + 0.08, x + 0.84, top + 0.92)
        self.top_strip = top
        return bottom, top + 1.0


def check_first_labels(gds):
    """The extraction joins a group's emitters at the first label of their net, in the order of the written file.

    That must be the label at the foot of the e trunk, not the E port on the string, or Q1's emitters would skip
    the line and jog that Q2's take.
    """
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    first = next(text for index in layout.layer_indexes() for text in db.Texts(cell.shapes(index)).each()
                 if text.string.lower() == "e")
    if first.string != "e":
        raise SystemExit(f"the first label of node e is {first.string}, not the one at the foot of its trunk")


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

    # the divider on the left, the trunks between it and the array, the matched string under the trunks
    divider_x0 = 4.0
    divider_units = core.RB1_UNITS + core.RB2_UNITS + core.RT1_UNITS + core.RT2_UNITS + 2 * RES_DUMMIES
    trunks = Trunks(drawing, divider_x0 + divider_units * RES_PITCH + 3.0)
    array_x0 = trunks.right + 2.0 + 2 * TIE_SIDE

    string_y0 = 16.0
    matched = MatchedString(drawing, (trunks.x["e"] + trunks.x["e2"]) / 2, string_y0)
    jog_y = matched.line_top + 0.6 + LINK_WIDTH / 2
    matched.draw(trunks, jog_y)

    divider_y0 = jog_y + E3_RISE + LINK_WIDTH / 2 + 1.0 + 12.0
    divider_top = draw_divider(drawing, trunks, divider_x0, divider_y0)
    array_right, array_top = draw_array(drawing, trunks, array_x0, divider_y0 + 0.5)

    # r2's return: up from its end to the array's Metal5 ring, tied to the string's top strip on the way
    x0, x1, low = matched.riser
    ring_y = divider_y0 + 0.5
    drawing.box(METAL[2], x0, low, x1, ring_y)
    drawing.box(METAL[1], min(x0, matched.right_edge - 0.92), matched.top_strip + 0.08, x1, matched.top_strip + 0.92)
    drawing.via_array(1, x0, matched.top_strip + 0.08, x1, matched.top_strip + 0.92)
    drawing.stack_area(x0, ring_y - 0.45, x1, ring_y + 0.45, 2, 5)
    if not (array_x0 < x0 and x1 < array_right):
        raise SystemExit("r2's return must lie under the array to reach VSS there")

    trunks.draw(max(divider_top, array_top) + 3.0)

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(arguments.gds))
    check_first_labels(arguments.gds)
    if not arguments.no_image:
        render(arguments.gds, arguments.image)


if __name__ == "__main__":
    main()
