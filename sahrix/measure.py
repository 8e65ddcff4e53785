#-------------------------------------------------------------------------------
# measure.py  Waveform measurements of the slice and offset benches
#-------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

#-------------------------------------------------------------------------------
# Measurement settings
#-------------------------------------------------------------------------------

SAMPLE_BEFORE_NS  = 0.1     # DOUT is sampled this long before the next CLK edge
UNCLEAR_FRACTION  = 0.1     # within this fraction of VDD of mid-rail is no bit
CLOCK_SEARCH      = 0.25    # fraction of a period searched for CLK about its edge
CAL_FAIL_CLOCKS   = 99
SAE_START         = 0.1     # fraction of VDD on SAE's rising edge where DL - DLB is taken
WINDOW_TOLERANCE  = 1e-12   # s, rounding of the last time point in wrdata

BITLINES      = tuple(f"{side}{column}" for column in range(4) for side in ("bl", "blb"))
SENSE_COLUMNS = ("time", "clk", "rst_n", "dout", "dl", "dlb", "sae", "cal_done")
MARCH_COLUMNS = SENSE_COLUMNS + BITLINES
POWER_COLUMNS = MARCH_COLUMNS + ("i_vdd",)

# charge meter: one supply a block, cycles by kind
CHARGE_BLOCKS  = ("latches", "decoder", "array", "control", "core", "wdrv", "logic", "ladder")
CHARGE_KINDS   = ("idle", "calibration", "read", "write")
CHARGE_COLUMNS = ("time", "clk", "rst_n", "cal_done") + tuple(f"i_{block}" for block in CHARGE_BLOCKS)


class WaveError(ValueError):
    pass


#-------------------------------------------------------------------------------
# Waveform file
#-------------------------------------------------------------------------------

def column_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


class Wave:
    """Columns of one transient, by name, on a shared time axis."""

    def __init__(self, columns):
        self.columns = {name: np.asarray(values, dtype=float)
                        for name, values in columns.items()}
        if "time" not in self.columns:
            raise WaveError("waveform has no time column")
        length = len(self.columns["time"])
        if length < 2:
            raise WaveError("waveform holds fewer than two points")
        for name, values in self.columns.items():
            if values.shape != (length,):
                raise WaveError(f"column {name} has {values.size} points, time has {length}")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"column {name} holds a value that is not finite")
        if np.any(np.diff(self.time) < 0):
            raise WaveError("time runs backwards")
        self.found = {}

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveError(f"waveform has no column {name}")
        return self.columns[name]

    def crossings(self, name, level, edge):
        key = (name, level, edge)
        if key not in self.found:
            self.found[key] = crossings(self.time, self[name], level, edge)
        return self.found[key]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{name} is not simulated at {time * 1e9:.3f} ns")
        return float(np.interp(time, self.time, self[name]))


def read_wave(path, required):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")

    names = [column_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path} repeats a column name")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path} lacks the columns {', '.join(missing)}")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path} line {line_number}: {len(fields)} values "
                            f"for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path} line {line_number}: value is not a number") from None

    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return Wave({name: data[:, position] for position, name in enumerate(names)})


#-------------------------------------------------------------------------------
# Crossings
#-------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]

    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def first_crossing(wave, name, level, edge, start, stop):
    times = wave.crossings(name, level, edge)
    times = times[(times > start) & (times < stop)]
    return float(times[0]) if times.size else None


def check_supply(vdd):
    if (isinstance(vdd, bool) or not isinstance(vdd, (int, float))
            or not math.isfinite(vdd) or vdd <= 0):
        raise ValueError(f"supply must be a positive number of volts, not {vdd!r}")
    return float(vdd)


#-------------------------------------------------------------------------------
# Reads
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Read:
    cycle:  int
    expect: int
    timed:  bool
    sample: float           # V, DOUT at the end of the cycle
    access: float | None    # s, None when DOUT never moved to its bit
    error:  bool


