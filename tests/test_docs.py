import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("docs", ROOT / "scripts" / "docs.py")
docs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(docs)

# docs_area.spice by hand: nfet 2 x 1 + 0.5 + 0.5; pfet (1 x 0.5 x 2 + 0.2 + 0.3) x 3; xhigh_po 1.41 x (10 + 2 x 2.2);
# mim 10 x 5; pnp 6.7 x 6.7; docs_sub 0.35 x (100 + 4.4) once and twice
AREA = 3.0 + 4.5 + 1.41 * 14.4 + 50.0 + 6.7 * 6.7 + 3 * 0.35 * 104.4


def test_area_of_a_known_netlist():
    devices, estimate = docs.estimate_area(CASES / "docs_area.spice", "docs_leaf")
    assert devices == pytest.approx(AREA, rel=1e-9)
    assert estimate == pytest.approx(AREA * 2.5, rel=1e-9)


def test_area_of_a_subcircuit_alone():
    devices, _ = docs.estimate_area(CASES / "docs_area.spice", "docs_sub")
    assert devices == pytest.approx(0.35 * 104.4)


@pytest.mark.parametrize("old, new, said", [
    ("ad=0.5 as=0.5", "as=0.5", "has no ad"),
    ("w=10 l=5", "w=10", "has no l"),
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var_lvt", "no area rule"),
    ("w=1.41 l=10", "w=1.41 l=ten", "not a number"),
    (".ends docs_sub", "", "has no .ends"),
    ("xs2 A B VSS docs_sub m=2", "vs2 A B 1", "not a kit instance"),
    ("xs1 A B VSS docs_sub", "xs1 A B VSS docs_other", "no area rule"),
])
def test_garbled_netlist_fails(tmp_path, old, new, said):
    text = (CASES / "docs_area.spice").read_text()
    assert old in text
    path = tmp_path / "leaf.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=said):
        docs.estimate_area(path, "docs_leaf")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        docs.estimate_area(tmp_path / "none.spice", "docs_leaf")
    with pytest.raises(ValueError, match="no .subckt"):
        docs.estimate_area(CASES / "docs_area.spice", "vref_amp")


def test_every_schematic_leaf_of_the_project_has_an_estimate():
    for leaf in ["vref_mirror", "vref_trim", "vref_aux", "vref_amp", "vref_curv", "vref_start", "vref_tmux"]:
        devices, estimate = docs.estimate_area(ROOT / "ip" / f"{leaf}.spice", leaf)
        assert 0 < devices < estimate


def test_values_are_read_by_row():
    values = docs.read_values(CASES / "docs_values.csv")
    assert [v for _, v, _, _ in values["function"]] == [0.02, 0.08, -0.05]
    assert values["tc"][0][0] == "tt, 3sigma of 30 samples"


@pytest.mark.parametrize("name, said", [("docs_values_short.csv", "not a row"), ("docs_values_text.csv", "not a number"),
                                        ("docs_values_nan.csv", "not a finite"), ("docs_values_header.csv", "header")])
def test_garbled_values_fail(name, said):
    with pytest.raises(ValueError, match=said):
        docs.read_values(CASES / name)


def test_empty_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(ValueError, match="header"):
        docs.read_values(tmp_path / "values.csv")


def test_range_in_both_orders():
    values = [("a", 1.0, "%", "x"), ("b", -2.0, "%", "x"), ("c", 0.5, "%", "x")]
    assert docs.value_range(values) == (-2.0, 1.0)
    assert docs.value_range(values[::-1]) == (-2.0, 1.0)


def test_result_text():
    row = {"name": "function", "unit": "%"}
    assert docs.result_text(row, []) == "not run"
    assert docs.result_text(row, [("tt", 0.1323, "%", "s")]) == "0.1323%"
    assert docs.result_text(row, [("a", 0.08, "%", "s"), ("b", -0.05, "%", "s")]) == "-0.05 to 0.08% (2 points)"
    assert docs.result_text({"name": "r", "unit": "us"}, [("a", 0.0, "us", "s")] * 3) == "0 µs (all 3 points)"


