# ---------------------------------------------------------------------------
# test_solve.py : design point search, budgets and the solve command
# ---------------------------------------------------------------------------

import collections
import contextlib
import dataclasses
import io
import json
import re
import math
import shutil

import numpy

import pytest

from solref import __main__ as command, characterise, model, ngspice, sizing, solve

KIT          = "ihp-sg13g2"
THERMAL_HOT  = model.thermal_voltage(125)
CHOSEN_UNIT  = (0.7, 10.0, 4)
SPAN_LIMIT   = solve.LADDER_SPAN / ((1 + 3 * solve.MISMATCH_SIGMA) ** 2 * (1 + solve.SPARE_STEP) ** 2)


@pytest.fixture(scope="module")
def mismatch():
    return model.read_mismatch("nmos")


@pytest.fixture(scope="module")
def corners(root):
    return model.read_corners(root / "signoff" / "solref.limits.toml")


@pytest.fixture(scope="module")
def design(root):
    return sizing.load(root / "design" / "sizing.toml")


def candidate(**figures):
    """A kept candidate at the chosen unit, with any figure replaced."""
    base = solve.Candidate(0.7, 4, 1, 60e-9, 0.6, 0.0, r1=2.0e6, r2=4.5e6, r4=3.75e6, tc_trimmed=60.0, tc_single=80.0,
                           level_span=1.25, supply=1.1e-6, vgs2_hot=0.16, headroom=0.2)
    return dataclasses.replace(base, **figures)


def judged(**figures):
    """A candidate with its rejection filled in, as the search leaves it."""
    found = candidate(**figures)
    found.reason = solve.rejection(found, THERMAL_HOT)
    return found


# ---------------------------------------------------------------------------
# Budgets of one candidate
# ---------------------------------------------------------------------------

def test_candidate_within_every_budget_is_kept():
    assert solve.rejection(candidate(), THERMAL_HOT) == ""


@pytest.mark.parametrize("field, value, message", [
    ("supply", solve.SUPPLY_LIMIT_A * 1.001, "supply 1502 nA"),
    ("headroom", solve.HEADROOM_MARGIN_V - 1e-4, "headroom"),
    ("vgs2_hot", 3 * THERMAL_HOT - 1e-4, "VGS2 under 3VT"),
    ("level_span", SPAN_LIMIT * 1.001, "span beyond the R4 ladder"),
])
def test_candidate_just_past_a_budget_is_rejected(field, value, message):
    reason = solve.rejection(candidate(**{field: value}), THERMAL_HOT)
    assert message in reason
    assert ";" not in reason


@pytest.mark.parametrize("field, value", [
    ("supply", solve.SUPPLY_LIMIT_A * 0.999),
    ("supply", solve.SUPPLY_LIMIT_A),
    ("headroom", solve.HEADROOM_MARGIN_V + 1e-4),
    ("vgs2_hot", 3 * THERMAL_HOT + 1e-4),
    ("level_span", SPAN_LIMIT * 0.999),
])
def test_candidate_just_inside_a_budget_is_kept(field, value):
    assert solve.rejection(candidate(**{field: value}), THERMAL_HOT) == ""


def test_span_limit_of_the_ladder():
    assert solve.required_span(SPAN_LIMIT) == pytest.approx(solve.LADDER_SPAN, rel=1e-12)
    assert solve.LADDER_SPAN == pytest.approx(1.03 ** 8 * 1.0139 ** 7)


def test_every_broken_budget_is_named():
    reason = solve.rejection(candidate(supply=2e-6, headroom=0.01, vgs2_hot=0.05, vgs2_at="ff_hot_low", level_span=2.0),
                             THERMAL_HOT)
    assert reason.split("; ") == ["supply 2000 nA", "headroom 10 mV", "VGS2 under 3VT at ff_hot_low", "span beyond the R4 ladder"]


@pytest.mark.parametrize("field", ["supply", "headroom", "vgs2_hot", "level_span"])
def test_candidate_without_a_figure_is_rejected(field):
    assert solve.rejection(candidate(**{field: math.nan}), THERMAL_HOT) != ""


# ---------------------------------------------------------------------------
# Tier and choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tc, supply, expected", [
    (100.0, 1.2e-6, 0),
    (99.9, 1.2001e-6, 1),
    (100.1, 1.0e-6, 2),
    (100.1, 1.4e-6, 2),
])
def test_tier(tc, supply, expected):
    assert solve.tier(candidate(tc_trimmed=tc, supply=supply)) == expected


def both_orders(first, second):
    return [[first, second], [second, first]]


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_least_worst_corner_tc(order):
    better, worse = judged(tc_trimmed=40.0, current_a=40e-9), judged(tc_trimmed=60.0)
    assert solve.choose(both_orders(better, worse)[order]) is better


