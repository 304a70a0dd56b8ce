# ---------------------------------------------------------------------------
# solref_pair.py : layout of the 1:8 diode pair
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Canvas, microns, sizing


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Units sit in a 5 x 5 array, all in R0, sources on the left and the
# gate-drain strap on the right. Metal2 stubs rise from each terminal to
# Metal3 tracks above its row.

COLUMNS      = 5
ROWS         = 5
COLUMN_GAP   = 0.80
ROW_PITCH    = 2.40
TRACK_PITCH  = 0.60
SPINE_OFFSET = 0.95
RING_MARGIN  = 2.40
RING_WIDTH   = 0.78
RING_INSET   = 0.14
HALF         = 0.15

TRACKS = {"VSS": 0, "D2": 1, "D1": 2}


def role(column, row):
    if (column, row) == (2, 2):
        return "D1"
    if 1 <= column <= 3 and 1 <= row <= 3:
        return "D2"
    return "VSS"


def build():
    unit_size = sizing()["unit_nmos"]
    canvas = Canvas("solref_pair")
    unit = canvas.device("nmos", model="sg13_lv_nmos", w=microns(unit_size["w_um"]), l=microns(unit_size["l_um"]), ng="1")
    active = canvas.extent(unit, "Activ")
    poly = canvas.extent(unit, "GatPoly")

    # Unit features, relative to the unit origin
    gate_y = active.top + 0.14
    pad_top = gate_y + 0.30
    via_y = gate_y + 0.15
    source_x = active.left + HALF
    drain_x = active.right - HALF
    track_y = {net: via_y + TRACK_PITCH * (index + 1) for net, index in TRACKS.items()}

    column_pitch = active.width() + COLUMN_GAP
    array_right = (COLUMNS - 1) * column_pitch + active.right
    array_top = (ROWS - 1) * ROW_PITCH + pad_top

    inner_left = active.left - RING_MARGIN
    inner_right = array_right + RING_MARGIN
    inner_bottom = round(poly.bottom - 1.8, 2)
    inner_top = array_top + 1.8
    outer_right = inner_right + RING_WIDTH
    outer_top = inner_top + RING_WIDTH
    ring_left = inner_left - RING_WIDTH / 2
    ring_right = inner_right + RING_WIDTH / 2
    spine_x = active.left - SPINE_OFFSET

    def stub(x, y, net):
        top = y + track_y[net]
        canvas.cut("Via1", x, y + via_y)
        canvas.rect("Metal2", x - HALF, y + gate_y, x + HALF, top + HALF)
        canvas.cut("Via2", x, top)

    # Units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * column_pitch
            y = row * ROW_PITCH
            canvas.place(unit, x, y)

            canvas.rect("GatPoly", x + poly.right - 0.30, y + active.top, x + poly.right, y + gate_y + 0.23)
            canvas.cut("Cont", x + poly.right - HALF, y + gate_y + 0.08)
            canvas.rect("Metal1", x + active.left, y + active.bottom, x + active.left + 0.30, y + pad_top)
            canvas.rect("Metal1", x + active.right - 0.30, y + active.bottom, x + active.right, y + pad_top)
            canvas.rect("Metal1", x + poly.right - 0.28, y + gate_y, x + active.right, y + pad_top)

            stub(x + source_x, y, "VSS")
            stub(x + drain_x, y, role(column, row))

    # Row tracks
    for row in range(ROWS):
        y = row * ROW_PITCH
        nets = {role(column, row) for column in range(COLUMNS)}

        vss = y + track_y["VSS"]
        canvas.rect("Metal3", ring_left - HALF, vss - HALF, ring_right + HALF, vss + HALF)
        for x in (ring_left, ring_right):
            canvas.cut("Via1", x, vss)
            canvas.rect("Metal2", x - HALF, vss - 0.25, x + HALF, vss + 0.25)
            canvas.cut("Via2", x, vss)

        if "D2" in nets:
            d2 = y + track_y["D2"]
            last = max(column for column in range(COLUMNS) if role(column, row) == "D2")
            canvas.rect("Metal3", spine_x - HALF, d2 - HALF, last * column_pitch + drain_x + HALF, d2 + HALF)
            canvas.cut("Via2", spine_x, d2)

        if "D1" in nets:
            d1 = y + track_y["D1"]
            canvas.rect("Metal3", 2 * column_pitch + drain_x - HALF, d1 - HALF, outer_right, d1 + HALF)
            canvas.label("Metal3", outer_right - 0.5, d1 - HALF, outer_right, d1 + HALF, "D1")

    # D2 spine, taken out at the top
    spine_bottom = ROW_PITCH + track_y["D2"] - HALF
    canvas.rect("Metal2", spine_x - HALF, spine_bottom, spine_x + HALF, outer_top)
    canvas.label("Metal2", spine_x - HALF, outer_top - 0.5, spine_x + HALF, outer_top, "D2")

    # Substrate ring
    canvas.tie_ring("ptap1", inner_left, inner_bottom, inner_right, inner_top, RING_WIDTH, RING_INSET, "VSS")

    canvas.write()


build()
