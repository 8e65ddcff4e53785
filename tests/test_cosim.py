#-------------------------------------------------------------------------------
# test_cosim.py  cal_ctrl in ngspice d_cosim through its bridges
#-------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_cal_ctrl.sp"
SUBCKT = ROOT / "rtl" / "cal_ctrl_cosim.sp"
VVP = ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp"
SIDE_DECK = ROOT / "tests" / "cases" / "cosim_side.sp"
SETUP = ROOT / "benches" / "budget" / "collect.py"
RUN_LIMIT_S = 120

#-------------------------------------------------------------------------------
# Expected waveform
#-------------------------------------------------------------------------------

# Clock falls cross vdd/2 at 5.01 ns + k 5 ns, and the reset pulse falls at
# 40.01 ns. An output crosses vdd/2 after the adc bridge (10 ps), the d_cosim
# output delay (10 ps) and half of the dac ramp (50 ps).
PERIOD_NS = 5.0
FIRST_FALL_NS = 5.01
RESET_NS = 40.01
BRIDGE_NS = 0.07
TIME_TOL_NS = 0.02
LEVEL_TOL_V = 0.01


def fall_ns(index):
    return FIRST_FALL_NS + (index - 1) * PERIOD_NS


# First run: release at 3.6 ns, cal rises on fall 3, codes move on falls 4 and
# 5 and the run ends on fall 6. Second run: release at 43.6 ns, falls 9 to 13.
EXPECTED_NS = {
    "cal_rise_1":   fall_ns(3) + BRIDGE_NS,
    "sell1_rise_1": fall_ns(4) + BRIDGE_NS,
    "sell1_fall_1": fall_ns(5) + BRIDGE_NS,
    "sell0_rise_1": fall_ns(5) + BRIDGE_NS,
    "cal_fall_1":   fall_ns(6) + BRIDGE_NS,
    "done_rise_1":  fall_ns(6) + BRIDGE_NS,
    "done_fall":    RESET_NS + BRIDGE_NS,
    "sell0_fall":   RESET_NS + BRIDGE_NS,
    "cal_rise_2":   fall_ns(11) + BRIDGE_NS,
    "sell1_rise_2": fall_ns(12) + BRIDGE_NS,
    "cal_fall_2":   fall_ns(13) + BRIDGE_NS,
    "done_rise_2":  fall_ns(13) + BRIDGE_NS,
}

# Levels as a share of vdd.
EXPECTED_LEVELS = {
    "start_cal": 0, "start_sell1": 0, "start_done": 0,
    "coarse_cal": 1, "coarse_sell1": 1, "coarse_sell0": 0,
    "end_cal": 0, "end_sell1": 0, "end_sell0": 1,
    "end_selr1": 0, "end_selr0": 0, "end_done": 1,
    "last_cal": 0, "last_sell1": 1, "last_sell0": 0,
    "last_selr1": 0, "last_selr0": 0, "last_done": 1,
    "selr1_max": 0, "selr0_max": 0,
}

LOG_ERRORS = re.compile(
    r"error|failed!|unable to open|cannot open|mismatched xspice|no such vector|"
    r"timestep too small", re.IGNORECASE)
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


#-------------------------------------------------------------------------------
# Deck runs
#-------------------------------------------------------------------------------

def resolve_root(text, root):
    if "$ROOT" not in text:
        raise ValueError("no $ROOT to replace")
    return text.replace("$ROOT", str(root))


def prepare_root(run_dir, vvp):
    """Mirror the project root with the subcircuit resolved and the vvp linked."""
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} is missing, run make rtl")
    root = run_dir / "root"
    if str(root) != str(root).lower():
        raise ValueError(f"{root} has upper case, which ngspice lowers in sim_args")
    (root / "rtl").mkdir(parents=True)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "rtl" / SUBCKT.name).write_text(resolve_root(SUBCKT.read_text(), root))
    (root / "build" / "rtl" / VVP.name).symlink_to(vvp)
    return root


