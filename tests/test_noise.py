"""Tests of the conversion noise estimate (tupix/noise.py): spectra with known answers, and garbled
or truncated spectrum files, which must fail."""
import math
from pathlib import Path

import numpy as np
import pytest

from tupix.noise import NoiseError, averaged_variance, conversion_sigma_c, read_spectrum
from tupix.readout import Readout

CASES = Path(__file__).parent / "cases" / "datasheet"
TS = 1e-6
F = np.geomspace(1e-3, 1e11, 561)


def one_pole(s0, fc):
    return np.sqrt(s0 / (1 + (F / fc) ** 2))


def exact_mean_variance(s0, fc, n, ts):
    """Mean of n samples of a one-pole noise: R(tau) = s0*fc*pi/2*exp(-2 pi fc tau)."""
    r0 = s0 * fc * math.pi / 2
    rho = math.exp(-2 * math.pi * fc * ts)
    k = np.arange(1, n)
    return r0 / n ** 2 * (n + 2 * np.sum((n - k) * rho ** k))


@pytest.mark.parametrize("n", [16, 256])
@pytest.mark.parametrize("fc", [math.log(2) / (2 * math.pi * TS), 20e6])   # rho = 0.5, and white
def test_mean_of_samples_against_the_time_domain_sum(n, fc):
    got = averaged_variance(F, one_pole(1e-16, fc), n, TS)
    assert got == pytest.approx(exact_mean_variance(1e-16, fc, n, TS), rel=0.02)


def test_white_noise_falls_as_one_over_n_and_slow_noise_does_not():
    white = one_pole(1e-16, 20e6)
    assert averaged_variance(F, white, 128, TS) / averaged_variance(F, white, 256, TS) == pytest.approx(2, rel=0.02)
    slow = one_pole(1e-16, 1.0)           # far below 1/(n ts): the mean keeps it whole
    whole = averaged_variance(F, slow, 1, TS)
    assert averaged_variance(F, slow, 2048, TS) == pytest.approx(whole, rel=0.01)


def test_spectrum_file_reads():
    f, s = read_spectrum(CASES / "noise_ok.txt")
    assert len(f) == 11 and f[0] == 1.0 and s[5] == pytest.approx(4.03824894e-08)


@pytest.mark.parametrize("case, says", [("noise_garbled.txt", "unparsed"), ("noise_truncated.txt", "too few")])
def test_garbled_or_truncated_spectrum_fails(case, says):
    with pytest.raises(NoiseError, match=says):
        read_spectrum(CASES / case)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        read_spectrum(tmp_path / "noise_ua.txt")


def test_conversion_noise_of_white_samples():
    # white noise of known rms per sample: the mean over n0 and n1 samples, through the readout slope
    sa, su = one_pole(1e-16, 50e6), one_pole(4e-16, 50e6)
    var_a = 1e-16 * 50e6 * math.pi / 2
    var_u = 4 * var_a
    vbe, vbe8 = 0.63, 0.685
    r = Readout(10, 700.0, 300.0, 0.0, 0.47)
    res = conversion_sigma_c((F, sa), (F, su), (F, sa), vbe, vbe8, 10, 2048, TS, r)
    mu = res["mu"]
    n0, n1 = round((1 - mu) * 2048), round(mu * 2048)
    want = mu * (1 - mu) * math.sqrt(2 * var_a / n0 / (vbe8 - vbe) ** 2 + var_u / n1 / vbe ** 2)
    assert res["sigma_mu"] == pytest.approx(want, rel=0.03)
    assert res["sigma_c"] == pytest.approx(700.0 * want, rel=0.03)


def test_swapped_vbe_and_dvbe_fail():
    s = one_pole(1e-16, 50e6)
    r = Readout(10, 700.0, 300.0, 0.0, 0.47)
    with pytest.raises(ValueError):
        conversion_sigma_c((F, s), (F, s), (F, s), 0.055, 0.63, 10, 256, TS, r)
