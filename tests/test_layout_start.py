# ---------------------------------------------------------------------------
# test_layout_start.py : start-up layout drawn for two sizings
# ---------------------------------------------------------------------------

import collections
import re
import tomllib

import pytest

from solref import netlist, sizing

from layouts import draw, project, read

SMALL = "layout/start_small.toml"
PIN_LENGTH = 0.5
PORTS = ("VDD", "VSS", "VA", "VFB", "X")
METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3"}

# Gates are found in the drawn layers and their nets traced from the pin
# labels through contacts and vias, so that the checks do not lean on the
# PCells' cell names or on the script's own account of its floorplan.
READER = '''
import json, os
import klayout.db as db
layout = db.Layout()
layout.read(os.environ["GDS"])
top = layout.top_cell()

def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
layers = {name: trace.make_layer(layout.layer(number, 0), name)
          for name, number in (("activ", 1), ("poly", 5), ("cont", 6), ("metal1", 8), ("via1", 19),
                               ("metal2", 10), ("via2", 29), ("metal3", 30))}
layers["diffusion"] = layers["activ"] - layers["poly"]
trace.register(layers["diffusion"], "diffusion")
chain = [layers[name] for name in ("diffusion", "cont", "metal1", "via1", "metal2", "via2", "metal3")]
for layer in chain + [layers["poly"]]:
    trace.connect(layer)
for lower, upper in zip(chain, chain[1:]):
    trace.connect(lower, upper)
trace.connect(layers["poly"], layers["cont"])
for name, number in (("metal1", 8), ("metal2", 10), ("metal3", 30)):
    trace.connect(layers[name], trace.make_text_layer(layout.layer(number, 25), name + "_text"))
trace.extract_netlist()

def net(layer, x, y):
    found = trace.probe_net(layers[layer], db.DPoint(x, y))
    return (found.name or found.expanded_name()) if found else None

well, implant = region(31), region(14)
gates = []
for instance in top.each_inst():
    cell = layout.cell(instance.cell_index)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    if poly.is_empty():
        continue
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    for polygon in (active & poly).merged().each():
        placed = db.Region(polygon.transformed(instance.cplx_trans))
        box = placed.bbox().to_dtype(layout.dbu)
        middle = box.center()
        gates.append({"kind": "pmos" if not (placed & implant).is_empty() else "nmos",
                      "in_well": not (placed & well).is_empty(),
                      "l": round(box.width(), 3), "w": round(box.height(), 3),
                      "x": round(middle.x, 3), "y": round(middle.y, 3),
                      "turned": instance.dcplx_trans.angle != 0 or instance.dcplx_trans.is_mirror(),
                      "gate": net("poly", middle.x, middle.y),
                      "ends": [net("diffusion", x, middle.y) for x in (box.left - 0.02, box.right + 0.02)]})

# Device active that no tie of its own well reaches within LU.b's 20 um
reach = int(round(20.0 / layout.dbu))
activ = region(1)
ntap = (activ & well) - implant
ptap = (activ & implant) - well
untied = ((activ - well) - implant).not_interacting(ptap.sized(reach)).count() \\
    + ((activ & well) & implant).not_interacting(ntap.sized(reach)).count()

labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 2:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append({"text": shape.text_string, "layer": info.layer, "x": shape.dtext.x, "y": shape.dtext.y})
box = top.dbbox()
print("DRAWN " + json.dumps({"gates": gates, "labels": labels, "untied": untied, "ntaps": ntap.count(),
                             "box": [box.left, box.bottom, box.right, box.top]}))
'''


@pytest.fixture(scope="module")
def drawn(root, cases, tmp_path_factory):
    """The cell drawn once a sizing, small or design, and read back."""
    found = {}

    def get(case):
        if case not in found:
            if case == "small":
                text = (cases / SMALL).read_text()
                schematic = netlist.text("solref_start", sizing.load(cases / SMALL))
            else:
                text = (root / "design" / "sizing.toml").read_text()
                schematic = (root / "netlist" / "solref_start.spice").read_text()
            tmp_path = tmp_path_factory.mktemp(f"start_{case}")
            result, gds = draw(project(root, tmp_path, text), "solref_start")
            assert result.returncode == 0, result.stdout + result.stderr
            found[case] = dict(read(READER, gds, tmp_path), table=tomllib.loads(text), schematic=schematic)
        return found[case]
    return get


