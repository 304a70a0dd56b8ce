# ---------------------------------------------------------------------------
# test_characterise.py : tests of the ngspice runner and device tables
# ---------------------------------------------------------------------------

import pytest

from solref import __main__ as command
from solref import characterise, ngspice, sizing

KIT = "ihp-sg13g2"

# faulty devices.json cases and a word of the expected message
FAULTS = [
    ("garbled.json",          "not valid JSON"),
    ("missing_currents.json", "currents_a"),
    ("missing_corner.json",   "corners.fs"),
    ("short_row.json",        "corners.tt.vgs8_v[1]"),
    ("text_value.json",       "corners.ff.gm_id1[0][1]"),
    ("not_finite.json",       "corners.ss.n[1]"),
    ("descending.json",       "currents_a is not strictly ascending"),
    ("missing_mirror.json",        "missing key mirror"),
    ("mirror_missing_corner.json", "missing key mirror.corners.fs"),
    ("mirror_short_row.json",      "mirror.corners.ss.ratio[1][2] has 2 values, expected 3"),
    ("mirror_text_value.json",     "mirror.corners.sf.ratio[0][1][2] = '1.0042' is not a number"),
]


def unit():
    values = sizing.load()
    return values.unit_w_um, values.unit_l_um


def echo_deck(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"* echo test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n"


# ---------------------------------------------------------------------------
# Slope factor
# ---------------------------------------------------------------------------

def test_slope_agrees_in_weak_inversion(tmp_path):
    current = characterise.currents(20e-9)[0] / 8
    tables = characterise.simulate(KIT, ["tt"], unit(), [27], [current], tmp_path / "gm", workers=1)
    slopes, specifics = characterise.derive(tables["tt"], [27], [current], unit())
    n_delta = characterise.delta_slope(KIT, tmp_path / "delta", unit(), current)
    print(f"n at {current:.3g} A: gm/Id {slopes[0]:.4f}, VGS difference {n_delta:.4f}")
    assert characterise.agree(slopes[0], n_delta)
    assert specifics[0] > 0


def test_agree_rejects_factor_two():
    assert not characterise.agree(1.3, 2.6)
    assert not characterise.agree(2.6, 1.3)


def test_agree_is_symmetric():
    for first, second in [(1.30, 1.35), (1.30, 1.37), (1.0, 1.05), (2.0, 2.2)]:
        assert characterise.agree(first, second) == characterise.agree(second, first)
    assert characterise.agree(1.30, 1.35)
    assert not characterise.agree(1.30, 1.40)


def test_agree_rejects_negative_slope():
    with pytest.raises(characterise.CharacteriseError, match="positive"):
        characterise.agree(-1.3, 1.3)


# ---------------------------------------------------------------------------
# Mirror ratio against a separate simulation
# ---------------------------------------------------------------------------

def stack_run(folder, section, celsius, geometry, sources, gate, result):
    width, length, series = geometry
    models = ngspice.kit_root(KIT) / ngspice.MODELS / "cornerMOSlv.lib"
    nodes = ["top"] + [f"inner{index}" for index in range(1, series)] + ["bottom"]
    lines = [f"* PMOS mirror stack, mos_{section}", f".lib {models} mos_{section}", "vdd top 0 1.2", *sources]
    lines += [f"xm{index} {nodes[index + 1]} {gate} {nodes[index]} top sg13_lv_pmos w={width:g}u l={length:g}u" for index in range(series)]
    lines += [".control", "set numdgt=9", f"option temp = {celsius}", "op", f"let {result}", f"print {result.split()[0]}", ".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", folder)[result.split()[0]][0]


def separate_ratio(folder, section, celsius, geometry, current, vsd):
    """The stack as a diode at the current, then with its gate at that VSG from a source and its drain at VSD."""
    vsg = stack_run(folder / "diode", section, celsius, geometry, [f"ibias bottom 0 {current:.7g}"], "bottom", "vsg = 1.2 - v(bottom)")
    drawn = stack_run(folder / "copy", section, celsius, geometry, [f"vgate control 0 {1.2 - vsg:.9f}", f"vdrain bottom 0 {1.2 - vsd:.6g}"],
                      "control", "drawn = i(vdrain)")
    return drawn / current


@pytest.mark.parametrize("section, celsius, current_index, vsd_index", [("ss", 125, 7, 2), ("tt", -40, 3, 22)])
def test_mirror_table_agrees_with_separate_runs(root, tmp_path, section, celsius, current_index, vsd_index):
    devices = characterise.load(root / "design" / "devices.json")
    mirror = devices["mirror"]
    geometry = (mirror["w_um"], mirror["l_um"], mirror["series"])
    row = mirror["corners"][section]["ratio"][devices["temperatures_c"].index(celsius)][current_index]
    current, vsd = mirror["currents_a"][current_index], mirror["vsd_v"][vsd_index]
    simulated = separate_ratio(tmp_path, section, celsius, geometry, current, vsd)
    print(f"{section} {celsius} C {current:.4g} A {vsd} V: table {row[vsd_index]:.7f}, separate runs {simulated:.7f}")

    # the point must be far enough from 1 and from its neighbours to catch an inverted or shifted ratio
    tolerance = 1e-5
    assert abs(row[vsd_index] - 1) > 10 * tolerance
    assert min(abs(row[vsd_index] - row[vsd_index - 1]), abs(row[vsd_index] - row[vsd_index + 1])) > 2 * tolerance
    assert simulated == pytest.approx(row[vsd_index], abs=tolerance)


# ---------------------------------------------------------------------------
# Grid and deck
# ---------------------------------------------------------------------------

def test_grid():
    celsius = characterise.temperatures()
    assert len(celsius) == 35 and celsius == sorted(celsius)
    assert celsius[0] == -40 and celsius[-1] == 125 and 27 in celsius
    currents = characterise.currents(20e-9)
    assert len(currents) == 17 and currents == sorted(currents)
    assert currents[0] == pytest.approx(4e-9) and currents[8] == pytest.approx(20e-9) and currents[-1] == pytest.approx(1e-7)


def test_mirror_grid_covers_every_corner():
    currents = characterise.mirror_currents()
    assert len(currents) == characterise.MIRROR_POINTS and currents == sorted(currents)
    assert currents[0] <= 20e-9 and currents[-1] >= 250e-9
    drains = characterise.drain_voltages()
    assert len(drains) == characterise.VSD_POINTS
    assert drains[0] == pytest.approx(0.10) and drains[-1] == pytest.approx(1.30)


def test_mirror_deck_buffers_the_copies():
    text = characterise.mirror_deck(KIT, "ff", (8.0, 10.0, 2), [27], 1e-7, [0.3, 0.9])
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == 6
    assert all(line.endswith("sg13_lv_pmos w=8u l=10u") for line in devices)
    assert "iref g 0 1e-07" in text and "ecopy c 0 g 0 1" in text
    assert "vd0 d0 0 1.2" in text and "vd1 d1 0 0.6" in text
    assert text.splitlines()[1].endswith("cornerMOSlv.lib mos_ff")


def test_deck_uses_eight_unit_instances():
    text = characterise.deck(KIT, "ss", (0.3, 10.0), [27], [1e-9])
    devices = [line for line in text.splitlines() if line.startswith("xu")]
    assert len(devices) == 9
    assert all(line.endswith("sg13_lv_nmos w=0.3u l=10u") for line in devices)
    assert " m=" not in text
    assert text.splitlines()[1].endswith("cornerMOSlv.lib mos_ss")
    assert text.rstrip().endswith(".end")


# ---------------------------------------------------------------------------
# devices.json
# ---------------------------------------------------------------------------

def test_good_case_loads(cases):
    devices = characterise.load(cases / "devices" / "good.json")
    assert devices["currents_a"] == [4e-09, 2e-08]


def test_design_devices_load(root):
    devices = characterise.load(root / "design" / "devices.json")
    assert len(devices["temperatures_c"]) == 35 and len(devices["currents_a"]) == 17
    mirror = devices["mirror"]
    assert mirror["currents_a"] == characterise.mirror_currents()
    assert mirror["vsd_v"] == characterise.drain_voltages()
    values = sizing.load(root / "design" / "sizing.toml")
    assert (mirror["w_um"], mirror["l_um"], mirror["series"]) == (values.mirror_w_um, values.mirror_l_um, values.mirror_series)


def test_missing_devices(tmp_path):
    path = tmp_path / "devices.json"
    with pytest.raises(characterise.CharacteriseError, match="no such file") as error:
        characterise.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("name, message", FAULTS)
def test_faulty_devices(cases, name, message):
    path = cases / "devices" / name
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.load(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_parse_forms():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "VGS1_I0 = 1.588928712e-01",
        "temp_c = -40",
        "v(d1) = 2.244040e-01",
        "tr                  =  2.361323e-09 targ=  3.843218e-09 trig=  1.481894e-09",
        "No. of Data Rows : 1",
        "temp_c = 27",
        "Stack = 0 bytes.",
    ])
    values = ngspice.parse(text)
    assert values == {"vgs1_i0": [0.1588928712], "temp_c": [-40.0, 27.0], "v(d1)": [0.224404], "tr": [2.361323e-09]}


