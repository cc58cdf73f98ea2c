"""Arguments of make convert, make bench, make size and make model, checked before any simulation.

A bad RANGE, CORNER, VDD, TEMP, SEED (or PASSIVES, BENCHES, ALLOW_OUTSIDE, NO_MODEL) is refused with one
line on stderr and exit status 2, before anything is written or run: here every file write, folder,
subprocess and ngspice run raises, so a check that came too late shows as that exception. The same
through make as a user types it, in a copy of the tree (tests/usertree.py). A good point passes the
checks and reaches its first write (caught there). signoff's own path (SIGNOFF_* set, no corner) is
not checked as an own run.
"""
import subprocess
from pathlib import Path

import pytest

from tupix import bench, conv, corners, model, size
from usertree import ROOT, copy_tree, make, tree_files

MAIN = {"convert": conv.main, "bench": bench.main, "size": size.main, "model": model.main}
PROG = {"convert": "tupix.conv", "bench": "tupix.bench", "size": "tupix.size", "model": "tupix.model"}
OPTION = {"RANGE": "--range", "CORNER": "--corner", "VDD": "--vdd", "TEMP": "--temp", "SEED": "--seed",
          "PASSIVES": "--passives", "ALLOW_OUTSIDE": "--allow-outside", "NO_MODEL": "--no-model"}


class Reached(Exception):
    """The run's first side effect: every argument had passed its check."""


@pytest.fixture
def no_side_effects(monkeypatch):
    def boom(*a, **k):
        raise Reached()
    for name in ("mkdir", "write_text", "write_bytes", "touch"):
        monkeypatch.setattr(Path, name, boom)
    monkeypatch.setattr(subprocess, "run", boom)
    monkeypatch.setattr(subprocess, "Popen", boom)
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)


def argv(target: str, given: dict) -> list:
    """The entry point's arguments as the Makefile passes them (every variable, empty when not given)."""
    if target == "convert":
        given = {"RANGE": "fast", **given}
    out = []
    for var, value in given.items():
        out += [OPTION[var], value] if var != "BENCHES" else value.split()
    return out


BAD = [
    ("RANGE", "slow"), ("RANGE", ""),
    ("CORNER", "xx"), ("CORNER", "typical"), ("CORNER", "TT"),
    ("VDD", "abc"), ("VDD", "1.5"), ("VDD", "1.0"), ("VDD", "nan"),
    ("TEMP", "hot"), ("TEMP", "126"), ("TEMP", "-41"), ("TEMP", "inf"),
    ("SEED", "0"), ("SEED", "-3"), ("SEED", "1.5"), ("SEED", "two"),
]
CASES = [(t, var, value) for t in MAIN for var, value in BAD if var != "RANGE" or t == "convert"]
CASES += [("bench", "PASSIVES", "wcx"), ("bench", "BENCHES", "ota_ac no_such_bench"),
          ("convert", "ALLOW_OUTSIDE", "yes"), ("bench", "ALLOW_OUTSIDE", "2"),
          ("convert", "NO_MODEL", "yes")]


@pytest.mark.parametrize("target,var,value", CASES)
def test_a_bad_argument_is_refused_before_any_run(no_side_effects, capsys, target, var, value):
    rc = MAIN[target](argv(target, {var: value}))
    err = capsys.readouterr().err
    assert rc == 2, err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"{PROG[target]}: ") and var in lines[0], lines[0]


def test_int_step_takes_no_seed_or_passives(no_side_effects, capsys):
    for extra in (["--seed", "3"], ["--passives", "bcs"]):
        assert bench.main(extra) == 2
        assert "int_step" in capsys.readouterr().err
    # without int_step in the list, they are taken
    with pytest.raises(Reached):
        bench.main(["--seed", "3", "--passives", "bcs", "ota_ac"])


def test_the_model_run_needs_a_supply_of_its_sweep(no_side_effects, capsys):
    assert conv.main(["--range", "fast", "--vdd", "1.1"]) == 2
    assert "NO_MODEL" in capsys.readouterr().err
    with pytest.raises(Reached):
        conv.main(["--range", "fast", "--vdd", "1.1", "--no-model", "1"])


GOOD = [
    ("convert", {"TEMP": "27"}),                                   # the README's command
    ("convert", {"RANGE": "precise", "TEMP": "125"}),
    ("convert", {"CORNER": "slow_cold", "SEED": "3", "VDD": "1.2"}),
    ("convert", {"CORNER": "ff", "VDD": "", "TEMP": "", "SEED": "", "ALLOW_OUTSIDE": "", "NO_MODEL": "0"}),
    ("bench", {"CORNER": "ss", "VDD": "1.08", "TEMP": "-40"}),
    ("bench", {"CORNER": "ss", "PASSIVES": "bcs", "VDD": "1.2", "TEMP": "27", "BENCHES": "ota_ac bias_start"}),
    ("size", {"CORNER": "tt"}),
    ("size", {"CORNER": "fast_hot", "SEED": "2", "TEMP": "-40"}),
    ("model", {"CORNER": "tt"}),
    ("model", {"CORNER": "slow_cold", "SEED": "3", "VDD": "", "TEMP": ""}),
]


