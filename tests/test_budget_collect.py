#-------------------------------------------------------------------------------
# test_budget_collect.py  Read-budget collector, fits and parsing
#-------------------------------------------------------------------------------

import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "budget"))

import collect
from collect import CollectError
from model.parameters import corner_from_dict

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / f"budget_collect_{name}"


def synthetic(t0, tau, v_swing, inputs):
    return [(dv, t0 + tau * math.log(v_swing / dv)) for dv in inputs]


CASE_LOGS = {name: case(f"{name}.log") for name in ("csense", "icell", "leak", "timing", "latch", "noise", "trim")}

#-------------------------------------------------------------------------------
# Latch fit
#-------------------------------------------------------------------------------

def test_fit_recovers_synthetic_points():
    points = synthetic(12e-12, 35e-12, 0.6, [0.005, 0.02, 0.08])
    t0, tau, free = collect.fit_latch(points, 0.6)
    assert tau == pytest.approx(35e-12, rel=1e-9)
    assert t0 == pytest.approx(12e-12, rel=1e-9)
    assert free == pytest.approx((12e-12, 35e-12), rel=1e-9)


def test_fit_tells_tau_from_twice_tau():
    slow = collect.fit_latch(synthetic(10e-12, 80e-12, 0.54, [0.004, 0.018, 0.078]), 0.54)
    fast = collect.fit_latch(synthetic(10e-12, 40e-12, 0.54, [0.004, 0.018, 0.078]), 0.54)
    assert slow[1] / fast[1] == pytest.approx(2.0, rel=1e-9)
    assert fast[1] == pytest.approx(40e-12, rel=1e-9)


def test_fit_least_squares_on_scattered_points():
    # ln(0.6/dv) = 2, 3, 4 exactly; t = 100, 130, 180 ps gives slope 40, intercept 16.67
    points = [(0.6 / math.exp(x), t * 1e-12) for x, t in ((2, 100), (3, 130), (4, 180))]
    t0, tau, _ = collect.fit_latch(points, 0.6)
    assert tau == pytest.approx(40e-12, rel=1e-9)
    assert t0 == pytest.approx(50e-12 / 3, rel=1e-9)


def test_fit_holds_a_negative_intercept_at_zero():
    points = synthetic(-16e-12, 36.6e-12, 0.6, [0.0044, 0.0194, 0.0797])
    t0, tau, free = collect.fit_latch(points, 0.6)
    x = [math.log(0.6 / dv) for dv, _ in points]
    t = [time for _, time in points]
    assert t0 == 0.0
    assert tau == pytest.approx(sum(a * b for a, b in zip(x, t)) / sum(a * a for a in x), rel=1e-9)
    assert free == pytest.approx((-16e-12, 36.6e-12), rel=1e-9)


def test_fit_rejects_a_delay_that_grows_with_input():
    points = [(dv, 1e-10 - 3e-11 * math.log(0.6 / dv)) for dv in (0.005, 0.02, 0.08)]
    with pytest.raises(CollectError):
        collect.fit_latch(points, 0.6)


@pytest.mark.parametrize("points", [
    [(0.005, 2e-10), (0.08, 6e-11)],
    [(0.0, 2e-10), (0.02, 1e-10), (0.08, 6e-11)],
    [(-0.005, 2e-10), (0.02, 1e-10), (0.08, 6e-11)],
    [(0.005, 2e-10), (0.02, 1e-10), (0.7, 6e-11)],
    [(0.005, 2e-10), (0.02, math.nan), (0.08, 6e-11)],
    [(0.005, 2e-10), (0.006, 1.9e-10), (0.007, 1.8e-10)],
])
def test_fit_rejects_bad_points(points):
    with pytest.raises(CollectError):
        collect.fit_latch(points, 0.6)


#-------------------------------------------------------------------------------
# Noise integration
#-------------------------------------------------------------------------------

