#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# icell_spread.py  Bitcell read-current spread over mismatch instances
#-------------------------------------------------------------------------------
"""Usage: icell_spread.py CORNER SAMPLES FOLDER

Runs benches/blocks/icell.sp once for each fixed seed 1..SAMPLES with the kit's
mismatch model section and prints every instance's current, the mean and the sigma.
"""

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FIGURE = re.compile(r"^icell_ua = ([-+0-9.eE]+)$", re.MULTILINE)


class SpreadError(RuntimeError):
    pass


def read_current(log):
    """The one icell_ua figure of a run's log, in uA."""
    if re.search(r"(?i)error|measure failed", log):
        raise SpreadError("the icell run reported an error")
    values = FIGURE.findall(log)
    if len(values) != 1:
        raise SpreadError(f"the icell run printed {len(values)} icell_ua figures, not one")
    current = float(values[0])
    if not current > 0:
        raise SpreadError(f"read current {current} uA is not positive")
    return current


def spread(currents):
    """(mean, sample sigma) of the instances' read currents."""
    if len(currents) < 2:
        raise SpreadError("a spread needs two instances at least")
    return statistics.fmean(currents), statistics.stdev(currents)


def mismatch_corner(text):
    """corner.inc with the MOS section swapped for its mismatch twin."""
    swapped, count = re.subn(r"(cornerMOSlv\.lib mos_[a-z]+)$", r"\1_mismatch", text, flags=re.MULTILINE)
    if count != 1:
        raise SpreadError("corner.inc holds no single MOS model section")
    return swapped


def run(corner, samples, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "char" / "corner.py"), corner, str(folder)], check=True)
    (folder / "corner.inc").write_text(mismatch_corner((folder / "corner.inc").read_text()))
    init = (folder / ".spiceinit").read_text()
    deck = (ROOT / "benches" / "blocks" / "icell.sp").read_text().replace("../../cells/", f"{ROOT}/cells/")

    currents = []
    for seed in range(1, samples + 1):
        run_folder = folder / f"seed{seed:03d}"
        run_folder.mkdir(exist_ok=True)
        (run_folder / ".spiceinit").write_text(init + f"set rndseed={seed}\n")
        (run_folder / "corner.inc").write_text((folder / "corner.inc").read_text())
        (run_folder / "icell.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "icell.sp"], cwd=run_folder, capture_output=True, text=True,
                                timeout=600)
        log = result.stdout + result.stderr
        (run_folder / "icell.log").write_text(log)
        if result.returncode != 0:
            raise SpreadError(f"ngspice exited {result.returncode} on seed {seed}")
        currents.append(read_current(log))
    return currents


def main(argv):
    if len(argv) != 4 or not argv[2].isdigit():
        print(__doc__, file=sys.stderr)
        return 2
    try:
        currents = run(argv[1], int(argv[2]), argv[3])
        mean, sigma = spread(currents)
    except (OSError, SpreadError, subprocess.SubprocessError) as error:
        print(f"icell_spread: {error}", file=sys.stderr)
        return 1
    for seed, current in enumerate(currents, start=1):
        print(f"seed {seed:3d}  icell_ua = {current:.3f}")
    print(f"icell_mean_ua = {mean:.3f}")
    print(f"icell_sigma_ua = {sigma:.3f}")
    print(f"icell_sigma_pct = {100 * sigma / mean:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