@pytest.mark.parametrize("order", [0, 1])
def test_choice_prefers_the_lower_supply_tier(order):
    """1.1 uA at 80 ppm/C is taken over 1.3 uA at 30 ppm/C."""
    preferred, lower_tc = judged(tc_trimmed=80.0, supply=1.1e-6), judged(tc_trimmed=30.0, supply=1.3e-6, current_a=40e-9)
    assert solve.choose(both_orders(preferred, lower_tc)[order]) is preferred


@pytest.mark.parametrize("order", [0, 1])
def test_choice_prefers_the_tc_limit(order):
    within, beyond = judged(tc_trimmed=95.0, supply=1.4e-6), judged(tc_trimmed=101.0, supply=0.9e-6, current_a=40e-9)
    assert solve.choose(both_orders(within, beyond)[order]) is within


@pytest.mark.parametrize("order", [0, 1])
def test_choice_between_equal_tcs_takes_the_lower_supply(order):
    lower, higher = judged(supply=1.0e-6), judged(supply=1.1e-6, current_a=40e-9)
    assert solve.choose(both_orders(lower, higher)[order]) is lower


@pytest.mark.parametrize("order", [0, 1])
def test_choice_passes_over_a_rejected_candidate(order):
    kept, rejected = judged(tc_trimmed=60.0), judged(tc_trimmed=20.0, supply=1.6e-6, current_a=40e-9)
    assert rejected.reason
    assert solve.choose(both_orders(kept, rejected)[order]) is kept


def test_every_candidate_rejected_fails():
    rejected = [judged(supply=1.6e-6), judged(vgs2_hot=0.05, current_a=40e-9)]
    with pytest.raises(solve.SolveError, match="every one of 2 candidates was rejected"):
        solve.choose(rejected)
    with pytest.raises(solve.SolveError, match="every one of 0"):
        solve.choose([])


# ---------------------------------------------------------------------------
# Search on the real tables
# ---------------------------------------------------------------------------

def narrow(search, unit=CHOSEN_UNIT, units=1, current=60e-9, r2_share=0.6, r4_share=0.0):
    found = search.run([unit], (units,), (current,), (r2_share,), (r4_share,))
    assert len(found) == 1
    return found[0]


def test_search_figures_are_the_worst_signoff_corner(devices, resistors, mismatch, corners, design):
    found = narrow(solve.Search(devices, resistors, mismatch, corners, design))
    assert not found.reason
    signoff = {corner.name: found.corners[corner.name] for corner in corners}
    assert len(signoff) == 8 and len(found.corners) == 18
    assert found.tc_trimmed == max(record["tc"] for record in signoff.values())
    assert found.tc_trimmed_at == max(signoff, key=lambda name: signoff[name]["tc"])
    assert found.tc_single == max(record["tc_single"] for record in signoff.values())
    assert found.vgs2_hot == min(record["vgs2_hot"] for record in signoff.values())
    levels = [record["vref_27"] for record in signoff.values()]
    assert found.level_span == pytest.approx(max(levels) / min(levels), rel=1e-12)
    crossings = [record["tc"] for name, record in found.corners.items() if name not in signoff]
    assert found.tc_crossing == max(crossings)


def test_search_is_the_same_in_either_corner_order(devices, resistors, mismatch, corners, design):
    forward = narrow(solve.Search(devices, resistors, mismatch, corners, design))
    backward = narrow(solve.Search(devices, resistors, mismatch, corners[::-1], design))
    assert (forward.tc_trimmed_at, forward.vgs2_at) == (backward.tc_trimmed_at, backward.vgs2_at)
    for field in ("tc_trimmed", "tc_single", "tc_zero", "supply", "vgs2_hot", "headroom", "level_span", "r2", "r4"):
        assert getattr(forward, field) == pytest.approx(getattr(backward, field), rel=1e-12), field


def test_search_rejects_a_unit_too_small_for_the_hot_end(devices, resistors, mismatch, corners, design):
    found = narrow(solve.Search(devices, resistors, mismatch, corners, design), unit=(0.5, 10.0, 2), current=20e-9, r2_share=0.0)
    assert "VGS2 under 3VT" in found.reason
    assert found.vgs2_hot < 3 * THERMAL_HOT
    with pytest.raises(solve.SolveError, match="every one of 1 candidates was rejected"):
        solve.choose([found])


def test_search_rejects_a_current_off_the_table(devices, resistors, mismatch, corners, design):
    found = narrow(solve.Search(devices, resistors, mismatch, corners, design), current=1e-12)
    assert found.reason.startswith("diode current leaves the table")
    assert math.isnan(found.tc_trimmed)


def test_search_needs_a_typical_corner(devices, resistors, mismatch, corners, design):
    others = [corner for corner in corners if (corner.process, corner.res) != ("tt", "typ")]
    with pytest.raises(solve.SolveError, match="none at tt with typical resistors"):
        solve.Search(devices, resistors, mismatch, others, design)


