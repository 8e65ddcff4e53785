#-------------------------------------------------------------------------------
# test_budget.py  Read budget and trimmed-offset distribution
#-------------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, trim
from model.parameters import Corner, ParameterError, corner_from_dict, load_corner

CASES = Path(__file__).resolve().parent / "cases"

# Two-sided Gaussian point at 1e-9, from erfc(z / sqrt(2)) = 1e-9
Z_1E9 = 6.109410


def corner(**changes):
    values = dict(name="test", C_sense=40e-15, I_cell=20e-6, I_leak=0.0, t_WL=0.8e-9,
                  t_window=150e-12, tau=40e-12, t_latch0=50e-12, t_out=0.25e-9,
                  sigma_uncal=1e-3, M=1.3e-3, N=0.6e-3, sigma_noise=0.0, V_swing=1.0)
    values.update(changes)
    return Corner(**values)


#-------------------------------------------------------------------------------
# Equations
#-------------------------------------------------------------------------------

def test_gaussian_point():
    assert math.erfc(Z_1E9 / math.sqrt(2.0)) == pytest.approx(1e-9, rel=1e-4)


def test_dV_SAE_hand_value():
    assert budget.dV_SAE(corner()) == pytest.approx(0.075, rel=1e-12)
    assert budget.dV_SAE(corner(t_window=300e-12)) == pytest.approx(0.150, rel=1e-12)
    assert budget.dV_SAE(corner(C_sense=80e-15)) == pytest.approx(0.0375, rel=1e-12)


def test_droop_of_unselected_cells():
    leaky = corner(I_leak=100e-9, t_window=200e-12)
    assert budget.V_droop(leaky) == pytest.approx(15 * 100e-9 * 200e-12 / 40e-15)
    assert budget.V_droop(leaky) == pytest.approx(7.5e-3)


def test_t_latch_hand_value():
    assert budget.t_latch(corner(), math.exp(-2.0)) == pytest.approx(130e-12, rel=1e-12)
    assert budget.t_latch(corner(), 1.0) == pytest.approx(50e-12, rel=1e-12)
    with pytest.raises(budget.BudgetError):
        budget.t_latch(corner(), 0.0)


def test_access_is_the_sum_of_its_parts():
    result = budget.access(corner(), 1e-9)
    assert result.t_window == pytest.approx(150e-12)
    assert result.dV_SAE == pytest.approx(0.075)
    assert result.margin == pytest.approx(0.015)
    assert result.t_latch == pytest.approx(50e-12 + 40e-12 * math.log(1.0 / 0.075))
    assert result.t_access == pytest.approx(0.8e-9 + 150e-12 + result.t_latch + 0.25e-9)


#-------------------------------------------------------------------------------
# Required differential and margin
#-------------------------------------------------------------------------------

def test_required_on_the_floor():
    assert budget.dV_required(corner(), 1e-9) == pytest.approx(0.060)


def test_required_from_offset_noise_and_droop():
    # untrimmed 20 mV sigma, 2 mV noise, 100 nA of leakage per cell over 150 ps
    wide = corner(sigma_uncal=20e-3, M=0.0, N=0.0, sigma_noise=2e-3, I_leak=100e-9)
    droop = 15 * 100e-9 * 150e-12 / 40e-15
    assert budget.dV_required(wide, 1e-9) == pytest.approx(Z_1E9 * 20e-3 + 3 * 2e-3 + droop, rel=1e-4)
    assert budget.dV_required(wide, 1e-9) == pytest.approx(0.1338, abs=1e-4)

    dry = dataclasses.replace(wide, I_leak=0.0)
    assert budget.dV_required(dry, 1e-9) == pytest.approx(Z_1E9 * 20e-3 + 3 * 2e-3, rel=1e-4)


def test_short_window_has_a_negative_margin():
    short = budget.access(corner(t_window=90e-12), 1e-9)
    assert short.dV_SAE == pytest.approx(0.045)
    assert short.margin == pytest.approx(-0.015)


