# ---------------------------------------------------------------------------
# solref_trim_r2.py : layout of the R2 trim switches
# ---------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

from banks import (HALF, HV_L_LEAST, HV_W_LEAST, PIN_LENGTH, RING_SPACE, TRACK_PITCH,  # noqa: E402
                   Bank, counts, ring, size, via, wire)
from common import Canvas, sizing  # noqa: E402
from solref.decoder import CODE_BITS  # noqa: E402


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The groups of both strings stand in one row, A3 to A0 and then B3 to B0,
# so that the tap pins fall on the bottom edge in port order. The gate
# tracks T_0 to T_3 run above the row on Metal2, reached by Metal1 risers
# from the gate bars, and leave the cell on Metal3 at the top left.

GATE_FIRST = 0.80
SIDES      = ("A", "B")


def build():
    data = sizing()
    width = size(data, "trim", "switch_w_um", HV_W_LEAST)
    length = size(data, "trim", "switch_l_um", HV_L_LEAST)
    switches = counts(data, "trim", "r2_switches", CODE_BITS)

    canvas = Canvas("solref_trim_r2")

    # Switch row
    steps, bits = [], []
    for side in SIDES:
        for bit in reversed(range(CODE_BITS)):
            lower = f"{side}{bit - 1}" if bit else "VSS"
            steps.append((f"{side}{bit}", lower, switches[bit]))
            bits.append(bit)
    bank = Bank(canvas, steps, width, length, "VSS")

    # Gate tracks
    bar_y = bank.groups[0].gate[1]
    track_y = [bar_y + GATE_FIRST + bit * TRACK_PITCH for bit in range(CODE_BITS)]
    riser_x = [-(CODE_BITS - bit) * TRACK_PITCH for bit in range(CODE_BITS)]
    right = bank.tgo.right
    for bit in range(CODE_BITS):
        gates = [group.gate[0] for group, group_bit in zip(bank.groups, bits) if group_bit == bit]
        for x in gates:
            wire(canvas, "Metal1", x, bar_y, x, track_y[bit])
            via(canvas, x, track_y[bit], 1, 2)
        wire(canvas, "Metal2", riser_x[bit], track_y[bit], max(gates), track_y[bit])
        via(canvas, riser_x[bit], track_y[bit], 2, 3)
        right = max(right, max(gates) + HALF)

    # Substrate ring
    inner_left = riser_x[0] - HALF - RING_SPACE
    inner_right = right + RING_SPACE
    inner_top = track_y[-1] + HALF + RING_SPACE
    outer_bottom, outer_top = ring(canvas, inner_left, bank.floor, inner_right, inner_top, (inner_left + inner_right) / 2)

    # Pins
    bank.pins(outer_bottom)
    for bit in range(CODE_BITS):
        x = riser_x[bit]
        canvas.rect("Metal3", x - HALF, track_y[bit] - HALF, x + HALF, outer_top)
        canvas.label("Metal3", x - HALF, outer_top - PIN_LENGTH, x + HALF, outer_top, f"T_{bit}")

    canvas.write()


build()