def test_search_of_a_unit_missing_from_the_table_fails(devices, resistors, mismatch, corners, design):
    with pytest.raises(model.ModelError, match="no unit of W 0.6 um"):
        narrow(solve.Search(devices, resistors, mismatch, corners, design), unit=(0.6, 10.0, 4))


# ---------------------------------------------------------------------------
# Drawn network and level
# ---------------------------------------------------------------------------

def test_drawn_counts_by_hand(resistors, mismatch, design):
    """Segments of 129843.81 Ohm (rhigh), 40765 Ohm (rppd) and R4 trim units of 13272.38 Ohm at typ and 27 C."""
    solved = solve.drawn(resistors, mismatch, design, candidate())
    assert solved.segments("r1") == {"rhigh": 0, "rppd": 49}     # 2.0 MOhm / 40765

    # R2 unit 5.2% of 4.5 MOhm, 40% rhigh and 60% rppd, then the fixed part below the seven units of code 8
    assert solved.r2_unit() == {"rhigh": 1, "rppd": 3}           # 93.6 kOhm / 129843.81, 140.4 kOhm / 40765
    # 4.5 MOhm - 7 x 252138.8 = 2735028 Ohm, 40% of it in rhigh (8.43 segments), the rest of it in rppd
    assert solved.segments("r2") == {"rhigh": 8, "rppd": 42}     # (2735028 - 8 x 129843.81) / 40765 = 41.6
    assert solved.r2_code == 8

    # R4 at code 0 is 3.75 MOhm / (1.03^4 x 1.0139^4) = 3.15283 MOhm, each step its share of the code
    # below in whole units, rounded down: 3% of 3.15283 MOhm is 7.13 units, 1.39% of 3.52446 MOhm 3.69
    assert solved.r4_steps == (7, 7, 7, 7, 3, 3, 3, 3, 3, 3, 3, 8, 8, 9, 9)
    assert solved.segments("r4") == {"rhigh": 24, "rppd": 0}     # 3.75 MOhm - 40 units = 3219105 Ohm
    assert solved.r4_fixed_units == 8                             # (3219105 - 24 x 129843.81) / 13272.38 = 7.75
    assert solved.r4_code == 8
    assert model.resistance(resistors, solved, "r4", "typ", 27) == pytest.approx(3.75e6, abs=0.5 * 13272.38)
    assert (solved.unit_w_um, solved.unit_l_um, solved.unit_series, solved.m1_units) == (0.7, 10.0, 4, 1)
    assert (solved.input_parallel, solved.input_series) == (1, 4)


@pytest.mark.parametrize("figures, message", [
    ({"r1": 10e3}, "R1 rounds to no segment"),
    ({"r2": 200e3}, "R2 leaves no fixed segment"),
    ({"r4": 50e3}, "too small for its trim steps"),
])
def test_drawn_network_too_small_fails(resistors, mismatch, design, figures, message):
    with pytest.raises(solve.SolveError, match=message):
        solve.drawn(resistors, mismatch, design, candidate(**figures))


def test_switch_source_above_the_table_fails():
    with pytest.raises(solve.SolveError, match="above the 0.2 V"):
        solve.switch_ron(0.21)


@pytest.mark.parametrize("source, ohms", [(0.0, 1400.0), (0.1, 3800.0), (0.2 - 1e-12, 38000.0)])
def test_switch_ron_on_the_table_points(source, ohms):
    assert solve.switch_ron(source) == pytest.approx(ohms, rel=1e-6)


def test_switch_counts_hold_one_percent(resistors, design):
    """Each R4 switch's devices, at the table's on-resistance, stay under 1% of its segment at bcs and 125 C."""
    unit = resistors["rhigh"].segment("bcs", 125.0, 0.5, design.r4_unit_l_um)
    for step, count in zip(design.r4_steps, design.r4_switches):
        assert solve.SWITCH_RON_OHM[0][1] / count < 0.01 * step * unit


