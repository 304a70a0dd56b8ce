# ---------------------------------------------------------------------------
# test_layout_trim.py : trim switch banks and decoder drawn for two sizings
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from solref.decoder import CODE_BITS, at_least

from layouts import draw, project, read

SMALL = "layout/trim_small.toml"
PIN_LENGTH = 0.5
METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3"}

# Gates are found in the drawn layers alone, so that the check does not lean
# on the PCells' cell names.
READER = '''
import json, os
import klayout.db as db
layout = db.Layout()
layout.read(os.environ["GDS"])
top = layout.top_cell()
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
thick, well = region(44), region(31)
gates = []
for polygon in (region(1) & region(5)).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    single = db.Region(polygon)
    kind = "hv" if not (single & thick).is_empty() else "pmos" if not (single & well).is_empty() else "nmos"
    gates.append({"kind": kind, "x": box.center().x, "y": box.center().y, "w": round(box.width(), 3), "h": round(box.height(), 3)})
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 2:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append({"text": shape.text_string, "layer": info.layer, "x": shape.dtext.x, "y": shape.dtext.y})
box = top.dbbox()
print("DRAWN " + json.dumps({"gates": gates, "labels": labels, "box": [box.left, box.bottom, box.right, box.top]}))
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
            found[(cell, case)] = dict(read(READER, gds, tmp_path), trim=tomllib.loads(text)["trim"])
        return found[(cell, case)]
    return get


@pytest.fixture(params=["small", "design"])
def r2(request, drawn):
    return drawn("solref_trim_r2", request.param)


@pytest.fixture(params=["small", "design"])
def r4(request, drawn):
    return drawn("solref_trim_r4", request.param)


# ---------------------------------------------------------------------------
# Expected contents
# ---------------------------------------------------------------------------

def leaves(expression):
    if expression[0] == "bit":
        return 1
    return leaves(expression[1]) + leaves(expression[2])


def r2_taps():
    return [f"{side}{bit}" for side in "AB" for bit in reversed(range(CODE_BITS))]


def r2_groups(trim):
    return [trim["r2_switches"][bit] for _ in "AB" for bit in reversed(range(CODE_BITS))]


def r4_taps(trim):
    return [f"S{step}" for step in range(1, len(trim["r4_steps"]) + 1)]


def kinds(found):
    counted = {"hv": 0, "nmos": 0, "pmos": 0}
    for gate in found["gates"]:
        counted[gate["kind"]] += 1
    return counted


def bottom_pins(found):
    bottom = found["box"][1]
    return sorted((label for label in found["labels"] if label["y"] < bottom + PIN_LENGTH), key=lambda label: label["x"])


def columns(found, kind):
    """Gates of one kind between each tap pin and the next, left to right."""
    edges = [pin["x"] for pin in bottom_pins(found)] + [found["box"][2]]
    return [sum(1 for gate in found["gates"] if gate["kind"] == kind and left < gate["x"] < right)
            for left, right in zip(edges, edges[1:])]


def netlist_kinds(root, cell):
    text = (root / "netlist" / f"{cell}.spice").read_text()
    return {kind: len(re.findall(rf"^\+ sg13_{model}$", text, re.M))
            for kind, model in (("hv", "hv_nmos"), ("nmos", "lv_nmos"), ("pmos", "lv_pmos"))}


# ---------------------------------------------------------------------------
# R2 switches
# ---------------------------------------------------------------------------

def test_r2_holds_every_switch_and_nothing_else(r2):
    assert kinds(r2) == {"hv": sum(r2_groups(r2["trim"])), "nmos": 0, "pmos": 0}


def test_r2_of_the_design_matches_the_netlist(drawn, root):
    assert kinds(drawn("solref_trim_r2", "design")) == netlist_kinds(root, "solref_trim_r2")


def test_r2_switches_have_the_sized_gate(r2):
    for gate in r2["gates"]:
        assert (gate["w"], gate["h"]) == (r2["trim"]["switch_l_um"], r2["trim"]["switch_w_um"])


def test_r2_tap_pins_lie_on_the_bottom_edge_in_port_order(r2):
    pins = bottom_pins(r2)
    assert [pin["text"] for pin in pins] == r2_taps()
    assert {METAL[pin["layer"]] for pin in pins} == {"Metal2"}


def test_r2_groups_follow_their_tap_pins(r2):
    assert columns(r2, "hv") == r2_groups(r2["trim"])


def test_r2_other_pins_lie_on_the_top_edge(r2):
    top = r2["box"][3]
    found = {label["text"]: METAL[label["layer"]] for label in r2["labels"] if label["y"] > top - PIN_LENGTH}
    assert found == {"VSS": "Metal1", **{f"T_{bit}": "Metal3" for bit in range(CODE_BITS)}}


# ---------------------------------------------------------------------------
# R4 switches and decoder
# ---------------------------------------------------------------------------

def test_r4_holds_every_switch_and_decoder_device(r4):
    logic = sum(leaves(at_least(step)) for step in range(1, len(r4["trim"]["r4_steps"]) + 1))
    assert kinds(r4) == {"hv": sum(r4["trim"]["r4_switches"]), "nmos": logic, "pmos": logic}


def test_r4_of_the_design_matches_the_netlist(drawn, root):
    assert kinds(drawn("solref_trim_r4", "design")) == netlist_kinds(root, "solref_trim_r4")


def test_r4_devices_have_their_sized_gates(r4):
    trim = r4["trim"]
    for gate in r4["gates"]:
        expected = (trim["switch_l_um"], trim["switch_w_um"]) if gate["kind"] == "hv" else (trim["logic_w_um"], trim["logic_l_um"])
        assert (gate["w"], gate["h"]) == expected, gate


def test_r4_tap_pins_lie_on_the_bottom_edge_in_port_order(r4):
    pins = bottom_pins(r4)
    assert [pin["text"] for pin in pins] == r4_taps(r4["trim"])
    assert {METAL[pin["layer"]] for pin in pins} == {"Metal2"}


def test_r4_groups_and_gates_follow_their_tap_pins(r4):
    steps = range(1, len(r4["trim"]["r4_steps"]) + 1)
    assert columns(r4, "hv") == r4["trim"]["r4_switches"]
    assert columns(r4, "nmos") == [leaves(at_least(step)) for step in steps]
    assert columns(r4, "pmos") == [leaves(at_least(step)) for step in steps]


def test_r4_pmos_sit_above_the_nmos_and_the_nmos_above_the_switches(r4):
    lowest = {kind: min(gate["y"] for gate in r4["gates"] if gate["kind"] == kind) for kind in ("hv", "nmos", "pmos")}
    highest = {kind: max(gate["y"] for gate in r4["gates"] if gate["kind"] == kind) for kind in ("hv", "nmos", "pmos")}
    assert highest["hv"] < lowest["nmos"] and highest["nmos"] < lowest["pmos"]


def test_r4_other_pins_lie_on_the_top_edge(r4):
    top = r4["box"][3]
    found = {label["text"]: METAL[label["layer"]] for label in r4["labels"] if label["y"] > top - PIN_LENGTH}
    assert found == {"VSS": "Metal1", "VDD": "Metal2", **{f"T_{bit}": "Metal3" for bit in range(CODE_BITS)}}


# ---------------------------------------------------------------------------
# Bad sizings
# ---------------------------------------------------------------------------

def in_trim(text, change):
    """change applied to the [trim] table alone, since [startup] has keys of the same names."""
    start = text.index("\n[trim]\n")
    changed = text[:start] + change(text[start:])
    assert changed != text
    return changed


def without(text, key):
    return in_trim(text, lambda table: re.sub(rf"(?m)^{key}\s*=.*\n", "", table, count=1))


def replaced(text, key, value):
    return in_trim(text, lambda table: re.sub(rf"(?m)^({key}\s*=).*$", rf"\g<1> {value}", table, count=1))


BAD = [
    ("solref_trim_r2", "switch_w_um", lambda text: without(text, "switch_w_um")),
    ("solref_trim_r2", "r2_switches", lambda text: replaced(text, "r2_switches", '"three"')),
    ("solref_trim_r2", "switch_l_um", lambda text: replaced(text, "switch_l_um", "0.605")),
    ("solref_trim_r4", "logic_l_um", lambda text: without(text, "logic_l_um")),
    ("solref_trim_r4", "switch_l_um", lambda text: replaced(text, "switch_l_um", '"half"')),
    ("solref_trim_r4", "r4_switches", lambda text: replaced(text, "r4_switches", "[2, 1]")),
    ("solref_trim_r4", "logic_w_um", lambda text: replaced(text, "logic_w_um", '"thin"')),
    ("solref_trim_r4", "logic_l_um", lambda text: replaced(text, "logic_l_um", "1.0")),
]


@pytest.mark.parametrize("cell, key, change", BAD, ids=[f"{cell}-{key}-{index}" for index, (cell, key, _) in enumerate(BAD)])
def test_a_bad_key_stops_the_script_before_any_gds(root, cases, tmp_path, cell, key, change):
    copy = project(root, tmp_path, change((cases / SMALL).read_text()))
    result, gds = draw(copy, cell)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "[trim]" in result.stderr and key in result.stderr
    assert not gds.exists()


def test_single_switches_of_an_odd_gate_length_are_drawn(root, cases, tmp_path):
    """Half of a 0.45 um gate falls between the 10 nm grid points, and the columns are rounded onto the grid."""
    text = replaced(replaced((cases / SMALL).read_text(), "switch_l_um", "0.45"), "r4_switches", "[" + ", ".join(["1"] * 15) + "]")
    copy = project(root, tmp_path, text)
    result, gds = draw(copy, "solref_trim_r4")
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.exists()