def write_deck(run_dir, root, vdd):
    text, count = re.subn(r"^\.param vdd\s*=\s*1\.2\s*$", f".param vdd  = {vdd}",
                          DECK.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK.name}: expected one .param vdd line, found {count}")
    deck = run_dir / DECK.name
    deck.write_text(resolve_root(text, root))
    return deck


def check_log(text):
    bad = [line for line in text.splitlines() if LOG_ERRORS.search(line)]
    if bad:
        raise RuntimeError("ngspice reported:\n" + "\n".join(bad))


def parse_measures(text, names):
    values = {}
    for name, value in MEASURE.findall(text):
        if name in names:
            if name in values:
                raise ValueError(f"{name} printed twice")
            values[name] = float(value)
    missing = sorted(set(names) - set(values))
    if missing:
        raise KeyError(f"measures missing: {', '.join(missing)}")
    return values


def run_deck(vdd):
    run_dir = Path(tempfile.mkdtemp(prefix="cosim_", dir="/tmp"))
    root = prepare_root(run_dir, VVP)
    deck = write_deck(run_dir, root, vdd)
    init = run_dir / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                         capture_output=True, text=True, timeout=RUN_LIMIT_S)
    log = run.stdout + run.stderr
    (run_dir / "ngspice.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}\n{log}")
    check_log(log)
    values = parse_measures(log, list(EXPECTED_NS) + list(EXPECTED_LEVELS))
    shutil.rmtree(run_dir)
    return values


def compare(values, vdd):
    wrong = []
    for name, expected in EXPECTED_NS.items():
        measured = values[name] * 1e9
        if abs(measured - expected) > TIME_TOL_NS:
            wrong.append(f"{name} {measured:.4f} ns, expected {expected:.4f} ns")
    for name, share in EXPECTED_LEVELS.items():
        if abs(values[name] - share * vdd) > LEVEL_TOL_V:
            wrong.append(f"{name} {values[name]:.4f} V, expected {share * vdd:.4f} V")
    if wrong:
        raise AssertionError("\n".join(wrong))


#-------------------------------------------------------------------------------
# Co-simulation runs
#-------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built_vvp():
    make = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True,
                          timeout=RUN_LIMIT_S)
    assert make.returncode == 0, make.stdout + make.stderr
    assert VVP.is_file(), f"make rtl left no {VVP}"
    return VVP


def test_cosim_tt(built_vvp):
    compare(run_deck(1.2), 1.2)


# The dac levels follow vdd and the adc threshold follows vdd/2, so the
# second run's DOUT at vdd/2 + 20 mV still reads as 1.
def test_cosim_low_supply(built_vvp):
    compare(run_deck(1.08), 1.08)


#-------------------------------------------------------------------------------
# Gate side through the ladder
#-------------------------------------------------------------------------------

# The side deck runs at tt, where the coarse tap is 2 VDD/45 (53 mV).
SIDE_VDD = 1.2
SIDE_DROP_V = 0.02
COARSE_TAP = 2 / 45
GATE_TOL_V = 0.005
SIDE_MEASURES = ["end_sell1", "end_sell0", "end_selr1", "end_selr0", "end_done",
                 "end_vgl", "end_vgr", "end_dout", "first_dout"]


def write_side_deck(run_dir, root, left_wins):
    drops = {"dl_drop": 0 if left_wins else SIDE_DROP_V, "dlb_drop": SIDE_DROP_V if left_wins else 0}
    text = SIDE_DECK.read_text()
    for name, value in drops.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{SIDE_DECK.name}: expected one .param {name} line, found {count}")
    deck = run_dir / SIDE_DECK.name
    deck.write_text(resolve_root(text, root))
    return deck