def test_r2_switch_source_by_hand(resistors, design):
    """R2's top switch, bit 3, sits above seven open units with the fixed part below, VA at 0.4 V.

    Fixed part 7 x 129843.81 + 45 x 40765 Ohm = 2743332 Ohm and the unit
    129843.81 + 3 x 40765 = 252138.8 Ohm at typ and 27 C, so the source is
    0.4 x 1764972 / 4508304 = 0.1566 V, where one device has 13.97 kOhm
    (the table's 12 kOhm at 0.15 V times 3.167 to the power 0.132), so that
    four devices keep it under a quarter of 1% of eight units at bcs and 125 C.
    """
    fixed = model.resistance(resistors, design, "r2", "typ", 27, code=15)
    unit = model.resistance(resistors, design, "r2", "typ", 27, code=14) - fixed
    assert fixed == pytest.approx(7 * 129843.81 + 45 * 40765, rel=1e-4)
    assert unit == pytest.approx(252138.8, rel=1e-4)
    assert solve.SWITCH_TOP_V * 7 * unit / (fixed + 7 * unit) == pytest.approx(0.1566, abs=2e-4)
    assert solve.switch_ron(0.1566) == pytest.approx(13972, rel=2e-3)
    unit_hot = resistors["rhigh"].segment("bcs", 125, 0.5, 40.0) + 3 * resistors["rppd"].segment("bcs", 125, 0.5, 80.0)
    assert 3 * 0.0025 * 8 * unit_hot < 13972 < 4 * 0.0025 * 8 * unit_hot
    assert solve.switch_counts(resistors, design).r2_switches[3] == 4


def test_level_sets_the_target_within_half_a_unit(devices, resistors, design):
    solved = solve.level(devices, resistors, design)
    diodes, mirror = model.Diodes(devices, "tt", solved), model.Mirror(devices, "tt", solved)
    point = model.operating_point(diodes, resistors, solved, "typ", 27, mirror, solve.LEVEL_VDD)
    unit = resistors["rhigh"].segment("typ", 27, 0.5, solved.r4_unit_l_um)
    assert point.vref == pytest.approx(solve.TARGET_V, rel=0.6 * unit / point.r4)
    assert solved.r4_rppd == 0


def test_level_keeps_the_share_of_each_type(devices, resistors, design):
    solved = solve.level(devices, resistors, design, r4_share=0.5)
    rppd = solved.r4_rppd * resistors["rppd"].segment("typ", 27, 0.5, 80.0)
    fixed = model.resistance(resistors, solved, "r4", "typ", 27) - sum(solved.r4_steps[:solved.r4_code]) * \
        resistors["rhigh"].segment("typ", 27, 0.5, solved.r4_unit_l_um)
    assert rppd / fixed == pytest.approx(0.5, abs=0.02)


def test_slope_signs_of_the_design(devices, resistors, design):
    labels, ctat, ptat = solve.slope_signs(devices, resistors, design)
    assert labels == ("R4·VGS1/R2", "R4·ΔVGS/R1")
    assert ctat < 0 < ptat


def synthetic(drift_v_per_c):
    """One unit stack whose VGS is 0.45 V at 20 nA and 27 C, 1.3·VT per e-fold of current, less the drift."""
    temperatures = sorted(set(range(-40, 126, 5)) | {27})
    currents = [0.2e-9 * 10 ** (index / 6) for index in range(25)]
    table = [[0.45 - drift_v_per_c * (celsius - 27) + 1.3 * model.thermal_voltage(celsius) * math.log(current / 20e-9)
              for current in currents] for celsius in temperatures]
    unit = {"w_um": 0.7, "l_um": 10.0, "series": 4, "corners": {"tt": {"vgs_v": table}}}
    return {"generator": "test", "kit": KIT, "temperatures_c": temperatures, "currents_a": currents, "units": [unit]}


def test_slopes_of_one_sign_stop(resistors, design):
    """A VGS1 rising by 3 mV/C turns the CTAT term, and no R2 then flattens VREF."""
    with pytest.raises(solve.SolveError, match="opposite signs"):
        solve.slope_signs(synthetic(-3e-3), resistors, dataclasses.replace(design, m1_units=1))
    labels, _, _ = solve.slope_signs(synthetic(2e-3), resistors, dataclasses.replace(design, m1_units=1))
    assert labels[0] == "R4·VGS1/R2"


# ---------------------------------------------------------------------------
# Corner reports
# ---------------------------------------------------------------------------

def report(name, tc=50.0, vgs2_hot=0.15, headroom=0.2):
    return solve.CornerReport(name, 0.5, tc, vgs2_hot, 3 * THERMAL_HOT, 0.9, 1.0e-6, headroom)


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"], ["b", "c", "a"]])
def test_worst_is_the_same_in_any_order(order):
    tcs = {"a": 40.0, "b": 12.0, "c": 95.0}
    reports = [report(name, tcs[name]) for name in order]
    assert solve.worst(reports, lambda item: item.tc_ppm).name == "c"
    assert solve.worst(reports, lambda item: -item.tc_ppm).name == "b"


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_of_equal_reports_is_the_first_name(order):
    assert solve.worst([report(name, 70.0) for name in order], lambda item: item.tc_ppm).name == "a"


