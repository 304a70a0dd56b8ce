# ---------------------------------------------------------------------------
# test_trim.py : R2 rule, R4 search and ladder checks
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import numpy
import pytest
from conftest import StoppedBeforeNgspice

from solref import model, sizing, trim

RATIOS = numpy.array([1.0 + 0.05 * code for code in range(trim.CODES)])
LADDER = [0.45 * 1.02 ** code for code in range(trim.CODES)]


def die(name, first, second, bias, slope=0.0):
    """A die whose two probe sweeps are flat but for a linear slope at the second probe."""
    count = len(trim.temperatures())
    flat = tuple([first] * count)
    tilted = tuple(second + slope * (celsius - 27.0) for celsius in trim.temperatures())
    return trim.Measured(name, (first, second), bias, (flat, tilted), tuple(LADDER))


# ---------------------------------------------------------------------------
# R4 search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("best", [0, 7, 15])
def test_pick_r4_finds_the_closest_code(best):
    values = [0.3 + 0.01 * code for code in range(trim.CODES)]
    values[best] = 0.5001
    assert trim.pick_r4(values) == best


def test_pick_r4_takes_the_lower_of_two_equally_close_codes_in_both_orders():
    rising = [0.40 + 0.02 * code for code in range(trim.CODES)]
    rising[5], rising[6] = 0.49, 0.51
    assert trim.pick_r4(rising) == 5
    falling = list(rising)
    falling[5], falling[6] = 0.51, 0.49
    assert trim.pick_r4(falling) == 5


def test_pick_r4_with_a_code_missing_fails():
    with pytest.raises(trim.TrimError, match="needs 16 values"):
        trim.pick_r4([0.5] * 15)


# ---------------------------------------------------------------------------
# Ladder checks
# ---------------------------------------------------------------------------

def ladder_with(step, at, others=0.01):
    values = [0.45]
    for code in range(trim.CODES - 1):
        values.append(values[-1] * (1 + (step if code == at else others)))
    return values


def test_step_just_under_the_typical_limit_passes():
    assert trim.check_ladder({"tt": ladder_with(0.0138, 7)}, [6, 9], {}) == []


def test_step_just_over_the_typical_limit_fails():
    faults = trim.check_ladder({"tt": ladder_with(0.0140, 7)}, [6, 9], {})
    assert len(faults) == 1 and "used by typical samples" in faults[0]


def test_step_over_the_typical_limit_outside_the_typical_codes_passes():
    assert trim.check_ladder({"tt": ladder_with(0.0290, 12)}, [6, 9], {}) == []


def test_step_just_over_three_percent_fails_anywhere():
    faults = trim.check_ladder({"tt": ladder_with(0.0301, 13)}, [6, 9], {})
    assert len(faults) == 1 and "over 3%" in faults[0]


def test_range_one_code_short_fails_and_within_passes():
    ladder = ladder_with(0.01, 0)
    top = ladder[14] / ladder[trim.PROBE_R4]
    bottom = ladder[1] / ladder[trim.PROBE_R4]
    assert trim.check_ladder({}, [8], {"ss": (bottom, top, ladder)}) == []
    faults = trim.check_ladder({}, [8], {"ss": (bottom, top * 1.001, ladder)})
    assert len(faults) == 1 and "beyond codes 1 to 14" in faults[0]
    faults = trim.check_ladder({}, [8], {"ff": (bottom * 0.999, top, ladder)})
    assert len(faults) == 1 and "beyond codes 1 to 14" in faults[0]


def test_falling_ladder_fails():
    assert any("does not rise" in fault for fault in trim.check_ladder({"tt": LADDER[::-1]}, [8], {}))


def test_covered_sigma_by_hand():
    """Ladder of 2% steps: code 14 is 1.02^6 over the probe code, so a crossing needing twice that reaches 1.5 sigma."""
    typical = 0.5
    reach = math.log(1.02 ** 6)
    crossing = 0.5 / math.exp(2 * reach)
    assert trim.covered_sigma(crossing, typical, LADDER) == pytest.approx(1.5, rel=1e-9)
    assert trim.covered_sigma(0.5 * math.exp(reach / 2), typical, LADDER) == pytest.approx(3 * 2 * math.log(1.02 ** 7) / reach, rel=1e-9)


# ---------------------------------------------------------------------------
# Step and residual budget
# ---------------------------------------------------------------------------

