"""Tests of the datasheet generator's readers (tupix/datasheet.py): known inputs, and a missing or
garbled input, which must fail."""
import shutil
import sys
from pathlib import Path

import pytest

from tupix import datasheet as ds

CASES = Path(__file__).parent / "cases" / "datasheet"
MINI = CASES / "mini"
ROOT = Path(__file__).resolve().parent.parent


def test_values_parse():
    vals = ds.read_values(CASES / "values_ok.csv")
    assert [v["row"] for v in vals] == ["supply_shift", "supply_shift", "cmp_offset"]
    assert vals[1]["value"] == pytest.approx(0.187384)
    assert vals[2]["where"] == "tt sample 1" and vals[2]["value"] < 0   # the sign is kept


def test_values_with_crlf_line_ends_parse(tmp_path):
    # signoff writes values.csv with CRLF line ends: a column must still be found by its name
    p = tmp_path / "values.csv"
    p.write_bytes((CASES / "values_ok.csv").read_bytes().replace(b"\n", b"\r\n"))
    assert [v["value"] for v in ds.read_values(p)] == [v["value"] for v in ds.read_values(CASES / "values_ok.csv")]
    p.write_bytes((CASES / "values_no_netlist.csv").read_bytes().replace(b"\n", b"\r\n"))
    with pytest.raises(ds.DatasheetError, match="netlist"):
        ds.read_values(p)


@pytest.mark.parametrize("case, says", [("values_no_netlist.csv", "netlist"),
                                        ("values_garbled.csv", "not a number"),
                                        ("values_short_row.csv", "fields")])
def test_values_missing_column_or_garbled_fail(case, says):
    with pytest.raises(ds.DatasheetError, match=says):
        ds.read_values(CASES / case)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        ds.read_values(tmp_path / "values.csv")


def test_values_header_only_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ds.DatasheetError, match="no figures"):
        ds.read_values(p)


def test_table_parses_escaped_bars_and_empty_worst():
    t = ds.read_table(CASES / "table_ok.md")
    row = t["largest |T(1.32 V) - T(1.08 V)| from -40 to 125 degC"]
    assert row["worst"] == pytest.approx(0.18738) and row["Where"] == "slow_cold"
    assert "worst" not in t["a row not run yet"] and t["a row not run yet"]["Status"] == "not measured"


def test_table_without_status_column_fails():
    with pytest.raises(ds.DatasheetError, match="header"):
        ds.read_table(CASES / "table_no_status.md")


def test_figures_of_a_log():
    f = ds.read_figures(CASES / "command_ok.log")
    assert f["err_c"] == pytest.approx(0.164) and f["code"] == 952


def test_garbled_figure_fails():
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.read_figures(CASES / "command_garbled.log")


def test_pending_line_without_reason_fails():
    with pytest.raises(ds.DatasheetError, match="key and its reason"):
        ds.read_pending(CASES / "pending_bad")


def test_cells_of_a_run():
    cells, extracted = ds.run_cells(MINI / "run" / "mini" / "spec" / "b1" / "tt", MINI)
    assert cells == ["blk_b", "blk_a"]          # the nested subcircuit is no block of the project
    assert extracted == {"blk_b"}


def test_tag_reads_the_runs_netlists():
    cr = ds.ConfigRun(MINI / "signoff" / "mini.toml", MINI / "run", MINI)
    assert cr.tag("b1") == "extracted: blk_b; schematic: blk_a"
    assert cr.table_row("r1")["Status"] == "met"
    assert ds.limit_text(cr.specs["r1"]) == "<= 0.5 degC"


def copy_mini(tmp_path) -> Path:
    dst = tmp_path / "mini"
    shutil.copytree(MINI, dst)
    return dst


def test_run_that_differs_from_the_cell_entry_fails(tmp_path):
    m = copy_mini(tmp_path)
    cfg = m / "signoff" / "mini.toml"
    cfg.write_text(cfg.read_text().replace('extracted = "build/blk_b.spice"', 'layout = "build/blk_b.gds"'))
    cr = ds.ConfigRun(cfg, m / "run", m)
    with pytest.raises(ds.DatasheetError, match="does not match the configuration"):
        cr.tag("b1")


