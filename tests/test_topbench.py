"""The shared bench code, without ngspice."""
import math
import re
import tempfile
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


def test_deck_includes_header_cells_levels_fixture_and_nodesets_in_order():
    text = deck_text("title", "/h.spice", "/n.spice", "/l.spice", "/f.spice", "/s.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/h.spice", "/n.spice", "/l.spice", "/f.spice", "/s.spice"]
    assert not any(line.lower().startswith((".temp", ".lib")) for line in lines)


def test_fixture_loads_and_drives_the_top_as_the_benches_need():
    lines = (Path(__file__).parent.parent / "benches" / "fixture.spice").read_text().splitlines()
    assert ("xdut VDD 0 VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 "
            "vref_top") in lines
    assert "rsup vsupl VDD 1" in lines
    assert "cvref VREF 0 10p" in lines
    assert {"rtpin TPIN 0 {rtp}", "ctpin TPIN 0 {ctp}"} <= set(lines)
    assert any(line.startswith(".param") and "rtp=100meg ctp=50p" in line for line in lines)
    for pin in ["TRIM0", "TRIM4", "TM0", "TM1", "OTRIM0", "OTRIM5"]:
        assert any(line.endswith(f" {pin} 1k") for line in lines)


@pytest.mark.parametrize("vref, ptat, reason", [
    (0.750, 0.35, None),
    (0.7275, 0.35, None),   # a live sample 3% low before trim
    (0.7725, 0.35, None),   # and 3% high
    (0.7120, 0.27, None),   # code 0 of a low sample, cold
    (0.7880, 0.46, None),   # code 31 of a high sample, hot
    (0.6001, 0.35, None),
    (0.5999, 0.35, "outside 0.6 to 0.9 V"),
    (0.8999, 0.35, None),
    (0.9001, 0.35, "outside 0.6 to 0.9 V"),
    (0.0, 0.0, "outside 0.6 to 0.9 V"),      # dead core
    (0.06, 0.35, "outside 0.6 to 0.9 V"),    # Banba false window
    (1.3, 0.35, "outside 0.6 to 0.9 V"),     # false resistor solutions
    (1.6, 0.35, "outside 0.6 to 0.9 V"),
    (math.nan, 0.35, "outside 0.6 to 0.9 V"),
    (0.750, 0.1001, None),
    (0.750, 0.0999, "below 0.1 V"),
    (0.750, 0.0, "below 0.1 V"),
    (0.750, math.nan, "below 0.1 V"),
    (0.750, 0.5999, None),
    (0.750, 0.6001, "above 0.6 V"),
    (0.759, 62.0, "above 0.6 V"),            # false-high PTAT node lifting VREF by 9 mV
    (0.750, 92.66, "above 0.6 V"),
])
def test_dead_or_false_circuit_is_withheld_and_a_live_one_is_not(vref, ptat, reason):
    said = operating(vref, ptat)
    assert said is None if reason is None else reason in said


def test_withheld_point_names_its_values_and_where():
    point = {"vref": 0.06, "ptat": 0.35, "vref_moved": 0.0, "tpin_moved": 0.0}
    with pytest.raises(Withheld, match=r"VREF 0.0600 V is outside 0.6 to 0.9 V \(code 31, mode 11, -40 degC\)"):
        topbench.TopBench.check(point, 31, "11", -40)


def test_live_point_far_from_the_target_is_not_withheld():
    point = {"vref": 0.7242, "ptat": 0.46, "vref_moved": 0.0, "tpin_moved": 0.0}
    assert topbench.TopBench.check(point, 0, "00", 125) is point


