#-------------------------------------------------------------------------------
# ngspice.py  Batch and paused ngspice runs for the scripted benches
#-------------------------------------------------------------------------------

import os
import re
import select
import subprocess
import time
from pathlib import Path

from .bisection import SimulationError

# A guard against a hung run, never a pass: ngspice waits for ever when Icarus
# cannot open its image.
HANG_SECONDS = 1800

PROMPT = re.compile(r"^(ngspice \d+ -> )+")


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


#-------------------------------------------------------------------------------
# Interactive session
#-------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, given commands one batch at a time.

    A transient paused with stop and resumed keeps its circuit, so every read of
    a session is made on the same mismatch instance.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.marks = 0
        self.pending = ""
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.opening = self.command()

    def command(self, *lines):
        """Sends lines and returns what ngspice printed until it had done them all."""
        self.marks += 1
        mark = f"sahrix-done-{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except OSError:
            self.kill()
            raise SimulationError(f"ngspice left the session {self.log.name} before its commands") from None

        # An echoed command ends in the mark too, so only a line that is the mark counts.
        # The pipe is read unbuffered, because select cannot see lines a file object holds.
        deadline = time.monotonic() + HANG_SECONDS
        printed = []
        while True:
            while "\n" not in self.pending:
                if not select.select([self.process.stdout], [], [], max(0.0, deadline - time.monotonic()))[0]:
                    self.kill()
                    raise SimulationError(f"ngspice hung in the session {self.log.name}")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.kill()
                    raise SimulationError(f"ngspice exited with {self.process.returncode} in the session {self.log.name}")
                self.pending += chunk.decode(errors="replace")
            line, self.pending = self.pending.split("\n", 1)
            self.log.write(line + "\n")
            line = PROMPT.sub("", line)
            if line.strip() == mark:
                return "".join(printed)
            printed.append(line + "\n")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
