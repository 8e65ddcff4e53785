#-------------------------------------------------------------------------------
# test_bisection.py  Offset search and ngspice result reader
#-------------------------------------------------------------------------------

import pytest

from sahrix.bisection import BisectionError, SimulationError, find_offset, find_offset_from, read_results

#-------------------------------------------------------------------------------
# Offset search
#-------------------------------------------------------------------------------

class Latch:
    """Decides 1 when the input differential exceeds its offset, and counts runs."""

    def __init__(self, offset_mv):
        self.offset_mv = offset_mv
        self.runs = 0

    def __call__(self, dv_mv):
        self.runs += 1
        return dv_mv > self.offset_mv


@pytest.mark.parametrize("offset_mv", [7.3, -11.2])
def test_known_offsets(offset_mv):
    latch = Latch(offset_mv)
    found = find_offset(latch, -50.0, 50.0, 0.1, 20)
    assert abs(found - offset_mv) < 0.05

    # two bracket ends, then 100 mV halved ten times to under 0.1 mV
    assert latch.runs == 2 + 10


def test_resolution_is_met_from_an_uneven_bracket():
    found = find_offset(Latch(-11.2), -30.0, 70.0, 0.05, 30)
    assert abs(found + 11.2) < 0.025


def test_never_flipping_raises():
    with pytest.raises(BisectionError, match="high end"):
        find_offset(lambda dv_mv: False, -50.0, 50.0, 0.1, 20)
    with pytest.raises(BisectionError, match="low end"):
        find_offset(lambda dv_mv: True, -50.0, 50.0, 0.1, 20)


def test_reversed_latch_raises():
    with pytest.raises(BisectionError):
        find_offset(lambda dv_mv: dv_mv < 3.0, -50.0, 50.0, 0.1, 20)


def test_step_limit_raises():
    with pytest.raises(BisectionError, match="after 5 steps"):
        find_offset(Latch(7.3), -50.0, 50.0, 0.1, 5)


def test_decision_that_is_not_a_bool_raises():
    with pytest.raises(BisectionError, match="not True or False"):
        find_offset(lambda dv_mv: None, -50.0, 50.0, 0.1, 20)


@pytest.mark.parametrize("low, high, resolution, steps", [
    (50.0, -50.0, 0.1, 20),
    (-50.0, 50.0, 0.0, 20),
    (-50.0, float("inf"), 0.1, 20),
    (-50.0, 50.0, 0.1, -1),
    (-50.0, 50.0, 0.1, 2.5),
])
def test_bad_arguments_raise(low, high, resolution, steps):
    with pytest.raises(BisectionError):
        find_offset(Latch(0.0), low, high, resolution, steps)


#-------------------------------------------------------------------------------
# Search from a guess
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [3.1, -3.1])
def test_search_from_a_guess_inside_the_first_step(offset_mv):
    latch = Latch(offset_mv)
    found, widenings = find_offset_from(latch, 0.0, 7.5, 0.5, 10, 2)
    assert abs(found - offset_mv) < 0.25
    assert widenings == 0

    # guess, one step, then 7.5 mV halved four times to 0.47 mV
    assert latch.runs == 1 + 1 + 4


@pytest.mark.parametrize("offset_mv, widenings", [(-30.0, 2), (30.0, 2), (-9.0, 1), (9.0, 1)])
def test_bracket_widens_both_ways(offset_mv, widenings):
    latch = Latch(offset_mv)
    found, count = find_offset_from(latch, 0.0, 7.5, 0.5, 10, 2)
    assert abs(found - offset_mv) < 0.25
    assert count == widenings

    # ends at 7.5, 22.5 and 52.5 mV; the last bracket is 7.5 mV times 2**widenings
    assert latch.runs == 1 + 1 + widenings + 4 + widenings


def test_search_from_an_offset_guess():
    latch = Latch(-4.2)
    found, widenings = find_offset_from(latch, -9.4, 0.95, 0.5, 10, 4)
    assert abs(found + 4.2) < 0.25
    assert widenings == 2
    assert latch.runs == 1 + 3 + 3


def test_trip_point_on_the_guess():
    found, widenings = find_offset_from(Latch(2.0), 2.0, 0.95, 0.5, 10, 4)
    assert abs(found - 2.0) < 0.25
    assert widenings == 0