@pytest.mark.parametrize("line", ["vgs = 0.3.1", "vgs = nan", "vgs = ", "vgs = 0.3 V"])
def test_garbled_text(line):
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.parse(f"a = 1\n{line}\n", "test.out")


@pytest.mark.parametrize("line", ["vgs = 0.3.1", "vgs = nan"])
def test_garbled_output_line(tmp_path, line):
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.run(echo_deck("good = 1.5", line), tmp_path)
    assert str(tmp_path / "deck.sp") in str(error.value)
    assert line in str(error.value)


def test_echo_values(tmp_path):
    values = ngspice.run(echo_deck("first = 1.5", "Second = -2e-3", "first = 3"), tmp_path)
    assert values == {"first": [1.5, 3.0], "second": [-0.002]}
    assert (tmp_path / "ngspice.out").is_file() and (tmp_path / ".spiceinit").is_file()


# ---------------------------------------------------------------------------
# Failed runs
# ---------------------------------------------------------------------------

def test_unknown_subcircuit(tmp_path):
    deck = "* unknown subcircuit\nv1 a 0 1\nx1 a 0 nosuch_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.run(deck, tmp_path)
    assert str(tmp_path / "deck.sp") in str(error.value)


def test_missing_vector(tmp_path):
    deck = "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="deck.sp"):
        ngspice.run(deck, tmp_path)


