# ---------------------------------------------------------------------------
# test_inputs.py : bad design files and limits stop a command
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import math
import tomllib

import pytest

from solref import __main__ as command
from solref import characterise, model, sizing, trim


@pytest.fixture
def first_values(cases):
    return tomllib.loads((cases / "sizing" / "first_values.toml").read_text())


@pytest.fixture
def good_devices(cases):
    return json.loads((cases / "devices" / "good.json").read_text())


@pytest.fixture
def good_trim(cases):
    return json.loads((cases / "loop" / "trim.json").read_text())


def snapshot(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
            for path in sorted(folder.rglob("*"))}


def written(path, text):
    """path holding text or bytes, or absent for None."""
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    return path


def refused(capsys, folder, *arguments):
    """main's exit code and message, every file under folder left as it was."""
    capsys.readouterr()
    before = snapshot(folder)
    code = command.main([str(argument) for argument in arguments])
    message = capsys.readouterr().err
    assert snapshot(folder) == before
    assert "Traceback" not in message
    return code, message


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def toml_text(table):
    lines = []
    for group, entries in table.items():
        lines += [f"[{group}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]
    return "\n".join(lines)


def where(field):
    return next((group, key) for group, key, name in sizing.LAYOUT if name == field)


# ---------------------------------------------------------------------------
# design/sizing.toml
# ---------------------------------------------------------------------------

def test_every_size_has_a_range():
    sizes = {field.name for field in dataclasses.fields(sizing.Sizing) if isinstance(field.default, float)}
    assert sizes == set(sizing.RANGES)


def test_the_first_sizes_lie_within_the_ranges(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing.dump(sizing.Sizing(), "test"))
    assert sizing.load(path) == sizing.Sizing()


@pytest.mark.parametrize("group, key, value, shown", [
    ("unit_nmos", "w_um", float("nan"), "is not a finite number"),
    ("unit_nmos", "w_um", float("inf"), "is not a finite number"),
    ("unit_nmos", "w_um", float("-inf"), "is not a finite number"),
    ("unit_nmos", "w_um", 1e300, "outside 0.15 to 10 um"),
    ("unit_nmos", "w_um", 0.001, "outside 0.15 to 10 um"),
    ("mirror_pmos", "l_um", 10.01, "outside 0.13 to 10 um"),
    ("trim", "switch_w_um", 0.3, "outside 0.35 to 10 um"),
    ("trim", "switch_l_um", 0.4, "outside 0.45 to 10 um"),
    ("resistor", "w_um", 0.4, "outside 0.5 to 1000 um"),
    ("resistor", "rhigh_l_um", 0.9, "outside 0.96 to 1000 um"),
    ("trim", "r4_unit_l_um", 0.9, "outside 0.96 to 1000 um"),
    ("compensation", "w_um", 1.0, "outside 1.14 to 1000 um"),
    ("compensation", "w_um", 150.0, "5625 um2"),
    ("startup", "buffer_l_um", "2u", "is not a number"),
])
def test_netlist_refuses_a_bad_size(capsys, tmp_path, first_values, group, key, value, shown):
    first_values[group][key] = value
    path = tmp_path / "sizing.toml"
    path.write_text(toml_text(first_values))
    code, message = refused(capsys, tmp_path, "netlist", "--sizing", path, "--output", tmp_path / "netlist")
    assert code == 2
    assert f"[{group}] {key}" in message and shown in message and str(path) in message


def limit_cases():
    for field, (_, (low, high)) in sizing.RANGES.items():
        yield field, low, True
        yield field, round(low - sizing.GRID_UM, 6), False
        yield field, high, True
        yield field, round(high + 0.01, 6), False


@pytest.mark.parametrize("field, value, inside", list(limit_cases()))
def test_size_at_each_limit(tmp_path, first_values, field, value, inside):
    group, key = where(field)
    first_values[group][key] = value

    # keep one cap_cmim plate within rule MIM.g while the other side is at its longest
    if field in ("cc_w_um", "cc_l_um") and value > 100:
        other = sizing.GRID_UM * math.floor(sizing.CMIM_AREA_UM2 / value / sizing.GRID_UM)
        first_values["compensation"]["l_um" if field == "cc_w_um" else "w_um"] = round(other, 6)
    path = tmp_path / "sizing.toml"
    path.write_text(toml_text(first_values))
    if inside:
        assert getattr(sizing.load(path), field) == value
    else:
        with pytest.raises(sizing.SizingError, match=rf"\[{group}\] {key} = "):
            sizing.load(path)


@pytest.mark.parametrize("value, inside", [(0.705, True), (0.7025, False), (0.701, False)])
def test_size_on_the_kit_grid(tmp_path, first_values, value, inside):
    first_values["unit_nmos"]["w_um"] = value
    path = tmp_path / "sizing.toml"
    path.write_text(toml_text(first_values))
    if inside:
        assert sizing.load(path).unit_w_um == value
    else:
        with pytest.raises(sizing.SizingError, match=r"\[unit_nmos\] w_um = .* grid"):
            sizing.load(path)


@pytest.mark.parametrize("group, key, value, inside", [
    ("resistor", "r1_rppd", sizing.COUNT_MOST, True),
    ("resistor", "r1_rppd", sizing.COUNT_MOST + 1, False),
    ("unit_nmos", "m1_units", 10 ** 9, False),
    ("trim", "r4_steps", [7] * 14 + [sizing.COUNT_MOST + 1], False),
])
def test_count_at_its_bound(tmp_path, first_values, group, key, value, inside):
    first_values[group][key] = value
    path = tmp_path / "sizing.toml"
    path.write_text(toml_text(first_values))
    if inside:
        sizing.load(path)
    else:
        with pytest.raises(sizing.SizingError, match=rf"\[{group}\] {key} .*over {sizing.COUNT_MOST}"):
            sizing.load(path)


@pytest.mark.parametrize("side, inside", [(75.0, True), (75.01, False)])
def test_cmim_area_limit(tmp_path, first_values, side, inside):
    first_values["compensation"].update(w_um=75.0, l_um=side)
    path = tmp_path / "sizing.toml"
    path.write_text(toml_text(first_values))
    if inside:
        sizing.load(path)
    else:
        with pytest.raises(sizing.SizingError, match="MIM.g"):
            sizing.load(path)


@pytest.mark.parametrize("text", [None, "[unit_nmos\nw_um = 0.7\n", b"\xff\xfe\x00"])
def test_netlist_refuses_a_missing_or_garbled_sizing(capsys, tmp_path, text):
    path = written(tmp_path / "sizing.toml", text)
    code, message = refused(capsys, tmp_path, "netlist", "--sizing", path, "--output", tmp_path / "netlist")
    assert code == 2 and str(path) in message


# ---------------------------------------------------------------------------
# Limits file
# ---------------------------------------------------------------------------

LIMITS = """\
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold_low"
process = "ss"
res     = "wcs"
vdd     = 0.95
temp    = -40
"""


def limits_with(tmp_path, old, new):
    assert old in LIMITS
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, shown", [
    ("vdd     = 1.2", 'vdd     = "1.2V"', "corner tt has vdd = '1.2V'"),
    ("vdd     = 1.2", "vdd     = nan", "corner tt has vdd = nan"),
    ("vdd     = 1.2", "vdd     = true", "corner tt has vdd = True"),
    ("vdd     = 1.2", "vdd     = 1.51", "outside 0 to 1.5 V"),
    ("vdd     = 1.2", "vdd     = 0", "corner tt has vdd = 0"),
    ("temp    = 27", "temp    = inf", "corner tt has temp = inf"),
    ("temp    = 27", 'temp    = "hot"', "corner tt has temp = 'hot'"),
    ("temp    = 27", "temp    = 125.01", "outside -40 to 125 C"),
    ("temp    = -40", "temp    = -40.01", "outside -40 to 125 C"),
    ("temp    = 27\n", "", "corner tt has no temp"),
    ('name    = "tt"', "name    = 3", "has name 3"),
    ('name    = "tt"', 'name    = "../tt"', "has name '../tt'"),
    ('name    = "ss_cold_low"', 'name    = "tt"', "corner tt is given twice"),
    ('process = "tt"', 'process = "typical"', "corner tt has process typical"),
    ('res     = "wcs"', 'res     = "low"', "corner ss_cold_low has res low"),
    ('res     = "wcs"', 'rse     = "wcs"', "corner ss_cold_low has unknown key rse"),
])
def test_predict_refuses_a_bad_corner(capsys, tmp_path, old, new, shown):
    path = limits_with(tmp_path, old, new)
    code, message = refused(capsys, tmp_path, "predict", "--corner", "tt", "--limits", path)
    assert code == 2
    assert shown in message and str(path) in message


