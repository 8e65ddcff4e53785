#-------------------------------------------------------------------------------
# test_ngspice_session.py  Paused ngspice transients and their failures
#-------------------------------------------------------------------------------

import math

import pytest

from sahrix import ngspice
from sahrix.bisection import SimulationError, read_results

RC_DECK = """Session test: RC of 1 ns behind a PWL source
VIN in 0 PWL(0 0)
R1 in out 1k
C1 out 0 1p
.tran 10p 20n 0 20p
.end
"""


def fake_ngspice(tmp_path, monkeypatch, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")


def step_session(tmp_path, alter):
    """Pauses at 2 ns, sets a 1 V step at 3 ns where alter is true, and runs on to 8 ns."""
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        read_results(session.opening + session.command("set noaskquit", "stop when time gt 2n", "run"), [])
        if alter:
            session.command("alter @vin[pwl] = [ 0 0 3n 0 3.01n 1 ]")
        text = session.command("delete all", "stop when time gt 8n", "resume",
                               "meas tran early find v(out) at=2.9n", "meas tran late find v(out) at=8n",
                               "print early late")
    return read_results(text, ["early", "late"])


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------

def test_altered_source_steps_after_the_pause(tmp_path):
    values = step_session(tmp_path, alter=True)
    assert abs(values["early"]) < 1e-3
    assert values["late"] == pytest.approx(1 - math.exp(-(8 - 3.005)), abs=3e-3)


def test_source_left_alone_stays_low(tmp_path):
    values = step_session(tmp_path, alter=False)
    assert abs(values["late"]) < 1e-3


def test_session_log_keeps_every_command(tmp_path):
    step_session(tmp_path, alter=True)
    log = (tmp_path / "rc.log").read_text()
    assert "alter @vin[pwl]" in log
    assert (tmp_path / "rc.sp").read_text() == RC_DECK


#-------------------------------------------------------------------------------
# Failures
#-------------------------------------------------------------------------------

def test_failed_measure_fails(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        session.command("set noaskquit", "stop when time gt 2n", "run")
        text = session.command("meas tran late find v(out) at=5n", "print late")
    with pytest.raises(SimulationError):
        read_results(text, ["late"])


def test_missing_vector_fails(tmp_path):
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        session.command("set noaskquit", "stop when time gt 2n", "run")
        text = session.command("meas tran late find v(nowhere) at=1n", "print late")
    with pytest.raises(SimulationError):
        read_results(text, ["late"])


def test_bad_deck_fails(tmp_path):
    deck = RC_DECK.replace("C1 out 0 1p", "X1 out 0 nosuchcell")
    with pytest.raises(SimulationError):
        with ngspice.Session(deck, tmp_path, "rc") as session:
            read_results(session.opening + session.command("set noaskquit", "stop when time gt 2n", "run"), [])


def test_exit_in_a_session_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(SimulationError, match="exited"):
        ngspice.Session(RC_DECK, tmp_path, "rc")


def test_silent_session_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(ngspice, "HANG_SECONDS", 1)
    with pytest.raises(SimulationError, match="hung"):
        ngspice.Session(RC_DECK, tmp_path, "rc")


def test_garbled_value_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'while read line; do case "$line" in echo*) echo "late = 0.9x"; '
                                        'echo "${line#echo }";; esac; done')
    with ngspice.Session(RC_DECK, tmp_path, "rc") as session:
        text = session.command("print late")
    with pytest.raises(SimulationError, match="not a number"):
        read_results(text, ["late"])
