#-------------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs for the project's scripted benches
#-------------------------------------------------------------------------------

import subprocess
from pathlib import Path

from .bisection import SimulationError

# A guard against a hung run, never a pass: ngspice waits for ever when Icarus
# cannot open its image.
HANG_SECONDS = 1800


def run(deck, folder, name):
    """Write deck as folder/name.sp, run it in folder and return the log text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice hung on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}")
    return log