@pytest.mark.parametrize("old, new", [
    ("vdd     = 1.2", "vdd     = 1.5"),
    ("vdd     = 1.2", "vdd     = 0.001"),
    ("temp    = 27", "temp    = 125"),
    ("temp    = 27", "temp    = -40.0"),
    ('res     = "wcs"', 'cap     = "wcs"'),
])
def test_corner_at_a_limit_is_read(tmp_path, old, new):
    corners = model.read_corners(limits_with(tmp_path, old, new))
    assert [corner.name for corner in corners] == ["tt", "ss_cold_low"]


@pytest.mark.parametrize("text, shown", [
    (None, "No such file"),
    ("[[corner]\nname = 1\n", "line 1"),
    (b"\xff\xfe\x00", "decode"),
    ('kind = "analog"\n', "no [[corner]]"),
    ("corner = 3\n", "corner must be an array of tables"),
    ('corner = ["tt"]\n', "corner must be an array of tables"),
])
def test_predict_refuses_a_missing_or_garbled_limits_file(capsys, tmp_path, text, shown):
    path = written(tmp_path / "limits.toml", text)
    code, message = refused(capsys, tmp_path, "predict", "--corner", "tt", "--limits", path)
    assert code == 2 and str(path) in message and shown in message


# ---------------------------------------------------------------------------
# design/devices.json
# ---------------------------------------------------------------------------

