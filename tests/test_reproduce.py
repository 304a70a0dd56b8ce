# ---------------------------------------------------------------------------
# test_reproduce.py : design files rebuilt on a fresh clone
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT

JOBS = str(max(1, (os.cpu_count() or 2) - 1))

# The chain of README section 9 from its first step. trim, whose ladder checks
# fail, and ramp, should its checks fail, exit with 2 after writing, with the
# faults listed in what they write.
CHAIN = [
    ["characterise", "--jobs", JOBS],
    ["solve"],
    ["netlist"],
    ["trim", "--jobs", JOBS, "--write-failing"],
    ["offset", "--jobs", JOBS],
    ["loop", "--jobs", JOBS],
    ["netlist"],
    ["ramp", "--jobs", JOBS, "--write-failing"],
]


@pytest.mark.reproduce
def test_fresh_clone_rebuilds_the_committed_design(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    environment = os.environ | {"PYTHONPATH": str(clone)}
    for arguments in CHAIN:
        done = subprocess.run([sys.executable, "-m", "solref", *arguments], cwd=clone, env=environment, capture_output=True,
                              text=True)
        written = done.returncode == 0 or (done.returncode == 2 and "written as asked" in done.stderr)
        assert written, f"{' '.join(arguments)}: exit {done.returncode}\n{done.stderr[-2000:]}"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=clone, capture_output=True, text=True,
                             check=True).stdout
    assert changed == "", f"the chain changed committed files:\n{changed}"
