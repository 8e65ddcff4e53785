#-------------------------------------------------------------------------------
# test_measure.py  March and power measurements on known waveforms
#-------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahrix import measure
from sahrix.measure import Wave, WaveError
from sahrix.pattern import march_pattern, power_pattern

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD   = 1.2

#-------------------------------------------------------------------------------
# Synthetic slice
#-------------------------------------------------------------------------------

EDGE_S        = 40e-12
SAE_AT_S      = 1.0e-9
DEVELOP_S     = 0.5e-9
BASE_ACCESS_S = 1.3e-9
BASE_DV_V     = 0.080
IDLE_A        = 100e-6
SPIKE_A       = 200e-6
WRITE_SPIKE_A = 400e-6
BASE_SWING_V  = 0.150
SPIKE_S       = 0.2e-9
RESET_A       = 1e-3


class Slice:
    """Piecewise-linear waveforms of a slice that runs a pattern as told."""

    def __init__(self, pattern, vdd=VDD):
        self.pattern = pattern
        self.vdd = vdd
        reads = [index for index, _ in pattern.reads()]
        self.access = dict.fromkeys(reads, BASE_ACCESS_S)
        self.dv = dict.fromkeys(reads, BASE_DV_V)
        self.swing = dict.fromkeys(reads, BASE_SWING_V)
        self.half_swing = dict.fromkeys(reads, 0.0)   # on BL of the next column
        self.droop = dict.fromkeys(reads, vdd)       # losing data line after SAE
        self.stuck = set()         # DOUT keeps its old value
        self.unclear = set()       # DOUT stops just above mid-rail
        self.no_sae = set()
        self.clock_delay = 0.0
        self.clock_missing = None
        self.release_delay = 0.1e-9
        self.cal_done_clocks = 5.5  # after release, None for never
        self.reset_rises = True
        self.stop = pattern.stop

    def edge(self, index):
        return self.pattern.edge(index)

    def ramp(self, points, time, level):
        points.append((time - EDGE_S / 2, points[-1][1]))
        points.append((time + EDGE_S / 2, level))

    def signals(self):
        pattern, vdd, period = self.pattern, self.vdd, self.pattern.period
        count = len(pattern.cycles)

        clk = [(0.0, 0.0)]
        for index in range(count):
            if index == self.clock_missing:
                continue
            self.ramp(clk, self.edge(index) + self.clock_delay, vdd)
            self.ramp(clk, self.edge(index) + self.clock_delay + period / 2, 0.0)

        release = self.edge(2) - period / 2 + self.release_delay
        rst_n = [(0.0, 0.0)]
        if self.reset_rises:
            self.ramp(rst_n, release, vdd)

        cal_done = [(0.0, 0.0)]
        if self.cal_done_clocks is not None:
            self.ramp(cal_done, release + self.cal_done_clocks * period, vdd)

        dout, sae = [(0.0, 0.0)], [(0.0, 0.0)]
        dl, dlb = [(0.0, vdd)], [(0.0, vdd)]
        bitlines = {name: [(0.0, vdd)] for name in measure.BITLINES}
        calibration = [index for index, cycle in enumerate(pattern.cycles)
                       if cycle.op == "idle"]
        for index in calibration:
            self.ramp(sae, self.edge(index) + SAE_AT_S, vdd)
            self.ramp(sae, self.edge(index) + 2 * SAE_AT_S, 0.0)

        for index, cycle in pattern.reads():
            start = self.edge(index)
            if index not in self.stuck:
                level = 0.55 * vdd if index in self.unclear else vdd * cycle.expect
                if level != dout[-1][1]:
                    self.ramp(dout, start + self.clock_delay + self.access[index], level)

            if index not in self.no_sae:
                self.ramp(sae, start + SAE_AT_S, vdd)
                self.ramp(sae, start + 2 * SAE_AT_S, 0.0)

            line = bitlines[f"{'blb' if cycle.expect else 'bl'}{cycle.address % 4}"]
            line += [(start + SAE_AT_S - DEVELOP_S, vdd), (start + SAE_AT_S + EDGE_S, vdd - self.swing[index]),
                     (start + period / 2 + 0.2e-9, vdd - self.swing[index]), (start + period / 2 + 0.4e-9, vdd)]

            if self.half_swing[index]:
                half = bitlines[f"bl{(cycle.address + 1) % 4}"]
                half += [(start + SAE_AT_S - DEVELOP_S, vdd), (start + SAE_AT_S + EDGE_S, vdd - self.half_swing[index]),
                         (start + period / 2 + 0.2e-9, vdd - self.half_swing[index]),
                         (start + period / 2 + 0.4e-9, vdd)]

            floor = vdd - self.droop[index]
            falling = dlb if cycle.expect else dl
            falling += [(start + SAE_AT_S - DEVELOP_S, vdd),
                        (start + SAE_AT_S - EDGE_S, vdd - self.dv[index]),
                        (start + SAE_AT_S + EDGE_S, vdd - self.dv[index]),
                        (start + SAE_AT_S + 0.3e-9, floor),
                        (start + period / 2 + 0.2e-9, floor),
                        (start + period / 2 + 0.4e-9, vdd)]

        window_start, window_stop = pattern.window
        i_vdd = [(0.0, RESET_A), (window_start - 1e-9, RESET_A),
                 (window_start - 0.9e-9, IDLE_A)]
        for index in range(count):
            start = self.edge(index) + 0.1e-9
            spike = WRITE_SPIKE_A if pattern.cycles[index].op == "write" else SPIKE_A
            if start > window_start:
                i_vdd += [(start, IDLE_A), (start + SPIKE_S / 2, IDLE_A + spike),
                          (start + SPIKE_S, IDLE_A)]

        signals = {"clk": clk, "rst_n": rst_n, "cal_done": cal_done, "dout": dout,
                   "sae": sae, "dl": dl, "dlb": dlb, "i_vdd": i_vdd, **bitlines}
        for points in signals.values():
            points.append((self.stop, points[-1][1]))
        return signals

    def wave(self, seed=1):
        signals = self.signals()
        rng = np.random.default_rng(seed)
        corners = [time for points in signals.values() for time, _ in points]
        extra = rng.uniform(0.0, self.stop, 20 * len(self.pattern.cycles))
        time = np.unique(np.clip(np.concatenate([corners, extra]), 0.0, self.stop))
        columns = {"time": time}
        for name, points in signals.items():
            times, values = zip(*points)
            columns[name] = np.interp(time, times, values)
        return Wave(columns)


