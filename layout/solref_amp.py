# ---------------------------------------------------------------------------
# solref_amp.py : layout of the error amplifier
# ---------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from banks import HALF, size, via, wire  # noqa: E402
from common import SIZING, Canvas, fail, microns, require, sizing  # noqa: E402


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# MN3 and MN4 stand in one row at the bottom, MP5 and MP6 in one row above
# it in an n-well with its own tie ring, and a substrate-tie ring surrounds
# both. Every device is turned by 90 degrees. In each row the k-th device of
# one branch stands beside the k-th of the other, with a dummy at each end.
# A series string starts at its rail on the row's far side and ends on the
# side that faces the band of Metal3 tracks between the rows. Drains reach
# their tracks on stubs from the near end, and sources off the rail on
# risers in the gap to the right of their device. The input row's verticals
# are Metal2 and the load row's Metal4, so that the two never meet.

DEVICE_GAP   = 1.20
PAD_HEIGHT   = 0.30
PAD_LEAST    = 0.30     # least pad width, for a via and the Metal1 area (M1.d)
RISER_X      = 0.30     # riser centre beyond the device's right edge
TAB_LEFT     = 0.37     # gate tab beyond the active
CONTACT_X    = 0.22     # 0.14 um from the active (Cnt.e)
TAB_HALF     = 0.16
STRIP_LEFT   = 0.35     # dummy tie strip over the gate tab
STRIP_RIGHT  = 0.09
LINE_OFFSET  = 0.45     # input gate lines above and below the middle
EXIT_X       = 0.75     # gate line via, left of the first active device
TRACK_PITCH  = 0.60
TRACK_SPACE  = 0.40
BAND_GAP     = 0.90     # device end to the first track
WELL_GAP     = 1.00     # last track to the n-well
WELL_GROWTH  = 0.24
WELL_RING    = 1.50     # n-well to the substrate ring (NW.f, NBL.f)
NTAP_WIDTH   = 1.00     # NBL.a
NTAP_INSET   = 0.08
NTAP_MARGIN  = 1.00
PTAP_WIDTH   = 0.78
PTAP_INSET   = 0.14
PTAP_MARGIN  = 1.00
PIN_LENGTH   = 0.50
GRID         = 0.01
RIGHT_PINS   = ("X", "VFB")

# Least sizes that the layout holds: both gate lines need room on the channel
W_LEAST      = 0.50     # a drain stub and a source riser, each 0.3 um wide, keep Mn.b between them
L_LEAST      = 2.00
COUNT_MOST   = 100

TURN = db.DCplxTrans(1.0, 90, False, 0, 0)


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

class Branch:
    """A branch of series strings, its legs in parallel from rail to drain."""

    def __init__(self, name, gate, drain, rail, legs, series):
        self.name, self.gate, self.drain, self.rail = name, gate, drain, rail
        self.legs, self.series = legs, series

    def source_of(self, leg, index):
        return self.rail if index == 0 else f"{self.name}_{leg}_{index}"

    def drain_of(self, leg, index):
        return self.drain if index == self.series - 1 else f"{self.name}_{leg}_{index + 1}"


def slots(first, second):
    """Row order, left to right, as (branch, leg, index); dummies are None.

    The pairs of devices stand in turn as AB and BA, so that the two
    branches share their centroid wherever the row holds an even number of
    pairs, and a third of a pitch apart otherwise, or a whole pitch where
    the row holds a single pair.
    """
    inner = []
    for leg in range(first.legs):
        for index in range(first.series):
            pair = [(first, leg, index), (second, leg, index)]
            inner += pair if len(inner) % 4 == 0 else pair[::-1]
    return [None] + inner + [None]


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

