# ---------------------------------------------------------------------------
# test_layout_amp.py : amplifier and compensation layouts for two sizings
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from layouts import draw, project, read

SMALL = "layout/amp_small.toml"
PIN_LENGTH = 1.0
METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}

# The reader flattens the cell and traces nets through the drawn layers, so
# that every gate, source and drain is known by its net and not by the
# script's own geometry.
READER = '''
import json, os
import klayout.db as db
layout = db.Layout()
layout.read(os.environ["GDS"])
top = layout.top_cell()
top.flatten(True)
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
def make(number):
    return l2n.make_layer(layout.layer(number, 0), f"layer{number}")
activ, poly, cont = make(1), make(5), make(6)
diffusion = activ - poly
l2n.register(diffusion, "diffusion")
metals = [make(number) for number in (8, 10, 30, 50)]
vias = [make(number) for number in (19, 29, 49)]
for layer in [diffusion, poly, cont] + metals + vias:
    l2n.connect(layer)
for layer in (diffusion, poly, metals[0]):
    l2n.connect(layer, cont)
for lower, via, upper in zip(metals, vias, metals[1:]):
    l2n.connect(lower, via)
    l2n.connect(via, upper)
for number, metal in zip((8, 10, 30, 50), metals):
    text = l2n.make_text_layer(layout.layer(number, 25), f"text{number}")
    l2n.connect(metal, text)
l2n.extract_netlist()
def net(layer, x, y):
    found = l2n.probe_net(layer, db.DPoint(x, y))
    if found is None:
        return None
    return found.name or f"#{found.cluster_id}"
well = region(31)
devices = []
for polygon in (region(1) & region(5)).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    x, y = box.center().x, box.center().y
    kind = "pmos" if not (db.Region(polygon) & well).is_empty() else "nmos"
    devices.append({"kind": kind, "x": x, "y": y, "w": round(box.width(), 3), "h": round(box.height(), 3),
                    "gate": net(poly, x, y), "ends": [net(diffusion, x, box.bottom - 0.05), net(diffusion, x, box.top + 0.05)]})
plates = []
for polygon in region(36).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    plates.append({"x": box.left, "y": box.bottom, "w": round(box.width(), 3), "h": round(box.height(), 3)})
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 2:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append({"text": shape.text_string, "layer": info.layer, "x": shape.dtext.x, "y": shape.dtext.y})
box = top.dbbox()
print("DRAWN " + json.dumps({"devices": devices, "plates": plates, "labels": labels,
                             "box": [box.left, box.bottom, box.right, box.top]}))
'''


@pytest.fixture(scope="module")
def drawn(root, cases, tmp_path_factory):
    """Each cell drawn once a sizing, small or design, and read back."""
    found = {}

    def get(cell, case):
        if (cell, case) not in found:
            text = (cases / SMALL if case == "small" else root / "design" / "sizing.toml").read_text()
            tmp_path = tmp_path_factory.mktemp(f"{cell}_{case}")
            result, gds = draw(project(root, tmp_path, text), cell)
            assert result.returncode == 0, result.stdout + result.stderr
            found[(cell, case)] = dict(read(READER, gds, tmp_path), sizing=tomllib.loads(text))
        return found[(cell, case)]
    return get


@pytest.fixture(params=["small", "design"])
def amp(request, drawn):
    return drawn("solref_amp", request.param)


@pytest.fixture(params=["small", "design"])
def cc(request, drawn):
    return drawn("solref_cc", request.param)


# ---------------------------------------------------------------------------
# Expected contents
# ---------------------------------------------------------------------------

def shape(data):
    amplifier = data["amplifier"]
    return {"legs": amplifier["input_parallel"], "input_series": amplifier["input_series"],
            "load_series": amplifier["load_series"],
            "nmos": (data["unit_nmos"]["w_um"], data["unit_nmos"]["l_um"]),
            "pmos": (amplifier["load_w_um"], data["mirror_pmos"]["l_um"])}


def row(found, kind):
    return sorted((device for device in found["devices"] if device["kind"] == kind), key=lambda device: device["x"])


def named(net):
    return net is not None and not net.startswith("#")