def test_failure_rises_as_the_window_shrinks():
    wide = dict(sigma_uncal=20e-3, M=0.0, N=0.0)
    long = budget.access(corner(t_window=300e-12, **wide), 1e-9)
    short = budget.access(corner(t_window=100e-12, **wide), 1e-9)
    assert long.failure == pytest.approx(math.erfc(0.150 / (20e-3 * math.sqrt(2.0))), rel=1e-9)
    assert short.failure == pytest.approx(math.erfc(0.050 / (20e-3 * math.sqrt(2.0))), rel=1e-9)
    assert budget.access(corner(I_leak=2e-6), 1e-9).failure == 1.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_either_order(order):
    results = [budget.access(corner(name="long", t_window=200e-12), 1e-9),
               budget.access(corner(name="short", t_window=130e-12), 1e-9)]
    worst = budget.least_margin([results[index] for index in order])
    assert worst.corner == "short"
    assert worst.margin == pytest.approx(0.005)


def test_least_margin_of_nothing_raises():
    with pytest.raises(budget.BudgetError):
        budget.least_margin([])


#-------------------------------------------------------------------------------
# Trimmed offset
#-------------------------------------------------------------------------------

def test_residual_pieces():
    r = trim.residual([12.0, -12.0, 6.0, -6.0, 3.0, -3.0], 10.4, 4.8)
    assert r == pytest.approx([1.6, -1.6, 1.2, -1.2, 3.0, -3.0])


@pytest.mark.parametrize("v", [0.0, 4.0, 8.0, 24.0])
def test_untrimmed_tail_is_gaussian(v):
    assert trim.tail_probability(v, 8.0, 0.0, 0.0) == pytest.approx(
        math.erfc(v / (8.0 * math.sqrt(2.0))), rel=1e-12)
    assert trim.calibrated_sigma(8.0, 0.0, 0.0) == pytest.approx(8.0, rel=1e-12)


def test_trimmed_tail_keeps_the_uncalibrated_sigma():
    tail = trim.tail_probability(24.0, 8.0, 10.4, 4.8)
    untrimmed_beyond = math.erfc(34.4 / (8.0 * math.sqrt(2.0)))
    assert untrimmed_beyond == pytest.approx(1.71e-5, rel=0.01)
    assert tail == pytest.approx(untrimmed_beyond, rel=1e-9)

    gaussian_4mv = math.erfc(24.0 / (4.0 * math.sqrt(2.0)))
    assert gaussian_4mv == pytest.approx(1.97e-9, rel=0.01)
    assert tail > 1000 * gaussian_4mv


def test_quantile_inverts_the_tail():
    for probability in (1e-2, 1e-6, 1e-9):
        v = trim.offset_quantile(probability, 8.0, 10.4, 4.8)
        assert trim.tail_probability(v, 8.0, 10.4, 4.8) == pytest.approx(probability, rel=1e-6)
    assert trim.offset_quantile(1e-9, 8.0, 10.4, 4.8) == pytest.approx(
        Z_1E9 * 8.0 - 10.4, rel=1e-4)


def test_required_differential_adds_three_sigma_of_noise():
    offset = trim.offset_quantile(1e-9, 8.0, 10.4, 4.8)
    assert trim.required_differential(1e-9, 8.0, 10.4, 4.8, 1.5) == pytest.approx(offset + 4.5)


def test_exact_distribution_against_monte_carlo():
    sigma, M, N = 8.0, 10.4, 4.8
    samples = 400_000
    rng = np.random.default_rng(20240)
    r = trim.residual(rng.normal(0.0, sigma, samples), M, N)

    assert np.std(r) == pytest.approx(trim.calibrated_sigma(sigma, M, N), rel=0.01)
    for v in (1.0, 3.0, 5.0, 10.0, 15.0):
        exact = trim.tail_probability(v, sigma, M, N)
        counted = np.mean(np.abs(r) > v)
        spread = math.sqrt(exact * (1.0 - exact) / samples)
        assert abs(counted - exact) < 5.0 * spread, v


