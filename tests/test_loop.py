# ---------------------------------------------------------------------------
# test_loop.py : loop bench, loop probe and CC sizing
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import shutil

import numpy
import pytest

from solref import loop, model, sizing, trim

STANDIN = "loop"


@pytest.fixture(scope="module")
def schematic(root):
    return (root / "netlist" / "solref_vref.spice").read_text()


def bench_values(root, cases, tmp_path, monkeypatch, capsys, netlist_text, corner="tt"):
    """The loop bench run as signoff runs it, on a stand-in netlist with ideal devices."""
    (tmp_path / "design").mkdir()
    shutil.copy(cases / STANDIN / "trim.json", tmp_path / "design" / "trim.json")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    for name, value in {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(cases / STANDIN / "devices.spice"), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path / "run")}.items():
        monkeypatch.setenv(name, value)
    loop.bench(tmp_path)
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed)}


# ---------------------------------------------------------------------------
# Two-pole loop of known margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amplifier_ro, load_r", [("2meg", "1meg"), ("1e15", "500k")])
def test_two_pole_loop_margin_against_its_worked_figure(root, cases, tmp_path, monkeypatch, capsys, amplifier_ro, load_r):
    """The stand-in's loop gain is A0/((1 + s/w1)(1 + s/w2)) with A0 = gm R0 = 2 mS x 0.5 MOhm = 1000,
    f1 = 1/(2 pi R0 C0) = 1/(2 pi x 0.5 MOhm x 3.18310 nF) = 100 Hz and
    f2 = 1/(2 pi R1 C1) = 1/(2 pi x 1 kOhm x 1.59155 nF) = 100 kHz.

    |T| = 1 where (1 + (f/f1)^2)(1 + (f/f2)^2) = A0^2. Near f2, f/f1 >> 1, so with
    u = f/f2, u^2 (1 + u^2) = (A0 f1/f2)^2 = 1, u^2 = (sqrt(5) - 1)/2 = 0.618 and
    u = 0.786, f = 78.6 kHz. The phase there is -atan(786) - atan(0.786) =
    -89.93 - 38.17 = -128.10 deg, so the margin is 51.90 deg.

    R0 is split between the amplifier's output resistance and VFB in the first
    case and lies wholly on VFB in the second, so the probe meets loading from
    both sides.
    """
    text = (cases / STANDIN / "two_pole.spice").read_text()
    text = text.replace("ro=2meg", f"ro={amplifier_ro}").replace("rload VFB VSS 1meg", f"rload VFB VSS {load_r}")
    found = bench_values(root, cases, tmp_path, monkeypatch, capsys, text)
    assert found["pm_deg"] == pytest.approx(51.90, abs=2)
    assert found["ugf_hz"] == pytest.approx(78.6e3, rel=0.03)
    assert found["gain_db"] == pytest.approx(60, abs=0.1)


def test_margin_of_a_sampled_two_pole_gain():
    frequencies = numpy.logspace(-1, 7, 161)
    gains = 1000 / ((1 + 1j * frequencies / 100) * (1 + 1j * frequencies / 1e5))
    found = loop.margin(frequencies, gains)
    assert found.pm_deg == pytest.approx(51.90, abs=0.2)
    assert found.ugf_hz == pytest.approx(78.6e3, rel=0.01)
    assert found.crossings == 1


def test_probe_arithmetic_removes_the_loading():
    """A driver of open-circuit gain -A and output impedance Zs into a load Zl has T = A Zl/(Zl + Zs)."""
    gain, source, load = 50.0, 3e5 + 1e5j, 1e6 - 4e5j
    # voltage injection, v_load - v_amp = 1
    v_load = 1 / (1 + gain + source / load)
    v_amp = v_load - 1
    # current injection of 1 into the break
    v = 1 / (1 / load + (1 + gain) / source)
    i_amp, i_load = -(1 + gain) * v / source, v / load
    assert loop.loop_gain(v_amp, v_load, i_amp, i_load) == pytest.approx(gain * load / (load + source))


