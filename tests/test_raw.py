"""Tests of the ngspice raw reader, on raw files that ngspice writes from tests/cases/rc_step.cir and raw_kinds.cir."""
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


# The kinds that the benches write, from tests/cases/raw_kinds.cir: binary and ASCII, real (.tran,
# .dc of temperature, .op, .noise) and complex (.ac), one plot a file and several in one file.
KINDS = ("tran", "dc", "ac", "op", "noise")
MULTI = ("Transient Analysis", "DC transfer characteristic", "AC Analysis", "Integrated Noise")


@pytest.fixture(scope="module")
def kinds(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    d = tmp_path_factory.mktemp("kinds")
    shutil.copy(CASES / "raw_kinds.cir", d)
    subprocess.run([ngspice, "-b", "raw_kinds.cir"], cwd=d, check=True, capture_output=True)
    return d


def _data_block(raw: bytes, plot: dict) -> np.ndarray:
    """The values of a one-plot binary file decoded in the test: the file's last bytes, point by point."""
    vecs = list(plot["vectors"].values())
    npts, nvar = len(vecs[0]), len(vecs)
    cplx = np.iscomplexobj(vecs[0])
    size = npts * nvar * (16 if cplx else 8)
    arr = np.frombuffer(raw[len(raw) - size:], dtype="<f8")
    if cplx:
        arr = arr.reshape(npts, nvar, 2)
        return arr[..., 0] + 1j * arr[..., 1]
    return arr.reshape(npts, nvar)


@pytest.mark.parametrize("kind", KINDS)
def test_binary_kinds_match_their_bytes(kinds, kind):
    raw = (kinds / f"{kind}_bin.raw").read_bytes()
    plots = read_raw(kinds / f"{kind}_bin.raw")
    assert len(plots) == 1
    block = _data_block(raw, plots[0])
    for i, (name, v) in enumerate(plots[0]["vectors"].items()):
        assert np.array_equal(v, block[:, i]), name
        assert v.flags.writeable and v.flags.c_contiguous


@pytest.mark.parametrize("kind", KINDS)
def test_ascii_kinds_match_binary(kinds, kind):
    a = read_raw(kinds / f"{kind}_ascii.raw")
    b = read_raw(kinds / f"{kind}_bin.raw")
    assert [p["plotname"] for p in a] == [p["plotname"] for p in b]
    for pa, pb in zip(a, b):
        assert list(pa["vectors"]) == list(pb["vectors"])
        for name in pa["vectors"]:
            va, vb = pa["vectors"][name], pb["vectors"][name]
            assert va.dtype == vb.dtype, name
            # ASCII holds 16 significant digits
            assert np.allclose(va, vb, rtol=1e-14, atol=0), name


@pytest.mark.parametrize("fmt", ("bin", "ascii"))
def test_several_plots_in_one_file(kinds, fmt):
    plots = read_raw(kinds / f"multi_{fmt}.raw")
    assert tuple(p["plotname"] for p in plots) == MULTI
    # write names a vector of another plot than the current one as v(plot.v(node))
    for p, (k, src, axis, nodes) in zip(plots, (("tran", "tran1", "time", ("out",)),
                                                 ("dc", "dc1", "temp-sweep", ("d",)),
                                                 ("ac", "ac1", "frequency", ("out", "in")))):
        single = read_raw(kinds / f"{k}_{fmt}.raw")[0]
        assert list(p["vectors"]) == [axis] + [f"v({src}.v({n}))" for n in nodes]
        assert np.array_equal(vector(p, axis), vector(single, axis))
        for n in nodes:
            assert np.array_equal(vector(p, f"v({src}.v({n}))"), vector(single, n)), (k, n)
    assert np.iscomplexobj(vector(plots[2], "frequency")) and not np.iscomplexobj(vector(plots[0], "time"))
    # kT/C of 1 nF at 27 degC is 2.04 uV; the band 1 kHz..100 MHz around the 159 kHz pole holds 2.03 uV
    assert vector(plots[3], "onoise_total")[0] == pytest.approx(2.0306e-6, rel=0.01)


def test_ac_dc_op_noise_known_answers(kinds):
    ac = read_raw(kinds / "ac_bin.raw")[0]
    f = vector(ac, "frequency").real
    h = vector(ac, "out") / vector(ac, "in")
    fc = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert np.allclose(h, 1 / (1 + 1j * f / fc), rtol=1e-3)
    dc = read_raw(kinds / "dc_bin.raw")[0]
    temp = vector(dc, "temp-sweep")
    assert np.allclose(temp, np.arange(-40, 126, 5))
    slope = np.diff(vector(dc, "d")) / 5
    # a silicon diode at 10 uA: about -2 mV/K, falling over the whole range
    assert np.all(slope < -1.5e-3) and np.all(slope > -2.5e-3)
    op = read_raw(kinds / "op_bin.raw")[0]
    assert op["plotname"] == "Operating Point"
    assert vector(op, "d")[0] == pytest.approx(np.interp(27, temp, vector(dc, "d")), abs=2e-3)
    noise = read_raw(kinds / "noise_bin.raw")[0]
    # 4kTR of 1 kohm at 27 degC: 4.07 nV/rtHz in the pass band
    assert vector(noise, "onoise_spectrum")[0] == pytest.approx(4.0714e-9, rel=1e-3)


def _nth(data: bytes, sub: bytes, n: int) -> int:
    i = -1
    for _ in range(n):
        i = data.find(sub, i + 1)
        assert i >= 0
    return i


# spicelib's RawRead takes each of these without an error (tupix/raw.py lists them), except
# no_plotname (KeyError) and ascii_plot_one_point_short (ValueError); all must fail as RawError.
GARBLED = {
    "trailing_bytes": ("tran_bin.raw", lambda d: d + b"0123456789"),
    "trailing_text": ("tran_bin.raw", lambda d: d + b"some more text after the data\n"),
    "ascii_trailing_text": ("tran_ascii.raw", lambda d: d + b"junk 12\n"),
    "points_one_less": ("tran_bin.raw", lambda d: d.replace(b"No. Points: 516", b"No. Points: 515", 1)),
    "ascii_points_one_less": ("tran_ascii.raw",
                              lambda d: d.replace(b"No. Points: 516", b"No. Points: 515", 1)),
    "cut_in_second_header": ("multi_bin.raw", lambda d: d[:_nth(d, b"Title:", 2) + 150]),
    "cut_before_last_data": ("multi_bin.raw", lambda d: d[:d.find(b"Binary:", _nth(d, b"Title:", 4))]),
    "ascii_cut_in_last_header": ("multi_ascii.raw", lambda d: d[:_nth(d, b"Title:", 4) + 40]),
    "variable_line_dropped": ("tran_bin.raw", lambda d: d.replace(b"\t2\tv(in)\tvoltage\n", b"", 1)),
    "variables_one_more": ("tran_bin.raw", lambda d: d.replace(b"No. Variables: 3", b"No. Variables: 4", 1)),
    "nan": ("tran_bin.raw", lambda d: d[: d.find(b"Binary:\n") + 16] + struct.pack("<d", float("nan"))
            + d[d.find(b"Binary:\n") + 24:]),
    "ascii_nan": ("tran_ascii.raw", lambda d: d.replace(b"\t1.000000000000000e+00\n", b"\tnan\n", 1)),
    "garbled_header_line": ("tran_bin.raw", lambda d: d.replace(b"Flags: real\n", b"Flags: real\nxq#%!\n", 1)),
    "ac_flags_real": ("ac_bin.raw", lambda d: d.replace(b"Flags: complex", b"Flags: real   ", 1)),
    "ascii_ac_flags_real": ("ac_ascii.raw", lambda d: d.replace(b"Flags: complex", b"Flags: real   ", 1)),
    "no_plotname": ("tran_bin.raw", lambda d: d.replace(b"Plotname: Transient Analysis\n", b"", 1)),
    "ascii_plot_one_point_short": ("multi_ascii.raw", lambda d: d[: d.find(b"\n 515\t") + 1]
                                   + d[_nth(d, b"Title:", 2):]),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_kinds_fail(kinds, tmp_path, case):
    name, edit = GARBLED[case]
    bad = tmp_path / f"{case}.raw"
    bad.write_bytes(edit((kinds / name).read_bytes()))
    assert bad.read_bytes() != (kinds / name).read_bytes()
    with pytest.raises(RawError):
        read_raw(bad)


def test_plot_of_no_points_fails(kinds, tmp_path):
    data = (kinds / "tran_bin.raw").read_bytes()
    head = data[: data.find(b"Binary:\n") + 8].replace(b"No. Points: 516", b"No. Points: 0", 1)
    bad = tmp_path / "none.raw"
    bad.write_bytes(head)
    with pytest.raises(RawError):
        read_raw(bad)
