"""Tests of the readout formula, its fit and its constants file."""
from pathlib import Path

import numpy as np
import pytest

from tupix.readout import Readout, fit, inc_text, load_inc, mu_chopped, mu_from

CASES = Path(__file__).parent / "cases"


def curve():
    data = np.loadtxt(CASES / "vbe_curve.csv", delimiter=",", comments="#", skiprows=2)
    return data[:, 0], data[:, 1], data[:, 2]


def test_synthetic_curve_gives_its_temperature():
    t, vbe, dvbe = curve()
    r = fit(t[::2], mu_from(vbe[::2], dvbe[::2], 10), 10)   # fit on every other point
    got = r.temperature(mu_from(vbe[1::2], dvbe[1::2], 10))  # read the points between
    assert np.max(np.abs(got - t[1::2])) < 0.05
    # a factor of 2 in dVBE or the wrong alpha moves the reading by tens of degrees
    assert np.min(np.abs(r.temperature(mu_from(vbe, 2 * dvbe, 10)) - t)) > 20
    assert np.min(np.abs(r.temperature(mu_from(vbe, dvbe, 5)) - t)) > 20


def test_gain_is_positive_and_about_plan():
    t, vbe, dvbe = curve()
    r = fit(t, mu_from(vbe, dvbe, 10), 10)
    assert 500 < r.a < 900          # mu rises with temperature: A > 0
    assert r.temperature(r.mu0) == pytest.approx(27.0, abs=0.05)


def test_swapped_vbe_and_dvbe_fail():
    t, vbe, dvbe = curve()
    with pytest.raises(ValueError):
        mu_from(dvbe, vbe, 10)


def test_falling_mu_fails_fit():
    t, vbe, dvbe = curve()
    with pytest.raises(ValueError):
        fit(t, mu_from(vbe, dvbe, 10)[::-1], 10)


def test_chopped_mu_cancels_mismatch_to_first_order():
    # a mismatched pair: state 0 reads dVBE + off, state 1 reads dVBE - off
    vbe, d, off = 0.62, 0.0537, 0.002
    ref = mu_from(vbe, d, 10)
    single = abs(mu_from(vbe, d + off, 10) - ref)
    m01 = mu_chopped(vbe, vbe + d + off, vbe + d - off, vbe, 10)
    m10 = mu_chopped(vbe, vbe + d - off, vbe + d + off, vbe, 10)
    assert abs(m01 - ref) < 0.1 * single
    assert m01 == pytest.approx(m10)      # the mean does not depend on which state is which


def test_trim_moves_b_by_the_reading_at_27():
    r = Readout(10, 680, 296, 0, 0.47)
    rt = r.trimmed(t_meas_27=28.5)
    assert rt.temperature(0.5) == pytest.approx(r.temperature(0.5) - 1.5)


def test_inc_round_trip(tmp_path):
    r = Readout(10, 681.25, 296.5, 12.5, 0.4751234)
    p = tmp_path / "readout.inc"
    p.write_text(inc_text(r, "test"))
    assert load_inc(p).a == pytest.approx(681.25)
    assert load_inc(p).mu0 == pytest.approx(0.4751234)


@pytest.mark.parametrize("name", ["readout_garbled.inc", "readout_missing.inc", "no_such_file.inc"])
def test_bad_constants_file_fails(name):
    with pytest.raises(ValueError):
        load_inc(CASES / name)


def test_mu_outside_range_fails():
    r = Readout(10, 680, 296, 0, 0.47)
    with pytest.raises(ValueError):
        r.temperature(1.2)
    with pytest.raises(ValueError):
        mu_from([0.6, float("nan")], [0.05, 0.05], 10)
