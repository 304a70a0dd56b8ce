# ---------------------------------------------------------------------------
# test_reproduce.py : design files rebuilt on a fresh clone
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT

JOBS = str(max(1, (os.cpu_count() or 2) - 1))

# The chain of README section 9 from its first step. trim and ramp exit with 2
# after writing, because their checks fail and are listed in what they write.
CHAIN = [
    (["characterise", "--jobs", JOBS], 0),
    (["solve"], 0),
    (["netlist"], 0),
    (["trim", "--jobs", JOBS, "--write-failing"], 2),
    (["offset", "--jobs", JOBS], 0),
    (["loop", "--jobs", JOBS], 0),
    (["netlist"], 0),
    (["ramp", "--jobs", JOBS, "--write-failing"], 2),
]


@pytest.mark.reproduce
def test_fresh_clone_rebuilds_the_committed_design(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    environment = os.environ | {"PYTHONPATH": str(clone)}
    for arguments, expected in CHAIN:
        done = subprocess.run([sys.executable, "-m", "solref", *arguments], cwd=clone, env=environment, capture_output=True,
                              text=True)
        assert done.returncode == expected, f"{' '.join(arguments)}: exit {done.returncode}\n{done.stderr[-2000:]}"
        if expected == 2:
            assert "written as asked" in done.stderr, done.stderr[-2000:]
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=clone, capture_output=True, text=True,
                             check=True).stdout
    assert changed == "", f"the chain changed committed files:\n{changed}"
