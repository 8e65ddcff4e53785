#-------------------------------------------------------------------------------
# test_write_margin.py  Write-weak cell flip time, wordline fall and margin
#-------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahrix import write_margin
from sahrix.measure import Wave, WaveError, read_wave
from sahrix.pattern import WEAK_CELLS, write_weak_pattern
from sahrix.write_margin import TableError, Write

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD   = 1.2

#-------------------------------------------------------------------------------
# Synthetic writes
#-------------------------------------------------------------------------------

STEP_S      = 5e-12
WL_AT_S     = 0.6e-9     # CLK to the wordline's mid-rail
WL_RISE_S   = 0.2e-9     # whole rising ramp
WL_FALL_S   = 0.1e-9     # whole falling ramp, so 80 ps from 90 % to 10 %
PULSE_S     = 1.0e-9
CELL_EDGE_S = 0.1e-9


class Writes:
    """Piecewise-linear clock, wordlines and weak cells of the write-weak pattern."""

    def __init__(self, pattern=None):
        self.pattern = pattern or write_weak_pattern()
        self.writes = [index for index, cycle in enumerate(self.pattern.cycles) if cycle.op == "write"]
        self.flip = dict.fromkeys(self.writes, 0.4e-9)
        self.pulse = dict.fromkeys(self.writes, PULSE_S)
        self.never_flips = set()
        self.flips_back = set()
        self.no_fall = set()

    def wave(self):
        pattern = self.pattern
        time = np.arange(0.0, pattern.stop + STEP_S / 2, STEP_S)
        columns = {"time": time}

        clock = [(0.0, 0.0)]
        for index in range(len(pattern.cycles)):
            edge = pattern.edge(index)
            clock += [(edge - 25e-12, 0.0), (edge + 25e-12, VDD),
                      (edge + pattern.period / 2 - 25e-12, VDD), (edge + pattern.period / 2 + 25e-12, 0.0)]
        columns["clk"] = self.ramp(time, clock)
        columns["rst_n"] = self.ramp(time, [(0.0, 0.0), (11.2e-9, 0.0), (11.3e-9, VDD)])
        columns["cal_done"] = self.ramp(time, [(0.0, 0.0), (40e-9, 0.0), (40.1e-9, VDD)])

        wordlines = {row: [(0.0, 0.0)] for row, _ in WEAK_CELLS}
        cells = {cell: [(0.0, 1)] for cell in WEAK_CELLS}
        for index in self.writes:
            cycle = pattern.cycles[index]
            row, column = divmod(cycle.address, 4)
            rise = pattern.edge(index) + WL_AT_S
            stop = rise + self.pulse[index]
            points = [(rise - WL_RISE_S / 2, 0.0), (rise + WL_RISE_S / 2, VDD)]
            if index not in self.no_fall:
                points += [(stop - WL_FALL_S / 2, VDD), (stop + WL_FALL_S / 2, 0.0)]
            wordlines[row] += points
            if index not in self.never_flips:
                cells[(row, column)].append((rise + self.flip[index], cycle.din))
            if index in self.flips_back:
                cells[(row, column)].append((stop + 0.5e-9, 1 - cycle.din))
        for row, points in wordlines.items():
            columns[f"wl{row}"] = self.ramp(time, points)
        for (row, column), flips in cells.items():
            q = [(0.0, VDD * flips[0][1])]
            for at, bit in flips[1:]:
                q += [(at - CELL_EDGE_S / 2, VDD * (1 - bit)), (at + CELL_EDGE_S / 2, VDD * bit)]
            columns[f"q_r{row}_c{column}"] = self.ramp(time, q)
            columns[f"qb_r{row}_c{column}"] = VDD - columns[f"q_r{row}_c{column}"]
        return Wave(columns)

    @staticmethod
    def ramp(time, points):
        times, values = zip(*points)
        return np.interp(time, times, values)


def write_file(wave, path, names=write_margin.WEAK_COLUMNS):
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    data = np.column_stack([wave[name] for name in names])
    with open(path, "w") as file:
        file.write(f" {header}\n")
        np.savetxt(file, data, fmt="% .8e")


