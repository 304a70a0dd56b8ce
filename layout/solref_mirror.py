# ---------------------------------------------------------------------------
# solref_mirror.py : layout of the four-branch PMOS mirror
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Canvas, microns, sizing


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Devices stand in one row, turned by 90 degrees, sources at the bottom and
# drains at the top. Gate contacts sit on the left of each device. Metal2
# rises from the terminals to Metal3 tracks above the row.

BRANCHES    = 4
DEVICE_GAP  = 1.00
TRACK_PITCH = 0.60
RING_MARGIN = 2.00
RING_TOP    = 3.00
RING_WIDTH  = 1.00
RING_INSET  = 0.08
WELL_GROWTH = 0.24
RISER_X     = 0.60
HALF        = 0.15


def slots():
    """Row positions, left to right, as (branch, series index); dummies are None."""
    inner = [(branch, 0) for branch in range(1, BRANCHES + 1)]
    outer = [(branch, 1) for branch in range(BRANCHES, 0, -1)]
    return [None] + inner + outer + [None]


def build():
    size = sizing()["mirror_pmos"]
    if size["series"] != 2:
        raise ValueError("the mirror layout draws exactly two devices in series")

    canvas = Canvas("solref_mirror")
    device = canvas.device("pmos", model="sg13_lv_pmos", w=microns(size["w_um"]), l=microns(size["l_um"]), ng="1")
    turn = db.DCplxTrans(1.0, 90, False, 0, 0)
    active = canvas.extent(device, "Activ").transformed(turn)
    width = active.width()
    length = active.height()
    middle = length / 2
    row = slots()
    pitch = width + DEVICE_GAP

    def left(position):
        return position * pitch

    # Ring and well outline
    inner_left = -RING_MARGIN
    inner_right = left(len(row) - 1) + width + RING_MARGIN
    inner_bottom = -RING_MARGIN
    inner_top = length + RING_TOP
    outer_left = inner_left - RING_WIDTH
    outer_right = inner_right + RING_WIDTH
    outer_bottom = inner_bottom - RING_WIDTH
    outer_top = inner_top + RING_WIDTH

    def track_y(branch):
        return length + 0.45 + TRACK_PITCH * (BRANCHES - branch)

    def strap(x, bottom, top):
        for offset in (0.35, width - 0.65):
            canvas.rect("Metal1", x + offset, bottom, x + offset + 0.30, top)

    # Devices
    for position, slot in enumerate(row):
        x = left(position)
        canvas.place(device, x - active.left, -active.bottom, 90)

        canvas.rect("Metal1", x, 0, x + width, 0.30)
        canvas.rect("Metal1", x, length - 0.30, x + width, length)

        canvas.rect("GatPoly", x - 0.37, middle - 0.32, x, middle + 0.32)
        for offset in (-0.17, 0.17):
            canvas.cut("Cont", x - 0.22, middle + offset)
        canvas.rect("Metal1", x - 0.35, middle - 0.30, x - 0.09, middle + 0.30)

        if slot is None:
            canvas.rect("Metal1", x - 0.35, 0, x - 0.09, middle)
            canvas.rect("Metal1", x - 0.35, 0, x, 0.30)
            strap(x, inner_bottom - 0.5, 0.30)
            strap(x, length - 0.30, inner_top + 0.5)
            continue

        branch, index = slot
        drain_x = x + width / 2
        canvas.cut("Via1", drain_x, length - HALF)
        if index == 0:
            strap(x, inner_bottom - 0.5, 0.30)
            canvas.rect("Metal2", drain_x - HALF, length - 0.30, drain_x + HALF, track_y(branch) + HALF)
            canvas.cut("Via2", drain_x, track_y(branch))
        else:
            riser_x = x + RISER_X
            canvas.cut("Via1", riser_x, HALF)
            canvas.rect("Metal2", riser_x - HALF, 0, riser_x + HALF, track_y(branch) + HALF)
            canvas.cut("Via2", riser_x, track_y(branch))
            canvas.rect("Metal2", drain_x - HALF, length - 0.30, drain_x + HALF, outer_top)
            canvas.label("Metal2", drain_x - HALF, outer_top - 0.5, drain_x + HALF, outer_top, f"D{branch}")

    # Inner nodes of the series pairs
    for branch in range(1, BRANCHES + 1):
        upper = left(row.index((branch, 0))) + width / 2
        lower = left(row.index((branch, 1))) + RISER_X
        y = track_y(branch)
        canvas.rect("Metal3", min(upper, lower) - HALF, y - HALF, max(upper, lower) + HALF, y + HALF)

    # Gate line, taken out on the left
    first = left(1)
    last = left(len(row) - 2) + width
    canvas.rect("Metal1", first - 0.80, middle - HALF, last, middle + HALF)
    canvas.cut("Via1", first - 0.60, middle)
    canvas.rect("Metal2", outer_left, middle - HALF, first - 0.45, middle + HALF)
    canvas.label("Metal2", outer_left, middle - HALF, outer_left + 0.5, middle + HALF, "VFB")

    # Well tap ring; NBL.a needs the tap 1 um wide
    canvas.tie_ring("ntap1", inner_left, inner_bottom, inner_right, inner_top, RING_WIDTH, RING_INSET, "VDD")

    canvas.rect("NWell", outer_left - WELL_GROWTH, outer_bottom - WELL_GROWTH, outer_right + WELL_GROWTH, outer_top + WELL_GROWTH)

    canvas.write()


build()