@pytest.fixture(params=["small", "design"])
def start(request, drawn):
    return drawn(request.param)


# ---------------------------------------------------------------------------
# Expected contents
# ---------------------------------------------------------------------------

def expected_kinds(table):
    """Devices by (kind, w, l), from the sizing tables."""
    startup, unit, mirror = table["startup"], table["unit_nmos"], table["mirror_pmos"]
    found = collections.Counter()
    found[("pmos", startup["pullup_w_um"], startup["pullup_l_um"])] += startup["pullup_series"]
    found[("pmos", startup["tracking_w_um"], mirror["l_um"])] += startup["tracking_series"]
    found[("nmos", unit["w_um"], unit["l_um"])] += startup["pulldown_units"]
    found[("pmos", startup["buffer_w_um"], startup["buffer_l_um"])] += 2
    found[("nmos", startup["buffer_w_um"], startup["buffer_l_um"])] += 2
    found[("nmos", startup["switch_w_um"], startup["switch_l_um"])] += 2 * startup["switch_series"]
    found[("nmos", startup["delay_w_um"], startup["delay_l_um"])] += 1
    return found


def netlist_devices(text):
    """Each device of a netlist as (kind, w, l, drain, gate, source)."""
    found = re.findall(r"\nx\w+\n\+ (\S+) (\S+) (\S+) \S+ *\n\+ sg13_lv_(nmos|pmos)\n\+ w=([\d.]+)u l=([\d.]+)u", text)
    assert found
    return [(kind, float(w), float(l), drain, gate, source) for drain, gate, source, kind, w, l in found]


def signature(kind, w, l, gate, ends):
    """A device with its nets, each a port name or 'inner'."""
    def name(net):
        return net if net in PORTS else "inner"
    return (kind, round(w, 3), round(l, 3), name(gate), tuple(sorted(name(net) for net in ends)))


def drawn_kinds(found):
    return collections.Counter((gate["kind"], gate["w"], gate["l"]) for gate in found["gates"])


def chain_ends(gates):
    """The two end nets of devices that form exactly one series chain."""
    degree = collections.Counter(net for gate in gates for net in gate["ends"])
    ends = sorted(net for net, count in degree.items() if count == 1)
    assert len(ends) == 2 and all(count in (1, 2) for count in degree.values()), degree
    return ends


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def test_every_device_is_drawn_at_its_size(start):
    assert drawn_kinds(start) == expected_kinds(start["table"])


def test_the_design_counts_match_the_netlist(drawn):
    netlisted = collections.Counter((kind, w, l) for kind, w, l, *_ in netlist_devices(drawn("design")["schematic"]))
    assert drawn_kinds(drawn("design")) == netlisted
    assert expected_kinds(drawn("design")["table"]) == netlisted


def test_every_device_reaches_the_ports_of_its_netlist_device(start):
    found = collections.Counter(signature(gate["kind"], gate["w"], gate["l"], gate["gate"], gate["ends"])
                                for gate in start["gates"])
    expected = collections.Counter(signature(kind, w, l, gate, (drain, source))
                                   for kind, w, l, drain, gate, source in netlist_devices(start["schematic"]))
    assert found == expected


def test_devices_are_unturned(start):
    assert not any(gate["turned"] for gate in start["gates"])


def test_pmos_sit_in_a_tied_well_and_nmos_outside_it(start):
    assert all(gate["in_well"] == (gate["kind"] == "pmos") for gate in start["gates"])
    assert start["ntaps"] >= 1
    assert start["untied"] == 0


# ---------------------------------------------------------------------------
# MS1 and MSB
# ---------------------------------------------------------------------------

def switch_stacks(found):
    startup = found["table"]["startup"]
    switches = [gate for gate in found["gates"]
                if (gate["kind"], gate["w"], gate["l"]) == ("nmos", startup["switch_w_um"], startup["switch_l_um"])]
    msb = [gate for gate in switches if gate["gate"] == "VSS"]
    ms1 = [gate for gate in switches if gate["gate"] != "VSS"]
    return ms1, msb