def clock_edge(wave, pattern, index, vdd):
    nominal = pattern.edge(index)
    search = CLOCK_SEARCH * pattern.period
    edges = wave.crossings("clk", vdd / 2, "rise")
    edges = edges[np.abs(edges - nominal) <= search]
    if not edges.size:
        raise WaveError(f"no CLK edge near {nominal * 1e9:.3f} ns")
    return float(edges[np.argmin(np.abs(edges - nominal))])


def analyse_reads(wave, pattern, vdd):
    vdd = check_supply(vdd)
    if not pattern.reads():
        raise ValueError(f"pattern {pattern.name} holds no read")

    results = []
    for index, cycle in pattern.reads():
        end = pattern.edge(index) + pattern.period
        sample = wave.at("dout", end - SAMPLE_BEFORE_NS * 1e-9)
        unclear = abs(sample - vdd / 2) < UNCLEAR_FRACTION * vdd
        error = unclear or (sample > vdd / 2) != bool(cycle.expect)

        access = None
        if cycle.timed:
            start = clock_edge(wave, pattern, index, vdd)
            edge = "rise" if cycle.expect else "fall"
            arrival = first_crossing(wave, "dout", vdd / 2, edge, start, end)
            if arrival is None:
                error = True
            else:
                access = arrival - start
        results.append(Read(index, cycle.expect, cycle.timed, sample, access, error))
    return results


def bit_errors(wave, pattern, vdd):
    return sum(read.error for read in analyse_reads(wave, pattern, vdd))


def access_ns(wave, pattern, vdd):
    """Worst clock-to-DOUT time of the timed reads, one period when DOUT never moved."""
    timed = [read for read in analyse_reads(wave, pattern, vdd) if read.timed]
    if not timed:
        raise ValueError(f"pattern {pattern.name} holds no timed read")
    return max(pattern.period_ns if read.access is None else read.access * 1e9
               for read in timed)


#-------------------------------------------------------------------------------
# Calibration and sensing
#-------------------------------------------------------------------------------

def reset_release(wave, vdd):
    releases = wave.crossings("rst_n", vdd / 2, "rise")
    if not releases.size:
        raise WaveError("RST_N never rises")
    return float(releases[0])


def calibration_done(wave, vdd):
    release = reset_release(wave, vdd)
    return first_crossing(wave, "cal_done", vdd / 2, "rise", release, math.inf)


def cal_clocks(wave, pattern, vdd):
    vdd = check_supply(vdd)
    release = reset_release(wave, vdd)
    done = calibration_done(wave, vdd)
    if done is None:
        return CAL_FAIL_CLOCKS

    # Round down by a millionth of a clock first, so that an edge landing exactly
    # on a whole clock is not counted as the next one through float rounding.
    return math.ceil((done - release) / pattern.period - 1e-6)


def sensed_reads(wave, pattern, vdd):
    """(cycle index, cycle, SAE start or None) of the data reads after calibration."""
    vdd = check_supply(vdd)
    reads = pattern.reads()
    if not reads:
        raise ValueError(f"pattern {pattern.name} holds no read")
    done = calibration_done(wave, vdd)
    if done is None:
        return []
    sensed = []
    for index, cycle in reads:
        start = pattern.edge(index)
        if start <= done:
            continue
        # Taken as SAE starts to rise: by mid-swing the latch already kicks back on DL and DLB.
        enable = first_crossing(wave, "sae", SAE_START * vdd, "rise", start, start + pattern.period)
        sensed.append((index, cycle, enable))
    return sensed


def sense_differentials(wave, pattern, vdd):
    """Signed DL - DLB in mV at each sensed read's SAE start; None where SAE never rose."""
    values = []
    for _, cycle, enable in sensed_reads(wave, pattern, vdd):
        if enable is None:
            values.append(None)
            continue
        sign = 1.0 if cycle.expect else -1.0
        values.append(sign * 1000.0 * (wave.at("dl", enable) - wave.at("dlb", enable)))
    return values


