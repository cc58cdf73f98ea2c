"""The README's conversion command, typed as a new user types it, in a copy of the tree of its own.

`make convert RANGE=fast TEMP=27` hands TEMP=27 to every tool's environment (GNU make exports
command-line variables); Icarus once took it as its temporary folder and the conversion stopped before
ngspice started. The command runs here as typed, in a copy of the tree (tests/usertree.py), and is
stopped once ngspice has begun the transient: the whole conversion is conv_fast's, in the sign-off.

The copy is made from a user's tree that holds a finished result of the same command in
build/convert/fast_tt_1.2_27.0 (tests/cases/convert_done: conv.log, ctrl_log.txt and the printed
output); that result must come out byte for byte as it went in. The repository's own build/ is never
written.
"""
import hashlib
import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from usertree import ROOT, copy_tree, tree_files, user_env

CASES = Path(__file__).parent / "cases"
RUN = Path("build") / "convert" / "fast_tt_1.2_27.0"
COMMAND = ["make", "convert", "RANGE=fast", "TEMP=27"]
POLLS = 1200            # at 0.25 s a poll: the compile and the operating point take a few seconds


def digest(folder: Path) -> dict:
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def readme_convert(user_root: Path, work: Path) -> dict:
    """The README's command as typed, in a copy of user_root's tree at work; stopped once ngspice has
    begun the transient. Returns what it saw."""
    copy_tree(user_root, work, tree_files())
    log = work / RUN / "conv.log"
    proc = subprocess.Popen(COMMAND, cwd=work, env=user_env(), stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, start_new_session=True)
    started = False
    try:
        for _ in range(POLLS):
            if log.is_file() and "Initial Transient Solution" in log.read_text(errors="replace"):
                started = True
                break
            if proc.poll() is not None:
                break
            time.sleep(0.25)
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGTERM)
        out = proc.communicate()[0].decode(errors="replace")
    return {"started": started, "out": out, "run": work / RUN}


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    """A user's tree with a finished result of the README's command, and the command run again from
    a copy of that tree."""
    user = tmp_path_factory.mktemp("user")
    copy_tree(ROOT, user, tree_files())
    done = user / RUN
    done.mkdir(parents=True)
    for name in ("conv.log", "ctrl_log.txt", "make_convert.txt"):
        (done / name).write_bytes((CASES / "convert_done" / name).read_bytes())
    before = digest(done)
    seen = readme_convert(user, tmp_path_factory.mktemp("work"))
    seen.update(user=user, before=before, after=digest(done))
    return seen


def test_make_convert_as_typed_reaches_the_transient(typed):
    assert typed["started"], f"ngspice did not reach the transient; make printed:\n{typed['out']}"
    assert (typed["run"] / "ctrl.vvp").is_file(), "Icarus wrote no controller image"
    # the run's own header: the typical corner at 27 degC, as the README says
    assert ".temp 27.0" in (typed["run"] / "header.spice").read_text()


def test_a_users_finished_run_is_left_alone(typed):
    assert typed["before"] and set(typed["before"]) == {"conv.log", "ctrl_log.txt", "make_convert.txt"}
    assert typed["after"] == typed["before"], "the user's finished run was changed"
    # nothing else came into the user's build/convert either
    assert sorted(p.name for p in (typed["user"] / "build" / "convert").iterdir()) == ["fast_tt_1.2_27.0"]
