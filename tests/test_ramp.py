# ---------------------------------------------------------------------------
# test_ramp.py : slow-ramp start-up study
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import re

import pytest

from solref import __main__ as command, characterise, model, ngspice, ramp, sizing, solve, trim

FAKE = """\
* fake reference
.SUBCKT solref_amp
+ VDD VSS VA VB X VFB
xmn3_0_0
+ X VB VSS VSS
+ nokit_device
xmn4_0_0
+ VFB VA VSS VSS
+ nokit_device
.ENDS
.SUBCKT solref_vref
+ VDD VSS VREF IBIAS TRIM_R2_0 TRIM_R2_1 TRIM_R2_2 TRIM_R2_3 TRIM_R4_0 TRIM_R4_1 TRIM_R4_2 TRIM_R4_3
xamp
+ VDD VSS VA VB X VFB
+ solref_amp
.ENDS
"""

TYPICAL = trim.Die("tt", "tt", "typ", 1.2)
CODES = {"tt": (8, 8)}
SIGMA = 1.533e-3
NETLIST = ("netlist/solref_vref.spice", "0" * 64)


@pytest.fixture(scope="module")
def netlist(root):
    return (root / "netlist" / "solref_vref.spice").read_text()


@pytest.fixture(scope="module")
def digest(netlist):
    return hashlib.sha256(netlist.encode()).hexdigest()


@pytest.fixture(scope="module")
def sizes(root):
    return sizing.load(root / "design" / "sizing.toml")


@pytest.fixture(scope="module")
def devices(root):
    return characterise.load(root / "design" / "devices.json", "ihp-sg13g2")


@pytest.fixture(scope="module")
def sigma(sizes):
    return ramp.offset_sigma(model.read_mismatch("nmos"), sizes)[0]


# ---------------------------------------------------------------------------
# Offset source
# ---------------------------------------------------------------------------

def test_offset_moves_every_mn3_gate(netlist, sizes):
    text = ramp.with_offset(netlist, 0.01, sizes.input_parallel * sizes.input_series)
    gates = re.findall(r"(?m)^xmn3_\S+\n\+ \S+ (\S+) ", text)
    assert len(gates) == sizes.input_parallel * sizes.input_series
    assert set(gates) == {"VB_OFFSET"}
    assert set(re.findall(r"(?m)^xmn4_\S+\n\+ \S+ (\S+) ", text)) == {"VA"}


def test_offset_raises_the_mn3_gate(netlist, sizes):
    text = ramp.with_offset(netlist, 0.01, sizes.input_parallel * sizes.input_series)
    assert re.search(r"(?m)^voffset VB_OFFSET VB 0\.01$", text)
    body = re.search(r"(?ms)^\.SUBCKT solref_amp\n\+[^\n]*\n(voffset[^\n]*)", text)
    assert body, "the source must follow the port lines of solref_amp"


def test_offset_leaves_other_cells_alone(netlist, sizes):
    text = ramp.with_offset(netlist, -0.01, sizes.input_parallel * sizes.input_series)
    before = netlist[:netlist.upper().index(".SUBCKT SOLREF_AMP")]
    after = netlist[netlist.upper().index(".SUBCKT SOLREF_START"):]
    assert text.startswith(before) and text.endswith(after)


def test_offset_needs_the_amplifier(sizes):
    with pytest.raises(ramp.RampError, match="no subcircuit solref_amp"):
        ramp.with_offset(".SUBCKT other A B\n.ENDS\n", 0.01, 16)


def test_offset_counts_the_inputs(netlist, sizes):
    inputs = sizes.input_parallel * sizes.input_series
    missing = re.sub(r"(?m)^xmn3_0_0\n\+ (\S+) VB ", r"xmn3_0_0\n+ \1 VSS ", netlist)
    with pytest.raises(ramp.RampError, match=f"found {inputs - 1} MN3 gates on VB in solref_amp, expected {inputs}"):
        ramp.with_offset(missing, 0.01, inputs)


@pytest.mark.parametrize("change", [-1, 1])
def test_offset_needs_exactly_the_sized_count(netlist, sizes, change):
    inputs = sizes.input_parallel * sizes.input_series
    with pytest.raises(ramp.RampError, match=f"found {inputs} MN3 gates on VB in solref_amp, expected {inputs + change}"):
        ramp.with_offset(netlist, 0.01, inputs + change)


