#-------------------------------------------------------------------------------
# bisection.py  Sense-amplifier offset search and ngspice result reader
#-------------------------------------------------------------------------------

import math
import re

import numpy as np


class BisectionError(ValueError):
    pass


class SimulationError(ValueError):
    pass


#-------------------------------------------------------------------------------
# Offset search
#-------------------------------------------------------------------------------

def decision(decide, dv_mv):
    result = decide(dv_mv)
    if not isinstance(result, (bool, np.bool_)):
        raise BisectionError(f"decision at {dv_mv:g} mV is {result!r}, not True or False")
    return bool(result)


def find_offset(decide, low_mv, high_mv, resolution_mv, max_steps):
    """Input differential (mV) at which the latch decision flips from 0 to 1.

    decide(dv_mv) simulates one decision and returns True when the DL side won.
    """
    if not all(math.isfinite(value) for value in (low_mv, high_mv, resolution_mv)):
        raise BisectionError("bracket and resolution must be finite")
    if not low_mv < high_mv:
        raise BisectionError(f"bracket {low_mv:g} to {high_mv:g} mV is empty")
    if resolution_mv <= 0:
        raise BisectionError("resolution must be positive")
    if isinstance(max_steps, bool) or not isinstance(max_steps, int) or max_steps < 0:
        raise BisectionError("max_steps must be a count")

    # bracket
    if decision(decide, low_mv):
        raise BisectionError(f"latch decides 1 at the low end {low_mv:g} mV")
    if not decision(decide, high_mv):
        raise BisectionError(f"latch decides 0 at the high end {high_mv:g} mV")

    return halve(decide, low_mv, high_mv, resolution_mv, max_steps)


def find_offset_from(decide, start_mv, step_mv, resolution_mv, max_steps, max_widenings):
    """Input differential (mV) at which the latch decision flips, searched outward from a guess.

    The first read at start_mv picks the side, and the bracket is start_mv and one step beyond it.
    While the far end decides as start_mv did, the bracket moves out to that end and the step
    doubles. Returns (threshold, widenings), where widenings counts the moves.
    """
    if not all(math.isfinite(value) for value in (start_mv, step_mv, resolution_mv)):
        raise BisectionError("start, step and resolution must be finite")
    if step_mv <= 0 or resolution_mv <= 0:
        raise BisectionError("step and resolution must be positive")
    for name, count in (("max_steps", max_steps), ("max_widenings", max_widenings)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise BisectionError(f"{name} must be a count")

    # side of the guess
    above = decision(decide, start_mv)
    direction = -1.0 if above else 1.0

    # bracket, widened a step at a time
    inner = start_mv
    widenings = 0
    while True:
        outer = inner + direction * step_mv
        if decision(decide, outer) != above:
            break
        if widenings == max_widenings:
            raise BisectionError(f"latch still decides {int(above)} at {outer:g} mV after "
                                 f"{max_widenings} widenings from {start_mv:g} mV")
        inner = outer
        step_mv *= 2
        widenings += 1

    low_mv, high_mv = sorted((inner, outer))
    return halve(decide, low_mv, high_mv, resolution_mv, max_steps), widenings


def halve(decide, low_mv, high_mv, resolution_mv, max_steps):
    """Halves a bracket that decides 0 at low_mv and 1 at high_mv down to resolution_mv."""
    steps = 0
    while high_mv - low_mv >= resolution_mv:
        if steps == max_steps:
            raise BisectionError(f"bracket still {high_mv - low_mv:g} mV wide "
                                 f"after {max_steps} steps")
        middle = 0.5 * (low_mv + high_mv)
        if decision(decide, middle):
            high_mv = middle
        else:
            low_mv = middle
        steps += 1
    return 0.5 * (low_mv + high_mv)


#-------------------------------------------------------------------------------
# ngspice output
#-------------------------------------------------------------------------------

RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
ERRORS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\b.*\bfailed!?\s*$", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
)


def read_results(text, names):
    """Values printed by ngspice as 'name = value', for each of names.

    A failed gmin or source stepping is only a warning: ngspice goes on to a transient
    operating point, which the benches settle with a first cycle.
    """
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERRORS):
            raise SimulationError(f"ngspice reported: {line.strip()}")

    # A name printed twice keeps its last value, as when a deck prints a measure
    # again after computing it.
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match and match.group(1).lower() in {name.lower() for name in names}:
            found[match.group(1).lower()] = match.group(2)

    results = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"ngspice printed no value for {name}")
        text_value = found[name.lower()]
        try:
            value = float(text_value)
        except ValueError:
            raise SimulationError(f"{name} = {text_value} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {text_value} is not finite")
        results[name] = value
    return results