def test_loop_that_never_reaches_unity_gain_fails(root, cases, tmp_path, monkeypatch, capsys):
    text = (cases / STANDIN / "two_pole.spice").read_text().replace("gm=2m", "gm=1u")
    with pytest.raises(loop.LoopError, match="never reaches 1"):
        bench_values(root, cases, tmp_path, monkeypatch, capsys, text)


def test_positive_feedback_fails():
    frequencies = numpy.logspace(0, 6, 61)
    with pytest.raises(loop.LoopError, match="positive"):
        loop.margin(frequencies, -100 / (1 + 1j * frequencies / 10))


def test_corner_without_a_trim_row_fails(root, cases, tmp_path, monkeypatch, capsys):
    with pytest.raises(trim.TrimError, match="no trim codes for ss_cold_low"):
        bench_values(root, cases, tmp_path, monkeypatch, capsys, (cases / STANDIN / "two_pole.spice").read_text(), "ss_cold_low")


# ---------------------------------------------------------------------------
# Opening the netlist
# ---------------------------------------------------------------------------

def test_missing_drain_devices_fail(cases):
    with pytest.raises(loop.LoopError, match="sg13_lv_nmos .*gate on VA.*not found"):
        loop.open_loop((cases / STANDIN / "no_drains.spice").read_text())


