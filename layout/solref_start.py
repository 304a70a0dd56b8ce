# ---------------------------------------------------------------------------
# solref_start.py : layout of the start-up circuit
# ---------------------------------------------------------------------------

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from banks import COUNT_MOST, HALF, LV_W_LEAST, PAD, PIN_LENGTH, RING_INSET, RING_WIDTH, size, tie_row  # noqa: E402
from common import SIZING, Canvas, fail, microns, require, sizing  # noqa: E402


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Every device lies flat (channel length along x) and unturned. Series
# devices share their heads on one active strip, and a strip's gates are
# joined by poly tabs to a Metal1 bus above or below it. From the bottom:
#
#   MSB, then MS1, the same strip shifted up by one row pitch
#   MSC, the second inverter's NMOS, the first's, MSN
#   n-well: the inverters' PMOS above their NMOS, MSM at the right
#   MSP, folded into rows of the cell's width
#   n-well tie row
#
# A substrate-tie ring on VSS surrounds the cell, and the n-well steps up
# over MSC, which is taller than the gap between the NMOS and PMOS rows.
# Metal2 runs vertically and Metal3 horizontally. One Metal3 track carries
# VSS across the NMOS row to both sides of the ring, and another carries
# SENSE through the gap, where each inverter's gate is one poly bridge from
# its NMOS to its PMOS and its drains sit on the left heads. MSP folds as a
# serpentine and ends on SENSE at the right of its bottom row, above MSM's
# drain. VA, X, VFB and VSS leave on the bottom edge, VDD on the top edge.

ROW_GAP      = 0.60     # top of a row's poly or metal to the active of the next
DEVICE_GAP   = 1.20     # active to active along a row
BUS_BOTTOM   = 0.25     # gate bus from the active edge, M1.e to a head's stub
BUS_TOP      = 0.55
CONTACT_Y    = 0.40
HEAD_GROWTH  = 0.10     # Metal1 of a head beyond its active, away from the bus
VIA_INSET    = 0.15     # via on a head, from the active edge
WELL_SPACE   = 0.80     # NMOS row's top to the PMOS active, room for a bus below
WELL_MARGIN  = 0.50     # n-well beyond PMOS active
NTAP_INSET   = 0.30     # n-well beyond its tie row (NW.e)
WELL_CLEAR   = 0.40     # n-well above MSC
NTAP_LENGTH  = 1.00     # NBL.a
TIE_GAP      = 0.60
WELL_RING    = 1.50     # n-well to the substrate ring
RING_MARGIN  = 1.60
RING_SPACE   = 1.00
SPINE_OFFSET = 0.80
METAL_SPACE  = 0.21     # Mn.b
IMPLANT_GAP  = 0.31     # pSD.b
CONTACT      = 0.16
GRID         = 0.01

# The poly tabs and bridges are 0.3 um wide on the gate centre, so a gate
# must be at least that long for the tab to stay off the heads.
L_LEAST      = 0.30
BUFFER_MOST  = 1.00     # widest inverter that the rows beside MSN have been drawn and checked with


def grid(value, rounding=round):
    steps = value / GRID
    if abs(steps - round(steps)) < 1e-6:
        steps = round(steps)
    return rounding(steps) * GRID


# ---------------------------------------------------------------------------
# Devices and strips
# ---------------------------------------------------------------------------

class Device:
    """One PCell of a lv MOS, measured from its origin."""

    def __init__(self, canvas, kind, width, length):
        self.cell = canvas.device(kind, model=f"sg13_lv_{kind}", w=microns(width), l=microns(length), ng="1")
        active = canvas.extent(self.cell, "Activ")
        poly = canvas.extent(self.cell, "GatPoly")
        contacts = canvas.extent(self.cell, "Cont")
        self.origin = (active.left, active.bottom)
        self.length = active.width()
        self.height = active.height()
        self.poly_below = active.bottom - poly.bottom
        self.poly_above = poly.top - active.top
        implant = canvas.extent(self.cell, "pSD")
        self.implant_below = active.bottom - implant.bottom if not implant.empty() else 0
        self.implant_above = implant.top - active.top if not implant.empty() else 0
        self.head = contacts.left + CONTACT / 2 - active.left
        self.gate = poly.center().x - active.left
        self.pitch = contacts.right - contacts.left - CONTACT

    def span(self, count):
        return self.length + (count - 1) * self.pitch


