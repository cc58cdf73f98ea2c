"""The Icarus runner of logic_tb and model_ideal (tupix.logic): figures, failures of the tools, reset test.

Each case runs Icarus on a bench of tests/cases/ or on the project's own, in pytest's temporary
folder; a compile error, a run that stops, a missing or garbled figure and a missing tool must all
give a non-zero exit.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

from tupix import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_figures_read():
    text = "logic_tb: 12 checks\nreset_unknowns = 3\nFAIL at 1 us: x\nfailures = 17\n"
    assert logic.parse_figures(text, ("failures", "reset_unknowns")) == {"failures": 17, "reset_unknowns": 3}


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                   # reset_unknowns missing
    "failures = 0\nreset_unknowns = 0\nfailures = 2\n",  # printed twice
    "failures = x\nreset_unknowns = 0\n",                # garbled
    "failures = 1.5\nreset_unknowns = 0\n",              # not a count
    "failures = -1\nreset_unknowns = 0\n",               # negative
    "failures = 0 checks\nreset_unknowns = 0\n",         # trailing words
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(logic.FigureError):
        logic.parse_figures(text, ("failures", "reset_unknowns"))


def test_band_figure_read():
    assert logic.parse_figures("band_counts = 0.951\n", ("band_counts",), logic.NUM) == {"band_counts": 0.951}
    with pytest.raises(logic.FigureError):
        logic.parse_figures("band counts 0.951\n", ("band_counts",), logic.NUM)


def test_bench_on_the_controller(tmp_path):
    rc, text = logic.run_bench("logic_tb", tmp_path)
    assert rc == 0
    assert logic.parse_figures(text, ("failures", "reset_unknowns")) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("case", ["logic_syntax_error.sv", "logic_one_figure.sv", "logic_fatal.sv"])
def test_icarus_error_or_missing_figure_fails(tmp_path, case):
    rc, _ = logic.run_bench("logic_tb", tmp_path, source=CASES / case)
    assert rc != 0


def test_missing_source_fails(tmp_path):
    rc, _ = logic.run_bench("logic_tb", tmp_path, ctrl=tmp_path / "no_such_ctrl.sv")
    assert rc != 0


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    rc, _ = logic.run_bench("logic_tb", tmp_path)
    assert rc != 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    """A copy of the controller whose reset leaves mir out: exactly one unknown output."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "tupix_ctrl.sv", tmp_path / "rtl" / "tupix_ctrl.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "ctrl_mir_unreset.patch")], cwd=tmp_path,
                   check=True)
    rc, text = logic.run_bench("logic_tb", tmp_path / "run", ctrl=tmp_path / "rtl" / "tupix_ctrl.sv")
    assert rc == 0
    assert logic.parse_figures(text, ("failures", "reset_unknowns"))["reset_unknowns"] == 1
