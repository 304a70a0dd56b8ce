# ---------------------------------------------------------------------------
# conftest.py : shared paths and tables of the solref tests
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from solref import characterise, model, ngspice  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def devices(root):
    return characterise.load(root / "design" / "devices.json")


@pytest.fixture(scope="session")
def resistors():
    return model.read_resistors()


@pytest.fixture(scope="session")
def stand_in_bench():
    """A bench of benches/ run on a stand-in solref_vref of tests/cases/, with one line changed in a copy."""
    def run(name, stand_in, folder, change=None, **parameters):
        models = ngspice.kit_root("ihp-sg13g2") / ngspice.MODELS
        body = (ROOT / "benches" / name).read_text().split("\n", 1)[1]
        if change:
            assert change[0] in body
            body = body.replace(change[0], change[1])
        overrides = "\n".join(f".param {key}={value!r}" for key, value in parameters.items())
        deck = f"""* {name} on a stand-in
.lib "{models}/cornerMOSlv.lib" mos_tt
.include "{ROOT / 'tests' / 'cases' / stand_in}"
{overrides}
{body}"""
        values = ngspice.run(deck, folder, "ihp-sg13g2")
        return {key: found[-1] for key, found in values.items()}
    return run


class StoppedBeforeNgspice(Exception):
    pass


@pytest.fixture
def included(monkeypatch):
    """The netlists that the decks of the next ngspice batch include, that batch stopped before it runs."""
    seen = []

    def stop(jobs, *arguments, **keywords):
        seen.extend(re.search(r'(?m)^\.include "([^"]+)"', deck)[1] for deck, _ in jobs)
        raise StoppedBeforeNgspice

    monkeypatch.setattr(ngspice, "run_each", stop)
    return seen
