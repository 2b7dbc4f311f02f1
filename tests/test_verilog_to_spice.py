"""The flow's gate-level Verilog as a SPICE subcircuit."""
import os
from pathlib import Path

import pytest

from scripts.verilog_to_spice import NetlistError, cell_pins, convert, main, parse, spice_name

CELLS = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """// a register and an inverter
module top (clk,
    d,
    q);
 input clk;
 input [1:0] d;
 output [1:0] q;

 wire _0_;
 wire n1;
 /* the flops */
 sky130_fd_sc_hd__dfrtp_1 \\q[0]$_DFF_  (.D(d[0]),
    .Q(n1),
    .RESET_B(_0_),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \\q[1]$_DFF_  (.CLK(clk), .D(d[1]), .RESET_B(_0_), .Q(q[1]));
 sky130_fd_sc_hd__inv_1 tie (.A(1'b0), .Y(_0_));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign q[0] = n1;
endmodule
"""


def lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "xv."}


def test_cell_pins_follow_the_subckt_lines_with_continuations():
    pins = cell_pins(CELLS)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_buses_and_instances_are_read():
    module = parse(NETLIST)
    assert module["name"] == "top"
    assert module["ports"] == ["clk", "d[1]", "d[0]", "q[1]", "q[0]"]
    names = [inst for _, inst, _ in module["instances"]]
    assert names[:2] == ["q[0]$_DFF_", "q[1]$_DFF_"]
    assert module["instances"][2][2] == {"A": "VSS", "Y": "_0_"}
    assert module["assigns"] == [("q[0]", "n1")]


def test_pins_go_in_the_cells_order_with_supplies_and_assigns_resolved():
    text, used, dropped = convert(parse(NETLIST), cell_pins(CELLS))
    got = lines(text)
    assert got[".subckt"] == ["top", "clk", "d_1", "d_0", "q_1", "q_0", "VDD", "VSS"]
    # named connections out of order land on the subckt's order; the assigned net takes the port's name
    assert got["xq_0___DFF_"] == ["clk", "d_0", "_0_", "VSS", "VSS", "VDD", "VDD", "q_0", "sky130_fd_sc_hd__dfrtp_1"]
    assert got["xq_1___DFF_"] == ["clk", "d_1", "_0_", "VSS", "VSS", "VDD", "VDD", "q_1", "sky130_fd_sc_hd__dfrtp_1"]
    assert got["xtie"] == ["VSS", "VSS", "VSS", "VDD", "VDD", "_0_", "sky130_fd_sc_hd__inv_1"]
    assert got["xclkload0"][-2:] == ["nc_clkload0_X", "sky130_fd_sc_hd__clkbuf_1"]
    assert dropped == 2 and "sky130_fd_sc_hd__fill_1" not in used
    assert not any(k.startswith("v") for k in got)
    assert text.rstrip().endswith(".ends top")


def test_fill_and_tap_cells_can_be_kept():
    text, used, dropped = convert(parse(NETLIST), cell_pins(CELLS), keep_physical=True)
    assert dropped == 0
    assert lines(text)["xTAP_1"] == ["VSS", "VDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def test_port_order_can_be_given_and_must_match():
    text, _, _ = convert(parse(NETLIST), cell_pins(CELLS), ["d[0]", "d[1]", "clk", "q[0]", "q[1]"])
    assert lines(text)[".subckt"] == ["top", "d_0", "d_1", "clk", "q_0", "q_1", "VDD", "VSS"]
    with pytest.raises(NetlistError, match="missing"):
        convert(parse(NETLIST), cell_pins(CELLS), ["d[0]", "d[1]", "clk", "q[0]"])
    with pytest.raises(NetlistError, match="unknown"):
        convert(parse(NETLIST), cell_pins(CELLS), ["d[0]", "d[1]", "clk", "q[0]", "q[2]"])


def test_two_ports_joined_by_an_assign_keep_both_names():
    text, _, _ = convert(parse(NETLIST.replace("assign q[0] = n1;", "assign q[0] = n1;\n assign q[1] = q[0];")),
                         cell_pins(CELLS))
    got = lines(text)
    assert got["vassign_q_0"] == ["q_1", "q_0", "0"]


def test_a_port_tied_to_a_constant_gets_a_source():
    text, _, _ = convert(parse(NETLIST.replace("assign q[0] = n1;", "assign q[0] = 1'b1;")), cell_pins(CELLS))
    assert lines(text)["vtie_q_0"] == ["q_0", "VDD", "0"]


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__inv_1 tie", "sky130_fd_sc_hd__nand9_1 tie"), "not in the cell library"),
    ((".Y(_0_)", ".Z(_0_)"), "has no pin Z"),
    ((".A(1'b0)", ".A({d[0], d[1]})"), "concatenations"),
    ((".A(1'b0)", ".A(d[1:0])"), "part-select"),
    ((".A(1'b0)", ".A(1'b0), .A(n1)"), "connected twice"),
    (("wire n1;", "wire n1;\n wire d_1;\n sky130_fd_sc_hd__inv_1 clash (.A(d_1), .Y(n1));"), "both become"),
    ((".A(1'b0)", ".A(1'b0), .VPWR(n1)"), "power pin"),
    (("endmodule", ""), "ends early"),
    (("q[0]$_DFF_  (.D", "q[0]$_DFF_  (D"), "named connections"),
    (("module top (clk,", "module top (input clk,"), "ANSI"),
    (("input clk;", ""), "no direction"),
    (("input clk;", "input clk; @"), "cannot read"),
])
def test_what_is_not_read_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        convert(parse(NETLIST.replace(*change)), cell_pins(CELLS))


def test_no_module_or_the_wrong_top_fails():
    with pytest.raises(NetlistError, match="no module"):
        parse("// nothing\n")
    with pytest.raises(NetlistError, match="no module other"):
        parse(NETLIST, "other")


def test_only_fill_cells_leave_nothing_to_simulate():
    text = "module e (a);\n input a;\n sky130_fd_sc_hd__fill_1 f ();\nendmodule\n"
    with pytest.raises(NetlistError, match="no cell left"):
        convert(parse(text), cell_pins(CELLS))


def test_names():
    assert spice_name("trim_in[4]") == "trim_in_4"
    assert spice_name("tm[0]$_DFFE_PN0P_") == "tm_0___DFFE_PN0P_"


def test_command_line_writes_the_subckt_and_fails_on_a_bad_netlist(tmp_path, capsys):
    (tmp_path / "n.v").write_text(NETLIST)
    (tmp_path / "c.spice").write_text(CELLS)
    out = tmp_path / "out" / "top.spice"
    assert main([str(tmp_path / "n.v"), str(tmp_path / "c.spice"), str(out)]) == 0
    assert ".subckt top clk d_1 d_0 q_1 q_0 VDD VSS" in out.read_text()
    (tmp_path / "bad.v").write_text(NETLIST.replace("endmodule", ""))
    assert main([str(tmp_path / "bad.v"), str(tmp_path / "c.spice"), str(tmp_path / "bad.spice")]) == 1
    assert not (tmp_path / "bad.spice").exists()
    assert main([str(tmp_path / "missing.v"), str(tmp_path / "c.spice"), str(tmp_path / "m.spice")]) == 1


def test_the_kits_cells_have_the_pins_the_flow_uses():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    pins = cell_pins(kit.read_text())
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__dfstp_1"] == ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__mux2_1"] == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
