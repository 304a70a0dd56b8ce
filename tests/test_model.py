# ---------------------------------------------------------------------------
# test_model.py : equation, solver and prediction of the sizing tool
# ---------------------------------------------------------------------------

import dataclasses
import math

import pytest

from solref import model, sizing, solve

K = model.BOLTZMANN_OVER_Q
SLOPE_FACTOR = 1.3
REFERENCE_A = 20e-9
TEMPERATURES = sorted(set(range(-40, 130, 5)) | {27})
CURRENTS = [REFERENCE_A / 5 * 25 ** (index / 16) for index in range(17)]
FLAT = model.Rhigh({"typ": 1250.0, "bcs": 1250.0, "wcs": 1250.0}, 0.0, 0.0, 0.0, 0.0)
SIZES = dataclasses.replace(sizing.Sizing(), resistor_w_um=0.5, segment_l_um=40.0, r1_segments=40, r2_segments=50, r4_segments=80)


# Synthetic diodes

def synthetic(drift_v_per_c):
    """VGS1 = 0.45 V - drift·(T - 27) + n·VT·ln(I/20 nA), and the 8x unit n·VT·ln 8 lower."""
    def vgs1(celsius, current):
        return 0.45 - drift_v_per_c * (celsius - 27) + SLOPE_FACTOR * model.thermal_voltage(celsius) * math.log(current / REFERENCE_A)

    table = {
        "vgs1_v": [[vgs1(t, i) for i in CURRENTS] for t in TEMPERATURES],
        "vgs8_v": [[vgs1(t, i) - SLOPE_FACTOR * model.thermal_voltage(t) * math.log(8) for i in CURRENTS] for t in TEMPERATURES],
        "gm_id1": [[1 / (SLOPE_FACTOR * model.thermal_voltage(t)) for _ in CURRENTS] for t in TEMPERATURES],
        "gm_id8": [[1 / (SLOPE_FACTOR * model.thermal_voltage(t)) for _ in CURRENTS] for t in TEMPERATURES],
        "n": [SLOPE_FACTOR for _ in TEMPERATURES],
        "i0_a": [1e-7 for _ in TEMPERATURES],
    }
    return {"temperatures_c": TEMPERATURES, "currents_a": CURRENTS, "corners": {"tt": table}}


def synthetic_mirror(slope_per_v, sections=("tt",)):
    """Iout/I = 1 + slope·(VSD - 0.5 V) at every temperature and current, exact under quadratic interpolation."""
    drains = [round(0.1 + 0.1 * index, 6) for index in range(13)]
    currents = [1e-9, 1e-8, 1e-7, 1e-6]
    ratio = [[[1 + slope_per_v * (vsd - 0.5) for vsd in drains] for _ in currents] for _ in TEMPERATURES]
    return {"w_um": 8.0, "l_um": 10.0, "series": 2, "currents_a": currents, "vsd_v": drains,
            "corners": {section: {"ratio": ratio} for section in sections}}


def with_mirror(devices, slope_per_v):
    return devices | {"mirror": synthetic_mirror(slope_per_v)}


def hand_ratio(drift_v_per_c, r1_ohm):
    """R2/R1 for zero slope at 42.5 C, from the derivative of the synthetic VGS1 along Id = n·VT·ln 8 / R1."""
    kelvin = model.SLOPE_C + 273.15
    current = SLOPE_FACTOR * K * kelvin * math.log(8) / r1_ohm
    vgs1_slope = -drift_v_per_c + SLOPE_FACTOR * K * (math.log(current / REFERENCE_A) + 1)
    return -vgs1_slope / (SLOPE_FACTOR * K * math.log(8))


def test_solver_meets_the_hand_ratio():
    diodes = model.Diodes(synthetic(2e-3), "tt")
    terms = solve.zero_slope(*solve.slopes(diodes, FLAT, SIZES))
    r1 = FLAT.segment("typ", 27, 0.5, 40.0) * SIZES.r1_segments
    assert r1 == pytest.approx(4e6)
    assert terms.ratio == pytest.approx(hand_ratio(2e-3, r1), rel=0.01)
    assert (terms.ctat, terms.ptat) == ("VGS1/R2", "ΔVGS/R1")


def test_diode_current_depends_on_temperature():
    diodes = model.Diodes(synthetic(2e-3), "tt")
    cold, hot = (model.diode_current(diodes, celsius, 4e6) for celsius in (-40, 125))
    assert hot / cold == pytest.approx((125 + 273.15) / (-40 + 273.15), rel=1e-3)


