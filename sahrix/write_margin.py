#-------------------------------------------------------------------------------
# write_margin.py  Flip time and wordline margin of write-weak cells
#-------------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sahrix.measure import check_supply, clock_edge, crossings, first_crossing
from sahrix.pattern import WEAK_CELLS, COLUMNS

#-------------------------------------------------------------------------------
# Measurement settings
#-------------------------------------------------------------------------------

HOLD_BEFORE_NS = 0.1     # the cell is read this long before the next CLK edge
HOLD_FRACTION  = 0.1     # Q and QB within this fraction of VDD of their rails
FALL_TOP       = 0.9     # the wordline's fall, from this fraction of VDD
FALL_BOTTOM    = 0.1     # to this one

DIRECTIONS = (0, 1)


def cell_names(row, column):
    return f"q_r{row}_c{column}", f"qb_r{row}_c{column}"


def wave_columns(cells=WEAK_CELLS):
    names = ["time", "clk", "rst_n", "cal_done"]
    names += [f"wl{row}" for row, _ in cells]
    for row, column in cells:
        names += cell_names(row, column)
    return tuple(names)


WEAK_COLUMNS = wave_columns()


#-------------------------------------------------------------------------------
# Writes
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Write:
    cycle:  int
    row:    int
    column: int
    bit:    int
    flip:   float | None    # s, wordline rising through VDD/2 to Q crossing QB
    pulse:  float | None    # s, wordline rising to falling through VDD/2
    fall:   float | None    # s, wordline from FALL_TOP to FALL_BOTTOM of VDD
    held:   bool            # the cell holds bit at the end of its cycle

    @property
    def margin(self):
        if self.flip is None or self.pulse is None or self.fall is None:
            return None
        return self.pulse - self.flip - self.fall

    @property
    def failed(self):
        return not self.held or self.margin is None or self.margin <= 0


def analyse_write(wave, pattern, index, vdd):
    cycle = pattern.cycles[index]
    row, column = divmod(cycle.address, COLUMNS)
    wordline = f"wl{row}"
    q, qb = cell_names(row, column)
    start = clock_edge(wave, pattern, index, vdd)
    end = pattern.edge(index) + pattern.period

    flip = pulse = fall = None
    rise = first_crossing(wave, wordline, vdd / 2, "rise", start, end)
    if rise is not None:
        split = np.asarray(wave[q]) - np.asarray(wave[qb])
        edge = "rise" if cycle.din else "fall"
        flips = crossings(wave.time, split, 0.0, edge)
        flips = flips[(flips > rise) & (flips < end)]
        if flips.size:
            flip = float(flips[0]) - rise

        stop = first_crossing(wave, wordline, vdd / 2, "fall", rise, end)
        if stop is not None:
            pulse = stop - rise
            top = wave.crossings(wordline, FALL_TOP * vdd, "fall")
            top = top[(top > rise) & (top <= stop)]
            bottom = first_crossing(wave, wordline, FALL_BOTTOM * vdd, "fall", stop, end)
            if top.size and bottom is not None:
                fall = bottom - float(top[-1])

    sample = end - HOLD_BEFORE_NS * 1e-9
    high, low = (q, qb) if cycle.din else (qb, q)
    held = (wave.at(high, sample) > (1 - HOLD_FRACTION) * vdd
            and wave.at(low, sample) < HOLD_FRACTION * vdd)
    return Write(index, row, column, cycle.din, flip, pulse, fall, held)


def analyse_writes(wave, pattern, vdd):
    vdd = check_supply(vdd)
    indices = [index for index, cycle in enumerate(pattern.cycles) if cycle.op == "write"]
    if not indices:
        raise ValueError(f"pattern {pattern.name} holds no write")
    return [analyse_write(wave, pattern, index, vdd) for index in indices]


def worst_write(writes, bit):
    """The write of bit with the least margin; one that has no margin comes first."""
    chosen = [write for write in writes if write.bit == bit]
    if not chosen:
        raise ValueError(f"no write of {bit}")
    return min(chosen, key=lambda write: -np.inf if write.margin is None else write.margin)


def figures(wave, pattern, vdd):
    """(name, text) of the post figures: flip, fall and margin of each direction's worst write.

    A write without a figure counts its flip time and its fall as one period and its margin as
    minus one, so that it reads as failed.
    """
    writes = analyse_writes(wave, pattern, vdd)
    period_ns = pattern.period_ns
    values = []
    for bit in DIRECTIONS:
        write = worst_write(writes, bit)
        flip = period_ns if write.flip is None else write.flip * 1e9
        fall = period_ns if write.fall is None else write.fall * 1e9
        margin = -period_ns if write.margin is None else write.margin * 1e9
        values += [(f"flip{bit}_ns", f"{flip:.4f}"), (f"fall{bit}_ns", f"{fall:.4f}"),
                   (f"margin{bit}_ns", f"{margin:.4f}"), (f"column{bit}", f"{write.column}")]
    values.append(("write_errors", f"{sum(write.failed for write in writes)}"))
    return values


#-------------------------------------------------------------------------------
# Table of the corners
#-------------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
NAMES  = tuple(f"{kind}{bit}" for bit in DIRECTIONS
               for kind in ("flip", "fall", "margin", "column")) + ("write_errors",)


class TableError(ValueError):
    pass


def read_figures(path):
    """{name: value} from a post log holding every figure of figures() and nothing else."""
    found = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise TableError(f"{path}: unreadable line {line!r}")
        name = match.group(1)
        name = name[:-3] if name.endswith("_ns") else name
        if name not in NAMES:
            raise TableError(f"{path}: unknown figure {match.group(1)}")
        if name in found:
            raise TableError(f"{path}: {match.group(1)} given twice")
        found[name] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def table(runs):
    """Text table of (corner, figures) and the number of corners that fail."""
    head = ["Corner", "Written", "Column", "Flip (ns)", "Fall (ns)", "Margin (ns)", "Errors"]
    rows = []
    failing = 0
    for corner, found in runs:
        failed = found["write_errors"] > 0
        for bit in DIRECTIONS:
            failed = failed or found[f"margin{bit}"] <= 0
            rows.append([corner, str(bit), f"{found[f'column{bit}']:.0f}", f"{found[f'flip{bit}']:.3f}",
                         f"{found[f'fall{bit}']:.3f}", f"{found[f'margin{bit}']:.3f}",
                         f"{found['write_errors']:.0f}"])
        failing += failed
    widths = [max(len(row[column]) for row in [head] + rows) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    lines = [rule, line(head), rule] + [line(row) for row in rows] + [rule, ""]
    return "\n".join(lines), failing


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: write_margin.py CORNER POST_LOG [CORNER POST_LOG ...]", file=sys.stderr)
        return 2
    try:
        runs = [(corner, read_figures(path)) for corner, path in zip(argv[1::2], argv[2::2])]
    except (OSError, TableError) as error:
        print(f"write margin: {error}", file=sys.stderr)
        return 1
    text, failing = table(runs)
    print(text)
    if failing:
        print(f"write margin: {failing} corners with a failed write or a margin of zero or less",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