def write_wave(wave, path, names):
    header = " ".join(name if name in ("time", "i_vdd") else f"v({name})" for name in names)
    data = np.column_stack([wave[name] for name in names])
    with open(path, "w") as file:
        file.write(f" {header}\n")
        np.savetxt(file, data, fmt="% .8e")


#-------------------------------------------------------------------------------
# Crossings
#-------------------------------------------------------------------------------

def test_crossings_known_times():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([3.5])


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


#-------------------------------------------------------------------------------
# March figures
#-------------------------------------------------------------------------------

def test_clean_march():
    bench = Slice(march_pattern())
    wave = bench.wave()
    assert measure.bit_errors(wave, bench.pattern, VDD) == 0
    assert measure.access_ns(wave, bench.pattern, VDD) == pytest.approx(1.3, abs=1e-6)
    assert measure.dv_sae_mv(wave, bench.pattern, VDD) == pytest.approx(80.0, abs=1e-6)
    assert measure.cal_clocks(wave, bench.pattern, VDD) == 6


def test_access_counts_from_the_clock_pin():
    bench = Slice(march_pattern())
    bench.clock_delay = 0.3e-9
    assert measure.access_ns(bench.wave(), bench.pattern, VDD) == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("slow_read", [76, 148])
def test_access_takes_the_worst_read(slow_read):
    bench = Slice(march_pattern())
    other = 148 if slow_read == 76 else 76
    bench.access[slow_read] = 2.35e-9
    bench.access[other] = 1.9e-9
    wave = bench.wave()
    assert measure.access_ns(wave, bench.pattern, VDD) == pytest.approx(2.35, abs=1e-6)
    assert measure.bit_errors(wave, bench.pattern, VDD) == 0