def dv_sae_mv(wave, pattern, vdd):
    """Least signed DL - DLB at the start of SAE's edge, reads after calibration."""
    values = sense_differentials(wave, pattern, vdd)
    if not values or None in values:
        return -1000.0 * check_supply(vdd)
    return min(values)


def dv_sae_max_mv(wave, pattern, vdd):
    """Largest signed DL - DLB at the start of SAE's edge, reads after calibration."""
    values = sense_differentials(wave, pattern, vdd)
    if not values or None in values:
        raise WaveError("a read after calibration has no SAE edge")
    return max(values)


def largest_fall_mv(wave, pattern, vdd, lines, share=1.0):
    """Largest fall in mV of any of lines(cycle) below its value at CLK rise.

    Taken over the reads after calibration, in the first share of each read's cycle; lines gives
    the column names for one read.
    """
    vdd = check_supply(vdd)
    sensed = sensed_reads(wave, pattern, vdd)
    if not sensed:
        raise WaveError("no read after calibration to take a swing from")
    largest = -math.inf
    for index, cycle, _ in sensed:
        start = pattern.edge(index)
        stop = start + share * pattern.period
        inside = (wave.time > start) & (wave.time < stop)
        for line in lines(cycle):
            lowest = min([wave.at(line, start), wave.at(line, stop), *wave[line][inside]])
            largest = max(largest, 1000.0 * (wave.at(line, start) - lowest))
    return largest


def bitline_swing_mv(wave, pattern, vdd):
    """Largest fall of the selected, discharging bitline while CLK is high in a read.

    A stored 1 holds the cell's BL node high, so BLB carries the read of a 1 and BL that of a 0.
    """
    return largest_fall_mv(wave, pattern, vdd,
                           lambda cycle: [f"{'blb' if cycle.expect else 'bl'}{cycle.address % 4}"], 0.5)


def any_bitline_swing_mv(wave, pattern, vdd):
    """Largest fall of any bitline in a read's whole cycle, selected or half-selected."""
    return largest_fall_mv(wave, pattern, vdd, lambda cycle: BITLINES)


def losing_dl_swing_mv(wave, pattern, vdd):
    """Largest fall of the losing data line in a read's whole cycle, DLB for a 1 and DL for a 0.

    The latch can drain it after CLK falls, until the precharge returns, so the whole cycle counts.
    """
    return largest_fall_mv(wave, pattern, vdd, lambda cycle: ["dlb" if cycle.expect else "dl"])


#-------------------------------------------------------------------------------
# Set and reset of the sense amplifier
#-------------------------------------------------------------------------------

def low_together(time, first, second, level):
    """True where both signals lie below level, tested between every two times at which either crosses it."""
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    marks = np.concatenate((time, crossings(time, first, level, "rise"), crossings(time, first, level, "fall"),
                            crossings(time, second, level, "rise"), crossings(time, second, level, "fall")))
    marks = np.unique(marks)
    probes = np.concatenate((marks, 0.5 * (marks[1:] + marks[:-1])))
    both = (np.interp(probes, time, first) < level) & (np.interp(probes, time, second) < level)
    return probes[both]


def both_low_reads(wave, first, second, vdd):
    """Clock cycles, from each CLK rise to the next, in which first and second are below VDD/2 at once.

    Time before the first CLK rise is the supply ramp and holds no read.
    """
    vdd = check_supply(vdd)
    edges = wave.crossings("clk", vdd / 2, "rise")
    if not edges.size:
        raise WaveError("CLK never rises")
    times = low_together(wave.time, wave[first], wave[second], vdd / 2)
    times = times[times >= edges[0]]
    return int(np.unique(np.searchsorted(edges, times, side="right")).size)


