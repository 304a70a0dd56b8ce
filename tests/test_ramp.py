# ---------------------------------------------------------------------------
# test_ramp.py : slow-ramp start-up study
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from solref import characterise, model, ngspice, ramp, sizing

FAKE = """\
* fake reference
.SUBCKT solref_vref
+ VDD VSS VREF IBIAS
xmn3_0_0
+ X VB VSS VSS
+ nokit_device
xmn4_0_0
+ VFB VA VSS VSS
+ nokit_device
.ENDS
"""


@pytest.fixture(scope="module")
def netlist(root):
    return (root / "netlist" / "solref_vref.spice").read_text()


@pytest.fixture(scope="module")
def sizes(root):
    return sizing.load(root / "design" / "sizing.toml")


# Offset source

def test_offset_moves_every_mn3_gate(netlist, sizes):
    text = ramp.with_offset(netlist, 0.01, sizes.input_parallel * sizes.input_series)
    gates = re.findall(r"(?m)^xmn3_\S+\n\+ \S+ (\S+) ", text)
    assert len(gates) == sizes.input_parallel * sizes.input_series
    assert set(gates) == {"VB_OFFSET"}
    assert set(re.findall(r"(?m)^xmn4_\S+\n\+ \S+ (\S+) ", text)) == {"VA"}


def test_offset_raises_the_mn3_gate(netlist, sizes):
    text = ramp.with_offset(netlist, 0.01, sizes.input_parallel * sizes.input_series)
    assert re.search(r"(?m)^voffset VB_OFFSET VB 0\.01$", text)
    body = re.search(r"(?ms)^\.SUBCKT solref_vref\n\+[^\n]*\n(voffset[^\n]*)", text)
    assert body, "the source must follow the port lines of solref_vref"


def test_offset_leaves_other_cells_alone(netlist, sizes):
    text = ramp.with_offset(netlist, -0.01, sizes.input_parallel * sizes.input_series)
    before = netlist[:netlist.upper().index(".SUBCKT SOLREF_VREF")]
    assert text.startswith(before)


def test_offset_needs_the_reference(sizes):
    with pytest.raises(ramp.RampError, match="no subcircuit solref_vref"):
        ramp.with_offset(".SUBCKT other A B\n.ENDS\n", 0.01, 16)


def test_offset_counts_the_inputs(netlist, sizes):
    missing = re.sub(r"(?m)^xmn3_0_0\n\+ (\S+) VB ", r"xmn3_0_0\n+ \1 VSS ", netlist)
    with pytest.raises(ramp.RampError, match="found 15 MN3 gates"):
        ramp.with_offset(missing, 0.01, sizes.input_parallel * sizes.input_series)


# Judgement

def test_just_inside_the_tolerance_reaches():
    assert ramp.judge(0.5 * (1 - 0.0099), 0.5) == (True, True)
    assert ramp.judge(0.5 * (1 + 0.0099), 0.5) == (True, True)


def test_just_outside_the_tolerance_hangs():
    assert ramp.judge(0.5 * (1 - 0.0101), 0.5)[0] is False
    assert ramp.judge(0.5 * (1 + 0.0101), 0.5)[0] is False


def test_on_state_must_lie_above_the_least():
    assert ramp.judge(0.4001, 0.4001)[1] is True
    assert ramp.judge(0.4, 0.4)[1] is False


def test_on_state_must_be_positive():
    with pytest.raises(ramp.RampError, match="not positive"):
        ramp.judge(0.1, 0.0)


@pytest.mark.parametrize("values", [{}, {"ramp_vref": []}, {"ramp_vref": [0.1, 0.2]}])
def test_single_value_or_error(values):
    with pytest.raises(ramp.RampError, match="ramp_vref"):
        ramp.single(values, "ramp_vref", "tt 27 C")


def test_report_names_every_state():
    rows = [
        {"corner": "tt", "celsius": 27, "offset_v": 0.0, "ramp_vref": 0.5, "su": 0.0, "on_vref": 0.5, "reached": True, "high": True},
        {"corner": "ss", "celsius": -40, "offset_v": 0.01, "ramp_vref": 0.26, "su": 0.2, "on_vref": 0.48, "reached": False, "high": True},
        {"corner": "ff", "celsius": 125, "offset_v": 0.0, "ramp_vref": 0.29, "su": 0.0, "on_vref": 0.29, "reached": True, "high": False},
        {"corner": "fs", "celsius": -40, "offset_v": 0.01, "ramp_vref": 0.37, "su": 0.13, "on_vref": 0.37, "reached": True, "high": False},
    ]
    text = ramp.report_text(rows)
    assert [ramp.state(row) for row in rows] == ["started", "hung", "below 0.4 V", "held"]
    assert "1 of 4 cases hung" in text and "1 of 4 cases reached it with MS1's gate still" in text


def test_release_just_past_the_limit():
    row = {"reached": True, "high": True, "su": 0.0499}
    assert ramp.state(row) == "started"
    assert ramp.state(row | {"su": 0.05}) == "held"


# Runs

def test_failed_run_stops(tmp_path, root, sizes):
    devices = characterise.load(root / "design" / "devices.json")
    corner = model.Corner("tt", "tt", "typ", 1.2, 27)
    single_input = dataclasses.replace(sizes, input_parallel=1, input_series=1)
    with pytest.raises(ramp.RampError, match="failed with every option.*nokit_device"):
        ramp.study([corner], devices, model.read_rhigh(), single_input, FAKE, tmp_path, temperatures=(27,), offsets=(0.0,))


def test_wrong_kit_stops(tmp_path, root, sizes, netlist):
    devices = characterise.load(root / "design" / "devices.json")
    corner = model.Corner("tt", "tt", "typ", 1.2, 27)
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ramp.study([corner], devices, model.read_rhigh(), sizes, netlist, tmp_path, kit="nokit", temperatures=(27,), offsets=(0.0,))


def test_typical_ramp_agrees_with_the_equation(tmp_path, root, sizes, netlist):
    devices = characterise.load(root / "design" / "devices.json")
    rhigh = model.read_rhigh()
    corner = model.Corner("tt", "tt", "typ", 1.2, 27)
    rows = ramp.study([corner], devices, rhigh, sizes, netlist, tmp_path, temperatures=(27,), offsets=(0.0,))
    point = model.operating_point(model.Diodes(devices, "tt"), rhigh, sizes, "typ", 27)
    assert len(rows) == 1 and rows[0]["reached"]
    assert rows[0]["on_vref"] == pytest.approx(point.vref, abs=0.005)
    assert rows[0]["ramp_vref"] == pytest.approx(point.vref, abs=0.005)