@pytest.mark.parametrize("missing", ["spec/values.csv", "spec/table.md", "report.json"])
def test_missing_run_file_fails(tmp_path, missing):
    m = copy_mini(tmp_path)
    (m / "run" / "mini" / missing).unlink()
    with pytest.raises(ds.DatasheetError):
        ds.ConfigRun(m / "signoff" / "mini.toml", m / "run", m)


def test_figure_of_an_unknown_row_fails(tmp_path):
    m = copy_mini(tmp_path)
    v = m / "run" / "mini" / "spec" / "values.csv"
    v.write_text(v.read_text() + "r9,tt,1.0,degC,schematic\n")
    with pytest.raises(ds.DatasheetError, match="r9"):
        ds.ConfigRun(m / "signoff" / "mini.toml", m / "run", m)


def test_bench_without_run_folder_has_no_tag():
    cr = ds.ConfigRun(MINI / "signoff" / "mini.toml", MINI / "run", MINI)
    with pytest.raises(ds.DatasheetError, match="no run folder"):
        cr.tag("b2")


def test_no_signoff_folder_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    rc = ds.main(["--signoff-dir", str(tmp_path / "none"), "--run", "a test run", "--out", str(out)])
    assert rc == 1 and not out.exists()
    assert "no sign-off folder" in capsys.readouterr().err


def test_text_from_files_is_escaped():
    assert ds.esc("largest |T - temp|") == "largest \\|T - temp\\|"


TEMPLATE = ROOT / "doc" / "datasheet.rst.in"


def test_rtl_and_pins_read():
    r = ds.ctrl_rtl(ROOT)
    assert r["n_half_precise"] == 8 * r["n_half_fast"] and r["fast_scale"] == 8 and r["reset_cycles"] == 2
    assert [n for _, _, n in r["ports"]][:3] == ["clk", "rst_n", "start"] and ("output", "[11:0]", "code") in r["ports"]
    assert ds.afe_ports(ROOT)[:3] == ["VDD", "VSS", "CLK"]
    # the template's hand-written pin tables list both parts' ports in the sources' order
    ds.check_pins(TEMPLATE.read_text(), ds.afe_ports(ROOT), r)


@pytest.mark.parametrize("old, new, says", [
    ("   * - VBEB\n     - bench\n", "   * - VBEX\n     - bench\n", "tupix_afe's pins"),
    ("   * - rst_n\n     - input\n", "   * - rst_n\n     - output\n", "tupix_ctrl's pins"),
    ("   * - done\n", "   * - ready\n", "tupix_ctrl's pins"),
    (".. pins of tupix_ctrl\n", "", "no line '.. pins of tupix_ctrl'"),
])
def test_pin_table_that_differs_from_its_source_fails(old, new, says):
    text = TEMPLATE.read_text()
    assert old in text
    with pytest.raises(ds.DatasheetError, match=says):
        ds.check_pins(text.replace(old, new, 1), ds.afe_ports(ROOT), ds.ctrl_rtl(ROOT))


def test_a_port_added_to_the_source_fails():
    ports = ds.afe_ports(ROOT) + ["VTEST"]
    with pytest.raises(ds.DatasheetError, match="tupix_afe's pins"):
        ds.check_pins(TEMPLATE.read_text(), ports, ds.ctrl_rtl(ROOT))


def test_render_fills_every_place_and_places_every_fill():
    assert ds.render("a {{x}} b {{y}}\n", {"x": "1", "y": "two\n"}) == "a 1 b two\n"
    with pytest.raises(ds.DatasheetError, match=r"places without a fill \['y'\]"):
        ds.render("a {{x}} b {{y}}", {"x": "1"})
    with pytest.raises(ds.DatasheetError, match=r"fills without a place \['z'\]"):
        ds.render("a {{x}}", {"x": "1", "z": "2"})


def test_a_figure_without_its_tag_or_run_fails():
    good = ds.figure("a.png", 600, "A plot.", "schematic", "a test run")
    assert "Tag: schematic. Run: a test run." in good
    ds.check_figures("Text.\n\n" + good + "\nMore text.\n")
    with pytest.raises(ds.DatasheetError, match="b.png"):
        ds.check_figures(good + "\n.. figure:: plots/b.png\n   :width: 600\n\n   A plot (a test run).\n")


