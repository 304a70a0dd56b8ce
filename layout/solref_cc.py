# ---------------------------------------------------------------------------
# solref_cc.py : layout of the compensation capacitor
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from banks import size  # noqa: E402
from common import SIZING, Canvas, fail, microns, require, sizing  # noqa: E402


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The plates stand side by side in one row, all in R0, with one Metal5
# bottom plate under the whole row. TopMetal1 straps join each top plate to
# the next across the gap. VDD leaves on a Metal5 tab at the left end and
# VFB on a TopMetal1 tab at the right end, both at half height.

MIM_LEAST   = 1.14      # MIM.a
MIM_MOST    = 5625.0    # MIM.g, um2 per device
PLATE_GAP   = 2.00      # MIM to MIM, TopMetal1 to TopMetal1 over TM1.b
PLATE_MOST  = 100
BOTTOM_RIM  = 0.60      # MIM.c
STRAP       = 1.64      # TM1.a
STRAP_JOIN  = 1.00      # strap overlap with a plate's TopMetal1
TAB_WIDTH   = 2.00
TAB_LENGTH  = 2.00
PIN_LENGTH  = 1.00


def build():
    data = sizing()
    width = size(data, "compensation", "w_um", MIM_LEAST)
    length = size(data, "compensation", "l_um", MIM_LEAST)
    plates = require(data, "compensation", "plates", int, 1)
    if plates > PLATE_MOST:
        fail(f"{SIZING}: [compensation] plates must be at most {PLATE_MOST}, not {plates}")
    if width * length > MIM_MOST:
        fail(f"{SIZING}: [compensation] l_um must be at most {MIM_MOST / width:.2f} beside a w_um of {width:g}, "
             f"for a plate of at most {MIM_MOST:g} um2 (MIM.g), not {length:g}")

    canvas = Canvas("solref_cc")
    plate = canvas.device("cmim", w=microns(width), l=microns(length))
    top_plate = canvas.extent(plate, "TopMetal1")
    pitch = width + PLATE_GAP
    row_right = (plates - 1) * pitch + width
    middle = length / 2

    # Plates
    for index in range(plates):
        canvas.place(plate, index * pitch, 0)
    for index in range(plates - 1):
        left = index * pitch + top_plate.right - STRAP_JOIN
        right = (index + 1) * pitch + top_plate.left + STRAP_JOIN
        canvas.rect("TopMetal1", left, middle - STRAP / 2, right, middle + STRAP / 2)

    # One bottom plate under the row
    canvas.rect("Metal5", -BOTTOM_RIM, -BOTTOM_RIM, row_right + BOTTOM_RIM, length + BOTTOM_RIM)

    # Pins
    outer_left = -BOTTOM_RIM - TAB_LENGTH
    outer_right = row_right + BOTTOM_RIM + TAB_LENGTH
    canvas.rect("Metal5", outer_left, middle - TAB_WIDTH / 2, -BOTTOM_RIM, middle + TAB_WIDTH / 2)
    canvas.label("Metal5", outer_left, middle - TAB_WIDTH / 2, outer_left + PIN_LENGTH, middle + TAB_WIDTH / 2, "VDD")
    last = (plates - 1) * pitch
    canvas.rect("TopMetal1", last + top_plate.right - STRAP_JOIN, middle - TAB_WIDTH / 2, outer_right, middle + TAB_WIDTH / 2)
    canvas.label("TopMetal1", outer_right - PIN_LENGTH, middle - TAB_WIDTH / 2, outer_right, middle + TAB_WIDTH / 2, "VFB")

    canvas.write()


build()
