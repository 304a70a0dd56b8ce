# ---------------------------------------------------------------------------
# test_faults.py : planted faults still apply to the project
# ---------------------------------------------------------------------------

import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "solref.toml").read_text())["fault"]


def patched_copy(tmp_path, patch):
    """A copy of the folders that the patch touches, with the patch applied."""
    text = (ROOT / patch).read_text()
    folders = {line.split()[1].split("/")[1] for line in text.splitlines() if line.startswith("+++ ")}
    for folder in folders:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True, text=True)
    return done, text


@pytest.mark.parametrize("entry", FAULTS, ids=[entry["patch"].split("/")[-1] for entry in FAULTS])
def test_fault_patch_applies_cleanly(tmp_path, entry):
    done, text = patched_copy(tmp_path, entry["patch"])
    assert text.startswith("Deliberate test bug")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def test_small_compensation_leaves_one_small_plate(tmp_path):
    done, _ = patched_copy(tmp_path, "tests/faults/small_compensation.patch")
    assert done.returncode == 0
    text = (tmp_path / "netlist" / "solref_vref.spice").read_text()
    assert text.count("+ cap_cmim") == 1
    assert "+ w=40u l=40u m=1" in text


def test_garbled_patch_fails_to_apply(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text((ROOT / "tests" / "faults" / "small_compensation.patch").read_text().replace("cap_cmim", "cap_other"))
    shutil.copytree(ROOT / "netlist", tmp_path / "netlist")
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(bad)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