def test_untimed_priming_read_is_not_timed():
    bench = Slice(march_pattern())
    bench.access[74] = 4.0e-9
    assert measure.access_ns(bench.wave(), bench.pattern, VDD) == pytest.approx(1.3, abs=1e-6)


def test_stuck_read_fails_access_and_counts_an_error():
    bench = Slice(march_pattern())
    bench.stuck.add(100)
    wave = bench.wave()
    assert measure.access_ns(wave, bench.pattern, VDD) == pytest.approx(5.0)

    # DOUT then already holds the next read's bit, which still has no edge to time
    assert measure.bit_errors(wave, bench.pattern, VDD) == 2


def test_mid_rail_output_is_an_error():
    bench = Slice(march_pattern())
    bench.unclear.add(120)
    wave = bench.wave()
    reads = {read.cycle: read for read in measure.analyse_reads(wave, bench.pattern, VDD)}
    assert reads[120].error
    assert reads[120].sample == pytest.approx(0.55 * VDD)
    assert measure.bit_errors(wave, bench.pattern, VDD) == 1


def test_late_output_is_an_error():
    bench = Slice(march_pattern())
    bench.access[90] = 4.95e-9
    assert measure.bit_errors(bench.wave(), bench.pattern, VDD) == 1


@pytest.mark.parametrize("weak_read", [75, 149])
def test_dv_takes_the_least_read(weak_read):
    bench = Slice(march_pattern())
    other = 149 if weak_read == 75 else 75
    bench.dv[weak_read] = 0.065
    bench.dv[other] = 0.072
    assert measure.dv_sae_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(65.0, abs=1e-6)


def test_dv_is_signed_by_the_expected_bit():
    bench = Slice(march_pattern())
    zero_read = next(index for index, cycle in bench.pattern.reads()
                     if cycle.timed and cycle.expect == 0)
    bench.dv[zero_read] = -0.070
    assert measure.dv_sae_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(-70.0, abs=1e-6)


def test_dv_is_taken_at_the_sae_edge():
    bench = Slice(march_pattern())
    bench.dv = {index: 0.100 for index in bench.dv}
    wave = bench.wave()

    # Half a development window early would give 50 mV, and the full swing later 1.2 V.
    assert measure.dv_sae_mv(wave, bench.pattern, VDD) == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("strong_read", [75, 149])
def test_dv_max_takes_the_largest_read(strong_read):
    bench = Slice(march_pattern())
    other = 149 if strong_read == 75 else 75
    bench.dv[strong_read] = 0.131
    bench.dv[other] = 0.120
    assert measure.dv_sae_max_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(131.0, abs=1e-6)


def test_dv_max_fails_on_a_missing_sae_edge():
    bench = Slice(march_pattern())
    bench.no_sae.add(130)
    with pytest.raises(WaveError, match="SAE"):
        measure.dv_sae_max_mv(bench.wave(), bench.pattern, VDD)


def test_swing_known_answer():
    bench = Slice(march_pattern())
    assert measure.bitline_swing_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(150.0, abs=1e-6)


@pytest.mark.parametrize("figure, setting", [(measure.bitline_swing_mv, "swing"),
                                             (measure.any_bitline_swing_mv, "half_swing"),
                                             (measure.losing_dl_swing_mv, "droop")])
@pytest.mark.parametrize("deep_read", [75, 149])
def test_swing_takes_the_largest_read(figure, setting, deep_read):
    bench = Slice(march_pattern())
    bench.droop = dict.fromkeys(bench.droop, 0.100)
    other = 149 if deep_read == 75 else 75
    getattr(bench, setting)[deep_read] = 0.310
    getattr(bench, setting)[other] = 0.290
    assert figure(bench.wave(), bench.pattern, VDD) == pytest.approx(310.0, abs=1e-6)


def test_swing_reads_the_selected_side_only():
    # A full swing on the line that holds the cell's high node must not count.
    bench = Slice(march_pattern())
    wave = bench.wave()
    index, cycle = next((index, cycle) for index, cycle in bench.pattern.reads()
                        if cycle.expect == 1 and bench.pattern.edge(index) > 40e-9)
    other = f"bl{cycle.address % 4}"
    start = bench.pattern.edge(index)
    inside = (wave.time > start) & (wave.time < start + bench.pattern.period / 2)
    wave.columns[other] = np.where(inside, 0.0, wave.columns[other])
    assert measure.bitline_swing_mv(wave, bench.pattern, VDD) == pytest.approx(150.0, abs=1e-6)