def test_trimmed_spread_by_hand():
    """Two dies at the second probe code, sloped either way: after the 27 C trim they part by the slope times the span."""
    slope = 20e-6
    members = [die("a", 0.5, 0.6, 1e-7, slope=slope), die("b", 0.5, 0.6, 1e-7, slope=-slope)]
    cold, hot = trim.trimmed_spread(members, [12, 12], RATIOS)
    assert cold == pytest.approx(math.sqrt(2) * slope * 67 / 0.6, rel=1e-6)
    assert hot == pytest.approx(math.sqrt(2) * slope * 98 / 0.6, rel=1e-6)


def test_trimmed_spread_of_one_die_fails():
    with pytest.raises(trim.TrimError, match="two or more dies"):
        trim.trimmed_spread([die("a", 0.5, 0.6, 1e-7)], [12], RATIOS)


@pytest.mark.parametrize("order", [(0.010, 0.012), (0.012, 0.010)])
def test_typical_step_takes_the_largest_in_both_orders(order):
    ladder = [0.45]
    for step in [0.02, 0.02, 0.02, 0.02, 0.02, order[0], order[1], 0.02, 0.02, 0.025, 0.02, 0.02, 0.02, 0.02, 0.02]:
        ladder.append(ladder[-1] * (1 + step))
    assert trim.typical_step(ladder, [5, 7, 6]) == pytest.approx(0.012)
    assert trim.typical_step(ladder, [6]) == 0.0


@pytest.mark.parametrize("residual, faults", [(0.001999, 0), (0.002001, 2)])
def test_spread_budget_just_either_side(residual, faults):
    step = 0.012
    budget = {"step": step, "residual_cold": residual, "residual_hot": residual,
              "cold": trim.spread_budget(step, residual), "hot": trim.spread_budget(step, residual)}
    # 1.2 % over sqrt(12) is 0.3464 %, and with 0.2 % the root sum is exactly 0.4 %
    assert trim.spread_budget(step, 0.002) == pytest.approx(0.004, rel=1e-3)
    assert len(trim.spread_faults(budget)) == faults


def test_spread_budget_names_the_end_that_fails():
    budget = {"step": 0.01, "residual_cold": 0.001, "residual_hot": 0.004, "cold": trim.spread_budget(0.01, 0.001),
              "hot": trim.spread_budget(0.01, 0.004)}
    assert [fault.split(" at the ")[1].split(" ")[0] for fault in trim.spread_faults(budget)] == ["hot"]


# ---------------------------------------------------------------------------
# TC at every code from two probes
# ---------------------------------------------------------------------------

def test_split_by_hand():
    a, b = trim.split(0.30 + 0.20 * RATIOS[4], 0.30 + 0.20 * RATIOS[12], RATIOS)
    assert (float(a), float(b)) == pytest.approx((0.30, 0.20))


def test_tc_by_code_by_hand():
    """The first probe flat and the second sloped: b slopes by s/(g12 - g4) and a by minus g4 times that.

    VREF at a code then slopes by s·(g - g4)/(g12 - g4), and its box TC is
    that slope over VREF at 27 C, in ppm/C.
    """
    slope = 20e-6
    found = die("tt", 0.5, 0.5 + 0.08 * (RATIOS[12] - RATIOS[4]), 1e-7, slope=slope)
    tcs = trim.tc_by_code(found, RATIOS)
    a, b = 0.5 - 0.08 * RATIOS[4], 0.08
    assert tcs[4] == pytest.approx(0.0, abs=1e-9)
    for code in (0, 8, 15):
        hand = abs(slope * (RATIOS[code] - RATIOS[4]) / (RATIOS[12] - RATIOS[4])) / (a + b * RATIOS[code]) * 1e6
        assert tcs[code] == pytest.approx(hand, rel=1e-6)


def test_best_code_takes_the_least_tc_and_the_lower_code_on_a_tie():
    found = die("tt", 0.5, 0.6, 1e-7)
    assert trim.best_code(found, RATIOS) == 0


def test_box_tc_picks_highest_and_lowest_in_both_orders():
    assert trim.box_tc_ppm([0.50, 0.51, 0.49], 0.5) == pytest.approx(0.02 / (0.5 * 165) * 1e6)
    assert trim.box_tc_ppm([0.49, 0.51, 0.50], 0.5) == pytest.approx(0.02 / (0.5 * 165) * 1e6)


# ---------------------------------------------------------------------------
# R2 rule
# ---------------------------------------------------------------------------

def rule_dies():
    found = []
    for index in range(8):
        first = 0.40 + 0.01 * index
        second = first + 0.1 + 0.004 * index
        found.append(die(f"die_{index}", first, second, 1e-7 * (1 + 0.03 * index), slope=(index - 3) * 2e-6))
    return found


