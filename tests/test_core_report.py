"""Tests of make core's last lines (layout/core_report.py): the DRC count, the LVS result and the area
from the tools' reports of the run, and a missing, stale or garbled report, which must fail."""
import importlib.util
import os
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("core_report", ROOT / "layout" / "core_report.py")
core_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_report)

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <top-cell>tupix_core</top-cell>
 <categories><category><name>M1.b</name></category></categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'M1.b'</category><cell>tupix_core</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"
DRC_LOG = "26-Dec-2026 08:24:11 | INFO    | KLayout DRC Check {verdict}: ...\n"
MATCH = "wrote build/extracted/tupix_core.spice\n"
MISMATCH = ("FAIL  tupix_core: the layout does not match the schematic: XQA1 is npn13g2 emitters=4 in the "
            "schematic and emitters=3 in the layout\n")


def core_build(tmp_path, errors=0, verdict="Passed", lvs=MATCH, status=0) -> Path:
    """A build/core folder as make core leaves it: the GDS first, then the reports of the same run."""
    b = tmp_path / "core"
    (b / "drc").mkdir(parents=True)
    lib = gdstk.Library()
    cell = lib.new_cell("tupix_core")
    cell.add(gdstk.rectangle((0, 0), (50.0, 60.0)))
    lib.write_gds(str(b / "tupix_core.gds"))
    (b / "drc" / "tupix_core_tupix_core_full.lyrdb").write_text(LYRDB.format(items=ITEM * errors))
    (b / "drc.log").write_text(DRC_LOG.format(verdict=verdict))
    (b / "lvs.log").write_text(lvs)
    (b / "lvs.status").write_text(f"{status}\n")
    t = (b / "tupix_core.gds").stat().st_mtime
    for p in b.rglob("*"):
        if p.is_file() and p.name != "tupix_core.gds":
            os.utime(p, (t + 1, t + 1))
    return b


def test_clean_core_prints_zero_errors_the_match_and_the_area(tmp_path, capsys):
    assert core_report.main([str(core_build(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "DRC 0 errors" in out and "LVS match" in out and "50.00 um x 60.00 um = 3000 um2" in out


def test_lvs_mismatch_is_printed_and_builds(tmp_path, capsys):
    assert core_report.main([str(core_build(tmp_path, lvs=MISMATCH, status=1))]) == 0
    assert "LVS mismatch (XQA1 is npn13g2 emitters=4 in the schematic and emitters=3" in capsys.readouterr().out


def test_drc_errors_are_counted_and_fail(tmp_path, capsys):
    assert core_report.main([str(core_build(tmp_path, errors=2, verdict="Failed"))]) == 1
    assert "DRC 2 errors" in capsys.readouterr().out


@pytest.mark.parametrize("edit, says", [
    (lambda b: (b / "drc" / "tupix_core_tupix_core_full.lyrdb").unlink(), "0 files"),
    (lambda b: (b / "drc.log").write_text("no verdict\n"), "0 lines"),
    (lambda b: (b / "drc.log").write_text(DRC_LOG.format(verdict="Failed")), "says Failed"),
    (lambda b: (b / "drc" / "tupix_core_tupix_core_full.lyrdb").write_text("<report-database><items>"), "lyrdb"),
    (lambda b: (b / "lvs.status").unlink(), "missing"),
    (lambda b: (b / "lvs.status").write_text("ok\n"), "not an exit status"),
    (lambda b: (b / "lvs.log").write_text("Error: netgen crashed\n"), "without its match or mismatch"),
    (lambda b: (b / "lvs.status").write_text("1\n"), "without its match or mismatch"),
    (lambda b: os.utime(b / "lvs.log", (0, 0)), "not of this run"),
    (lambda b: (b / "tupix_core.gds").unlink(), "missing"),
])
def test_missing_stale_or_garbled_report_fails(tmp_path, capsys, edit, says):
    b = core_build(tmp_path)
    edit(b)
    assert core_report.main([str(b)]) == 1
    assert says in capsys.readouterr().err
