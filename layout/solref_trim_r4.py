# ---------------------------------------------------------------------------
# solref_trim_r4.py : layout of the R4 trim switches and decoder
# ---------------------------------------------------------------------------

import itertools
import math
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

from banks import (GROUP_GAP, HALF, HV_L_LEAST, HV_W_LEAST, LV_L_LEAST, LV_W_LEAST, PAD, PIN_LENGTH,  # noqa: E402
                   RING_SPACE, RING_WIDTH, TGO_B, TRACK_PITCH, Bank, counts, ring, size, tie_row, via, wire)
from common import SIZING, Canvas, fail, microns, sizing  # noqa: E402
from solref.decoder import CODE_BITS, at_least  # noqa: E402


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Step k's switch group and its decoder gate share column k, step 1 on the
# left, so that close_k drops from its gate to its switches on one Metal3
# riser at the column's left. Above the bank lie a substrate-tie row, the
# NMOS row, and the PMOS row in one n-well with an n-well tie row on top.
# Decoder devices stand upright with a gate contact on their right, at the
# height of their code bit's Metal2 line. Device ends reach Metal2 tracks in
# the channels above and below each row on Metal1 stubs, and supply ends run
# on to the tie rows. A net with ends on both sides of a row takes a Metal3
# riser between two devices.

CNT_E        = 0.14     # contact on GatPoly to Activ
CNT_D        = 0.07     # GatPoly around a contact
GAT_B        = 0.18     # GatPoly space
CONTACT      = 0.16
GATE_POLY    = 0.16     # half height of the poly under a gate contact
GATE_METAL   = 0.105    # half width of the Metal1 on a gate contact, a via's 0.19 um and V1.c
GATE_OVERLAP = 0.05
CHANNEL_GAP  = 0.60     # device end to the nearest track
TIE_GAP      = 0.70     # tie row to the nearest track
WELL_GAP     = 1.00     # n-well edge to the tracks of either row
WELL_MARGIN  = 0.50     # n-well beyond its tie row
NTAP_LENGTH  = 1.00     # NBL.a
NTAP_GAP     = 1.00     # n-well tie row to the PMOS tracks
WELL_RING    = 1.50     # n-well to the substrate ring (NW.f, NBL.f)
VDD_INSET    = 1.00
GRID         = 0.05

OUT          = "out"
UPPER, LOWER = 0, 1


# ---------------------------------------------------------------------------
# Gate networks
# ---------------------------------------------------------------------------
# The recursion of solref/cells.py, class Logic, so that the series order of
# every stack, and with it every inner node, matches the netlist.

class Network:
    def __init__(self):
        self.devices = []
        self.nodes = 0

    def node(self):
        self.nodes += 1
        return f"n{self.nodes}"

    def pull_down(self, expression, top, bottom):
        if expression[0] == "bit":
            self.devices.append((top, bottom, expression[1]))
        elif expression[0] == "and":
            middle = self.node()
            self.pull_down(expression[1], top, middle)
            self.pull_down(expression[2], middle, bottom)
        else:
            self.pull_down(expression[1], top, bottom)
            self.pull_down(expression[2], top, bottom)

    def pull_up(self, expression, top, bottom):
        if expression[0] == "bit":
            self.devices.append((bottom, top, expression[1]))
        elif expression[0] == "or":
            middle = self.node()
            self.pull_up(expression[1], top, middle)
            self.pull_up(expression[2], middle, bottom)
        else:
            self.pull_up(expression[1], top, bottom)
            self.pull_up(expression[2], top, bottom)


def orient(devices, supply, supply_side):
    """Each device's (upper, lower) nets, with the supply on its tie row's side and the fewest risers."""
    best = None
    for flips in itertools.product((False, True), repeat=len(devices)):
        ends = [(b, a) if flip else (a, b) for (a, b, _), flip in zip(devices, flips)]
        sides = [{end[UPPER] for end in ends}, {end[LOWER] for end in ends}]
        if supply in sides[1 - supply_side]:
            continue
        risers = sorted((sides[UPPER] & sides[LOWER]) - {OUT})
        score = (len(risers), len(sides[UPPER]) + len(sides[LOWER]))
        if best is None or score < best[0]:
            best = (score, ends, risers)
    return best[1], best[2]