def test_sigma_adds_the_three_shares(sizes):
    mismatch = model.read_mismatch("nmos")
    total, inputs = ramp.offset_sigma(mismatch, sizes)
    assert inputs == solve.input_offset(mismatch, sizes)
    assert total ** 2 == pytest.approx(inputs ** 2 + 0.95e-3 ** 2 + 0.60e-3 ** 2)
    assert 1.52e-3 < total < 1.54e-3


def test_crossing_netlists_scale_their_segments(tmp_path, netlist, sizes):
    dies = trim.dies([model.Corner("tt", "tt", "typ", 1.2, 27)], ())
    paths = ramp.write_netlists(dies, netlist, 1e-3, (0.0, -3.0), sizes.input_parallel * sizes.input_series, tmp_path)
    assert set(paths) == {(crossing, multiple) for crossing in ("", "rhigh_up", "rppd_up") for multiple in (0.0, -3.0)}
    rhigh_up = paths["rhigh_up", -3.0].read_text()
    assert f"m={1 / 1.177:.9g}" in rhigh_up and f"m={1 / 0.930:.9g}" in rhigh_up
    assert re.search(r"(?m)^voffset VB_OFFSET VB -0\.003$", rhigh_up)
    assert "m=0.8" not in paths["", 0.0].read_text()


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------

def test_codes_of_every_die(cases):
    names = [die.name for die in trim.dies(model.read_corners(command.LIMITS), ())]
    codes = trim.die_codes(trim.load(cases / "ramp" / "trim.json"), names)
    assert list(codes) == names
    assert codes["tt_rhigh_up"] == (12, 0) and codes["ff_hot_high"] == (9, 15)


def test_die_missing_from_the_trim_table_is_refused(cases):
    table = trim.load(cases / "ramp" / "trim_without_tt_rppd_up.json")
    with pytest.raises(trim.TrimError, match="no trim codes for tt_rppd_up; run python -m solref trim"):
        trim.die_codes(table, ["tt", "tt_rppd_up"])


