"""Tests of the ngspice raw reader, on a raw file that ngspice writes from tests/cases/rc_step.cir."""
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tupix.raw import RawError, read_raw, vector

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    d = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.cir", d)
    subprocess.run([ngspice, "-b", "rc_step.cir"], cwd=d, check=True, capture_output=True)
    return d / "rc_step.raw"


def test_rc_step_known_answer(rc_raw):
    plot = read_raw(rc_raw)[0]
    t = vector(plot, "time")
    v = vector(plot, "v(out)")
    assert len(t) > 100
    i = np.searchsorted(t, 1e-6)
    # 1 - exp(-1) at one time constant; a factor of 2 in time or a swapped sign fails
    assert v[i] == pytest.approx(1 - np.exp(-(t[i] - 1e-9) / 1e-6), abs=0.01)
    assert v[-1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_truncated_raw_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 13])
    with pytest.raises(RawError):
        read_raw(cut)


def test_header_only_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "head.raw"
    cut.write_bytes(data[: data.find(b"Binary:") + 8])
    with pytest.raises(RawError):
        read_raw(cut)


def test_garbled_header_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(RawError):
        read_raw(bad)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")


def test_missing_vector_fails(rc_raw):
    with pytest.raises(RawError):
        vector(read_raw(rc_raw)[0], "v(nowhere)")


def test_ascii_raw(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
            " 0\t0.0\n\t1.5\n\n 1\t1e-6\n\t-2.5\n\n")
    p = tmp_path / "a.raw"
    p.write_text(text)
    plot = read_raw(p)[0]
    assert list(vector(plot, "a")) == [1.5, -2.5]
    p.write_text(text.replace("-2.5", "x2.5"))
    with pytest.raises(RawError):
        read_raw(p)
