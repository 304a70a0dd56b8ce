# ---------------------------------------------------------------------------
# test_offset.py : mismatch shares of VREF by device group
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest
from conftest import StoppedBeforeNgspice

from solref import model, ngspice, offset

MISMATCH = {"nmos": model.Mismatch(0.0039, 0.005, 0.004, 0.002), "pmos": model.Mismatch(0.0022, 0.0033, 0.004, 0.002)}


@pytest.fixture(scope="module")
def stand_in(cases):
    return (cases / "offset" / "groups.spice").read_text()


def found(text):
    return {group.label: group for group in offset.groups(text)}


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def test_groups_of_the_stand_in(stand_in):
    groups = found(stand_in)
    assert list(groups) == [row[0] for row in offset.GROUPS]
    assert (groups["M2"].count, groups["MP5"].count, groups["MN3"].count) == (2, 3, 1)
    assert (groups["MP1"].kind, groups["MP1"].w_um, groups["MP1"].l_um) == ("pmos", 8.0, 10.0)
    assert groups["MN4"].gate == "VA"


def test_group_sigma_by_hand():
    # 3.9 mV um over sqrt(0.7 um x 10 um), the mean of four devices
    group = offset.Group("MN3", "amplifier", "solref_vref", "mn3_", "VB", "nmos", 0.7, 10.0, 4)
    assert group.sigma_vt(MISMATCH) == pytest.approx(0.0039 / math.sqrt(7.0) / 2, rel=1e-12)
    assert group.sigma_vt(MISMATCH) == pytest.approx(0.737e-3, rel=1e-3)
    # 0.5 % um over sqrt(7 um2), 4 nm over 0.7 um and 2 nm over 10 um, the mean of four devices
    assert group.sigma_factor(MISMATCH) == pytest.approx(math.sqrt((0.005 / math.sqrt(7.0)) ** 2 + (0.004 / 0.7) ** 2
                                                                   + (0.002 / 10) ** 2) / 2, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("xmp6_0\n+ VFB X VDD VDD", "xmp6_0\n+ VFB VA VDD VDD", "MP6 gates are on VA"),
    ("xmp5_1\n+ mp5_2 X mp5_1 VDD\n+ sg13_lv_pmos\n+ w=7u", "xmp5_1\n+ mp5_2 X mp5_1 VDD\n+ sg13_lv_pmos\n+ w=6u", "MP5 devices differ in size"),
    ("xmn4_0_0\n+ VFB VA VSS VSS\n+ sg13_lv_nmos", "xmn4_0_0\n+ VFB VA VSS VSS\n+ sg13_hv_nmos", "MN4 devices are sg13_hv_nmos"),
    ("xmp2_0", "xmq2_0", "solref_mirror has no MP2 device"),
    (".SUBCKT solref_pair", ".SUBCKT solref_pairs", "no subcircuit solref_pair"),
    ("xm1_0_0\n+ D1 D1 VSS VSS\n+ sg13_lv_nmos\n+ w=0.7u", "xm1_0_0\n+ D1 D1 VSS VSS\n+ sg13_lv_nmos\n+ w=0.7.1u", "M1 has a width or length that is no number"),
])
def test_garbled_groups_fail(stand_in, old, new, message):
    assert old in stand_in
    with pytest.raises(offset.OffsetError, match=message):
        offset.groups(stand_in.replace(old, new))


def test_gate_source_moves_every_gate_of_the_group_alone(stand_in):
    groups = found(stand_in)
    changed = offset.with_gate(stand_in, groups["MP5"], 1e-3)
    assert changed.count("mp5_2 X_MP5 mp5_1 VDD") == 1 and changed.count("X X_MP5 mp5_2 VDD") == 1
    assert "voffset_MP5 X_MP5 X 0.001\n" in offset.body(changed, "solref_amp")[0]
    assert "xmp6_0\n+ VFB X VDD VDD" in changed


