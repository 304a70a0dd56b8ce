# ---------------------------------------------------------------------------
# test_writes.py : output writes, ngspice check and help of the tool
# ---------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import sys

import pytest

from solref import cells, loop, model, netlist, ngspice, sizing, trim
from solref import __main__ as command

CELLS = list(cells.GENERATORS)
CROSSINGS = ["tt_rhigh_up", "tt_rppd_up"]

# netlist run in a child whose rename or staged write sleeps after each step
SLOW = """
import os, sys, time
from pathlib import Path
from solref.__main__ import main

step, sizing_path, folder = sys.argv[1:]
replace, write = os.replace, Path.write_text

def slow_replace(source, target):
    replace(source, target)
    print("renamed", flush=True)
    time.sleep(0.3)

def slow_write(path, text):
    write(path, text)
    if path.name.endswith(".partial"):
        print("staged", flush=True)
        time.sleep(0.3)

if step == "renamed":
    os.replace = slow_replace
else:
    Path.write_text = slow_write
sys.exit(main(["netlist", "--sizing", sizing_path, "--output", folder]))
"""


@pytest.fixture
def sizing_copy(root, tmp_path):
    path = tmp_path / "sizing.toml"
    shutil.copy(root / "design" / "sizing.toml", path)
    return path


def old_netlists(folder):
    folder.mkdir(exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text("old\n")


def contents(folder):
    return [(folder / f"{cell}.spice").read_text() for cell in CELLS]


def leftovers(folder):
    return sorted(path.name for path in folder.glob(".*.partial"))


# ---------------------------------------------------------------------------
# Interrupted writes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
@pytest.mark.parametrize("step", ["staged", "renamed"])
def test_signal_leaves_every_netlist_old_or_every_one_new(root, tmp_path, sizing_copy, step, number):
    folder = tmp_path / "netlist"
    old_netlists(folder)
    new = [netlist.text(cell, sizing.load(sizing_copy)) for cell in CELLS]
    child = subprocess.Popen([sys.executable, "-c", SLOW, step, str(sizing_copy), str(folder)], cwd=root,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert child.stdout.readline() == f"{step}\n"
    child.send_signal(number)
    child.communicate(timeout=30)
    assert child.returncode == -number

    # a SIGINT while staging unwinds and removes the temporaries, a SIGTERM leaves them
    if step == "staged":
        assert contents(folder) == ["old\n"] * len(CELLS)
        assert bool(leftovers(folder)) == (number == signal.SIGTERM)
    else:
        assert contents(folder) == new
        assert leftovers(folder) == []

    assert command.main(["netlist", "--sizing", str(sizing_copy), "--output", str(folder)]) == 0
    assert contents(folder) == new
    assert leftovers(folder) == []


def test_only_leftovers_of_ended_writes_are_removed(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    leftover = tmp_path / f".report.txt.{ended.pid}.partial"
    earlier = tmp_path / ".report.txt.partial"
    kept = [tmp_path / f".report.txt.{os.getppid()}.partial", tmp_path / ".notes.txt.partial",
            tmp_path / ".notes.partial", tmp_path / "report.txt.123.partial"]
    for path in [leftover, earlier, *kept]:
        path.write_text("leftover\n")
    sizing.write_all([(tmp_path / "report.txt", "new\n")])
    assert (tmp_path / "report.txt").read_text() == "new\n"
    assert not leftover.exists() and not earlier.exists()
    assert all(path.read_text() == "leftover\n" for path in kept)


# ---------------------------------------------------------------------------
# Targets that can't be written
# ---------------------------------------------------------------------------

def test_netlist_output_that_is_a_file(tmp_path, sizing_copy, capsys):
    target = tmp_path / "netlist"
    target.write_text("kept\n")
    assert command.main(["netlist", "--sizing", str(sizing_copy), "--output", str(target)]) == 2
    assert capsys.readouterr().err.startswith(f"solref: {target}: ")
    assert target.read_text() == "kept\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["netlist", "sizing.toml"]


def test_netlist_output_under_a_file(tmp_path, sizing_copy, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept\n")
    target = blocker / "netlist"
    assert command.main(["netlist", "--sizing", str(sizing_copy), "--output", str(target)]) == 2
    assert capsys.readouterr().err.startswith(f"solref: {target}: can't be created")
    assert blocker.read_text() == "kept\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker", "sizing.toml"]


def test_netlist_target_that_is_a_folder(tmp_path, sizing_copy, capsys):
    folder = tmp_path / "netlist"
    old_netlists(folder)
    (folder / "solref_vref.spice").unlink()
    (folder / "solref_vref.spice").mkdir()
    assert command.main(["netlist", "--sizing", str(sizing_copy), "--output", str(folder)]) == 2
    assert capsys.readouterr().err.startswith(f"solref: {folder / 'solref_vref.spice'}: is a folder")
    assert [(folder / f"{cell}.spice").read_text() for cell in CELLS if cell != "solref_vref"] == ["old\n"] * (len(CELLS) - 1)
    assert (folder / "solref_vref.spice").is_dir()
    assert leftovers(folder) == []


def test_first_sizes_into_a_folder(tmp_path, capsys):
    assert command.main(["first-sizes", "--output", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith(f"solref: {tmp_path}: is a folder")
    assert list(tmp_path.iterdir()) == []


def test_target_named_twice(tmp_path):
    path = tmp_path / "report.txt"
    with pytest.raises(sizing.SizingError, match="named twice"):
        sizing.write_all([(path, "first\n"), (tmp_path / "." / "report.txt", "second\n")])
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# ngspice missing from the PATH
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["offset"],
    ["trim-benchmark"],
    ["ramp", "--sizing", "{tmp}/sizing.toml"],
    ["characterise", "--output", "{tmp}/devices.json"],
    ["loop", "--sizing", "{tmp}/sizing.toml"],
    ["trim", "--sizing", "{tmp}/sizing.toml", "--output", "{tmp}/trim.json", "--bench", "{tmp}/bench.sp"],
])
def test_missing_ngspice_stops_before_any_run(tmp_path, sizing_copy, monkeypatch, capsys, arguments):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    (tmp_path / "bench.sp").write_text((command.sizing.ROOT / "benches" / "ref.sp").read_text())
    extra = ["--work", str(tmp_path / "work")] + (["--report", str(tmp_path / "report.txt")] if arguments[0] != "characterise" else [])
    assert command.main([argument.format(tmp=tmp_path) for argument in arguments] + extra) == 2
    captured = capsys.readouterr()
    assert "runs done" not in captured.out and "failed with" not in captured.out
    assert captured.err == "solref: ngspice is not on the PATH; install it or add its folder to PATH\n"


# ---------------------------------------------------------------------------
# Reused runs
# ---------------------------------------------------------------------------

def test_trim_reuse_counts_the_runs_it_read(tmp_path, sizing_copy, monkeypatch):
    found = trim.dies([], ())
    text = netlist.text("solref_vref", sizing.load(sizing_copy))
    monkeypatch.setattr(trim, "earlier", lambda folder, text: {"read": [1.0]} if folder.name == found[0].name else None)
    monkeypatch.setattr(ngspice, "run_each", lambda runs, *arguments, **keywords: [{"ran": [1.0]} for _ in runs])
    monkeypatch.setattr(trim, "measured", lambda name, values: values)
    lines = []
    assert trim.run_dies(found, text, tmp_path / "work", "ihp-sg13g2", progress=lines.append, reuse=True) == [
        {"read": [1.0]}, {"ran": [1.0]}]
    assert lines == [f"  1 of 2 dies read from earlier runs in {(tmp_path / 'work').resolve()}, 1 to run"]


def test_loop_reuse_counts_the_runs_it_read(tmp_path, monkeypatch, resistors):
    corners = [model.Corner("tt", "tt", "typ", 1.2, 27.0)]
    conditions = [(corners[0], celsius) for celsius in loop.TEMPERATURES]
    monkeypatch.setattr(ngspice, "run_many", lambda runs, *arguments, **keywords: [{} for _ in runs])
    monkeypatch.setattr(loop, "measured_row", lambda values, *arguments: values)
    arguments = (conditions, sizing.Sizing(), (1, 20.0), {"tt": (8, 8)}, resistors, loop.read_cmim(), tmp_path, "ihp-sg13g2")
    loop.sweep(*arguments)
    monkeypatch.setattr(trim, "earlier", lambda folder, text: {} if folder.name == "tt_27" else None)
    lines = []
    loop.sweep(*arguments, progress=lines.append, reuse=True)
    total = len(conditions)
    assert lines == [f"  1 of {total} runs read from earlier runs in {tmp_path / 'cc_1x20um'}, {total - 1} to run"]


# ---------------------------------------------------------------------------
# Help texts
# ---------------------------------------------------------------------------

def help_line(capsys, monkeypatch, arguments, option):
    monkeypatch.setenv("COLUMNS", "1000")
    with pytest.raises(SystemExit) as stopped:
        command.main([*arguments, "--help"])
    assert stopped.value.code == 0
    return next(line for line in capsys.readouterr().out.splitlines() if line.strip().startswith(option))


@pytest.mark.parametrize("name, crossings", [("predict", False), ("ramp", True), ("trim-benchmark", True)])
def test_corner_help_lists_the_names(capsys, monkeypatch, name, crossings):
    listed = set(re.findall(r"[\w-]+", help_line(capsys, monkeypatch, [name], "--corner")))
    names = [corner.name for corner in model.read_corners(command.LIMITS)] + (CROSSINGS if crossings else [])
    assert set(names) <= listed
    assert crossings or not set(CROSSINGS) & listed


@pytest.mark.parametrize("name", ["characterise", "solve", "predict", "loop", "ramp", "trim", "trim-benchmark", "offset"])
def test_kit_help_names_the_kit(capsys, monkeypatch, name):
    assert "ihp-sg13g2" in re.findall(r"[\w-]+", help_line(capsys, monkeypatch, [name], "--kit"))


def test_help_survives_a_broken_limits_file(tmp_path, capsys, monkeypatch):
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = 'tt'\nvdd = 'high'\n")
    monkeypatch.setattr(command, "LIMITS", broken)
    line = help_line(capsys, monkeypatch, ["trim-benchmark"], "--corner")
    assert "a signoff corner of --limits or a crossing (tt_rhigh_up, tt_rppd_up)" in line


@pytest.mark.parametrize("arguments", [["predict", "--corner", "nosuch"], ["ramp", "--corner", "nosuch"],
                                       ["trim-benchmark", "--corner", "nosuch"]])
def test_wrong_corner_lists_the_names(tmp_path, capsys, arguments):
    assert command.main([*arguments, "--report", str(tmp_path / "report.txt")] if arguments[0] != "predict" else arguments) == 2
    error = capsys.readouterr().err
    names = [corner.name for corner in model.read_corners(command.LIMITS)] + (CROSSINGS if arguments[0] != "predict" else [])
    assert "nosuch" in error
    assert set(names) <= set(re.findall(r"[\w-]+", error.split("nosuch", 1)[1]))


@pytest.mark.parametrize("bench, message", [(None, "can't be read"), ("* a bench without the procedure\n", "has no")])
def test_trim_refuses_a_bad_bench_before_any_run(tmp_path, sizing_copy, capsys, bench, message):
    if bench is not None:
        (tmp_path / "bench.sp").write_text(bench)
    arguments = ["trim", "--sizing", str(sizing_copy), "--output", str(tmp_path / "trim.json"), "--bench", str(tmp_path / "bench.sp"),
                 "--work", str(tmp_path / "work"), "--report", str(tmp_path / "report.txt")]
    assert command.main(arguments) == 2
    captured = capsys.readouterr()
    assert "runs done" not in captured.out and message in captured.err and "bench.sp" in captured.err
    assert not (tmp_path / "trim.json").exists() and not (tmp_path / "work").exists()


def test_long_command_refuses_a_report_in_a_missing_folder_before_any_run(tmp_path, capsys):
    report = tmp_path / "absent" / "report.txt"
    assert command.main(["offset", "--work", str(tmp_path / "work"), "--report", str(report)]) == 2
    captured = capsys.readouterr()
    assert "runs done" not in captured.out and "does not exist" in captured.err and str(report) in captured.err