@pytest.mark.parametrize("row, message", [
    ({"die": "tt", "r2_code": 16, "r4_code": 8}, "outside 0 to 15"),
    ({"die": "tt", "r2_code": 8, "r4_code": -1}, "outside 0 to 15"),
    ({"die": "tt", "r2_code": 8.0, "r4_code": 8}, "two whole codes"),
    ({"die": "tt", "r4_code": 8}, "two whole codes"),
    ({"r2_code": 8, "r4_code": 8}, "without a die name"),
])
def test_garbled_trim_row_is_refused(row, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.die_codes({"rows": [row]}, ["tt"])


@pytest.mark.parametrize("second", [{"die": "tt", "r2_code": 8, "r4_code": 9}, {"die": "tt", "r2_code": 8, "r4_code": 8}])
def test_two_rows_of_one_die_are_refused(second):
    rows = [{"die": "tt", "r2_code": 8, "r4_code": 8}, second]
    with pytest.raises(trim.TrimError, match="die tt has two rows"):
        trim.die_codes({"rows": rows}, ["tt"])


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def test_just_inside_the_tolerance_reaches():
    assert ramp.judge(0.5 * (1 - 0.0099), 0.5) == (True, True)
    assert ramp.judge(0.5 * (1 + 0.0099), 0.5) == (True, True)


def test_just_outside_the_tolerance_hangs():
    assert ramp.judge(0.5 * (1 - 0.0101), 0.5)[0] is False
    assert ramp.judge(0.5 * (1 + 0.0101), 0.5)[0] is False


def test_on_state_must_lie_above_the_least():
    assert ramp.judge(0.4001, 0.4001)[1] is True
    assert ramp.judge(0.4, 0.4)[1] is False


def test_on_state_must_be_positive():
    with pytest.raises(ramp.RampError, match="not positive"):
        ramp.judge(0.1, 0.0)


@pytest.mark.parametrize("values", [{}, {"ramp_vref": []}, {"ramp_vref": [0.1, 0.2]}])
def test_single_value_or_error(values):
    with pytest.raises(ramp.RampError, match="ramp_vref"):
        ramp.single(values, "ramp_vref", "tt 27 C")


def test_release_just_past_the_limit():
    row = {"reached": True, "high": True, "su": 0.0499}
    assert ramp.state(row) == "started"
    assert ramp.state(row | {"su": 0.05}) == "held"


# ---------------------------------------------------------------------------
# MS1 leakage
# ---------------------------------------------------------------------------

def test_leakage_just_inside_passes():
    assert ramp.leakage_fault(0.00499 * 100e-9, 100e-9) == ""
    assert ramp.leakage_fault(0.005 * 100e-9, 100e-9) == ""


def test_leakage_just_past_fails():
    assert ramp.leakage_fault(0.00501 * 100e-9, 100e-9).startswith("MS1 drains 0.501 nA at 125 C, 0.50% of the diode current")


def test_leakage_needs_a_diode_current():
    with pytest.raises(ramp.RampError, match="not positive"):
        ramp.leakage_fault(1e-12, 0.0)


@pytest.mark.parametrize("without, expected", [
    ((0.499, 0.5, 0.5), (-40, 1e-3)),
    ((0.5, 0.5, 0.499), (125, 1e-3)),
    ((0.501, 0.5, 0.4995), (-40, -1e-3)),
    ((0.4995, 0.5, 0.502), (125, -2e-3)),
])
def test_worst_difference_in_either_order(without, expected):
    celsius, difference = ramp.worst_difference([-40, 27, 125], [0.5, 0.5, 0.5], list(without))
    assert celsius == expected[0] and difference == pytest.approx(expected[1])


def test_worst_difference_takes_the_colder_of_two_equal():
    assert ramp.worst_difference([-40, 125], [0.5, 0.5], [0.499, 0.501])[0] == -40


@pytest.mark.parametrize("lengths", [(0, 0, 0), (3, 2, 3), (3, 3, 2)])
def test_worst_difference_needs_matching_curves(lengths):
    with pytest.raises(ramp.RampError, match="temperatures for"):
        ramp.worst_difference(*([0.5] * count for count in lengths))


def test_sensed_netlist_has_both_sources(netlist):
    text = ramp.sensed(netlist)
    assert re.search(r"(?m)^vms1 VFB MS1_DRAIN 0$", text) and re.search(r"(?m)^vdiode VA PAIR_VA 0$", text)
    assert re.search(r"(?m)^xms1_\d+\n\+ MS1_DRAIN SU ", text)
    assert re.search(r"(?m)^xpair\n\+ PAIR_VA VC VSS", text)


def test_sensed_netlist_needs_the_drain(netlist):
    with pytest.raises(ramp.RampError, match="found 0 MS1 drains"):
        ramp.sensed(re.sub(r"(?m)^(xms1_\d+\n\+ )VFB ", r"\1VSS ", netlist))


def test_stacks_removed_by_count(netlist, sizes):
    text = ramp.without(netlist, ("ms1", "msb"), sizes.switch_series)
    body = ramp.subcircuit_body(text, "solref_start")[0]
    assert not re.search(r"(?im)^xms[1b]_", body)
    assert text[:text.index(body)] == netlist[:netlist.index(ramp.subcircuit_body(netlist, "solref_start")[0])]
    assert re.search(r"(?m)^xmsc\n", text) and re.search(r"(?m)^xmsn_0\n", text)
    with pytest.raises(ramp.RampError, match=f"found {sizes.switch_series} MS1 devices in solref_start, expected 5"):
        ramp.without(netlist, ("ms1",), 5)


def test_follow_needs_every_point():
    with pytest.raises(ramp.RampError, match="gave 2 of 3 points"):
        ramp.read_follow({"hot_points": [3.0], "hot": [0.5, 0.5]}, "hot", 3, "MS1")
    with pytest.raises(ramp.RampError, match="gave 3 of 3 points"):
        ramp.read_follow({"hot_points": [2.0], "hot": [0.5] * 3}, "hot", 3, "MS1")


def test_ms1_runs_at_ff_hot_high(tmp_path, devices, resistors, sizes, netlist):
    die = trim.Die("ff_hot_high", "ff", "bcs", 1.32)
    found = ramp.ms1_study(die, (9, 15), devices, resistors, sizes, netlist, tmp_path, workers=3)
    assert found["temperatures"][0] == -40 and found["temperatures"][-1] == 125 and len(found["temperatures"]) == 166
    assert all(len(found[variant]) == 166 for variant in ramp.VARIANTS)
    assert 50e-9 < found["diode_a"] < 200e-9 and found["ms1_a"] > 0
    assert found["option"] == ramp.MS1_OPTIONS[0]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_failed_run_is_unsolved(tmp_path, devices, resistors, sizes):
    single_input = dataclasses.replace(sizes, input_parallel=1, input_series=1)
    rows = ramp.study([TYPICAL], CODES, devices, resistors, single_input, FAKE, tmp_path, SIGMA, temperatures=(27,), multiples=(0.0,),
                      options=ramp.OPTIONS[:1])
    assert rows[0]["state"] == "unsolved" and "nokit_device" in rows[0]["error"]


def test_wrong_kit_stops(tmp_path, devices, resistors, sizes, netlist):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ramp.study([TYPICAL], CODES, devices, resistors, sizes, netlist, tmp_path, SIGMA, kit="nokit", temperatures=(27,), multiples=(0.0,))


def test_typical_ramp_agrees_with_the_equation(tmp_path, devices, resistors, sizes, netlist):
    rows = ramp.study([TYPICAL], CODES, devices, resistors, sizes, netlist, tmp_path, SIGMA, temperatures=(27,), multiples=(0.0,))
    point = model.operating_point(model.Diodes(devices, "tt", sizes), resistors, sizes, "typ", 27)
    assert len(rows) == 1 and rows[0]["state"] == "started"
    assert rows[0]["on_vref"] == pytest.approx(point.vref, abs=0.005)
    assert rows[0]["ramp_vref"] == pytest.approx(point.vref, abs=0.005)


# ---------------------------------------------------------------------------
# Printed values, with ngspice replaced
# ---------------------------------------------------------------------------

def printed(ramp_vref=0.5, su=0.0, vdd=1.2, on=(0.5,)):
    return {"ramp_vref": [ramp_vref], "ramp_su": [su], "ramp_vdd": [vdd]}, {"on_vref": list(on)}


def low_supply(vref):
    """A case's answer at 0.95 V, with one on-state value at 27 C and two elsewhere."""
    return lambda case, option: printed(vref, vdd=0.95, on=(vref,) if "_27C_" in case else (vref, vref))


def ms1_printed(variant, ms1_a=0.1e-9, diode_a=100e-9, shift=0.0):
    """A variant's printed values: flat curves, the variants shift apart by shift."""
    level = 0.5 + shift * list(ramp.VARIANTS).index(variant)
    values = {"hot_points": [99.0], "hot": [level] * 99, "cold_points": [68.0], "cold": [level] * 68}
    if variant == "with":
        values |= {"ms1_a": [ms1_a], "diode_a": [diode_a], "su_v": [0.0]}
    return values


def replace_ngspice(monkeypatch, outcome, ms1=ms1_printed):
    """ngspice.run answers a case's decks from outcome(case, option) and the MS1 decks from ms1(variant)."""
    calls = []

    def run(deck, folder, kit="ihp-sg13g2", timeout=600):
        calls.append(folder)
        if folder.parent.parent.name == "ms1":
            return ms1(folder.parent.name)
        case, option, kind = folder.parent.parent.name, folder.parent.name, folder.name
        ramp_values, on_values = outcome(case, option)
        return ramp_values if kind == "ramp" else on_values

    monkeypatch.setattr(ngspice, "run", run)
    return calls


@pytest.fixture()
def study(devices, resistors, sizes, netlist, tmp_path):
    def run(temperatures=(27,), multiples=(0.0,)):
        return ramp.study([TYPICAL], CODES, devices, resistors, sizes, netlist, tmp_path, SIGMA, temperatures=temperatures,
                          multiples=multiples)
    return run


def test_study_reads_one_row_per_case(study, monkeypatch):
    def outcome(case, option):
        return printed(ramp_vref=0.30, su=0.2, on=(0.5, 0.49)) if case.startswith("tt_125") else printed()

    replace_ngspice(monkeypatch, outcome)
    rows = study(temperatures=(27, 125))
    assert [(row["celsius"], row["on_vref"], row["reached"], row["option"], row["r2_code"]) for row in rows] == [
        (27, 0.5, True, ramp.OPTIONS[0], 8), (125, 0.49, False, ramp.OPTIONS[0], 8),
    ]
    assert [row["state"] for row in rows] == ["started", "hung"]


def test_case_converging_only_with_the_second_option(study, monkeypatch):
    def outcome(case, option):
        if case.endswith("+1.5sigma"):
            if option == ramp.OPTIONS[0].replace("=", "_"):
                raise ngspice.SimulationError("singular matrix")
            return printed(ramp_vref=0.45, su=0.12, on=(0.45,))
        return printed()

    calls = replace_ngspice(monkeypatch, outcome)
    rows = study(multiples=(0.0, 1.5))
    assert [(row["state"], row["option"]) for row in rows] == [("started", ramp.OPTIONS[0]), ("held", ramp.OPTIONS[1])]
    # the ramp of the failed case stops its on-state run; only it is tried again
    assert [(path.parent.parent.name, path.parent.name) for path in calls[3:]] == [("tt_27C_+1.5sigma", "gmin_1e-11")] * 2
    assert ramp.ROW.fullmatch(ramp.row_line(rows[1])).groups()[-2:] == ("held", ramp.OPTIONS[1])


@pytest.mark.parametrize("failing", [{"+0sigma"}, {"+1.5sigma"}, {"+0sigma", "+1.5sigma"}])
def test_case_failing_every_option_is_an_unsolved_fault(study, monkeypatch, failing):
    def outcome(case, option):
        for suffix in failing:
            if case.endswith(suffix):
                raise ngspice.SimulationError(f"deck.sp: Warning: source stepping failed in case {suffix}")
        return printed()

    calls = replace_ngspice(monkeypatch, outcome)
    rows = study(multiples=(0.0, 1.5))
    assert [row["state"] == "unsolved" for row in rows] == [f"+{multiple:g}sigma" in failing for multiple in (0.0, 1.5)]
    assert {path.parent.name for path in calls} == {ramp.folder_name(option) for option in ramp.OPTIONS}
    faults = ramp.unsolved_faults(rows)
    assert len(faults) == len(failing)
    assert faults[-1].endswith(f"no solution with any option (source stepping failed in case {sorted(failing)[-1]})")
    text = ramp.report_text(rows, SIGMA, 1e-3, MS1, faults, NETLIST)
    assert f"{len(failing)} found no solution with any option and are listed as faults." in text


@pytest.mark.parametrize("vdd, passes", [
    (1.2 - 0.0049, True),
    (1.2 + 0.0049, True),
    (1.2 - 0.0051, False),
    (1.2 + 0.0051, False),
])
def test_study_needs_the_sweep_to_reach_the_supply(study, monkeypatch, vdd, passes):
    replace_ngspice(monkeypatch, lambda case, option: printed(vdd=vdd))
    if passes:
        assert len(study()) == 1
    else:
        with pytest.raises(ramp.RampError, match="stopped short of 1.2 V"):
            study()


@pytest.mark.parametrize("celsius, on", [(27, ()), (27, (0.5, 0.5)), (125, (0.5,)), (125, (0.5, 0.5, 0.5))])
def test_study_needs_one_on_state_per_step(study, monkeypatch, celsius, on):
    replace_ngspice(monkeypatch, lambda case, option: printed(on=on))
    with pytest.raises(ramp.RampError, match=f"printed {len(on)} on-state values"):
        study(temperatures=(celsius,))


@pytest.mark.parametrize("key", ["ramp_vref", "ramp_su", "ramp_vdd"])
@pytest.mark.parametrize("found", [[], [0.5, 0.5]])
def test_study_needs_one_value_of_each_ramp_result(study, monkeypatch, key, found):
    def outcome(case, option):
        ramp_values, on_values = printed()
        return ramp_values | {key: found}, on_values

    replace_ngspice(monkeypatch, outcome)
    with pytest.raises(ramp.RampError, match=f"printed {len(found)} values of {key}, not one"):
        study()


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

MS1 = {"die": "ff_hot_high", "process": "ff", "res": "bcs", "vdd": 1.32, "codes": (9, 15), "ms1_a": 0.2e-9, "diode_a": 100e-9,
       "su_v": 1e-4, "temperatures": [-40.0, 27.0, 125.0], "with": [0.5, 0.5, 0.5], "without": [0.5, 0.5, 0.49],
       "neither": [0.5, 0.5, 0.4999], "option": "rshunt=1e12"}


def row(die="tt", celsius=27.0, sigmas=0.0, ramp_vref=0.5, su=0.0, on_vref=0.5, state="started", option="rshunt=1e11"):
    return {"die": die, "celsius": celsius, "sigmas": sigmas, "offset_v": sigmas * SIGMA, "r2_code": 8, "r4_code": 8,
            "ramp_vref": ramp_vref, "su": su, "on_vref": on_vref, "state": state, "option": option}


def test_report_names_every_state():
    rows = [row(), row("ss_cold_low", -40, 3.0, 0.26, 0.2, 0.48, "hung"), row("ff_hot_low", 125, 0.0, 0.29, 0.0, 0.29, "below 0.4 V"),
            row("fs_high", -40, -1.5, 0.47, 0.13, 0.47, "held")]
    text = ramp.report_text(rows, 1.533e-3, 1.042e-3, MS1, [], NETLIST)
    assert "Of the 4 cases, 1 started, 1 hung, 1 were held and 1 sat below 0.4 V." in text
    assert "One sigma of input offset is 1.533 mV" in text and "1.042 mV from MN3 and MN4" in text
    assert "largest difference, -40 to 125 C, without MS1" in text and "+10.000 mV at 125 C" in text
    assert text.rstrip().endswith("4. Faults\n\n  none")


def test_report_reads_back(tmp_path):
    rows = [row(), row("ff_cold_high_rhigh", -40, -3.0, 0.5123, -0.0001, 0.5124, option="rshunt=1e12,itl2=1000"),
            row("tt_rhigh_up", 125, 1.5, 0.31, 0.2, 0.5, "hung"), row("sf_low", -40, 3.0, None, None, None, "unsolved", "-")]
    path = tmp_path / "report.txt"
    path.write_text(ramp.report_text(rows, 1.533e-3, 1.042e-3, MS1, ["a fault"], NETLIST))
    sigma, digest, found = ramp.read_report(path)
    assert sigma == pytest.approx(1.533e-3) and digest == NETLIST[1]
    assert [ramp.row_line(line) for line in found] == [ramp.row_line(line) for line in rows]


def test_merge_replaces_the_rerun_and_keeps_the_rest():
    kept = [row("tt", 27.0, 0.0), row("tt", 125.0, 0.0), row("sf_low", 27.0, 0.0), row("sf_low", 125.0, 0.0)]
    fresh = [row("sf_low", 27.0, 0.0, 0.3, state="hung"), row("sf_low", 125.0, 0.0, 0.45), row("sf_low", -40.0, 0.0, 0.46)]
    merged = ramp.merge(kept, fresh)
    assert [(line["die"], line["celsius"], line["ramp_vref"]) for line in merged] == [
        ("tt", 27.0, 0.5), ("tt", 125.0, 0.5), ("sf_low", 27.0, 0.3), ("sf_low", 125.0, 0.45), ("sf_low", -40.0, 0.46)]


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: garble(text, "  started      rshunt=1e11", "  startd       rshunt=1e11"), "line 27 is garbled"),
    (lambda text: garble(text, "0.5000   0.000", "0.5000   x.000"), "line 27 is garbled"),
    (lambda text: garble(text, "One sigma", "A sigma"), "no line giving one sigma"),
    (lambda text: garble(text, "SHA-256 is 0000", "SHA-256 is 000"), "no line giving the netlist's SHA-256"),
    (lambda text: garble(text, "solref ramp report", "solref trim report"), "not a ramp report"),
    (lambda text: text.split("\n  tt ")[0] + "\n", "the table of cases does not end"),
    (lambda text: re.sub(r"(?m)^  tt.*\n", "", text, count=2), "the table of cases is empty"),
    (lambda text: garble(text, "\n  tt_rhigh_up ", "\n  tt "), "a case appears twice"),
    (lambda text: garble(text, "                     C   sigma", "                     K   sigma"), "units line"),
    (lambda text: garble(text, "0.5000  started      rshunt=1e11", "     -  started      rshunt=1e11"), "line 27 is garbled"),
    (lambda text: garble(text, "  started      rshunt=1e11", "  unsolved     rshunt=1e11"), "line 27 is garbled"),
])
def test_garbled_report_is_refused(tmp_path, change, message):
    rows = [row(), row("tt_rhigh_up")]
    path = tmp_path / "report.txt"
    path.write_text(change(ramp.report_text(rows, 1.533e-3, 1.042e-3, MS1, [], NETLIST)))
    with pytest.raises(ramp.RampError, match=message):
        ramp.read_report(path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

@pytest.fixture()
def arguments(tmp_path, cases):
    def build(*extra, trim_table="trim.json"):
        return ["ramp", "--trim", str(cases / "ramp" / trim_table), "--work", str(tmp_path / "work"),
                "--report", str(tmp_path / "report.txt"), "--jobs", "2", *extra]
    return build


def existing_report(tmp_path, sigma, digest):
    """A report of tt and sf_low, written from the netlist of the digest given."""
    rows = [row(die, celsius, multiple, 0.4567) for die in ("tt", "sf_low") for celsius in ramp.TEMPERATURES for multiple in ramp.SIGMAS]
    text = ramp.report_text(rows, sigma, 1.042e-3, MS1, [], ("netlist/solref_vref.spice", digest))
    (tmp_path / "report.txt").write_text(text)
    return text


def test_corner_rerun_merges_into_the_report(tmp_path, arguments, monkeypatch, sigma, digest):
    before = existing_report(tmp_path, sigma, digest)
    calls = replace_ngspice(monkeypatch, low_supply(0.5123))
    assert command.main(arguments("--corner", "sf_low")) == 0
    assert {path.parent.parent.name.split("_")[0] for path in calls if "cases" in path.parts} == {"sf"}
    _, _, rows = ramp.read_report(tmp_path / "report.txt")
    assert [(line["die"], line["ramp_vref"]) for line in rows] == [("tt", 0.4567)] * 15 + [("sf_low", 0.5123)] * 15
    kept = [line for line in before.splitlines() if line.startswith("  tt ")][:15]
    assert [line for line in (tmp_path / "report.txt").read_text().splitlines() if line.startswith("  tt ")][:15] == kept


def test_corner_rerun_refuses_a_garbled_report(tmp_path, arguments, monkeypatch, sigma, digest, capsys):
    text = existing_report(tmp_path, sigma, digest).replace("  started      rshunt=1e11", "  started?     rshunt=1e11", 1)
    (tmp_path / "report.txt").write_text(text)
    calls = replace_ngspice(monkeypatch, lambda case, option: printed())
    assert command.main(arguments("--corner", "tt")) == 2
    assert "is garbled" in capsys.readouterr().err
    assert (tmp_path / "report.txt").read_text() == text and not calls


def test_corner_rerun_needs_a_report(tmp_path, arguments, monkeypatch, capsys):
    replace_ngspice(monkeypatch, lambda case, option: printed())
    assert command.main(arguments("--corner", "tt")) == 2
    assert "run the study without it first" in capsys.readouterr().err


def test_corner_rerun_needs_the_same_sigma(tmp_path, arguments, monkeypatch, sigma, digest, capsys):
    text = existing_report(tmp_path, sigma + 0.01e-3, digest)
    replace_ngspice(monkeypatch, lambda case, option: printed())
    assert command.main(arguments("--corner", "tt")) == 2
    assert "run the study without --corner" in capsys.readouterr().err
    assert (tmp_path / "report.txt").read_text() == text


def test_corner_rerun_needs_the_same_netlist(tmp_path, arguments, monkeypatch, sigma, capsys):
    text = existing_report(tmp_path, sigma, "1" * 64)
    calls = replace_ngspice(monkeypatch, lambda case, option: printed())
    assert command.main(arguments("--corner", "tt")) == 2
    assert "written from a netlist of SHA-256 111111111111" in capsys.readouterr().err
    assert (tmp_path / "report.txt").read_text() == text and not calls


def test_unknown_die_is_refused(arguments, capsys):
    assert command.main(arguments("--corner", "tt_nokit")) == 2
    assert "no die 'tt_nokit'" in capsys.readouterr().err


def test_command_refuses_a_die_missing_from_the_trim_table(tmp_path, arguments, monkeypatch, sigma, capsys):
    calls = replace_ngspice(monkeypatch, lambda case, option: printed())
    assert command.main(arguments(trim_table="trim_without_tt_rppd_up.json")) == 2
    assert "no trim codes for tt_rppd_up" in capsys.readouterr().err
    assert not calls and not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("flag", [False, True])
def test_leakage_fault_stops_the_command(tmp_path, arguments, monkeypatch, sigma, digest, capsys, flag):
    before = existing_report(tmp_path, sigma, digest)
    replace_ngspice(monkeypatch, low_supply(0.5), lambda variant: ms1_printed(variant, ms1_a=0.501e-9, shift=1e-3))
    extra = ("--write-failing",) if flag else ()
    assert command.main(arguments("--corner", "sf_low", *extra)) == 2
    error = capsys.readouterr().err
    after = (tmp_path / "report.txt").read_text()
    if flag:
        assert "written as asked" in error
        assert "  MS1 drains 0.501 nA at 125 C, 0.50% of the diode current (100.00 nA), over 0.5%" in after
    else:
        assert "nothing was written" in error and after == before
