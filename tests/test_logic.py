import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CTRL = """FAIL 200 ns: after reset 100000 00 01111, not code 16 mode 00 output code 32
nominal: search code 16, nearest code 16
tb/vref_ctrl_tb.sv:333: $finish called at 21880000 (1ps)
checks: 4094
failures = 3
"""

RESET = """UNKNOWN 5 ns reset, clock unknown: 1x0000 00 x1111
unknowns = 7
failures = 5
"""

LINT = """%Warning-DECLFILENAME: w.sv:2:8: Filename 'w' does not match MODULE name: 'vref_ctrl'
    2 | module vref_ctrl (
                       ... Use "/* verilator lint_off DECLFILENAME */" and lint_on around source to disable this message.
%Warning-UNUSEDSIGNAL: w.sv:14:9: Signal is not driven, nor used: 'spare'
                                : ... note: In instance 'vref_ctrl'
- V e r i l a t i o n   R e p o r t: Verilator 5.046
"""


def test_known_output_gives_its_counts():
    assert logic.figures(CTRL, ("failures",)) == {"failures": 3}
    assert logic.figures(RESET, ("unknowns", "failures")) == {"unknowns": 7, "failures": 5}
    assert logic.figures("failures = 0\nunknowns = 12\n", ("unknowns", "failures")) == {"unknowns": 12, "failures": 0}


def test_totals_add_failures_and_keep_unknowns_apart():
    ctrl = logic.figures(CTRL, ("failures",))
    reset = logic.figures(RESET, ("unknowns", "failures"))
    assert logic.totals(ctrl, reset, ["w1", "w2"]) == {"failures": 10, "unknowns": 7}
    assert logic.totals({"failures": 0}, {"failures": 0, "unknowns": 0}, []) == {"failures": 0, "unknowns": 0}


@pytest.mark.parametrize("text", [
    "checks: 4093\n",
    "failures: 3\n",
    "",
    "unknowns = 2\n",
])
def test_missing_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ("failures",))


@pytest.mark.parametrize("value", ["3x", "-1", "nan", "", "1.5", "3 4", "x"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.BenchError):
        logic.figures(f"failures = {value}\n", ("failures",))


def test_two_lines_of_one_name_fail():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = 0\nfailures = 0\n", ("failures",))
    with pytest.raises(logic.BenchError):
        logic.figures(RESET + "unknowns = 0\n", ("unknowns", "failures"))


def test_lint_warnings_counted_once_each():
    warnings = logic.lint_warnings(LINT)
    assert len(warnings) == 2
    assert "UNUSEDSIGNAL" in warnings[1]
    assert logic.lint_warnings("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n") == []


def test_tool_failures_raise(tmp_path):
    log = tmp_path / "log"
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], 10, log)
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], 0.5, log)
    with pytest.raises(logic.BenchError):
        logic.run([str(tmp_path / "no_such_tool")], 10, log)
    out, _ = logic.run([sys.executable, "-c", "print('failures = 0')"], 10, log)
    assert out.strip() == "failures = 0"
    assert log.read_text().strip() == "failures = 0"


def test_bench_prints_no_figure_when_a_line_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda cmd, timeout, log: ("unknowns = 0\n", ""))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0
    out = capsys.readouterr().out
    assert "no figures" in out
    assert "failures =" not in out and "unknowns =" not in out


# the register's thirteen bits in the Icarus benches: the register as written passes, and a register
# whose output trim is wrong fails the self-checking bench or the reset test
ROOT = Path(__file__).resolve().parent.parent
RTL = (ROOT / logic.RTL).read_text()
OTRIM_WRONG = {
    "resets to code 0": ("otrim <= OTRIM_MID;", "otrim <= '0;"),
    "not reset": ("otrim <= OTRIM_MID;", ""),
    "loads without ld": ("otrim <= otrim_in;\n    end", "end\n    if (rst_n) otrim <= otrim_in;"),
    "low bits from the trim code": ("otrim <= otrim_in;", "otrim <= {otrim_in[5], trim_in};"),
    "bits rotated": ("otrim <= otrim_in;", "otrim <= {otrim_in[4:0], otrim_in[5]};"),
}


def test_the_output_trim_follows_the_specified_ports():
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+),?\s*$", RTL, re.MULTILINE)
    assert [(name, int(msb or 0) + 1) for msb, name in ports] == [
        ("clk", 1), ("rst_n", 1), ("ld", 1), ("trim_in", 5), ("tm_in", 2), ("trim", 5), ("tm", 2),
        ("otrim_in", 6), ("otrim", 6)]


def bench_counts(tmp_path, rtl_text):
    rtl = tmp_path / "vref_ctrl.sv"
    rtl.write_text(rtl_text)
    counts = {}
    for name, (sources, names) in logic.BENCHES.items():
        image = tmp_path / f"{name}.vvp"
        files = [str(rtl) if s == logic.RTL else str(ROOT / s) for s in sources]
        logic.run(["iverilog", "-g2012", "-o", str(image), *files], logic.COMPILE_S, tmp_path / f"{name}_c.log")
        out, _ = logic.run(["vvp", "-n", str(image)], logic.RUN_S, tmp_path / f"{name}.log")
        counts[name] = logic.figures(out, names)
    return logic.totals(counts["ctrl"], counts["reset"], [])


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@needs_icarus
def test_the_register_passes_both_benches(tmp_path):
    assert bench_counts(tmp_path, RTL) == {"failures": 0, "unknowns": 0}


@needs_icarus
@pytest.mark.parametrize("wrong", sorted(OTRIM_WRONG))
def test_a_wrong_output_trim_fails_a_bench(tmp_path, wrong):
    old, new = OTRIM_WRONG[wrong]
    assert RTL.count(old) == 1
    found = bench_counts(tmp_path, RTL.replace(old, new))
    assert found["failures"] > 0 or found["unknowns"] > 0
