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


#-------------------------------------------------------------------------------
# Growth of the offset
#-------------------------------------------------------------------------------

def test_growth_is_the_change_of_magnitude():
    assert offset.growth_mv(-2.75, 3.32) == pytest.approx(0.57)
    assert offset.growth_mv(3.32, -2.75) == pytest.approx(-0.57)
    assert offset.growth_mv(6.0, 1.5) == pytest.approx(-4.5)


#-------------------------------------------------------------------------------
# Set and reset nodes
#-------------------------------------------------------------------------------

def test_latch_nodes_of_an_extraction():
    assert offset.latch_nodes((CASES / "offset_core_flat.sp").read_text()) == (
        "xcor.xsa_setn", "xcor.xsa_rstn", "xcor.xsa_outl", "xcor.xsa_outr")


def test_latch_nodes_of_the_schematic():
    assert offset.latch_nodes((CASES / "offset_core_hierarchical.sp").read_text()) == (
        "xcor.xsa.setn", "xcor.xsa.rstn", "xcor.xsa.outl", "xcor.xsa.outr")


def test_latch_nodes_need_the_latch_outputs_too():
    text = (CASES / "offset_core_flat.sp").read_text().replace("xsa_outr", "net_7")
    with pytest.raises(SimulationError, match="xsa_outr"):
        offset.latch_nodes(text)