def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = log_grid(1e3, 1e11, 20)
    density = [2e-8] * len(frequency)
    sigma = collect.integrated_noise(frequency, density, 6.25e9)
    assert sigma == pytest.approx(2e-8 * math.sqrt(6.25e9 - 1e3), rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = log_grid(1e3, 1e9, 20)
    density = [math.sqrt(1e-10 / f) for f in frequency]
    sigma = collect.integrated_noise(frequency, density, 1e8)
    assert sigma == pytest.approx(math.sqrt(1e-10 * math.log(1e5)), rel=3e-3)


def test_band_edge_between_points_is_interpolated():
    frequency = [1e3, 1e6, 1e9]
    density = [1e-8, 1e-8, 1e-8]
    assert collect.integrated_noise(frequency, density, 5e8) == pytest.approx(1e-8 * math.sqrt(5e8 - 1e3), rel=1e-9)


@pytest.mark.parametrize("edge", [1e3, 2e11, 10.0])
def test_band_edge_outside_the_spectrum_raises(edge):
    with pytest.raises(CollectError):
        collect.integrated_noise(log_grid(1e3, 1e11, 20), [1e-8] * 161, edge)


def test_noise_file_is_read():
    frequency, density = collect.noise_spectrum(case("noise.txt"))
    assert len(frequency) == 161
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e11)
    assert set(density) == {2e-8}


@pytest.mark.parametrize("text", [
    "",
    " 1.0e3  2.0e-8\n",
    " frequency inoise_spectrum\n" + "".join(f" {10 ** (3 + i)}  2e-8\n" for i in range(3)),
    " frequency inoise_spectrum\n" + "".join(f" {10 ** (3 + i)}  2e-8\n" for i in range(12)).replace("1000000 ", "1e6x "),
    " frequency inoise_spectrum\n" + "".join(f" {10 ** (3 + i % 6)}  2e-8\n" for i in range(12)),
    " frequency inoise_spectrum\n" + "".join(f" {10 ** (3 + i)}  nan\n" for i in range(12)),
    " frequency inoise_spectrum\n" + "".join(f" {10 ** (3 + i)}\n" for i in range(12)),
])
def test_garbled_noise_file_raises(tmp_path, text):
    path = tmp_path / "latch_noise.txt"
    path.write_text(text)
    with pytest.raises(CollectError):
        collect.noise_spectrum(path)


def test_missing_noise_file_raises(tmp_path):
    with pytest.raises(CollectError):
        collect.noise_spectrum(tmp_path / "latch_noise.txt")


#-------------------------------------------------------------------------------
# Logs
#-------------------------------------------------------------------------------

def test_figures_are_read():
    assert collect.figures(case("timing.log"), ["t_wl_ps", "t_window_ps"]) == {"t_wl_ps": 492.0, "t_window_ps": 82.5}


@pytest.mark.parametrize("name, figure", [
    ("timing.log", "t_latch_ps"),
    ("timing.log", "t_stage_ps"),
    ("error.log", "csense_ff"),
    ("checkvalid.log", "csense_ff"),
    ("garbled.log", "csense_ff"),
    ("empty_figure.log", "rppd_noise_ratio"),
    ("absent.log", "csense_ff"),
])
def test_missing_or_garbled_figure_raises(name, figure):
    with pytest.raises(CollectError):
        collect.figures(case(name), [figure])


#-------------------------------------------------------------------------------
# Trim steps and the offset record
#-------------------------------------------------------------------------------

def test_trim_steps_from_trip_points():
    M, N = collect.trim_steps({"00": 0.15, "20": 9.41, "10": 4.64})
    assert M == pytest.approx(9.26e-3, rel=1e-9)
    assert N == pytest.approx(4.49e-3, rel=1e-9)
    assert collect.trim_steps({"00": -0.1, "20": -9.1, "10": -4.6}) == pytest.approx((9.0e-3, 4.5e-3))