def test_ms1_runs_from_vfb_to_vss_and_msb_from_x_to_vss(start):
    ms1, msb = switch_stacks(start)
    series = start["table"]["startup"]["switch_series"]
    assert len(ms1) == len(msb) == series
    assert len({gate["gate"] for gate in ms1}) == 1
    assert chain_ends(ms1) == ["VFB", "VSS"]
    assert chain_ends(msb) == ["VSS", "X"]


def test_ms1_and_msb_stand_side_by_side_in_one_orientation(start):
    ms1, msb = switch_stacks(start)
    assert not any(gate["turned"] for gate in ms1 + msb)
    ms1_places = sorted((gate["x"], gate["y"]) for gate in ms1)
    msb_places = sorted((gate["x"], gate["y"]) for gate in msb)
    shifts = {(round(a[0] - b[0], 3), round(a[1] - b[1], 3)) for a, b in zip(ms1_places, msb_places)}
    assert len(shifts) == 1
    (dx, dy), = shifts
    assert (dx == 0) != (dy == 0)

    # Nothing else stands between the two stacks
    xs = [place[0] for place in ms1_places + msb_places]
    ys = [place[1] for place in ms1_places + msb_places]
    others = [gate for gate in start["gates"] if gate not in ms1 + msb]
    assert not any(min(xs) <= gate["x"] <= max(xs) and min(ys) <= gate["y"] <= max(ys) for gate in others)


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

def test_pins_lie_on_the_cell_edges(start):
    left, bottom, right, top = start["box"]
    bottom_pins = {label["text"]: METAL[label["layer"]] for label in start["labels"] if label["y"] < bottom + PIN_LENGTH}
    top_pins = {label["text"]: METAL[label["layer"]] for label in start["labels"] if label["y"] > top - PIN_LENGTH}
    assert bottom_pins == {"VSS": "Metal1", "VA": "Metal2", "X": "Metal2", "VFB": "Metal2"}
    assert top_pins == {"VDD": "Metal2"}
    assert sorted(label["text"] for label in start["labels"]) == sorted(PORTS)


# ---------------------------------------------------------------------------
# Bad sizings
# ---------------------------------------------------------------------------

def without(text, table, key):
    head, body = text.split(f"[{table}]\n", 1)
    changed = re.sub(rf"(?m)^{key}\s*=.*\n", "", body, count=1)
    assert changed != body
    return f"{head}[{table}]\n{changed}"


def replaced(text, table, key, value):
    head, body = text.split(f"[{table}]\n", 1)
    changed = re.sub(rf"(?m)^({key}\s*=).*$", rf"\g<1> {value}", body, count=1)
    assert changed != body
    return f"{head}[{table}]\n{changed}"


BAD = [
    ("startup", "pullup_series", lambda text: without(text, "startup", "pullup_series")),
    ("startup", "switch_l_um", lambda text: without(text, "startup", "switch_l_um")),
    ("unit_nmos", "w_um", lambda text: without(text, "unit_nmos", "w_um")),
    ("mirror_pmos", "l_um", lambda text: without(text, "mirror_pmos", "l_um")),
    ("startup", "switch_series", lambda text: replaced(text, "startup", "switch_series", '"eight"')),
    ("startup", "pulldown_units", lambda text: replaced(text, "startup", "pulldown_units", "2.5")),
    ("startup", "tracking_series", lambda text: replaced(text, "startup", "tracking_series", "0")),
    ("startup", "buffer_l_um", lambda text: replaced(text, "startup", "buffer_l_um", '"long"')),
    ("startup", "delay_w_um", lambda text: replaced(text, "startup", "delay_w_um", "0.605")),
    ("startup", "buffer_l_um", lambda text: replaced(text, "startup", "buffer_l_um", "0.2")),
    ("unit_nmos", "l_um", lambda text: replaced(text, "unit_nmos", "l_um", "true")),
    # an inverter wider than the floorplan was drawn with split SU in LVS
    ("startup", "buffer_w_um", lambda text: replaced(text, "startup", "buffer_w_um", "5.0")),
]


@pytest.mark.parametrize("table, key, change", BAD, ids=[f"{table}-{key}-{index}" for index, (table, key, _) in enumerate(BAD)])
def test_a_bad_key_stops_the_script_before_any_gds(root, cases, tmp_path, table, key, change):
    result, gds = draw(project(root, tmp_path, change((cases / SMALL).read_text())), "solref_start")
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"[{table}]" in result.stderr and key in result.stderr
    assert not gds.exists()
