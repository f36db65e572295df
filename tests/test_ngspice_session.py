from pathlib import Path

import numpy as np
import pytest

from traclk.ngspice import Session, SessionError

CASE = Path(__file__).parent / "cases" / "rc_step.spice"


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    # the library holds one ngspice per process, so the tests share it
    session = Session(CASE, tmp_path_factory.mktemp("session") / "session.log")
    session.command("set num_threads=1")
    yield session
    session.close()


def test_rc_charges_by_its_time_constant(session):
    session.command("tran 10p 6n 0 10p")
    time, out = session.vector("time"), session.vector("v(out)")
    # 1 ns after the step the output reaches 1 - 1/e
    assert np.interp(2.005e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    session.command("destroy all")


def test_alter_keeps_the_circuit(session):
    session.command("alter rseries = 2k")
    session.command("tran 10p 6n 0 10p")
    time, out = session.vector("time"), session.vector("v(out)")
    assert np.interp(3.005e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    session.command("destroy all")
    session.command("alter rseries = 1k")


def test_unknown_command_fails(session):
    with pytest.raises(SessionError, match="no such command"):
        session.command("tarn 10p 6n")


def test_unknown_device_fails(session):
    with pytest.raises(SessionError, match="(?i)error"):
        session.command("alter rmissing = 1k")


def test_missing_vector_fails(session):
    session.command("tran 10p 2n 0 10p")
    with pytest.raises(SessionError, match="v\\(nowhere\\)"):
        session.vector("v(nowhere)")
    session.command("destroy all")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SessionError, match="missing"):
        Session(tmp_path / "absent.spice", tmp_path / "absent.log")


def test_process_cpu_counts_waited_children():
    import subprocess
    import sys

    from traclk.ngspice import process_cpu

    before = process_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert process_cpu() - before > 0.02
