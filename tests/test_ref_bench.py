# ---------------------------------------------------------------------------
# test_ref_bench.py : the ref bench's arithmetic on a stand-in of known VREF
# ---------------------------------------------------------------------------

import math

import pytest

from solref import ngspice

KIT = "ihp-sg13g2"


def bench(root, cases, tmp_path, change=None, **parameters):
    """The ref bench run on tests/cases/ref/standin.spice with the given stand-in parameters, one line changed in a copy."""
    models = ngspice.kit_root(KIT) / ngspice.MODELS
    body = (root / "benches" / "ref.sp").read_text().split("\n", 1)[1]
    if change:
        assert change[0] in body
        body = body.replace(change[0], change[1])
    overrides = "\n".join(f".param {name}={value!r}" for name, value in parameters.items())
    deck = f"""* ref bench on the stand-in
.lib "{models}/cornerMOSlv.lib" mos_tt
.include "{cases / 'ref' / 'standin.spice'}"
{overrides}
{body}"""
    values = ngspice.run(deck, tmp_path / "run", KIT)
    return {name: found[-1] for name, found in values.items()}


# ---------------------------------------------------------------------------
# vdd_min: 1% band around VREF at 1.2 V
# ---------------------------------------------------------------------------
# Below the 0.9 V knee VREF falls by droop per volt, and the 1 mV/V ripple
# adds 0.35 mV at 0.85 V, so at 0.85 V VREF is 0.05·droop + 0.00035 V low.
# droop 0.0928 leaves 4.99 mV there (inside 5 mV) and 5.92 mV at 0.84 V.

def test_vdd_min_just_inside_the_band(root, cases, tmp_path):
    assert bench(root, cases, tmp_path, curve=0.0, droop=0.0928)["vdd_min_v"] == pytest.approx(0.85)


def test_vdd_min_just_outside_the_band(root, cases, tmp_path):
    """droop 0.0932 leaves 5.01 mV at 0.85 V, so the lowest supply within 1% is 0.86 V."""
    assert bench(root, cases, tmp_path, curve=0.0, droop=0.0932)["vdd_min_v"] == pytest.approx(0.86)


@pytest.mark.parametrize("droop_tc", [4e-6, -4e-6])
def test_vdd_min_takes_the_worst_temperature_in_both_orders(root, cases, tmp_path, droop_tc):
    """droop 0.0928 moves by 4e-6 per C: past 5 mV at 0.85 V at 125 C (+) or at -40 C (-), and not at the other end."""
    assert bench(root, cases, tmp_path, curve=0.0, droop=0.0928, droop_tc=droop_tc)["vdd_min_v"] == pytest.approx(0.86)


# ---------------------------------------------------------------------------
# Worst of -40, 27 and 125 C
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ripple_tc, hot", [(1e-5, True), (-1e-5, False)])
def test_line_and_psrr_take_the_worst_temperature_in_both_orders(root, cases, tmp_path, ripple_tc, hot):
    """VREF follows the supply by 1e-3 + ripple_tc·(T - 27) V/V, which is largest at 125 C or at -40 C."""
    found = bench(root, cases, tmp_path, ripple_tc=ripple_tc)
    worst = 1e-3 + abs(ripple_tc) * (98 if hot else 67)
    assert found["line_mv_v"] == pytest.approx(worst * 1e3, rel=1e-3)
    assert found["psrr_db"] == pytest.approx(20 * math.log10(worst), abs=0.01)


@pytest.mark.parametrize("idd_tc, hot", [(1e-3, True), (-1e-3, False)])
def test_idd_takes_the_largest_current_in_both_orders(root, cases, tmp_path, idd_tc, hot):
    """1 uA times (1 + idd_tc·(T - 27)) in the stand-in and 100 nA into the bias tap."""
    found = bench(root, cases, tmp_path, idd_tc=idd_tc)
    assert found["idd_ua"] == pytest.approx(1.0 * (1 + 1e-3 * (98 if hot else 67)) + 0.1, rel=1e-4)


@pytest.mark.parametrize("tilt", [2e-5, -2e-5])
def test_tc_takes_the_highest_and_lowest_vref_in_both_orders(root, cases, tmp_path, tilt):
    """VREF = 0.5 + tilt·(T - 27) + 1e-7·(T - 27)², whose extremes lie at the two ends for either sign of tilt."""
    found = bench(root, cases, tmp_path, tilt=tilt)
    ends = [0.5 + tilt * dt + 1e-7 * dt * dt for dt in (-67, 98)]
    assert found["vref_v"] == pytest.approx(0.5, abs=1e-9)
    assert found["vref_cold_v"] == pytest.approx(ends[0], abs=1e-6)
    assert found["vref_hot_v"] == pytest.approx(ends[1], abs=1e-6)
    assert found["tc_ppm"] == pytest.approx((max(ends) - min(ends)) / (0.5 * 165) * 1e6, rel=1e-3)   # six printed digits


def test_trim_search_takes_the_lower_code_when_all_are_equal(root, cases, tmp_path):
    """The stand-in ignores its trim inputs, so every R4 code is equally close and code 0 stands."""
    assert bench(root, cases, tmp_path)["r4_code"] == 0