def test_time_out(tmp_path):
    deck = "* long transient\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1p 1\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        ngspice.run(deck, tmp_path, timeout=0.5)


def test_run_many_keeps_order_and_raises(tmp_path):
    jobs = [(echo_deck(f"index = {index}"), tmp_path / f"job{index}") for index in range(4)]
    results = ngspice.run_many(jobs, workers=2)
    assert [result["index"] for result in results] == [[0.0], [1.0], [2.0], [3.0]]

    jobs[2] = (echo_deck("index = 2.x"), tmp_path / "bad")
    with pytest.raises(ngspice.SimulationError, match="bad"):
        ngspice.run_many(jobs, workers=2)


def test_run_each_keeps_order_and_returns_errors(tmp_path):
    jobs = [(echo_deck(f"index = {index}"), tmp_path / f"job{index}") for index in range(3)]
    jobs[1] = (echo_deck("index = 1.x"), tmp_path / "bad")
    results = ngspice.run_each(jobs, workers=2)
    assert results[0]["index"] == [0.0] and results[2]["index"] == [2.0]
    assert isinstance(results[1], ngspice.SimulationError) and "bad" in str(results[1])


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def test_wrong_kit(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="kit nokit not found under"):
        ngspice.kit_root("nokit")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run(echo_deck("a = 1"), tmp_path, kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT is not set"):
        ngspice.kit_root(KIT)


def test_command_wrong_kit(tmp_path, capsys):
    status = command.main([
        "characterise", "--kit", "nokit",
        "--output", str(tmp_path / "devices.json"), "--work", str(tmp_path / "work"),
    ])
    assert status == 2
    assert capsys.readouterr().err.startswith("solref: kit nokit not found")
    assert not (tmp_path / "devices.json").exists()
