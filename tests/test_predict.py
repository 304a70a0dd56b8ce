# ---------------------------------------------------------------------------
# test_predict.py : prediction, predict bench and the R1/R2 swap fault
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

from solref import bench, characterise, model, ngspice, predict, sizing

CORNERS = "signoff/solref.limits.toml"


@pytest.fixture(scope="module")
def devices(root):
    return characterise.load(root / "design" / "devices.json")


@pytest.fixture(scope="module")
def rhigh():
    return model.read_rhigh()


def corner(root, name):
    return model.find_corner(model.read_corners(root / CORNERS), name)


def predicted_vref(folder, sizes):
    done = subprocess.run([sys.executable, "-m", "solref", "predict", "--corner", "tt", "--sizing", str(sizes)],
                          cwd=folder, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(folder)})
    assert done.returncode == 0, done.stderr
    return float(next(line for line in done.stdout.splitlines() if line.startswith("vref_v = ")).split("=")[1])


def patched_copy(root, target):
    for part in ("solref", "design", "signoff", "tests"):
        shutil.copytree(root / part, target / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "faults" / "swap_r1_r2.patch")], cwd=target, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


# R1/R2 swap fault (D7)

def test_patch_starts_as_a_deliberate_bug(root):
    assert (root / "tests" / "faults" / "swap_r1_r2.patch").read_text().startswith("Deliberate test bug")


def test_swap_moves_the_first_value_prediction(root, tmp_path):
    case = root / "tests" / "cases" / "sizing" / "first_values.toml"
    clean = predicted_vref(root, case)
    swapped = predicted_vref(patched_copy(root, tmp_path / "copy"), case)
    assert abs(swapped - clean) > 0.050


def test_swap_moves_the_design_by_the_hand_figure(root, tmp_path, devices, rhigh):
    """Exchanging R1 and R2 changes the branch current by VGS2·(1/R1 - 1/R2)."""
    sizes = root / "design" / "sizing.toml"
    values = sizing.load(sizes)
    point = model.operating_point(model.Diodes(devices, "tt"), rhigh, values, "typ", 27)
    hand = point.vgs2 * (1 / point.r1 - 1 / point.r2) * point.r4
    clean = predicted_vref(root, sizes)
    swapped = predicted_vref(patched_copy(root, tmp_path / "copy"), sizes)
    assert swapped - clean == pytest.approx(hand, rel=0.02)


# Corner model (D1)

def test_bcs_and_wcs_differ_by_the_hand_figure(root, devices, rhigh):
    """The diode current follows the sheet resistance, so VGS1 and ΔVGS move with the resistor corner.

    By hand, with slope factors n1 and n8 taken from gm/Id at the mean current: the current ratio r
    obeys ln r = ln(1700/1020) + (n1 - n8)·VT·ln r / ΔVGS, and VREF moves by
    VT·ln r·(n1·R4/R2 + (n1 - n8)·R4/R1).
    """
    values = sizing.load(root / "design" / "sizing.toml")
    diodes = model.Diodes(devices, "tt")
    best, worst = (model.operating_point(diodes, rhigh, values, res, 27) for res in ("bcs", "wcs"))
    thermal = model.thermal_voltage(27)
    middle = math.sqrt(best.diode_current * worst.diode_current)
    n1, n8 = (1 / (gm_id * thermal) for gm_id in (diodes.gm_id1(27, middle), diodes.gm_id8(27, middle)))
    delta = diodes.vgs1(27, middle) - diodes.vgs8(27, middle)
    log_ratio = math.log(1700 / 1020) / (1 - (n1 - n8) * thermal / delta)
    hand = thermal * log_ratio * (n1 * values.r4_segments / values.r2_segments + (n1 - n8) * values.r4_segments / values.r1_segments)
    assert best.vref - worst.vref == pytest.approx(hand, rel=0.2)


def test_corner_model_is_not_keyed_by_mos_corner_alone(root, devices, rhigh):
    values = sizing.load(root / "design" / "sizing.toml")
    diodes = model.Diodes(devices, "tt")
    best, worst = (model.operating_point(diodes, rhigh, values, res, 27) for res in ("bcs", "wcs"))
    assert best.diode_current / worst.diode_current > 1700 / 1020
    assert best.vref - worst.vref > 0.010


def test_rhigh_segment_agrees_with_ngspice(tmp_path, rhigh):
    models = ngspice.kit_root("ihp-sg13g2") / ngspice.MODELS
    deck = (f"* rhigh segment\n.lib {models}/cornerRES.lib res_bcs\nv1 a 0 0.1\nxr a 0 0 rhigh w=0.5u l=40u\n"
            ".control\noption temp = 125\nop\nlet ohm = -0.1 / i(v1)\nprint ohm\n.endc\n.end\n")
    simulated = ngspice.run(deck, tmp_path)["ohm"][0]
    assert simulated == pytest.approx(rhigh.segment("bcs", 125, 0.5, 40.0), rel=1e-3)


# Prediction

def test_prediction_covers_the_grid(root, devices, rhigh):
    values, tc = predict.predict(devices, rhigh, sizing.load(root / "design" / "sizing.toml"), corner(root, "tt"))
    assert sorted(values) == devices["temperatures_c"]
    assert tc == pytest.approx(model.box_tc_ppm(values, 165))


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nocorner"], "no corner 'nocorner'"),
    (["--corner", "tt", "--kit", "nokit"], "kit nokit not found"),
    (["--corner", "tt", "--devices", "absent.json"], "no such file"),
])
def test_predict_stops_on_bad_input(root, arguments, message):
    done = subprocess.run([sys.executable, "-m", "solref", "predict", *arguments], cwd=root, capture_output=True, text=True)
    assert done.returncode == 2
    assert message in done.stderr


# Predict bench

@pytest.mark.parametrize("order", [(-40, 27, 125), (125, 27, -40)])
def test_compare_takes_the_worst_temperature_in_any_order(order):
    simulated = {-40: 0.500, 27: 0.500, 125: 0.500}
    predicted = {-40: 0.501, 27: 0.500, 125: 0.497}
    error_mv, tc_error = bench.compare({key: predicted[key] for key in order}, {key: simulated[key] for key in order})
    assert error_mv == pytest.approx(3.0)
    assert tc_error == pytest.approx(0.004 / (0.5 * 165) * 1e6)


def test_compare_refuses_different_grids():
    with pytest.raises(bench.BenchError):
        bench.compare({27: 0.5, 125: 0.5}, {27: 0.5, 120: 0.5})


def test_grid_of_the_characterisation(devices):
    assert bench.grid(devices["temperatures_c"]) == (5, 25, -40, 125)
    with pytest.raises(bench.BenchError):
        bench.grid([-40, -35, -20, 27])


def test_bench_outside_signoff_fails(root, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.run(root)


def test_bench_fails_when_ngspice_fails(root, tmp_path, devices, rhigh):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no solref_vref here\n")
    point = model.operating_point(model.Diodes(devices, "tt"), rhigh, sizing.load(root / "design" / "sizing.toml"), "typ", 27)
    with pytest.raises(ngspice.SimulationError):
        bench.simulate(corner(root, "tt"), devices["temperatures_c"], point, header, netlist, tmp_path / "run")
