"""Noise of a Tupix conversion from the front end's .noise spectra: an estimate, not a measurement.

benches/noise.sp holds the front end in phi1 and writes the output noise density of the voltage that
each sampling capacitor holds: alpha*Cu on the I node (S_A), Cu on the I node (S_U), alpha*Cu on the
8I node (S_B). The converter samples once a cycle and its count is the mean of those samples over a
conversion, so a spectrum S(f) (one-sided, V^2/Hz) leaves in the mean of n samples spaced ts

    var = integral S(f) * |H(f)|^2 df,    H(f) = sin(pi f n ts) / (n sin(pi f ts))

which passes the slow noise whole and folds the wide band down to var_samples / n. The first-order
loop spreads its bits evenly, so the (1 - mu)*N cycles that integrate alpha*dVBE are taken as
samples spaced ts/(1 - mu), and the mu*N cycles that integrate VBE as samples spaced ts/mu. From
the charge balance n0*alpha*(dVBE + e0) = n1*(VBE + e1):

    sigma_mu^2 = mu^2 (1 - mu)^2 * (var0 / dVBE^2 + var1 / VBE^2)
    var0 from S_A + S_B (the packet alpha*Cu*(V_8I - V_I), its two samples counted independent),
    var1 from S_U;  sigma_T = |A + 2 C (mu - mu0)| * sigma_mu   (the readout formula's slope)

Counting the two samples of a packet as independent overstates the share of the noise that the
I and 8I nodes have in common (the bias line feeds both), so the estimate errs high there.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class NoiseError(ValueError):
    """A spectrum file is missing, garbled or too short."""


def read_spectrum(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and density (V/rtHz) from ngspice's wrdata with vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise NoiseError(f"cannot read {path}: {exc}") from exc
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: first line is not 'frequency onoise_spectrum'")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise NoiseError(f"{path}:{k}: expected two numbers, got {line!r}")
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError as exc:
            raise NoiseError(f"{path}:{k}: unparsed number in {line!r}") from exc
    if len(rows) < 10:
        raise NoiseError(f"{path}: {len(rows)} points, too few for a spectrum")
    f, s = np.array(rows).T
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError(f"{path}: non-finite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    if np.any(s < 0):
        raise NoiseError(f"{path}: negative noise density")
    return f, s


def _psd(f, fg, sg):
    """V^2/Hz at f, interpolated log-log in the spectrum (fg, sg: Hz, V/rtHz)."""
    ls = np.interp(np.log(f), np.log(fg), np.log(np.maximum(sg, 1e-300)))
    return np.exp(2.0 * ls)


def h2(f, n: int, ts: float):
    """|H(f)|^2 of the mean of n samples spaced ts (1 where the denominator vanishes)."""
    x = np.pi * np.asarray(f, dtype=float) * ts
    den = n * np.sin(x)
    num = np.sin(n * x)
    out = np.ones_like(x)
    ok = np.abs(den) > 1e-12 * n
    out[ok] = (num[ok] / den[ok]) ** 2
    return out


def averaged_variance(fg, sg, n: int, ts: float, split: float = 8.0) -> float:
    """Variance (V^2) of the mean of n samples spaced ts of a noise with density sg (V/rtHz) at
    frequencies fg, from fg[0] to fg[-1]. Below split/ts the integrand is resolved lobe by lobe;
    above it |H|^2 is replaced by its mean over a period, 1/n."""
    if n < 1 or ts <= 0:
        raise ValueError("n must be >= 1 and ts > 0")
    fg = np.asarray(fg, dtype=float)
    sg = np.asarray(sg, dtype=float)
    f_lo, f_hi = fg[0], fg[-1]
    f_split = min(split / ts, f_hi)
    var = 0.0
    if f_split > f_lo:
        step = 1.0 / (n * ts) / 32.0
        lin = np.arange(f_lo, f_split, step)
        log = np.geomspace(f_lo, f_split, 4000)
        f = np.unique(np.concatenate([lin, log, [f_split]]))
        var += float(np.trapezoid(_psd(f, fg, sg) * h2(f, n, ts), f))
    if f_hi > f_split:
        f = np.geomspace(max(f_split, f_lo), f_hi, 20000)
        var += float(np.trapezoid(_psd(f, fg, sg), f)) / n
    return var


def conversion_sigma_c(spec_a, spec_u, spec_b, vbe: float, vbe_8i: float, alpha: float, n: int,
                       ts: float, readout) -> dict:
    """rms temperature noise (degC) of one conversion of n cycles from the three spectra (each a
    (frequency, density) pair), the operating point's VBE at I and at 8I, and the readout."""
    dvbe = vbe_8i - vbe
    if not (0.2 < vbe < 1.2) or not (0.0 < dvbe < 0.5 * vbe):
        raise ValueError(f"operating point out of range: VBE {vbe}, dVBE {dvbe}")
    mu = alpha * dvbe / (vbe + alpha * dvbe)
    n0 = max(1, round((1.0 - mu) * n))
    n1 = max(1, round(mu * n))
    fa, sa = spec_a
    fb, sb = spec_b
    fu, su = spec_u
    if not (np.array_equal(fa, fb) and np.array_equal(fa, fu)):
        raise ValueError("the three spectra must share one frequency grid")
    s0 = np.sqrt(sa ** 2 + sb ** 2)
    var0 = averaged_variance(fa, s0, n0, ts / (1.0 - mu))
    var1 = averaged_variance(fu, su, n1, ts / mu)
    sigma_mu = mu * (1.0 - mu) * math.sqrt(var0 / dvbe ** 2 + var1 / vbe ** 2)
    slope = abs(readout.a + 2.0 * readout.c * (mu - readout.mu0))
    return {"mu": mu, "sigma_mu": sigma_mu, "sigma_c": slope * sigma_mu,
            "rms0_uv": math.sqrt(var0) * 1e6, "rms1_uv": math.sqrt(var1) * 1e6}