def changed(table, keys, value):
    inner = table
    for key in keys[:-1]:
        inner = inner[key]
    inner[keys[-1]] = value
    return table


@pytest.mark.parametrize("keys, value, shown", [
    (("generator",), 1, "generator"),
    (("kit",), ["ihp-sg13g2"], "kit"),
    (("temperatures_c",), "abc", "temperatures_c"),
    (("temperatures_c", 0), float("nan"), "temperatures_c[0]"),
    (("temperatures_c", 0), -300, "temperatures_c = -300"),
    (("currents_a",), {"a": 1}, "currents_a"),
    (("currents_a", 1), "2n", "currents_a[1]"),
    (("units",), "abc", "units"),
    (("units", 0, "w_um"), "abc", "units[0].w_um"),
    (("units", 0, "w_um"), 1e300, "units[0].w_um"),
    (("units", 0, "l_um"), 10.01, "units[0].l_um"),
    (("units", 0, "series"), 2.5, "units[0].series"),
    (("units", 0, "corners"), [], "units[0].corners"),
    (("units", 0, "corners", "tt", "vgs_v"), "abc", "units[0].corners.tt.vgs_v"),
    (("units", 0, "corners", "tt", "vgs_v", 0, 0), float("inf"), "units[0].corners.tt.vgs_v[0][0]"),
    (("mirror",), "abc", "mirror"),
    (("mirror", "w_um"), 0.149, "mirror.w_um"),
    (("mirror", "l_um"), None, "mirror.l_um"),
    (("mirror", "series"), "2", "mirror.series"),
    (("mirror", "currents_a"), [3], "mirror.currents_a"),
    (("mirror", "vsd_v", 2), 1e300, "mirror.vsd_v"),
    (("mirror", "corners", "ff"), 1, "mirror.corners.ff"),
    (("mirror", "corners", "ss", "ratio", 0, 0, 0), float("nan"), "mirror.corners.ss.ratio[0][0][0]"),
])
def test_predict_refuses_a_bad_device_table(capsys, tmp_path, cases, good_devices, keys, value, shown):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(changed(good_devices, keys, value)))
    code, message = refused(capsys, tmp_path, "predict", "--corner", "tt", "--devices", path,
                            "--sizing", cases / "sizing" / "first_values.toml")
    assert code == 2
    assert shown in message and str(path) in message


@pytest.mark.parametrize("keys, value, inside", [
    (("units", 0, "w_um"), 0.15, True),
    (("units", 0, "w_um"), 0.149, False),
    (("units", 0, "l_um"), 10.0, True),
    (("units", 0, "l_um"), 10.01, False),
    (("mirror", "l_um"), 0.13, True),
    (("mirror", "l_um"), 0.129, False),
    (("temperatures_c",), [-40, 125], True),
    (("temperatures_c",), [-40.01, 27], False),
    (("temperatures_c",), [-40, 125.01], False),
    (("mirror", "vsd_v"), [0.3, 0.7, 1.5], True),
    (("mirror", "vsd_v"), [0.3, 0.7, 1.51], False),
])
def test_device_table_at_a_limit(good_devices, keys, value, inside):
    devices = changed(good_devices, keys, value)
    if inside:
        characterise.check(devices, "case.json")
    else:
        with pytest.raises(characterise.CharacteriseError, match="outside"):
            characterise.check(devices, "case.json")


