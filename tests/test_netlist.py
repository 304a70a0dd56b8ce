# ---------------------------------------------------------------------------
# test_netlist.py : device sizes and amplifier polarity of the netlists
# ---------------------------------------------------------------------------

import io
import re

import hdl21 as h
import pytest
from ihp_hdl21.primitives.primitives import LV_NMOS

from solref import checks, netlist, sizing, spice

CELLS = ["solref_pair", "solref_mirror", "solref_vref"]
OUTSIDE = ["nmos_w_below", "nmos_w_above", "nmos_l_below", "nmos_l_above",
           "pmos_w_above", "pmos_l_below", "rhigh_w_below", "bare_number", "no_width"]


# Emitted netlists

@pytest.mark.parametrize("cell", CELLS)
def test_emitted_netlist_sizes(root, cell):
    checks.check_sizes(root / "netlist" / f"{cell}.spice")


@pytest.mark.parametrize("cell", CELLS)
def test_emitted_netlist_is_current(root, cell):
    written = (root / "netlist" / f"{cell}.spice").read_text()
    assert written == netlist.text(cell, sizing.load(root / "design" / "sizing.toml"))


def test_no_multiplier_on_own_subcircuits(root):
    for cell in CELLS:
        circuits = spice.read(root / "netlist" / f"{cell}.spice")
        for circuit in circuits.values():
            for device in circuit.instances:
                if device.model in circuits:
                    assert "m" not in device.values, f"{cell}: {device.name} has m= on {device.model}"


# Size limits

def test_sizes_on_the_bounds_pass(cases):
    checks.check_sizes(cases / "units" / "inside_limits.spice")


@pytest.mark.parametrize("case", OUTSIDE)
def test_sizes_just_outside_fail(cases, case):
    with pytest.raises(checks.CheckError):
        checks.check_sizes(cases / "units" / f"{case}.spice")


def test_bare_number_from_hdl21_fails(tmp_path):
    module = h.Module(name="bare")
    node = module.add(h.Inout(name="A"))
    module.add(LV_NMOS(w=0.3, l=10)(d=node, g=node, s=node, b=node), name="m1")
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    path = tmp_path / "bare.spice"
    path.write_text(buffer.getvalue())
    with pytest.raises(checks.CheckError, match="0.3"):
        checks.check_sizes(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError, match="can't be read"):
        checks.check_sizes(tmp_path / "absent.spice")


def test_unreadable_netlist_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(spice.NetlistError):
        checks.check_sizes(path)


def test_garbled_netlist_fails(cases):
    with pytest.raises(spice.NetlistError, match="unreadable line"):
        checks.check_sizes(cases / "units" / "garbled.spice")


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.SUBCKT empty A\n.ENDS\n")
    with pytest.raises(checks.CheckError, match="no MOS"):
        checks.check_sizes(path)


# Amplifier polarity

def swapped(text):
    """The amplifier's inputs exchanged, VA on the diode side and VB on the output side."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if re.match(r"xmn[34]_", line):
            lines[index + 1] = re.sub(r"\b(VA|VB)\b", lambda match: {"VA": "VB", "VB": "VA"}[match[1]], lines[index + 1])
    return "\n".join(lines)


def test_polarity_of_the_reference(root):
    assert checks.check_polarity(root / "netlist" / "solref_vref.spice") == ("X", "VFB")


def test_swapped_polarity_fails(root, tmp_path):
    text = (root / "netlist" / "solref_vref.spice").read_text()
    path = tmp_path / "swapped.spice"
    path.write_text(swapped(text))
    assert path.read_text() != text
    with pytest.raises(checks.CheckError, match="VA drives X"):
        checks.check_polarity(path)


def test_polarity_needs_a_load(cases):
    with pytest.raises(checks.CheckError, match="no single 4T load"):
        checks.check_polarity(cases / "units" / "inside_limits.spice", top="case")


def test_polarity_of_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError):
        checks.check_polarity(tmp_path / "absent.spice")


# Sizing file

def test_sizing_round_trip(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(sizing.Sizing(), "test"))
    assert sizing.load(path) == sizing.Sizing()


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        sizing.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, message", [
    ("r1_segments     = 34", "r1_segments     = 34.5", "whole number"),
    ("w_um            = 0.3", "w_um            = -0.3", "positive"),
    ("w_um            = 0.3", "w_um            = \"0.3u\"", "a number"),
    ("l_um            = 10.0\n", "", "has no l_um"),
    ("[unit_nmos]", "[unit_nmos", "sizing.toml"),
])
def test_garbled_sizing_fails(tmp_path, old, new, message):
    text = sizing.dump(sizing.Sizing(), "test")
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)