@pytest.mark.parametrize("row, text", [
    ({"min": -0.5, "max": 0.5, "unit": "%"}, "±0.5%"),
    ({"min": 2.5, "max": 5.0, "unit": "mV"}, "2.5 to 5 mV"),
    ({"max": 30, "unit": "ppm/degC"}, "≤ 30 ppm/°C"),
    ({"min": 45, "unit": "dB"}, "≥ 45 dB"),
    ({"max": -1.8, "unit": "%"}, "≤ -1.8%"),
    ({"max": 15, "unit": "ppm/degC", "statistic": "3sigma"}, "mean + 3σ: ≤ 15 ppm/°C"),
    ({"min": -1.5, "max": 1.5, "unit": "%", "statistic": "3sigma"}, "mean ± 3σ: ±1.5%"),
])
def test_limit_text(row, text):
    assert docs.limit_text(row) == text


@pytest.mark.parametrize("text, worst", [
    ("0.0829649 % (at least -0.2, at most 0.2) at slow_cold; 3 values from -0.047556 to 0.082965", "0.083% at slow_cold"),
    ("43.3659 dB (at least 45) at slow_cold temp=-40; 9 values from 43.366 to 52.729, 3 outside",
     "0.083% at slow_cold, -40 °C"),
    ("0.132293 % (at least -0.5, at most 0.5) at tt", "0.083% at tt"),
    ("0.106016 % (at least -0.2, at most 0.2) at tt sample 18; 30 values from -0.050421 to 0.10602",
     "0.083% at tt sample 18"),
])
def test_worst_is_where_the_report_says(text, worst):
    assert docs.worst_text({}, text, 0.083, "%") == worst


TITLES = CASES / "docs_titles"


def test_block_words_are_the_netlists_title_line():
    assert docs.block_words(TITLES, "vref_leaf") == \
        "a 3×3 array of 5.73 µm units, 4,800 µm² a side, 400 kΩ, knee near 50 °C"


@pytest.mark.parametrize("cell, said", [
    ("vref_untitled", "not a '\\*' title line"),
    ("vref_misnamed", "does not start with '\\* vref_misnamed:'"),
    ("vref_blank", "says nothing"),
    ("vref_none", "vref_none.spice is missing"),
])
def test_a_netlist_without_its_title_line_fails(cell, said):
    with pytest.raises(ValueError, match=said):
        docs.block_words(TITLES, cell)


def test_the_register_and_the_model_say_what_they_do_in_their_first_line():
    assert docs.part_words(TITLES, "model.va") == "VREF against temperature and trim code"
    assert docs.part_words(TITLES, "ctrl.sv") == "the register in front of the trim pins"
    with pytest.raises(ValueError, match="not a '//' title line"):
        docs.part_words(TITLES, "ctrl_untitled.sv")


def test_every_block_of_the_project_has_its_title_line():
    config = docs.read_toml(ROOT / "signoff" / "vref.toml")
    for block in docs.LEVELS + config["library"]["cells"]:
        words = docs.block_words(ROOT, block)
        assert words and not words.startswith(block) and "um^2" not in words and "degC" not in words
    for _, source, _, _ in docs.EXTRA_PARTS:
        assert docs.part_words(ROOT, source)


def rows_of(name):
    return {row["name"]: row for row in docs.spec_rows(docs.read_toml(TITLES / name), {}, name)}


@pytest.mark.parametrize("name, text", [
    ("plain", "VREF at mid code against 0.750 V"),
    ("colon", "TPIN in base-emitter mode (10), 1 ms after selection, 100 MΩ ∥ 50 pF"),
    ("remark", "R3 over R2 from the currents, 0.75 V on R3"),
    ("bracket", "the kick 300 µs after the ramp"),
    ("statistic", "σ of the tap ratio under mismatch"),
])
def test_a_rows_label_is_the_first_clause_of_its_about_line(name, text):
    assert docs.label(rows_of("rows.toml")[name]) == text


def test_a_sigma_rows_limit_says_so():
    assert docs.limit_text(rows_of("rows.toml")["statistic"]) == "σ: ≤ 0.041%"


def test_a_row_without_its_about_line_fails():
    with pytest.raises(ValueError, match="row function of rows_unlabelled.toml has no about line"):
        rows_of("rows_unlabelled.toml")
    with pytest.raises(ValueError, match="row function has no about line"):
        docs.label({"name": "function", "figure": "trim.err_pct"})


def test_figures_of_a_row_the_configuration_lacks_fail():
    values = docs.read_values(CASES / "docs_values.csv")
    rows = list(rows_of("rows.toml").values())
    with pytest.raises(ValueError, match="figures for function, tc, which rows.toml does not hold"):
        docs.unknown_rows(values, rows, "rows.toml")
    with pytest.raises(ValueError, match="figures for tc,"):
        docs.unknown_rows(values, rows + [{"name": "function"}], "rows.toml")
    docs.unknown_rows(values, rows + [{"name": "function"}, {"name": "tc"}], "rows.toml")
    docs.unknown_rows(None, rows, "rows.toml")


