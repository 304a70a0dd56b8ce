# ---------------------------------------------------------------------------
# layouts.py : layout scripts run on copies of the project
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess


def project(root, tmp_path, sizing_text):
    """A copy of the layout scripts and the sizing tool, holding the given sizing."""
    copy = tmp_path / "project"
    (copy / "design").mkdir(parents=True)
    ignore = shutil.ignore_patterns("__pycache__")
    shutil.copytree(root / "layout", copy / "layout", ignore=ignore)
    shutil.copytree(root / "solref", copy / "solref", ignore=ignore)
    (copy / "design" / "sizing.toml").write_text(sizing_text)
    return copy


def draw(copy, cell):
    """The script of one cell run by KLayout in the copy, and the path of its GDS."""
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(copy / "layout" / f"{cell}.py")], capture_output=True, text=True,
                            env=environment, timeout=600)
    return result, copy / "build" / "gds" / f"{cell}.gds"


def read(reader, gds, tmp_path, tag="DRAWN"):
    """What a reader script run by KLayout on the GDS prints as JSON after its tag."""
    script = tmp_path / "reader.py"
    script.write_text(reader)
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, GDS=str(gds)), timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith(tag + " ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr
    return json.loads(lines[0][len(tag) + 1:])