def analyse(bench):
    return write_margin.analyse_writes(bench.wave(), bench.pattern, VDD)


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_one_write_known_answer():
    writes = analyse(Writes())
    assert len(writes) == 8
    first = writes[0]
    assert (first.row, first.column, first.bit) == (0, 0, 0)
    assert first.flip == pytest.approx(0.4e-9, abs=1e-12)
    assert first.pulse == pytest.approx(1.0e-9, abs=1e-12)
    assert first.fall == pytest.approx(0.08e-9, abs=1e-12)
    assert first.margin == pytest.approx(0.52e-9, abs=2e-12)
    assert first.held and not first.failed


def test_directions_and_cells_of_the_pattern():
    writes = analyse(Writes())
    assert [write.bit for write in writes] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert [(write.row, write.column) for write in writes] == list(WEAK_CELLS) * 2


def test_flip_is_taken_from_the_wordline_not_the_clock():
    bench = Writes()
    late = bench.writes[2]
    bench.flip[late] = 0.7e-9
    bench.pulse[late] = 1.3e-9
    write = analyse(bench)[2]
    assert write.flip == pytest.approx(0.7e-9, abs=1e-12)
    assert write.pulse == pytest.approx(1.3e-9, abs=1e-12)
    assert write.margin == pytest.approx(0.52e-9, abs=2e-12)


def test_short_pulse_gives_a_negative_margin():
    bench = Writes()
    bench.pulse[bench.writes[5]] = 0.45e-9
    write = analyse(bench)[5]
    assert write.margin == pytest.approx(-0.03e-9, abs=2e-12)
    assert write.failed


def test_figures_known_answer_worst_of_each_direction():
    bench = Writes()
    zeros, ones = bench.writes[:4], bench.writes[4:]
    for index, flip in zip(zeros, (0.40e-9, 0.55e-9, 0.45e-9, 0.30e-9)):
        bench.flip[index] = flip
    for index, flip in zip(ones, (0.35e-9, 0.25e-9, 0.60e-9, 0.50e-9)):
        bench.flip[index] = flip
    values = dict(write_margin.figures(bench.wave(), bench.pattern, VDD))
    assert values == {"flip0_ns": "0.5500", "fall0_ns": "0.0800", "margin0_ns": "0.3700", "column0": "1",
                      "flip1_ns": "0.6000", "fall1_ns": "0.0800", "margin1_ns": "0.3200", "column1": "2",
                      "write_errors": "0"}


def test_figures_follow_the_worst_write_in_the_other_order():
    bench = Writes()
    zeros, ones = bench.writes[:4], bench.writes[4:]
    for index, flip in zip(zeros, (0.30e-9, 0.45e-9, 0.55e-9, 0.40e-9)):
        bench.flip[index] = flip
    for index, flip in zip(ones, (0.60e-9, 0.50e-9, 0.35e-9, 0.25e-9)):
        bench.flip[index] = flip
    values = dict(write_margin.figures(bench.wave(), bench.pattern, VDD))
    assert (values["flip0_ns"], values["column0"]) == ("0.5500", "2")
    assert (values["flip1_ns"], values["column1"]) == ("0.6000", "0")


#-------------------------------------------------------------------------------
# Worst write
#-------------------------------------------------------------------------------

def make_write(column, bit, flip, pulse=1.0e-9, fall=0.08e-9, held=True):
    return Write(10 + column, 0, column, bit, flip, pulse, fall, held)


def test_worst_write_in_both_orders():
    small = make_write(1, 0, 0.6e-9)
    large = make_write(2, 0, 0.3e-9)
    assert write_margin.worst_write([small, large], 0) is small
    assert write_margin.worst_write([large, small], 0) is small


def test_worst_write_keeps_to_its_direction():
    zero = make_write(1, 0, 0.3e-9)
    one = make_write(2, 1, 0.8e-9)
    assert write_margin.worst_write([zero, one], 0) is zero
    assert write_margin.worst_write([one, zero], 1) is one