@pytest.mark.parametrize("figure", [measure.bitline_swing_mv, measure.any_bitline_swing_mv,
                                    measure.losing_dl_swing_mv])
def test_swing_needs_reads_after_calibration(figure):
    bench = Slice(march_pattern())
    bench.cal_done_clocks = None
    with pytest.raises(WaveError, match="no read after calibration"):
        figure(bench.wave(), bench.pattern, VDD)


def test_any_bitline_swing_counts_half_selected_columns():
    bench = Slice(march_pattern())
    assert measure.any_bitline_swing_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(150.0, abs=1e-6)
    bench.half_swing[101] = 0.330
    wave = bench.wave()
    assert measure.any_bitline_swing_mv(wave, bench.pattern, VDD) == pytest.approx(330.0, abs=1e-6)
    assert measure.bitline_swing_mv(wave, bench.pattern, VDD) == pytest.approx(150.0, abs=1e-6)


def test_losing_dl_swing_known_answer():
    bench = Slice(march_pattern())
    assert measure.losing_dl_swing_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(1200.0, abs=1e-6)
    bench.droop = dict.fromkeys(bench.droop, 0.120)
    assert measure.losing_dl_swing_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(120.0, abs=1e-6)


def test_losing_dl_swing_reads_the_losing_side_only():
    # A dip of the winning data line must not count.
    bench = Slice(march_pattern())
    bench.droop = dict.fromkeys(bench.droop, 0.100)
    wave = bench.wave()
    index, cycle = next((index, cycle) for index, cycle in bench.pattern.reads()
                        if cycle.expect == 1 and bench.pattern.edge(index) > 40e-9)
    start = bench.pattern.edge(index)
    inside = (wave.time > start) & (wave.time < start + bench.pattern.period / 2)
    wave.columns["dl"] = np.where(inside, VDD - 0.5, wave.columns["dl"])
    assert measure.losing_dl_swing_mv(wave, bench.pattern, VDD) == pytest.approx(100.0, abs=1e-6)


def test_energy_known_answers():
    bench = Slice(power_pattern())
    wave = bench.wave()
    read = VDD * (IDLE_A * bench.pattern.period + 0.5 * SPIKE_A * SPIKE_S) * 1e15
    write = VDD * (IDLE_A * bench.pattern.period + 0.5 * WRITE_SPIKE_A * SPIKE_S) * 1e15
    assert (read, write) == pytest.approx((624.0, 648.0))
    assert measure.access_energy_fj(wave, bench.pattern, VDD, "read") == pytest.approx(read, rel=1e-9)
    assert measure.access_energy_fj(wave, bench.pattern, VDD, "write") == pytest.approx(write, rel=1e-9)


def test_energy_refuses_unknown_operation_and_short_runs():
    bench = Slice(power_pattern())
    with pytest.raises(ValueError, match="op must be"):
        measure.access_energy_fj(bench.wave(), bench.pattern, VDD, "idle")
    bench.stop = 200e-9
    with pytest.raises(WaveError, match="outside"):
        measure.access_energy_fj(bench.wave(), bench.pattern, VDD, "read")


def test_missing_sae_edge_fails_dv():
    bench = Slice(march_pattern())
    bench.no_sae.add(130)
    assert measure.dv_sae_mv(bench.wave(), bench.pattern, VDD) == pytest.approx(-1200.0)


def test_reads_before_calibration_done_are_left_out():
    bench = Slice(march_pattern())
    bench.cal_done_clocks = 73.9
    bench.dv[74] = 0.010
    bench.dv[75] = 0.010
    wave = bench.wave()
    assert measure.dv_sae_mv(wave, bench.pattern, VDD) == pytest.approx(80.0, abs=1e-6)
    assert measure.cal_clocks(wave, bench.pattern, VDD) == 74


@pytest.mark.parametrize("clocks, expected", [(2.2, 3), (5.5, 6), (7.9, 8), (8.1, 9)])
def test_cal_clocks_known_answers(clocks, expected):
    bench = Slice(march_pattern())
    bench.cal_done_clocks = clocks
    assert measure.cal_clocks(bench.wave(), bench.pattern, VDD) == expected