def test_rule_ignores_the_names():
    found = rule_dies()
    renamed = [dataclasses.replace(member, name=f"ff_hot_{index}") for index, member in enumerate(found[::-1])][::-1]
    coefficients = trim.fit(found, RATIOS)
    assert trim.fit(renamed, RATIOS) == pytest.approx(coefficients, rel=1e-12)
    assert [trim.rule_code(coefficients, member, RATIOS) for member in found] == \
           [trim.rule_code(coefficients, member, RATIOS) for member in renamed]


def at_position(found, where):
    """The target share at a position between codes, on the line between its two codes' shares."""
    shares = trim.shares(found, RATIOS)
    code = min(int(where), trim.CODES - 2)
    return float(shares[code] + (where - code) * (shares[code + 1] - shares[code]))


def test_position_by_hand():
    found = die("tt", 0.5, 0.6, 1e-7)
    shares = trim.shares(found, RATIOS)
    assert trim.position(float(shares[6]), shares) == pytest.approx(6.0)
    assert trim.position(float(0.75 * shares[6] + 0.25 * shares[7]), shares) == pytest.approx(6.25)
    assert trim.position(float(shares[0]) - 0.1, shares) == 0.0
    assert trim.position(float(shares[15]) + 0.1, shares) == 15.0


def test_position_on_shares_that_fall_fails():
    with pytest.raises(trim.TrimError, match="do not rise"):
        trim.position(0.3, list(reversed(range(trim.CODES))))


@pytest.mark.parametrize("where, band, expected", [
    (8.9, (8.4, 0.6), 8), (7.85, (8.4, 0.6), 8), (9.1, (8.4, 0.6), 9), (7.7, (8.4, 0.6), 8), (7.6, (8.4, 0.6), 8),
    (7.75, (8.4, 0.6), 8), (7.4, (8.4, 0.6), 7), (9.4, (8.4, 0.6), 9), (9.4, None, 9), (7.2, (8.0, 1.0), 8),
])
def test_band_keeps_the_drawn_code_near_its_centre(where, band, expected):
    found = die("tt", 0.5, 0.5 + 0.08 * (RATIOS[12] - RATIOS[4]), 1e-7)
    target = at_position(found, where)
    assert trim.rule_code([target, 0.0, 0.0], found, RATIOS, drawn=8, band=band) == expected


def test_band_edge_in_both_directions():
    found = die("tt", 0.5, 0.5 + 0.08 * (RATIOS[12] - RATIOS[4]), 1e-7)
    for where, expected in ((8.4 + 0.5999, 8), (8.4 + 0.6001, 9), (8.4 - 0.5999, 8), (8.4 - 0.6001, 8), (7.4 - 0.0001, 7)):
        assert trim.rule_code([at_position(found, where), 0.0, 0.0], found, RATIOS, drawn=8, band=(8.4, 0.6)) == expected


def ladder_die(level):
    """A die whose VREF at R2 code 8 and R4 code 8 is level, its R4 ladder rising 1% a code.

    Both probes are scaled alike, which leaves every code's R2 share, and so
    every position, as it is.
    """
    first, second = 0.5, 0.5 + 0.08 * (RATIOS[12] - RATIOS[4])
    ladder = tuple(1.01 ** (code - trim.PROBE_R4) for code in range(trim.CODES))
    base = trim.Measured("tt", (first, second), 1e-7, ((), ()), ladder)
    scale = level / trim.vref_27(base, RATIOS, 8)
    flat = tuple([first * scale] * len(trim.temperatures()))
    return trim.Measured("tt", (first * scale, second * scale), 1e-7, (flat, tuple([second * scale] * len(flat))), ladder)


@pytest.mark.parametrize("level, where, expected", [
    (0.40, 8.7, 9),   # R4 ends on code 15 and the nearest code raises VREF
    (0.40, 7.45, 8),  # R4 ends on code 15 and the nearest code would lower it
    (0.60, 7.45, 7),  # R4 ends on code 0 and the nearest code lowers VREF
    (0.60, 8.7, 8),   # R4 ends on code 0 and the nearest code would raise it
    (0.48, 8.7, 8),   # R4 ends inside the ladder
])
def test_fallback_only_towards_the_target(level, where, expected):
    found = ladder_die(level)
    target = at_position(found, where)
    assert trim.rule_code([target, 0.0, 0.0], found, RATIOS, drawn=8, band=(8.2, 0.8)) == expected