@pytest.mark.parametrize("case", ["offset_core_unnamed.sp", "offset_cells_no_core.sp"])
def test_latch_nodes_not_found_fail(case):
    with pytest.raises(SimulationError):
        offset.latch_nodes((CASES / case).read_text())


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path):
    if not (offset.ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp").is_file():
        pytest.fail("build/rtl/cal_ctrl_cosim.vvp is missing: run make rtl")
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(CASES / "offset_core_flat.sp"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    return offset.Bench(environ)


def instances(deck):
    return [line.split()[0] for line in deck.splitlines() if line[:1] and line[0] in "XxMm"]


def test_every_run_holds_the_same_devices_in_the_same_order(bench):
    read = bench.deck("read", [4.0], bench.forced(0, 0), 20, [])
    window = bench.deck("window", [4.0], bench.forced(2, 0, calibration=True), 17.7, [], on_data_lines=True)
    calibration = bench.deck("calibration", [0.0] * 7, offset.COSIM.format(release=1, release_end=1.05), 45, [])
    assert instances(read) == instances(window) == instances(calibration)
    assert "XLCA" in instances(read) and "XCAL" in instances(read)


def test_read_puts_the_input_on_the_bitlines(bench):
    deck = bench.deck("read", [4.0], bench.forced(0, 0), 20, [])
    assert "VBLBS blbs 0 PWL(0 {vdd-0.004})" in deck
    assert "VDLBS dlbs 0 PWL(0 {vdd-0})" in deck
    assert "ron=1e+12" in deck
    assert "RCAL  cal 0 100" in deck


def test_calibration_read_puts_the_input_on_the_data_lines(bench):
    deck = bench.deck("window", [-3.0], bench.forced(0, 0, calibration=True), 17.7, [], on_data_lines=True)
    assert "VDLS  dls  0 PWL(0 {vdd-0.003})" in deck
    assert "VBLS  bls  0 PWL(0 {vdd-0})" in deck
    assert f"ron={offset.DATA_LINE_OHMS}" in deck
    assert "RCAL  cal vdd_core 100" in deck


def test_decks_save_set_and_reset(bench):
    deck = bench.deck("read", [4.0], bench.forced(0, 0), 20, [], saved=("dout",), start={"dout": 1.2})
    assert ".save v(clk) v(xcor.xsa_setn) v(xcor.xsa_rstn) v(dout)" in deck


def test_calibration_reads_save_the_latch_nodes(bench):
    deck = bench.deck("window", [1.0], bench.forced(0, 0, calibration=True), 17.7, [], on_data_lines=True,
                      saved=("sae", bench.outl, bench.outr), start={"dout": 1.2})
    assert "v(xcor.xsa_outl) v(xcor.xsa_outr)" in deck


def test_every_deck_prints_its_cpu_time(bench):
    for start in (None, {"dout": 1.2}):
        deck = bench.deck("read", [4.0], bench.forced(0, 0), 5, [], start=start)
        assert f"shell python3 {offset.ROOT}/sahrix/cpu_time.py\n.endc" in deck


#-------------------------------------------------------------------------------
# Settled state
#-------------------------------------------------------------------------------

def test_settling_deck_ramps_the_supplies_with_clk_low(bench):
    deck = bench.deck("settling", [0.0], bench.forced(0, 0), offset.SETTLE_NS, [])
    assert "VDDS vdd_core 0 PWL(0 0 1.0n {vdd})" in deck
    assert f".tran 10p {offset.SETTLE_NS}n 0 {offset.SETTLE_STEP_PS}p uic" in deck
    assert ".save" not in deck and ".ic" not in deck
    first = float(deck.split("VCLK clk_src 0 PULSE(0 {vdd} ")[1].split("n")[0])
    assert first > offset.SETTLE_NS


def test_run_starts_from_the_settled_state(bench):
    start = {"vdd_core": 1.2, "xcor.xlad_vc": 0.0533, "rst_n": 0.0, "idle_cal": 0.0, "dl": 1.2}
    deck = bench.deck("read", [4.0], bench.forced(0, 0), 5, [], start=start)
    assert "VDDS vdd_core 0 {vdd}" in deck
    assert ".ic v(xcor.xlad_vc)=0.0533" in deck and ".ic v(vdd_core)=1.2" in deck and ".ic v(dl)=1.2" in deck
    assert ".ic v(rst_n)" not in deck and ".ic v(idle_cal)" not in deck
    assert f".tran 10p 5n 0 {offset.STEP_LIMIT_PS}p\n" in deck



# ngspice ASCII raw files typed out for the reader, two points each
RAW_CASES = {
    'offset_settled': 'Title: sahrix offset bench: settling\nDate: Fri Dec 25 16:22:17  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 6\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(vdds)\tcurrent\n\t2\tv(vdd_core)\tvoltage\n\t3\tv(xcor.xlad_vc)\tvoltage\n\t4\tv(n.xcor.x0.nr1#i1)\tvoltage\n\t5\tv(XCOR.XSA_TAIL)\tvoltage\nValues:\n 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\n 1\t1.400000000000000e-08\n\t-4.100000000000000e-06\n\t1.080000000000000e+00\n\t4.775132490000000e-02\n\t6.273790000000000e-01\n\t7.417360000000000e-01\n\n',
    'offset_settled_no_values': 'Title: sahrix offset bench: settling\nDate: Fri Dec 25 16:22:17  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 6\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(vdds)\tcurrent\n\t2\tv(vdd_core)\tvoltage\n\t3\tv(xcor.xlad_vc)\tvoltage\n\t4\tv(n.xcor.x0.nr1#i1)\tvoltage\n\t5\tv(XCOR.XSA_TAIL)\tvoltage\n',
    'offset_settled_short': 'Title: sahrix offset bench: settling\nDate: Fri Dec 25 16:22:17  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 6\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(vdds)\tcurrent\n\t2\tv(vdd_core)\tvoltage\n\t3\tv(xcor.xlad_vc)\tvoltage\n\t4\tv(n.xcor.x0.nr1#i1)\tvoltage\n\t5\tv(XCOR.XSA_TAIL)\tvoltage\nValues:\n 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\n 1\t1.400000000000000e-08\n\t-4.100000000000000e-06\n\t1.080000000000000e+00\n\t4.775132490000000e-02\n\t6.273790000000000e-01\n',
}


def raw_case(tmp_path, name):
    path = tmp_path / f"{name}.raw"
    path.write_text(RAW_CASES[name])
    return path

def test_last_point_of_a_raw_file(tmp_path):
    state = offset.last_point(raw_case(tmp_path, "offset_settled"))
    assert state == {"vdd_core": pytest.approx(1.08), "xcor.xlad_vc": pytest.approx(0.0477513249),
                     "xcor.xsa_tail": pytest.approx(0.741736)}


@pytest.mark.parametrize("case", ["offset_settled_short", "offset_settled_no_values", "offset_core_flat.sp"])
def test_garbled_raw_file_fails(tmp_path, case):
    path = CASES / case if case.endswith(".sp") else raw_case(tmp_path, case)
    with pytest.raises(SimulationError):
        offset.last_point(path)


def test_nodes_that_only_sources_and_cal_ctrl_touch_get_no_initial_condition():
    text = "\n".join(["VRST rst_n 0 0", "VCLK clk_src 0 PULSE(0 1 1n)", "RCAL cal 0 100",
                      "XCAL clk rst_n dout idle_cal vdd_core 0 cal_ctrl_cosim",
                      "XCOR bl0 dl a0", "+ sell1 vdd_core 0 core", "SDL dls dl 0 sae data_line_switch",
                      "XCKB clk clk_src vddb 0 sg13g2_buf_4 w=1u"])
    assert offset.device_nodes(text) == {"cal", "bl0", "dl", "a0", "sell1", "vdd_core", "dls", "sae", "clk",
                                         "clk_src", "vddb"}
    lines = offset.initial_conditions({"rst_n": 0.0, "idle_cal": 0.0, "sell1": 1.2, "xcal.x": 0.5}, text)
    assert lines == [".ic v(sell1)=1.2", ".ic v(xcal.x)=0.5"]


#-------------------------------------------------------------------------------
# Uncalibrated search start
#-------------------------------------------------------------------------------

def test_uncalibrated_search_starts_from_the_code_kept():
    shift = offset.TAP_SHIFT_MV
    assert offset.uncal_start((0, 0)) == (0.0, offset.UNCAL_STEP_MV)
    assert offset.uncal_start((0, 1)) == (pytest.approx(0.5 * (shift[1] + shift[2])), offset.UNCAL_BAND_MV)
    assert offset.uncal_start((1, 0)) == (pytest.approx(-0.5 * (shift[1] + shift[2])), offset.UNCAL_BAND_MV)
    assert offset.uncal_start((0, 2)) == (pytest.approx(shift[2]), offset.UNCAL_STEP_MV)
    assert offset.uncal_start((2, 0)) == (pytest.approx(-shift[2]), offset.UNCAL_STEP_MV)


def test_uncalibrated_start_agrees_with_the_calibrated_prediction():
    for code in ((0, 1), (1, 0), (0, 2), (2, 0)):
        start, _ = offset.uncal_start(code)
        assert abs(offset.predicted_trip_point(start, code)) < abs(start)


def test_both_gates_raised_fails():
    with pytest.raises(ValueError):
        offset.uncal_start((1, 2))
