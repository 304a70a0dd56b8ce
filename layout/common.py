# ---------------------------------------------------------------------------
# common.py : shared helpers of the solref layout scripts
# ---------------------------------------------------------------------------

import math
import os
import sys
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":       1,
    "GatPoly":     5,
    "Cont":        6,
    "nSD":         7,
    "Metal1":      8,
    "Metal2":      10,
    "pSD":         14,
    "Via1":        19,
    "Via2":        29,
    "Metal3":      30,
    "NWell":       31,
    "ThickGateOx": 44,
    "Via3":        49,
    "Metal4":      50,
    "MIM":         36,
    "Via4":        66,
    "Metal5":      67,
    "TopMetal1":   126,
}

DRAWING = 0
PIN     = 2
TEXT    = 25

CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19}


# ---------------------------------------------------------------------------
# Design data
# ---------------------------------------------------------------------------

SIZING = os.path.join("design", "sizing.toml")


def fail(message):
    # klayout -r exits 0 on SystemExit with a message, so write it and exit 2
    sys.stderr.write(f"error: {message}\n")
    sys.stderr.flush()
    sys.exit(2)


def sizing():
    """The raw tables of design/sizing.toml, once the sizing tool's own reader has checked every value."""
    path = os.path.join(ROOT, SIZING)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        fail(f"{SIZING} can't be read ({error})")

    # The tool holds the types, the kit's ranges and the count limits
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    try:
        from solref import sizing as tool
    except ImportError as error:
        fail(f"the sizing tool can't be imported from {ROOT} ({error})")
    try:
        tool.load(path)
    except tool.SizingError as error:
        fail(str(error))
    return data


def require(data, table, key, kind=float, least=None):
    """One value of the sizing, of its kind and at least least, or a message naming the key."""
    section = data.get(table)
    if not isinstance(section, dict) or key not in section:
        fail(f"{SIZING}: [{table}] {key} is missing")
    value = section[key]
    if kind is list:
        if not isinstance(value, list) or not value or any(isinstance(item, bool) or not isinstance(item, int) for item in value):
            fail(f"{SIZING}: [{table}] {key} must be a list of whole numbers, not {value!r}")
        if least is not None and min(value) < least:
            fail(f"{SIZING}: [{table}] {key} must hold numbers of at least {least}, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        fail(f"{SIZING}: [{table}] {key} must be {'a whole number' if kind is int else 'a number'}, not {value!r}")
    if not math.isfinite(value) or (least is not None and value < least):
        fail(f"{SIZING}: [{table}] {key} must be at least {least}, not {value!r}")
    return value


def size(data, table, key, least):
    """A length of the sizing, on the 10 nm grid of the kit's PCells."""
    value = require(data, table, key, float, least)
    try:
        microns(value)
    except ValueError:
        fail(f"{SIZING}: [{table}] {key} must lie on the 10 nm grid, not {value!r}")
    return value


def microns(value):
    # IHP's PCells draw a broken device, without any message, for a size off
    # the 10 nm grid, so refuse such a size here.
    if not math.isfinite(value * 100):
        raise ValueError(f"{value} um is not a finite size")
    steps = round(value * 100)
    if abs(steps - value * 100) > 1e-6:
        raise ValueError(f"{value} um is not on the 10 nm grid")
    return f"{steps / 100:.2f}".rstrip("0").rstrip(".") + "u"


def snap(value):
    return round(value * 1000) / 1000


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, purpose=DRAWING):
        return self.layout.layer(LAYERS[name], purpose)

    def rect(self, name, x1, y1, x2, y2, purpose=DRAWING):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def cut(self, name, x, y):
        half = CUT[name] / 2
        return self.rect(name, x - half, y - half, x + half, y + half)

    def label(self, metal, x1, y1, x2, y2, text):
        box = self.rect(metal, x1, y1, x2, y2, PIN)
        where = db.DTrans(box.center().x, box.center().y)
        self.top.shapes(self.layer(metal, PIN)).insert(db.DText(text, where))
        self.top.shapes(self.layer(metal, TEXT)).insert(db.DText(text, where))

    # PCells of the kit's SG13_dev library
    def device(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {kind} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
            self.variants[key] = cell
        return self.variants[key]

    def tie_ring(self, kind, left, bottom, right, top, width, inset, net, label_x=None, label_side="bottom"):
        """A ring of tap PCells around the inner box, with Metal1 over it and one pin on the given side."""
        outer_left, outer_bottom = left - width, bottom - width
        outer_right, outer_top = right + width, top + width
        span, height, ring = microns(outer_right - outer_left), microns(top - bottom), microns(width)
        self.place(self.device(kind, w=span, l=ring), outer_left, outer_bottom)
        self.place(self.device(kind, w=span, l=ring), outer_left, top)
        self.place(self.device(kind, w=ring, l=height), outer_left, bottom)
        self.place(self.device(kind, w=ring, l=height), right, bottom)

        # Metal1 over the ring, joined at the corners
        self.rect("Metal1", outer_left + inset, outer_bottom + inset, outer_right - inset, bottom - inset)
        self.rect("Metal1", outer_left + inset, top + inset, outer_right - inset, outer_top - inset)
        self.rect("Metal1", outer_left + inset, outer_bottom + inset, left - inset, outer_top - inset)
        self.rect("Metal1", right + inset, outer_bottom + inset, outer_right - inset, outer_top - inset)
        centre = (outer_left + outer_right) / 2 if label_x is None else label_x
        if label_side == "top":
            self.label("Metal1", centre - 0.5, top + inset, centre + 0.5, outer_top - inset, net)
        else:
            self.label("Metal1", centre - 0.5, outer_bottom + inset, centre + 0.5, bottom - inset, net)

    def place(self, cell, x, y, rotation=0):
        where = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        return self.top.insert(db.DCellInstArray(cell.cell_index(), where))

    def extent(self, cell, name):
        box = db.DBox()
        for shape in cell.begin_shapes_rec(self.layer(name)).each():
            box += shape.shape().dbbox().transformed(shape.dtrans())
        return box

    def write(self):
        path = os.path.join(ROOT, "build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        # Plain cells, so that no reader tries to rebuild the PCells
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(path, options)
        print(f"wrote {os.path.relpath(path, ROOT)}: {self.top.dbbox()}")
        return path
