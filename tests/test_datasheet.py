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


def test_rtl_and_pins_read():
    r = ds.ctrl_rtl(ROOT)
    assert r["n_half_precise"] == 8 * r["n_half_fast"] and r["fast_scale"] == 8
    assert {n for _, _, n in r["ports"]} == set(ds.CTRL_PINS)
    assert set(ds.afe_ports(ROOT)) == set(ds.AFE_PINS)


def test_committed_datasheet_is_clean_restructuredtext():
    import docutils.core
    import io
    warn = io.StringIO()
    docutils.core.publish_string((ROOT / "doc" / "datasheet.rst").read_text(), writer="null",
                                 settings_overrides={"report_level": 1, "halt_level": 5,
                                                     "warning_stream": warn})
    assert warn.getvalue() == ""