def test_swapped_roles_stop_with_the_sign_error():
    diodes = model.Diodes(synthetic(-3e-3), "tt")
    with pytest.raises(solve.SolveError, match="opposite signs"):
        solve.zero_slope(*solve.slopes(diodes, FLAT, SIZES))


@pytest.mark.parametrize("vgs1_slope, delta_slope", [(-1e-3, -1e-4), (1e-3, 1e-4), (0.0, 1e-4)])
def test_slopes_of_one_sign_fail(vgs1_slope, delta_slope):
    with pytest.raises(solve.SolveError, match="opposite signs"):
        solve.zero_slope(vgs1_slope, delta_slope)


def test_solved_sizes_flatten_and_set_the_level():
    diodes = model.Diodes(synthetic(2e-3), "tt")
    terms, solved = solve.solve(diodes, FLAT, SIZES)
    assert solved.r2_segments == round(terms.ratio * SIZES.r1_segments)
    point = model.operating_point(diodes, FLAT, solved, "typ", 27)
    assert point.vref == pytest.approx(solve.TARGET_V, rel=1 / solved.r4_segments)


# Interpolation and range

def test_interpolation_is_exact_on_a_log_linear_table():
    diodes = model.Diodes(synthetic(2e-3), "tt")
    current = 17.3e-9
    expected = 0.45 + SLOPE_FACTOR * model.thermal_voltage(27) * math.log(current / REFERENCE_A)
    assert diodes.vgs1(27, current) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("current", [CURRENTS[0] * 0.99, CURRENTS[-1] * 1.01, 0.0])
def test_current_outside_the_table_fails(current):
    diodes = model.Diodes(synthetic(2e-3), "tt")
    with pytest.raises(model.ModelError):
        diodes.vgs1(27, current)


def test_temperature_off_the_grid_fails():
    with pytest.raises(model.ModelError, match="not on the characterised"):
        model.Diodes(synthetic(2e-3), "tt").vgs1(26, 20e-9)


def test_unknown_mos_section_fails():
    with pytest.raises(model.ModelError, match="no MOS section"):
        model.Diodes(synthetic(2e-3), "ss")


# Mirror output ratio

MIRROR_SLOPE = 0.02


def hand_mirror(current, vdd, vgs1, r4):
    """I3/I1 from k·(1 + s·(VDD - VGS1 - 0.5)) = 1 + s·(VDD - I·k·R4 - 0.5), solved for k."""
    return (1 + MIRROR_SLOPE * (vdd - 0.5)) / (1 + MIRROR_SLOPE * (vdd - vgs1 - 0.5) + MIRROR_SLOPE * current * r4)


@pytest.mark.parametrize("r4, lower", [(8.3e6, True), (2.0e6, False)])
def test_mirror_ratio_by_hand(r4, lower):
    """VREF above VGS1 puts branch 3 at the lower VSD, so it carries less than branch 1, and the reverse below."""
    mirror = model.Mirror(with_mirror(synthetic(2e-3), MIRROR_SLOPE), "tt", SIZES)
    current, vdd, vgs1 = 60e-9, 1.2, 0.2
    ratio = model.mirror_ratio(mirror, 27, current, vdd, vgs1, r4)
    assert ratio == pytest.approx(hand_mirror(current, vdd, vgs1, r4), abs=1e-9)
    assert (ratio < 1) == lower and (current * r4 > vgs1) == lower
    assert abs(ratio - 1) > 1e-3


def test_prediction_carries_the_mirror_ratio():
    devices = with_mirror(synthetic(2e-3), MIRROR_SLOPE)
    diodes, mirror = model.Diodes(devices, "tt"), model.Mirror(devices, "tt", SIZES)
    ideal = model.operating_point(diodes, FLAT, SIZES, "typ", 27)
    point = model.operating_point(diodes, FLAT, SIZES, "typ", 27, mirror, 1.2)
    expected = hand_mirror(ideal.branch_current, 1.2, ideal.vgs1, ideal.r4)
    assert point.mirror_ratio == pytest.approx(expected, abs=1e-9)
    assert point.vref == pytest.approx(ideal.vref * expected, abs=1e-9)
    assert point.branch_current == ideal.branch_current


def test_flat_mirror_changes_nothing():
    devices = with_mirror(synthetic(2e-3), 0.0)
    diodes, mirror = model.Diodes(devices, "tt"), model.Mirror(devices, "tt", SIZES)
    assert model.operating_point(diodes, FLAT, SIZES, "typ", 27, mirror, 1.2).vref == model.operating_point(diodes, FLAT, SIZES, "typ", 27).vref