@pytest.mark.parametrize("offsets", [
    {"00": 0.0, "20": 9.0, "10": -4.0},
    {"00": 0.0, "20": 4.0, "10": 9.0},
    {"00": 1.0, "20": 9.0, "10": 1.0},
])
def test_trim_steps_reject_inconsistent_codes(offsets):
    with pytest.raises(CollectError):
        collect.trim_steps(offsets)


def test_recorded_sigma():
    sigma, source = collect.recorded_sigma("ss_cold", case("record.csv"))
    assert sigma == pytest.approx(8.0e-3, rel=1e-12)
    assert source == "offset bench at ss_cold"


@pytest.mark.parametrize("text", [
    "corner,sigma_uncal_mv,source\ntt,7.0,estimate\n",
    "corner,sigma_uncal_mv,source\nff_hot,7.0,estimate\nff_hot,7.5,estimate\n",
    "corner,sigma_uncal_mv,source\nff_hot,seven,estimate\n",
    "corner,sigma_uncal_mv,source\nff_hot,0,estimate\n",
    "corner,sigma_uncal_mv,source\nff_hot,7.0,\n",
    "corner,sigma_uncal_mv,source\nff_hot,7.0\n",
    "corner,sigma_mv,source\nff_hot,7.0,estimate\n",
    "",
])
def test_bad_record_raises(tmp_path, text):
    path = tmp_path / "offset_record.csv"
    path.write_text(text)
    with pytest.raises(CollectError):
        collect.recorded_sigma("ff_hot", path)