def test_missing_template_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    rc = ds.main(["--signoff-dir", str(MINI / "run"), "--run", "a test run", "--out", str(out),
                  "--template", str(tmp_path / "none.rst.in")])
    assert rc == 1 and not out.exists()
    assert "cannot read" in capsys.readouterr().err


def test_committed_datasheet_is_the_templates_output():
    """Every line that the template writes by hand stands, in its order, in the committed datasheet,
    with the host's sequence, the offset trim as the user's step and every plot's tag and run."""
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    lines = iter(l for l in text.splitlines() if l.strip())
    for want in (l for l in TEMPLATE.read_text().splitlines() if l.strip() and "{{" not in l):
        assert any(l == want for l in lines), f"not in doc/datasheet.rst, or out of order: {want!r}"
    for words in ("Using Tupix: the host's sequence", "**Reset.**", "**Start with range.**", "**Wait for done.**",
                  "**Read code.**", "Offset trim (the user's step)", "Keep offset = T_read - T0."):
        assert words in text
    ds.check_figures(text)
    assert ".. figure:: plots/fast_error.png" in text and ".. figure:: plots/core_layout.png" in text


def test_committed_datasheet_is_clean_restructuredtext():
    import docutils.core
    import io
    warn = io.StringIO()
    docutils.core.publish_string((ROOT / "doc" / "datasheet.rst").read_text(), writer="null",
                                 settings_overrides={"report_level": 1, "halt_level": 5,
                                                     "warning_stream": warn})
    assert warn.getvalue() == ""


# ---- the model's rows (model_precise): tests/cases/datasheet/model, a bench that runs tupix.model

MODEL = CASES / "model"


def model_run(root=MODEL) -> "ds.ConfigRun":
    return ds.ConfigRun(root / "signoff" / "model.toml", root / "run", root)


def copy_model(tmp_path) -> Path:
    dst = tmp_path / "model"
    shutil.copytree(MODEL, dst)
    return dst


def test_curve_parses_with_its_trim_offset():
    c = ds.read_curve(MODEL / "run" / "model" / "spec" / "mp" / "tt" / "curve.csv")
    assert c["vdds"] == [1.08, 1.2, 1.32] and c["temps"] == [-40.0, 27.0, 125.0]
    assert c["trim_offset"] == pytest.approx(0.3)
    assert c["points"][("precise", 1.2, 125.0)] == (126.2, 0.9)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("range,vdd", "rng,vdd"), "header"),
    (lambda t: t.replace("precise,1.2,125,126.2000,0.9000", "precise,1.2,125,126.2000,nan"), "not a number"),
    (lambda t: t.replace("fast,1.32,27,27.7000,0.7000\n", ""), "points"),
    (lambda t: t.replace("precise,1.2,27,27.3000,0.0000\n", "precise,1.2,27,27.3000,0.0000\n" * 2), "second time"),
    (lambda t: t.replace("fast,1.08,125,127.1000,2.1000", "fast,1.08,125,127.1000,2.5000"), "is not the reading"),
    (lambda t: t.replace("precise,1.08,125,125.9000,0.6000", "precise,1.08,125,125.9000,0.9000"), "trim offset"),
    (lambda t: t.replace("fast,1.2,27,", "slow,1.2,27,"), "range 'slow'"),
    (lambda t: t.replace("fast,1.08,-40,-41.2000,-1.2000", "fast,1.08,-40,-41.2000"), "fields"),
])
def test_garbled_curve_fails(tmp_path, edit, says):
    p = tmp_path / "curve.csv"
    p.write_text(edit((MODEL / "run" / "model" / "spec" / "mp" / "tt" / "curve.csv").read_text()))
    with pytest.raises(ds.DatasheetError, match=says):
        ds.read_curve(p)


def test_model_bench_is_tagged_model_with_its_block_runs():
    assert model_run().tag("mp") == "model (block runs: extracted: blk_b; schematic: blk_a)"
    # a bench that runs no model keeps its plain tag
    assert ds.ConfigRun(MINI / "signoff" / "mini.toml", MINI / "run", MINI).tag("b1").startswith("extracted")