def test_budgets_just_inside_pass():
    solve.check_budgets([report("a", headroom=solve.HEADROOM_MARGIN_V + 1e-4, vgs2_hot=3 * THERMAL_HOT + 1e-4)])


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("fault, message", [
    ({"headroom": solve.HEADROOM_MARGIN_V - 1e-4}, "bad: mirror headroom"),
    ({"vgs2_hot": 3 * THERMAL_HOT - 1e-4}, "bad: VGS2 at 125 C"),
])
def test_budgets_just_past_fail(order, fault, message):
    reports = [report("good"), report("bad", **fault)]
    with pytest.raises(solve.SolveError, match=message):
        solve.check_budgets(reports if order == 0 else reports[::-1])


def test_corner_report_of_the_design(devices, resistors, corners, design):
    condition = solve.conditions(corners)[0]
    found = solve.corner_report(devices, resistors, design, condition)
    assert found.name == "tt"
    assert found.three_vt_hot == pytest.approx(3 * THERMAL_HOT)
    assert found.vref_27 == pytest.approx(solve.TARGET_V, abs=0.01)


# ---------------------------------------------------------------------------
# solve command
# ---------------------------------------------------------------------------

def solve_command(capsys, *arguments):
    code = command.main(["solve", *arguments])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


@pytest.fixture
def outputs(tmp_path, cases):
    """A sizing file and a report, each holding text that a solve would replace."""
    sizing_path, report_path = tmp_path / "sizing.toml", tmp_path / "report.txt"
    shutil.copy(cases / "sizing" / "first_values.toml", sizing_path)
    report_path.write_text("an earlier report\n")
    return sizing_path, report_path


def unchanged(paths, before):
    return [path.read_bytes() for path in paths] == before


def leftovers(folder):
    return sorted(path.name for path in folder.rglob(".*.partial"))


def stale_devices(root, tmp_path, dropped):
    table = json.loads((root / "design" / "devices.json").read_text())
    table["units"] = [unit for unit in table["units"] if (unit["w_um"], unit["series"]) != dropped]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("dropped, shown", [((0.5, 2), "W 0.5 x 2"), ((0.7, 4), "W 0.7 x 4")])