def latch_split_v(wave, first, second, vdd, after):
    """V(first) - V(second) as SAE falls through VDD/2, the first fall after the time after.

    It is the way the latch went when its window closed, whether or not a set or reset gate
    had switched by then.
    """
    vdd = check_supply(vdd)
    end = first_crossing(wave, "sae", vdd / 2, "fall", after, wave.time[-1])
    if end is None:
        raise WaveError(f"SAE does not fall after {after * 1e9:g} ns")
    return wave.at(first, end) - wave.at(second, end)


#-------------------------------------------------------------------------------
# Supply current
#-------------------------------------------------------------------------------

def iavg_ua(wave, pattern):
    """Time average of i_vdd over the pattern's window of whole cycles."""
    start, stop = pattern.window
    return charge_between(wave, start, stop) / (stop - start) * 1e6


def charge_between(wave, start, stop, column="i_vdd"):
    """Charge drawn from a supply between start and stop, trapezoidal on the run's time points."""
    time = wave.time
    if start < time[0] - WINDOW_TOLERANCE or stop > time[-1] + WINDOW_TOLERANCE:
        raise WaveError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside "
                        f"the simulated {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    start, stop = max(start, time[0]), min(stop, time[-1])

    current = wave[column]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def access_energy_fj(wave, pattern, vdd, op):
    """VDD times the mean charge of the window's whole cycles of one kind (read or write), in fJ."""
    vdd = check_supply(vdd)
    if op not in ("read", "write"):
        raise ValueError(f"op must be read or write, not {op!r}")
    start, stop = pattern.window
    charges = [charge_between(wave, pattern.edge(index), pattern.edge(index) + pattern.period)
               for index, cycle in enumerate(pattern.cycles)
               if cycle.op == op and pattern.edge(index) >= start - WINDOW_TOLERANCE
               and pattern.edge(index) + pattern.period <= stop + WINDOW_TOLERANCE]
    if not charges:
        raise ValueError(f"pattern {pattern.name} holds no {op} cycle in its window")
    return vdd * float(np.mean(charges)) * 1e15


def cycle_kinds(wave, pattern, vdd):
    """(cycle index, kind) of every cycle past reset: idle, calibration, read or write.

    An idle cycle whose CLK edge falls between reset release and CAL_DONE is a calibration cycle.
    """
    vdd = check_supply(vdd)
    release = reset_release(wave, vdd)
    done = calibration_done(wave, vdd)
    if done is None:
        raise WaveError("CAL_DONE never rises, so calibration cycles cannot be told from idle ones")
    kinds = []
    for index, cycle in enumerate(pattern.cycles):
        edge = pattern.edge(index)
        if cycle.op == "reset":
            continue
        if cycle.op == "idle":
            kinds.append((index, "calibration" if release < edge < done else "idle"))
        else:
            kinds.append((index, cycle.op))
    return kinds


def block_charges_fc(wave, pattern, vdd, blocks=CHARGE_BLOCKS):
    """Mean charge in fC that each block's supply gives in one cycle of each kind."""
    kinds = cycle_kinds(wave, pattern, vdd)
    charges = {}
    for block in blocks:
        charges[block] = {}
        for kind in CHARGE_KINDS:
            cycles = [index for index, cycle_kind in kinds if cycle_kind == kind]
            if not cycles:
                raise ValueError(f"pattern {pattern.name} holds no {kind} cycle")
            values = [charge_between(wave, pattern.edge(index), pattern.edge(index) + pattern.period, f"i_{block}")
                      for index in cycles]
            charges[block][kind] = 1e15 * float(np.mean(values))
    return charges


#-------------------------------------------------------------------------------
# Bench environment
#-------------------------------------------------------------------------------

def environment_supply(environ=os.environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    try:
        return check_supply(float(text))
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a positive number: {text!r}") from None


def environment_wave(name, columns, environ=os.environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return read_wave(Path(folder) / f"{name}.wave", columns)