def run_side_deck(left_wins):
    run_dir = Path(tempfile.mkdtemp(prefix="cosim_side_", dir="/tmp"))
    root = prepare_root(run_dir, VVP)
    setup = subprocess.run([sys.executable, str(SETUP), "setup", "tt", str(run_dir)],
                           capture_output=True, text=True, timeout=RUN_LIMIT_S)
    if setup.returncode != 0:
        raise RuntimeError(f"corner set-up failed\n{setup.stdout}{setup.stderr}")
    deck = write_side_deck(run_dir, root, left_wins)

    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                         capture_output=True, text=True, timeout=RUN_LIMIT_S)
    log = run.stdout + run.stderr
    (run_dir / "ngspice.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}\n{log}")
    check_log(log)
    values = parse_measures(log, SIDE_MEASURES)
    shutil.rmtree(run_dir)
    return values


def logic_level(value, vdd, name):
    if abs(value) <= LEVEL_TOL_V:
        return 0
    if abs(value - vdd) <= LEVEL_TOL_V:
        return 1
    raise AssertionError(f"{name} at {value:.4f} V is no logic level")


def judge_side(values, left_wins, vdd=SIDE_VDD):
    """The higher data line's side must end at VC, by code name and by gate voltage."""
    if logic_level(values["end_done"], vdd, "CAL_DONE") != 1:
        raise AssertionError("cal_ctrl did not finish")
    if logic_level(values["first_dout"], vdd, "DOUT") != left_wins:
        raise AssertionError(f"polarity read {values['first_dout']:.3f} V with "
                             f"{'DL' if left_wins else 'DLB'} higher")

    codes = {side: "".join(str(logic_level(values[f"end_sel{side}{bit}"], vdd, f"SEL{side.upper()}{bit}"))
                           for bit in (1, 0))
             for side in ("l", "r")}
    gates = {side: values[f"end_vg{side}"] for side in ("l", "r")}
    winner, loser = ("l", "r") if left_wins else ("r", "l")
    coarse = COARSE_TAP * vdd
    if (codes[winner] != "10" or codes[loser] != "00"
            or abs(gates[winner] - coarse) > GATE_TOL_V or abs(gates[loser]) > GATE_TOL_V):
        raise AssertionError(
            f"side swap: with {'DL' if left_wins else 'DLB'} higher, calibration ended at "
            f"SELL={codes['l']} SELR={codes['r']} VGL={1000 * gates['l']:.1f} mV "
            f"VGR={1000 * gates['r']:.1f} mV, expected SEL{winner.upper()}=10 with VG{winner.upper()} at VC "
            f"({1000 * coarse:.1f} mV) and the other side at VSS")
    if logic_level(values["end_dout"], vdd, "DOUT") != left_wins:
        raise AssertionError(f"DOUT reversed at VC with {'DL' if left_wins else 'DLB'} "
                             f"{1000 * SIDE_DROP_V:.0f} mV higher")


@pytest.mark.parametrize("left_wins", [True, False], ids=["left", "right"])
def test_cosim_gate_side(built_vvp, left_wins):
    judge_side(run_side_deck(left_wins), left_wins)


def side_values(left_wins, vdd=SIDE_VDD):
    high, low = ("l", "r") if left_wins else ("r", "l")
    return {f"end_sel{high}1": vdd, f"end_sel{high}0": 0.0,
            f"end_sel{low}1": 0.0, f"end_sel{low}0": 0.0,
            f"end_vg{high}": COARSE_TAP * vdd, f"end_vg{low}": 0.0,
            "end_done": vdd, "end_dout": vdd * left_wins, "first_dout": vdd * left_wins}


@pytest.mark.parametrize("left_wins", [True, False])
def test_judge_side_accepts(left_wins):
    judge_side(side_values(left_wins), left_wins)


# Codes swapped at the wrapper, or gates swapped in the ladder, in both orders.
@pytest.mark.parametrize("left_wins", [True, False])
@pytest.mark.parametrize("swap", [("end_sell1", "end_selr1"), ("end_vgl", "end_vgr")])
def test_judge_side_rejects_swap(left_wins, swap):
    values = side_values(left_wins)
    values[swap[0]], values[swap[1]] = values[swap[1]], values[swap[0]]
    with pytest.raises(AssertionError, match="side swap"):
        judge_side(values, left_wins)