def test_width_scale_changes_the_group_alone(stand_in):
    groups = found(stand_in)
    changed = offset.with_width(stand_in, groups["M2"], 0.99)
    assert changed.count("w=0.693u") == 2
    assert "xm1_0_0\n+ D1 D1 VSS VSS\n+ sg13_lv_nmos\n+ w=0.7u" in changed


# ---------------------------------------------------------------------------
# Shares
# ---------------------------------------------------------------------------

def values_for(group, slope_vt, slope_factor, base=(0.50, 0.50, 0.50), tilt=0.0):
    """Readings whose gate runs differ by slope_vt a volt and width runs by slope_factor a unit, tilt more at 125 C."""
    step, width = offset.GATE_STEP_V, offset.WIDTH_STEP
    return {
        "drawn": list(base),
        f"{group}_gate_up": [base[0] + slope_vt * step, base[1] + slope_vt * step, base[2] + slope_vt * step + tilt * step],
        f"{group}_gate_down": [base[0] - slope_vt * step, base[1] - slope_vt * step, base[2] - slope_vt * step - tilt * step],
        f"{group}_width_up": [value + slope_factor * width for value in base],
        f"{group}_width_down": [value - slope_factor * width for value in base],
    }


def test_share_by_hand():
    group = offset.Group("MN3", "amplifier", "solref_vref", "mn3_", "VB", "nmos", 0.7, 10.0, 4)
    values = values_for("MN3", -5.6, 0.2, tilt=0.5)
    item = offset.share(group, values, MISMATCH)
    assert item.slope_vt[offset.NOMINAL] == pytest.approx(-5.6)
    expected = math.hypot(5.6 * group.sigma_vt(MISMATCH), 0.2 * group.sigma_factor(MISMATCH))
    assert item.level_v == pytest.approx(expected, rel=1e-9)
    # a shift that is the same at every temperature leaves nothing after the trim but the tilt
    assert item.residual[0] == pytest.approx(0.0, abs=1e-12)
    assert item.residual[2] == pytest.approx(0.5 / 0.5 * group.sigma_vt(MISMATCH), rel=1e-3)


def make_share(label, level):
    group = offset.Group(label, "mirror", "solref_mirror", label.lower() + "_", "VFB", "pmos", 8.0, 10.0, 2)
    return offset.Share(group, 1e-4, 1e-4, (-5.0, -5.0, -5.0), (0.0, 0.0, 0.0), level, (0.0, 0.0, 0.0))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_share_in_both_orders(order):
    levels = {1: 3.0e-3, 2: 3.1e-3}
    shares = [make_share(f"MP{index}", levels[index]) for index in order]
    assert offset.largest(shares).group.label == "MP2"


def test_largest_of_equal_shares_is_the_first():
    shares = [make_share("MP1", 2e-3), make_share("MP2", 2e-3)]
    assert offset.largest(shares).group.label == "MP1"


def test_no_shares_fail():
    with pytest.raises(offset.OffsetError, match="no shares"):
        offset.largest([])


def test_input_reference_needs_the_input_group():
    with pytest.raises(offset.OffsetError, match="no sensitivity of VREF to the MN3 gate"):
        offset.input_referred([make_share("MP1", 2e-3)], 2e-3)


def test_parts_add_as_root_sum():
    shares = [make_share("MP1", 3e-3), make_share("MP2", 4e-3)]
    assert offset.parts(shares) == {"mirror": pytest.approx(5e-3)}


# ---------------------------------------------------------------------------
# Readings and samples
# ---------------------------------------------------------------------------

def test_short_readings_fail():
    with pytest.raises(offset.OffsetError, match="2 VREF readings, 3 expected"):
        offset.readings({"vref": [0.5, 0.5]}, "deck.sp")


def test_missing_readings_fail():
    with pytest.raises(offset.OffsetError, match="0 VREF readings"):
        offset.readings({}, "deck.sp")


def test_zero_current_state_fails():
    with pytest.raises(offset.OffsetError, match="the zero-current state"):
        offset.readings({"vref": [0.5, 0.07, 0.5]}, "deck.sp")


