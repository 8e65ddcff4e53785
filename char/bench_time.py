#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bench_time.py  CPU-minutes of each bench in sign-off run folders
#-------------------------------------------------------------------------------
"""Usage: bench_time.py FOLDER [FOLDER ...]

FOLDER is a sign-off output folder such as build/signoff/sahrix or build/sim/NAME. Every ngspice
log under FOLDER/spec/BENCH/RUN must carry the line that sahrix/cpu_time.py prints, or the table
is not printed.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sahrix.cpu_time import LABEL

CPU_LINE = re.compile(rf"^{LABEL} (\d+\.\d+) s$", re.MULTILINE)
MENTION  = re.compile(rf"^.*{LABEL}.*$", re.MULTILINE)
NGSPICE  = re.compile(r"^Circuit: ", re.MULTILINE)


class TimeError(ValueError):
    pass


def log_seconds(path):
    """CPU seconds of one ngspice log, or None for a log that ngspice did not write."""
    text = Path(path).read_text(errors="replace")
    found = CPU_LINE.findall(text)
    mentions = MENTION.findall(text)
    if not NGSPICE.search(text) and not mentions:
        return None
    if len(mentions) != len(found):
        raise TimeError(f"{path}: garbled CPU time line {mentions[0].strip()!r}")
    if len(found) != 1:
        raise TimeError(f"{path}: {len(found)} CPU time lines, not one (did the run stop early?)")
    return float(found[0])


def run_seconds(folder):
    """(ngspice runs, CPU seconds) of one run folder of a bench."""
    seconds = [value for value in map(log_seconds, sorted(Path(folder).glob("*.log"))) if value is not None]
    if not seconds:
        raise TimeError(f"{folder}: no ngspice log")
    return len(seconds), sum(seconds)


def bench_times(folder):
    """{bench: (run folders, ngspice runs, CPU seconds)} of one sign-off output folder."""
    spec = Path(folder) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir())
    if not benches:
        raise TimeError(f"{spec} holds no bench folder")
    times = {}
    for bench in benches:
        runs = sorted(path for path in bench.glob("*") if path.is_dir())
        if not runs:
            raise TimeError(f"{bench} holds no run folder")
        counts = [run_seconds(run) for run in runs]
        times[bench.name] = (len(runs), sum(count for count, _ in counts), sum(seconds for _, seconds in counts))
    return times


def table(folders):
    """The lines of the table, one bench a line, with the total."""
    rows = []
    for folder in folders:
        for bench, (runs, simulations, seconds) in bench_times(folder).items():
            rows.append((f"{Path(folder).name}/{bench}", runs, simulations, seconds / 60))
    lines = [f"{'bench':<28} {'runs':>5} {'ngspice runs':>13} {'CPU-minutes':>12}"]
    lines += [f"{name:<28} {runs:>5} {simulations:>13} {minutes:>12.1f}" for name, runs, simulations, minutes in rows]
    lines.append(f"{'total':<28} {sum(row[1] for row in rows):>5} {sum(row[2] for row in rows):>13} "
                 f"{sum(row[3] for row in rows):>12.1f}")
    return lines


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines = table(argv[1:])
    except (OSError, TimeError) as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