def test_no_calibration_done_fails_figures():
    bench = Slice(march_pattern())
    bench.cal_done_clocks = None
    wave = bench.wave()
    assert measure.cal_clocks(wave, bench.pattern, VDD) == measure.CAL_FAIL_CLOCKS
    assert measure.dv_sae_mv(wave, bench.pattern, VDD) == pytest.approx(-1200.0)


def test_reset_never_released_raises():
    bench = Slice(march_pattern())
    bench.reset_rises = False
    with pytest.raises(WaveError, match="RST_N"):
        measure.cal_clocks(bench.wave(), bench.pattern, VDD)


def test_missing_clock_edge_raises():
    bench = Slice(march_pattern())
    bench.clock_missing = 100
    with pytest.raises(WaveError, match="CLK"):
        measure.access_ns(bench.wave(), bench.pattern, VDD)


def test_short_simulation_raises():
    bench = Slice(march_pattern())
    bench.stop = 500e-9
    with pytest.raises(WaveError, match="not simulated"):
        measure.bit_errors(bench.wave(), bench.pattern, VDD)


@pytest.mark.parametrize("vdd", [None, 0.0, -1.2, float("nan"), "1.2", True])
def test_supply_must_be_given(vdd):
    bench = Slice(march_pattern())
    with pytest.raises(ValueError):
        measure.bit_errors(bench.wave(), bench.pattern, vdd)


#-------------------------------------------------------------------------------
# Supply current
#-------------------------------------------------------------------------------

def test_iavg_known_answer():
    bench = Slice(power_pattern())
    start, stop = bench.pattern.window
    spikes = [WRITE_SPIKE_A if cycle.op == "write" else SPIKE_A
              for index, cycle in enumerate(bench.pattern.cycles)
              if start <= bench.pattern.edge(index) < stop]
    expected = (IDLE_A + 0.5 * np.mean(spikes) * SPIKE_S / bench.pattern.period) * 1e6
    assert expected == pytest.approx(106.0)
    assert measure.iavg_ua(bench.wave(), bench.pattern) == pytest.approx(expected, rel=1e-9)


def test_iavg_window_outside_data_raises():
    bench = Slice(power_pattern())
    bench.stop = 200e-9
    with pytest.raises(WaveError, match="window"):
        measure.iavg_ua(bench.wave(), bench.pattern)


def test_power_reads():
    bench = Slice(power_pattern())
    wave = bench.wave()
    assert measure.bit_errors(wave, bench.pattern, VDD) == 0
    bench.stuck.add(bench.pattern.reads()[5][0])
    assert measure.bit_errors(bench.wave(), bench.pattern, VDD) == 2


#-------------------------------------------------------------------------------
# Waveform file
#-------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    bench = Slice(march_pattern())
    wave = bench.wave()
    path = tmp_path / "march.wave"
    write_wave(wave, path, measure.MARCH_COLUMNS)
    read = measure.read_wave(path, measure.MARCH_COLUMNS)
    assert measure.access_ns(read, bench.pattern, VDD) == pytest.approx(1.3, abs=1e-5)
    assert measure.dv_sae_mv(read, bench.pattern, VDD) == pytest.approx(80.0, abs=1e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        measure.read_wave(tmp_path / "march.wave", measure.MARCH_COLUMNS)


@pytest.mark.parametrize("case, message", [
    ("measure_garbled.wave",   "not a number"),
    ("measure_short_row.wave", "values for"),
    ("measure_no_dout.wave",   "lacks the columns dout"),
    ("measure_backwards.wave", "backwards"),
    ("measure_empty.wave",     "empty"),
    ("measure_nan.wave",       "not finite"),
])
def test_bad_file_raises(case, message):
    with pytest.raises(WaveError, match=message):
        measure.read_wave(CASES / case, measure.SENSE_COLUMNS)


def test_good_case_file_reads():
    wave = measure.read_wave(CASES / "measure_good.wave", measure.SENSE_COLUMNS)
    assert wave.time[-1] == pytest.approx(3e-9)
    assert wave.at("dout", 2.5e-9) == pytest.approx(0.6)


def test_march_columns_need_the_bitlines():
    with pytest.raises(WaveError, match="lacks the columns bl0"):
        measure.read_wave(CASES / "measure_good.wave", measure.MARCH_COLUMNS)


#-------------------------------------------------------------------------------
# Post scripts
#-------------------------------------------------------------------------------

def run_post(bench, folder, vdd):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "slice_post.py"), bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_march_post_prints_figures(tmp_path):
    bench = Slice(march_pattern())
    bench.access[100] = 2.1e-9
    bench.dv[101] = 0.0625
    write_wave(bench.wave(), tmp_path / "march.wave", measure.MARCH_COLUMNS)
    result = run_post("march", tmp_path, "1.2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["bit_errors = 0", "access_ns = 2.1000", "dv_sae_mv = 62.50",
                                          "dv_sae_max_mv = 80.00", "bl_swing_mv = 150.0", "bl_any_swing_mv = 150.0",
                                          "dl_swing_mv = 1200.0", "cal_clocks = 6"]


