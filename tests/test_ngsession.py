"""The one test that runs ngspice: a resistor divider through the shared library. It fails if ngspice is missing."""
from pathlib import Path

import pytest

from vref.ngsession import VOLTAGE_LINE, NgspiceError, Session, failures

CASES = Path(__file__).parent / "cases"


def test_session_runs_alters_and_fails_loudly(tmp_path):
    session = Session(log_path=tmp_path / "ngspice.log")
    session.load(str(CASES / "divider.sp"))

    waves = session.tran(10e-9, 2e-6, ["mid"], keep=True)
    assert waves["time"][-1] == pytest.approx(2e-6)
    assert waves["mid"][-1] == pytest.approx(0.5, rel=1e-6)
    assert waves["voltages"]["mid"] == pytest.approx(0.5, rel=1e-6)
    assert not any("#" in name for name in waves["voltages"]) and "time" not in waves["voltages"]

    # from the all-zero state, as the benches power up
    assert session.tran(10e-9, 2e-6, ["mid"], uic=True)["mid"][-1] == pytest.approx(0.5, rel=1e-6)

    session.alter(top=3000)
    assert session.tran(10e-9, 2e-6, ["mid"])["mid"][-1] == pytest.approx(0.25, rel=1e-6)

    # r2 has tc1 = 1e-3: 1.1 kohm at 127 degC
    session.command("option temp=127")
    assert session.tran(10e-9, 2e-6, ["mid"])["mid"][-1] == pytest.approx(1.1 / 4.1, rel=1e-6)

    # reset goes back to the deck's temperature
    session.alter(top=1000)
    assert session.tran(10e-9, 2e-6, ["mid"])["mid"][-1] == pytest.approx(0.5, rel=1e-6)

    with pytest.raises(NgspiceError, match="no real vector 'nosuch'"):
        session.tran(10e-9, 2e-6, ["nosuch"])
    with pytest.raises(NgspiceError, match="no such command"):
        session.command("nosuchcommand")
    with pytest.raises(NgspiceError, match="parameter 'nosuch' not found"):
        session.alter(nosuch=1)
    with pytest.raises(NgspiceError, match="TSTOP is invalid"):
        session.command("tran 1n")
    with pytest.raises(NgspiceError, match="unknown subckt"):
        session.load(str(CASES / "broken.sp"))
    with pytest.raises(NgspiceError, match="deck .* is missing"):
        session.load(str(CASES / "no_such_deck.sp"))
    with pytest.raises(NgspiceError, match="one ngspice session a process"):
        Session()

    # ngspice quitting is a crash to its caller: everything after it fails
    with pytest.raises(NgspiceError, match="exit"):
        session.command("quit")
    with pytest.raises(NgspiceError, match="has exited"):
        session.command("echo still here")


def test_output_lines_that_fail():
    lines = ["stdout Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
             "stderr Checking parameters for BSIM 4.5 model xdut.xmux.xsp:nshort_model.21",
             "stderr Warning: Eta0 = -0.00388734 is negative.",
             "stderr Warning: singular matrix:  check node xdut.xcore.xr2bd.t1",
             "stderr Note: Starting dynamic gmin stepping",
             "stderr Error: unknown subckt: x1 in 0 no_such_cell",
             "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-05",
             "stderr tran simulation(s) aborted",
             "stderr nosuchcommand: no such command available in ngspice",
             "stderr some message ngspice has not been seen to print"]
    assert failures(lines) == lines[5:]


def test_node_voltages_in_the_listing():
    lines = ["stdout Here are the vectors currently active:",
             "stdout tpin                : voltage, real, 1 long",
             "stdout vref                : voltage, real, 1 long [default scale]",
             "stdout xdut.xcore.xaux.xrra.t1: voltage, real, 1 long",
             "stdout vsup#branch         : current, real, 1 long",
             "stdout time                : time, real, 1201 long [default scale]",
             "stderr Warning: vector vref: voltage not or not yet available!"]
    names = [m.group(1) for m in map(VOLTAGE_LINE.match, lines) if m]
    assert names == ["tpin", "vref", "xdut.xcore.xaux.xrra.t1"]