def make_run(folder, items, notes=(), values="docs_values.csv", netlists=("vref_amp.schematic.spice", "vref_pair.spice")):
    folder.mkdir(parents=True)
    report = {"verdict": "FAIL", "figures": {}, "inputs": {},
              "checks": {"spec": {"status": "fail", "items": items, "notes": list(notes)}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec").mkdir()
    if values:
        (folder / "spec" / "values.csv").write_text((CASES / values).read_text())
    (folder / "netlists").mkdir()
    for name in netlists:
        (folder / "netlists" / name).write_text("* netlist\n")
    (folder / "spec" / "amp" / "tt").mkdir(parents=True)
    (folder / "spec" / "amp" / "tt" / "cells.spice").write_text(
        "* The cells of bench amp\n* vref_pair, extracted by Magic\n.subckt vref_pair D1 D2 S INP INN B\n.ends\n"
        "* vref_amp\n.subckt vref_amp VDD VSS\n.ends\n.subckt vref_trim_switch A B\n.ends\n")
    return docs.Run(folder)


def test_run_reads_verdicts_and_netlists(tmp_path):
    run = make_run(tmp_path / "vref", [{"name": "function", "status": "pass", "text": "x"}],
                   ["stretch row tc, missed on the schematic: 49.8 ppm/degC (at most 15) at tt", "other note"])
    assert run.items()["function"]["status"] == "pass"
    assert run.stretch_notes() == {"tc": ("missed on the schematic", "49.8 ppm/degC (at most 15) at tt")}
    assert run.bench_cells("amp", ["vref_amp", "vref_pair"]) == ["vref_pair", "vref_amp"]
    assert run.bench_cells("op", ["vref_amp"]) is None
    assert run.extracted("vref_pair") is True
    assert run.extracted("vref_amp") is False
    with pytest.raises(ValueError, match="no netlist of vref_curv"):
        run.extracted("vref_curv")


def test_missing_run_files_are_listed(tmp_path):
    run = make_run(tmp_path / "vref", [], values=None)
    assert run.values is None and run.missing == [str(tmp_path / "vref" / "spec" / "values.csv")]
    assert docs.Run(tmp_path / "none").missing == [str(tmp_path / "none" / "report.json"),
                                                   str(tmp_path / "none" / "spec" / "values.csv")]


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}}))
    with pytest.raises(ValueError, match="checks"):
        docs.Run(tmp_path)
    (tmp_path / "report.json").write_text("{ not json")
    with pytest.raises(ValueError):
        docs.Run(tmp_path)


def test_stale_inputs(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "a.spice").write_text("same\n")
    (tmp_path / "ip" / "b.spice").write_text("changed\n")
    digest = hashlib.sha256(b"same\n").hexdigest()
    report = {"inputs": {"benches/../ip/a.spice": digest, "ip/a.spice": digest, "ip/b.spice": digest,
                         "ip/c.spice": digest}}
    assert docs.stale_inputs(report, tmp_path) == ["ip/b.spice", "ip/c.spice"]
    assert docs.stale_inputs({"inputs": {"ip/a.spice": digest}}, tmp_path) == []


MARKED = ("hand-written above\n"
          "<!-- generated by scripts/docs.py (one) from the sign-off run of commit old: edit the script, not this table -->\n"
          "| old | table |\n<!-- end of generated table -->\nhand-written between\n"
          "<!-- generated by scripts/docs.py (two) from the sign-off run of commit old: edit the script, not this table -->\n"
          "<!-- end of generated table -->\nhand-written below\n")


def test_only_the_marked_parts_change():
    text = docs.replace_parts(MARKED, {"one": "| new |", "two": "second"}, "abc1234")
    assert text.startswith("hand-written above\n") and text.endswith("hand-written below\n")
    assert "| old | table |" not in text and "| new |\n<!-- end of generated table -->\nhand-written between" in text
    assert text.count("commit abc1234: edit the script") == 2
    assert docs.replace_parts(text, {"one": "| new |", "two": "second"}, "abc1234") == text


