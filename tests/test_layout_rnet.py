# ---------------------------------------------------------------------------
# test_layout_rnet.py : resistor network layout drawn for a small sizing
# ---------------------------------------------------------------------------

import collections
import re

import pytest

from solref import netlist, sizing

import layouts

SMALL = "layout/rnet_small.toml"

READER = '''
import json, os
import klayout.db as db
layout = db.Layout()
layout.read(os.environ["GDS"])
top = layout.cell("solref_rnet")
found = []
for instance in top.each_inst():
    cell = layout.cell(instance.cell_index)
    body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0))).bbox()
    if body.empty():
        continue
    implant = not db.Region(cell.begin_shapes_rec(layout.layer(7, 0))).is_empty()
    trans = instance.dcplx_trans
    found.append({"kind": "rhigh" if implant else "rppd", "l": round(body.height() * layout.dbu, 3),
                  "x": round(trans.disp.x, 3), "y": round(trans.disp.y, 3), "turned": trans.angle != 0 or trans.is_mirror()})
print("SEGMENTS " + json.dumps(found))
'''


def draw(root, tmp_path, sizing_text):
    return layouts.draw(layouts.project(root, tmp_path, sizing_text), "solref_rnet")


def segments(gds, tmp_path):
    return layouts.read(READER, gds, tmp_path, "SEGMENTS")


def rows(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(rppd|rhigh|ladder) row: (.+)", line)
        if match:
            found[match[1]] = match[2].split()
    assert set(found) == {"rppd", "rhigh", "ladder"}, output
    return found


@pytest.fixture(scope="module")
def small(root, cases, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("rnet")
    text = (cases / SMALL).read_text()
    result, gds = draw(root, tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"rows": rows(result.stdout), "segments": segments(gds, tmp_path),
            "netlist": netlist.text("solref_rnet", sizing.load(cases / SMALL))}


# ---------------------------------------------------------------------------
# Counts against the netlist
# ---------------------------------------------------------------------------

def netlist_counts(text):
    return collections.Counter((kind, float(length)) for kind, length in re.findall(r"\n\+ (rhigh|rppd)\n\+ w=\S+ l=([\d.]+)u", text))


def test_every_netlist_segment_is_drawn_with_two_dummies_a_row(small):
    drawn = collections.Counter((segment["kind"], segment["l"]) for segment in small["segments"])
    expected = netlist_counts(small["netlist"])
    assert len(expected) == 3
    assert drawn == {key: count + 2 for key, count in expected.items()}


def test_segments_stand_in_one_orientation_at_one_pitch(small):
    assert not any(segment["turned"] for segment in small["segments"])
    by_row = collections.defaultdict(list)
    for segment in small["segments"]:
        by_row[(segment["kind"], segment["l"], segment["y"])].append(segment["x"])
    assert len(by_row) == 3
    steps = {round(b - a, 3) for xs in by_row.values() for a, b in zip(sorted(xs), sorted(xs)[1:])}
    assert steps == {0.68}


# Netlist chain prefix of each run, by resistor type
CHAINS = {"R1": "r1", "R2A_FIXED": "r2a", "R2B_FIXED": "r2b", "R4": "r4", "R4_FIXED": "rf"}
CHAINS.update({f"R2{side}_BIT{bit}": f"r{side.lower()}{bit}" for side in "AB" for bit in range(4)})
CHAINS.update({f"R4_STEP{step}": f"rs{step}" for step in range(1, 16)})


def test_every_run_holds_its_netlist_chain(small):
    devices = re.findall(r"\nx(\w+?)_\d+\n\+[^\n]*\n\+ (rhigh|rppd)\n\+ w=\S+ l=([\d.]+)u", small["netlist"])
    expected = collections.Counter((chain, kind if length != "4" else "ladder") for chain, kind, length in devices)
    drawn = collections.Counter()
    for row, order in small["rows"].items():
        for name in order:
            if name != "dummy":
                base, _, kind = name.rpartition("_") if row != "ladder" else (name, "", "ladder")
                drawn[(CHAINS[base], kind)] += 1
    assert drawn == expected


# ---------------------------------------------------------------------------
# Interleaving
# ---------------------------------------------------------------------------

def centre_offsets(order):
    inner = order[1:-1]
    centre = (len(inner) - 1) / 2
    slots = collections.defaultdict(list)
    for position, name in enumerate(inner):
        slots[name].append(position)
    return {name: sum(places) / len(places) - centre for name, places in slots.items()}


@pytest.mark.parametrize("row", ["rppd", "rhigh"])
def test_every_even_run_has_its_centroid_at_the_centre(small, row):
    order = small["rows"][row]
    assert order[0] == order[-1] == "dummy" and "dummy" not in order[1:-1]
    counts = collections.Counter(order[1:-1])
    for name, offset in centre_offsets(order).items():
        limit = 1e-9 if counts[name] % 2 == 0 else len(order) / counts[name]
        assert abs(offset) <= limit, (name, offset)


@pytest.mark.parametrize("row", ["rppd", "rhigh"])
def test_each_resistor_lies_about_the_centre(small, row):
    order = small["rows"][row]
    resistors = collections.defaultdict(list)
    for position, name in enumerate(order[1:-1]):
        resistors[name.split("_")[0]].append(position)
    centre = (len(order) - 3) / 2
    for resistor, places in resistors.items():
        assert abs(sum(places) / len(places) - centre) <= 0.5, resistor


def test_rows_interleave_their_resistors(small):
    order = small["rows"]["rppd"][1:-1]
    assert {name.split("_")[0] for name in order} == {"R1", "R2A", "R2B", "R4"}
    longest = max(len(list(group)) for group in _runs_of(order))
    assert longest <= 2


def _runs_of(order):
    group = [order[0]]
    for previous, name in zip(order, order[1:]):
        if name.split("_")[0] == previous.split("_")[0]:
            group.append(name)
        else:
            yield group
            group = [name]
    yield group


def test_ladder_keeps_its_chain_order(small):
    order = small["rows"]["ladder"]
    expected = ["dummy"] + ["R4_FIXED"] * 2
    steps = [2, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2, 2]
    for step, units in enumerate(steps, start=1):
        expected += [f"R4_STEP{step}"] * units
    assert order == expected + ["dummy"]


def test_design_sizing_centroids(root, tmp_path):
    result, _ = draw(root, tmp_path, (root / "design" / "sizing.toml").read_text())
    assert result.returncode == 0, result.stderr
    for row in ("rppd", "rhigh"):
        order = rows(result.stdout)[row]
        for name, offset in centre_offsets(order).items():
            assert abs(offset) <= 0.5, (row, name, offset)


# ---------------------------------------------------------------------------
# Bad sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, key", [
    ("rppd_l_um       = 20.0\n", "", "rppd_l_um"),
    ("r2_rppd         = 4\n", 'r2_rppd         = "four"\n', "r2_rppd"),
    ("r4_steps        = [2, 2,", "r4_steps        = [2.5, 2,", "r4_steps"),
    ("r1_rppd         = 5\n", "r1_rppd         = -1\n", "r1_rppd"),
])
def test_bad_sizing_key_stops_the_script(root, cases, tmp_path, old, new, key):
    text = (cases / SMALL).read_text()
    assert old in text
    result, gds = draw(root, tmp_path, text.replace(old, new))
    assert result.returncode == 2
    assert key in result.stderr and "design/sizing.toml" in result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("old, new, key", [
    ("rhigh_l_um      = 10.0\n", "rhigh_l_um      = 10.005\n", "rhigh_l_um"),
    ("rhigh_l_um      = 10.0\n", "rhigh_l_um      = 1e308\n", "rhigh_l_um"),
    ("r1_rppd         = 5\n", "r1_rppd         = 100000000\n", "r1_rppd"),
    ("r4_unit_l_um    = 4.0\n", "r4_unit_l_um    = 0.5\n", "r4_unit_l_um"),
])
def test_sizing_outside_the_tool_ranges_stops_the_script(root, cases, tmp_path, old, new, key):
    """The tool's own reader judges the sizing first, so the script draws nothing that the netlist would refuse."""
    text = (cases / SMALL).read_text()
    assert old in text
    result, gds = draw(root, tmp_path, text.replace(old, new))
    assert result.returncode == 2, result.stdout + result.stderr
    assert key in result.stderr and "design/sizing.toml" in result.stderr
    assert not gds.exists()