@pytest.mark.parametrize("text", [None, '{"generator": "x", ', b"\xff\xfe\x00"])
def test_predict_refuses_a_missing_or_garbled_device_table(capsys, tmp_path, cases, text):
    path = written(tmp_path / "devices.json", text)
    code, message = refused(capsys, tmp_path, "predict", "--corner", "tt", "--devices", path,
                            "--sizing", cases / "sizing" / "first_values.toml")
    assert code == 2 and str(path) in message


# ---------------------------------------------------------------------------
# design/trim.json
# ---------------------------------------------------------------------------
# trim-compare reads the table before it looks at the bench's runs, so an
# absent runs folder is refused only once the table has passed.

def compare(capsys, tmp_path, table):
    path = tmp_path / "trim.json"
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    code, message = refused(capsys, tmp_path, "trim-compare", "--trim", path, "--runs", tmp_path / "runs",
                            "--report", tmp_path / "trim_compare.txt")
    return code, message, path


def test_trim_compare_reads_a_good_table_first(capsys, tmp_path, good_trim):
    code, message, _ = compare(capsys, tmp_path, good_trim)
    assert code == 2 and "holds no ref bench runs" in message


@pytest.mark.parametrize("key, value, shown", [
    ("g", "abc", "g must be a list of 16"),
    ("g", [1.0] * 15, "g must be a list of 16"),
    ("g", [0.0] + [1.0 + code / 10 for code in range(15)], "g[0] = 0.0"),
    ("g", [float("nan")] + [1.0 + code / 10 for code in range(15)], "g[0] = nan"),
    ("g", [1.0 + code / 10 for code in range(15)] + [1.0], "g does not rise"),
    ("coefficients", 3, "coefficients 3"),
    ("coefficients", [0.2, "0.3", 0.2], "coefficients"),
    ("coefficients", [0.2, float("inf"), 0.2], "coefficients"),
    ("generator", 3, "generator"),
    ("r2_probes", [4, 16], "r2_probes"),
    ("r2_probes", [3, 12], "r2_probes"),
    ("probe_r4", True, "probe_r4"),
    ("drawn", -1, "drawn"),
    ("band", [8.0, float("nan")], "band"),
    ("rows", "abc", "rows"),
    ("rows", [{"die": "tt", "r2_code": 16, "r4_code": 8}], "die tt has codes (16, 8)"),
    ("rows", [{"die": "", "r2_code": 8, "r4_code": 8}], "a row without a die name"),
    ("rows", [{"die": "tt", "r2_code": 8}], "a row without a die name"),
])
def test_trim_compare_refuses_a_bad_trim_table(capsys, tmp_path, good_trim, key, value, shown):
    code, message, path = compare(capsys, tmp_path, {**good_trim, key: value})
    assert code == 2
    assert shown in message and str(path) in message


@pytest.mark.parametrize("key", ["g", "coefficients", "rows", "probe_r4"])
def test_trim_compare_refuses_a_table_without_a_key(capsys, tmp_path, good_trim, key):
    del good_trim[key]
    code, message, path = compare(capsys, tmp_path, good_trim)
    assert code == 2 and f"has no {key}" in message


@pytest.mark.parametrize("codes, inside", [((0, 15), True), ((15, 0), True), ((-1, 8), False), ((8, 16), False)])
def test_trim_row_codes_at_a_limit(tmp_path, good_trim, codes, inside):
    good_trim["rows"] = [{"die": "tt", "r2_code": codes[0], "r4_code": codes[1]}]
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(good_trim))
    if inside:
        assert trim.die_codes(trim.load(path), ["tt"]) == {"tt": codes}
    else:
        with pytest.raises(trim.TrimError, match="outside 0 to 15"):
            trim.load(path)


@pytest.mark.parametrize("text", [None, '{"generator": "x", "g": [1, 2', "[1, 2]", b"\xff\xfe\x00"])
def test_trim_compare_refuses_a_missing_or_garbled_table(capsys, tmp_path, text):
    path = written(tmp_path / "trim.json", text)
    code, message = refused(capsys, tmp_path, "trim-compare", "--trim", path, "--runs", tmp_path / "runs",
                            "--report", tmp_path / "trim_compare.txt")
    assert code == 2 and str(path) in message


# ---------------------------------------------------------------------------
# Netlists read by the trim commands
# ---------------------------------------------------------------------------

def test_trim_benchmark_refuses_a_netlist_that_is_no_text(capsys, tmp_path, root):
    path = tmp_path / "solref_vref.spice"
    path.write_bytes(b"\xff\xfe\x00")
    code, message = refused(capsys, tmp_path, "trim-benchmark", "--netlist", path, "--limits",
                            root / "signoff" / "solref.limits.toml", "--report", tmp_path / "benchmark.txt")
    assert code == 2 and str(path) in message
