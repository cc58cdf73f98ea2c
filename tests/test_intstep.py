"""Tests of int_step's own measurements: the held phi2's settling figure and the forced schedule."""
import numpy as np
import pytest

from tupix.intstep import FIT_WIN, N_CYC, N_HELD, held_settle, schedule


def _held(t_n, amp, tau, slope):
    """VINT over a held phi2: a line plus an exponential that started 0.1 us before t_n."""
    t = np.arange(t_n - 0.3e-6, t_n + 0.5e-6, 1e-9)
    t0 = t_n - 0.1e-6
    v = 0.3 + slope * (t - t_n) + np.where(t >= t0, amp * np.exp(-(t - t0) / tau), amp)
    return t, v


@pytest.mark.parametrize("amp", [1e-3, -1e-3])
@pytest.mark.parametrize("slope", [500.0, -900.0])
def test_held_settle_known_answer(amp, slope):
    t_n = 15e-6
    t, v = _held(t_n, amp, 25e-9, slope)
    settle, drift = held_settle(t, v, t_n)
    # the exponential's part at t_n, 1 mV * exp(-4) = 18.3 uV; the line's slope times 0.5 us
    assert settle == pytest.approx(1e-3 * np.exp(-4), rel=0.05)
    assert drift == pytest.approx(abs(slope) * 0.5e-6, rel=0.01)


def test_held_settle_settled_is_small():
    t_n = 15e-6
    t, v = _held(t_n, 1e-3, 5e-9, 800.0)
    settle, _ = held_settle(t, v, t_n)
    assert settle < 1e-7


def test_held_settle_too_few_points_fails():
    t_n = 15e-6
    t = np.array([t_n - 1e-7, t_n, t_n + FIT_WIN[0] + 1e-9, t_n + FIT_WIN[1], t_n + 5e-7])
    with pytest.raises(RuntimeError):
        held_settle(t, np.zeros_like(t), t_n)


@pytest.mark.parametrize("half", [0, 1])
@pytest.mark.parametrize("vbe, dvbe", [(0.71, 0.0425), (0.60, 0.0547), (0.45, 0.0726)])
def test_schedule_keeps_vint_near_vref1(half, vbe, dvbe):
    # the VBE side at I: VBEA in the first half, VBEB in the second
    va, vb = (vbe, vbe + dvbe) if half == 0 else (vbe + dvbe, vbe)
    sched = schedule(half, va, vb)
    assert len(sched) == N_CYC + N_HELD and sched[N_CYC:] == [0, 1][:N_HELD]
    s = 1 if half == 0 else -1
    step = {0: -1.25 * (vb - va), 1: s * 0.125 * vbe}
    v, worst = 0.0, 0.0
    for bse in sched[:N_CYC]:
        v += step[bse]
        worst = max(worst, abs(v))
    # a first-order loop stays within one step of its threshold
    assert worst <= max(abs(x) for x in step.values()) + 1e-12
    used = sched[2:N_CYC]
    assert used.count(0) >= 2 and used.count(1) >= 2
    # the share of Cu cycles follows the balance of the two steps
    share = sched[:N_CYC].count(1) / N_CYC
    assert share == pytest.approx(abs(step[0]) / (abs(step[0]) + abs(step[1])), abs=0.12)