# ---------------------------------------------------------------------------
# Decoder rows
# ---------------------------------------------------------------------------

class Row:
    """Upright decoder devices of one kind, one section a step."""

    def __init__(self, canvas, kind, model, width, length, supply, supply_side):
        self.canvas = canvas
        self.supply, self.supply_side = supply, supply_side
        self.cell = canvas.device(kind, model=model, w=microns(width), l=microns(length), ng="1")
        self.turn = db.DCplxTrans(1.0, 90, False, 0, 0)
        active = canvas.extent(self.cell, "Activ").transformed(self.turn)
        poly = canvas.extent(self.cell, "GatPoly").transformed(self.turn)
        pads = [shape.dbbox().transformed(self.turn).center().y - active.bottom
                for shape in self.cell.shapes(canvas.layer("Metal1")).each()]
        self.centre, self.bottom, self.length = active.center().x, active.bottom, active.height()
        self.ends = (max(pads), min(pads))
        self.poly = (poly.left - self.centre, poly.right - self.centre, poly.bottom - active.bottom, poly.top - active.bottom)
        self.implant = db.DBox()
        for shape in self.cell.begin_shapes_rec(canvas.layer("pSD")).each():
            self.implant += shape.shape().dbbox().transformed(shape.dtrans()).transformed(self.turn)

        # Gate contact beside the channel, and the device pitch that it sets
        self.contact_x = active.width() / 2 + CNT_E + CONTACT / 2
        pad_right = self.contact_x + CONTACT / 2 + CNT_D
        self.pitch = math.ceil((pad_right + GAT_B - self.poly[0]) / GRID - 1e-9) * GRID

        # Code lines along the channel, clear of the device ends
        middle = (self.poly[2] + self.poly[3]) / 2
        self.band = [middle + (bit - (CODE_BITS - 1) / 2) * TRACK_PITCH for bit in range(CODE_BITS)]
        if self.band[0] - PAD < self.poly[2] + CNT_E or self.band[-1] + PAD > self.poly[3] - CNT_E:
            fail(f"{SIZING}: [trim] logic_l_um = {length:g} is too short for the decoder's {CODE_BITS} code lines along a channel")
        self.sections = []

    def add(self, devices, left):
        """One gate's devices, from the close riser at x = left to the right."""
        ends, risers = orient(devices, self.supply, self.supply_side)
        centres = [left + self.pitch / 2 + index * self.pitch for index in range(len(devices))]

        # A riser takes the slot right of its net's first device, or the nearest free one
        slots = {}
        for net in risers:
            first = next(index for index, end in enumerate(ends) if net in end)
            free = [index for index in range(len(devices)) if index not in slots.values()]
            slots[net] = min(free, key=lambda index: (index < first, index))

        section = {"devices": [(centre, end, bit) for centre, end, (_, _, bit) in zip(centres, ends, devices)],
                   "risers": {net: centres[slot] + self.pitch / 2 for net, slot in slots.items()}}
        for side in (UPPER, LOWER):
            section[side] = []
            for end in ends:
                if end[side] != self.supply and end[side] not in section[side]:
                    section[side].append(end[side])
        self.sections.append(section)

    def tracks(self, side):
        return max((len(section[side]) for section in self.sections), default=0)

    def track(self, side, index):
        if side == UPPER:
            return self.y0 + self.length + CHANNEL_GAP + index * TRACK_PITCH
        return self.y0 - CHANNEL_GAP - index * TRACK_PITCH

    def place(self, y0):
        self.y0 = y0
        self.lines = [y0 + height for height in self.band]
        return self.track(UPPER, max(self.tracks(UPPER) - 1, 0)) + HALF

    def draw(self, close_x, tie_y):
        """Every section, with supply ends run to the tie row's centre line at tie_y."""
        canvas = self.canvas
        for section, x_close in zip(self.sections, close_x):
            reach = {}
            for cx, ends, bit in section["devices"]:
                canvas.place(self.cell, cx - self.centre, self.y0 - self.bottom, 90)

                # Gate contact on the bit's line
                x, y = cx + self.contact_x, self.lines[bit]
                canvas.rect("GatPoly", cx + self.poly[1] - GATE_OVERLAP, y - GATE_POLY, x + CONTACT / 2 + CNT_D, y + GATE_POLY)
                canvas.cut("Cont", x, y)
                canvas.rect("Metal1", x - GATE_METAL, y - PAD, x + GATE_METAL, y + PAD)
                canvas.cut("Via1", x, y)

                # Ends
                for side, net in enumerate(ends):
                    end_y = self.y0 + self.ends[side]
                    if net == self.supply:
                        canvas.rect("Metal1", cx - HALF, min(end_y, tie_y), cx + HALF, max(end_y, tie_y))
                        continue
                    track = self.track(side, section[side].index(net))
                    wire(canvas, "Metal1", cx, end_y, cx, track)
                    canvas.cut("Via1", cx, track)
                    reach.setdefault((side, net), []).append(cx)

            # Tracks, reaching the close riser or the net's own riser
            for (side, net), xs in reach.items():
                track = self.track(side, section[side].index(net))
                joins = [x_close] if net == OUT else [section["risers"][net]] if net in section["risers"] else []
                for x in joins:
                    canvas.cut("Via2", x, track)
                wire(canvas, "Metal2", min(xs + joins), track, max(xs + joins), track)

            for net, x in section["risers"].items():
                wire(canvas, "Metal3", x, self.track(LOWER, section[LOWER].index(net)), x, self.track(UPPER, section[UPPER].index(net)))

            # One pSD across the section, because the PCells' own ones stand closer than pSD.b
            if not self.implant.empty():
                first, last = section["devices"][0][0], section["devices"][-1][0]
                box = db.DBox(first + self.implant.left - self.centre, self.y0 + self.implant.bottom - self.bottom,
                              last + self.implant.right - self.centre, self.y0 + self.implant.top - self.bottom)
                canvas.top.shapes(canvas.layer("pSD")).insert(box)

    def outputs(self, index):
        section = self.sections[index]
        return [self.track(side, section[side].index(OUT)) for side in (UPPER, LOWER) if OUT in section[side]]