def test_band_without_enough_samples_fails():
    found = die("tt", 0.5, 0.6, 1e-7)
    with pytest.raises(trim.TrimError, match="three or more typical samples"):
        trim.fit_band([0.3, 0.0, 0.0], [found, found], RATIOS)


def test_band_fitted_on_dies_by_hand():
    """Dies told apart by their bias current alone, at positions 8.0, 8.5 and 9.5 under one set of coefficients."""
    found = die("tt", 0.5, 0.6, 1e-7)
    base = at_position(found, 8.0)
    members = []
    for where in (8.0, 8.5, 9.5):
        # the target is c0 + c1 ln(I / 100 nA), with c0 the share at position 8 and c1 = 1
        bias = 1e-7 * math.exp(at_position(found, where) - base)
        members.append(trim.Measured(f"tt_seed_{where}", found.probes, bias, found.sweeps, found.ladder))
    centre, width = trim.fit_band([base, 1.0, 0.0], members, RATIOS)
    assert centre == pytest.approx(26.0 / 3)
    assert width == pytest.approx(trim.BAND_SIGMAS * math.sqrt(((8 - 26 / 3) ** 2 + (8.5 - 26 / 3) ** 2 + (9.5 - 26 / 3) ** 2) / 2))


def test_rule_with_too_few_dies_fails():
    with pytest.raises(trim.TrimError, match="at least three dies"):
        trim.fit(rule_dies()[:2], RATIOS)


# Listed miss: the linear target share does not bring every die it was fitted
# on to within one code of its best code (die_0 gets code 3 against 0).
@pytest.mark.xfail(strict=True, reason="listed miss: the rule's linear target share misses some fitted dies' best codes by more than one")
def test_rule_reproduces_a_target_share_it_was_fitted_on():
    """The rule, on the dies it was fitted on, lands within one code of each die's best code."""
    found = rule_dies()
    coefficients = trim.fit(found, RATIOS)
    for member in found:
        assert trim.rule_code(coefficients, member, RATIOS) == pytest.approx(trim.best_code(member, RATIOS), abs=1)


# ---------------------------------------------------------------------------
# Run output and records
# ---------------------------------------------------------------------------

def printed(count=None, ladder=16):
    points = len(trim.temperatures()) if count is None else count
    return {"probe": [0.45, 0.55], "bias": [-1e-7, -1.1e-7], "points": [len(trim.temperatures())] * 2,
            "sweep": [0.5] * (2 * points), "ladder": [0.5] * ladder}


def test_measured_reads_a_whole_run():
    found = trim.measured("tt", printed())
    assert found.bias_a == pytest.approx(1.1e-7)
    assert len(found.sweeps[1]) == len(trim.temperatures())


@pytest.mark.parametrize("values, message", [
    ({key: value for key, value in printed().items() if key != "bias"}, "printed no bias"),
    (printed(count=len(trim.temperatures()) - 1), "lacks points"),
    (printed(ladder=15), "15 R4 ladder values"),
    ({**printed(), "probe": [0.45, float("nan")]}, "not a positive number"),
])
def test_measured_refuses_a_broken_run(values, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.measured("tt", values)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="can't be read"):
        trim.load(tmp_path / "trim.json")