def test_rhigh_row_shorter_than_the_ladder_band_is_drawn(root, cases, tmp_path):
    """The rhigh row's top band moves up over the ladder row's band."""
    text = (cases / SMALL).read_text().replace("rhigh_l_um      = 10.0\n", "rhigh_l_um      = 5.0\n")
    result, gds = draw(root, tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn = collections.Counter((segment["kind"], segment["l"]) for segment in segments(gds, tmp_path))
    assert drawn[("rhigh", 5.0)] == 41 + 2


def test_odd_runs_alternate_their_sides(root, tmp_path):
    """R2A's and R2B's odd segments take turns left of the centre, so neither resistor leans one way."""
    result, _ = draw(root, tmp_path, (root / "design" / "sizing.toml").read_text())
    assert result.returncode == 0, result.stderr
    for row in ("rppd", "rhigh"):
        order = rows(result.stdout)[row]
        inner = order[1:-1]
        centre = (len(inner) - 1) / 2
        offsets = {}
        for resistor in ("R2A", "R2B"):
            places = [position for position, name in enumerate(inner) if name.startswith(resistor + "_")]
            offsets[resistor] = sum(places) / len(places) - centre
        assert offsets["R2A"] == pytest.approx(-offsets["R2B"], abs=1e-9)
        assert abs(offsets["R2A"]) < 0.1


def test_unreadable_sizing_stops_the_script(root, tmp_path):
    result, gds = draw(root, tmp_path, "[resistor\nw_um = 0.5\n")
    assert result.returncode == 2 and "can't be read" in result.stderr
    assert not gds.exists()