def test_post_refuses_an_unknown_bench(tmp_path):
    result = run_post("offset", tmp_path, "1.2")
    assert result.returncode != 0 and result.stdout == ""


def test_power_post_prints_figures(tmp_path):
    bench = Slice(power_pattern())
    write_wave(bench.wave(), tmp_path / "power.wave", measure.POWER_COLUMNS)
    result = run_post("power", tmp_path, "1.2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["iavg_ua = 106.000", "bit_errors = 0", "read_energy_fj = 624.0",
                                          "write_energy_fj = 648.0"]


@pytest.mark.parametrize("name", ["march", "power"])
def test_post_fails_without_supply_or_wave(name, tmp_path):
    columns = measure.POWER_COLUMNS
    bench = Slice(power_pattern() if name == "power" else march_pattern())
    result = run_post(name, tmp_path, "1.2")
    assert result.returncode != 0 and "wave" in result.stderr

    write_wave(bench.wave(), tmp_path / f"{name}.wave", columns)
    result = run_post(name, tmp_path, None)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""


#-------------------------------------------------------------------------------
# Charge meter
#-------------------------------------------------------------------------------

# Peak current of each block's spike by cycle kind, in uA; a spike of 2 ns base
# carries peak x 1 ns, so 100 uA gives 100 fC.
SPIKES_UA = {"idle": 10.0, "calibration": 40.0, "read": 150.0, "write": 230.0}


def metered(bench, spikes=SPIKES_UA, scale=None):
    """The slice's control waveforms with one triangular current spike a cycle on every block."""
    scale = scale or {block: 1.0 + position for position, block in enumerate(measure.CHARGE_BLOCKS)}
    wave = bench.wave()
    signals = bench.signals()
    release = bench.edge(2) - bench.pattern.period / 2 + bench.release_delay
    done = release + bench.cal_done_clocks * bench.pattern.period
    points = [(0.0, 0.0)]
    for index, cycle in enumerate(bench.pattern.cycles):
        edge = bench.edge(index)
        if cycle.op == "reset":
            continue
        kind = cycle.op if cycle.op != "idle" else ("calibration" if release < edge < done else "idle")
        points += [(edge + 1e-9, 0.0), (edge + 2e-9, spikes[kind] * 1e-6), (edge + 3e-9, 0.0)]
    points.append((bench.stop, 0.0))
    times, values = zip(*points)
    time = np.unique(np.concatenate([wave.time, times]))
    columns = {"time": time}
    for name in ("clk", "rst_n", "cal_done"):
        signal_times, signal_values = zip(*signals[name])
        columns[name] = np.interp(time, signal_times, signal_values)
    for block, factor in scale.items():
        columns[f"i_{block}"] = factor * np.interp(time, times, values)
    return Wave(columns)


def test_block_charges_known_answers():
    bench = Slice(power_pattern())
    charges = measure.block_charges_fc(metered(bench), bench.pattern, VDD)
    assert set(charges) == set(measure.CHARGE_BLOCKS)
    for position, block in enumerate(measure.CHARGE_BLOCKS):
        for kind, peak in SPIKES_UA.items():
            assert charges[block][kind] == pytest.approx((1.0 + position) * peak, rel=1e-6)