def test_garbled_trim_table_fails(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text('{"generator": "python -m solref trim", "coefficients": [1, 2')
    with pytest.raises(trim.TrimError, match="not JSON"):
        trim.load(path)
    whole = {"generator": "x", "r2_probes": [4, 12], "probe_r4": 8, "coefficients": [1, 2, 3], "g": [1] * 16, "drawn": 8, "band": [8.4, 0.9]}
    path.write_text(json.dumps({**whole, "coefficients": [1, 2]}))
    with pytest.raises(trim.TrimError, match="3 coefficients"):
        trim.load(path)
    for key, value, message in (("drawn", 16, "not a code"), ("drawn", True, "not a code"), ("band", 1, "not a centre"),
                                ("band", [8.4], "not a centre"), ("band", [8.4, -0.1], "not a centre"),
                                ("band", [16.0, 0.5], "not a centre"), ("band", [8.4, "wide"], "not a centre")):
        path.write_text(json.dumps({**whole, key: value}))
        with pytest.raises(trim.TrimError, match=message):
            trim.load(path)
    path.write_text(json.dumps({key: value for key, value in whole.items() if key != "band"}))
    with pytest.raises(trim.TrimError, match="has no band"):
        trim.load(path)
    path.write_text(json.dumps({"generator": "x"}))
    with pytest.raises(trim.TrimError, match="has no r2_probes"):
        trim.load(path)


def test_scaling_a_netlist_without_the_type_fails():
    with pytest.raises(trim.TrimError, match="no rppd segment"):
        trim.scaled("xr1\n+ a b 0\n+ rhigh\n+ w=0.5u l=40u m=1\n", {"rppd": 1.07})


# ---------------------------------------------------------------------------
# Two probe codes against direct sweeps (ngspice)
# ---------------------------------------------------------------------------

def test_tc_from_two_probes_agrees_with_direct_sweeps(root, tmp_path, resistors, monkeypatch):
    """Box TC and VREF at 27 C of R2 codes 0 and 8, from the probes at 4 and 12 and from sweeps at 0 and 8 themselves."""
    text = (root / "netlist" / "solref_vref.spice").read_text()
    typical = trim.Die("tt", "tt", "typ", 1.2)
    ratios = trim.conductance_ratios(resistors, sizing.load())
    probed = trim.run_dies([typical], text, tmp_path / "probes", "ihp-sg13g2")[0]
    monkeypatch.setattr(trim, "R2_PROBES", (0, 8))
    direct = trim.run_dies([typical], text, tmp_path / "direct", "ihp-sg13g2")[0]
    monkeypatch.undo()
    tcs = trim.tc_by_code(probed, ratios)
    found = []
    for index, code in enumerate((0, 8)):
        simulated = trim.box_tc_ppm(direct.sweeps[index], direct.probes[index])
        print(f"code {code}: from the probes {tcs[code]:.1f} ppm/C {trim.vref_27(probed, ratios, code):.5f} V, "
              f"direct {simulated:.1f} ppm/C {direct.probes[index]:.5f} V")
        found.append((trim.vref_27(probed, ratios, code), direct.probes[index], tcs[code], simulated))
    for from_probes, simulated, tc_from_probes, tc_simulated in found:
        assert from_probes == pytest.approx(simulated, rel=2e-3)
        assert tc_from_probes == pytest.approx(tc_simulated, rel=0.05, abs=5.0)


# ---------------------------------------------------------------------------
# Bench codes against the tool's
# ---------------------------------------------------------------------------

def bench_run(folder, name, seed, log):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run\n" + (f".option seed={seed}\n" if seed else "") + ".end\n")
    (run / "run.log").write_text(log)


def test_bench_codes_match_by_seed_and_corner(tmp_path):
    bench_run(tmp_path, "tt_sample_7", 7, "r2_code = 8\nr4_code = 9\n")
    bench_run(tmp_path, "ss_cold_low", 1, "vref_v = 0.5\nr2_code = 3\nr4_code = 2\n")
    found = trim.bench_codes(tmp_path)
    assert found == {"tt_sample_7": (8, 9), "ss_cold_low": (3, 2)}
    table = {"rows": [{"die": "tt_sample_7", "r2_code": 8, "r4_code": 9}, {"die": "ss_cold_low", "r2_code": 3, "r4_code": 1}]}
    text = trim.compare_text(table, found)
    assert "1 of 2 dies have the same codes." in text
    assert "differs" in next(line for line in text.splitlines() if line.startswith("ss_cold_low"))


def test_bench_sample_with_another_seed_fails(tmp_path):
    bench_run(tmp_path, "tt_sample_7", 8, "r2_code = 8\nr4_code = 9\n")
    with pytest.raises(trim.TrimError, match="seed is not the sample's number"):
        trim.bench_codes(tmp_path)


def test_bench_run_without_codes_fails(tmp_path):
    bench_run(tmp_path, "tt", 0, "vref_v = 0.5\nr2_code = 8\n")
    with pytest.raises(trim.TrimError, match="no r2_code and r4_code"):
        trim.bench_codes(tmp_path)


def test_bench_folder_without_runs_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="holds no ref bench runs"):
        trim.bench_codes(tmp_path / "absent")


def test_rule_block_replaces_only_the_marked_lines():
    table = {"r2_probes": [4, 12], "probe_r4": 8, "coefficients": [0.5, 0.01, -0.02], "g": [1.0] * 16, "drawn": 8, "band": (8.4, 0.9)}
    text = "* head\n* begin trim procedure\nstale line\n* end trim procedure\n* tail\n"
    found = trim.with_rule(text, table)
    assert found.startswith("* head\n* begin trim procedure\n") and found.endswith("* end trim procedure\n* tail\n")
    assert "stale line" not in found and "set rule_c2 = -0.02" in found and "set rule_probe_r4 = 8" in found
    assert "set rule_drawn = 8" in found and "set rule_centre = 8.4" in found and "set rule_width = 0.9" in found
    with pytest.raises(trim.TrimError, match="has no"):
        trim.with_rule("* head\n", table)