@pytest.mark.parametrize("vdd, vgs1, r4", [(1.45, 0.1, 4e6), (1.2, 0.2, 18.5e6), (0.35, 0.3, 1e6)])
def test_mirror_vsd_outside_the_table_fails(vdd, vgs1, r4):
    mirror = model.Mirror(with_mirror(synthetic(2e-3), MIRROR_SLOPE), "tt", SIZES)
    with pytest.raises(model.ModelError, match="mirror VSD .* outside the characterised 0.100 to 1.300 V"):
        model.mirror_ratio(mirror, 27, 60e-9, vdd, vgs1, r4)


@pytest.mark.parametrize("current", [0.9e-9, 1.1e-6])
def test_mirror_current_outside_the_table_fails(current):
    mirror = model.Mirror(with_mirror(synthetic(2e-3), MIRROR_SLOPE), "tt", SIZES)
    with pytest.raises(model.ModelError, match="mirror current .* outside the characterised"):
        mirror.ratio(27, current, 0.7)


def test_missing_mirror_section_fails():
    with pytest.raises(model.ModelError, match="no mirror section"):
        model.Mirror(synthetic(2e-3), "tt", SIZES)
    with pytest.raises(model.ModelError, match="no mirror table for MOS section 'ss'"):
        model.Mirror(with_mirror(synthetic(2e-3), MIRROR_SLOPE), "ss", SIZES)


def test_mirror_of_other_sizes_fails():
    with pytest.raises(model.ModelError, match="mirror stack"):
        model.Mirror(with_mirror(synthetic(2e-3), MIRROR_SLOPE), "tt", dataclasses.replace(SIZES, mirror_series=3))


def test_mirror_needs_the_supply():
    devices = with_mirror(synthetic(2e-3), MIRROR_SLOPE)
    with pytest.raises(model.ModelError, match="VDD"):
        model.operating_point(model.Diodes(devices, "tt"), FLAT, SIZES, "typ", 27, model.Mirror(devices, "tt", SIZES))


def test_solver_sets_the_level_with_the_mirror():
    """A steep synthetic mirror moves the level by more than the half segment that rounding allows."""
    devices = with_mirror(synthetic(2e-3), 0.2)
    diodes, mirror = model.Diodes(devices, "tt"), model.Mirror(devices, "tt", SIZES)
    terms, solved = solve.solve(diodes, FLAT, SIZES, mirror)
    _, ideal = solve.solve(diodes, FLAT, SIZES)
    assert terms.mirror_slope != 0 and solved.r4_segments != ideal.r4_segments
    point = model.operating_point(diodes, FLAT, solved, "typ", 27, mirror, solve.LEVEL_VDD)
    assert point.vref == pytest.approx(solve.TARGET_V, rel=0.5 / solved.r4_segments)


# Worst corner

def report(name, tc):
    return solve.CornerReport(name, 0.5, tc, 0.15, 0.137, 0.9, 6e-7, 0.2)


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"], ["b", "c", "a"]])
def test_worst_is_the_same_in_any_order(order):
    tcs = {"a": 40.0, "b": 12.0, "c": 95.0}
    reports = [report(name, tcs[name]) for name in order]
    assert solve.worst(reports, lambda item: item.tc_ppm).name == "c"
    assert solve.worst(reports, lambda item: -item.tc_ppm).name == "b"


def test_budgets_fail_just_past_the_limits():
    solve.check_budgets([report("a", 50.0)])
    over = dataclasses.replace(report("a", 50.0), supply_max=solve.SUPPLY_LIMIT_A * 1.001)
    with pytest.raises(solve.SolveError, match="supply current"):
        solve.check_budgets([report("b", 10.0), over])
    tight = dataclasses.replace(report("a", 50.0), headroom_min=solve.HEADROOM_MARGIN_V - 1e-4)
    with pytest.raises(solve.SolveError, match="headroom"):
        solve.check_budgets([tight, report("b", 10.0)])


# Kit resistor model

def test_rhigh_from_the_kit():
    rhigh = model.read_rhigh()
    assert rhigh.sheet == {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
    assert rhigh.tc1 == pytest.approx(-2300e-6)


def test_wrong_kit_fails():
    with pytest.raises(model.ModelError, match="nokit"):
        model.read_rhigh("nokit")


def test_corners_of_the_specification(root):
    corners = model.read_corners(root / "signoff" / "solref.limits.toml")
    assert [corner.name for corner in corners][:2] == ["tt", "ss_cold_low"]
    assert model.find_corner(corners, "ff_hot_high").res == "bcs"
    with pytest.raises(model.ModelError, match="no corner"):
        model.find_corner(corners, "nocorner")


def test_garbled_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(model.ModelError, match="no temp"):
        model.read_corners(path)
    path.write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(model.ModelError, match="process"):
        model.read_corners(path)
