# ---------------------------------------------------------------------------
# test_benchmark.py : exhaustive trim sweep and its pick
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from conftest import StoppedBeforeNgspice

from solref import benchmark, trim


def sweep(tc_of_code, level=0.45, step=0.01):
    """Sixteen R2 tables, each R4 code rising by step, the TC of an R2 code the same at every R4 code."""
    return [[(level + step * r4, tc_of_code(r2)) for r4 in range(trim.CODES)] for r2 in range(trim.CODES)]


@pytest.mark.parametrize("best", [0, 9, 15])
def test_pick_takes_the_least_tc(best):
    tables = sweep(lambda code: 10.0 if code == best else 40.0 + code)
    assert benchmark.exhaustive_pick(tables) == (best, 5)


@pytest.mark.parametrize("order", [(20.0, 20.5), (20.5, 20.0)])
def test_pick_of_two_close_tcs_in_both_orders(order):
    tables = sweep(lambda code: {6: order[0], 7: order[1]}.get(code, 50.0))
    assert benchmark.exhaustive_pick(tables)[0] == (6 if order[0] < order[1] else 7)


def test_pick_of_equal_tcs_takes_the_lower_code():
    tables = sweep(lambda code: 30.0 if code in (4, 11) else 60.0)
    assert benchmark.exhaustive_pick(tables)[0] == 4


def test_pick_reads_r4_at_the_chosen_r2():
    tables = sweep(lambda code: 10.0 if code == 3 else 50.0)
    tables[3] = [(0.40 + 0.01 * r4, 10.0) for r4 in range(trim.CODES)]
    assert benchmark.exhaustive_pick(tables) == (3, 10)


def test_missing_r2_code_fails():
    with pytest.raises(benchmark.BenchmarkError, match="15 R2 codes swept, 16 expected"):
        benchmark.exhaustive_pick(sweep(lambda code: 10.0)[:15])


def test_table_by_hand():
    values = {"nominal": [0.5] * trim.CODES, "top": [0.501] * trim.CODES, "bottom": [0.499] * trim.CODES}
    rows = benchmark.table_of(values, "deck.sp")
    assert rows[0] == (0.5, pytest.approx(0.002 / (0.5 * 165) * 1e6))


@pytest.mark.parametrize("key", ["nominal", "top", "bottom"])
def test_table_with_a_reading_missing_fails(key):
    values = {"nominal": [0.5] * trim.CODES, "top": [0.501] * trim.CODES, "bottom": [0.499] * trim.CODES}
    values[key] = values[key][:-1]
    with pytest.raises(benchmark.BenchmarkError, match="16 of each expected"):
        benchmark.table_of(values, "deck.sp")


def test_table_of_the_zero_current_state_fails():
    values = {"nominal": [0.5] * trim.CODES, "top": [0.501] * trim.CODES, "bottom": [0.499] * (trim.CODES - 1) + [0.05]}
    with pytest.raises(benchmark.BenchmarkError, match="zero-current state"):
        benchmark.table_of(values, "deck.sp")


def test_deck_sweeps_every_r4_code_at_one_r2_code(tmp_path):
    die = trim.Die("tt", "tt", "typ", 1.2)
    text = benchmark.deck(die, 9, tmp_path / "solref_vref.spice", "ihp-sg13g2")
    assert "let r2 = 9\n" in text and "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n" in text
    assert "dc temp -40 125 5\n" in text


def test_unknown_die_fails(capsys):
    from solref.__main__ import main
    assert main(["trim-benchmark", "--corner", "nokit_corner"]) == 2
    assert "no die nokit_corner" in capsys.readouterr().err


def test_relative_run_folder_gives_absolute_netlist_paths(root, tmp_path, monkeypatch, included):
    """The exhaustive decks, too, name their netlist by an absolute path."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(trim, "run_dies", lambda *arguments, **keywords: [None])
    monkeypatch.setattr(trim, "rule_code", lambda *arguments, **keywords: 8)
    monkeypatch.setattr(trim, "ladder_at", lambda *arguments, **keywords: [0.5] * trim.CODES)
    table = {"g": [1.0] * trim.CODES, "coefficients": [0.0, 0.0, 0.0], "drawn": 8, "band": (8.0, 1.0)}
    with pytest.raises(StoppedBeforeNgspice):
        benchmark.run(trim.Die("tt", "tt", "typ", 1.2), (root / "netlist" / "solref_vref.spice").read_text(), table, "runs")
    assert len(included) == trim.CODES and all(Path(path).is_absolute() and Path(path).is_file() for path in included)