@pytest.mark.parametrize("name", trim.BENCHES)
def test_every_bench_carries_the_procedure_of_the_committed_table(root, name):
    """A bench whose procedure differs from the one that design/trim.json gives would trim with another rule."""
    text = (root / "benches" / name).read_text()
    assert trim.with_rule(text, trim.load(root / "design" / "trim.json"), name) == text


def test_earlier_run_is_read_only_for_the_same_deck(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck a\n.end\n")
    (tmp_path / "ngspice.out").write_text("probe = 0.45\n")
    assert trim.earlier(tmp_path, "* deck a\n.end\n") == {"probe": [0.45]}
    assert trim.earlier(tmp_path, "* deck b\n.end\n") is None
    (tmp_path / "ngspice.out").write_text("Error: op failed\n")
    assert trim.earlier(tmp_path, "* deck a\n.end\n") is None
    assert trim.earlier(tmp_path / "absent", "* deck a\n.end\n") is None


# ---------------------------------------------------------------------------
# Switch report (ngspice)
# ---------------------------------------------------------------------------

def test_switch_report_against_separate_runs(tmp_path):
    """One device gave 1355.4 Ohm at ss, -40 C and 1569 Ohm at ss, 125 C with a 0.95 V gate in dc sweeps of
    its gate, and 142.0 pA at ff, 125 C with 50 mV across it in a dc sweep of its drain, all separate ngspice
    runs. The report takes the weaker of -40 and 125 C."""
    found = [trim.Switch("one", 1, 1e6, 0.0, 0.05, 1e-6), trim.Switch("nine", 9, 1e6, 0.0, 0.05, 1e-6)]
    rows, faults = trim.switch_report(found, sizing.Sizing(), "ihp-sg13g2", tmp_path)
    assert faults == []
    assert rows[0]["ron_ohm"] == pytest.approx(1569, rel=0.01)
    assert rows[1]["ron_ohm"] == pytest.approx(1569 / 9, rel=0.01)
    assert rows[0]["leakage_a"] == pytest.approx(142.0e-12, rel=0.02)
    assert rows[1]["leakage_a"] == pytest.approx(9 * 142.0e-12, rel=0.02)


def test_switch_just_past_its_limits_fails(tmp_path):
    """A segment whose 1% is just under the device's on-resistance, and a branch whose 1% is just under its leakage."""
    found = [trim.Switch("short", 1, 100 * 1569 * 0.99, 0.0, 0.05, 100 * 142.0e-12 * 1.02),
             trim.Switch("leaky", 1, 100 * 1569 * 1.01, 0.0, 0.05, 100 * 142.0e-12 * 0.98)]
    _, faults = trim.switch_report(found, sizing.Sizing(), "ihp-sg13g2", tmp_path)
    assert len(faults) == 2
    assert faults[0].startswith("short: on-resistance") and faults[1].startswith("leaky: leakage")


def test_vref_of_the_zero_current_state_is_refused():
    with pytest.raises(trim.TrimError, match="zero-current state"):
        trim.measured("tt", {**printed(), "probe": [0.45, 0.05]})


# This was a listed miss while the rule gave tt_seed_1008 code 7 at about
# 158 ppm/C. Its samples changed with the device order of the netlist, and
# it now takes code 8 at 95.7 ppm/C, against 26.1 ppm/C at its best code, 10.
def test_rule_keeps_every_die_within_the_tc_row(root):
    table = trim.load(root / "design" / "trim.json")
    worst = max(table["rows"], key=lambda row: row["tc_ppm"])
    assert worst["tc_ppm"] <= 100, f"{worst['die']}: {worst['tc_ppm']:.1f} ppm/C at R2 code {worst['r2_code']}"


def test_relative_run_folder_gives_absolute_netlist_paths(root, tmp_path, monkeypatch, included):
    """ngspice reads each deck from its own folder, so a relative run folder must not reach the decks."""
    monkeypatch.chdir(tmp_path)
    with pytest.raises(StoppedBeforeNgspice):
        trim.run_dies(trim.dies([], ()), (root / "netlist" / "solref_vref.spice").read_text(), "runs", "ihp-sg13g2")
    assert len(included) == len(trim.CROSSING_SCALES)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in included)
