# ---------------------------------------------------------------------------
# banks.py : thick-oxide switch banks of the trim cells
# ---------------------------------------------------------------------------

import math

import klayout.db as db

from common import SIZING, fail, microns, require, size  # noqa: F401


# ---------------------------------------------------------------------------
# Rules and pitches
# ---------------------------------------------------------------------------
# Every wire is 0.3 um wide, which stays at the narrow-line spacing of M1.e
# and Mn.e, and every via sits 0.15 um inside a wire end (V1.c1, Mn.c1).

HALF         = 0.15
PAD          = 0.25     # half length of a via landing, for the least metal area (Mn.d)
TRACK_PITCH  = 0.60
TRACK_FIRST  = 0.60     # below the active, to the first tap track
STRIP_JOIN   = 0.20     # overlap of a strip extension with the kit's strip
GROUP_GAP    = 1.20     # active to active between groups, holds one tap pin
GATE_BAR     = 0.50     # poly bar across the finger tops
TGO_MARGIN   = 0.40     # ThickGateOx beyond the PCell's own marker (TGO.e merges)
TGO_B        = 0.27     # ThickGateOx to outside Activ
RING_WIDTH   = 0.78
RING_INSET   = 0.14
RING_SPACE   = 0.80
PIN_LENGTH   = 0.50

# Fitted ranges of the kit's models and the tool's largest count
HV_W_LEAST   = 0.35
HV_L_LEAST   = 0.45
LV_W_LEAST   = 0.15
LV_L_LEAST   = 0.13
COUNT_MOST   = 1000


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def counts(data, table, key, length=None):
    values = require(data, table, key, list, 1)
    if max(values) > COUNT_MOST:
        fail(f"{SIZING}: [{table}] {key} must hold numbers of at most {COUNT_MOST}, not {values!r}")
    if length is not None and len(values) != length:
        fail(f"{SIZING}: [{table}] {key} must hold {length} numbers, not {len(values)}")
    return values


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def wire(canvas, layer, x1, y1, x2, y2):
    """A 0.3 um wire along one axis between two via centres, ends included."""
    return canvas.rect(layer, min(x1, x2) - HALF, min(y1, y2) - HALF, max(x1, x2) + HALF, max(y1, y2) + HALF)


def via(canvas, x, y, lower, upper):
    """The cuts from Metal lower to Metal upper at one point, with a landing on each metal between."""
    for level in range(lower, upper):
        canvas.cut(f"Via{level}", x, y)
    for level in range(lower + 1, upper):
        canvas.rect(f"Metal{level}", x - HALF, y - PAD, x + HALF, y + PAD)


def ring(canvas, left, bottom, right, top, label_x):
    """The substrate-tie ring on VSS around the inner box, labelled on its top side, away from the tap pins."""
    canvas.tie_ring("ptap1", left, bottom, right, top, RING_WIDTH, RING_INSET, "VSS", label_x, "top")
    return bottom - RING_WIDTH, top + RING_WIDTH


def tie_row(canvas, kind, left, bottom, right, length):
    """One straight row of tap PCells with Metal1 over it; returns the Metal1 centre line."""
    canvas.place(canvas.device(kind, w=microns(right - left), l=microns(length)), left, bottom)
    canvas.rect("Metal1", left + RING_INSET, bottom + RING_INSET, right - RING_INSET, bottom + length - RING_INSET)
    return bottom + length / 2


# ---------------------------------------------------------------------------
# Switch bank
# ---------------------------------------------------------------------------

class Group:
    def __init__(self, drain, source, fingers, left, right):
        self.drain, self.source, self.fingers = drain, source, fingers
        self.left, self.right = left, right
        self.gate = None
        self.pin_x = left - GROUP_GAP / 2


