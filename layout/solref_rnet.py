# ---------------------------------------------------------------------------
# solref_rnet.py : layout of the resistor network
# ---------------------------------------------------------------------------

import dataclasses
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Canvas, fail, microns, require, size, sizing


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Segments stand upright in rows, one PCell each, all in R0. The rppd row
# holds R1, R2A and R2B interleaved, the rhigh row R2's rhigh parts and R4's
# fixed part, and the ladder row R4's short units in their chain order, each
# row with a dummy at both ends. The rhigh and ladder rows stand side by side
# above the rppd row. Every run of segments is a serpentine that enters at
# the bottom of its first segment. Metal2 stubs rise from the heads to Metal3
# tracks in a band above or below the row, and a track that leaves a row ends
# on a Metal2 trunk to the right of the rows. Port trunks rise through the
# tie ring to their pins on the top edge.

# Rule values of the SG13G2 layout rules
POLY_SPACE   = 0.18      # Gat.b
METAL1_SPACE = 0.18      # M1.b
WIRE         = 0.20      # Mn.a
TRACK_PITCH  = 0.50      # Mn.b of 0.21 with room for the via ends
TRUNK_PITCH  = 0.50
VIA          = 0.19      # V1.a, Vn.a
VIA_END      = 0.05      # V1.c1, Vn.c1

BAND_GAP     = 0.60
ROW_GAP      = 2.00
TRUNK_MARGIN = 1.50
RING_MARGIN  = 1.20
RING_WIDTH   = 0.78
RING_INSET   = 0.14
PIN_LENGTH   = 0.60

HALF   = WIRE / 2
END    = VIA / 2 + VIA_END
SIDES  = ("bottom", "top")
BITS   = 4

@dataclasses.dataclass
class Run:
    """A series string of segments of one kind between two nets."""
    name: str
    row: str
    count: int
    upper: str
    lower: str
    partner: str = None


# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------

def read(data):
    resistor = {key: require(data, "resistor", key, int, 0) for key in
                ("r1_rhigh", "r1_rppd", "r2_rhigh", "r2_rppd", "r4_rhigh", "r4_rppd")}
    trim = {key: require(data, "trim", key, int, 0) for key in ("r2_unit_rhigh", "r2_unit_rppd", "r4_fixed_units")}
    sizes = {"w": size(data, "resistor", "w_um", 0.5),
             "rhigh": size(data, "resistor", "rhigh_l_um", 0.5),
             "rppd": size(data, "resistor", "rppd_l_um", 0.5),
             "ladder": size(data, "trim", "r4_unit_l_um", 0.5)}
    steps = require(data, "trim", "r4_steps", list, 1)
    return resistor, trim, sizes, steps


def network(resistor, trim, steps):
    """Every run of the network in the netlist's order, with the net at each end."""
    found = []

    def path(name, kinds, upper, lower, partner=None):
        kinds = [(kind, count) for kind, count in kinds if count > 0]
        if not kinds:
            fail(f"{name} has no segment")
        for index, (kind, count) in enumerate(kinds):
            bottom = lower if index == len(kinds) - 1 else f"{name}_JOIN"
            twin = partner and f"{partner}_{kind}"
            found.append(Run(f"{name}_{kind}", kind, count, upper, bottom, twin))
            upper = bottom

    path("R1", [("rhigh", resistor["r1_rhigh"]), ("rppd", resistor["r1_rppd"])], "VB", "VC")
    for side, top in (("A", "VA"), ("B", "VB")):
        other = "B" if side == "A" else "A"
        path(f"R2{side}_FIXED", [("rhigh", resistor["r2_rhigh"]), ("rppd", resistor["r2_rppd"])], top, f"{side}3", f"R2{other}_FIXED")
        for bit in reversed(range(BITS)):
            lower = "VSS" if bit == 0 else f"{side}{bit - 1}"
            units = 2 ** bit
            path(f"R2{side}_BIT{bit}", [("rhigh", trim["r2_unit_rhigh"] * units), ("rppd", trim["r2_unit_rppd"] * units)],
                 f"{side}{bit}", lower, f"R2{other}_BIT{bit}")

    # R4's fixed part, its fixed ladder units and its steps, down to VSS
    fixed = [("rhigh", resistor["r4_rhigh"]), ("rppd", resistor["r4_rppd"])]
    if any(count for _, count in fixed):
        path("R4", fixed, "VREF", "R4_TRIM" if trim["r4_fixed_units"] else "S1")
        top = "R4_TRIM"
    else:
        top = "VREF"
    if trim["r4_fixed_units"]:
        found.append(Run("R4_FIXED", "ladder", trim["r4_fixed_units"], top, "S1"))
    for step, units in enumerate(steps, start=1):
        lower = "VSS" if step == len(steps) else f"S{step + 1}"
        found.append(Run(f"R4_STEP{step}", "ladder", units, f"S{step}", lower))
    return found