def test_model_nominal_runs_and_a_reported_run_without_value():
    pts = ds.model_nominal(model_run(), "precise_error")
    assert [p["corner"] for p in pts] == ["tt", "slow_cold", "fast_hot"]
    assert pts[0]["err_c"] == 0.9 and pts[1]["fast_err_c"] == 3.1
    assert pts[1]["curve"]["trim_offset"] == pytest.approx(-0.5)
    assert "curve" not in pts[2] and pts[2]["why"].startswith("error: ngspice")


def test_model_run_without_value_that_the_report_does_not_name_fails(tmp_path):
    m = copy_model(tmp_path)
    rep = m / "run" / "model" / "report.json"
    rep.write_text(rep.read_text().replace("1 of 3 runs gave no value", "0 of 3 runs gave no value"))
    with pytest.raises(ds.DatasheetError, match="gave no value"):
        ds.model_nominal(model_run(m), "precise_error")


@pytest.mark.parametrize("edit, says", [
    (("spec/mp/tt/command.log", "err_c = 0.9\n", "err_c = 0.8\n"), "not the largest"),
    (("spec/mp/tt/command.log", "err_at_temp = 125", "err_at_temp = -40"), "not the largest"),
    (("spec/mp/slow_cold/command.log", "fast_err_c = 3.1", "fast_err_c = 2.9"), "not the largest"),
    (("spec/mp/tt/command.log", "v_os_mv = 0.5\n", ""), "no v_os_mv"),
    (("spec/mp/tt/command.log", "alpha_eff = 10.046", "alpha_eff = ten"), "not a number"),
    (("spec/values.csv", "precise_error,tt,0.9,", "precise_error,tt,0.95,"), "prints"),
    (("spec/values.csv", "precise_error,slow_cold,1.1,degC,extracted\n", ""), "no precise_error at slow_cold"),
])
def test_model_run_that_disagrees_fails(tmp_path, edit, says):
    m = copy_model(tmp_path)
    f, old, new = edit
    p = m / "run" / "model" / f
    assert old in p.read_text()
    p.write_text(p.read_text().replace(old, new))
    with pytest.raises(ds.DatasheetError, match=says):
        ds.model_nominal(model_run(m), "precise_error")


@pytest.mark.parametrize("missing", ["spec/mp/tt/curve.csv", "spec/mp/slow_cold/command.log"])
def test_model_run_file_missing_fails(tmp_path, missing):
    m = copy_model(tmp_path)
    (m / "run" / "model" / missing).unlink()
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        ds.model_nominal(model_run(m), "precise_error")


def test_samples_per_corner():
    by = model_run().samples("precise_error_mismatch")
    assert by == {"tt": {1: 0.75, 2: 1.25}, "slow_cold": {1: 0.95, 2: 1.45}, "fast_hot": {1: 0.65}}


@pytest.mark.parametrize("old, new, says", [
    ("precise_error_mismatch,tt sample 2,1.25,degC,extracted\n", "", "does not say that 2 runs"),
    ("precise_error_mismatch,tt sample 2,", "precise_error_mismatch,tt sample 3,", "out of 1..2"),
    ("precise_error_mismatch,tt sample 2,", "precise_error_mismatch,tt sample 1,", "given twice"),
    ("precise_error_mismatch,tt sample 2,", "precise_error_mismatch,ss sample 2,", "no sample of the row's corners"),
    ("precise_error_mismatch,tt sample 2,", "precise_error_mismatch,tt,", "no sample of the row's corners"),
])
def test_samples_short_or_misplaced_fail(tmp_path, old, new, says):
    m = copy_model(tmp_path)
    v = m / "run" / "model" / "spec" / "values.csv"
    v.write_text(v.read_text().replace(old, new))
    with pytest.raises(ds.DatasheetError, match=says):
        model_run(m).samples("precise_error_mismatch")


def joined(fills: dict) -> str:
    return "\n\n".join(str(v) for v in fills.values())


def model_sheet(tmp_path, root=MODEL, pending=None) -> "ds.Datasheet":
    """A datasheet of the model case without the project's own sources and noise runs: only what
    the model's sections read."""
    d = ds.Datasheet.__new__(ds.Datasheet)
    d.root, d.run, d.main = root, "a test run", model_run(root)
    d.configs = {"model": d.main}
    d.pending = pending or {}
    d.rtl = {"n_half_precise": 1024, "n_half_fast": 128, "fast_scale": 8}
    d.plot_dir = tmp_path / "plots"
    d.plot_dir.mkdir()
    d.plots = {}
    return d