@pytest.mark.parametrize("change", [
    ("dc vsup 1.32 0.6 -0.01", "dc vsup 1.32 0.61 -0.01"),
    ("dc temp 27 125 1", "dc temp 27 124 1"),
    ("dc temp 27 -40 -1", "dc temp 27 -39 -1"),
])
def test_sweep_with_a_missing_point_voids_the_run(root, cases, tmp_path, change):
    """A copy of the bench whose sweep stops one point short must print an error, which voids the run."""
    with pytest.raises(ngspice.SimulationError, match="do not cover|does not hold"):
        bench(root, cases, tmp_path, change=change)


def test_zero_current_state_voids_the_run(root, cases, tmp_path):
    """A stand-in whose VREF sits at 0.1 V, as in the zero-current state, must print an error."""
    with pytest.raises(ngspice.SimulationError, match="zero-current state"):
        bench(root, cases, tmp_path, level=0.1)


# ---------------------------------------------------------------------------
# R2 rule, band and R4 search on a stand-in that follows its codes
# ---------------------------------------------------------------------------

def coded(root, cases, tmp_path, where, a):
    """The bench on tests/cases/ref/coded.spice, its bias current set so that the rule's target sits at position where."""
    from solref import trim
    table = trim.load(root / "design" / "trim.json")
    g, (c0, c1, c2) = [float(value) for value in table["g"]], table["coefficients"]
    first, second = table["r2_probes"]
    b = 0.2
    probe = a + b * g[second]
    shares = [b * value / (a + b * value) for value in g]
    code = min(int(where), trim.CODES - 2)
    share = shares[code] + (where - code) * (shares[code + 1] - shares[code])
    # the target c0 + c1 ln(I / 100 nA) + c2 ln(VREF / I / 1 MOhm) set to that share
    log_current = (share - c0 + c1 * math.log(1e-7) - c2 * math.log(probe / 1e6)) / (c1 - c2)
    models = ngspice.kit_root(KIT) / ngspice.MODELS
    body = (root / "benches" / "ref.sp").read_text().split("\n", 1)[1]
    deck = f"""* ref bench on the coded stand-in
.lib "{models}/cornerMOSlv.lib" mos_tt
.include "{cases / 'ref' / 'coded.spice'}"
.param a={a!r} b={b!r} g4={g[first]!r} g12={g[second]!r} bias={math.exp(log_current)!r}
{body}"""
    values = ngspice.run(deck, tmp_path / "run", KIT)
    return int(values["r2_code"][-1]), int(values["r4_code"][-1])


def line(table, code):
    """The stand-in's g, on the line through the table's g at the two probe codes."""
    first, second = table["r2_probes"]
    return float(table["g"][first] + (table["g"][second] - table["g"][first]) * (code - first) / (second - first))


def level_for(table, code, vref):
    """The stand-in's a for which VREF at the R2 code and R4 code 8 is vref, with b = 0.2."""
    return vref - 0.2 * line(table, code)


def closest(table, a, code):
    return min(range(16), key=lambda r4: (abs((a + 0.2 * line(table, code)) * (1 + 0.01 * (r4 - 8)) - 0.5), r4))


@pytest.fixture(scope="module")
def table(root):
    from solref import trim
    found = trim.load(root / "design" / "trim.json")
    assert found["band"][1] > 0.5
    return found


@pytest.mark.parametrize("side", [-0.99, 0.8])
def test_position_within_the_band_gives_the_drawn_code(root, cases, tmp_path, table, side):
    centre, width = table["band"]
    where = centre + side * width
    assert round(where) != table["drawn"]
    assert coded(root, cases, tmp_path, where, level_for(table, table["drawn"], 0.5)) == (table["drawn"], 8)


@pytest.mark.parametrize("side", [-1.2, 1.2])
def test_position_past_the_band_keeps_the_nearest_code(root, cases, tmp_path, table, side):
    centre, width = table["band"]
    where = centre + side * width
    r2, _ = coded(root, cases, tmp_path, where, level_for(table, table["drawn"], 0.5))
    assert r2 == round(where)


def test_search_at_the_ladder_end_falls_back_towards_the_target(root, cases, tmp_path, table):
    """At the drawn code VREF is 8% low, beyond the 7% of R4 code 15, and the nearest code lies above, so it is set."""
    centre, width = table["band"]
    where = min(centre + 0.9 * width, table["drawn"] + 0.9)
    nearest = round(where)
    assert nearest == table["drawn"] + 1
    a = level_for(table, table["drawn"], 0.46)
    expected = closest(table, a, nearest)
    assert 0 < expected < 15
    assert coded(root, cases, tmp_path, where, a) == (nearest, expected)


def test_search_at_the_ladder_end_keeps_the_drawn_code_when_the_nearest_lowers_vref(root, cases, tmp_path, table):
    """VREF is low at the drawn code and the nearest code lies below it, which would lower VREF further."""
    centre, width = table["band"]
    where = centre - 0.99 * width
    assert round(where) == table["drawn"] - 1
    a = level_for(table, table["drawn"], 0.46)
    assert coded(root, cases, tmp_path, where, a) == (table["drawn"], 15)