def test_cycle_kinds_split_calibration_from_idle():
    bench = Slice(power_pattern())
    kinds = dict(measure.cycle_kinds(metered(bench), bench.pattern, VDD))
    assert [kinds[index] for index in range(2, 10)] == ["calibration"] * 6 + ["idle"] * 2
    assert kinds[10] == "write" and kinds[11] == "read"
    assert 0 not in kinds and 1 not in kinds


def test_block_charges_fail_without_calibration_done():
    bench = Slice(power_pattern())
    bench.cal_done_clocks = None
    with pytest.raises(WaveError, match="CAL_DONE"):
        measure.cycle_kinds(bench.wave(), bench.pattern, VDD)


def test_block_charges_fail_on_a_missing_supply():
    bench = Slice(power_pattern())
    wave = metered(bench, scale={"core": 1.0})
    with pytest.raises(WaveError, match="i_latches"):
        measure.block_charges_fc(wave, bench.pattern, VDD)


def test_block_charges_fail_without_a_kind():
    bench = Slice(power_pattern())
    bench.cal_done_clocks = 20.0   # every idle cycle is then a calibration cycle
    with pytest.raises(ValueError, match="no idle cycle"):
        measure.block_charges_fc(metered(bench), bench.pattern, VDD)


def test_losing_dl_swing_counts_the_fall_after_clk_falls():
    # The latch can still drain the data line while the precharge has not returned.
    bench = Slice(march_pattern())
    bench.droop = dict.fromkeys(bench.droop, 0.100)
    wave = bench.wave()
    index, cycle = next((index, cycle) for index, cycle in bench.pattern.reads()
                        if cycle.expect == 1 and bench.pattern.edge(index) > 40e-9)
    start = bench.pattern.edge(index)
    late = (wave.time > start + 0.55 * bench.pattern.period) & (wave.time < start + 0.6 * bench.pattern.period)
    assert late.any()
    wave.columns["dlb"] = np.where(late, VDD - 0.3, wave.columns["dlb"])
    assert measure.losing_dl_swing_mv(wave, bench.pattern, VDD) == pytest.approx(300.0, abs=1e-6)
    wave.columns["blb1"] = np.where(late, VDD - 0.4, wave.columns["blb1"])
    assert measure.any_bitline_swing_mv(wave, bench.pattern, VDD) == pytest.approx(400.0, abs=1e-6)


# Set and reset low together
#-------------------------------------------------------------------------------

SETN, RSTN = "xcor.xsa_setn", "xcor.xsa_rstn"


def test_both_low_known_answer():
    wave = measure.read_wave(CASES / "measure_both_low.wave", ("time", "clk", SETN, RSTN))
    assert measure.both_low_reads(wave, SETN, RSTN, VDD) == 2


def test_both_low_order_of_nodes_does_not_matter():
    wave = measure.read_wave(CASES / "measure_both_low.wave", ("time", "clk", SETN, RSTN))
    assert measure.both_low_reads(wave, RSTN, SETN, VDD) == 2


