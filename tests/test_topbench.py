"""The shared bench code, without ngspice."""
import math
import re
from pathlib import Path

import pytest

from vref import topbench
from vref.topbench import Withheld, deck_text, operating, patch_header, top_levels
from vref.trimsearch import TrimError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def patched(tmp_path):
    path = tmp_path / "models_resistors_tc.spice"
    path.write_text("* patched\n")
    return path


def test_header_gets_the_patched_resistors(patched):
    text = patch_header((CASES / "header_tt.spice").read_text(), patched)
    assert f".include {patched.resolve()}" in text.splitlines()
    assert "continuous/models_resistors.spice" not in text
    assert "continuous/models_diodes.spice" in text and ".temp 27" in text


@pytest.mark.parametrize("name, count", [("header_no_resistors.spice", 0), ("header_two_resistors.spice", 2)])
def test_header_without_one_resistor_include_fails(patched, name, count):
    with pytest.raises(ValueError, match=f"has {count} includes"):
        patch_header((CASES / name).read_text(), patched)


def test_header_without_the_patched_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="xhigh_tc.py"):
        patch_header((CASES / "header_tt.spice").read_text(), tmp_path / "missing.spice")


def test_levels_above_the_cells_come_without_includes():
    levels = top_levels((CASES / "cells_leaves.spice").read_text(), CASES / "ip_sample")
    names = re.findall(r"^\.subckt\s+(\S+)", levels, re.M)
    assert sorted(names) == ["vref_amp", "vref_top"]
    assert ".include" not in levels


def test_top_in_the_netlist_is_not_added_again():
    netlist = (CASES / "cells_leaves.spice").read_text() + ".subckt vref_top VDD\n.ends vref_top\n"
    assert top_levels(netlist, CASES / "ip_sample") == ""


def test_missing_level_fails():
    netlist = (CASES / "cells_leaves.spice").read_text().split("* vref_pair")[0]
    with pytest.raises(ValueError, match="no .subckt vref_pair"):
        top_levels(netlist, CASES / "ip_sample")
    with pytest.raises(ValueError, match="no .subckt vref_top"):
        top_levels(netlist, CASES)


def test_leaf_missing_from_the_netlist_is_not_taken_from_ip():
    netlist = (CASES / "cells_leaves.spice").read_text()
    with pytest.raises(ValueError, match="vref_bias is not in the netlist and holds none of its cells"):
        top_levels(netlist, CASES / "ip_sample", top="vref_board")


def test_deck_includes_header_cells_levels_and_fixture_in_order():
    text = deck_text("title", "/h.spice", "/n.spice", "/l.spice", "/f.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/h.spice", "/n.spice", "/l.spice", "/f.spice"]
    assert not any(line.lower().startswith((".temp", ".lib")) for line in lines)


def test_fixture_loads_and_drives_the_top_as_the_benches_need():
    lines = (Path(__file__).parent.parent / "benches" / "fixture.spice").read_text().splitlines()
    assert "xdut VDD 0 VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 vref_top" in lines
    assert "rsup vsupl VDD 1" in lines
    assert "cvref VREF 0 10p" in lines
    assert {"rtpin TPIN 0 {rtp}", "ctpin TPIN 0 {ctp}"} <= set(lines)
    assert any(line.startswith(".param") and "rtp=100meg ctp=50p" in line for line in lines)
    for pin in ["TRIM0", "TRIM4", "TM0", "TM1"]:
        assert any(line.endswith(f" {pin} 1k") for line in lines)


@pytest.mark.parametrize("vref, ptat, reason", [
    (0.750, 0.35, None),
    (0.7724, 0.35, None),
    (0.7276, 0.35, None),
    (0.7274, 0.35, "not within 3%"),
    (0.7726, 0.35, "not within 3%"),
    (0.0, 0.0, "not within 3%"),
    (math.nan, 0.35, "not within 3%"),
    (0.750, 0.09, "below 0.1 V"),
    (0.750, math.nan, "below 0.1 V"),
    (0.750, 92.66, "above 1 V"),
])
def test_dead_or_far_circuit_is_withheld(vref, ptat, reason):
    said = operating(vref, ptat)
    assert said is None if reason is None else reason in said


@pytest.mark.parametrize("code, vref, runs", [
    (0, 0.7242, True),    # code 0 at ff, 125 degC: 3.4% under 0.750 V, 1.4% under its own centre
    (0, 0.7120, False),   # 3.05% under code 0's centre
    (0, 0.7730, False),   # 3.07% over 0.750 V
    (31, 0.7870, True),   # 4.9% over 0.750 V, 2.9% over its own centre
    (31, 0.7880, False),  # 3.06% over code 31's centre
    (31, 0.7390, True),   # code 31 at -40 degC, where the step is smaller
    (31, 0.7270, False),  # 3.07% under 0.750 V
    (16, 0.7276, True),
    (31, 0.0, False),
])
def test_guard_follows_the_trim_code(code, vref, runs):
    centre = topbench.guard_centre(code)
    assert centre == pytest.approx(0.750 * (1 + (code - 16) * 0.0013))
    assert (operating(vref, 0.35, centre) is None) == runs


@pytest.mark.parametrize("error, code, said", [
    (Withheld("VREF 0.0 V is not within 3%"), 1, "no figures: VREF"),
    (TrimError("readings do not rise"), 1, "trim search failed"),
    (FileNotFoundError("models missing"), 2, "simulation failed"),
])
def test_bench_failures_exit_non_zero(capsys, error, code, said):
    def body():
        print("vref_op_v = 0")
        raise error
    with pytest.raises(SystemExit) as caught:
        topbench.main(body)
    assert caught.value.code == code
    assert said in capsys.readouterr().out


def test_withheld_read_inside_the_search_is_reported_as_withheld(capsys):
    def body():
        try:
            raise Withheld("the PTAT node is at 0.0 V")
        except Withheld as why:
            raise TrimError("reading code 16 failed") from why
    with pytest.raises(SystemExit):
        topbench.main(body)
    assert "no figures: the PTAT node" in capsys.readouterr().out