class Bank:
    """A row of switch groups, one nmosHV PCell with a finger per switch each.

    steps lists (drain, source, fingers) from left to right. Every drain net
    gets a Metal2 tap track below the row and a tap pin on the cell's bottom
    edge in the gap left of its group. Sources on ground run straight down
    on Metal1 into the ring. widths gives each group's least column width.
    """

    def __init__(self, canvas, steps, width, length, ground, widths=None):
        self.canvas = canvas
        self.ground = ground
        cells = {}
        for _, _, fingers in steps:
            if fingers not in cells:
                cells[fingers] = canvas.device("nmosHV", model="sg13_hv_nmos", w=microns(width * fingers),
                                               l=microns(length), ng=str(fingers))

        # Group columns from x = 0, the first tap pin's gap included
        self.groups = []
        x = GROUP_GAP
        for index, (drain, source, fingers) in enumerate(steps):
            active = canvas.extent(cells[fingers], "Activ")
            # Columns on the 10 nm grid, since half a gate length can fall between its points
            span = math.ceil(max(active.width(), widths[index] if widths else 0) * 100 - 1e-6) / 100
            self.groups.append(Group(drain, source, fingers, x, x + span))
            x += span + GROUP_GAP
        self.right = x - GROUP_GAP

        # Tap nets alternate between two track levels, since a net reaches its own
        # group's drains and the sources of the group to its left.
        nets = []
        for group in self.groups:
            for net in (group.drain, group.source):
                if net != ground and net not in nets:
                    nets.append(net)
        self.level = {net: index % 2 for index, net in enumerate(nets)}
        self.track_y = [-TRACK_FIRST - level * TRACK_PITCH for level in range(2)]
        self.floor = self.track_y[1] - HALF - RING_SPACE
        reach = {net: [] for net in nets}

        top = 0
        outline = db.DBox()
        for group in self.groups:
            cell = cells[group.fingers]
            canvas.place(cell, group.left, 0)
            active = canvas.extent(cell, "Activ")
            strips = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(canvas.layer("Metal1")).each()})
            fingers = sorted((shape.dbbox() for shape in cell.shapes(canvas.layer("GatPoly")).each()), key=lambda box: box.left)
            outline += canvas.extent(cell, "ThickGateOx").moved(group.left, 0)

            # Strips: even ones on the drain, odd ones on the source
            for index, strip in enumerate(strips):
                x = group.left + strip
                net = group.drain if index % 2 == 0 else group.source
                if net == ground:
                    canvas.rect("Metal1", x - HALF, self.floor - RING_WIDTH / 2, x + HALF, active.bottom + STRIP_JOIN)
                    continue
                y = self.track_y[self.level[net]]
                canvas.rect("Metal1", x - HALF, y - HALF, x + HALF, active.bottom + STRIP_JOIN)
                canvas.cut("Via1", x, y)
                reach[net].append(x)

            # Gate bar across the finger tops, one contact a finger
            poly_top = fingers[0].top
            bar_y = poly_top + GATE_BAR / 2
            canvas.rect("GatPoly", group.left + fingers[0].left, poly_top, group.left + fingers[-1].right, poly_top + GATE_BAR)
            centres = [group.left + finger.center().x for finger in fingers]
            for x in centres:
                canvas.cut("Cont", x, bar_y)
            canvas.rect("Metal1", centres[0] - 2 * HALF, bar_y - HALF, centres[-1] + 2 * HALF, bar_y + HALF)
            group.gate = (centres[0], bar_y)
            top = max(top, poly_top + GATE_BAR)

        for group in self.groups:
            if group.drain != ground:
                reach[group.drain].append(group.pin_x)
        for net, xs in reach.items():
            y = self.track_y[self.level[net]]
            wire(canvas, "Metal2", min(xs), y, max(xs), y)

        # One ThickGateOx over the whole bank, so that no two markers sit closer than TGO.e
        self.tgo = db.DBox(outline.left - TGO_MARGIN, outline.bottom - TGO_MARGIN, outline.right + TGO_MARGIN, top + TGO_MARGIN)
        canvas.rect("ThickGateOx", self.tgo.left, self.tgo.bottom, self.tgo.right, self.tgo.top)
        self.top = self.tgo.top

    def pins(self, edge):
        """Tap pins on Metal2, from each drain's track down to the cell edge."""
        for group in self.groups:
            if group.drain == self.ground:
                continue
            x = group.pin_x
            y = self.track_y[self.level[group.drain]]
            self.canvas.rect("Metal2", x - HALF, edge, x + HALF, y + HALF)
            self.canvas.label("Metal2", x - HALF, edge, x + HALF, edge + PIN_LENGTH, group.drain)