@pytest.mark.parametrize("offset_mv, side", [(60.0, "decides 0"), (-60.0, "decides 1")])
def test_widening_stops_at_its_count(offset_mv, side):
    with pytest.raises(BisectionError, match=f"{side} at .* after 2 widenings"):
        find_offset_from(Latch(offset_mv), 0.0, 7.5, 0.5, 10, 2)


def test_search_from_a_guess_with_a_reversed_latch_raises():
    with pytest.raises(BisectionError):
        find_offset_from(lambda dv_mv: dv_mv < 3.0, 0.0, 7.5, 0.5, 10, 2)


def test_search_from_a_guess_with_a_garbled_decision_raises():
    with pytest.raises(BisectionError, match="not True or False"):
        find_offset_from(lambda dv_mv: "1", 0.0, 7.5, 0.5, 10, 2)


@pytest.mark.parametrize("start, step, resolution, steps, widenings", [
    (float("nan"), 7.5, 0.5, 10, 2),
    (0.0, 0.0, 0.5, 10, 2),
    (0.0, -7.5, 0.5, 10, 2),
    (0.0, 7.5, 0.0, 10, 2),
    (0.0, 7.5, 0.5, 10, -1),
    (0.0, 7.5, 0.5, 10, True),
    (0.0, 7.5, 0.5, 1.5, 2),
])
def test_search_from_a_guess_with_bad_arguments_raises(start, step, resolution, steps, widenings):
    with pytest.raises(BisectionError):
        find_offset_from(Latch(0.0), start, step, resolution, steps, widenings)


#-------------------------------------------------------------------------------
# ngspice output
#-------------------------------------------------------------------------------

# Line forms of ngspice batch output (meas, print, echo)
GOOD_OUTPUT = """
Circuit: * offset bench

No. of Data Rows : 1020
dout_end            =  1.187345e+00
tsae                =  2.031250e-09 targ=  2.031250e-09 trig=  0.000000e+00
dl_minus_dlb = -3.2e-03
Note: Simulation executed from .control section
"""


def test_reads_measures_and_prints():
    values = read_results(GOOD_OUTPUT, ["dout_end", "tsae", "dl_minus_dlb"])
    assert values == {"dout_end": pytest.approx(1.187345),
                      "tsae": pytest.approx(2.03125e-9),
                      "dl_minus_dlb": pytest.approx(-3.2e-3)}


def test_last_value_of_a_name_wins():
    text = "dout_end = 0.1\ndout_end = 1.1\n"
    assert read_results(text, ["dout_end"])["dout_end"] == pytest.approx(1.1)


def test_missing_name_raises():
    with pytest.raises(SimulationError, match="no value for dout_late"):
        read_results(GOOD_OUTPUT, ["dout_end", "dout_late"])


def test_failed_measure_raises():
    text = GOOD_OUTPUT + (
        "Error: measure  tbad  when(WHEN) : out of interval\n"
        " meas tran tbad when v(out)=5 rise=1 failed!\n")
    with pytest.raises(SimulationError, match="measure"):
        read_results(text, ["dout_end"])


def test_failed_measure_alone_raises():
    text = GOOD_OUTPUT + " meas tran tbad when v(out)=5 rise=1 failed!\n"
    with pytest.raises(SimulationError, match="tbad"):
        read_results(text, ["dout_end"])


def test_operating_point_fallback_is_read():
    text = ("Warning: Dynamic gmin stepping failed\n"
            "Warning: source stepping failed\n"
            "Note: Transient op started\n" + GOOD_OUTPUT)
    assert read_results(text, ["dout_end"]) == read_results(GOOD_OUTPUT, ["dout_end"])


def test_aborted_simulation_raises():
    text = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21\n"
            "tran simulation(s) aborted\n" + GOOD_OUTPUT)
    with pytest.raises(SimulationError):
        read_results(text, ["dout_end"])


@pytest.mark.parametrize("value", ["failed", "1.2.3", "nan", "inf", "1.2n"])
def test_value_that_is_not_a_number_raises(value):
    with pytest.raises(SimulationError):
        read_results(f"dout_end = {value}\n", ["dout_end"])


def test_empty_output_raises():
    with pytest.raises(SimulationError):
        read_results("", ["dout_end"])
