#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# offset.py  Sense-amplifier offset before and after calibration
#-------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sahrix import measure, ngspice
from sahrix.bisection import BisectionError, SimulationError, find_offset_from, read_results

#-------------------------------------------------------------------------------
# Search and timing
#-------------------------------------------------------------------------------

RESOLUTION_MV = 0.5
MAX_STEPS     = 10
DECIDE_MV     = 1.0
PRIME_MV      = 5.0
CAL_CYCLES    = 6
CAL_AFTER_NS  = 1.0
RELEASE_NS    = 0.5
CODES         = {(0, 0): 0, (0, 1): 1, (1, 0): 2}

# cycle timing
# Every run starts from the bench's own settled state (below), so its first CLK edge needs only
# 1 ns for the input sources to settle the bitlines through 3 kOhm. A read stops 4 ns after that
# edge: SAE falls about 3.1 ns after it at ss_cold, and DOUT holds from then on. The step limit
# stays at 20 ps, since runs stopped on the clock buffer with 50 and 100 ps. Within a read the
# error control alone keeps the step near 18 ps, so a 40 ps limit saved no CPU time.
PERIOD_NS     = 5.0
FIRST_NS      = 1.0
READ_STOP_NS  = 4.0
STEP_LIMIT_PS = 20
READ_CYCLES   = 1
DECIDE_CYCLES = 2

# starting state
# The operating point of the latches fails to converge at ss_cold, so the state before the first
# edge is taken from a transient: the supplies ramp over the first nanosecond and CLK stays low
# for 14 ns, which leaves the 294 kOhm ladder's taps within about 0.1 % of their divider values
# at ss_cold (time constant about 3.6 ns). That settling run is made once for each drive (gate
# code, CAL and input path), and the other runs start from its last point. Every node is held at
# its value (.ic) while ngspice solves the operating point, which then converges, and released
# at the start of the transient. The models' internal nodes, which .ic cannot name, are solved
# there too. The first edge thus sees the state of 15 ns after power-up, as when each run ramped
# its own supplies.
SETTLE_NS      = 14.0
SETTLE_STEP_PS = 100
RAMP_NS        = 1.0

# calibration timing
# cal_ctrl samples DOUT as CLK falls, and the calibration window has closed by then, so these
# runs stop just after that edge. The input is put on the data lines, because the column mux
# stays off, through 1 kOhm (a data line settles in about 30 ps) and a bench switch that opens
# as SAE starts to rise. The lines then float, as after the mux has turned off in a read.
# Driven on through the decision, they made the VC step 34 % larger than in a read (ss_cold,
# extracted core without mismatch, doc/calibration.rst).
SAMPLE_AFTER_NS = 0.2
DECIDE_AFTER_NS = 0.5
DATA_LINE_OHMS  = 1000
OPEN_OHMS       = 1e12

# search steps
# Each step sits just under a power of two times the resolution, so the halving after the
# bracket ends one read earlier than with a round step. The uncalibrated search starts where the
# code that cal_ctrl left puts the trip point (uncal_start), with the narrow step inside the VF
# band and the wide one elsewhere. The calibrated and calibration-timing searches start within
# about a step of their trip points, and their first bracket is already under the resolution.
UNCAL_STEP_MV  = 3.95
UNCAL_BAND_MV  = 1.95
UNCAL_WIDEN    = 3
CAL_STEP_MV    = 0.45
CAL_WIDEN      = 5
WINDOW_STEP_MV = 0.45
WINDOW_WIDEN   = 5

# trip-point shift of a raised gate
# Source differential in mV by code (0 VSS, 1 VF, 2 VC). The left gate moves the trip point up,
# the right one down, and the calibrated search starts from the shifted uncalibrated trip point.
# VC moved it by 6.3 to 8.7 mV in the offset bench on the extracted core of commit 2c91a98
# (ss_cold and tt, samples 2 and 3, VC on the right). VF, whose tap is half of VC's, is taken at
# half that.
TAP_SHIFT_MV  = (0.0, 3.8, 7.6)

#-------------------------------------------------------------------------------
# Bench around the core
#-------------------------------------------------------------------------------