def test_calibrated_sigma_is_not_the_tail_sigma():
    sigma_cal = trim.calibrated_sigma(8.0, 10.4, 4.8)
    assert 0.3 * 8.0 < sigma_cal < 0.6 * 8.0
    gaussian_margin = Z_1E9 * sigma_cal
    assert trim.offset_quantile(1e-9, 8.0, 10.4, 4.8) > 1.5 * gaussian_margin


#-------------------------------------------------------------------------------
# Parameters
#-------------------------------------------------------------------------------

def test_case_files_load():
    slow = load_corner(CASES / "budget_slow.json")
    assert slow.name == "slow"
    assert slow.C_sense == pytest.approx(60e-15)
    assert slow.M == pytest.approx(10.4e-3)


def test_missing_parameter_raises():
    with pytest.raises(ParameterError, match="missing t_out"):
        load_corner(CASES / "budget_missing.json")


def test_text_parameter_raises():
    with pytest.raises(ParameterError, match="I_cell"):
        load_corner(CASES / "budget_text.json")


@pytest.mark.parametrize("key, value", [
    ("C_sense", 0.0), ("tau", -1e-12), ("I_cell", True), ("N", 20e-3),
    ("sigma_noise", float("nan")), ("V_swing", None), ("t_window", 0.0), ("t_window", "290p"),
])
def test_bad_parameter_raises(key, value):
    values = json.loads((CASES / "budget_slow.json").read_text())
    values[key] = value
    with pytest.raises(ParameterError):
        corner_from_dict(values, "bad")


def test_unknown_parameter_raises():
    values = json.loads((CASES / "budget_slow.json").read_text())
    values["C_bitline"] = 20e-15
    with pytest.raises(ParameterError, match="C_bitline"):
        corner_from_dict(values, "bad")


def test_chain_stage_file_raises():
    values = json.loads((CASES / "budget_slow.json").read_text())
    values["t_stage"] = values.pop("t_window")
    with pytest.raises(ParameterError, match="t_stage"):
        corner_from_dict(values, "old")
    del values["t_stage"]
    with pytest.raises(ParameterError, match="missing t_window"):
        corner_from_dict(values, "old")


def test_file_that_is_not_json_raises(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"C_sense": 60e-15,')
    with pytest.raises(ParameterError):
        load_corner(path)


#-------------------------------------------------------------------------------
# Command
#-------------------------------------------------------------------------------

def test_command_prints_each_corner(capsys):
    files = [str(CASES / "budget_slow.json"), str(CASES / "budget_typical.json")]
    assert budget.main(files) == 0
    out = capsys.readouterr().out
    assert "recorded value, not a run" in out.splitlines()[0]
    rows = [line.split() for line in out.splitlines() if line.startswith(("slow", "typical"))]
    assert [row[0] for row in rows] == ["slow", "typical"]
    for row in rows:
        dv_req, dv_sae, margin = (float(value) for value in row[2:5])
        t_wl, t_window, t_latch, t_out, t_access = (float(value) for value in row[5:10])
        assert margin == pytest.approx(dv_sae - dv_req, abs=0.11)
        assert t_access == pytest.approx(t_wl + t_window + t_latch + t_out, abs=2e-3)

    # slow: 18 uA for 0.29 ns into 60 fF
    assert float(rows[0][3]) == pytest.approx(87.0, abs=0.05)
    assert float(rows[0][6]) == pytest.approx(0.290)
    assert out.splitlines()[-1] == "least margin 27.0 mV at slow"


def test_command_picks_the_least_margin_in_either_order(capsys):
    files = [str(CASES / "budget_typical.json"), str(CASES / "budget_slow.json")]
    assert budget.main(files) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "least margin 27.0 mV at slow"


def test_command_fails_on_a_bad_file(capsys):
    assert budget.main([str(CASES / "budget_missing.json")]) == 1
    assert "missing t_out" in capsys.readouterr().err
