"""The build-time patch of res_xhigh_po, on a made-up subcircuit of the kit's form."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = (Path(__file__).parent / "cases" / "xhigh_po_form.spice").read_text()

spec = importlib.util.spec_from_file_location("xhigh_tc", ROOT / "scripts" / "xhigh_tc.py")
xhigh_tc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xhigh_tc)


def body_line(text):
    return next(line for line in text.splitlines() if line.startswith("rbody t1 t2"))


def test_body_gets_the_model_polynomial_and_the_clamp():
    line = body_line(xhigh_tc.patch(CASE))
    assert line.startswith("rbody t1 t2 resbody r = {(1+(-2e-3)*(temper-25)+(3e-6)*(temper-25)**2)*(rbody*")
    assert "min(abs(v(t1,t2)),5)" in line
    assert line.count("abs(v(t1,t2))") == 1
    assert line.endswith(")}")


def test_heads_are_left_alone():
    patched = xhigh_tc.patch(CASE)
    assert "rend1 r0 t1 reshead r = {100}" in patched
    assert patched.count("temper") == 2


def test_body_without_the_voltage_term_fails():
    with pytest.raises(SystemExit, match="holds 0 of"):
        xhigh_tc.patch(CASE.replace("abs(v(t1,t2))", "v(t1,t2)"))


def test_body_with_two_voltage_terms_fails():
    with pytest.raises(SystemExit, match="holds 2 of"):
        xhigh_tc.patch(CASE.replace("/leff)**2", "/leff)**2+abs(v(t1,t2))"))


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="no .subckt"):
        xhigh_tc.patch(CASE.replace("sky130_fd_pr__res_xhigh_po", "other_res"))