class Strip:
    """Devices in series on one active strip, its lower left corner at (x, y)."""

    def __init__(self, canvas, device, count, x, y):
        self.canvas, self.device = canvas, device
        self.left, self.bottom = x, y
        self.top = y + device.height
        self.heads = [x + device.head + index * device.pitch for index in range(count + 1)]
        self.gates = [x + device.gate + index * device.pitch for index in range(count)]
        for index in range(count):
            canvas.place(device.cell, x + index * device.pitch - device.origin[0], y - device.origin[1])

    def pads(self, growth):
        """Metal1 over every head, 0.3 um wide for M1.d and the vias, grown up (+1) or down (-1)."""
        low = self.bottom - (HEAD_GROWTH if growth < 0 else 0)
        high = self.top + (HEAD_GROWTH if growth > 0 else 0)
        for x in self.heads:
            self.canvas.rect("Metal1", x - HALF, low, x + HALF, high)

    def via_y(self, side):
        return self.bottom + VIA_INSET if side < 0 else self.top - VIA_INSET

    def bus(self, side, reach=()):
        """Poly tabs on every gate to a Metal1 bus above (+1) or below (-1); returns the bus centre."""
        edge = self.top if side > 0 else self.bottom
        near, far = edge + side * BUS_BOTTOM, edge + side * BUS_TOP
        centre = edge + side * CONTACT_Y
        for x in self.gates:
            self.canvas.rect("GatPoly", x - HALF, edge, x + HALF, far)
            self.canvas.cut("Cont", x, centre)
        xs = self.gates + list(reach)
        self.canvas.rect("Metal1", min(xs) - HALF, near, max(xs) + HALF, far)
        return centre

    def summit(self):
        """Highest point of its poly and Metal1, with no bus above."""
        return self.top + max(self.device.poly_above, HEAD_GROWTH)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