def test_committed_record_covers_every_locked_corner():
    with open(ROOT / "signoff" / "sahrix.limits.toml", "rb") as handle:
        corners = [entry["name"] for entry in tomllib.load(handle)["corner"]]
    with open(collect.RECORD, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert sorted(row["corner"] for row in rows) == sorted(corners)
    for corner in corners:
        sigma, source = collect.recorded_sigma(corner)
        assert sigma > 0 and source


#-------------------------------------------------------------------------------
# Whole corner
#-------------------------------------------------------------------------------

def test_corner_parameters_from_case_logs():
    values, notes = collect.corner_parameters("tt", CASE_LOGS, case("noise.txt"), case("record.csv"))
    assert values["C_sense"] == pytest.approx(37.5e-15, rel=1e-9)
    assert values["I_cell"] == pytest.approx(69.4e-6, rel=1e-9)
    assert values["I_leak"] == pytest.approx(4.7e-12, rel=1e-9)
    assert values["t_WL"] == pytest.approx(492e-12, rel=1e-9)
    assert values["t_window"] == pytest.approx(82.5e-12, rel=1e-9)
    assert values["V_swing"] == pytest.approx(0.6, rel=1e-12)
    assert values["tau"] == pytest.approx(40e-12, rel=1e-6)
    assert values["t_latch0"] == pytest.approx(10e-12, rel=1e-4)
    assert values["t_out"] == pytest.approx(298.8e-12, rel=1e-9)
    assert values["sigma_noise"] == pytest.approx(2e-8 * math.sqrt(1 / (4 * 40e-12) - 1e3), rel=1e-5)
    assert values["M"] == pytest.approx(9.26e-3, rel=1e-9)
    assert values["N"] == pytest.approx(4.49e-3, rel=1e-9)
    assert values["sigma_uncal"] == pytest.approx(7.5e-3, rel=1e-12)
    assert corner_from_dict(values, "tt").name == "tt"
    assert any("estimate from .noise" in note for note in notes)
    assert any("recorded figure" in note and "not a run" in note for note in notes)


def test_timing_log_without_the_window_raises(tmp_path):
    text = case("timing.log").read_text().replace("t_window_ps = 82.5\n", "t_stage_ps = 48.75\n")
    (tmp_path / "timing.log").write_text(text)
    logs = dict(CASE_LOGS, timing=tmp_path / "timing.log")
    with pytest.raises(CollectError, match="t_window_ps"):
        collect.corner_parameters("tt", logs, case("noise.txt"), case("record.csv"))


@pytest.mark.parametrize("window", ["0", "-12.5"])
def test_window_that_is_not_positive_raises(tmp_path, window):
    text = case("timing.log").read_text().replace("t_window_ps = 82.5", f"t_window_ps = {window}")
    (tmp_path / "timing.log").write_text(text)
    logs = dict(CASE_LOGS, timing=tmp_path / "timing.log")
    with pytest.raises(CollectError, match="t_window"):
        collect.corner_parameters("tt", logs, case("noise.txt"), case("record.csv"))


def test_core_is_copied_with_absolute_includes(tmp_path):
    (tmp_path / "part.sp").write_text(".subckt part A\n.ends part\n")
    core = tmp_path / "core.sp"
    core.write_text('* core\n.include part.sp\n.include "/abs/other.sp"\n.subckt core A B\nX1 A part\n.ends core\n')
    text = collect.core_netlist(core)
    assert f".include {tmp_path / 'part.sp'}" in text.splitlines()
    assert ".include /abs/other.sp" in text.splitlines()
    assert ".subckt core A B" in text.splitlines()


def test_core_file_without_the_core_raises(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text(".subckt sa A B\n.ends sa\n")
    with pytest.raises(CollectError):
        collect.core_netlist(core)


def test_committed_core_is_found():
    text = collect.core_netlist()
    assert f".include {ROOT / 'cells' / 'sa.sp'}" in text.splitlines()


def test_corner_without_a_log_raises(tmp_path):
    logs = dict(CASE_LOGS, trim=tmp_path / "trim.log")
    with pytest.raises(CollectError):
        collect.corner_parameters("tt", logs, case("noise.txt"), case("record.csv"))


def test_latch_log_short_of_a_read_raises(tmp_path):
    text = case("latch.log").read_text().replace("out_ps_4 = 177.1\n", "")
    (tmp_path / "latch.log").write_text(text)
    logs = dict(CASE_LOGS, latch=tmp_path / "latch.log")
    with pytest.raises(CollectError):
        collect.corner_parameters("tt", logs, case("noise.txt"), case("record.csv"))


def test_corner_missing_from_the_record_raises():
    with pytest.raises(CollectError):
        collect.corner_parameters("fs_hot", CASE_LOGS, case("noise.txt"), case("record.csv"))


def test_json_is_written_whole(tmp_path):
    values, _ = collect.corner_parameters("tt", CASE_LOGS, case("noise.txt"), case("record.csv"))
    out = tmp_path / "model" / "tt.json"
    collect.write_json(values, out)
    assert corner_from_dict(json.loads(out.read_text()), "tt").C_sense == pytest.approx(37.5e-15)
    assert not list(out.parent.glob("*.tmp"))


#-------------------------------------------------------------------------------
# Trip point over a narrowed bracket
#-------------------------------------------------------------------------------

class LinearLatch:
    """Decides 1 above trip_mv; the differential at SAE is 0.9 of the source's."""

    def __init__(self, trip_mv):
        self.trip_mv = trip_mv
        self.runs = 0

    def read(self, dv_mv, code):
        self.runs += 1
        return dv_mv > self.trip_mv, 0.9 * dv_mv


def test_trip_between_finds_the_trip_point():
    latch = LinearLatch(4.3)
    threshold, at_sae = collect.trip_between(latch, (1, 0), -1.0, 10.5)
    assert threshold == pytest.approx(4.3, abs=0.5)
    assert at_sae == pytest.approx(0.9 * 4.3, abs=0.45)
    assert latch.runs <= 8


def test_trip_outside_the_bracket_raises():
    with pytest.raises(collect.BisectionError):
        collect.trip_between(LinearLatch(12.0), (1, 0), -1.0, 10.5)