@pytest.mark.parametrize("text, parts, said", [
    (MARKED, {"one": "x"}, "no generated part is named 'two'"),
    (MARKED, {"one": "x", "two": "y", "three": "z"}, "no markers for three"),
    (MARKED.replace("<!-- end of generated table -->\nhand-written between", "hand-written between"),
     {"one": "x", "two": "y"}, "no end marker"),
    (MARKED.replace("(two)", "(one)"), {"one": "x"}, "stands twice"),
])
def test_bad_markers_fail(text, parts, said):
    with pytest.raises(ValueError, match=said):
        docs.replace_parts(text, parts, "abc1234")


def test_without_a_run_every_row_reads_not_run(tmp_path):
    project = docs.Project(tmp_path)
    parts = docs.blocks(project, "abc1234", {})
    every = [row["name"] for config in project.rows for row in project.rows[config]]
    assert every and set(project.unmeasured()) == set(every)
    for name in every:
        assert f"`{name}`" in parts["electrical"] + parts["blockrows"]
    assert "not run" in parts["results"] and "total |  | not run" in parts["area"]


plots_spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(plots_spec)
plots_spec.loader.exec_module(plots)
MODEL = ["temp_c", "vref_circuit_v", "vref_model_v"]


def test_plot_table_is_read(tmp_path):
    (tmp_path / "model.csv").write_text("temp_c,vref_circuit_v,vref_model_v\n-40,0.7501,0.7502\n125,0.7499,0.7497\n")
    table = plots.read_table(tmp_path / "model.csv", MODEL)
    assert table == {"temp_c": [-40.0, 125.0], "vref_circuit_v": [0.7501, 0.7499], "vref_model_v": [0.7502, 0.7497]}


@pytest.mark.parametrize("text, said", [
    (None, "missing"),
    ("temp_c,vref_circuit_v,vref_model_v\n", "no points"),
    ("temp_c,vref_model_v,vref_circuit_v\n-40,0.75,0.75\n", "header"),
    ("temp_c,vref_circuit_v,vref_model_v\n-40,0.75\n", "2 fields"),
    ("temp_c,vref_circuit_v,vref_model_v\n-40,0.75,inf\n", "not finite"),
    ("temp_c,vref_circuit_v,vref_model_v\n-40,0.75,none\n", "not a number"),
])
def test_plot_table_missing_or_garbled_fails(tmp_path, text, said):
    if text is not None:
        (tmp_path / "model.csv").write_text(text)
    with pytest.raises(plots.Missing, match=said):
        plots.read_table(tmp_path / "model.csv", MODEL)


def test_plot_table_takes_its_columns_among_others(tmp_path):
    (tmp_path / "dies.csv").write_text("die,x_code,x_tc_ppm,y_tc_ppm\n0,15,12.5,8.0\n1,16,31.0,9.5\n")
    table = plots.read_table(tmp_path / "dies.csv", ["die", "y_tc_ppm"], among=True)
    assert table == {"die": [0.0, 1.0], "y_tc_ppm": [8.0, 9.5]}
    with pytest.raises(plots.Missing, match="header"):
        plots.read_table(tmp_path / "dies.csv", ["die", "y_tc_ppm"])
    with pytest.raises(plots.Missing, match="lacks one"):
        plots.read_table(tmp_path / "dies.csv", ["die", "z_tc_ppm"], among=True)
    (tmp_path / "short.csv").write_text("die,x_tc_ppm,y_tc_ppm\n0,12.5\n")
    with pytest.raises(plots.Missing, match="2 fields, not 3"):
        plots.read_table(tmp_path / "short.csv", ["die", "y_tc_ppm"], among=True)


def test_code_curve(tmp_path):
    log = tmp_path / "command.log"
    line = ", ".join(f"{c}:{0.735 + c * 1e-3:.4f}" for c in range(32))
    log.write_text(f"start\nVREF by code (V): {line}\n")
    codes, volts = plots.code_curve(log)
    assert codes == list(range(32)) and volts[16] == pytest.approx(0.751)
    log.write_text(f"VREF by code (V): {line.replace('5:', '6:', 1)}\n")
    with pytest.raises(plots.Missing, match="codes 0 to 31"):
        plots.code_curve(log)
    log.write_text("nothing\n")
    with pytest.raises(plots.Missing, match="0 lines"):
        plots.code_curve(log)


def test_decks_with_a_renamed_copy_of_a_leaf_are_whole_circuit_benches(tmp_path):
    project = docs.Project(tmp_path)
    for bench in ("loop", "curvloop", "startup_offset"):
        assert project.whole("vref", bench), bench
    for bench in ("curv", "mux"):
        assert not project.whole("vref", bench), bench
    assert "vref_curv" in project.bench_leaves("vref", "curvloop")
