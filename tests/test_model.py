# ---------------------------------------------------------------------------
# test_model.py : resistor, diode and core equation model
# ---------------------------------------------------------------------------

import dataclasses
import math
import shutil

import pytest

from solref import characterise, model, ngspice, sizing

KIT            = "ihp-sg13g2"
SLOPE_FACTOR   = 1.3
REFERENCE_A    = 20e-9
TEMPERATURES   = sorted(set(range(-40, 126, 5)) | {27})
CURRENTS       = [0.2e-9 * 10 ** (index / 6) for index in range(25)]
MIRROR_SLOPE   = 0.02

# The flat network has no temperature coefficient and no end resistance, so
# each rhigh segment is 80 kOhm and each rppd segment 40 kOhm at every corner.
FLAT = {
    "rhigh": model.Resistor("rhigh", {"typ": 1000.0, "bcs": 1000.0, "wcs": 1000.0}, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
    "rppd":  model.Resistor("rppd", {"typ": 250.0, "bcs": 250.0, "wcs": 250.0}, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
}
SIZES = dataclasses.replace(sizing.Sizing(), unit_w_um=0.7, unit_l_um=10.0, unit_series=4, m1_units=1,
                            resistor_w_um=0.5, rhigh_l_um=40.0, rppd_l_um=80.0,
                            r1_rhigh=0, r1_rppd=100, r2_rhigh=10, r2_rppd=100, r4_rhigh=50, r4_rppd=0,
                            r2_code=15, r4_code=0, r4_fixed_units=0)


# ---------------------------------------------------------------------------
# Synthetic tables
# ---------------------------------------------------------------------------

def unit_vgs(drift_v_per_c, celsius, current):
    """0.45 V at 20 nA and 27 C, n·VT per e-fold of current, and a linear drift."""
    return (0.45 - drift_v_per_c * (celsius - 27)
            + SLOPE_FACTOR * model.thermal_voltage(celsius) * math.log(current / REFERENCE_A))


def synthetic(drift_v_per_c=2e-3, sections=("tt",)):
    table = [[unit_vgs(drift_v_per_c, celsius, current) for current in CURRENTS] for celsius in TEMPERATURES]
    unit = {"w_um": 0.7, "l_um": 10.0, "series": 4, "corners": {section: {"vgs_v": table} for section in sections}}
    return {"generator": "test", "kit": KIT, "temperatures_c": TEMPERATURES, "currents_a": CURRENTS, "units": [unit]}


def synthetic_mirror(slope_per_v, sections=("tt",)):
    """Iout/I = 1 + slope·(VSD - 0.5 V) everywhere, which quadratic interpolation holds exactly."""
    drains = [round(0.1 + 0.1 * index, 6) for index in range(13)]
    currents = [1e-9, 1e-8, 1e-7, 1e-6]
    ratio = [[[1 + slope_per_v * (vsd - 0.5) for vsd in drains] for _ in currents] for _ in TEMPERATURES]
    return {"w_um": 8.0, "l_um": 10.0, "series": 2, "currents_a": currents, "vsd_v": drains,
            "corners": {section: {"ratio": ratio} for section in sections}}


def with_mirror(devices, slope_per_v):
    return devices | {"mirror": synthetic_mirror(slope_per_v)}


# ---------------------------------------------------------------------------
# Kit resistors
# ---------------------------------------------------------------------------

def test_resistors_from_the_kit(resistors):
    rhigh, rppd = resistors["rhigh"], resistors["rppd"]
    assert rhigh.sheet == {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
    assert rppd.sheet == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert (rhigh.tc1, rhigh.tc2) == pytest.approx((-2300e-6, 2.1e-6))
    assert (rppd.tc1, rppd.tc2) == pytest.approx((170e-6, 0.4e-6))
    assert rhigh.width_offset_um == pytest.approx(-0.08)
    assert rppd.width_offset_um == pytest.approx(0.012)
    assert (rhigh.end_ohm_m, rppd.end_ohm_m) == pytest.approx((80e-6, 35e-6))
    assert (rhigh.end_tc1, rppd.end_tc1, rppd.end_tc2) == pytest.approx((-2300e-6, -950e-6, 0.0))


RESISTOR_DECK = """\
* rhigh and rppd segments at {corner}, {celsius} C
.lib {models}/cornerRES.lib res_{corner}
vhigh a 0 0.1
vppd b 0 0.1
xhigh a 0 0 rhigh w={w_um}u l={rhigh_l_um}u
xppd b 0 0 rppd w={w_um}u l={rppd_l_um}u
.control
set num_threads=1
option temp = {celsius}
op
let rhigh_ohm = -0.1 / i(vhigh)
let rppd_ohm = -0.1 / i(vppd)
print rhigh_ohm rppd_ohm
.endc
.end
"""


@pytest.mark.parametrize("corner, celsius, w_um, rhigh_l_um, rppd_l_um", [
    ("bcs", 125, 0.5, 40.0, 80.0),
    ("wcs", -40, 1.0, 20.0, 20.0),
])
def test_segments_agree_with_ngspice(tmp_path, resistors, corner, celsius, w_um, rhigh_l_um, rppd_l_um):
    models = ngspice.kit_root(KIT) / ngspice.MODELS
    deck = RESISTOR_DECK.format(corner=corner, celsius=celsius, models=models, w_um=w_um, rhigh_l_um=rhigh_l_um, rppd_l_um=rppd_l_um)
    simulated = ngspice.run(deck, tmp_path)
    assert len(simulated["rhigh_ohm"]) == 1 and len(simulated["rppd_ohm"]) == 1
    rhigh = resistors["rhigh"].segment(corner, celsius, w_um, rhigh_l_um)
    rppd = resistors["rppd"].segment(corner, celsius, w_um, rppd_l_um)
    assert simulated["rhigh_ohm"][0] == pytest.approx(rhigh, rel=0.005)
    assert simulated["rppd_ohm"][0] == pytest.approx(rppd, rel=0.005)


def test_segment_by_hand(resistors):
    # rhigh 0.5 x 40 um, body 1360·40/0.42 and ends 2·80e-6/0.5e-6
    assert resistors["rhigh"].segment("typ", 27, 0.5, 40.0) == pytest.approx(129523.81 + 320.0, rel=1e-7)

    # rppd 0.5 x 80 um at 125 C, body and ends on their own coefficients
    body = 260.0 * 80.0 / 0.512 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    ends = 140.0 * (1 - 950e-6 * 98)
    assert resistors["rppd"].segment("typ", 125, 0.5, 80.0) == pytest.approx(body + ends, rel=1e-9)

    # the crossing scale moves the body only
    scaled = 1.1 * 40625.0 + 140.0
    assert resistors["rppd"].segment("typ", 27, 0.5, 80.0, 1.1) == pytest.approx(scaled, rel=1e-9)


def test_unknown_resistor_corner_fails(resistors):
    with pytest.raises(model.ModelError, match="no resistor corner 'res_typ'"):
        resistors["rppd"].segment("res_typ", 27, 0.5, 80.0)


# rhigh 129843.81 Ohm and rppd 40765 Ohm at typ, 27 C
RHIGH_OHM = 129523.81 + 320.0
RPPD_OHM  = 40625.0 + 140.0


def test_resistance_sums_the_segments_of_each_type(resistors):
    values = dataclasses.replace(SIZES, r1_rhigh=0, r1_rppd=50, r2_rhigh=3, r2_rppd=5, r4_rhigh=29, r4_rppd=0)
    assert model.resistance(resistors, values, "r1", "typ", 27) == pytest.approx(50 * RPPD_OHM, rel=1e-7)
    assert model.resistance(resistors, values, "r2", "typ", 27) == pytest.approx(3 * RHIGH_OHM + 5 * RPPD_OHM, rel=1e-7)
    assert model.resistance(resistors, values, "r4", "typ", 27) == pytest.approx(29 * RHIGH_OHM, rel=1e-7)


def test_trim_codes_add_their_segments_by_hand(resistors):
    """R2 gains (15 - code) x (1 rhigh + 3 rppd), R4 its fixed units and the thermometer steps up to the code."""
    values = dataclasses.replace(SIZES, r2_rhigh=3, r2_rppd=5, r2_unit_rhigh=1, r2_unit_rppd=3, r4_rhigh=29, r4_fixed_units=4,
                                 r4_steps=(9, 9, 9, 9, 9, 6, 3, 3, 3, 3, 6, 9, 9, 9, 9))
    unit = 1360.0 * 4.0 / 0.42 + 320.0
    for code in (0, 1, 8, 15):
        r2 = model.resistance(resistors, values, "r2", "typ", 27, code=code)
        assert r2 == pytest.approx((3 + 15 - code) * RHIGH_OHM + (5 + 3 * (15 - code)) * RPPD_OHM, rel=1e-7)
    assert model.resistance(resistors, values, "r4", "typ", 27, code=0) == pytest.approx(29 * RHIGH_OHM + 4 * unit, rel=1e-7)
    assert model.resistance(resistors, values, "r4", "typ", 27, code=8) == pytest.approx(29 * RHIGH_OHM + (4 + 57) * unit, rel=1e-7)
    assert model.resistance(resistors, values, "r4", "typ", 27, code=15) == pytest.approx(29 * RHIGH_OHM + (4 + 105) * unit, rel=1e-7)
    nominal = dataclasses.replace(values, r2_code=8, r4_code=8)
    assert model.resistance(resistors, nominal, "r2", "typ", 27) == model.resistance(resistors, values, "r2", "typ", 27, code=8)
    assert model.resistance(resistors, nominal, "r4", "typ", 27) == model.resistance(resistors, values, "r4", "typ", 27, code=8)
    with pytest.raises(model.ModelError, match="R1 has no trim code"):
        model.resistance(resistors, values, "r1", "typ", 27, code=3)


def test_resistance_scales_each_type_on_its_own(resistors):
    values = dataclasses.replace(SIZES, r2_rhigh=3, r2_rppd=5)
    scaled = model.resistance(resistors, values, "r2", "typ", 27, {"rhigh": 1.177, "rppd": 0.930})
    assert scaled == pytest.approx(3 * (1.177 * 129523.81 + 320.0) + 5 * (0.930 * 40625.0 + 140.0), rel=1e-7)


def test_resistance_follows_the_corner_of_each_type(resistors):
    values = dataclasses.replace(SIZES, r2_rhigh=3, r2_rppd=5)
    rhigh = 1700.0 * 40.0 / 0.42 + 320.0
    rppd = 286.0 * 80.0 / 0.512 + 140.0
    assert model.resistance(resistors, values, "r2", "wcs", 27) == pytest.approx(3 * rhigh + 5 * rppd, rel=1e-7)


# ---------------------------------------------------------------------------
# Kit files with a fault
# ---------------------------------------------------------------------------

MODEL_FILES = ("cornerMOSlv.lib", "cornerRES.lib", "resistors_mod.lib", "sg13g2_moslv_mismatch.lib")


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The four model files read here, copied under a PDK_ROOT of the test's own."""
    folder = tmp_path / KIT / ngspice.MODELS
    folder.mkdir(parents=True)
    source = ngspice.kit_root(KIT) / ngspice.MODELS
    for name in MODEL_FILES:
        shutil.copy(source / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def test_kit_copy_reads_as_the_kit(kit_copy, resistors):
    assert model.read_resistors() == resistors


@pytest.mark.parametrize("name, old, new, kind, message", [
    ("resistors_mod.lib", "+rzspec=35e-6\n", "", "rppd", "rppd has no rzspec"),
    ("resistors_mod.lib", "+xw=0.006\n", "", "rppd", "rppd has no xw"),
    ("resistors_mod.lib", "+weff=w+0.006e-6\n", "", "rppd", "rppd has no weff"),
    ("resistors_mod.lib", "+tc1=-2300e-6\n", "", "rhigh", "rhigh has no tc1"),
    ("resistors_mod.lib", ".subckt rppd ", ".subckt rppd_old ", "rppd", "no subcircuit rppd"),
    ("cornerRES.lib", "  .param rsh_rhigh = 1700\n", "", "rhigh", "no rsh_rhigh in section res_wcs"),
    ("cornerRES.lib", ".LIB res_bcs\n", ".LIB res_best\n", "rppd", "no rsh_rppd in section res_bcs"),
])
def test_missing_kit_parameter_fails(kit_copy, name, old, new, kind, message):
    edit(kit_copy / name, old, new)
    with pytest.raises(model.ModelError, match=message):
        model.read_resistor(kind)


def test_garbled_kit_parameter_fails(kit_copy):
    edit(kit_copy / "cornerRES.lib", "  .param rsh_rppd  = 234.0\n", "  .param rsh_rppd  = 23.4.0\n")
    with pytest.raises(model.ModelError, match="rsh_rppd"):
        model.read_resistor("rppd")


def test_missing_corner_file_fails(kit_copy):
    (kit_copy / "cornerRES.lib").unlink()
    with pytest.raises(model.ModelError, match="cornerRES.lib"):
        model.read_resistors()


def test_wrong_kit_fails():
    with pytest.raises(model.ModelError, match="kit nokit not found"):
        model.read_resistors("nokit")
    with pytest.raises(model.ModelError, match="kit nokit not found"):
        model.read_mismatch("nmos", "nokit")


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_mismatch_from_the_kit():
    # widths and lengths in the kit's metres, read as um
    assert model.read_mismatch("nmos") == pytest.approx(model.Mismatch(0.0039, 0.005, 0.004, 0.002))
    assert model.read_mismatch("pmos") == pytest.approx(model.Mismatch(0.0022, 0.0033, 0.004, 0.002))


def test_vgs_sigma_by_hand():
    # hypot(3.9 mV, 0.1 V · 0.5 %) over sqrt(28 um2)
    sigma = model.Mismatch(0.0039, 0.005).vgs_sigma(28.0, 0.1)
    assert sigma == pytest.approx(math.sqrt(0.0039 ** 2 + 0.0005 ** 2) / math.sqrt(28.0), rel=1e-12)
    assert sigma == pytest.approx(7.4306e-4, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    (".param sg13g2_lv_nmos_factuo_mm", ".param sg13g2_lv_nmos_factor_mm", "no sg13g2_lv_nmos_factuo_mm"),
    (".param sg13g2_lv_nmos_delvto_mm", "* sg13g2_lv_nmos_delvto_mm", "no sg13g2_lv_nmos_delvto_mm"),
    (".param sg13g2_lv_nmos_dw_mm      = 4e-9", ".param sg13g2_lv_nmos_dw_mm      = 4e-9e", "sg13g2_lv_nmos_dw_mm = 4e-9e is not a number"),
    (".param sg13g2_lv_pmos_dl_mm", "* sg13g2_lv_pmos_dl_mm", None),
])
def test_missing_mismatch_parameter_fails(kit_copy, old, new, message):
    edit(kit_copy / "sg13g2_moslv_mismatch.lib", old, new)
    kind = "pmos" if message is None else "nmos"
    with pytest.raises(model.ModelError, match=message or "no sg13g2_lv_pmos_dl_mm"):
        model.read_mismatch(kind)


def test_missing_mismatch_file_fails(kit_copy):
    (kit_copy / "sg13g2_moslv_mismatch.lib").unlink()
    with pytest.raises(model.ModelError, match="can't be read"):
        model.read_mismatch("nmos")


# ---------------------------------------------------------------------------
# Diodes
# ---------------------------------------------------------------------------

def test_interpolation_is_exact_on_a_log_linear_table():
    diodes = model.Diodes(synthetic(), "tt", SIZES)
    current = 17.3e-9
    assert diodes.vgs1(27, current) == pytest.approx(unit_vgs(2e-3, 27, current), abs=1e-9)
    assert diodes.vgs8(27, current) == pytest.approx(unit_vgs(2e-3, 27, current / 8), abs=1e-9)


def test_two_units_share_the_current(devices):
    """M1 of two stacks at I sits at one stack's VGS at I/2, and M2 of sixteen at I/16."""
    one = model.Diodes(devices, "tt", dataclasses.replace(SIZES, m1_units=1))
    two = model.Diodes(devices, "tt", dataclasses.replace(SIZES, m1_units=2))
    current = 60e-9
    assert two.vgs1(27, current) == pytest.approx(one.vgs1(27, current / 2), abs=1e-12)
    assert two.vgs1(27, current) == pytest.approx(two.unit_voltage(27, current / 2), abs=1e-12)
    assert two.vgs8(27, current) == pytest.approx(one.unit_voltage(27, current / 16), abs=1e-12)
    assert two.gm_id1(27, current) == pytest.approx(one.gm_id1(27, current / 2), rel=1e-9)
    assert two.vgs1(27, current) < one.vgs1(27, current)


def test_two_units_by_hand():
    two = model.Diodes(synthetic(), "tt", dataclasses.replace(SIZES, m1_units=2))
    assert two.vgs1(27, 40e-9) == pytest.approx(0.45, abs=1e-9)
    assert two.vgs8(27, 320e-9) == pytest.approx(0.45, abs=1e-9)


def test_unit_geometry_missing_from_the_table_fails(devices):
    with pytest.raises(model.ModelError, match="no unit of W 0.6 um"):
        model.Diodes(devices, "tt", dataclasses.replace(SIZES, unit_w_um=0.6))
    with pytest.raises(model.ModelError, match="5 in series"):
        model.Diodes(devices, "tt", dataclasses.replace(SIZES, unit_series=5))


def test_unknown_mos_section_fails():
    with pytest.raises(model.ModelError, match="no MOS section 'ss'"):
        model.Diodes(synthetic(), "ss", SIZES)


@pytest.mark.parametrize("current", [CURRENTS[0] * 0.99, CURRENTS[-1] * 1.01, 0.0])
def test_current_outside_the_table_fails(current):
    diodes = model.Diodes(synthetic(), "tt", SIZES)
    with pytest.raises(model.ModelError):
        diodes.unit_voltage(27, current)


def test_temperature_off_the_grid_fails():
    with pytest.raises(model.ModelError, match="not on the characterised"):
        model.Diodes(synthetic(), "tt", SIZES).vgs1(26, 20e-9)


# ---------------------------------------------------------------------------
# Diode current
# ---------------------------------------------------------------------------

def hand_current(celsius, r1):
    """ΔVGS is n·VT·ln 8 at any current in the synthetic table, so I = n·VT·ln 8 / R1."""
    return SLOPE_FACTOR * model.thermal_voltage(celsius) * math.log(8) / r1


@pytest.mark.parametrize("units", [1, 2])
def test_diode_current_by_hand(units):
    diodes = model.Diodes(synthetic(), "tt", dataclasses.replace(SIZES, m1_units=units))
    assert model.diode_current(diodes, 27, 4e6) == pytest.approx(17.480e-9, rel=1e-4)
    for celsius in (-40, 27, 125):
        assert model.diode_current(diodes, celsius, 4e6) == pytest.approx(hand_current(celsius, 4e6), rel=1e-9)


@pytest.mark.parametrize("r1", [1e3, 1e12])
def test_diode_current_off_the_table_fails(r1):
    diodes = model.Diodes(synthetic(), "tt", SIZES)
    with pytest.raises(model.ModelError, match="diode current lies outside"):
        model.diode_current(diodes, 27, r1)


# ---------------------------------------------------------------------------
# Core equation
# ---------------------------------------------------------------------------

def test_point_by_hand():
    # (0.33 / 4.5 MOhm + 0.12 / 2 MOhm) · 3.7 MOhm · 0.98
    point = model.Point(27, 60e-9, 0.33, 0.21, 2e6, 4.5e6, 3.7e6, 0.98)
    assert point.delta == pytest.approx(0.12)
    assert point.branch_current == pytest.approx(133.333333e-9, rel=1e-8)
    assert point.vref == pytest.approx(0.48346667, rel=1e-7)


def test_branch_current_keeps_r1_and_r2_apart():
    assert model.branch_current(0.33, 0.12, 2e6, 4.5e6) == pytest.approx(133.333333e-9, rel=1e-8)
    assert model.branch_current(0.33, 0.12, 4.5e6, 2e6) == pytest.approx(133.333333e-9 + 0.21 * (1 / 2e6 - 1 / 4.5e6), rel=1e-8)


@pytest.mark.parametrize("res, celsius", [("typ", 27), ("wcs", -40), ("bcs", 125)])
def test_operating_point_by_hand(res, celsius):
    """R1 4 MOhm, R2 4.8 MOhm and R4 4 MOhm of the flat network, with the synthetic table."""
    point = model.operating_point(model.Diodes(synthetic(), "tt", SIZES), FLAT, SIZES, res, celsius)
    current = hand_current(celsius, 4e6)
    vgs1 = unit_vgs(2e-3, celsius, current)
    assert (point.r1, point.r2, point.r4) == pytest.approx((4e6, 4.8e6, 4e6))
    assert point.diode_current == pytest.approx(current, rel=1e-9)
    assert point.vgs2 == pytest.approx(vgs1 - SLOPE_FACTOR * model.thermal_voltage(celsius) * math.log(8), abs=1e-9)
    assert point.vref == pytest.approx(4e6 * (vgs1 / 4.8e6 + current), rel=1e-8)


@pytest.mark.parametrize("order", [(-40, 27, 125), (125, 27, -40), (27, 125, -40)])
def test_box_tc_by_hand(order):
    # (0.502 - 0.499) V over 0.5 V and 165 C
    values = {-40: 0.499, 27: 0.500, 125: 0.502}
    assert model.box_tc_ppm({celsius: values[celsius] for celsius in order}, 165) == pytest.approx(36.3636, rel=1e-5)


def test_box_tc_takes_the_inner_extremes():
    # 0.5012 at 70 C over 0.4995 at 0 C
    values = {-40: 0.5000, 0: 0.4995, 27: 0.5000, 70: 0.5012, 125: 0.5001}
    assert model.box_tc_ppm(values, 165) == pytest.approx(0.0017 / (0.5 * 165) * 1e6, rel=1e-9)


def test_box_tc_without_27_c_fails():
    with pytest.raises(KeyError):
        model.box_tc_ppm({-40: 0.499, 125: 0.502}, 165)


# ---------------------------------------------------------------------------
# Mirror output ratio
# ---------------------------------------------------------------------------

def hand_mirror(current, vdd, vgs1, r4):
    """I3/I1 from k·(1 + s·(VDD - VGS1 - 0.5)) = 1 + s·(VDD - I·k·R4 - 0.5), solved for k."""
    return (1 + MIRROR_SLOPE * (vdd - 0.5)) / (1 + MIRROR_SLOPE * (vdd - vgs1 - 0.5) + MIRROR_SLOPE * current * r4)


@pytest.mark.parametrize("r4, lower", [(8.3e6, True), (2.0e6, False)])
def test_mirror_ratio_by_hand(r4, lower):
    """VREF above VGS1 leaves branch 3 the lower VSD, so it carries less than branch 1, and the reverse below."""
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    current, vdd, vgs1 = 60e-9, 1.2, 0.2
    ratio = model.mirror_ratio(mirror, 27, current, vdd, vgs1, r4)
    assert ratio == pytest.approx(hand_mirror(current, vdd, vgs1, r4), abs=1e-9)
    assert (ratio < 1) == lower and (current * r4 > vgs1) == lower
    assert abs(ratio - 1) > 1e-3


def test_prediction_carries_the_mirror_ratio():
    devices = with_mirror(synthetic(), MIRROR_SLOPE)
    diodes, mirror = model.Diodes(devices, "tt", SIZES), model.Mirror(devices, "tt", SIZES)
    ideal = model.operating_point(diodes, FLAT, SIZES, "typ", 27)
    point = model.operating_point(diodes, FLAT, SIZES, "typ", 27, mirror, 1.2)
    expected = hand_mirror(ideal.branch_current, 1.2, ideal.vgs1, ideal.r4)
    assert point.mirror_ratio == pytest.approx(expected, abs=1e-9)
    assert point.vref == pytest.approx(ideal.vref * expected, abs=1e-9)
    assert point.branch_current == ideal.branch_current


def test_flat_mirror_changes_nothing():
    devices = with_mirror(synthetic(), 0.0)
    diodes, mirror = model.Diodes(devices, "tt", SIZES), model.Mirror(devices, "tt", SIZES)
    ideal = model.operating_point(diodes, FLAT, SIZES, "typ", 27)
    assert model.operating_point(diodes, FLAT, SIZES, "typ", 27, mirror, 1.2).vref == pytest.approx(ideal.vref, rel=1e-12)


def test_mirror_vsd_above_the_table_fails():
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    with pytest.raises(model.ModelError, match="mirror VSD 1.3500 V at 27 C is outside the characterised 0 to 1.300 V"):
        model.mirror_ratio(mirror, 27, 60e-9, 1.45, 0.1, 4e6)
    with pytest.raises(model.ModelError, match="outside the characterised"):
        mirror.ratio(27, 60e-9, -0.01)


def test_mirror_output_beyond_the_table_fails():
    """A small R4 at VDD 1.45 V leaves branch 3 more VSD than the table holds."""
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    with pytest.raises(model.ModelError, match="needs more VSD than the characterised 1.300 V"):
        model.mirror_ratio(mirror, 27, 60e-9, 1.45, 1.2, 1e3)


def test_mirror_below_the_table_falls_to_zero():
    # half of the 0.992 ratio at 0.1 V, and nothing at 0 V
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    assert mirror.ratio(27, 60e-9, 0.05) == pytest.approx(0.496, abs=1e-12)
    assert mirror.ratio(27, 60e-9, 0.0) == 0.0


def test_mirror_near_the_rail_settles():
    """VREF driven close to VDD puts VSD3 under the table, where the ratio follows the line to zero."""
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    current, vdd, vgs1, r4 = 60e-9, 1.2, 0.2, 19.5e6
    ratio = model.mirror_ratio(mirror, 27, current, vdd, vgs1, r4)
    vsd = vdd - current * ratio * r4
    assert 0 < vsd < 0.1
    assert ratio == pytest.approx(vsd / 0.1 * 0.992 / (1 + MIRROR_SLOPE * (vdd - vgs1 - 0.5)), rel=1e-9)


@pytest.mark.parametrize("current", [0.9e-9, 1.1e-6])
def test_mirror_current_outside_the_table_fails(current):
    mirror = model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", SIZES)
    with pytest.raises(model.ModelError, match="mirror current .* outside the characterised"):
        mirror.ratio(27, current, 0.7)


def test_missing_mirror_section_fails():
    with pytest.raises(model.ModelError, match="no mirror section"):
        model.Mirror(synthetic(), "tt", SIZES)
    with pytest.raises(model.ModelError, match="no mirror table for MOS section 'ss'"):
        model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "ss", SIZES)


def test_mirror_of_other_sizes_fails():
    with pytest.raises(model.ModelError, match="mirror stack"):
        model.Mirror(with_mirror(synthetic(), MIRROR_SLOPE), "tt", dataclasses.replace(SIZES, mirror_series=3))


def test_mirror_needs_the_supply():
    devices = with_mirror(synthetic(), MIRROR_SLOPE)
    with pytest.raises(model.ModelError, match="VDD"):
        model.operating_point(model.Diodes(devices, "tt", SIZES), FLAT, SIZES, "typ", 27, model.Mirror(devices, "tt", SIZES))


# ---------------------------------------------------------------------------
# Signoff corners
# ---------------------------------------------------------------------------

def test_corners_of_the_specification(root):
    corners = model.read_corners(root / "signoff" / "solref.limits.toml")
    assert [corner.name for corner in corners][:2] == ["tt", "ss_cold_low"]
    assert model.find_corner(corners, "ff_hot_high").res == "bcs"
    with pytest.raises(model.ModelError, match="no corner"):
        model.find_corner(corners, "nocorner")


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\n', "no temp"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n', "process"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nres = "res_typ"\nvdd = 1.2\ntemp = 27\n', "res res_typ"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]\nname = "x"\n', "limits.toml"),
])
def test_garbled_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_corners(path)
