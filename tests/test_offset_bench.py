#-------------------------------------------------------------------------------
# test_offset_bench.py  Known answers for the offset bench's own measures
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

CASES = Path(__file__).resolve().parent / "cases"

import offset
from sahrix.bisection import BisectionError, SimulationError


#-------------------------------------------------------------------------------
# Differential at the trip point
#-------------------------------------------------------------------------------

def test_trip_point_interpolates_between_the_closest_reads():
    reads = {-40.0: (False, -37.0), -10.0: (False, -9.0), -9.5: (True, -8.0), 40.0: (True, 38.0)}
    assert offset.at_trip_point(reads, -9.75) == pytest.approx(-8.5)


def test_trip_point_order_of_reads_does_not_matter():
    reads = [(12.0, (True, 11.0)), (11.0, (False, 10.2)), (-40.0, (False, -38.0)), (11.5, (True, 10.8))]
    forward, backward = dict(reads), dict(reversed(reads))
    assert offset.at_trip_point(forward, 11.25) == pytest.approx(10.5)
    assert offset.at_trip_point(backward, 11.25) == pytest.approx(10.5)


def test_trip_point_keeps_the_sign():
    reads = {-6.0: (False, -5.5), -5.0: (True, -4.5)}
    assert offset.at_trip_point(reads, -5.5) == pytest.approx(-5.0)


@pytest.mark.parametrize("reads", [{1.0: (True, 1.0), 2.0: (True, 2.0)}, {-1.0: (False, -1.0)}, {}])
def test_trip_point_without_both_decisions_fails(reads):
    with pytest.raises(BisectionError):
        offset.at_trip_point(reads, 0.0)


#-------------------------------------------------------------------------------
# Input sources
#-------------------------------------------------------------------------------

def test_positive_differential_lowers_blb():
    assert offset.lowered(8.0, "blb") == 8.0
    assert offset.lowered(8.0, "bl") == 0.0
    assert offset.lowered(-3.0, "bl") == 3.0
    assert offset.lowered(-3.0, "blb") == 0.0


def test_source_steps_between_cycles():
    points = offset.side_pwl([-2.0, 4.0], "blb").split()
    assert points[:2] == ["0", "{vdd-0}"]
    assert points[-1] == "{vdd-0.004}"
    assert float(points[2].rstrip("n")) == pytest.approx(offset.FIRST_NS + offset.PERIOD_NS / 2 + 0.5)