def test_samples_by_hand():
    seeds = tuple(range(10))
    values = {f"seed_{seed}": [0.5, 0.5 + (0.01 if seed % 2 else -0.01), 0.5] for seed in seeds}
    level, residual = offset.sampled(values, seeds)
    spread = math.sqrt(10 * 0.01 ** 2 / 9) / 0.5
    assert level[1] == pytest.approx(spread, rel=1e-9)
    assert level[0] == 0.0 and residual[1] == 0.0
    assert residual[0] > 0.0


def test_too_few_samples_fail():
    seeds = tuple(range(offset.LEAST_SEEDS - 1))
    with pytest.raises(offset.OffsetError, match="at least 10 are needed"):
        offset.sampled({f"seed_{seed}": [0.5, 0.5, 0.5] for seed in seeds}, seeds)


def test_missing_netlist_fails(tmp_path, root):
    with pytest.raises(offset.OffsetError, match="can't be read"):
        offset.study(tmp_path / "missing.spice", root / "design" / "trim.json", tmp_path)


def test_garbled_trim_table_fails(tmp_path, root):
    (tmp_path / "trim.json").write_text("{ not json")
    with pytest.raises(model.ModelError, match="not JSON"):
        offset.study(root / "netlist" / "solref_vref.spice", tmp_path / "trim.json", tmp_path)


# ---------------------------------------------------------------------------
# Drawn netlist against mismatch samples
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    return offset.study(root / "netlist" / "solref_vref.spice", root / "design" / "trim.json",
                        tmp_path_factory.mktemp("offset"))


def test_shares_agree_with_mismatch_samples(drawn):
    shares, values, text = drawn
    level, residual = offset.sampled(values, offset.SEEDS)
    nominal = values["drawn"][offset.NOMINAL]
    total = offset.root_sum(item.level_v for item in shares)
    # 40 samples give sigma within about 25 % at two sigma, and a factor of 2 falls well outside
    assert total / nominal == pytest.approx(level[offset.NOMINAL], rel=0.3)
    for index in (0, 2):
        assert offset.root_sum(item.residual[index] for item in shares) == pytest.approx(residual[index], rel=0.35)


def test_amplifier_input_sensitivity_against_a_second_run(drawn, root, tmp_path):
    shares, values, _ = drawn
    item = next(item for item in shares if item.group.label == "MN3")
    # the ramp study's own offset source, 2 mV on every MN3 gate, in a run of its own
    from solref import ramp, sizing
    sized = sizing.load(root / "design" / "sizing.toml")
    text = ramp.with_offset((root / "netlist" / "solref_vref.spice").read_text(), 2e-3, sized.input_parallel * sized.input_series)
    (tmp_path / "solref_vref.spice").write_text(text)
    codes = offset.trim.die_codes(offset.trim.load(root / "design" / "trim.json"), [offset.DIE])[offset.DIE]
    moved = offset.readings(ngspice.run(offset.deck(tmp_path / "solref_vref.spice", codes, "ihp-sg13g2", "MN3 at 2 mV"),
                                        tmp_path / "run"), "run")
    assert (moved[offset.NOMINAL] - values["drawn"][offset.NOMINAL]) / 2e-3 == pytest.approx(item.slope_vt[offset.NOMINAL], rel=0.05)


def test_report_names_every_group_and_the_budget(drawn):
    _, _, text = drawn
    for label, *_ in offset.GROUPS:
        assert f"\n{label:<5}  " in text
    assert "2. Budget" in text and "3. Mismatch samples" in text
    assert "so the budget is missed" in text or "so the budget is met" in text


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def test_relative_run_folder_gives_absolute_netlist_paths(root, tmp_path, monkeypatch, included):
    """ngspice reads each deck from its own folder, so a relative run folder must not reach the decks."""
    monkeypatch.chdir(tmp_path)
    with pytest.raises(StoppedBeforeNgspice):
        offset.simulate((root / "netlist" / "solref_vref.spice").read_text(), (8, 8), "runs", "ihp-sg13g2", seeds=(2001,))
    assert included and all(Path(path).is_absolute() and Path(path).is_file() for path in included)