def build():
    data = sizing()
    width = size(data, "trim", "switch_w_um", HV_W_LEAST)
    length = size(data, "trim", "switch_l_um", HV_L_LEAST)
    logic_width = size(data, "trim", "logic_w_um", LV_W_LEAST)
    logic_length = size(data, "trim", "logic_l_um", LV_L_LEAST)
    steps = counts(data, "trim", "r4_steps")
    if len(steps) >= 2 ** CODE_BITS:
        fail(f"{SIZING}: [trim] r4_steps must hold at most {2 ** CODE_BITS - 1} steps for a {CODE_BITS}-bit code, not {len(steps)}")
    switches = counts(data, "trim", "r4_switches", len(steps))
    taps = [f"S{step}" for step in range(1, len(steps) + 1)] + ["VSS"]

    canvas = Canvas("solref_trim_r4")
    nmos = Row(canvas, "nmos", "sg13_lv_nmos", logic_width, logic_length, "VSS", LOWER)
    pmos = Row(canvas, "pmos", "sg13_lv_pmos", logic_width, logic_length, "VDD", UPPER)

    # Gate networks
    gates = []
    for step in range(1, len(steps) + 1):
        down, up = Network(), Network()
        down.pull_down(at_least(step), OUT, "VSS")
        up.pull_up(at_least(step), "VDD", OUT)
        gates.append((down.devices, up.devices))

    # Switch bank, each column wide enough for its group and its gate
    probe = canvas.device("nmosHV", model="sg13_hv_nmos", w=microns(width * switches[0]), l=microns(length), ng=str(switches[0]))
    first_finger = min(shape.dbbox().center().x for shape in probe.shapes(canvas.layer("GatPoly")).each())
    widths = [first_finger + max(len(down) * nmos.pitch, len(up) * pmos.pitch) + HALF for down, up in gates]
    bank = Bank(canvas, [(taps[index], taps[index + 1], switches[index]) for index in range(len(steps))], width, length, "VSS", widths)
    close_x = [group.gate[0] for group in bank.groups]
    for (down, up), x in zip(gates, close_x):
        nmos.add(down, x)
        pmos.add(up, x)

    # Heights, from the bank up
    ptap_bottom = bank.top + TGO_B + RING_SPACE
    nmos_top = nmos.place(ptap_bottom + RING_WIDTH + TIE_GAP + max(nmos.tracks(LOWER) - 1, 0) * TRACK_PITCH + HALF + CHANNEL_GAP)
    well_bottom = nmos_top + WELL_GAP
    pmos_top = pmos.place(well_bottom + WELL_GAP + max(pmos.tracks(LOWER) - 1, 0) * TRACK_PITCH + HALF + CHANNEL_GAP)
    ntap_bottom = pmos_top + NTAP_GAP
    well_top = ntap_bottom + NTAP_LENGTH + WELL_MARGIN

    line_x = [-(CODE_BITS - bit) * TRACK_PITCH for bit in range(CODE_BITS)]
    well_left = GROUP_GAP / 2
    well_right = bank.right + GROUP_GAP / 2
    inner_left = line_x[0] - HALF - RING_SPACE
    inner_right = max(bank.tgo.right + RING_SPACE, well_right + WELL_RING)
    inner_top = well_top + WELL_RING

    # Tie rows and well
    ptap_y = tie_row(canvas, "ptap1", inner_left, ptap_bottom, inner_right, RING_WIDTH)
    ntap_y = tie_row(canvas, "ntap1", well_left + WELL_MARGIN, ntap_bottom, well_right - WELL_MARGIN, NTAP_LENGTH)
    canvas.rect("NWell", well_left, well_bottom, well_right, well_top)

    # Decoder rows
    nmos.draw(close_x, ptap_y)
    pmos.draw(close_x, ntap_y)

    # Close risers, from each gate's output tracks down to its group's gate bar
    for index, (x, group) in enumerate(zip(close_x, bank.groups)):
        via(canvas, x, group.gate[1], 1, 3)
        wire(canvas, "Metal3", x, group.gate[1], x, max(nmos.outputs(index) + pmos.outputs(index)))

    # Code lines across both rows, joined on the left
    right = max(section["devices"][-1][0] for row in (nmos, pmos) for section in row.sections) + nmos.pitch
    for bit in range(CODE_BITS):
        for row in (nmos, pmos):
            wire(canvas, "Metal2", line_x[bit], row.lines[bit], right, row.lines[bit])
            canvas.cut("Via2", line_x[bit], row.lines[bit])

    # Substrate ring
    outer_bottom, outer_top = ring(canvas, inner_left, bank.floor, inner_right, inner_top, (inner_left + inner_right) / 2)

    # Pins
    bank.pins(outer_bottom)
    for bit in range(CODE_BITS):
        x = line_x[bit]
        canvas.rect("Metal3", x - HALF, nmos.lines[bit] - HALF, x + HALF, outer_top)
        canvas.label("Metal3", x - HALF, outer_top - PIN_LENGTH, x + HALF, outer_top, f"T_{bit}")
    vdd_x = well_right - WELL_MARGIN - VDD_INSET
    canvas.cut("Via1", vdd_x, ntap_y)
    canvas.rect("Metal2", vdd_x - HALF, ntap_y - HALF, vdd_x + HALF, outer_top)
    canvas.label("Metal2", vdd_x - HALF, outer_top - PIN_LENGTH, vdd_x + HALF, outer_top, "VDD")

    canvas.write()


build()