@pytest.mark.parametrize("name, value, message", [
    ("end_vgl", 0.5 * COARSE_TAP * SIDE_VDD, "side swap"),
    ("end_sell0", SIDE_VDD, "side swap"),
    ("end_done", 0.0, "did not finish"),
    ("first_dout", 0.0, "polarity"),
    ("end_dout", 0.0, "reversed"),
    ("end_selr1", 0.6, "no logic level"),
])
def test_judge_side_rejects(name, value, message):
    values = side_values(True)
    values[name] = value
    with pytest.raises(AssertionError, match=message):
        judge_side(values, True)


#-------------------------------------------------------------------------------
# Bad input
#-------------------------------------------------------------------------------

def good_values(vdd=1.2):
    values = {name: ns * 1e-9 for name, ns in EXPECTED_NS.items()}
    values.update({name: share * vdd for name, share in EXPECTED_LEVELS.items()})
    return values


def test_compare_accepts_expected():
    compare(good_values(), 1.2)


@pytest.mark.parametrize("name, value", [
    ("cal_rise_1", fall_ns(3) - PERIOD_NS / 2 + BRIDGE_NS),
    ("done_rise_1", fall_ns(5) + BRIDGE_NS),
    ("sell1_rise_2", fall_ns(12) + 2 * BRIDGE_NS),
    ("done_fall", RESET_NS + 1.0 + BRIDGE_NS),
])
def test_compare_rejects_time(name, value):
    values = good_values()
    values[name] = value * 1e-9
    with pytest.raises(AssertionError):
        compare(values, 1.2)


@pytest.mark.parametrize("name, value", [
    ("end_sell0", 0.6),
    ("last_sell1", 0.0),
    ("end_done", 2.4),
    ("selr1_max", 1.2),
])
def test_compare_rejects_level(name, value):
    values = good_values()
    values[name] = value
    with pytest.raises(AssertionError):
        compare(values, 1.2)


def test_parse_measures():
    text = "cal_rise_1          =   1.50825e-08\nend_cal  =  0.000000e+00\n"
    assert parse_measures(text, ["cal_rise_1", "end_cal"]) == {
        "cal_rise_1": 1.50825e-08, "end_cal": 0.0}


@pytest.mark.parametrize("text, error", [
    ("cal_rise_1 = 1.5e-08\n", KeyError),
    ("", KeyError),
    ("cal_rise_1 = 1.5e-08\nend_cal = failed\n", ValueError),
    ("cal_rise_1 = 1.5e-08\ncal_rise_1 = 1.5e-08\nend_cal = 0\n", ValueError),
])
def test_parse_measures_rejects(text, error):
    with pytest.raises(error):
        parse_measures(text, ["cal_rise_1", "end_cal"])


@pytest.mark.parametrize("line", [
    "Error: measure  cal_rise_2  when(WHEN) : out of interval",
    " .meas tran cal_rise_2 when v(cal)= 6.0e-01 rise=5 failed!",
    "/tmp/x/root/build/rtl/cal_ctrl_cosim.vvp: Unable to open input file.",
    "Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
])
def test_check_log_rejects(line):
    with pytest.raises(RuntimeError):
        check_log("Circuit: cal_ctrl\n" + line + "\n")


def test_missing_vvp_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        prepare_root(tmp_path, tmp_path / "cal_ctrl_cosim.vvp")


def test_deck_has_one_root_reference():
    assert DECK.read_text().count("$ROOT") == 1
    lines = [line for line in SUBCKT.read_text().splitlines() if "$ROOT" in line]
    assert len(lines) == 1 and lines[0].startswith(".model") and "sim_args=[" in lines[0]