def test_lows_one_after_the_other_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    clk = np.array([0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    first = np.array([1.2, 1.2, 0.0, 1.2, 1.2, 1.2, 1.2])
    second = np.array([1.2, 1.2, 1.2, 1.2, 0.0, 1.2, 1.2])
    wave = Wave({"time": time, "clk": clk, "a": first, "b": second})
    assert measure.both_low_reads(wave, "a", "b", VDD) == 0
    assert measure.both_low_reads(wave, "b", "a", VDD) == 0


def test_overlap_between_time_points_is_found():
    # Each is below VDD/2 for part of one step only, and the parts overlap between the points.
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    clk = np.array([0.0, 1.2, 1.2, 1.2])
    falling = np.array([1.2, 1.2, 0.0, 0.0])   # below from 1.5 ns
    rising = np.array([0.0, 0.0, 1.2, 1.2])    # below until 1.5 ns
    rising_late = np.array([0.0, 0.0, 1.0, 1.2])  # below until 1.6 ns
    wave = Wave({"time": time, "clk": clk, "a": falling, "b": rising, "c": rising_late})
    assert measure.both_low_reads(wave, "a", "b", VDD) == 0
    assert measure.both_low_reads(wave, "a", "c", VDD) == 1
    together = measure.low_together(time, falling, rising_late, 0.6)
    assert together.size and np.all((together > 1.5e-9) & (together < 1.6e-9))


def test_lows_before_the_first_clock_edge_are_the_supply_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    wave = Wave({"time": time, "clk": np.array([0.0, 0.0, 1.2, 1.2]),
                 "a": np.array([0.0, 1.2, 1.2, 1.2]), "b": np.array([0.0, 1.2, 1.2, 1.2])})
    assert measure.both_low_reads(wave, "a", "b", VDD) == 0


def test_both_low_without_a_clock_edge_fails():
    time = np.array([0.0, 1.0, 2.0]) * 1e-9
    wave = Wave({"time": time, "clk": np.zeros(3), "a": np.zeros(3), "b": np.zeros(3)})
    with pytest.raises(WaveError, match="CLK"):
        measure.both_low_reads(wave, "a", "b", VDD)


def test_both_low_without_its_nodes_fails():
    wave = measure.read_wave(CASES / "measure_both_low.wave", ("time", "clk"))
    with pytest.raises(WaveError, match="no column"):
        measure.both_low_reads(wave, SETN, "xcor.xsa_nl", VDD)
    with pytest.raises(WaveError, match="lacks"):
        measure.read_wave(CASES / "measure_garbled.wave", ("time", "clk", SETN, RSTN))


@pytest.mark.parametrize("vdd", [None, 0.0, float("nan")])
def test_both_low_needs_a_supply(vdd):
    wave = measure.read_wave(CASES / "measure_both_low.wave", ("time", "clk", SETN, RSTN))
    with pytest.raises(ValueError):
        measure.both_low_reads(wave, SETN, RSTN, vdd)


#-------------------------------------------------------------------------------
# Latch split as the window closes
#-------------------------------------------------------------------------------

def latch_wave():
    # SAE rises at 1 ns and falls through 0.6 V at 3.5 ns; OUTL falls, OUTR recovers.
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    sae = np.array([0.0, 1.2, 1.2, 1.2, 0.0, 0.0])
    outl = np.array([1.2, 1.2, 0.6, 0.2, 0.0, 1.2])
    outr = np.array([1.2, 1.2, 0.7, 0.8, 1.0, 1.2])
    return Wave({"time": time, "sae": sae, "outl": outl, "outr": outr})


def test_latch_split_known_answer():
    # At 3.5 ns OUTL is 0.1 V and OUTR 0.9 V.
    assert measure.latch_split_v(latch_wave(), "outl", "outr", VDD, 0.0) == pytest.approx(-0.8)


def test_latch_split_order_gives_the_sign():
    assert measure.latch_split_v(latch_wave(), "outr", "outl", VDD, 0.0) == pytest.approx(0.8)


def test_latch_split_skips_a_fall_before_the_start():
    # SAE glitches low at 1.5 ns, as during the supply ramp, while OUTL still leads.
    time = np.array([0.0, 1.0, 1.5, 2.0, 3.0, 4.0]) * 1e-9
    wave = Wave({"time": time, "sae": np.array([0.0, 1.2, 0.0, 1.2, 1.2, 0.0]),
                 "outl": np.array([1.2, 1.2, 1.0, 0.9, 0.2, 0.2]),
                 "outr": np.array([1.2, 1.2, 0.9, 1.0, 1.0, 1.0])})
    assert measure.latch_split_v(wave, "outl", "outr", VDD, 0.0) > 0
    assert measure.latch_split_v(wave, "outl", "outr", VDD, 1.8e-9) == pytest.approx(-0.8)


def test_latch_split_without_an_sae_fall_fails():
    with pytest.raises(WaveError, match="SAE does not fall"):
        measure.latch_split_v(latch_wave(), "outl", "outr", VDD, 4.0e-9)


def test_latch_split_without_its_nodes_fails():
    with pytest.raises(WaveError, match="no column"):
        measure.latch_split_v(latch_wave(), "outl", "xcor.xsa_outr", VDD, 0.0)