BENCH = """
* supplies, ramped from zero in the settling run only
VDDS vdd_core 0 {supply}
VDDB vddb     0 {supply}

* clock through a kit buffer, as in the slice benches
VCLK clk_src 0 PULSE(0 {{vdd}} {first}n 50p 50p {half}n {period}n)
XCKB clk clk_src vddb 0 sg13g2_buf_4

* static read: CE high, WE low, column 0
RCE ce vddb 1k
RWE we 0 1k
RA0 a0 0 1k
RA1 a1 0 1k
RDI din 0 1k

* the slice's own phases and the core with one column
XLCA cal cal_l pre_n vdd_core 0 inlatch
XCTL clk ce we cal_l pre_n wlen csel_en wen sae vdd_core 0 ctrl
XCOR bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 dl dlb a0 a1 csel_en pre_n sae
+ sell1 sell0 selr1 selr0 dout vdd_core 0 core
XWD  din we wen dl dlb vdd_core 0 wdrv
XFDO q_dout clk dout vddb vddb 0 sg13g2_dfrbpq_1
{column}
* input differential, one side lowered as in a read
VBLS  bls  0 PWL({bl_pwl})
VBLBS blbs 0 PWL({blb_pwl})
RBL   bls  bl0  3k
RBLB  blbs blb0 3k

* input on the data lines until SAE rises, open in a read
VDLS  dls  0 PWL({dl_pwl})
VDLBS dlbs 0 PWL({dlb_pwl})
SDL   dls  dl  0 sae data_line_switch
SDLB  dlbs dlb 0 sae data_line_switch
.model data_line_switch sw vt={{-0.05*vdd}} vh={{0.01*vdd}} ron={dl_ohms:g} roff={open_ohms:g}
"""

COSIM = """
* calibration through cal_ctrl
VRST rst_n 0 PWL(0 0 {release}n 0 {release_end}n {{vdd}})
XCAL clk rst_n dout cal sell1 sell0 selr1 selr0 cal_done vdd_core 0 cal_ctrl_cosim
"""

# cal_ctrl stays in the netlist, held in reset and driving nothing, because ngspice draws the
# mismatch of the whole netlist in one sequence: without it the instance would not be the one
# that was calibrated. For the same reason every run holds the same devices, and runs differ only
# in sources, plain resistors and the data-line switch's resistance.
FORCED = """
* gate code held, cal_ctrl idle
VRST rst_n 0 0
XCAL clk rst_n dout idle_cal idle_sell1 idle_sell0 idle_selr1 idle_selr0 idle_done vdd_core 0 cal_ctrl_cosim
RCAL  cal {cal_node} 100
VSL1 sell1 0 {sell1}
VSL0 sell0 0 {sell0}
VSR1 selr1 0 {selr1}
VSR0 selr0 0 {selr0}
"""


def column_load():
    """Sixteen bitcells on column 0 with their wordlines low; wire on every bitline."""
    lines = [f"XBC{row} bl0 blb0 0 vdd_core 0 bitcell" for row in range(16)]
    wire = re.findall(r"(?im)^XCBL0\s+\S+\s+\S+\s+cparasitic\s+(c=\S+)", (ROOT / "cells" / "array.sp").read_text())
    if len(wire) != 1:
        raise SimulationError("cells/array.sp has no single bitline wire load XCBL0")
    for column in range(4):
        lines += [f"XCW{column} bl{column} 0 cparasitic {wire[0]}", f"XCWB{column} blb{column} 0 cparasitic {wire[0]}"]
    return "\n".join(lines) + "\n"


def data_line_load(slice_path=ROOT / "cells" / "slice.sp"):
    """The slice's data-line wire estimate, outside the core, on DL and DLB."""
    text = Path(slice_path).read_text()
    lines = []
    for name, node in (("XCDL", "dl"), ("XCDLB", "dlb")):
        wire = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+cparasitic\s+(c=\S+)", text)
        if len(wire) != 1:
            raise SimulationError(f"{Path(slice_path).name} has no single data-line wire load {name}")
        lines.append(f"{name} {node} 0 cparasitic {wire[0]}")
    return "\n".join(lines) + "\n"


def side_pwl(dv_by_cycle, side):
    """Source voltages for each cycle; they change 0.5 ns after CLK falls, inside the precharge."""
    points = ["0", "{vdd-%g}" % (lowered(dv_by_cycle[0], side) / 1000)]
    for cycle, dv in enumerate(dv_by_cycle[1:], start=1):
        start = FIRST_NS + (cycle - 1) * PERIOD_NS + PERIOD_NS / 2 + 0.5
        points += [f"{start}n", "{vdd-%g}" % (lowered(dv_by_cycle[cycle - 1], side) / 1000),
                   f"{start + 0.05}n", "{vdd-%g}" % (lowered(dv, side) / 1000)]
    return " ".join(points)