@pytest.mark.parametrize("name, message", [
    ("no_ends.spice", "no .ends before the next .subckt"),
    ("short_device.spice", "takes 4 nodes"),
])
def test_garbled_subcircuit_fails(cases, name, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.open_loop((cases / STANDIN / name).read_text())


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no subcircuit solref_vref"),
    (".subckt solref_vref VDD VSS\nxm1 VFB VA VSS VSS sg13_lv_nmos\n", "has no .ends"),
    (".subckt solref_vref VDD VSS\n.ends\n.subckt solref_vref VDD VSS\n.ends\n", "defined 2 times"),
])
def test_missing_section_fails(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.open_loop(text)


def renumbered(text):
    """The netlist with every instance of solref_vref renamed in reverse order, each on one line."""
    lines = text.split("\n")
    start, end = loop.section(lines, "netlist")
    found = loop.statements(lines[:end], start, "netlist")
    names, body = {}, []
    for index, statement in enumerate(reversed(found[1:])):
        names[statement.words[0]] = f"X{index}"
        body.append(" ".join([f"X{index}"] + statement.words[1:]))
    header = " ".join(found[0].words)
    return "\n".join(lines[:start] + [header] + body + lines[end:]), names


def test_renumbered_copy_opens_at_the_same_devices(schematic):
    flat = "\n".join(loop.inlined(schematic.split("\n"), "netlist"))
    plain = loop.open_loop(flat)
    copy, names = renumbered(flat)
    moved = loop.open_loop(copy)
    assert {(names[name], kind, terminal) for name, kind, terminal in plain.moved} == set(moved.moved)
    assert [kind for _, kind, _ in plain.moved] == ["sg13_lv_pmos", "sg13_lv_nmos"]
    assert moved.ports == plain.ports == (*plain.ports[:-2], loop.MOVED, loop.OUTPUT)


def test_opened_schematic_moves_only_the_two_drains(schematic):
    opened = loop.open_loop(schematic, loop.PROBED)
    assert {name for name, _, _ in opened.moved} == {"xamp_mp6_2", "xamp_mn4_0_3"}
    assert re.search(r"(?m)^xamp_mp6_2 LOOP_AMP X xamp_mp6_2 VDD sg13_lv_pmos w=7u", opened.text)
    assert re.search(r"(?m)^xamp_mn4_0_3 LOOP_AMP VA xamp_mn4_0_3 VSS sg13_lv_nmos", opened.text)
    # the amplifier's instance gives way to its devices
    assert not re.search(r"(?m)^xamp\n", opened.text)
    # the mirror, MS1 and CC stay on VFB
    assert re.search(r"(?m)^xms1_\d+\n\+ VFB SU", opened.text)
    assert re.search(r"(?m)^xcc_0\n\+ VFB VDD", opened.text)
    assert opened.ports[-6:] == (loop.MOVED, loop.OUTPUT, *loop.PROBED)


# ---------------------------------------------------------------------------
# CC sizing
# ---------------------------------------------------------------------------

def row(corner, ugf, f_x, cc_f=2.4e-12, celsius=27.0):
    return loop.Row(corner, celsius, cc_f, 1.3e6, 0.7e6, 1e6, 1.7e6, 2e5, 1.3e5, 1.1e-6, 2.8e-12, f_x, 5e4, ugf, 30.0, 44.0)


# ugf = G/(2 pi (CC + 0.8 pF)); ss_cold_low at -40 C needs the most CC
LAWS = {("tt", 27.0): (1.2e-6, 80e3), ("ss_cold_low", -40.0): (1.5e-6, 75e3)}


def fake_sweep(conditions, values, layout, codes, resistors, cmim, work, kit, jobs=None, progress=None, reuse=False):
    cc_f = loop.total(layout, cmim)
    found = []
    for corner, celsius in conditions:
        gain, f_x = LAWS.get((corner.name, celsius), (0.9e-6, 90e3))
        found.append(row(corner.name, gain / (2 * math.pi * (cc_f + 0.8e-12)), f_x, cc_f, celsius))
    return found


SEARCH_CORNERS = [model.Corner("tt", "tt", "typ", 1.2, 27.0), model.Corner("ss_cold_low", "ss", "wcs", 0.95, -40.0)]
SEARCH_TRIM = {"rows": [{"die": "tt", "r2_code": 8, "r4_code": 8}, {"die": "ss_cold_low", "r2_code": 8, "r4_code": 1}]}


@pytest.mark.parametrize("order", [1, -1])
def test_sizing_takes_the_worst_condition_in_both_orders(order):
    """The worst condition comes first, then last."""
    # 1/ugf on a line in CC through two points each; each condition needs a different CC
    conditions = {"worst": (8e-12, 1e5), "mild": (5e-12, 1e5), "middle": (6e-12, 1e5)}
    history = {}
    for name, (need, f_x) in list(conditions.items())[::order]:
        parasitic = 0.5e-12
        gain = 0.15 * f_x * (need + parasitic)
        history[name] = [(cc, gain / (cc + parasitic), f_x) for cc in (2.4e-12, 4e-12)]
    need, condition = loop.required(history)
    assert condition == "worst"
    assert need == pytest.approx(8e-12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_sizing_without_a_second_point_takes_the_worst_in_both_orders(order):
    history = dict(list({"b": [(2.4e-12, 36e3, 70e3)], "a": [(2.4e-12, 30e3, 80e3)], "c": [(2.4e-12, 25e3, 90e3)]}.items())[::order])
    need, condition = loop.required(history)
    assert condition == "b"
    assert need == pytest.approx(2.4e-12 * 36e3 / (0.15 * 70e3))


def test_unity_gain_just_past_the_limit_is_rejected():
    assert loop.faults([row("tt", 0.1501 * 80e3, 80e3)]) != []
    assert loop.faults([row("tt", 0.1499 * 80e3, 80e3)]) == []


def test_search_stops_at_the_smallest_passing_side(monkeypatch, resistors):
    monkeypatch.setattr(loop, "sweep", fake_sweep)
    values = dataclasses.replace(sizing.Sizing(), cc_w_um=40.0, cc_l_um=40.0)
    sized = loop.size(SEARCH_CORNERS, values, SEARCH_TRIM, resistors, "unused", largest=200.0)
    plates, side = sized.chosen_layout
    assert plates == 1 and not loop.faults(sized.chosen)
    conditions = [(corner, 27.0) for corner in SEARCH_CORNERS] + [(corner, -40.0) for corner in SEARCH_CORNERS]
    assert loop.faults(fake_sweep(conditions, values, (1, side - loop.GRID_UM), None, None, loop.read_cmim(), None, None))
    assert sized.condition == "ss_cold_low -40 C"


@pytest.mark.parametrize("largest", [200.0, 60.0])
def test_search_ends_on_the_same_cc_from_every_start(monkeypatch, resistors, largest):
    """Started below, at and above its own answer, the search gives that answer again."""
    monkeypatch.setattr(loop, "sweep", fake_sweep)
    values = dataclasses.replace(sizing.Sizing(), cc_w_um=40.0, cc_l_um=40.0, cc_plates=1)
    first = loop.size(SEARCH_CORNERS, values, SEARCH_TRIM, resistors, "unused", largest=largest).chosen_layout
    plates, side = first
    for start in ((1, 20.0), first, (plates, side + 10 * loop.GRID_UM), (plates, side - loop.GRID_UM)):
        started = dataclasses.replace(values, cc_plates=start[0], cc_w_um=start[1], cc_l_um=start[1])
        assert loop.size(SEARCH_CORNERS, started, SEARCH_TRIM, resistors, "unused", largest=largest).chosen_layout == first


def test_next_smaller_size_lies_below_on_the_grid():
    cmim = loop.read_cmim()
    assert loop.smaller((1, 40.0), cmim, 75.0) == (1, 39.5)
    assert loop.smaller((1, loop.GRID_UM), cmim, 75.0) is None
    assert loop.smaller((2, 60.0), cmim, 75.0) == (2, 59.5)

    # two plates of 53 um hold less than one of 75 um, so the search takes the single plate
    assert loop.smaller((2, 53.5), cmim, 75.0) == (1, 75.0)


def test_search_splits_cc_into_plates_of_the_largest_side_at_most(monkeypatch, resistors):
    monkeypatch.setattr(loop, "sweep", fake_sweep)
    values = dataclasses.replace(sizing.Sizing(), cc_w_um=40.0, cc_l_um=40.0)
    single = loop.size(SEARCH_CORNERS, values, SEARCH_TRIM, resistors, "unused", largest=200.0)
    split = loop.size(SEARCH_CORNERS, values, SEARCH_TRIM, resistors, "unused", largest=60.0)
    assert single.chosen_layout[1] > 60.0
    plates, side = split.chosen_layout
    assert plates >= 2 and side <= 60.0 and not loop.faults(split.chosen)
    cmim = loop.read_cmim()
    assert loop.total(split.chosen_layout, cmim) >= loop.total(single.chosen_layout, cmim) * 0.99
    assert f"{plates} cap_cmim of {side:g} x {side:g} um" in loop.report_text(split, cmim)


def test_layout_of_too_many_plates_fails():
    cmim = loop.read_cmim()
    with pytest.raises(loop.LoopError, match="plates"):
        loop.layout_for(loop.capacitance(75, 75, cmim) * (loop.PLATES_MOST + 0.5), cmim, 75.0)


def test_largest_plate_is_that_of_rule_mim_g():
    assert loop.largest_side() == 75.0


def test_square_side_meets_the_capacitance():
    cmim = loop.read_cmim()
    side = loop.square_side(6.5e-12, cmim)
    assert loop.capacitance(side, side, cmim) >= 6.5e-12 > loop.capacitance(side - loop.GRID_UM, side - loop.GRID_UM, cmim)


# ---------------------------------------------------------------------------
# Tool figures against hand figures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical_row(root, resistors, tmp_path_factory):
    values = sizing.load(root / "design" / "sizing.toml")
    corner = model.find_corner(model.read_corners(root / "signoff" / "solref.limits.toml"), "tt")
    codes = {"tt": loop.corner_codes(trim.load(root / "design" / "trim.json"), "tt")}
    return loop.sweep([(corner, 27.0)], values, (values.cc_plates, values.cc_w_um), codes, resistors, loop.read_cmim(),
                      tmp_path_factory.mktemp("loop"), "ihp-sg13g2")[0]


def test_mirror_pole_matches_gm_over_gate_capacitance(typical_row):
    """f_X = gX/(2 pi CX), with gX the small-signal conductance of MP5's diode stack and CX the gate capacitance
    of MP5 and MP6 read from the devices. The sum of cgg counts the inner nodes of MP5's stack as fixed, so it
    overstates CX by about a fifth. A factor of 2 either way lies outside the band."""
    hand = typical_row.g_x / (2 * math.pi * typical_row.c_x)
    assert 1.0 <= typical_row.f_x / hand <= 1.45


def test_zero_from_gm_matches_the_node_impedances(typical_row):
    """The zero from 1/gm1, 1/gm2 and the resistor model against f_X (Z_B/Z_A - 1) from the impedances of VA and VB."""
    assert typical_row.zero == pytest.approx(typical_row.f_x * (typical_row.z_b / typical_row.z_a - 1), rel=0.03)
    assert 0 < typical_row.zero < typical_row.f_x


# ---------------------------------------------------------------------------
# Amplifier in a subcircuit
# ---------------------------------------------------------------------------

AMPLIFIER = """\
.SUBCKT solref_amp VDD VSS VA VB X VFB
xmn4_0 VFB VA n1 VSS sg13_lv_nmos w=0.7u l=10u ng=1 m=1
xmn4_1 n1 VA VSS VSS sg13_lv_nmos w=0.7u l=10u ng=1 m=1
xmp6_0 VFB X VDD VDD sg13_lv_pmos w=7u l=10u ng=1 m=1
{extra}
.ENDS
.SUBCKT solref_vref VDD VSS VREF IBIAS
{top}
xamp VDD VSS VA VB X VFB {instance}
.ENDS
"""


def amplifier(extra="", top="", instance="solref_amp"):
    return AMPLIFIER.format(extra=extra, top=top, instance=instance)


def test_inlined_capacitor_keeps_its_letter_and_ground():
    opened = loop.open_loop(amplifier(extra="cw0 X 0 10f\nrw1 X n1 1k"))
    assert re.search(r"(?m)^cxamp_w0 X 0 10f$", opened.text)
    assert re.search(r"(?m)^rxamp_w1 X xamp_n1 1k$", opened.text)
    assert re.search(r"(?m)^xamp_mn4_0 LOOP_AMP VA xamp_n1 VSS ", opened.text)


@pytest.mark.parametrize("instance", ["solref_amp m=2", "solref_amp wn=2u"])
def test_instance_parameters_are_refused(instance):
    with pytest.raises(loop.LoopError, match="carries parameters"):
        loop.open_loop(amplifier(instance=instance))


def test_subcircuit_parameters_are_refused():
    text = amplifier().replace(".SUBCKT solref_amp VDD VSS VA VB X VFB", ".SUBCKT solref_amp VDD VSS VA VB X VFB params: wn=1u")
    with pytest.raises(loop.LoopError, match="carries parameters"):
        loop.open_loop(text)


@pytest.mark.parametrize("extra", [".param wq=1u", "vsense X n2 0", "dsub VSS X diode"])
def test_element_that_cannot_be_inlined_is_refused(extra):
    with pytest.raises(loop.LoopError, match="can't put in place"):
        loop.open_loop(amplifier(extra=extra))


@pytest.mark.parametrize("top", ["xamp_mn4_1 VFB VA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1",
                                 "rclash VA xamp_n1 1k"])
def test_name_met_in_the_top_is_refused(top):
    with pytest.raises(loop.LoopError, match="already stands"):
        loop.open_loop(amplifier(top=top))