def test_a_write_without_margin_is_worst_in_both_orders():
    never = make_write(3, 1, None)
    late = make_write(0, 1, 0.9e-9)
    assert write_margin.worst_write([never, late], 1) is never
    assert write_margin.worst_write([late, never], 1) is never


def test_worst_write_needs_a_write_of_that_bit():
    with pytest.raises(ValueError, match="no write of 1"):
        write_margin.worst_write([make_write(0, 0, 0.3e-9)], 1)


#-------------------------------------------------------------------------------
# Failed writes
#-------------------------------------------------------------------------------

def test_cell_that_never_flips_counts_as_failed():
    bench = Writes()
    bench.never_flips.add(bench.writes[6])
    writes = analyse(bench)
    assert writes[6].flip is None and writes[6].margin is None and not writes[6].held
    values = dict(write_margin.figures(bench.wave(), bench.pattern, VDD))
    assert values["flip1_ns"] == "5.0000" and values["margin1_ns"] == "-5.0000"
    assert values["column1"] == "2" and values["write_errors"] == "1"


def test_cell_that_flips_back_counts_as_an_error():
    bench = Writes()
    bench.flips_back.add(bench.writes[1])
    values = dict(write_margin.figures(bench.wave(), bench.pattern, VDD))
    assert values["margin0_ns"] == "0.5200"
    assert values["write_errors"] == "1"


def test_wordline_that_stays_up_has_no_pulse():
    bench = Writes()
    bench.no_fall.add(bench.writes[3])
    write = analyse(bench)[3]
    assert write.pulse is None and write.fall is None and write.failed


def test_missing_column_fails():
    wave = Writes().wave()
    columns = {name: wave[name] for name in write_margin.WEAK_COLUMNS if name != "qb_r10_c2"}
    with pytest.raises(WaveError, match="qb_r10_c2"):
        write_margin.analyse_writes(Wave(columns), write_weak_pattern(), VDD)


def test_bad_supply_fails():
    bench = Writes()
    with pytest.raises(ValueError, match="supply"):
        write_margin.analyse_writes(bench.wave(), bench.pattern, -1.2)


def test_garbled_wave_file_fails():
    with pytest.raises(WaveError, match="not a number"):
        read_wave(CASES / "write_weak_garbled.wave", write_margin.WEAK_COLUMNS)


#-------------------------------------------------------------------------------
# Post script
#-------------------------------------------------------------------------------

def run_post(folder, vdd="1.2"):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment["SIGNOFF_DIR"] = str(folder)
    environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(ROOT / "benches" / "slice_post.py"), "write_weak"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    write_file(Writes().wave(), tmp_path / "write_weak.wave")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "flip0_ns = 0.4000", "fall0_ns = 0.0800", "margin0_ns = 0.5200", "column0 = 0",
        "flip1_ns = 0.4000", "fall1_ns = 0.0800", "margin1_ns = 0.5200", "column1 = 0",
        "write_errors = 0"]


