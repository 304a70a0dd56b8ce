# ---------------------------------------------------------------------------
# solref_pair.py : layout of the 1:8 diode pair
# ---------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import SIZING, Canvas, fail, microns, require, sizing


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# A unit is one stack of series devices, all in R0, folded into rows of
# equal devices on single active strips. The first row runs from its source
# on the left, each row joins the next at alternate ends on Metal1, and a
# Metal1 spine joins the gate buses above the rows to the last row's drain.
# The fold is the divisor of the stack that brings the array nearest to a
# square. Units stand in three columns and 3 * m1_units rows, with M1 in the
# middle third of the centre column, and a ring of dummy units around them.
# Metal2 stubs rise from the source and from the top gate bus to Metal3
# tracks above the unit, which end on the tie ring (VSS) or on a Metal2
# spine beside the array (D2 left, D1 right).

COLUMNS      = 3
COLUMN_GAP   = 1.00
ROW_PITCH    = 2.40
FOLD_PITCH   = 1.80
LU_REACH     = 19.0     # LU.b of 20 um, less a margin
TRACK_PITCH  = 0.60
SPINE_OFFSET = 0.80
RING_MARGIN  = 1.60
RING_SPACE   = 1.00
RING_WIDTH   = 0.78
RING_INSET   = 0.14
HALF         = 0.15
STRIP        = 0.16
POLY_SPACE   = 0.18

# Unit features above the active strip
BUS_BOTTOM   = 0.20
BUS_TOP      = 0.50
VIA_Y        = 0.35

TRACKS = {"VSS": 0, "D2": 1, "D1": 2}


def role(column, row, m1_units):
    """Net of the unit drain at a grid place, with the dummy ring counted."""
    rows = 3 * m1_units
    if column in (0, COLUMNS + 1) or row in (0, rows + 1):
        return "VSS"
    if column == (COLUMNS + 1) // 2 and m1_units < row <= 2 * m1_units:
        return "D1"
    return "D2"


def fold_reach(series, fold, unit_length, rows, fold_pitch, top):
    """Width and height of the array for a fold, dummy ring included, and the farthest reach of an active from the tie ring."""
    width = (COLUMNS + 2) * (unit_length * series / fold + COLUMN_GAP) - COLUMN_GAP
    height = (rows + 2) * (fold_pitch * (fold - 1) + ROW_PITCH) - ROW_PITCH + top
    return width, height, min(width, height) / 2 + RING_MARGIN