class Row:
    """One row of turned devices on one rail.

    near is "top" when the band lies above the row, and metal is the level
    of the verticals (2 or 4) that carry every source riser and drain stub
    to the band. The gate nets of the row get Metal1 lines across the
    channels, the first above the middle and the second below it.
    """

    def __init__(self, canvas, device, order, rail, near, metal):
        self.canvas, self.device, self.order, self.rail = canvas, device, order, rail
        self.near, self.metal = near, metal
        self.active = canvas.extent(device, "Activ").transformed(TURN)
        self.width = self.active.width()
        self.length = self.active.height()
        self.pitch = self.width + DEVICE_GAP
        self.span = len(order) * self.pitch - DEVICE_GAP
        self.pad = max(self.width, PAD_LEAST)
        gates = list(dict.fromkeys(slot[0].gate for slot in order if slot is not None))
        offsets = [0] if len(gates) == 1 else [LINE_OFFSET, -LINE_OFFSET]
        self.lines = {gate: self.length / 2 + offset for gate, offset in zip(gates, offsets)}
        self.left = 0
        self.bottom = 0
        self.verticals = []

    def x(self, position):
        return self.left + position * self.pitch

    def exit_x(self):
        first = next(position for position, slot in enumerate(self.order) if slot is not None)
        return self.x(first) - EXIT_X

    def plan(self):
        """Every riser and stub as (net, x, end), end being far for a source and near for a drain."""
        found = []
        for position, slot in enumerate(self.order):
            if slot is None:
                continue
            branch, leg, index = slot
            x = self.x(position)
            if index > 0:
                found.append((branch.source_of(leg, index), x + self.width + RISER_X, "far"))
            found.append((branch.drain_of(leg, index), x + self.width / 2, "near"))
        return found

    def draw(self, rail_y):
        """The devices, their pads, gate lines and via stacks; returns the x of the gate line exit."""
        canvas = self.canvas
        low, high = self.bottom + PAD_HEIGHT / 2, self.bottom + self.length - PAD_HEIGHT / 2
        end_y = {"far": low, "near": high} if self.near == "top" else {"far": high, "near": low}
        far_y, near_y = end_y["far"], end_y["near"]
        last_tab = {}

        for position, slot in enumerate(self.order):
            x = self.x(position)
            canvas.place(self.device, x - self.active.left, self.bottom - self.active.bottom, 90)
            pad_left = x + self.width / 2 - self.pad / 2
            pad_right = pad_left + self.pad
            for y in (far_y, near_y):
                canvas.rect("Metal1", pad_left, y - PAD_HEIGHT / 2, pad_right, y + PAD_HEIGHT / 2)

            # Gate tab on the left
            gate = self.rail if slot is None else slot[0].gate
            tab_y = self.bottom + (self.length / 2 if slot is None else self.lines[gate])
            canvas.rect("GatPoly", x - TAB_LEFT, tab_y - TAB_HALF, x, tab_y + TAB_HALF)
            canvas.cut("Cont", x - CONTACT_X, tab_y)
            last_tab[gate] = x - CONTACT_X

            # Rail strap from the far pad
            if slot is None or slot[2] == 0:
                canvas.rect("Metal1", pad_left, min(far_y, rail_y), pad_right, max(far_y, rail_y))

            # Dummies tie gate and drain to the source
            if slot is None:
                for y in (far_y, near_y):
                    canvas.rect("Metal1", x - STRIP_LEFT, y - PAD_HEIGHT / 2, pad_left, y + PAD_HEIGHT / 2)
                canvas.rect("Metal1", x - STRIP_LEFT, min(far_y, near_y), x - STRIP_RIGHT, max(far_y, near_y))

        # Risers and stubs
        for net, x, end in self.plan():
            y = end_y[end]
            if end == "far":
                canvas.rect("Metal1", x - RISER_X - self.width / 2, y - PAD_HEIGHT / 2, x + HALF, y + PAD_HEIGHT / 2)
            via(canvas, x, y, 1, self.metal)
            self.verticals.append((net, x, y))

        # Gate lines from the exit to the last tab of each net
        start = self.exit_x()
        for gate, height in self.lines.items():
            y = self.bottom + height
            wire(canvas, "Metal1", start, y, last_tab[gate], y)
            via(canvas, start, y, 1, self.metal)
        return start


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

def pack(spans):
    """Track levels, lowest first, for (net, left, right) spans, no two on one level closer than TRACK_SPACE."""
    ends, level = [], {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[0])):
        for index, end in enumerate(ends):
            if left - end >= TRACK_SPACE:
                ends[index] = right
                level[net] = index
                break
        else:
            level[net] = len(ends)
            ends.append(right)
    return level, len(ends)