def strings(devices, rail):
    """Active devices grouped into series strings by their unnamed inner nets."""
    active = [device for device in devices if {device["gate"], *device["ends"]} != {rail}]
    group = list(range(len(active)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for one, first in enumerate(active):
        for other, second in enumerate(active[:one]):
            if {net for net in first["ends"] if not named(net)} & set(second["ends"]):
                group[root(one)] = root(other)
    found = {}
    for index, device in enumerate(active):
        found.setdefault(root(index), []).append(device)
    return list(found.values())


def branch(device, chains, rail):
    """The drain net that ends a device's string, or dummy for a device wholly on the rail."""
    if {device["gate"], *device["ends"]} == {rail}:
        return "dummy"
    for chain in chains:
        if device in chain:
            ends = {net for member in chain for net in member["ends"] if named(net)} - {rail}
            assert len(ends) == 1, chain
            return ends.pop()
    raise AssertionError(device)


def netlist_devices(root, cell, model):
    return len(re.findall(rf"^\+ {model}$", (root / "netlist" / f"{cell}.spice").read_text(), re.M))


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

def test_amp_holds_every_device_and_two_dummies_a_row(amp):
    size = shape(amp["sizing"])
    assert len(row(amp, "nmos")) == 2 * size["legs"] * size["input_series"] + 2
    assert len(row(amp, "pmos")) == 2 * size["load_series"] + 2


def test_amp_of_the_design_matches_the_netlist(drawn, root):
    found = drawn("solref_amp", "design")
    assert len(row(found, "nmos")) == netlist_devices(root, "solref_amp", "sg13_lv_nmos") + 2
    assert len(row(found, "pmos")) == netlist_devices(root, "solref_amp", "sg13_lv_pmos") + 2


def test_amp_devices_have_their_sized_gates(amp):
    size = shape(amp["sizing"])
    for kind in ("nmos", "pmos"):
        assert {(device["w"], device["h"]) for device in row(amp, kind)} == {size[kind]}


def test_amp_dummies_lie_wholly_on_their_rails(amp):
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        devices = row(amp, kind)
        for dummy in (devices[0], devices[-1]):
            assert [dummy["gate"], *dummy["ends"]] == [rail] * 3, dummy


def common_centroid(pairs):
    """AB, BA, AB and so on, the order that shares the two branches' centroid."""
    order = []
    for index in range(pairs):
        order += ["X", "VFB"] if index % 2 == 0 else ["VFB", "X"]
    return ["dummy"] + order + ["dummy"]


def centroid_gap(order):
    places = {name: [index for index, item in enumerate(order) if item == name] for name in ("X", "VFB")}
    return abs(sum(places["X"]) / len(places["X"]) - sum(places["VFB"]) / len(places["VFB"]))


def test_amp_input_devices_share_their_centroid(amp):
    size = shape(amp["sizing"])
    devices = row(amp, "nmos")
    chains = strings(devices, "VSS")
    order = [branch(device, chains, "VSS") for device in devices]
    pairs = size["legs"] * size["input_series"]
    assert order == common_centroid(pairs)
    assert centroid_gap(order) <= (0 if pairs % 2 == 0 else 1 / 3) + 1e-9
    gates = {"X": "VB", "VFB": "VA", "dummy": "VSS"}
    assert [device["gate"] for device in devices] == [gates[name] for name in order]


def test_amp_load_devices_share_their_centroid(amp):
    size = shape(amp["sizing"])
    devices = row(amp, "pmos")
    chains = strings(devices, "VDD")
    order = [branch(device, chains, "VDD") for device in devices]
    assert order == common_centroid(size["load_series"])
    assert centroid_gap(order) <= (0 if size["load_series"] % 2 == 0 else 1 / 3) + 1e-9
    assert {device["gate"] for device in devices[1:-1]} == {"X"}


def test_amp_strings_hold_the_sized_series_count(amp):
    size = shape(amp["sizing"])
    for kind, rail, series, count in (("nmos", "VSS", size["input_series"], 2 * size["legs"]),
                                      ("pmos", "VDD", size["load_series"], 2)):
        chains = strings(row(amp, kind), rail)
        assert sorted(len(chain) for chain in chains) == [series] * count
        for chain in chains:
            assert sum(rail in device["ends"] for device in chain) == 1


def test_amp_load_row_lies_above_the_input_row(amp):
    assert max(device["y"] for device in row(amp, "nmos")) < min(device["y"] for device in row(amp, "pmos"))


def test_amp_pins_lie_on_the_cell_edges(amp):
    left, bottom, right, top = amp["box"]
    edges = {}
    for label in amp["labels"]:
        for edge, near in (("left", label["x"] - left), ("right", right - label["x"]),
                           ("bottom", label["y"] - bottom), ("top", top - label["y"])):
            if near < PIN_LENGTH:
                edges[label["text"]] = (edge, METAL[label["layer"]])
    assert edges == {"VA": ("left", "Metal2"), "VB": ("left", "Metal2"), "X": ("right", "Metal3"),
                     "VFB": ("right", "Metal3"), "VDD": ("top", "Metal2"), "VSS": ("bottom", "Metal1")}


# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------

def test_cc_holds_every_plate_at_its_size(cc):
    compensation = cc["sizing"]["compensation"]
    assert len(cc["plates"]) == compensation["plates"]
    assert {(plate["w"], plate["h"]) for plate in cc["plates"]} == {(compensation["w_um"], compensation["l_um"])}


def test_cc_of_the_design_matches_the_netlist(drawn, root):
    assert len(drawn("solref_cc", "design")["plates"]) == netlist_devices(root, "solref_cc", "cap_cmim")


def test_cc_plates_stand_in_one_row(cc):
    plates = sorted(cc["plates"], key=lambda plate: plate["x"])
    assert len({plate["y"] for plate in plates}) == 1
    assert all(first["x"] + first["w"] < second["x"] for first, second in zip(plates, plates[1:]))


def test_cc_pins_lie_on_the_plate_metals_at_the_row_ends(cc):
    left, _, right, _ = cc["box"]
    found = {label["text"]: (METAL[label["layer"]], label["x"]) for label in cc["labels"]}
    assert set(found) == {"VDD", "VFB"}
    assert found["VDD"][0] == "Metal5" and found["VDD"][1] < left + PIN_LENGTH
    assert found["VFB"][0] == "TopMetal1" and found["VFB"][1] > right - PIN_LENGTH


# ---------------------------------------------------------------------------
# Bad sizings
# ---------------------------------------------------------------------------

def edited(text, table, key, value=None):
    """The sizing with one key of one table replaced by value, or removed."""
    head, _, rest = text.partition(f"[{table}]\n")
    body, next_table, tail = rest.partition("\n[")
    line = f"{key:<16}= {value}" if value is not None else ""
    changed, count = re.subn(rf"(?m)^{key}\s*=.*\n?", line + ("\n" if value is not None else ""), body)
    assert count == 1, (table, key)
    return f"{head}[{table}]\n{changed}{next_table}{tail}"


BAD = [
    ("solref_amp", "amplifier", "load_series", None),
    ("solref_amp", "amplifier", "input_parallel", '"two"'),
    ("solref_amp", "amplifier", "input_series", "0"),
    ("solref_amp", "unit_nmos", "w_um", None),
    ("solref_amp", "unit_nmos", "l_um", "5.005"),
    ("solref_amp", "mirror_pmos", "l_um", '"long"'),
    ("solref_amp", "amplifier", "load_w_um", "true"),
    ("solref_cc", "compensation", "plates", None),
    ("solref_cc", "compensation", "w_um", '"wide"'),
    ("solref_cc", "compensation", "l_um", "150.0"),
    ("solref_cc", "compensation", "plates", "0"),
    # narrower devices put a drain stub within Mn.b of a source riser
    ("solref_amp", "amplifier", "load_w_um", "0.4"),
    ("solref_amp", "unit_nmos", "w_um", "0.3"),
]


@pytest.mark.parametrize("cell, table, key, value", BAD,
                         ids=[f"{cell}-{key}-{index}" for index, (cell, _, key, _) in enumerate(BAD)])
def test_a_bad_key_stops_the_script_before_any_gds(root, cases, tmp_path, cell, table, key, value):
    copy = project(root, tmp_path, edited((cases / SMALL).read_text(), table, key, value))
    result, gds = draw(copy, cell)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"[{table}]" in result.stderr and key in result.stderr
    assert not gds.exists()
