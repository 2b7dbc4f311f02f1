"""The flow bench's readings of the router's reports and OpenSTA, and the register bench's measures."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")
ctrl = load("ctrl")
FlowError = flow.FlowError

ROUTE_LOG = """read_liberty -corner slow_cold /kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner slow_hot /kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 7.
Viol/Layer        met1
Short                7
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net10 net11
\tbbox = ( 12.34, 5.6 ) - ( 12.5, 5.8 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""


def test_drc_count_is_the_reports_and_agrees_with_the_routers_last_count():
    assert flow.drc_count(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_routing_leaves_an_empty_report_and_a_zero_count():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.drc_count("", log) == 0


@pytest.mark.parametrize("report, log, message", [
    (DRC_REPORT, ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 3."), "lists 2"),
    (DRC_REPORT, ROUTE_LOG.replace("[INFO DRT-0199]", "[INFO DRT-9999]"), "Number of violations"),
    (DRC_REPORT, ROUTE_LOG.replace("Complete detail routing", "Stopped"), "did not finish"),
    (DRC_REPORT + "garbage here\n", ROUTE_LOG, "unread line"),
    ("", ROUTE_LOG, "lists 0"),
])
def test_drc_count_fails_on_what_it_cant_trust(report, log, message):
    with pytest.raises(FlowError, match=message):
        flow.drc_count(report, log)


def test_antenna_count_is_the_last_check():
    assert flow.antenna_count(ROUTE_LOG) == 1


@pytest.mark.parametrize("log, message", [
    (ROUTE_LOG.replace("ANT-0002", "ANT-0009"), "antenna check"),
    (ROUTE_LOG.split("[INFO DRT-0198]")[0] + "[INFO ANT-0002] Found 0 net violations.\n", "after detailed"),
])
def test_antenna_count_fails_without_a_check_after_routing(log, message):
    with pytest.raises(FlowError, match=message):
        flow.antenna_count(log)


def test_unrouted_count():
    assert flow.unrouted_count("unrouted net7\nunrouted clk\nunrouted nets = 2\n") == 2
    assert flow.unrouted_count("unrouted nets = 0\n") == 0


@pytest.mark.parametrize("report, message", [
    ("", "0 totals"),
    ("unrouted nets = 1\nunrouted nets = 1\n", "2 totals"),
    ("unrouted net7\nunrouted nets = 2\n", "names 1"),
    ("unrouted nets = 0\nsomething else\n", "unread line"),
    ("unrouted nets = two\n", "0 totals"),
])
def test_unrouted_count_fails_on_a_garbled_report(report, message):
    with pytest.raises(FlowError, match=message):
        flow.unrouted_count(report)


def test_libraries_are_the_flows_and_every_view_is_needed():
    libs = flow.flow_libraries(ROUTE_LOG)
    assert libs == {"slow_cold": ["/kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"],
                    "slow_hot": ["/kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"],
                    "fast": ["/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"]}
    with pytest.raises(FlowError, match="corner fast"):
        flow.flow_libraries(ROUTE_LOG.replace("-corner fast", "-corner typ"))


@pytest.mark.parametrize("log, message", [
    (ROUTE_LOG.replace("read_liberty -corner slow_hot", "# read_liberty -corner slow_hot"), "corner slow_hot:"),
    (ROUTE_LOG.replace("-corner slow_hot", "-corner slow"), "corner slow_hot:"),
    (ROUTE_LOG.replace("ss_100C_1v60", "ss_n40C_1v60"), "slow_hot read sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    (ROUTE_LOG.replace("ss_100C_1v60.lib\n", "ss_100C_1v60.lib\nread_liberty -corner slow_hot /kit/x.lib\n"),
     "slow_hot read .*, x.lib"),
])
def test_the_hot_slow_view_must_be_the_kits_own(log, message):
    with pytest.raises(FlowError, match=message):
        flow.flow_libraries(log)


def sta_output(setup_rows, hold_rows, worst_max, worst_min, unannotated=(), partial=(), setup_check=""):
    head = "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66 + "\n"

    def table(group, rows):
        return f"{group}\n\n                                      Required    Actual\n" + head + "".join(
            f"{pin} {req:9.4f} {act:9.4f} {req - act if 'min' not in group else act - req:9.4f} "
            f"({'VIOLATED' if (req - act if 'min' not in group else act - req) < 0 else 'MET'})\n"
            for pin, req, act in rows) + "\n"
    found = "".join(f" {p}\n" for p in unannotated)
    return (f"== annotation\nFound {len(unannotated)} unannotated drivers.\n{found}"
            f"Found {len(partial)} partially unannotated drivers.\n" + "".join(f" {p}\n" for p in partial) +
            f"== setup check\n{setup_check}== worst\n"
            f"worst slack max {worst_max:.4f}\nworst slack min {worst_min:.4f}\n"
            f"== max endpoints\n{table('max_delay/setup group clk', setup_rows)}"
            f"== min endpoints\n{table('min_delay/hold group clk', hold_rows)}== end\n")


# (pin, required, arrival): setup slack 15.8 - 2.5569 = 13.2431 and 19.9 - 5.0 = 14.9; hold 1.42 - 0.47 = 0.95, 0.26
SETUP = [("trim[4] (output)", 15.8, 2.5569), ("tm[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 19.9, 5.0)]
HOLD = [("tm[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.47, 1.42),
        ("trim[2]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.5, 0.76)]


@pytest.mark.parametrize("order", [1, -1])
def test_timing_takes_the_worst_endpoint_in_either_order(order):
    setup, hold = flow.timing(sta_output(SETUP[::order], HOLD[::order], 13.2431, 0.26))
    assert setup == pytest.approx(13.2431)
    assert hold == pytest.approx(0.26)


def test_a_violated_setup_is_negative():
    rows = [("trim[4] (output)", 15.8, 17.0), ("trim[3] (output)", 15.8, 2.0)]
    setup, _ = flow.timing(sta_output(rows, HOLD, -1.2, 0.26))
    assert setup == pytest.approx(-1.2)


def test_an_open_output_may_lack_parasitics_and_nothing_else():
    text = sta_output(SETUP, HOLD, 13.2431, 0.26, unannotated=["clkload0/X"])
    assert flow.timing(text, {"clkload0/X"})[1] == pytest.approx(0.26)
    with pytest.raises(FlowError, match="without parasitics: clkload0/X"):
        flow.timing(text, set())
    with pytest.raises(FlowError, match="partial"):
        flow.timing(sta_output(SETUP, HOLD, 13.2431, 0.26, partial=["input3/X"]), {"input3/X"})


@pytest.mark.parametrize("text, message", [
    (sta_output(SETUP, HOLD, 13.0, 0.26), "OpenSTA's worst slack 13.0"),
    (sta_output(SETUP, HOLD, 13.2431, 0.95), "worst hold endpoint 0.26"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26, setup_check="Warning: There are 2 unconstrained endpoints.\n"),
     "Warning"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26, setup_check="unclocked register/clock pins.\n"), "check_setup"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26).replace("== min endpoints", "== other"), "min endpoints section"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26).replace("worst slack min", "worst slack"), "not read"),
    (sta_output(SETUP, [], 13.2431, 0.26), "no timed endpoint"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26).replace("(MET)\n", "(MET)\nNo paths found.\n", 1), "unread endpoint"),
    (sta_output(SETUP, HOLD, 13.2431, 0.26).replace("13.2431 (MET)", "13.2431 (VIOLATED)"), "marked VIOLATED"),
    ("Error: link_design failed\n" + sta_output(SETUP, HOLD, 13.2431, 0.26), "Error"),
    ("", "lacks"),
])
def test_timing_fails_on_what_it_cant_read(text, message):
    with pytest.raises(FlowError, match=message):
        flow.timing(text)


# each view's own OpenSTA output: (setup rows, hold rows, worst max, worst min)
COLD = (SETUP, HOLD, 13.2431, 0.26)
HOT = ([("trim[4] (output)", 15.8, 2.25)], [("tm[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.47, 0.62)], 13.55, 0.15)
FAST = ([("trim[4] (output)", 15.8, 0.75)], [("tm[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.2, 0.5)], 15.05, 0.3)


def outputs(cold=COLD, hot=HOT, fast=FAST):
    return {"slow_cold": sta_output(*cold), "slow_hot": sta_output(*hot), "fast": sta_output(*fast)}


def test_figures_give_each_view_and_the_worse_slow_view():
    found = flow.figures(outputs())
    assert found == pytest.approx({"setup_slow_cold_ns": 13.2431, "hold_slow_cold_ns": 0.26,
                                   "setup_slow_hot_ns": 13.55, "hold_slow_hot_ns": 0.15,
                                   "setup_fast_ns": 15.05, "hold_fast_ns": 0.3,
                                   "setup_slow_ns": 13.2431, "hold_slow_ns": 0.15})
    assert list(found).count("setup_fast_ns") == 1


@pytest.mark.parametrize("swap", [False, True])
def test_the_slow_rows_take_the_worse_view_in_either_order(swap):
    cold, hot = (HOT, COLD) if swap else (COLD, HOT)
    found = flow.figures(outputs(cold, hot))
    assert found["setup_slow_ns"] == pytest.approx(13.2431)
    assert found["hold_slow_ns"] == pytest.approx(0.15)
    assert found["setup_slow_cold_ns"] == pytest.approx(13.55 if swap else 13.2431)
    assert found["hold_slow_hot_ns"] == pytest.approx(0.26 if swap else 0.15)


def test_a_hot_violation_is_the_slow_rows_figure():
    hot = ([("trim[4] (output)", 15.8, 16.3)], HOT[1], -0.5, 0.15)
    found = flow.figures(outputs(hot=hot))
    assert found["setup_slow_ns"] == pytest.approx(-0.5) and found["setup_slow_cold_ns"] == pytest.approx(13.2431)


@pytest.mark.parametrize("views, message", [
    ({k: v for k, v in outputs().items() if k != "slow_hot"}, "no OpenSTA output at slow_hot"),
    (dict(outputs(), slow_hot=""), "slow_hot: OpenSTA's output lacks"),
    (dict(outputs(), slow_hot=sta_output(*HOT).replace("worst slack max", "worst max")), "slow_hot: .*not read"),
    (dict(outputs(), slow_hot=sta_output(*HOT).replace("13.5500 (MET)", "13.5500 (VIOLATED)")),
     "slow_hot: slack 13.55 marked VIOLATED"),
    (dict(outputs(), slow_hot=sta_output(HOT[0], HOT[1], 13.55, 0.25)), "slow_hot: worst hold endpoint 0.15"),
])
def test_a_missing_or_garbled_hot_report_gives_no_figure(views, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(views)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        flow.worst([])


def test_open_pins_come_from_the_netlist():
    netlist = ("module vref_ctrl (clk);\n input clk;\n wire a;\n"
               " sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));\n"
               " sky130_fd_sc_hd__clkbuf_1 \\b[0]$x  (.A(clk), .X(a));\nendmodule\n")
    pins = flow.OpenPins(netlist)
    assert "clkload0/X" in pins
    assert "b[0]$x/X" not in pins and "clkload0/A" not in pins and "nobody/X" not in pins


def test_the_script_times_one_corner_with_the_derates():
    script = flow.sta_script(["/lib/ss.lib"], "n.v", "c.sdc", "n.spef")
    assert "set_timing_derate -early 0.95" in script and "set_timing_derate -late 1.05" in script
    assert script.count("read_liberty") == 1 and "read_spef n.spef" in script
    assert script.index("set clock_tree_built 1") < script.index("read_sdc")


def test_missing_results_fail_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "results")
    with pytest.raises(FlowError, match="missing"):
        flow.body()


# the register bench's measures

def test_inputs_spell_code_mode_and_output_code_bit_by_bit():
    assert ctrl.inputs(22, 2, 37, "a") == {"a0": 0, "a1": 1, "a2": 1, "a3": 0, "a4": 1, "am0": 0, "am1": 1,
                                           "ao0": 1, "ao1": 0, "ao2": 1, "ao3": 0, "ao4": 0, "ao5": 1}
    assert set(ctrl.inputs(0, 0, 0, "c")) == {f"c{i}" for i in range(5)} | {"cm0", "cm1"} | {f"co{i}" for i in range(6)}


def test_every_fixture_level_is_set_and_the_loads_are_the_benchs_codes():
    text = (ROOT / "benches" / "fixture_ctrl.spice").read_text()
    for side, (code, mode, out) in {"a": (ctrl.LOAD_CODE, ctrl.LOAD_MODE, ctrl.OUT_CODE),
                                    "b": (ctrl.LOAD_CODE, ctrl.LOAD_MODE, ctrl.OUT_MID),
                                    "c": (ctrl.LOAD_CODE, ctrl.LAST_MODE, ctrl.LAST_OUT)}.items():
        for name in ctrl.inputs(code, mode, out, side):
            assert f" {name}=" in text
    # the output code's load moves the output bits alone, so the VREF it moves is theirs
    a = ctrl.inputs(ctrl.LOAD_CODE, ctrl.LOAD_MODE, ctrl.OUT_CODE, "")
    b = ctrl.inputs(ctrl.LOAD_CODE, ctrl.LOAD_MODE, ctrl.OUT_MID, "")
    assert {k for k in a if a[k] != b[k]} == {f"o{i}" for i in range(5)}
    assert ctrl.OUT_MID == 32 and ctrl.OUT_CODE > ctrl.OUT_MID
    # every output bit is read at both rails over the bench's checks
    outs = (ctrl.OUT_MID, ctrl.OUT_CODE, ctrl.OUT_MID, ctrl.LAST_OUT)
    assert all({(o >> i) & 1 for o in outs} == {0, 1} for i in range(6))
    assert set(ctrl.TIMES) >= {"tload", "tdata", "tout", "tdata2", "tmode"}
    order = [ctrl.TIMES[k] for k in ("tidle", "tload", "tdata", "tout", "tdata2", "tmode")] + [ctrl.STOP]
    assert order == sorted(order)


def test_bits_wrong_counts_each_pin_off_its_rail():
    vdd = 1.8
    code16 = [0.0, 0.0, 0.0, 0.0, 1.8, 0.0, 0.0] + [0.0] * 5 + [1.8]
    assert ctrl.bits_wrong(code16, vdd, 16, 0, 32) == 0
    assert ctrl.bits_wrong(code16, vdd, 31, 3, 32) == 6
    assert ctrl.bits_wrong(code16, vdd, 8, 0, 32) == 2  # a swapped bit costs two
    assert ctrl.bits_wrong(code16, vdd, 16, 0, 63) == 5
    assert ctrl.bits_wrong(code16, vdd, 16, 0, 0) == 1
    assert ctrl.bits_wrong(code16, vdd, 16, 0, 1) == 2  # the output code's bits reversed
    # within 10% of the rail: 0.17 V is a 0, 1.63 V is a 1; 0.19 V and 1.61 V are neither
    assert ctrl.bits_wrong([0.17, 0.0, 0.0, 0.0, 1.63, 0.0, 0.0] + [0.17] * 5 + [1.63], vdd, 16, 0, 32) == 0
    assert ctrl.bits_wrong([0.19, 0.0, 0.0, 0.0, 1.61, 0.0, 0.0] + [0.0] * 6, vdd, 16, 0, 0) == 2
    assert ctrl.bits_wrong([0.19, 0.0, 0.0, 0.0, 1.61, 0.0, 0.0] + [0.0] * 6, vdd, 17, 0, 0) == 2
    assert ctrl.bits_wrong(code16[:7] + [0.0] * 5 + [1.61], vdd, 16, 0, 32) == 1
    with pytest.raises(ValueError):
        ctrl.bits_wrong(code16[:7], vdd, 16, 0, 32)
    with pytest.raises(ValueError):
        ctrl.bits_wrong(code16[:12], vdd, 16, 0, 32)
    with pytest.raises(ValueError):
        ctrl.bits_wrong(code16, 0.0, 16, 0, 32)


def test_up_pct_is_after_against_before():
    assert ctrl.up_pct(0.7650, 0.7500) == pytest.approx(2.0)
    assert ctrl.up_pct(0.7500, 0.7650) == pytest.approx(-1.9608, abs=1e-4)
    with pytest.raises(ValueError):
        ctrl.up_pct(0.75, 0.0)


def waves(step_at, size):
    time = np.linspace(0, 200e-6, 2001)
    return {"time": time, "vref": 0.75 + size * (time >= step_at)}


def test_settled_sees_a_step_inside_the_window_only():
    assert ctrl.settled(waves(150e-6, 1e-3), "vref", 140e-6) is None
    assert ctrl.settled(waves(130e-6, 1e-3), "vref", 140e-6) == pytest.approx(1e-3)
    assert ctrl.settled(waves(130e-6, -1e-3), "vref", 140e-6) == pytest.approx(1e-3)
    assert ctrl.settled(waves(130e-6, 0.05e-3), "vref", 140e-6) is None
    with pytest.raises(ValueError):
        ctrl.settled(waves(130e-6, 1e-3), "vref", 10e-6)


def test_at_reads_between_points_and_not_outside():
    w = {"time": np.array([0.0, 1.0, 2.0]), "vref": np.array([0.0, 1.0, 3.0])}
    assert ctrl.at(w, "vref", 1.5) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        ctrl.at(w, "vref", 2.5)


def instance_pins(text, name):
    """An instance's words, its continuation lines joined."""
    lines = text.split(f"\n{name} ")[1].split("\n")
    words = lines[0].split()
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_the_fixture_instance_follows_the_port_order():
    text = (ROOT / "benches" / "fixture_ctrl.spice").read_text()
    pins = instance_pins(text, "xctrl")
    assert pins[-1] == "vref_ctrl" and pins[-3:-1] == ["VDD", "0"]
    expect = [p.replace("[", "").replace("]", "") for p in ctrl.PORTS]
    assert [p.lower() for p in pins[:-3]] == expect


def test_the_registers_outputs_drive_the_reference_pins_of_the_same_name():
    text = (ROOT / "benches" / "fixture_ctrl.spice").read_text()
    register = dict(zip(ctrl.PORTS, instance_pins(text, "xctrl")))
    top = (ROOT / "ip" / "vref_top.spice").read_text()
    ports = instance_pins(top.replace(".subckt vref_top", "\nxtop"), "xtop")
    dut = dict(zip(ports, instance_pins(text, "xdut")))
    assert len(dut) == len(ports) == 17
    for bus, pin, width in (("trim", "TRIM", 5), ("tm", "TM", 2), ("otrim", "OTRIM", 6)):
        for i in range(width):
            assert register[f"{bus}[{i}]"] == dut[f"{pin}{i}"] == f"{pin}{i}"
    # and the bench reads those pins in the order that bits_wrong takes them
    assert ctrl.PINS == [f"trim{i}" for i in range(5)] + ["tm0", "tm1"] + [f"otrim{i}" for i in range(6)]


def test_the_flows_port_order_becomes_the_fixtures():
    # the flow writes the ports in its own order; the bench's conversion puts them in the fixture's
    ports = "clk ld rst_n otrim otrim_in tm tm_in trim trim_in"
    decl = (" input clk;\n input ld;\n input rst_n;\n output [5:0] otrim;\n input [5:0] otrim_in;\n"
            " output [1:0] tm;\n input [1:0] tm_in;\n output [4:0] trim;\n input [4:0] trim_in;\n")
    flops = "".join(f" sky130_fd_sc_hd__dfrtp_1 r{i} (.CLK(clk), .D(otrim_in[{i}]), .RESET_B(rst_n), .Q(otrim[{i}]));\n"
                    for i in range(6))
    netlist = f"module vref_ctrl ({', '.join(ports.split())});\n{decl}{flops}endmodule\n"
    cells = ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    text, _, _ = ctrl.convert(ctrl.parse(netlist, ctrl.DESIGN), ctrl.cell_pins(cells), ctrl.PORTS)
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "vref_ctrl"]
    assert head[2:] == [p.replace("[", "_").replace("]", "") for p in ctrl.PORTS] + ["VDD", "VSS"]
