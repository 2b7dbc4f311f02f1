"""Mismatch kept on one group of devices: the netlist rewrite."""
import pytest

from vref.mismatch import in_group, restrict

NETLIST = """.subckt vref_mirror VDD VSS GP VA
xmpa sa GP ua VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrda_1 VDD ua VSS sky130_fd_pr__res_xhigh_po w=5.73 l=179
xmgc GC GC ugc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vref_mirror
.subckt vref_pair D1 D2 S INP INN B
xp1a D1 INP S B sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends vref_pair
"""


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


def test_legs_keep_their_devices_and_wrap_the_rest():
    text, kept = restrict(NETLIST, "legs")
    assert kept == 2
    assert lines_of(text, "xmpa")[0].endswith("sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6")
    assert "nomm_" in lines_of(text, "xmgc")[0]
    assert "nomm_" in lines_of(text, "xp1a")[0]
    assert "mismatch_factor=0" in text


def test_pair_group_is_the_other_way_round():
    text, kept = restrict(NETLIST, "pair")
    assert kept == 1
    assert "nomm_" not in lines_of(text, "xp1a")[0]
    assert "nomm_" in lines_of(text, "xmpa")[0] and "nomm_" in lines_of(text, "xrda_1")[0]


def test_one_wrapper_a_model_and_size_set_with_the_sizes_passed_on():
    text, _ = restrict(NETLIST, "curv")
    heads = [line for line in text.splitlines() if line.startswith(".subckt nomm_")]
    assert len(heads) == 2
    assert any("w={w}" in line and "l={l}" in line for line in text.splitlines() if line.startswith("x1 "))


def test_rest_is_what_no_group_holds():
    assert in_group("rest", "vref_mirror", "mgc")
    assert not in_group("rest", "vref_mirror", "mpa")
    assert not in_group("rest", "vref_pair", "p1a")


def test_unknown_group_fails():
    with pytest.raises(ValueError):
        restrict(NETLIST, "nokit_group")


@pytest.mark.parametrize("part, cell, name, inside", [
    ("rest_bjt", "vref_bjt", "q1", True), ("rest_bjt", "vref_res", "r1_1", False),
    ("rest_r1r3", "vref_res", "r1_1", True), ("rest_r1r3", "vref_res", "r3_2", True),
    ("rest_r1r3", "vref_res", "r2ba_3", False), ("rest_trim", "vref_trim", "rt0", True),
    ("rest_trim", "vref_otrim", "s5", True), ("rest_bjt", "vref_otrim", "s5", False),
    ("rest_mirror", "vref_mirror", "mgc", True), ("rest_mirror", "vref_mirror", "mpa", False),
    ("rest_mirror", "vref_mirror", "rda_1", False),
])
def test_parts_of_rest_lie_inside_rest(part, cell, name, inside):
    assert in_group(part, cell, name) is inside
    if inside:
        assert in_group("rest", cell, name)