def build():
    data = sizing()
    width_um = require(data, "unit_nmos", "w_um", float, 0.15)
    length_um = require(data, "unit_nmos", "l_um", float, 0.13)
    series = require(data, "unit_nmos", "series", int, 1)
    m1_units = require(data, "unit_nmos", "m1_units", int, 1)

    canvas = Canvas("solref_pair")
    device = canvas.device("nmos", model="sg13_lv_nmos", w=microns(width_um), l=microns(length_um), ng="1")
    active = canvas.extent(device, "Activ")
    poly = canvas.extent(device, "GatPoly")
    contacts = canvas.extent(device, "Cont")

    # Unit geometry, relative to the unit origin
    # Neighbours overlap by one source/drain region, so their contacts and
    # Metal1 strips coincide and each row of the fold is one diffusion.
    device_pitch = contacts.right - contacts.left - STRIP
    top = active.top
    if top + BUS_TOP + POLY_SPACE > ROW_PITCH + poly.bottom:
        fail(f"{SIZING}: [unit_nmos] w_um = {width_um} is too wide for the row pitch of {ROW_PITCH} um")
    fold_pitch = max(FOLD_PITCH, math.ceil((top + BUS_TOP + POLY_SPACE - poly.bottom) * 20 - 1e-6) / 20)

    # The fold nearest a square among those that keep every active within
    # LU.b of the ring, since the array has no tie inside it
    def reach(count):
        return fold_reach(series, count, device_pitch, 3 * m1_units, fold_pitch, top)

    folds = [count for count in range(1, series + 1) if series % count == 0]
    near = [count for count in folds if reach(count)[2] <= LU_REACH]
    if not near:
        fail(f"{SIZING}: [unit_nmos] series = {series} and m1_units = {m1_units} give an array whose centre lies over "
             f"{LU_REACH} um from its tie ring in every fold (rule LU.b)")
    fold = min(near, key=lambda count: abs(math.log(reach(count)[0] / reach(count)[1])))
    per_row = series // fold
    unit_right = active.right + (per_row - 1) * device_pitch
    via_y = top + VIA_Y
    strips = [contacts.left + index * device_pitch for index in range(per_row + 1)]
    gates = [(poly.left + poly.right) / 2 + index * device_pitch for index in range(per_row)]
    source_x = active.left + HALF
    drain_x = gates[0]
    lift = (fold - 1) * fold_pitch
    track_y = {net: lift + via_y + TRACK_PITCH * (index + 1) for net, index in TRACKS.items()}
    row_pitch = lift + ROW_PITCH

    grid_columns = COLUMNS + 2
    grid_rows = 3 * m1_units + 2
    column_pitch = unit_right - active.left + COLUMN_GAP
    array_right = (grid_columns - 1) * column_pitch + unit_right
    top_row = (grid_rows - 1) * row_pitch

    inner_left = active.left - RING_MARGIN
    inner_right = array_right + RING_MARGIN
    inner_bottom = poly.bottom - RING_SPACE
    inner_top = top_row + track_y["VSS"] + HALF + RING_SPACE
    outer_top = inner_top + RING_WIDTH
    ring_left = inner_left - RING_WIDTH / 2
    ring_right = inner_right + RING_WIDTH / 2
    spine_x = {"D2": active.left - SPINE_OFFSET, "D1": array_right + SPINE_OFFSET}

    def stub(x, y, net, start=via_y):
        end = y + track_y[net]
        canvas.cut("Via1", x, y + start)
        canvas.rect("Metal2", x - HALF, y + start - HALF, x + HALF, end + HALF)
        canvas.cut("Via2", x, end)

    # Units
    for row in range(grid_rows):
        for column in range(grid_columns):
            x = column * column_pitch
            y = row * row_pitch
            net = role(column, row, m1_units)
            for level in range(fold):
                level_y = y + level * fold_pitch
                for index in range(per_row):
                    canvas.place(device, x + index * device_pitch, level_y)
                for gate_x in gates:
                    canvas.rect("GatPoly", x + gate_x - HALF, level_y + top, x + gate_x + HALF, level_y + top + BUS_TOP)
                    canvas.cut("Cont", x + gate_x, level_y + via_y)

                # Dummies tie every strip to the bus, which puts all their terminals on VSS
                if net == "VSS":
                    canvas.rect("Metal1", x + active.left, level_y + top + BUS_BOTTOM, x + unit_right, level_y + top + BUS_TOP)
                    for strip in strips:
                        canvas.rect("Metal1", x + strip, level_y + active.bottom, x + strip + STRIP, level_y + top + BUS_TOP)
                else:
                    # Widen the inner strips to 0.30 um, because the kit's 0.16 um
                    # strip of a 0.5 um wide unit is under the Metal1 minimum area (M1.d).
                    for strip in strips[1:-1]:
                        canvas.rect("Metal1", x + strip + STRIP / 2 - HALF, level_y + active.bottom,
                                    x + strip + STRIP / 2 + HALF, level_y + top)
                    # The last row's bus reaches its drain end
                    left = x + gates[0] - HALF
                    right = x + gates[-1] + HALF
                    if level == fold - 1:
                        end = x + active.left if level % 2 else x + unit_right - 2 * HALF
                        canvas.rect("Metal1", end, level_y + active.bottom, end + 2 * HALF, level_y + top + BUS_TOP)
                        if level % 2:
                            left = x + active.left
                        else:
                            right = x + unit_right
                    canvas.rect("Metal1", left, level_y + top + BUS_BOTTOM, max(right, left + 0.6), level_y + top + BUS_TOP)

                # Row ends: the source on the left of the first row, and the joins
                canvas.rect("Metal1", x + active.left, level_y + active.bottom, x + active.left + 2 * HALF, level_y + top)
                canvas.rect("Metal1", x + unit_right - 2 * HALF, level_y + active.bottom, x + unit_right, level_y + top)
                if level < fold - 1:
                    side = x + unit_right - 2 * HALF if level % 2 == 0 else x + active.left
                    canvas.rect("Metal1", side, level_y + active.bottom, side + 2 * HALF, level_y + fold_pitch + top)
            canvas.rect("Metal1", x + active.left, y + active.bottom, x + active.left + 2 * HALF, y + top + BUS_TOP)

            # Gate spine through the fold
            if fold > 1:
                canvas.rect("Metal1", x + gates[0] - HALF, y + top + BUS_BOTTOM, x + gates[0] + HALF, y + lift + top + BUS_TOP)
            stub(x + source_x, y, "VSS")
            if net != "VSS":
                stub(x + drain_x, y, net, lift + via_y)

    # Row tracks
    for row in range(grid_rows):
        y = row * row_pitch
        nets = {role(column, row, m1_units) for column in range(grid_columns)}

        vss = y + track_y["VSS"]
        canvas.rect("Metal3", ring_left - HALF, vss - HALF, ring_right + HALF, vss + HALF)
        for x in (ring_left, ring_right):
            canvas.cut("Via1", x, vss)
            canvas.rect("Metal2", x - HALF, vss - 0.25, x + HALF, vss + 0.25)
            canvas.cut("Via2", x, vss)

        for net in ("D1", "D2"):
            if net not in nets:
                continue
            track = y + track_y[net]
            drains = [column * column_pitch + drain_x for column in range(grid_columns) if role(column, row, m1_units) == net]
            left = min(drains + [spine_x[net]])
            right = max(drains + [spine_x[net]])
            canvas.rect("Metal3", left - HALF, track - HALF, right + HALF, track + HALF)
            canvas.cut("Via2", spine_x[net], track)

    # Spines, taken out at the top
    for net in ("D1", "D2"):
        first = min(row for row in range(grid_rows) if any(role(column, row, m1_units) == net for column in range(grid_columns)))
        bottom = first * row_pitch + track_y[net] - HALF
        x = spine_x[net]
        canvas.rect("Metal2", x - HALF, bottom, x + HALF, outer_top)
        canvas.label("Metal2", x - HALF, outer_top - 0.5, x + HALF, outer_top, net)

    # Substrate ring
    canvas.tie_ring("ptap1", inner_left, inner_bottom, inner_right, inner_top, RING_WIDTH, RING_INSET, "VSS")

    canvas.write()
    print(f"fold {fold}, {per_row} devices a row")
    for row in reversed(range(grid_rows)):
        print("units: " + " ".join(role(column, row, m1_units) for column in range(grid_columns)))


if __name__ == "__main__":
    build()
