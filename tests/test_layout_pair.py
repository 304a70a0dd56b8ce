# ---------------------------------------------------------------------------
# test_layout_pair.py : diode pair layout drawn for a small sizing
# ---------------------------------------------------------------------------

import collections
import re

import pytest

import layouts

SMALL = "layout/pair_small.toml"

READER = '''
import json, os
import klayout.db as db
layout = db.Layout()
layout.read(os.environ["GDS"])
top = layout.cell("solref_pair")
found = []
for instance in top.each_inst():
    cell = layout.cell(instance.cell_index)
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    if active.is_empty() or poly.is_empty() or not db.Region(cell.begin_shapes_rec(layout.layer(40, 0))).is_empty():
        continue
    trans = instance.dcplx_trans
    found.append({"w": round(active.bbox().height() * layout.dbu, 3), "l": round(poly.bbox().width() * layout.dbu, 3),
                  "turned": trans.angle != 0 or trans.is_mirror()})
box = top.dbbox()
print("DEVICES " + json.dumps({"devices": found, "width": box.width(), "height": box.height()}))
'''


def draw(root, tmp_path, sizing_text):
    return layouts.draw(layouts.project(root, tmp_path, sizing_text), "solref_pair")


def read(gds, tmp_path):
    return layouts.read(READER, gds, tmp_path, "DEVICES")


def grid(output):
    rows = [line[len("units: "):].split() for line in output.splitlines() if line.startswith("units: ")]
    assert rows, output
    return rows


def fold(output):
    match = re.search(r"(?m)^fold (\d+), (\d+) devices a row$", output)
    assert match, output
    return int(match[1]), int(match[2])


@pytest.fixture(scope="module")
def small(root, cases, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("pair")
    result, gds = draw(root, tmp_path, (cases / SMALL).read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    return {"output": result.stdout, "drawn": read(gds, tmp_path)}


@pytest.fixture(scope="module")
def design(root, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("pair_design")
    result, gds = draw(root, tmp_path, (root / "design" / "sizing.toml").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    return {"output": result.stdout, "drawn": read(gds, tmp_path)}


# ---------------------------------------------------------------------------
# Counts and placement
# ---------------------------------------------------------------------------

def test_every_unit_and_dummy_is_drawn(small):
    units = grid(small["output"])
    devices = small["drawn"]["devices"]
    # two M1 units of two devices: a 3 x 6 array and its dummy ring
    assert len(units) == 8 and all(len(row) == 5 for row in units)
    assert len(devices) == 8 * 5 * 2
    assert {(device["w"], device["l"]) for device in devices} == {(0.5, 4.0)}
    assert not any(device["turned"] for device in devices)


def test_m1_sits_in_the_centre_column_amid_m2(small):
    units = grid(small["output"])
    counts = collections.Counter(role for row in units for role in row)
    assert counts == {"D1": 2, "D2": 16, "VSS": 22}
    assert all(role == "VSS" for role in units[0] + units[-1] + [row[0] for row in units] + [row[-1] for row in units])
    places = {role: [(row, column) for row, line in enumerate(units) for column, name in enumerate(line) if name == role]
              for role in ("D1", "D2")}
    centroids = {role: tuple(sum(place[axis] for place in found) / len(found) for axis in (0, 1)) for role, found in places.items()}
    assert centroids["D1"] == centroids["D2"]
    assert {column for _, column in places["D1"]} == {2}


def test_fold_of_the_small_pair(small):
    # two devices a unit: one row of two, or two rows of one
    assert fold(small["output"]) in {(1, 2), (2, 1)}
    drawn = small["drawn"]
    assert 1 / 3 <= drawn["width"] / drawn["height"] <= 3


def test_design_pair_is_folded_to_at_most_half_its_old_aspect(design):
    # the unfolded array of four devices a row was 217.9 x 15.2 um, and four
    # rows of one would leave the centre about 20 um from the ring
    assert fold(design["output"]) == (2, 2)
    drawn = design["drawn"]
    assert drawn["width"] / drawn["height"] <= 217.9 / 15.2 / 2
    assert len(drawn["devices"]) == 5 * 5 * 4


def test_taller_pair_keeps_its_centre_within_reach_of_the_ring(root, tmp_path):
    """Two M1 units make eight rows, so the fold of four rows would put the centre beyond LU.b of the ring."""
    text = (root / "design" / "sizing.toml").read_text().replace("m1_units        = 1\n", "m1_units        = 2\n")
    result, gds = draw(root, tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr
    assert fold(result.stdout) == (2, 2)
    drawn = read(gds, tmp_path)
    assert min(drawn["width"], drawn["height"]) / 2 <= 20.0
    assert len(drawn["devices"]) == 5 * 8 * 4


# ---------------------------------------------------------------------------
# Bad sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, key", [
    ("series          = 2\n", "", "series"),
    ("m1_units        = 2\n", 'm1_units        = "two"\n', "m1_units"),
    ("w_um            = 0.5\nl_um", "w_um            = 0.1\nl_um", "w_um"),
])
def test_bad_sizing_key_stops_the_script(root, cases, tmp_path, old, new, key):
    text = (cases / SMALL).read_text()
    assert old in text
    result, gds = draw(root, tmp_path, text.replace(old, new))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "[unit_nmos]" in result.stderr and key in result.stderr
    assert not gds.exists()