def grid(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def count(data, table, key):
    value = require(data, table, key, int, 1)
    if value > COUNT_MOST:
        fail(f"{SIZING}: [{table}] {key} must be at most {COUNT_MOST}, not {value}")
    return value


def build():
    data = sizing()
    input_w = size(data, "unit_nmos", "w_um", W_LEAST)
    input_l = size(data, "unit_nmos", "l_um", L_LEAST)
    legs = count(data, "amplifier", "input_parallel")
    input_series = count(data, "amplifier", "input_series")
    load_w = size(data, "amplifier", "load_w_um", W_LEAST)
    load_series = count(data, "amplifier", "load_series")
    load_l = size(data, "mirror_pmos", "l_um", L_LEAST)

    canvas = Canvas("solref_amp")
    mn3 = Branch("MN3", "VB", "X", "VSS", legs, input_series)
    mn4 = Branch("MN4", "VA", "VFB", "VSS", legs, input_series)
    mp5 = Branch("MP5", "X", "X", "VDD", 1, load_series)
    mp6 = Branch("MP6", "X", "VFB", "VDD", 1, load_series)

    nmos = canvas.device("nmos", model="sg13_lv_nmos", w=microns(input_w), l=microns(input_l), ng="1")
    pmos = canvas.device("pmos", model="sg13_lv_pmos", w=microns(load_w), l=microns(load_l), ng="1")
    lower = Row(canvas, nmos, slots(mn3, mn4), "VSS", "top", 2)
    upper = Row(canvas, pmos, slots(mp5, mp6), "VDD", "bottom", 4)

    # Rows share one centre line
    lower.left = grid((upper.span - lower.span) / 2)

    # Track levels
    points = {}
    for net, x, _ in lower.plan() + upper.plan() + [("X", upper.exit_x(), "gate")]:
        points.setdefault(net, []).append(x)
    spans = [(net, min(xs) - HALF, math.inf if net in RIGHT_PINS else max(xs) + HALF) for net, xs in points.items()]
    level, levels = pack(spans)

    # Heights, from the input row upwards
    first_track = lower.length + BAND_GAP
    track_y = {net: first_track + index * TRACK_PITCH for net, index in level.items()}
    well_bottom = first_track + (levels - 1) * TRACK_PITCH + HALF + WELL_GAP
    ntap_bottom = well_bottom + WELL_GROWTH + NTAP_WIDTH
    upper.bottom = ntap_bottom + NTAP_MARGIN
    ntap_top = upper.bottom + upper.length + NTAP_MARGIN
    well_top = ntap_top + NTAP_WIDTH + WELL_GROWTH
    ntap_left, ntap_right = upper.left - NTAP_MARGIN - TAB_LEFT, upper.left + upper.span + NTAP_MARGIN
    well_left, well_right = ntap_left - NTAP_WIDTH - WELL_GROWTH, ntap_right + NTAP_WIDTH + WELL_GROWTH

    ptap_left = min(well_left - WELL_RING, lower.left - TAB_LEFT - PTAP_MARGIN)
    ptap_right = max(well_right + WELL_RING, lower.left + lower.span + PTAP_MARGIN)
    ptap_bottom = -PTAP_MARGIN
    ptap_top = well_top + WELL_RING
    outer_left, outer_right = ptap_left - PTAP_WIDTH, ptap_right + PTAP_WIDTH
    outer_top = ptap_top + PTAP_WIDTH

    # Devices
    input_exit = lower.draw(ptap_bottom - PTAP_WIDTH / 2)
    load_exit = upper.draw(ntap_top + NTAP_WIDTH / 2)

    # The load gate line drops to the X track on Metal4
    upper.verticals.append(("X", load_exit, upper.bottom + upper.lines["X"]))

    # Verticals and tracks
    for row, cut in ((lower, 2), (upper, 3)):
        for net, x, y in row.verticals:
            wire(canvas, f"Metal{row.metal}", x, y, x, track_y[net])
            via(canvas, x, track_y[net], cut, cut + 1)
    for net, xs in points.items():
        right = outer_right - HALF if net in RIGHT_PINS else max(xs)
        wire(canvas, "Metal3", min(xs), track_y[net], right, track_y[net])

    # Rings and well
    canvas.tie_ring("ptap1", ptap_left, ptap_bottom, ptap_right, ptap_top, PTAP_WIDTH, PTAP_INSET, "VSS")
    canvas.tie_ring("ntap1", ntap_left, ntap_bottom, ntap_right, ntap_top, NTAP_WIDTH, NTAP_INSET, "VDD",
                    label_side="top")
    canvas.rect("NWell", well_left, well_bottom, well_right, well_top)

    # Pins
    for net, height in lower.lines.items():
        y = lower.bottom + height
        canvas.rect("Metal2", outer_left, y - HALF, input_exit + HALF, y + HALF)
        canvas.label("Metal2", outer_left, y - HALF, outer_left + PIN_LENGTH, y + HALF, net)
    for net in RIGHT_PINS:
        y = track_y[net]
        canvas.label("Metal3", outer_right - PIN_LENGTH, y - HALF, outer_right, y + HALF, net)
    vdd_x = grid((ntap_left + ntap_right) / 2)
    vdd_y = ntap_top + NTAP_WIDTH / 2
    canvas.cut("Via1", vdd_x, vdd_y)
    canvas.rect("Metal2", vdd_x - HALF, vdd_y - HALF, vdd_x + HALF, outer_top)
    canvas.label("Metal2", vdd_x - HALF, outer_top - PIN_LENGTH, vdd_x + HALF, outer_top, "VDD")

    canvas.write()


build()