def test_stale_devices_table_is_refused(root, tmp_path, capsys, outputs, dropped, shown):
    before = [path.read_bytes() for path in outputs]
    code, _, error = solve_command(capsys, "--devices", str(stale_devices(root, tmp_path, dropped)),
                                   "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 2
    assert f"holds no table for the search units {shown}" in error
    assert unchanged(outputs, before)


@pytest.mark.parametrize("old, new, message", [
    ("r4_rppd         = 0", "r4_segmnets     = 0", "unknown key r4_segmnets in \\[resistor\\]"),
    ("[startup]", "[start_up]", "unknown table \\[start_up\\]"),
    ("r2_rhigh        = 13", "r2_rhigh        = -1", "r2_rhigh = -1 must not be negative"),
])
def test_garbled_sizing_is_refused(tmp_path, capsys, cases, outputs, old, new, message):
    path = tmp_path / "garbled.toml"
    text = (cases / "sizing" / "first_values.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    before = [path.read_bytes() for path in outputs]
    code, _, error = solve_command(capsys, "--sizing", str(path), "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 2
    assert error.startswith("solref: ")
    assert re.search(message, error)
    assert unchanged(outputs, before)


def test_garbled_sizing_in_place_is_left_alone(tmp_path, capsys, cases):
    path = tmp_path / "sizing.toml"
    path.write_text((cases / "sizing" / "first_values.toml").read_text().replace("r4_rppd ", "r4_segmnets ", 1))
    before = path.read_bytes()
    code, _, error = solve_command(capsys, "--sizing", str(path), "--output", str(path), "--report", str(tmp_path / "report.txt"))
    assert code == 2 and "r4_segmnets" in error
    assert path.read_bytes() == before
    assert not (tmp_path / "report.txt").exists()


def test_wrong_kit_is_refused(capsys, outputs):
    before = [path.read_bytes() for path in outputs]
    code, _, error = solve_command(capsys, "--kit", "nokit", "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 2
    assert "not 'nokit'" in error
    assert unchanged(outputs, before)


def test_kit_missing_from_the_pdk_is_refused(root, tmp_path, capsys, outputs):
    table = json.loads((root / "design" / "devices.json").read_text())
    table["kit"] = "nokit"
    devices_path = tmp_path / "devices.json"
    devices_path.write_text(json.dumps(table))
    before = [path.read_bytes() for path in outputs]
    code, _, error = solve_command(capsys, "--kit", "nokit", "--devices", str(devices_path),
                                   "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 2
    assert "kit nokit not found" in error
    assert unchanged(outputs, before)


def test_missing_devices_table_is_refused(tmp_path, capsys, outputs):
    before = [path.read_bytes() for path in outputs]
    code, _, error = solve_command(capsys, "--devices", str(tmp_path / "absent.json"),
                                   "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 2 and "no such file" in error
    assert unchanged(outputs, before)


class NarrowSearch(solve.Search):
    """The chosen unit at 60 nA alone, so that a command reaches its writes in a few seconds."""

    def run(self, geometries, *grid):
        assert CHOSEN_UNIT in geometries
        return super().run([CHOSEN_UNIT], (1,), (60e-9,), (0.6,), (0.0,))


@pytest.fixture
def narrow_search(monkeypatch):
    monkeypatch.setattr(solve, "Search", NarrowSearch)


def test_narrow_command_writes_both(capsys, outputs, narrow_search):
    code, printed, error = solve_command(capsys, "--sizing", str(outputs[0]), "--output", str(outputs[0]), "--report", str(outputs[1]))
    assert code == 0, error
    assert f"wrote {outputs[0]} and {outputs[1]}" in printed
    assert "[resistor] r1_rppd 96 -> 50" in printed
    assert sizing.load(outputs[0]).r1_rppd == 50
    assert "Chosen point" in outputs[1].read_text()
    assert leftovers(outputs[0].parent) == []


def test_report_into_a_missing_folder_changes_nothing(tmp_path, capsys, outputs, narrow_search):
    before = outputs[0].read_bytes()
    code, _, error = solve_command(capsys, "--output", str(outputs[0]), "--report", str(tmp_path / "absent" / "report.txt"))
    assert code == 2
    assert "can't be written" in error and "nothing was changed" in error
    assert outputs[0].read_bytes() == before
    assert leftovers(tmp_path) == []


def test_sizing_into_a_missing_folder_changes_nothing(tmp_path, capsys, outputs, narrow_search):
    before = outputs[1].read_bytes()
    code, _, error = solve_command(capsys, "--output", str(tmp_path / "absent" / "sizing.toml"), "--report", str(outputs[1]))
    assert code == 2
    assert "can't be written" in error
    assert outputs[1].read_bytes() == before
    assert leftovers(tmp_path) == []


# ---------------------------------------------------------------------------
# Chosen point on the real tables
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def full_solve(root, tmp_path_factory):
    """One full solve command, with the chosen candidate kept from its own choice."""
    folder = tmp_path_factory.mktemp("solve")
    sizing_path, report_path = folder / "sizing.toml", folder / "report.txt"
    design_files = [root / "design" / "sizing.toml", root / "design" / "solve_report.txt"]
    before = [path.read_bytes() for path in design_files]
    chosen = []
    choose = solve.choose

    def keep(candidates):
        chosen.append(choose(candidates))
        return chosen[-1]

    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setattr(solve, "choose", keep)
        code = command.main(["solve", "--output", str(sizing_path), "--report", str(report_path)])
    assert [path.read_bytes() for path in design_files] == before
    return {"code": code, "chosen": chosen, "sizing": sizing_path, "report": report_path, "printed": printed.getvalue()}


def test_full_solve_succeeds(full_solve):
    assert full_solve["code"] == 0
    assert len(full_solve["chosen"]) == 1
    assert "Chosen point" in full_solve["report"].read_text()
    sizing.load(full_solve["sizing"])


def test_chosen_point_meets_every_budget(full_solve):
    chosen = full_solve["chosen"][0]
    assert not chosen.reason
    assert chosen.tc_trimmed <= solve.TC_LIMIT_PPM
    assert solve.required_span(chosen.level_span) <= solve.LADDER_SPAN
    assert chosen.supply <= solve.SUPPLY_LIMIT_A
    assert chosen.vgs2_hot >= 3 * THERMAL_HOT


def test_chosen_point_is_the_written_sizing(full_solve, devices, resistors, mismatch, corners):
    """The written network is the chosen candidate drawn, R2's rounding judged by the search."""
    chosen, written = full_solve["chosen"][0], sizing.load(full_solve["sizing"])
    assert (written.unit_w_um, written.unit_series, written.m1_units) == (chosen.width_um, chosen.series, chosen.units)
    search = solve.Search(devices, resistors, mismatch, corners, written)
    drawn = solve.drawn(resistors, mismatch, written, chosen, search)
    assert written.segments("r1") == drawn.segments("r1")
    assert written.segments("r2") == drawn.segments("r2")


# ---------------------------------------------------------------------------
# first-sizes command and sizing writes
# ---------------------------------------------------------------------------

def test_first_sizes_prints_what_it_overwrites(root, tmp_path, capsys, cases):
    path = tmp_path / "sizing.toml"
    shutil.copy(root / "design" / "sizing.toml", path)
    expected = sizing.changes(sizing.load(path), sizing.Sizing())
    assert expected
    assert command.main(["first-sizes", "--output", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"overwriting {path}: {len(expected)} values change"
    assert lines[1:-1] == [f"  {line}" for line in expected]
    assert lines[-1] == f"wrote {path}"
    assert path.read_text() == (cases / "sizing" / "first_values.toml").read_text()


def test_first_sizes_over_the_same_values(tmp_path, capsys, cases):
    path = tmp_path / "sizing.toml"
    shutil.copy(cases / "sizing" / "first_values.toml", path)
    assert command.main(["first-sizes", "--output", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"overwriting {path}: no value changes", f"wrote {path}"]


def test_first_sizes_over_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text("[unit_nmos\n")
    assert command.main(["first-sizes", "--output", str(path)]) == 0
    assert capsys.readouterr().out.startswith(f"overwriting {path}, which could not be read")
    assert sizing.load(path) == sizing.Sizing()


def test_first_sizes_to_a_new_file(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    assert command.main(["first-sizes", "--output", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"wrote {path}"]


def test_first_sizes_into_a_missing_folder_fails(tmp_path, capsys):
    assert command.main(["first-sizes", "--output", str(tmp_path / "absent" / "sizing.toml")]) == 2
    assert "can't be written" in capsys.readouterr().err


def test_changes_in_both_directions():
    first, second = sizing.Sizing(), dataclasses.replace(sizing.Sizing(), r1_rppd=50, m1_units=1)
    assert sizing.changes(first, second) == ["[unit_nmos] m1_units 2 -> 1", "[resistor] r1_rppd 96 -> 50"]
    assert sizing.changes(second, first) == ["[unit_nmos] m1_units 1 -> 2", "[resistor] r1_rppd 50 -> 96"]
    assert sizing.changes(first, first) == []


@pytest.mark.parametrize("missing", [0, 1])
def test_write_all_writes_every_file_or_none(tmp_path, missing):
    paths = [tmp_path / "first.txt", tmp_path / "second.txt"]
    for path in paths:
        path.write_text("old\n")
    targets = list(paths)
    targets[missing] = tmp_path / "absent" / "file.txt"
    with pytest.raises(sizing.SizingError, match="nothing was changed"):
        sizing.write_all([(path, "new\n") for path in targets])
    assert [path.read_text() for path in paths] == ["old\n", "old\n"]
    assert leftovers(tmp_path) == []
    sizing.write_all([(path, "new\n") for path in paths])
    assert [path.read_text() for path in paths] == ["new\n", "new\n"]


# ---------------------------------------------------------------------------
# Search figures against a second calculation
# ---------------------------------------------------------------------------

def test_resistor_area_by_hand(resistors, design):
    """Each type's squares of resistance, drawn in segments with 0.61 um heads at both ends, at a 0.68 um pitch."""
    found = candidate(r1=2.0e6, r2=4.0e6, r4=3.0e6, r2_share=0.5, r4_share=0.0)
    rhigh = resistors["rhigh"].segment("typ", 27, 0.5, 40.0)
    rppd = resistors["rppd"].segment("typ", 27, 0.5, 80.0)
    rhigh_ohms = 2 * 4.0e6 * 0.5 + 3.0e6
    rppd_ohms = 2.0e6 + 2 * 4.0e6 * 0.5
    hand = (rhigh_ohms / rhigh * 41.22 + rppd_ohms / rppd * 81.22) * 0.68
    assert solve.resistor_area(resistors, design, found) == pytest.approx(hand, rel=1e-9)


def test_drawn_area_counts_every_netlist_segment(root):
    """The drawn figure against the segments of netlist/solref_rnet.spice, with two dummies a row."""
    text = (root / "netlist" / "solref_rnet.spice").read_text()
    counts = collections.Counter(re.findall(r"\n\+ (?:rhigh|rppd)\n\+ w=0\.5u l=([\d.]+)u", text))
    assert counts == {"80": 230, "40": 68, "4": 89}
    hand = sum((count + 2) * 0.68 * (float(length) + 1.22) for length, count in counts.items())
    assert solve.drawn_area(sizing.load(root / "design" / "sizing.toml")) == pytest.approx(hand, rel=1e-9)


def test_drawn_area_grows_with_the_trim_units(root):
    design = sizing.load(root / "design" / "sizing.toml")
    more = dataclasses.replace(design, r2_unit_rppd=design.r2_unit_rppd + 1)
    # one more rppd segment in each of 15 units of R2A and R2B
    assert solve.drawn_area(more) - solve.drawn_area(design) == pytest.approx(30 * 0.68 * 81.22, rel=1e-9)


def reference_deck(title, netlist, lines, r2_code, r4_code):
    """solref_vref at tt, typical resistors and 1.2 V, VREF printed at 27 C and then the given control lines."""
    models = ngspice.kit_root(KIT) / ngspice.MODELS
    control = "\n".join(lines)
    return f"""* {title}
.lib "{models}/cornerMOSlv.lib" mos_tt
.lib "{models}/cornerMOShv.lib" mos_tt
.lib "{models}/cornerRES.lib" res_typ
.lib "{models}/cornerCAP.lib" cap_typ
.include "{netlist}"
vsup vdd 0 1.2
{ngspice.instance(r2_code, r4_code)}
xload ibias ibias 0 0 sg13_lv_nmos w=0.3u l=10u
.nodeset v(vref)=0.5 v(xdut.va)=0.28 v(xdut.vb)=0.28
.control
set num_threads=1
option rshunt=1e12
option temp = 27
op
echo "vref_nominal = $&v(vref)"
{control}
.endc
.end
"""


def rppd_share(resistors, design, code):
    """The rppd part of R2 at a trim code, as a share of the whole at 27 C and typical."""
    rppd = resistors["rppd"].segment("typ", 27, 0.5, 80.0) * (design.r2_rppd + design.r2_units(code) * design.r2_unit_rppd)
    return rppd / model.resistance(resistors, design, "r2", "typ", 27, code=code)


@pytest.mark.parametrize("code", [4, 11])
def test_search_terms_agree_with_ngspice(root, tmp_path, devices, resistors, mismatch, corners, design, code):
    """VREF at 27 C and the box TC of the drawn network at tt, with R2 at a trim code other than the nominal one."""
    search = solve.Search(devices, resistors, mismatch, corners, design)
    condition = search.typical
    r1, r4 = (model.resistance(resistors, design, name, "typ", 27) for name in ("r1", "r4"))
    r2 = model.resistance(resistors, design, "r2", "typ", 27, code=code)
    pair = search.pair(condition, (design.unit_w_um, design.unit_l_um, design.unit_series), design.m1_units, r1)
    terms = search.terms(condition, pair, r1, rppd_share(resistors, design, code), 0.0)
    boxes, values = search.boxes(terms, numpy.array([r2]), r4)
    expected_vref, expected_tc = float(values[0, search.nominal]), float(boxes[0])

    deck = reference_deck(f"solref_vref at R2 code {code}", root / "netlist" / "solref_vref.spice", [
        "dc temp -40 125 5",
        "let top = vecmax(v(vref))",
        "let bottom = vecmin(v(vref))",
        'echo "vref_top = $&top"',
        'echo "vref_bottom = $&bottom"',
    ], code, design.r4_code)
    values = ngspice.run(deck, tmp_path / "run", KIT)
    simulated_vref = values["vref_nominal"][0]
    simulated_tc = (values["vref_top"][0] - values["vref_bottom"][0]) / (simulated_vref * 165) * 1e6
    print(f"code {code}: search {expected_vref:.4f} V {expected_tc:.1f} ppm/C, ngspice {simulated_vref:.4f} V {simulated_tc:.1f} ppm/C")
    assert simulated_vref == pytest.approx(expected_vref, rel=0.01)
    assert simulated_tc == pytest.approx(expected_tc, abs=10.0)


def scaled_types(text, scales):
    """The netlist with every rhigh and rppd segment multiplied by its type's scale."""
    changed = text
    for kind, scale in scales.items():
        changed, count = re.subn(rf"(?m)^(x\w+\n\+[^\n]*\n\+ {kind}\n\+[^\n]*?)\bm=1\b", rf"\g<1>m={1 / scale:.9g}", changed)
        assert count > 0, kind
    return changed


@pytest.mark.parametrize("crossing", ["rhigh_up", "rppd_up"])
def test_crossing_agrees_with_ngspice(root, tmp_path, devices, resistors, mismatch, corners, design, crossing):
    """VREF at 27 C of the drawn network at tt with rhigh and rppd moved apart, as the search computes it."""
    search = solve.Search(devices, resistors, mismatch, corners, design)
    condition = next(found for found in search.conditions if found.name == f"tt_{crossing}")
    r1, r2, r4 = (model.resistance(resistors, design, name, "typ", 27) for name in ("r1", "r2", "r4"))
    r2_share = rppd_share(resistors, design, design.r2_code)
    pair = search.pair(condition, (design.unit_w_um, design.unit_l_um, design.unit_series), design.m1_units, r1)
    _, values = search.boxes(search.terms(condition, pair, r1, r2_share, 0.0), numpy.array([r2]), r4)
    expected = float(values[0, search.nominal])

    netlist = tmp_path / "solref_vref.spice"
    netlist.write_text(scaled_types((root / "netlist" / "solref_vref.spice").read_text(), solve.CROSSING_SCALES[crossing]))
    deck = reference_deck(f"solref_vref at the {crossing} crossing", netlist, [], design.r2_code, design.r4_code)
    simulated = ngspice.run(deck, tmp_path / "run", KIT)["vref_nominal"][0]
    print(f"{crossing}: search {expected:.4f} V, ngspice {simulated:.4f} V")
    assert simulated == pytest.approx(expected, rel=0.01)
    assert abs(simulated - 0.5) > 0.08