def test_bench_needs_its_environment(tmp_path):
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        offset.Bench({"SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})


#-------------------------------------------------------------------------------
# Netlist and loads
#-------------------------------------------------------------------------------

def test_netlist_without_core_fails(tmp_path):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(CASES / "offset_cells_no_core.sp"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    with pytest.raises(SimulationError, match="no .subckt core"):
        offset.Bench(environ)


def test_missing_netlist_fails(tmp_path):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    with pytest.raises(OSError):
        offset.Bench(environ)


def test_data_line_load_comes_from_the_slice():
    lines = offset.data_line_load().split("\n")
    assert "XCDL dl 0 cparasitic c=2f" in lines
    assert "XCDLB dlb 0 cparasitic c=2f" in lines


@pytest.mark.parametrize("case", ["offset_slice_one_wire.sp", "offset_slice_two_wires.sp", "offset_cells_no_core.sp"])
def test_data_line_load_not_found_once_fails(case):
    with pytest.raises(SimulationError, match="data-line wire load"):
        offset.data_line_load(CASES / case)


#-------------------------------------------------------------------------------
# Calibrated search start
#-------------------------------------------------------------------------------

def test_raised_left_gate_moves_the_trip_point_up():
    assert offset.predicted_trip_point(-9.0, (1, 0)) == pytest.approx(-9.0 + offset.TAP_SHIFT_MV[1])
    assert offset.predicted_trip_point(-9.0, (2, 0)) == pytest.approx(-9.0 + offset.TAP_SHIFT_MV[2])


def test_raised_right_gate_moves_the_trip_point_down():
    assert offset.predicted_trip_point(12.0, (0, 2)) == pytest.approx(12.0 - offset.TAP_SHIFT_MV[2])
    assert offset.predicted_trip_point(12.0, (0, 1)) == pytest.approx(12.0 - offset.TAP_SHIFT_MV[1])
    assert offset.predicted_trip_point(12.0, (0, 0)) == pytest.approx(12.0)


def test_coarse_tap_shifts_more_than_fine():
    assert 0 < offset.TAP_SHIFT_MV[1] < offset.TAP_SHIFT_MV[2]
    assert offset.TAP_SHIFT_MV[0] == 0


def test_illegal_code_fails():
    with pytest.raises(IndexError):
        offset.predicted_trip_point(0.0, (3, 0))


def test_source_levels_for_alter_are_numbers():
    points = offset.side_pwl([-2.0, 4.0], "blb", 1.2).split()
    assert points[:2] == ["0", "1.2"]
    assert float(points[-1]) == pytest.approx(1.196)
    assert points[::2] == offset.side_pwl([-2.0, 4.0], "blb").split()[::2]


#-------------------------------------------------------------------------------
# Reads in one session
#-------------------------------------------------------------------------------

def session_with(looks, ends):
    session = offset.ReadSession(None, (0, 0), 10)
    session.inputs = [float(cycle) for cycle in range(len(looks))]
    session.looks, session.ends = looks, ends
    return session


def test_no_late_reads_when_look_and_end_agree():
    assert session_with([False, True, True], [False, True, True]).late_reads(3) == []


@pytest.mark.parametrize("looks, ends, late", [
    ([False, True, False], [False, True, True], [2.0]),
    ([True, True, False], [False, True, False], [0.0]),
])
def test_late_read_is_found_in_both_directions(looks, ends, late):
    assert session_with(looks, ends).late_reads(3) == late


def test_reads_past_the_count_are_not_checked():
    assert session_with([False, True, True, False], [False, True, True, True]).late_reads(3) == []


def test_read_without_an_end_fails():
    with pytest.raises(SimulationError, match="end of only 1"):
        session_with([False, True], [False]).late_reads(2)


def test_session_has_room_for_the_longest_search():
    # guess, bracket ends and halvings
    assert offset.search_cycles(2) == 1 + 3 + offset.MAX_STEPS


class FakeSession:
    """A latch whose DOUT at the look and at the end of the cycle flip at their own offsets."""

    look_mv = 3.1
    end_mv = 3.1

    def __init__(self, bench, code, cycles):
        self.inputs, self.looks, self.ends = [], [], []

    def read(self, dv_mv):
        self.inputs.append(dv_mv)
        self.looks.append(dv_mv > self.look_mv)
        self.ends.append(dv_mv > self.end_mv)
        return self.looks[-1], 0.9 * dv_mv

    def finish(self):
        pass

    def decision_time(self, threshold_mv):
        return 1.5

    late_reads = offset.ReadSession.late_reads

    def __enter__(self):
        return self

    def __exit__(self, *error):
        pass


class FakeBench:
    def trip_point(self, *arguments, **options):
        return offset.Bench.trip_point(self, *arguments, **options)


def test_session_trip_point_when_look_and_end_agree(monkeypatch):
    monkeypatch.setattr(offset, "ReadSession", FakeSession)
    threshold, at_sae, decision = offset.session_trip_point(FakeBench(), (0, 0), 0.0, offset.UNCAL_STEP_MV,
                                                            offset.UNCAL_WIDEN, decide=True)
    assert abs(threshold - 3.1) <= offset.RESOLUTION_MV / 2
    assert at_sae == pytest.approx(0.9 * threshold)
    assert decision == 1.5


@pytest.mark.parametrize("end_mv", [2.7, 3.5])
def test_session_trip_point_with_a_late_read_is_searched_again(monkeypatch, end_mv, capsys):
    monkeypatch.setattr(offset, "ReadSession", FakeSession)
    monkeypatch.setattr(FakeSession, "end_mv", end_mv)
    assert offset.session_trip_point(FakeBench(), (0, 0), 0.0, offset.UNCAL_STEP_MV, offset.UNCAL_WIDEN) is None
    assert "searched again" in capsys.readouterr().err


def test_session_trip_point_without_a_flip_fails(monkeypatch):
    monkeypatch.setattr(offset, "ReadSession", FakeSession)
    monkeypatch.setattr(FakeSession, "look_mv", 500.0)
    monkeypatch.setattr(FakeSession, "end_mv", 500.0)
    with pytest.raises(BisectionError):
        offset.session_trip_point(FakeBench(), (0, 0), 0.0, offset.UNCAL_STEP_MV, offset.UNCAL_WIDEN)
