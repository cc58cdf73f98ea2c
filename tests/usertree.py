"""A user's copy of the repository for the tests that run make as typed: the tree's files copied into a
folder of the test's own, so that nothing a test runs writes into the repository's build/.

The copy holds the files git tracks or would track (the working tree's content), the repository's
.venv by a link, and requirements.txt dated 1970 so that make never rebuilds that .venv through the
link. Make runs there with the environment of a user's shell: no MAKEFLAGS or MAKELEVEL of an outer
make (make test), and no SIGNOFF_* of a sign-off run.
"""
import os
import shutil
import signal
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tree_files(root: Path = ROOT) -> list:
    git = shutil.which("git")
    assert git, "git is needed to list the repository's files"
    out = subprocess.run([git, "ls-files", "-co", "--exclude-standard", "-z"], cwd=root,
                         capture_output=True, check=True).stdout.decode()
    files = [f for f in out.split("\0") if f and (root / f).is_file()]
    assert "Makefile" in files and "tupix/conv.py" in files, "git listed no repository files"
    return files


def copy_tree(src: Path, dest: Path, files: list) -> Path:
    """The listed files of src copied into dest (times kept), with the repository's .venv linked."""
    venv = ROOT / ".venv" / "bin" / "python"
    assert venv.exists(), "the .venv is missing: make setup"
    for f in files:
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src / f, dest / f)
    (dest / ".venv").symlink_to(ROOT / ".venv", target_is_directory=True)
    os.utime(dest / "requirements.txt", (0, 0))
    return dest


def user_env() -> dict:
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES") and not k.startswith("SIGNOFF_")}
    return env


def make(cwd: Path, args: list, timeout: float = 120) -> subprocess.CompletedProcess:
    """make ARGS in cwd as a user types it; a run past the timeout is stopped (its whole process
    group) and fails the test."""
    proc = subprocess.Popen(["make", *args], cwd=cwd, env=user_env(), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGTERM)
        out, err = proc.communicate()
        raise AssertionError(f"make {' '.join(args)} still ran after {timeout} s:\n{out}\n{err}")
    return subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