@pytest.mark.parametrize("error, code, said", [
    (Withheld("VREF 0.0000 V is outside 0.6 to 0.9 V"), 1, "no figures: VREF"),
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


class FakeSession:
    """Answers 'op' with the given lines and node voltages, or raises the given error."""

    def __init__(self, volts, lines=(), error=None):
        self.volts, self.lines, self.error = volts, list(lines), error
        self.commands, self.altered, self.loaded = [], [], []

    def load(self, path):
        self.loaded.append(path)

    def voltages(self):
        return dict(self.volts)

    def alter(self, **params):
        self.altered.append(params)

    def command(self, text):
        self.commands.append(text)
        if text == "op":
            if self.error:
                raise self.error
            return self.lines
        return []

    def vector(self, name):
        return [self.volts[name]]


def fake_bench(session, powered_up=None, anchored=True):
    bench = object.__new__(topbench.TopBench)
    bench.session, bench.runs, bench.ops, bench.fallbacks = session, 0, 0, 0
    bench.powered_up, bench.anchored, bench.anchoring, bench.vdd = [], anchored, True, None
    folder = Path(tempfile.mkdtemp())
    bench.nodeset, bench.deck = folder / "bench_nodeset.spice", folder / "bench.sp"
    bench.reltol = topbench.ANCHORED_RELTOL if anchored else topbench.DEFAULT_RELTOL

    def settle(code, mode, temp):
        bench.powered_up.append((code, mode, temp))
        bench.runs += 1
        return dict(powered_up or {}, vref_moved=0.0, tpin_moved=0.0)
    bench.settle = settle
    return bench


RUNNING = {"vref": 0.7511, "tpin": 0.7509, "xdut.ptat": 0.3439}
POWERED = {"vref": 0.7512, "tpin": 0.7510, "ptat": 0.3440}


def test_a_running_operating_point_is_taken_without_a_power_up():
    session = FakeSession(RUNNING, lines=["stderr Note: Starting true gmin stepping"])
    bench = fake_bench(session, POWERED)
    point = bench.running(5, "11", 125.0, figure="tpin")
    assert (point["vref"], point["tpin"], point["ptat"]) == (0.7511, 0.7509, 0.3439)
    assert bench.powered_up == [] and (bench.ops, bench.fallbacks) == (1, 0)
    assert session.altered == [{"b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 0, "m0": 1, "m1": 1, "ocode": 32}]
    assert session.commands[:3] == ["option reltol=1e-06", "option temp=125", "op"]


@pytest.mark.parametrize("volts, lines, error, said", [
    (RUNNING, ["stderr Note: Transient op started", "stderr Note: Transient op finished successfully"], None,
     "transient fallback"),
    (dict(RUNNING, vref=0.06), [], None, "VREF 0.0600 V is outside"),        # the core's false window
    (dict(RUNNING, **{"xdut.ptat": 92.66}), [], None, "above 0.6 V"),       # a false resistor solution
    (RUNNING, [], topbench.NgspiceError("ngspice failed on 'op'\nmore"), "ngspice failed on 'op'"),
])
def test_an_operating_point_that_is_not_the_running_state_is_replaced_by_a_power_up(capsys, volts, lines, error, said):
    bench = fake_bench(FakeSession(volts, lines, error), POWERED)
    point = bench.running(16, "00", -40.0)
    assert point["vref"] == 0.7512 and bench.powered_up == [(16, "00", -40.0)]
    assert bench.fallbacks == 1
    out = capsys.readouterr().out
    assert "operating point not taken (code 16, mode 00, -40 degC)" in out and said in out


def test_a_dead_power_up_after_a_rejected_operating_point_is_withheld():
    bench = fake_bench(FakeSession(dict(RUNNING, vref=0.0)), {"vref": 0.0, "tpin": 0.0, "ptat": 0.0})
    with pytest.raises(Withheld, match="VREF 0.0000 V"):
        bench.running(16, "00", 27.0)


class SweepSession(FakeSession):
    """FakeSession that also answers 'dc temp' with the given vectors (or lines, or an error)."""

    def __init__(self, volts, swept, sweep_lines=(), sweep_error=None):
        super().__init__(volts)
        self.swept, self.sweep_lines, self.sweep_error = swept, list(sweep_lines), sweep_error
        self.in_sweep = False

    def command(self, text):
        if text.startswith("dc temp"):
            self.commands.append(text)
            if self.sweep_error:
                raise self.sweep_error
            self.in_sweep = True
            return self.sweep_lines
        if text == "destroy all":
            self.in_sweep = False
        return super().command(text)

    def vector(self, name):
        if self.in_sweep:
            return self.swept[name]
        return super().vector(name)


GRID = [-40.0, -35.0, -30.0, -25.0]


def swept_vectors(vref=(0.7515, 0.7516, 0.7517, 0.7518)):
    return {"temp-sweep": list(GRID), "vref": list(vref), "tpin": [0.0] * 4, "xdut.ptat": [0.27, 0.28, 0.29, 0.30]}


def test_a_temperature_sweep_gives_every_point_without_operating_points():
    session = SweepSession(RUNNING, swept_vectors())
    bench = fake_bench(session, POWERED, anchored=False)
    bench.sweeps = bench.swept = 0
    points = bench.temperature_sweep(15, "00", GRID)
    assert [points[t]["vref"] for t in GRID] == [0.7515, 0.7516, 0.7517, 0.7518]
    assert points[-30.0]["ptat"] == 0.29
    assert (bench.ops, bench.sweeps, bench.swept, bench.powered_up) == (0, 1, 4, [])
    assert session.altered == [{"b0": 1, "b1": 1, "b2": 1, "b3": 1, "b4": 0, "m0": 0, "m1": 0, "ocode": 32}]
    sweep = session.commands.index("dc temp -40 -25 5")
    assert session.commands[sweep - 1] == "option reltol=0.0001"
    assert session.commands[-1] == "option reltol=0.001" and "op" not in session.commands


def test_a_swept_point_outside_the_running_window_is_taken_as_an_operating_point(capsys):
    session = SweepSession(RUNNING, swept_vectors(vref=(0.7515, 0.7516, 0.0, 0.7518)))
    bench = fake_bench(session, POWERED)
    bench.sweeps = bench.swept = 0
    points = bench.temperature_sweep(16, "00", GRID)
    assert points[-30.0]["vref"] == 0.7511 and points[-35.0]["vref"] == 0.7516
    assert (bench.ops, bench.swept) == (1, 3)
    assert "swept point not taken (code 16, mode 00, -30 degC): VREF 0.0000 V" in capsys.readouterr().out


@pytest.mark.parametrize("vectors, lines, error, said", [
    (swept_vectors(), ["stderr Note: Transient op started"], None, "transient fallback"),
    (swept_vectors(), [], topbench.NgspiceError("ngspice failed on 'dc temp'"), "ngspice failed"),
    (dict(swept_vectors(), **{"temp-sweep": [-40.0, -35.0, -30.0]}), [], None, "ran 3 temperatures, not the 4"),
    (dict(swept_vectors(), **{"temp-sweep": [-40.0, -30.0, -20.0, -10.0]}), [], None, "not the 4"),
])
def test_a_failed_sweep_is_taken_point_by_point(capsys, vectors, lines, error, said):
    session = SweepSession(RUNNING, vectors, lines, error)
    bench = fake_bench(session, POWERED)
    bench.sweeps = bench.swept = 0
    points = bench.temperature_sweep(16, "00", GRID)
    assert [points[t]["vref"] for t in GRID] == [0.7511] * 4
    assert (bench.ops, bench.sweeps, bench.swept) == (4, 0, 0)
    assert "option reltol=1e-06" in session.commands[session.commands.index("destroy all"):]
    out = capsys.readouterr().out
    assert "temperature sweep not taken (code 16, mode 00)" in out and said in out


@pytest.mark.parametrize("temps", [[-40.0], [-40.0, -35.0, -25.0], [-25.0, -30.0, -35.0], [27.0, 27.0]])
def test_a_sweep_of_uneven_or_unsorted_temperatures_fails(temps):
    bench = fake_bench(SweepSession(RUNNING, swept_vectors()), POWERED)
    with pytest.raises(ValueError):
        bench.temperature_sweep(16, "00", temps)


def test_extra_temperatures_are_taken_one_by_one():
    session = SweepSession(RUNNING, swept_vectors())
    bench = fake_bench(session, POWERED)
    bench.sweeps = bench.swept = 0
    points = bench.over_temperature(16, "00", GRID, extra=(27.0, -35.0))
    assert points[27.0]["vref"] == 0.7511 and points[-35.0]["vref"] == 0.7516
    assert (bench.ops, bench.swept) == (1, 4)


def test_a_powered_up_point_of_a_sweep_is_held_to_the_figure_asked_for():
    def bench_with_tpin_moving():
        # a swept point and its operating point both outside the running window: a power-up
        session = SweepSession(dict(RUNNING, vref=0.0), swept_vectors(vref=(0.7515, 0.0, 0.7517, 0.7518)))
        bench = fake_bench(session, POWERED)
        bench.sweeps = bench.swept = 0
        bench.settle = lambda code, mode, temp: dict(POWERED, vref_moved=0.0, tpin_moved=1e-3)
        return bench
    # TPIN into the tester's load still moves 1 mV in the last 20 us of the power-up
    with pytest.raises(Withheld, match=r"TPIN still moved 1.000 mV .*\(code 15, mode 01, -35 degC\)"):
        bench_with_tpin_moving().over_temperature(15, "01", GRID, figure="tpin")
    points = bench_with_tpin_moving().over_temperature(15, "01", GRID)
    assert points[-35.0]["vref"] == 0.7512


def test_the_supply_is_the_header_parameter_and_a_reload_keeps_it(tmp_path):
    nodes = {"vref": 0.7511, "tpin": 0.0, "xdut.ptat": 0.3439}
    session, bench = anchor_bench(tmp_path, RUNNING, nodes)
    bench.supply(1.62)
    assert session.altered == [{"vdd": 1.62}]
    bench.running(16, "00", 27.0)  # the first running reading reloads the deck with its nodesets
    assert session.loaded == [str(bench.deck)] and session.altered[-1] == {"vdd": 1.62}
    bench.supply(1.98)
    bench.release()
    assert session.loaded == [str(bench.deck)] * 2 and session.altered[-1] == {"vdd": 1.98}


@pytest.mark.parametrize("vdd", [0, -1.8, math.nan, math.inf, "1.8", None, True])
def test_a_supply_that_is_not_a_number_of_volts_fails(vdd):
    session = FakeSession(RUNNING)
    bench = fake_bench(session, POWERED)
    with pytest.raises(ValueError, match="not a positive number of volts"):
        bench.supply(vdd)
    assert session.altered == [] and bench.vdd is None


def test_nodesets_hold_every_finite_node_a_few_to_a_line():
    volts = {f"xdut.n{i}": 0.1 * i for i in range(10)}
    volts.update({"vref": 0.7511, "broken": math.nan, "m.xdut.xstart.xmt.msky130_fd_pr__nfet_01v8_lvt#body": 0.0})
    text = topbench.nodeset_text(volts)
    cards = [line for line in text.splitlines() if line.startswith(".nodeset")]
    items = [item for card in cards for item in card.split()[1:]]
    assert len(cards) == 2 and len(items) == 11
    assert "v(vref)=0.7511" in items and "v(xdut.n3)=0.3" in items
    assert not any("broken" in item or "#" in item for item in items)


@pytest.mark.parametrize("volts", [{}, {"vref": math.nan}])
def test_nodesets_without_a_node_fail(volts):
    with pytest.raises(ValueError, match="no node voltage"):
        topbench.nodeset_text(volts)


class AnchorSession(FakeSession):
    """FakeSession with every node's voltage and a deck that can be loaded again."""

    def __init__(self, volts, nodes):
        super().__init__(volts)
        self.nodes, self.loaded = nodes, []

    def voltages(self):
        return dict(self.nodes)

    def load(self, path):
        self.loaded.append(path)


def anchor_bench(tmp_path, volts, nodes):
    session = AnchorSession(volts, nodes)
    bench = fake_bench(session, POWERED, anchored=False)
    bench.nodeset, bench.deck = tmp_path / "bench_nodeset.spice", tmp_path / "bench.sp"
    return session, bench


def test_the_first_running_reading_becomes_the_nodesets_once(tmp_path):
    nodes = {"vref": 0.7511, "tpin": 0.0, "xdut.ptat": 0.3439, "xdut.gp": 0.749}
    session, bench = anchor_bench(tmp_path, RUNNING, nodes)
    bench.running(16, "00", 27.0)
    assert session.commands[0] == "option reltol=0.001"
    bench.running(8, "11", 27.0)
    assert session.loaded == [str(tmp_path / "bench.sp")] and bench.anchored
    assert session.commands.count("option reltol=1e-06") == 1
    text = bench.nodeset.read_text()
    assert "v(xdut.gp)=0.749" in text and "v(vref)=0.7511" in text


def test_a_reading_outside_the_running_window_leaves_no_nodesets(tmp_path):
    session, bench = anchor_bench(tmp_path, dict(RUNNING, vref=0.06), {"vref": 0.06, "xdut.ptat": 0.34})
    bench.running(16, "00", 27.0)
    assert session.loaded == [] and not bench.anchored and not bench.nodeset.exists()



def test_a_released_bench_drops_its_nodesets_and_takes_no_more(tmp_path):
    nodes = {"vref": 0.7511, "tpin": 0.0, "xdut.ptat": 0.3439}
    session, bench = anchor_bench(tmp_path, RUNNING, nodes)
    bench.running(16, "00", 27.0)
    bench.release()
    bench.running(8, "11", 27.0)
    assert session.loaded == [str(bench.deck)] * 2 and not bench.anchored
    assert ".nodeset" not in bench.nodeset.read_text()
    last = len(session.commands) - 1 - session.commands[::-1].index("op")
    assert session.commands[last - 2:last] == ["option reltol=0.001", "option temp=27"]
