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