@pytest.mark.parametrize("target,given", GOOD)
def test_a_good_point_passes_the_checks(no_side_effects, capsys, target, given):
    with pytest.raises(Reached):
        MAIN[target](argv(target, given))
    assert capsys.readouterr().err == ""


def test_one_meaning_of_every_corner_name():
    for name, (process, vdd, temp) in {"tt": ("tt", 1.2, 27.0), "ss": ("ss", 1.08, -40.0),
                                       "slow_cold": ("ss", 1.08, -40.0), "ff": ("ff", 1.32, 125.0),
                                       "fast_hot": ("ff", 1.32, 125.0)}.items():
        p = corners.point(name)
        assert (p.process, p.vdd, p.temp) == (process, vdd, temp)
    p = corners.point("ss", "1.2", "27")
    assert (p.corner, p.process, p.vdd, p.temp) == ("slow_cold", "ss", 1.2, 27.0)
    assert "VDD given" in p.describe() and "TEMP given" in p.describe()


def test_outside_the_specification_runs_only_when_asked(capsys):
    with pytest.raises(corners.ArgError):
        corners.point("tt", "1.4")
    p = corners.point("tt", "1.4", "150", allow_outside=corners.check_allow("1"))
    assert (p.vdd, p.temp) == (1.4, 150.0)
    warn = capsys.readouterr().err.strip().splitlines()
    assert len(warn) == 2 and all(w.startswith("warning: ") and "outside" in w for w in warn)
    # the specification's own edges are inside
    assert corners.point("tt", "1.08", "-40").vdd == 1.08
    assert corners.point("tt", "1.32", "125").temp == 125.0


def test_seeds():
    assert corners.check_seed("3") == 3 and corners.check_seed("") is None and corners.check_seed(None) is None
    for bad in ("0", "-1", "1.0", "1e3", "x", " "):
        with pytest.raises(corners.ArgError):
            corners.check_seed(bad)


@pytest.fixture
def signoff_dir(tmp_path):
    """A sign-off run folder as signoff hands it: its cells' netlist (the schematic cells here)."""
    (tmp_path / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{c}.spice").read_text()
                                                    for c in conv.CELLS))
    return tmp_path


def test_signoffs_path_is_not_checked_as_an_own_run(signoff_dir, no_side_effects, monkeypatch):
    """signoff runs conv and the model with SIGNOFF_* set and no corner: the corner's checks do not
    apply, and the run goes on to its first step (caught)."""
    for k, v in {"SIGNOFF_HEADER": str(signoff_dir / "header.spice"),
                 "SIGNOFF_NETLIST": str(signoff_dir / "cells.spice"), "SIGNOFF_DIR": str(signoff_dir),
                 "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "slow_cold"}.items():
        monkeypatch.setenv(k, v)
    with pytest.raises(Reached):
        conv.main(["--range", "fast"])
    with pytest.raises(Reached):
        model.main([])


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return copy_tree(ROOT, tmp_path_factory.mktemp("tree"), tree_files())


MAKE_BAD = [
    ["convert", "RANGE=slow"], ["convert", "RANGE=fast", "CORNER=xx"], ["convert", "TEMP=hot"],
    ["convert", "RANGE=fast", "TEMP=150"], ["convert", "SEED=0"], ["convert", "VDD=0.9"],
    ["bench", "CORNER=xx"], ["bench", "VDD=abc"], ["bench", "SEED=-1"],
    ["size", "CORNER=xx"], ["size", "TEMP=-50"], ["size", "SEED=1.5"],
    ["model", "CORNER=xx"], ["model", "CORNER=slow_cold", "SEED=0"], ["model", "TEMP=27"],
]


@pytest.mark.parametrize("args", MAKE_BAD, ids=lambda a: " ".join(a))
def test_make_as_typed_refuses_a_bad_argument(tree, args):
    r = make(tree, args, timeout=60)
    assert r.returncode == 2, r.stdout + r.stderr
    ours = [line for line in r.stderr.splitlines() if not line.startswith("make")]
    assert len(ours) == 1 and ours[0].startswith(f"{PROG[args[0]]}: "), r.stderr
    var = args[-1].split("=")[0]
    assert var in ours[0], ours[0]
    assert not (tree / "build").exists(), "a refused run wrote into build/"
