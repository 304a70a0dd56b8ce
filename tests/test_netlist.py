# ---------------------------------------------------------------------------
# test_netlist.py : device sizes and amplifier polarity of the netlists
# ---------------------------------------------------------------------------

import dataclasses
import io
import re

import hdl21 as h
import pytest
from ihp_hdl21.primitives.primitives import LV_NMOS

from solref import cells, checks, netlist, sizing, spice

CELLS = list(cells.GENERATORS)
OUTSIDE = ["nmos_w_below", "nmos_w_above", "nmos_l_below", "nmos_l_above",
           "pmos_w_above", "pmos_l_below", "rhigh_w_below", "rppd_w_below", "bare_number", "no_width", "cmim_area_above",
           "cmim_w_below"]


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



# ---------------------------------------------------------------------------
# No gate on VREF (review finding S1)
# ---------------------------------------------------------------------------

def test_no_gate_sits_on_vref(root):
    checks.check_no_gate_on(root / "netlist" / "solref_vref.spice")


def test_gate_on_vref_fails(root, tmp_path):
    """An inverter on VREF, as the first start-up had, is found through the subcircuits."""
    text = (root / "netlist" / "solref_vref.spice").read_text()
    inverter = "xsense_inverter\n+ SENSE_OUT VREF VDD VDD \n+ sg13_lv_pmos\n+ w=0.15u l=2u ng=1 m=1 \n"
    path = tmp_path / "gated.spice"
    path.write_text(re.sub(r"(?m)^(\.SUBCKT solref_vref\b[^\n]*(?:\n\+[^\n]*)*\n)", lambda match: match[1] + inverter, text, count=1))
    with pytest.raises(checks.CheckError, match="xsense_inverter sit on VREF"):
        checks.check_no_gate_on(path)


def test_gate_check_of_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError):
        checks.check_no_gate_on(tmp_path / "absent.spice")


RPPD_CASE = """\
* one rppd segment
.SUBCKT case A B VSS
xr1 A B VSS rppd w=0.5u l=80u m=1
.ENDS
"""


def test_rppd_is_a_kit_device():
    devices = spice.flatten(spice.parse(RPPD_CASE), "case")
    assert [(device.name, device.nodes) for device in devices] == [("xr1", {"p": "A", "n": "B", "b": "VSS"})]


def test_rppd_of_two_nodes_fails():
    with pytest.raises(spice.NetlistError, match="rppd takes 3 nodes"):
        spice.parse(RPPD_CASE.replace("xr1 A B VSS rppd", "xr1 A B rppd"))


def test_polarity_of_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.NetlistError):
        checks.check_polarity(tmp_path / "absent.spice")


# Sizing file

def test_sizing_round_trip(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(sizing.Sizing(), "test"))
    assert sizing.load(path) == sizing.Sizing()


def test_every_key_round_trips_to_its_own_field(tmp_path):
    """Each field set to a value of its own, so that two keys read into one field can't pass."""
    values = {}
    for index, field in enumerate(dataclasses.fields(sizing.Sizing)):
        if field.type in (tuple, "tuple"):
            values[field.name] = tuple(index + 1 + place for place in range(len(field.default)))
        elif field.name.endswith("_code"):
            values[field.name] = index % sizing.CODES
        else:
            values[field.name] = index + 1 if field.type in (int, "int") else (index + 10) / 10
    distinct = sizing.Sizing(**values)
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(distinct, "test"))
    assert sizing.load(path) == distinct
    assert distinct.segments("r2") == {"rhigh": values["r2_rhigh"], "rppd": values["r2_rppd"]}


def test_design_sizing_loads(root):
    values = sizing.load(root / "design" / "sizing.toml")
    assert all(sum(values.segments(name).values()) >= 1 for name in sizing.RESISTORS)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        sizing.load(tmp_path / "absent.toml")


def test_unreadable_sizing_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(sizing.SizingError, match="can't be read"):
        sizing.load(path)


def edited_sizing(tmp_path, old, new):
    """The first sizes with one piece of text replaced."""
    text = sizing.dump(sizing.Sizing(), "test")
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("r1_rppd         = 96", "r1_rppd         = 96.5", "r1_rppd = 96.5 is not a whole number"),
    ("r4_rhigh        = 28", "r4_rhigh        = true", "r4_rhigh = True is not a whole number"),
    ("w_um            = 0.7", "w_um            = -0.7", "must be positive"),
    ("w_um            = 0.7", "w_um            = \"0.7u\"", "is not a number"),
    ("rppd_l_um       = 80.0", "rppd_l_um       = 0.0", "rppd_l_um = 0.0 must be positive"),
    ("r2_rppd         = 118", "r2_rppd         = -1", "r2_rppd = -1 must not be negative"),
    ("l_um            = 10.0\n", "", "\\[unit_nmos\\] has no l_um"),
    ("rhigh_l_um      = 40.0\n", "", "\\[resistor\\] has no rhigh_l_um"),
    ("[unit_nmos]", "[unit_nmos", "sizing.toml"),
])
def test_garbled_sizing_fails(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(edited_sizing(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("r4_rppd         = 0", "r4_segmnets     = 0", "unknown key r4_segmnets in \\[resistor\\]"),
    ("r4_rppd         = 0\n", "r4_rppd         = 0\nr4_segmnets     = 0\n", "unknown key r4_segmnets in \\[resistor\\]"),
    ("[startup]", "[start_up]", "unknown table \\[start_up\\]"),
    ("# Written by test.\n", "# Written by test.\nkind = 1\n", "unknown table \\[kind\\]"),
])
def test_unknown_table_or_key_fails(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(edited_sizing(tmp_path, old, new))


def test_extra_table_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(sizing.Sizing(), "test") + "\n[resistors]\nw_um            = 0.5\n")
    with pytest.raises(sizing.SizingError, match="unknown table \\[resistors\\]"):
        sizing.load(path)


def test_table_given_as_a_value_fails(tmp_path):
    text = sizing.dump(sizing.Sizing(), "test")
    text = "startup = 1\n" + text[:text.index("[startup]")] + text[text.index("[compensation]"):]
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="startup is not a table"):
        sizing.load(path)


@pytest.mark.parametrize("resistor", ["r1", "r2", "r4"])
def test_resistor_of_no_segment_fails(tmp_path, resistor):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(dataclasses.replace(sizing.Sizing(), **{f"{resistor}_rhigh": 0, f"{resistor}_rppd": 0}), "test"))
    with pytest.raises(sizing.SizingError, match=f"{resistor.upper()} has no segment of either type"):
        sizing.load(path)


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
@pytest.mark.parametrize("resistor", ["r1", "r2", "r4"])
def test_resistor_of_one_segment_loads(tmp_path, resistor, kind):
    other = "rppd" if kind == "rhigh" else "rhigh"
    one = dataclasses.replace(sizing.Sizing(), **{f"{resistor}_{kind}": 1, f"{resistor}_{other}": 0})
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(one, "test"))
    assert sizing.load(path).segments(resistor) == {kind: 1, other: 0}