def test_post_fails_on_a_missing_or_garbled_wave(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    (tmp_path / "write_weak.wave").write_text((CASES / "write_weak_garbled.wave").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


#-------------------------------------------------------------------------------
# Table of the corners
#-------------------------------------------------------------------------------

def test_post_log_known_answer():
    found = write_margin.read_figures(CASES / "write_weak_post.log")
    assert found["flip0"] == 0.7936 and found["margin1"] == 0.1798
    assert found["column1"] == 3 and found["write_errors"] == 0


def test_table_passes_positive_margins():
    found = write_margin.read_figures(CASES / "write_weak_post.log")
    text, failing = write_margin.table([("sf_cold", found)])
    assert failing == 0
    rows = [line.split() for line in text.splitlines() if line.startswith("sf_cold")]
    assert rows == [["sf_cold", "0", "1", "0.794", "0.047", "0.103", "0"],
                    ["sf_cold", "1", "3", "0.717", "0.048", "0.180", "0"]]


def test_table_counts_a_corner_with_a_negative_margin():
    good = write_margin.read_figures(CASES / "write_weak_post.log")
    bad = write_margin.read_figures(CASES / "write_weak_post_negative.log")
    assert write_margin.table([("tt", good), ("ss_cold", bad)])[1] == 1
    assert write_margin.table([("ss_cold", bad), ("tt", good)])[1] == 1


@pytest.mark.parametrize("case, message", [("write_weak_post_garbled.log", "unreadable"),
                                           ("write_weak_post_short.log", "no fall1")])
def test_bad_post_log_fails(case, message):
    with pytest.raises(TableError, match=message):
        write_margin.read_figures(CASES / case)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(OSError):
        write_margin.read_figures(tmp_path / "post.log")


def test_main_fails_on_a_negative_margin(capsys):
    status = write_margin.main(["write_margin", "tt", str(CASES / "write_weak_post.log"),
                                "ss_cold", str(CASES / "write_weak_post_negative.log")])
    assert status == 1
    assert "1 corners" in capsys.readouterr().err


def test_main_passes_positive_margins(capsys):
    assert write_margin.main(["write_margin", "sf_cold", str(CASES / "write_weak_post.log")]) == 0
    assert "sf_cold" in capsys.readouterr().out


#-------------------------------------------------------------------------------
# Bench deck
#-------------------------------------------------------------------------------

DECK = ROOT / "benches" / "write_weak.sp"
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def deck_parameters():
    values = {}
    for name, expression in re.findall(r"^\.param (weak_\w+) = \{(.+)\}$", DECK.read_text(), re.M):
        values[name] = eval(expression, {"__builtins__": {}}, {"sqrt": math.sqrt})
    return values


def kit_parameters():
    root = os.environ.get("PDK_ROOT", "")
    text = Path(root, KIT_MISMATCH).read_text()
    return {name: float(value) for name, value in
            re.findall(r"^\.param (sg13g2_lv_\w+_mm)\s*=\s*([0-9.eE+-]+)", text, re.M)}


def test_deck_shifts_are_five_sigma_of_the_kit():
    deck, kit = deck_parameters(), kit_parameters()
    pass_area = math.sqrt(0.28 * 0.13)
    pull_area = math.sqrt(0.15 * 0.13)
    assert deck["weak_pass_dvt"] == pytest.approx(5 * kit["sg13g2_lv_nmos_delvto_mm"] / pass_area, rel=1e-9)
    assert deck["weak_pass_beta"] == pytest.approx(1 - 5 * kit["sg13g2_lv_nmos_factuo_mm"] / pass_area, rel=1e-9)
    assert deck["weak_pull_dvt"] == pytest.approx(-5 * kit["sg13g2_lv_pmos_delvto_mm"] / pull_area, rel=1e-9)
    assert deck["weak_pull_beta"] == pytest.approx(1 + 5 * kit["sg13g2_lv_pmos_factuo_mm"] / pull_area, rel=1e-9)


def test_deck_sizes_are_the_bitcells():
    text = (ROOT / "cells" / "bitcell.sp").read_text()
    assert re.search(r"^XPGL .* w=0\.28u l=0\.13u ", text, re.M)
    assert re.search(r"^XPUL .* w=0\.15u l=0\.13u ", text, re.M)


def test_deck_weakens_and_saves_the_written_cells():
    text = DECK.read_text()
    cells = re.search(r"^\s*foreach cell (.+)$", text, re.M).group(1).split()
    assert cells == [f"xcell_r{row}_c{column}" for row, column in WEAK_CELLS]
    written = {divmod(cycle.address, 4) for cycle in write_weak_pattern().cycles if cycle.op == "write"}
    assert written == set(WEAK_CELLS)
    wrdata = re.search(r"^wrdata write_weak\.wave (.+)$", text, re.M).group(1).split()
    assert set(write_margin.WEAK_COLUMNS) - {"time"} <= set(wrdata)