def lowered(dv_mv, side):
    return max(0.0, -dv_mv) if side == "bl" else max(0.0, dv_mv)


def growth_mv(uncal_mv, cal_mv):
    """How much calibration enlarged the offset's magnitude, in mV; negative where it shrank it."""
    return abs(cal_mv) - abs(uncal_mv)


def predicted_trip_point(uncal_mv, code):
    """Source differential (mV) where the latch should flip at a gate code, from its trip point at 00."""
    left, right = code
    return uncal_mv + TAP_SHIFT_MV[left] - TAP_SHIFT_MV[right]


def uncal_start(code):
    """(start, step) in mV of the uncalibrated search, from the code that calibration left.

    Calibration keeps VC when the coarse shift does not reverse the polarity, VF when the fine one
    does not, and neither otherwise, so the code bounds the trip point: within the fine shift of
    zero, between the fine and coarse shifts, or beyond the coarse one, on the raised side. Beyond
    the coarse shift the search starts at the bound itself, which the shift's spread between
    corners makes uncertain, so that the first bracket lies on whichever side of it the trip point
    is. The bound is only a start, since the search widens its bracket until both decisions are
    seen.
    """
    left, right = code
    if left and right:
        raise ValueError(f"code {code} raises both gates")
    raised = max(left, right)
    side = 1.0 if right else -1.0
    if raised == 0:
        return 0.0, UNCAL_STEP_MV
    if raised == 1:
        return side * 0.5 * (TAP_SHIFT_MV[1] + TAP_SHIFT_MV[2]), UNCAL_BAND_MV
    return side * TAP_SHIFT_MV[2], UNCAL_STEP_MV


def at_trip_point(reads, threshold):
    """V(DL) - V(DLB) at SAE, interpolated at threshold between the closest reads that decided 0 and 1."""
    below = [dv for dv, (one, _) in reads.items() if not one and dv <= threshold]
    above = [dv for dv, (one, _) in reads.items() if one and dv >= threshold]
    if not below or not above:
        raise BisectionError(f"no reads decided 0 below and 1 above {threshold:g} mV")
    low, high = max(below), min(above)
    if high == low:
        return reads[low][1]
    share = (threshold - low) / (high - low)
    return reads[low][1] + share * (reads[high][1] - reads[low][1])


def last_point(path):
    """Node voltages at the last time point of an ngspice ASCII raw file, by node name.

    Branch currents and the compact models' internal nodes (names holding #) are left out.
    """
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ngspice ASCII raw file") from None
    variables = [line.split() for line in lines[first:first + count]]
    fields = " ".join(lines[values_at:]).split()
    if count < 2 or len(fields) < count + 1 or len(fields) % (count + 1):
        raise SimulationError(f"{path} holds no whole time point of {count} variables")
    last = fields[-count:]
    state = {}
    for (_, name, kind), value in zip(variables, last):
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node:
            state[node.lower()] = float(value)
    if not state:
        raise SimulationError(f"{path} holds no node voltage")
    return state


def device_nodes(text):
    """Top-level nodes of a deck that some element other than a voltage source or cal_ctrl touches.

    Under KLU an initial condition needs the node's own matrix entry, which a voltage source, a
    bridge input or a bridge output does not make, and ngspice then fails with "out of memory".
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line[:1].isalpha():
            lines.append(line)
    nodes = set()
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        kind = fields[0][0].lower()
        if kind == "v" or fields[0].lower() == "xcal":
            continue
        ports = fields[1:-1] if kind == "x" else fields[1:5] if kind == "s" else fields[1:3]
        nodes.update(port.lower() for port in ports)
    nodes.discard("0")
    return nodes


def initial_conditions(state, text):
    """.ic lines for the nodes of state that the deck text can hold at a value."""
    reachable = device_nodes(text)
    return [f".ic v({node})={value:.9g}" for node, value in state.items()
            if "(" not in node and ("." in node or node in reachable)]


def cpu_time_line(script=ROOT / "sahrix" / "cpu_time.py"):
    """The .control line that prints the run's own CPU time into its log."""
    return f"shell python3 {script}"


