# ---------------------------------------------------------------------------
# test_record.py : corners and kit recorded in the design files
# ---------------------------------------------------------------------------

import hashlib
import json
import re

import pytest

from solref import __main__ as command
from solref import characterise, model, record

SF_LOW = '[[corner]]\nname    = "sf_low"\nprocess = "sf"\nvdd     = 0.95\ntemp    = 27\n\n'


def limits_copy(root, tmp_path, old=None, new=""):
    text = (root / "signoff" / "solref.limits.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def digest(*folders):
    found = {}
    for folder in folders:
        for path in sorted(folder.rglob("*")):
            if path.is_file():
                found[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def refused(capsys, arguments):
    code = command.main(arguments)
    return code, capsys.readouterr().err


# ---------------------------------------------------------------------------
# Committed records
# ---------------------------------------------------------------------------

def test_committed_files_record_the_signoff_corners(root):
    corners = model.read_corners(root / "signoff" / "solref.limits.toml")
    devices = characterise.load(root / "design" / "devices.json", "ihp-sg13g2")
    record.check(root / "signoff" / "solref.limits.toml", corners, "ihp-sg13g2", devices=devices,
                 devices_path=root / "design" / "devices.json", report_path=root / "design" / "solve_report.txt")
    kit, rows = record.from_report(root / "design" / "solve_report.txt")
    assert kit == "ihp-sg13g2" and len(rows) == len(corners) == 8


# ---------------------------------------------------------------------------
# Commands refuse other corners
# ---------------------------------------------------------------------------

CHANGES = [
    (SF_LOW, "", "sf_low removed"),
    ('name    = "sf_low"\nprocess = "sf"\nvdd     = 0.95', 'name    = "sf_low"\nprocess = "sf"\nvdd     = 1.0', "sf_low changed"),
    ('name    = "sf_low"', 'name    = "sf_lower"', "sf_lower added, sf_low removed"),
]


@pytest.mark.parametrize("old, new, difference", CHANGES)
@pytest.mark.parametrize("name", ["predict", "solve", "trim", "loop"])
def test_command_refuses_limits_with_other_corners(root, tmp_path, capsys, name, old, new, difference):
    limits = limits_copy(root, tmp_path, old, new)
    outputs = tmp_path / "outputs"
    outputs.mkdir()
    arguments = {
        "predict": ["predict", "--corner", "tt"],
        "solve": ["solve", "--output", str(outputs / "sizing.toml"), "--report", str(outputs / "report.txt")],
        "trim": ["trim", "--work", str(outputs / "work"), "--output", str(outputs / "trim.json"), "--report",
                 str(outputs / "report.txt"), "--bench", str(outputs / "bench.sp")],
        "loop": ["loop", "--work", str(outputs / "work"), "--report", str(outputs / "report.txt"), "--sizing",
                 str(outputs / "sizing.toml")],
    }[name]
    (outputs / "sizing.toml").write_text((root / "design" / "sizing.toml").read_text())
    before = digest(root / "design", root / "netlist", root / "benches", outputs)
    code, message = refused(capsys, [*arguments, "--limits", str(limits)])
    assert code == 2
    assert difference in message
    rerun = "characterise" if name in ("predict", "solve", "trim") else "solve"
    assert f"run python -m solref {rerun} --limits {limits}" in message
    assert digest(root / "design", root / "netlist", root / "benches", outputs) == before


def test_devices_without_a_record_are_refused(root, tmp_path, capsys):
    devices = json.loads((root / "design" / "devices.json").read_text())
    del devices["signoff_corners"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(devices))
    code, message = refused(capsys, ["predict", "--corner", "tt", "--devices", str(path)])
    assert code == 2
    assert "records no signoff corners" in message and "run python -m solref characterise" in message


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("kit                ihp-sg13g2", "kit                nokit"), "made for kit 'nokit'"),
    (lambda text: text.replace("0.95 V  -40 C", "0.95X V  -40 C"), "garbled corner line"),
    (lambda text: re.sub(r"(?m)^(kit|corner) .*\n", "", text), "records no kit and corners"),
    (lambda text: text.replace("corner             tt ", "corner             tt \ncorner             tt ", 1), "garbled corner line"),
])
def test_solve_report_record_must_be_whole(root, tmp_path, capsys, change, message):
    path = tmp_path / "solve_report.txt"
    path.write_text(change((root / "design" / "solve_report.txt").read_text()))
    code, found = refused(capsys, ["predict", "--corner", "tt", "--solve-report", str(path)])
    assert code == 2
    assert message in found


def test_missing_solve_report_is_refused(root, tmp_path, capsys):
    code, message = refused(capsys, ["predict", "--corner", "tt", "--solve-report", str(tmp_path / "absent.txt")])
    assert code == 2 and "no such file" in message


# ---------------------------------------------------------------------------
# Records as written
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_record_does_not_depend_on_the_corner_order(root, order):
    corners = model.read_corners(root / "signoff" / "solref.limits.toml")[::order]
    assert record.as_json(corners) == record.as_json(corners[::-1])
    assert record.report_lines("ihp-sg13g2", corners) == record.report_lines("ihp-sg13g2", corners[::-1])


def test_report_lines_read_back(root, tmp_path):
    corners = model.read_corners(root / "signoff" / "solref.limits.toml")
    path = tmp_path / "report.txt"
    path.write_text("\n".join(["solve report", *record.report_lines("ihp-sg13g2", corners), ""]))
    kit, rows = record.from_report(path)
    assert kit == "ihp-sg13g2"
    assert rows == set(record.entries(corners))


@pytest.mark.parametrize("entry, message", [
    ({"name": "tt", "process": "tt", "res": "typ", "vdd": "1.2", "temp": 27}, "vdd"),
    ({"name": "tt", "process": "tt", "res": "typ", "vdd": float("nan"), "temp": 27}, "vdd"),
    ({"name": "tt", "process": "tt", "res": "typ", "vdd": 1.2}, "exactly the keys"),
    ({"name": 3, "process": "tt", "res": "typ", "vdd": 1.2, "temp": 27}, "name"),
])
def test_garbled_devices_record_fails(entry, message):
    with pytest.raises(record.RecordError, match=message):
        record.check_json([entry], "devices.json")


def test_twice_recorded_corner_fails():
    entry = {"name": "tt", "process": "tt", "res": "typ", "vdd": 1.2, "temp": 27}
    with pytest.raises(record.RecordError, match="twice"):
        record.check_json([entry, dict(entry)], "devices.json")


@pytest.mark.parametrize("celsius, fails", [(125.0, False), (125.5, True), (-40.0, False), (-40.5, True)])
def test_characterise_refuses_a_corner_off_its_temperature_grid(celsius, fails):
    corners = [model.Corner("edge", "tt", "typ", 1.2, celsius)]
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="outside the characterised"):
            characterise.covered(corners, characterise.temperatures())
    else:
        characterise.covered(corners, characterise.temperatures())
