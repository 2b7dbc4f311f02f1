"""MNL's threshold shift for the curvature review, without ngspice."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from review_curv import matching_constant, shift_threshold  # noqa: E402

NETLIST = """.subckt vref_curv VDD VSS VREF PTAT EN SU PSNS
xmnl dnl ptop x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to mr
xmr VDD PSNS s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica
.ends vref_curv
"""
GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
"""


def test_constant_is_the_lvt_one():
    assert matching_constant(GLOBAL) == pytest.approx(5.456e-3)
    with pytest.raises(ValueError, match="0 matching constants"):
        matching_constant(GLOBAL.replace("_lvt", ""))


@pytest.mark.parametrize("sigmas, volts", [(3.0, 4.092e-3), (-3.0, -4.092e-3), (1.0, 1.364e-3)])
def test_gate_source_lowers_the_gate_by_the_shift(sigmas, volts):
    text, shift = shift_threshold(NETLIST, sigmas, 5.456e-3)
    assert shift == pytest.approx(volts, rel=1e-3)
    lines = text.splitlines()
    assert lines[1].startswith("xmnl dnl ptop_xmnl_vt x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4")
    assert lines[1].endswith("; matched to mr")
    # v(ptop) - v(gate) = shift: a positive shift lowers the gate, as a higher threshold would
    source = lines[2].split()
    assert source[:3] == ["vmnl_vt", "ptop", "ptop_xmnl_vt"] and float(source[4]) == pytest.approx(volts, rel=1e-3)
    assert lines[3].startswith("xmr VDD PSNS s VSS")


def test_size_enters_as_one_over_root_area():
    text, shift = shift_threshold(NETLIST.replace("w=4 l=4", "w=16 l=4", 1), 3.0, 5.456e-3)
    assert shift == pytest.approx(3 * 5.456e-3 / 8)


@pytest.mark.parametrize("netlist, said", [
    (NETLIST.replace("xmnl", "xmnk"), "0 instances"),
    (NETLIST + NETLIST.splitlines()[1] + "\n", "2 instances"),
    (NETLIST.replace("ptop x VSS sky130_fd_pr__nfet_01v8_lvt", "ptop x VSS sky130_fd_pr__pfet_01v8_lvt"), "not a four"),
    (NETLIST.replace("w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched", "ad=1.16 ; matched"), "no w and l"),
])
def test_garbled_netlist_fails(netlist, said):
    with pytest.raises(ValueError, match=said):
        shift_threshold(netlist, 3.0, 5.456e-3)


def test_the_real_netlist_has_one_mnl():
    text, shift = shift_threshold((Path(__file__).resolve().parent.parent / "ip" / "vref_curv.spice").read_text(),
                                  3.0, 5.456e-3)
    assert math.isfinite(shift) and shift > 0
