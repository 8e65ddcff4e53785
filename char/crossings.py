#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# crossings.py  Table of the crossing-corner runs
#-------------------------------------------------------------------------------
"""Usage: crossings.py CROSSING_DIR BLOCKS_DIR

Prints an RST table of every block bench and march at the crossing corners. A run
that failed or never ran is printed as such, never left out.
"""

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold", "ff_hot_low", "ss_hot", "ff_cold_high", "ss_bcs", "ff_wcs"]
BENCHES = ["icell", "cbl", "rowdec", "precharge", "write", "read", "inlatch"]
FIGURE  = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$", re.MULTILINE)
SLICE   = {bench: re.compile(rf"^{bench} [a-z0-9_]+: (.+)$", re.MULTILINE) for bench in ("sense", "march")}
SHOWN   = {"sense": ("dv_min_mv", "dv_one_mv", "dv_zero_mv", "access_ns", "bl_swing_mv", "errors"),
           "march": ("bit_errors", "access_ns", "dv_sae_mv", "dv_sae_max_mv", "bl_swing_mv", "cal_clocks")}


def block_figures(folder, corner, bench):
    """(status, figures) of one block run: its log when it passed, its partial output when not."""
    log, partial = folder / corner / f"{bench}.log", folder / corner / f"{bench}.tmp"
    if log.is_file():
        return "passed", dict(FIGURE.findall(log.read_text()))
    if partial.is_file():
        return "failed", dict(FIGURE.findall(partial.read_text()))
    return "not run", {}


def slice_figures(folder, bench, corner):
    """(status, figures) of a signoff sim run of a slice bench, from its printed summary."""
    log, partial = folder / f"{bench}-{corner}.log", folder / f"{bench}-{corner}.log.tmp"
    if not log.is_file():
        return ("failed" if partial.is_file() else "not run"), {}
    found = SLICE[bench].findall(log.read_text())
    if len(found) != 1:
        return "no figures", {}
    figures = dict(item.split("=", 1) for item in found[0].split(", "))
    return "ran", {name: figures[name] for name in SHOWN[bench] if name in figures}


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    crossings, blocks = Path(argv[1]), Path(argv[2])
    rows = [["Bench", "Corner", "Status", "Figures"]]
    for bench in BENCHES:
        for corner in CORNERS:
            status, figures = block_figures(blocks, corner, bench)
            rows.append([bench, corner, status, " ".join(f"{name}={value}" for name, value in figures.items())])
    for bench in SLICE:
        for corner in CORNERS:
            status, figures = slice_figures(crossings, bench, corner)
            rows.append([bench, corner, status, " ".join(f"{name}={value}" for name, value in figures.items())])
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