class Router:
    """Metal2 and Metal3 wires by net, so that a floorplan collision stops the script."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = []

    def wire(self, net, layer, x1, y1, x2, y2):
        box = self.canvas.rect(layer, min(x1, x2) - HALF, min(y1, y2) - HALF, max(x1, x2) + HALF, max(y1, y2) + HALF)
        self.shapes.append((net, layer, box))

    def stack(self, net, x, y, lower, upper):
        """Vias from Metal lower to Metal upper, with a landing on each metal between."""
        for level in range(lower, upper):
            self.canvas.cut(f"Via{level}", x, y)
        for level in range(lower + 1, upper):
            box = self.canvas.rect(f"Metal{level}", x - HALF, y - PAD, x + HALF, y + PAD)
            self.shapes.append((net, f"Metal{level}", box))

    def check(self):
        for index, (net, layer, box) in enumerate(self.shapes):
            for other, other_layer, other_box in self.shapes[index + 1:]:
                if other == net or other_layer != layer:
                    continue
                apart = max(other_box.left - box.right, box.left - other_box.right,
                            other_box.bottom - box.top, box.bottom - other_box.top)
                if apart < METAL_SPACE - 1e-6:
                    fail(f"{SIZING}: the [startup] sizes put {net} and {other} on {layer} too close near "
                         f"({box.center().x:.2f}, {box.center().y:.2f}) um; this floorplan does not fit them")


def pullup_rows(count, per_row):
    """Device counts of the MSP rows, bottom first, and the side of each joint to the row above."""
    rows = [per_row] * (count // per_row) + ([count % per_row] if count % per_row else [])
    joints = ["left" if index % 2 == 0 else "right" for index in range(len(rows) - 1)]
    return rows, joints


def build():
    data = sizing()
    unit_w = size(data, "unit_nmos", "w_um", LV_W_LEAST)
    unit_l = size(data, "unit_nmos", "l_um", L_LEAST)
    mirror_l = size(data, "mirror_pmos", "l_um", L_LEAST)
    sizes = {key: size(data, "startup", key, L_LEAST if key.endswith("_l_um") else LV_W_LEAST)
             for key in ("pullup_w_um", "pullup_l_um", "tracking_w_um", "buffer_w_um", "buffer_l_um",
                         "switch_w_um", "switch_l_um", "delay_w_um", "delay_l_um")}
    if sizes["buffer_w_um"] > BUFFER_MOST:
        fail(f"{SIZING}: [startup] buffer_w_um must be at most {BUFFER_MOST:g} um for this floorplan, not {sizes['buffer_w_um']!r}")
    counts = {key: require(data, "startup", key, int, 1)
              for key in ("pullup_series", "pulldown_units", "tracking_series", "switch_series")}
    for key, value in counts.items():
        if value > COUNT_MOST:
            fail(f"{SIZING}: [startup] {key} must be at most {COUNT_MOST}, not {value!r}")

    canvas = Canvas("solref_start")
    router = Router(canvas)
    pullup = Device(canvas, "pmos", sizes["pullup_w_um"], sizes["pullup_l_um"])
    tracking = Device(canvas, "pmos", sizes["tracking_w_um"], mirror_l)
    unit = Device(canvas, "nmos", unit_w, unit_l)
    buffer_n = Device(canvas, "nmos", sizes["buffer_w_um"], sizes["buffer_l_um"])
    buffer_p = Device(canvas, "pmos", sizes["buffer_w_um"], sizes["buffer_l_um"])
    switch = Device(canvas, "nmos", sizes["switch_w_um"], sizes["switch_l_um"])
    delay = Device(canvas, "nmos", sizes["delay_w_um"], sizes["delay_l_um"])
    if abs(buffer_n.gate - buffer_p.gate) > 1e-6:
        raise RuntimeError("the inverters' NMOS and PMOS PCells put their gates at different places")

    # Columns of the mixed rows, from MSC at x = 0
    column = max(buffer_n.length, buffer_p.length)
    second_x = delay.length + DEVICE_GAP
    first_x = second_x + column + DEVICE_GAP
    msn_x = first_x + column + DEVICE_GAP
    width = max(switch.span(counts["switch_series"]),
                msn_x + unit.span(counts["pulldown_units"]),
                msn_x + tracking.span(counts["tracking_series"]),
                pullup.length)
    width = grid(width, math.ceil)
    per_row = min(counts["pullup_series"], 1 + int((width - pullup.length) / pullup.pitch + 1e-9))
    rows, joints = pullup_rows(counts["pullup_series"], per_row)

    # Heights
    row_a = 0.0
    row_b = row_a + switch.height + BUS_TOP + ROW_GAP
    row_c = row_b + switch.height + BUS_TOP + ROW_GAP
    nmos_top = row_c + max(unit.height, buffer_n.height)
    row_d = max(row_c + unit.height + BUS_TOP, row_c + buffer_n.height + buffer_n.poly_above) + WELL_SPACE
    gap_y = grid((row_c + buffer_n.height + row_d) / 2)
    well_bottom = grid((nmos_top + row_d) / 2)
    delay_top = row_c + delay.height
    step_bottom = max(well_bottom, delay_top + WELL_CLEAR)

    # Switch stacks
    stacks = {}
    for name, y in (("MSB", row_a), ("MS1", row_b)):
        strip = Strip(canvas, switch, counts["switch_series"], width - switch.span(counts["switch_series"]), y)
        strip.pads(-1)
        stacks[name] = strip

    # Mixed NMOS row
    msc = Strip(canvas, delay, 1, 0, row_c)
    second_n = Strip(canvas, buffer_n, 1, second_x, row_c)
    first_n = Strip(canvas, buffer_n, 1, first_x, row_c)
    msn = Strip(canvas, unit, counts["pulldown_units"], msn_x, row_c)
    for strip in (msc, second_n, first_n, msn):
        strip.pads(-1)

    # Mixed PMOS row
    second_p = Strip(canvas, buffer_p, 1, second_x, row_d)
    first_p = Strip(canvas, buffer_p, 1, first_x, row_d)
    msm = Strip(canvas, tracking, counts["tracking_series"], width - tracking.span(counts["tracking_series"]), row_d)
    for strip in (second_p, first_p, msm):
        strip.pads(+1)

    # MSP rows, bottom first
    row_pitch = pullup.height + BUS_TOP + ROW_GAP
    row_e = max(msm.summit(), second_p.summit(), delay_top + BUS_TOP + PAD - CONTACT_Y) + ROW_GAP
    row_e = max(row_e, step_bottom + WELL_MARGIN,
                msm.top + tracking.implant_above + IMPLANT_GAP + pullup.implant_below)
    full_left = width - pullup.span(per_row)
    pullups = []
    for index, devices in enumerate(rows):
        aligned_left = index > 0 and joints[index - 1] == "left"
        x = full_left if devices == per_row or aligned_left else width - pullup.span(devices)
        strip = Strip(canvas, pullup, devices, x, row_e + index * row_pitch)
        strip.pads(-1)
        pullups.append(strip)
    pullup_top = pullups[-1].top + BUS_TOP

    # Well, tie row and ring outline
    ntap_bottom = pullup_top + TIE_GAP
    well_top = ntap_bottom + NTAP_LENGTH + NTAP_INSET
    well_right = width + WELL_MARGIN
    step_left = grid((delay.length + second_x) / 2)
    well_left = min(full_left - WELL_MARGIN, step_left)
    inner_left = min(min(0.0, width - switch.span(counts["switch_series"])) - RING_MARGIN, well_left - WELL_RING)
    inner_right = max(width + RING_MARGIN, well_right + WELL_RING)
    inner_bottom = grid(row_a - max(switch.poly_below, HEAD_GROWTH) - RING_SPACE, math.floor)
    inner_top = grid(well_top + WELL_RING, math.ceil)
    ring_left = inner_left - RING_WIDTH / 2
    ring_right = inner_right + RING_WIDTH / 2
    outer_bottom = inner_bottom - RING_WIDTH
    outer_top = inner_top + RING_WIDTH
    spine_x = width + SPINE_OFFSET

    canvas.rect("NWell", step_left, well_bottom, well_right, well_top)
    canvas.rect("NWell", well_left, step_bottom, well_right, well_top)
    ntap_y = tie_row(canvas, "ntap1", well_left + NTAP_INSET, ntap_bottom, well_right - NTAP_INSET, NTAP_LENGTH)

    def vdd(x, y):
        canvas.cut("Via1", x, y)
        canvas.cut("Via1", x, ntap_y)
        router.wire("VDD", "Metal2", x, y, x, ntap_y)

    # MSB, held off
    msb = stacks["MSB"]
    msb.bus(+1, reach=[ring_left])
    canvas.rect("Metal1", ring_left, msb.bottom - HEAD_GROWTH, msb.heads[0] + HALF, msb.top)
    x = msb.heads[-1]
    canvas.cut("Via1", x, msb.via_y(-1))
    router.wire("X", "Metal2", x, outer_bottom + HALF, x, msb.via_y(-1))

    # MS1, drain to the VFB spine
    ms1 = stacks["MS1"]
    su_x = second_n.heads[0]
    su_bus = ms1.bus(+1, reach=[su_x])
    canvas.rect("Metal1", ring_left, ms1.bottom - HEAD_GROWTH, ms1.heads[0] + HALF, ms1.top)
    canvas.rect("Metal1", ms1.heads[-1], ms1.via_y(-1) - HALF, spine_x + HALF, ms1.via_y(-1) + HALF)
    canvas.cut("Via1", spine_x, ms1.via_y(-1))

    # VSS track of the NMOS row
    vss_y = row_c + VIA_INSET
    router.wire("VSS", "Metal3", ring_left, vss_y, ring_right, vss_y)
    for x in (ring_left, ring_right):
        router.stack("VSS", x, vss_y, 1, 3)
    for x in [msc.heads[0], msc.heads[-1], second_n.heads[-1], first_n.heads[-1]] + msn.heads[0::2]:
        router.stack("VSS", x, vss_y, 1, 3)

    # MSC gate
    gate_x = msc.gates[0]
    gate_y = delay_top + CONTACT_Y
    canvas.rect("GatPoly", gate_x - HALF, delay_top, gate_x + HALF, delay_top + BUS_TOP)
    canvas.cut("Cont", gate_x, gate_y)
    canvas.rect("Metal1", gate_x - HALF, gate_y - PAD, gate_x + HALF, gate_y + PAD)
    canvas.cut("Via1", gate_x, gate_y)

    # SU riser
    for y in (su_bus, second_n.via_y(-1), second_p.via_y(-1)):
        canvas.cut("Via1", su_x, y)
    router.wire("SU", "Metal2", su_x, su_bus, su_x, gate_y)
    router.wire("SU", "Metal2", gate_x, gate_y, su_x, gate_y)

    # Inverter gates
    bridges = {}
    for name, lower, upper in (("second", second_n, second_p), ("first", first_n, first_p)):
        x = lower.gates[0]
        canvas.rect("GatPoly", x - HALF, lower.top, x + HALF, upper.bottom)
        canvas.cut("Cont", x, gap_y)
        canvas.rect("Metal1", x - HALF, gap_y - PAD, x + HALF, gap_y + PAD)
        bridges[name] = x

    # SENSE_N
    x = first_n.heads[0]
    canvas.rect("Metal1", x - HALF, first_n.bottom - HEAD_GROWTH, x + HALF, first_p.top + HEAD_GROWTH)
    canvas.rect("Metal1", bridges["second"], gap_y - HALF, x, gap_y + HALF)

    # Inverter sources
    for strip in (second_p, first_p):
        vdd(strip.heads[-1], strip.via_y(-1))

    # MSN gates
    va_bus = msn.bus(+1)
    x = msn.gates[0]
    canvas.cut("Via1", x, va_bus)
    router.wire("VA", "Metal2", x, outer_bottom + HALF, x, va_bus)

    # MSM
    vfb_bus = msm.bus(-1, reach=[spine_x])
    canvas.cut("Via1", spine_x, vfb_bus)
    router.wire("VFB", "Metal2", spine_x, outer_bottom + HALF, spine_x, vfb_bus)
    vdd(msm.heads[0], msm.via_y(+1))

    # MSP, gates into the ring
    for strip in pullups:
        strip.bus(+1, reach=[ring_left])
    for index, side in enumerate(joints):
        lower, upper = pullups[index], pullups[index + 1]
        x = lower.heads[0] if side == "left" else lower.heads[-1]
        for strip in (lower, upper):
            canvas.cut("Via1", x, strip.via_y(-1))
        router.wire(f"msp_{index}", "Metal2", x, lower.via_y(-1), x, upper.via_y(-1))
    top = pullups[-1]
    start_x = top.heads[0] if len(rows) == 1 or joints[-1] == "right" else top.heads[-1]
    vdd(start_x, top.via_y(-1))

    # SENSE
    sense_x = pullups[0].heads[-1]
    if abs(sense_x - msm.heads[-1]) > 1e-6:
        raise RuntimeError("MSP's last row and MSM must end on the same head")
    for y in (pullups[0].via_y(-1), msm.via_y(-1)):
        canvas.cut("Via1", sense_x, y)
    router.wire("SENSE", "Metal2", sense_x, gap_y, sense_x, pullups[0].via_y(-1))
    canvas.cut("Via2", sense_x, gap_y)
    for x in msn.heads[1::2]:
        canvas.cut("Via1", x, vss_y)
        canvas.cut("Via2", x, gap_y)
        router.wire("SENSE", "Metal2", x, vss_y, x, gap_y)
    router.stack("SENSE", bridges["first"], gap_y, 1, 3)
    router.wire("SENSE", "Metal3", bridges["first"], gap_y, sense_x, gap_y)

    # Ring and pins
    canvas.tie_ring("ptap1", inner_left, inner_bottom, inner_right, inner_top, RING_WIDTH, RING_INSET, "VSS",
                    grid((inner_left + msn.gates[0]) / 2), "bottom")
    canvas.label("Metal2", msn.gates[0] - HALF, outer_bottom, msn.gates[0] + HALF, outer_bottom + PIN_LENGTH, "VA")
    canvas.label("Metal2", msb.heads[-1] - HALF, outer_bottom, msb.heads[-1] + HALF, outer_bottom + PIN_LENGTH, "X")
    canvas.label("Metal2", spine_x - HALF, outer_bottom, spine_x + HALF, outer_bottom + PIN_LENGTH, "VFB")
    pin_x = first_p.heads[-1]
    router.wire("VDD", "Metal2", pin_x, ntap_y, pin_x, outer_top - HALF)
    canvas.label("Metal2", pin_x - HALF, outer_top - PIN_LENGTH, pin_x + HALF, outer_top, "VDD")

    router.check()
    canvas.write()


build()