def ports(steps):
    return ["VA", "VB", "VC", "VREF"] + [f"{side}{bit}" for side in "AB" for bit in reversed(range(BITS))] + \
           [f"S{step}" for step in range(1, len(steps) + 1)]


# ---------------------------------------------------------------------------
# Interleaving
# ---------------------------------------------------------------------------

def interleave(runs):
    """Slots of one array, as run names, symmetric about the centre.

    The second half mirrors the first, so that every run's centroid lies at
    the centre. The first half spreads every run evenly by the largest lag
    behind its share. The odd segment of a run and of its partner (R2A and
    R2B) stand on either side of the centre, and that of a run without a
    partner at the centre itself.
    """
    names = {run.name: run for run in runs}
    first = {run.name: run.count // 2 for run in runs}
    left, centre, right = [], [], []
    for run in runs:
        if run.count % 2 == 0:
            continue
        partner = names.get(run.partner)
        if partner is None or partner.count % 2 == 0:
            centre.append(run.name)
        elif run.name < partner.name:
            # Alternate the sides from pair to pair, so that the odd segments' shifts cancel over R2A and R2B
            near, far = (run.name, partner.name) if len(left) % 2 == 0 else (partner.name, run.name)
            left.append(near)
            right.insert(0, far)
    half = sum(first.values())
    order, placed = [], {name: 0 for name in first}
    for position in range(half):
        lag = {name: share * (position + 1) / half - placed[name] for name, share in first.items() if placed[name] < share}
        chosen = max(lag, key=lambda name: (lag[name], -list(first).index(name)))
        placed[chosen] += 1
        order.append(chosen)
    return order + left + centre + right + order[::-1]


def slots_of(order, runs):
    """Every run's slots, left to right, counting the dummy at slot 0."""
    found = {run.name: [] for run in runs}
    for position, name in enumerate(order, start=1):
        found[name].append(position)
    for run in runs:
        if len(found[run.name]) != run.count:
            fail(f"{run.name}: {len(found[run.name])} slots for {run.count} segments")
    return found


# ---------------------------------------------------------------------------
# Rows and connections
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    length: float
    slots: int
    x: float = 0.0
    y: float = 0.0


@dataclasses.dataclass
class Wire:
    """A stretch of Metal3 along one row side, from slot x positions or to a trunk."""
    net: str
    left: float
    right: float
    points: list
    trunk: bool = False
    track: int = 0


def serpentine(slots, start=0):
    """Side of each segment's entry and exit along a chain, the first entering at the bottom."""
    return [(SIDES[(start + index) % 2], SIDES[(start + index + 1) % 2]) for index in range(len(slots))]


def connections(runs, rows, slot_table):
    """Head joins of adjacent members, stretches between far members, and every end that leaves its row."""
    joins, stretches, ends = [], [], []
    for run in runs:
        slots = slot_table[run.name]
        start = slot_table.get(f"{run.name}:start", 0)
        sides = serpentine(slots, start)
        ends.append((run.row, slots[0], sides[0][0], run.upper))
        for index in range(len(slots) - 1):
            side = sides[index][1]
            if abs(slots[index + 1] - slots[index]) == 1:
                joins.append((run.row, min(slots[index], slots[index + 1]), side))
            else:
                stretches.append((run.row, slots[index], slots[index + 1], side, f"{run.name}.{index}"))
        ends.append((run.row, slots[-1], sides[-1][1], run.lower))
    for row in rows.values():
        for slot in (0, row.slots - 1):
            for side in SIDES:
                ends.append((row.name, slot, side, "VSS"))
    return joins, stretches, ends


def assign(wires):
    """Tracks by the left-edge rule, nearest the row first."""
    ends = []
    for wire in sorted(wires, key=lambda wire: (wire.left, wire.right)):
        for track, last in enumerate(ends):
            if wire.left - END - (last + END) >= TRACK_PITCH - WIRE:
                wire.track, ends[track] = track, wire.right
                break
        else:
            wire.track = len(ends)
            ends.append(wire.right)
    return len(ends)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def end_boxes(canvas, cell):
    """The Metal1 of the bottom and top heads of a segment PCell."""
    boxes = sorted((shape.dbbox() for shape in cell.each_shape(canvas.layer("Metal1"))), key=lambda box: box.bottom)
    if len(boxes) != 2:
        fail(f"a {cell.name} PCell has {len(boxes)} Metal1 shapes, not two heads")
    return {"bottom": boxes[0], "top": boxes[-1]}


def build():
    resistor, trim, sizes, steps = read(sizing())
    runs = network(resistor, trim, steps)
    port_names = ports(steps)

    canvas = Canvas("solref_rnet")
    cells = {kind: canvas.device("rhigh" if kind == "ladder" else kind, w=microns(sizes["w"]), l=microns(sizes[kind]))
             for kind in ("rppd", "rhigh", "ladder")}
    heads = {kind: end_boxes(canvas, cell) for kind, cell in cells.items()}
    outline = {kind: cell.dbbox() for kind, cell in cells.items()}
    pitch = max(sizes["w"] + POLY_SPACE, max(box.width() for ends in heads.values() for box in ends.values()) + METAL1_SPACE)
    pitch = round(pitch * 200 + 0.4999) / 200

    # Slots
    slot_table, rows = {}, {}
    for kind in ("rppd", "rhigh"):
        members = [run for run in runs if run.row == kind]
        if not members:
            fail(f"no {kind} segment in the network")
        slot_table.update(slots_of(interleave(members), members))
        rows[kind] = Row(kind, sizes[kind], sum(run.count for run in members) + 2)
    position, members = 1, [run for run in runs if run.row == "ladder"]
    for run in members:
        slot_table[run.name] = list(range(position, position + run.count))
        slot_table[f"{run.name}:start"] = position - 1
        position += run.count
    rows["ladder"] = Row("ladder", sizes["ladder"], position + 1)
    joins, stretches, ends = connections(runs, rows, {key: value for key, value in slot_table.items()})

    # Columns
    rows["rppd"].x = 0.0
    rows["rhigh"].x = 0.0
    rows["ladder"].x = rows["rhigh"].slots * pitch + ROW_GAP
    rows_right = max(row.x + row.slots * pitch for row in rows.values())
    def band(row, side):
        return ("upper", "bottom") if row != "rppd" and side == "bottom" else (row, side)

    # An inner net whose ends all lie in one band is joined there, without a trunk
    leaving = {net for _, _, _, net in ends}
    missing = [name for name in port_names if name not in leaving]
    if missing:
        fail(f"no segment reaches the ports {missing}")
    spread = {net: {band(row, side) for row, _, side, other in ends if other == net} for net in leaving}
    inner = sorted(net for net in leaving - set(port_names) - {"VSS"} if len(spread[net]) > 1)
    trunk_order = inner + [name for name in port_names if name in leaving] + ["VSS"]
    first_trunk = rows_right + TRUNK_MARGIN
    trunk_x = {net: first_trunk + index * TRUNK_PITCH for index, net in enumerate(trunk_order)}

    def slot_x(row, slot):
        return rows[row].x + slot * pitch + sizes["w"] / 2

    # Bands: rppd below, rppd above, the upper rows' shared bottom band, then each upper row's top
    bands = {("rppd", "bottom"): [], ("rppd", "top"): [], ("upper", "bottom"): [], ("ladder", "top"): [], ("rhigh", "top"): []}

    for row, first, second, side, net in stretches:
        left, right = sorted((slot_x(row, first), slot_x(row, second)))
        bands[band(row, side)].append(Wire(net, left, right, [(row, first), (row, second)]))
    merged = {}
    for row, slot, side, net in ends:
        key = (band(row, side), net)
        x = slot_x(row, slot)
        if key not in merged:
            merged[key] = Wire(net, x, trunk_x.get(net, x), [], trunk=net in trunk_x)
            bands[key[0]].append(merged[key])
        merged[key].left = min(merged[key].left, x)
        merged[key].right = max(merged[key].right, x)
        merged[key].points.append((row, slot))
    tracks = {key: assign(wires) for key, wires in bands.items()}

    # Rows in height
    rppd_box, upper_box = outline["rppd"], outline["rhigh"]
    rows["rppd"].y = tracks[("rppd", "bottom")] * TRACK_PITCH + BAND_GAP - rppd_box.bottom
    channel = rows["rppd"].y + rppd_box.top + BAND_GAP + (tracks[("rppd", "top")] + tracks[("upper", "bottom")]) * TRACK_PITCH
    upper_y = channel + BAND_GAP - min(upper_box.bottom, outline["ladder"].bottom)
    rows["rhigh"].y = rows["ladder"].y = upper_y
    # The rhigh row's top band passes over the ladder row, so it starts above the ladder's own band
    ladder_top = upper_y + outline["ladder"].top
    if tracks[("ladder", "top")]:
        ladder_top += BAND_GAP + tracks[("ladder", "top")] * TRACK_PITCH
    rhigh_band = max(upper_y + upper_box.top, ladder_top)

    def track_y(key, track):
        row, side = key
        if key == ("rppd", "bottom"):
            return rows["rppd"].y + rppd_box.bottom - BAND_GAP - (track + 0.5) * TRACK_PITCH
        if key == ("rppd", "top"):
            return rows["rppd"].y + rppd_box.top + BAND_GAP + (track + 0.5) * TRACK_PITCH
        if key == ("upper", "bottom"):
            return upper_y + min(upper_box.bottom, outline["ladder"].bottom) - BAND_GAP - (track + 0.5) * TRACK_PITCH
        if key == ("rhigh", "top"):
            return rhigh_band + BAND_GAP + (track + 0.5) * TRACK_PITCH
        return rows[row].y + outline[row].top + BAND_GAP + (track + 0.5) * TRACK_PITCH

    def head_y(row, side):
        return rows[row].y + heads[row][side].center().y

    # Segments
    for row in rows.values():
        for slot in range(row.slots):
            canvas.place(cells[row.name], row.x + slot * pitch, row.y)

    # Joins of neighbours in a chain
    for row, slot, side in joins:
        box = heads[row][side]
        canvas.rect("Metal1", rows[row].x + slot * pitch + box.left, rows[row].y + box.bottom,
                    rows[row].x + (slot + 1) * pitch + box.right, rows[row].y + box.top)

    # Tracks and stubs
    for key, wires in bands.items():
        side = key[1]
        for wire in wires:
            y = track_y(key, wire.track)
            canvas.rect("Metal3", wire.left - END, y - HALF, wire.right + END, y + HALF)
            for row, slot in wire.points:
                x = slot_x(row, slot)
                head = head_y(row, side)
                canvas.cut("Via1", x, head)
                canvas.cut("Via2", x, y)
                canvas.rect("Metal2", x - HALF, min(head, y) - END, x + HALF, max(head, y) + END)
            if wire.trunk:
                canvas.cut("Via2", trunk_x[wire.net], y)

    # Ring
    track_ys = [track_y(key, wire.track) for key, wires in bands.items() for wire in wires]
    inner_left = min(row.x for row in rows.values()) + min(box.left for box in outline.values()) - RING_MARGIN
    inner_right = trunk_x["VSS"] + RING_MARGIN
    inner_bottom = min(track_ys + [rows["rppd"].y + rppd_box.bottom]) - HALF - RING_MARGIN
    inner_top = max(track_ys + [upper_y + upper_box.top, upper_y + outline["ladder"].top]) + HALF + RING_MARGIN
    canvas.tie_ring("ptap1", inner_left, inner_bottom, inner_right, inner_top, RING_WIDTH, RING_INSET, "VSS")
    outer_top = inner_top + RING_WIDTH

    # Trunks
    for net in trunk_order:
        x = trunk_x[net]
        ys = [track_y(key, wire.track) for key, wires in bands.items() for wire in wires if wire.trunk and wire.net == net]
        if net == "VSS":
            bottom, top = inner_bottom - RING_WIDTH / 2, inner_top + RING_WIDTH / 2
            for y in (bottom, top):
                canvas.cut("Via1", x, y)
        elif net in port_names:
            bottom, top = min(ys), outer_top + PIN_LENGTH
        else:
            bottom, top = min(ys), max(ys)
        canvas.rect("Metal2", x - HALF, bottom - END, x + HALF, top + END)
        if net in port_names:
            canvas.label("Metal2", x - HALF, top + END - PIN_LENGTH, x + HALF, top + END, net)

    canvas.write()
    print(f"pitch {pitch:g} um")
    for name, row in rows.items():
        order = ["dummy"] * row.slots
        for run in runs:
            if run.row == name:
                for slot in slot_table[run.name]:
                    order[slot] = run.name
        print(f"{name} row: {' '.join(order)}")


if __name__ == "__main__":
    build()