def latch_nodes(netlist_text):
    """The sense amplifier's SETN, RSTN, OUTL and OUTR inside the core instance, from the core's netlist."""
    match = re.search(r"(?ims)^\.subckt\s+core\b(.*?)^\.ends", netlist_text)
    if not match:
        raise SimulationError("the netlist holds no .subckt core")
    body = match.group(1)
    names = ("setn", "rstn", "outl", "outr")
    if all(re.search(rf"(?i)\bxsa_{name}\b", body) for name in names):
        return tuple(f"xcor.xsa_{name}" for name in names)
    if re.search(r"(?im)^xsa\s", body):
        return tuple(f"xcor.xsa.{name}" for name in names)
    raise SimulationError("the core's netlist names no xsa_setn, xsa_rstn, xsa_outl and xsa_outr (an "
                          "extraction that did not match its schematic has no net names)")


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

class Bench:
    def __init__(self, environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SimulationError(f"environment variable {error} is not set") from None
        # The core must come from the netlist, extracted once drawn, never from cells/core.sp.
        text = self.netlist.read_text()
        if not re.search(r"(?im)^\.subckt\s+core\b", text):
            raise SimulationError(f"{self.netlist} holds no .subckt core: list core in the bench's cells")
        self.setn, self.rstn, self.outl, self.outr = latch_nodes(text)
        self.cosim = self.cosim_definition()
        self.column = column_load() + data_line_load()
        self.runs = 0
        self.both_low = 0
        self.states = {}

    def cosim_definition(self):
        image = ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp"
        if not image.is_file():
            raise SimulationError(f"{image} is missing: run make rtl")
        # ngspice lowers the case of the path, so the image is linked here under a plain name.
        link = self.folder / "cal_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        text = (ROOT / "rtl" / "cal_ctrl_cosim.sp").read_text()
        if "$ROOT/build/rtl/cal_ctrl_cosim.vvp" not in text:
            raise SimulationError("rtl/cal_ctrl_cosim.sp does not name $ROOT/build/rtl/cal_ctrl_cosim.vvp")
        return text.replace("$ROOT/build/rtl/cal_ctrl_cosim.vvp", "./cal_ctrl.vvp")

    def deck(self, title, dv_by_cycle, drive, stop_ns, measures, on_data_lines=False, saved=(), start=None):
        """A run of the bench; the input goes on the bitlines, or straight on the data lines.

        start holds the node voltages that the run begins from. Without it the supplies ramp from
        zero and CLK stays low, as in the settling run.
        """
        zero = [0.0] * len(dv_by_cycle)
        bitline, data_line = (zero, dv_by_cycle) if on_data_lines else (dv_by_cycle, zero)
        first, supply = FIRST_NS, "{vdd}"
        if start is None:
            first, supply = stop_ns + PERIOD_NS, f"PWL(0 0 {RAMP_NS}n {{vdd}})"
        bench = BENCH.format(vdd="vdd", supply=supply, first=first - 0.025, half=PERIOD_NS / 2 - 0.05,
                             period=PERIOD_NS, column=self.column,
                             bl_pwl=side_pwl(bitline, "bl"), blb_pwl=side_pwl(bitline, "blb"),
                             dl_pwl=side_pwl(data_line, "bl"), dlb_pwl=side_pwl(data_line, "blb"),
                             dl_ohms=DATA_LINE_OHMS if on_data_lines else OPEN_OHMS, open_ohms=OPEN_OHMS)
        if start is None:
            save, step, mode = [], SETTLE_STEP_PS, " uic"
        else:
            nodes = ["clk", self.setn, self.rstn, *saved]
            save, step, mode = [".save " + " ".join(f"v({node})" for node in nodes)], STEP_LIMIT_PS, ""
        initial = initial_conditions(start, "\n".join([bench, drive])) if start else []
        return "\n".join([f"Sahrix offset bench: {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          self.cosim, bench, drive, *save, *initial, f".tran 10p {stop_ns}n 0 {step}p{mode}",
                          ".control", "run", *measures, cpu_time_line(), ".endc", ".end", ""])

    def settle(self, drive, on_data_lines):
        """Node voltages at the end of the settling run for a drive, run once and kept."""
        key = (drive, on_data_lines)
        if key not in self.states:
            self.runs += 1
            name = f"run{self.runs:03d}"
            measures = ["set filetype=ascii", f"write {name}.raw"]
            deck = self.deck("settling", [0.0], drive, SETTLE_NS, measures, on_data_lines)
            read_results(ngspice.run(deck, self.folder, name), [])
            self.states[key] = last_point(self.folder / f"{name}.raw")
        return self.states[key]

    def simulate(self, title, dv_by_cycle, drive, stop_ns, measures, names, on_data_lines=False, saved=(),
                 settling=None):
        """Runs one deck, counts its reads with SETN and RSTN low together; returns its values and wave.

        The run starts from the state that settling, or else drive itself, leaves with CLK low.
        """
        start = self.settle(settling or drive, on_data_lines)
        self.runs += 1
        name = f"run{self.runs:03d}"
        columns = ["clk", self.setn, self.rstn] + [node for node in ("dout", "sae", self.outl, self.outr)
                                                     if node in saved]
        wave = ["wrdata {} {}".format(f"{name}.wave", " ".join(f"v({node})" for node in columns))]
        measures = ["set wr_singlescale", "set wr_vecnames", *wave, *measures]
        deck = self.deck(title, dv_by_cycle, drive, stop_ns, measures, on_data_lines, saved, start)
        log = ngspice.run(deck, self.folder, name)
        values = read_results(log, names)
        wave = measure.read_wave(self.folder / f"{name}.wave", ("time", *columns))
        self.both_low += measure.both_low_reads(wave, self.setn, self.rstn, self.vdd)
        return values, wave

    def forced(self, code_left, code_right, calibration=False):
        bits = {"sell1": code_left >> 1, "sell0": code_left & 1, "selr1": code_right >> 1, "selr0": code_right & 1}
        levels = {name: "{vdd}" if bit else "0" for name, bit in bits.items()}
        return FORCED.format(cal_node="vdd_core" if calibration else "0", **levels)

    #---------------------------------------------------------------------------
    # Runs
    #---------------------------------------------------------------------------

    def read(self, dv_mv, code):
        """A read at dv_mv, the last of READ_CYCLES at that input: (DOUT is 1, V(DL)-V(DLB) at SAE in mV)."""
        edge = FIRST_NS + (READ_CYCLES - 1) * PERIOD_NS
        stop = edge + READ_STOP_NS
        measures = [f"meas tran dout_end find v(dout) at={stop - 0.2}n",
                    "let dv_lines = v(dl) - v(dlb)",
                    f"meas tran dv_sae find dv_lines when v(sae)={0.1 * self.vdd} rise=1 td={edge}n",
                    "print dout_end dv_sae"]
        values, _ = self.simulate(f"read at {dv_mv:g} mV", [dv_mv] * READ_CYCLES, self.forced(*code), stop,
                                  measures, ["dout_end", "dv_sae"], saved=("dout", "dl", "dlb", "sae"))
        return values["dout_end"] > self.vdd / 2, 1000 * values["dv_sae"]

    def window_read(self, dv_mv, code):
        """A calibration read at dv_mv on the data lines: (OUTL above OUTR as SAE falls, DL - DLB at SAE in mV).

        The latch's own direction is the decision. DOUT as CLK falls would count a read that has
        not resolved in the window as the state DOUT had before it, and put the trip point off the
        latch's by the input needed to resolve within the window.
        """
        stop = FIRST_NS + PERIOD_NS / 2 + SAMPLE_AFTER_NS
        measures = ["let dv_lines = v(dl) - v(dlb)",
                    f"meas tran dv_sae find dv_lines when v(sae)={0.1 * self.vdd} rise=1 td={FIRST_NS}n",
                    "print dv_sae"]
        values, wave = self.simulate(f"calibration read at {dv_mv:g} mV", [dv_mv],
                                     self.forced(*code, calibration=True), stop, measures, ["dv_sae"],
                                     on_data_lines=True, saved=("dout", "dl", "dlb", "sae", self.outl, self.outr))
        split = measure.latch_split_v(wave, self.outl, self.outr, self.vdd, FIRST_NS * 1e-9)
        return split > 0, 1000 * values["dv_sae"]

    def trip_point(self, code, start_mv=0.0, step_mv=UNCAL_STEP_MV, max_widenings=UNCAL_WIDEN, window=False):
        """(source differential, differential at SAE) in mV where the decision flips, at a fixed gate code.

        window=True bisects calibration reads, with the input on the data lines.
        """
        reads = {}
        run = self.window_read if window else self.read

        def decide(dv_mv):
            reads[dv_mv] = run(dv_mv, code)
            return reads[dv_mv][0]

        threshold, widenings = find_offset_from(decide, start_mv, step_mv, RESOLUTION_MV, MAX_STEPS, max_widenings)
        if widenings:
            timing = "calibration" if window else "read"
            print(f"offset: code {code[0]}{code[1]}, {timing} timing: bracket from {start_mv:g} mV widened "
                  f"{widenings} times, trip point at {threshold:g} mV", file=sys.stderr)
        return threshold, at_trip_point(reads, threshold)

    def calibrate(self):
        """cal_ctrl in d_cosim, in the slice's phase, with equal inputs; returns the codes it left."""
        stop = FIRST_NS + (CAL_CYCLES - 0.5) * PERIOD_NS + CAL_AFTER_NS
        names = ["sell1", "sell0", "selr1", "selr0", "cal_done"]
        measures = [f"meas tran {name} find v({name}) at={stop - 0.2}n" for name in names] + ["print " + " ".join(names)]
        drive = COSIM.format(release=RELEASE_NS, release_end=RELEASE_NS + 0.05)
        # cal_ctrl in reset drives the gate codes and CAL low, as the sources of code 00 do, so the
        # calibration starts from the state that the reads of code 00 start from.
        values, _ = self.simulate("calibration", [0.0] * (CAL_CYCLES + 1), drive, stop, measures, names, saved=names,
                                  settling=self.forced(0, 0))
        bits = {name: values[name] > self.vdd / 2 for name in names}
        if not bits["cal_done"]:
            raise SimulationError("cal_ctrl did not finish in the calibration run")
        try:
            return CODES[bits["sell1"], bits["sell0"]], CODES[bits["selr1"], bits["selr0"]]
        except KeyError:
            raise SimulationError(f"cal_ctrl left an illegal code {bits}") from None

    def decision_time(self, threshold_mv, code):
        """CLK rise to DOUT rise in a calibration read DECIDE_MV past the trip point, after one PRIME_MV below it.

        A read that never sets DOUT in its cycle counts as a whole period, so it fails the row.
        """
        stop = FIRST_NS + (DECIDE_CYCLES - 1) * PERIOD_NS + PERIOD_NS / 2 + DECIDE_AFTER_NS
        edge = FIRST_NS + (DECIDE_CYCLES - 1) * PERIOD_NS
        inputs = [threshold_mv - PRIME_MV] * (DECIDE_CYCLES - 1) + [threshold_mv + DECIDE_MV]
        _, wave = self.simulate("decision time", inputs, self.forced(*code, calibration=True), stop, [], [],
                                on_data_lines=True, saved=("dout",))
        clock = measure.first_crossing(wave, "clk", self.vdd / 2, "rise", (edge - 0.5) * 1e-9, stop * 1e-9)
        if clock is None:
            raise SimulationError("no CLK edge in the decision-time run")
        if wave.at("dout", clock) > self.vdd / 2:
            raise SimulationError(f"DOUT was 1 after a calibration read {PRIME_MV:g} mV below the trip point")
        arrival = measure.first_crossing(wave, "dout", self.vdd / 2, "rise", clock, stop * 1e-9)
        return PERIOD_NS if arrival is None else 1e9 * (arrival - clock)


def main():
    try:
        bench = Bench(os.environ)
        code = bench.calibrate()
        plain, uncal = bench.trip_point((0, 0), *uncal_start(code))
        threshold, cal = bench.trip_point(code, predicted_trip_point(plain, code), CAL_STEP_MV, CAL_WIDEN)
        window, _ = bench.trip_point(code, cal, WINDOW_STEP_MV, WINDOW_WIDEN, window=True)
        decide = bench.decision_time(window, code)
    except (OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"uncal_mv = {uncal:.3f}")
    print(f"cal_mv = {cal:.3f}")
    print(f"cal_abs_mv = {abs(cal):.3f}")
    print(f"cal_growth_mv = {growth_mv(uncal, cal):.3f}")
    print(f"code_left = {code[0]}")
    print(f"code_right = {code[1]}")
    print(f"window_trip_mv = {window:.3f}")
    print(f"decide_ns = {decide:.4f}")
    print(f"both_low = {bench.both_low}")
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