def test_precise_section_shows_each_corner_the_model_tag_and_the_plot(tmp_path):
    d = model_sheet(tmp_path, pending={"model:spec:precise_error": "a reason still open", "other": "x"})
    text = joined(d.fill_precise())
    assert "model (block runs: extracted: blk_b; schematic: blk_a)" in text
    assert "   * - tt\n     - 0.90\n     - 125 degC, 1.2 V\n     - +0.30\n     - 2.40\n" in text
    assert "   * - fast_hot\n     - no value\n     - error: ngspice model_blocks.sp failed (exit 1)\n" in text
    assert "signoff's status: not met" in text and "- model:spec:precise_error: a reason still open" in text
    assert "other" not in text
    assert "a test run" in text and (d.plot_dir / "precise_error.png").stat().st_size > 1000
    assert set(d.plots) == {"precise_error.png"}


def test_precise_section_without_runs_prints_the_pending_reasons(tmp_path):
    m = copy_model(tmp_path)
    shutil.rmtree(m / "run" / "model" / "spec" / "mp")
    d = model_sheet(tmp_path, m, pending={"model:spec:precise_error": "the model is not built yet",
                                          "model": "partly built"})
    text = joined(d.fill_precise())
    assert "**not measured yet**" in text and "- model:spec:precise_error: the model is not built yet" in text
    assert "- model: partly built" in text and not d.plots


def test_model_mismatch_rows_per_corner_and_plot(tmp_path):
    d = model_sheet(tmp_path)
    cr = d.main
    # the case has only the model's mismatch rows: the section's first two are the project's tt rows
    for name in ("fast_fe_mismatch", "cmp_offset"):
        cr.specs[name] = dict(cr.specs["fast_error_mismatch_model"], name=name, figure="fe.err_c",
                              corners=["tt"], samples=2)
    cr._tags["fe"] = "schematic"
    cr.values += [{"row": n, "where": f"tt sample {k}", "value": v, "unit": "degC", "netlist": "x"}
                  for n in ("fast_fe_mismatch", "cmp_offset") for k, v in ((1, 0.5), (2, 0.7))]
    text = joined(d.fill_mismatch())
    assert ("   * - precise_error_mismatch (mp.err_c)\n     - the same, every mismatch sample at every corner\n"
            "     - tt\n     - 2\n     - 1\n     - 0.354\n     - 0.75 to 1.25\n") in text
    assert "     - fast_hot\n     - 1 of 2\n     - 0.65\n     - one sample\n" in text
    assert set(d.plots) == {"mismatch.png", "model_mismatch.png"}


def test_model_code_cell_checks_the_difference():
    d = model_sheet_free()
    p = {"folder": Path("f"), "code": 952, "model_code": 968, "count_diff_signed": 2, "count_diff": 2}
    assert d.model_code_cell(p) == "968 (+2)"
    assert d.model_code_cell({"folder": Path("f"), "code": 952}) == "not printed"
    with pytest.raises(ds.DatasheetError, match="not the model's N1"):
        d.model_code_cell(dict(p, count_diff_signed=1))
    with pytest.raises(ds.DatasheetError, match="without count_diff"):
        d.model_code_cell({"folder": Path("f"), "code": 952, "model_code": 968, "count_diff_signed": 2})


def model_sheet_free() -> "ds.Datasheet":
    d = ds.Datasheet.__new__(ds.Datasheet)
    d.rtl = {"fast_scale": 8}
    return d


def test_model_sections_are_clean_restructuredtext(tmp_path):
    import docutils.core
    import io
    d = model_sheet(tmp_path, pending={"model": "a reason with a | bar"})
    text = "Title\n=====\n\n" + joined(d.fill_precise())
    warn = io.StringIO()
    docutils.core.publish_string(text, writer="null", settings_overrides={"report_level": 1, "halt_level": 5,
                                                                         "warning_stream": warn})
    assert warn.getvalue() == ""
