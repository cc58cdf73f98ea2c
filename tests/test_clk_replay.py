"""The model's clock replay against tupix_clk on transistors, every cycle kind in both halves.

One transient of tupix_clk on its lines' loads (tupix/model.py's clock run) at tt, 1.20 V, 27 degC
over SCHEDULE: reset, alpha*Cu (A) and Cu (U) in the first half, the mirror cycle, A and U in the
second half, and the reset after it (HALF cleared). Every output line's level is read inside phi1,
inside phi2 and in both gaps of each cycle (the gap after CLK rises taken after the controls have
moved) and set against the replay's logic, model.outputs(), over model.events(); the replay's
sources built from the same run must give the same levels. A patched outputs() with one gate
equation changed must fail both.
"""

import numpy as np
import pytest

from tupix import corners, model
from tupix.conv import CELLS
from tupix.raw import read_raw, vector

SCHEDULE = "RRAAUUMUUAAR"
VDD = 1.2


@pytest.fixture(scope="module")
def clock_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("clk_replay")
    corners.spiceinit(run)
    (run / "header.spice").write_text(corners.header("tt", VDD, 27.0))
    (run / "cells.spice").write_text("\n".join((model.ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS))
    deck = model.clk_deck(VDD, str(run / "header.spice"), str(run / "cells.spice"), temps=(27.0,),
                          schedule=SCHEDULE)
    (run / "clk.sp").write_text(deck)
    model.ngspice(run, "clk.sp")
    return read_raw(run / "clk0.raw")[0]


def _after(t, v, t0, direction, vdd=VDD):
    """The first crossing of VDD/2 in this direction after t0."""
    for tc, d in model.crossings(t, v, vdd / 2):
        if tc > t0 and d == direction:
            return tc
    raise AssertionError(f"no {direction} crossing after {t0 * 1e6:.4f} us")


def sample_points(plot):
    """(time, CLK edge, cause after which the logic's state holds, where) for every cycle: the gap
    after CLK rises (after the last line edge before T1 rises), phi1, the gap after CLK falls (after
    the last line edge before the early phi2 rises), phi2. The gaps are located on the run's own
    lines: the late phi2 (P2) falling to T1 rising, the late phi1 (B1) falling to the early phi2
    (the block's P2EB) rising."""
    t = vector(plot, "time")
    lines = {n: vector(plot, f"v({n})") for n in model.PHASE_NETS}
    every = sorted(tc for v in lines.values() for tc, _ in model.crossings(t, v, VDD / 2))
    pts = []
    for te, edge, _ in model.clk_edges(SCHEDULE):
        if edge == "rise":
            a, b = _after(t, lines["P2"], te, "-"), _after(t, lines["T1"], te, "+")
            last = max(tc for tc in every if a <= tc < b)
            pts += [(0.5 * (last + b), te, "ctl", "gap after CLK rises"), (te + 0.25e-6, te, "bse", "phi1")]
        else:
            a, b = _after(t, lines["B1"], te, "-"), _after(t, vector(plot, "v(xclk.p2eb)"), te, "-")
            last = max(tc for tc in every if a <= tc < b)
            pts += [(0.5 * (last + b), te, "p1-", "gap after CLK falls"), (te + 0.25e-6, te, "p2+", "phi2")]
    return pts


def mismatches(plot):
    """Every line level of the transistor run that differs from model.outputs() at the sample points,
    or that sits between the levels."""
    t = vector(plot, "time")
    state = {(te, cause): st for te, cause, st in model.events(model.clk_edges(SCHEDULE), model.CLK_START)}
    bad = []
    for tp, te, cause, where in sample_points(plot):
        want = model.outputs(**state[(te, cause)])
        for n in model.PHASE_NETS:
            v = float(np.interp(tp, t, vector(plot, f"v({n})")))
            if abs(v - VDD / 2) < 0.4 * VDD or (v > VDD / 2) != want[n]:
                bad.append((round(tp * 1e6, 4), where, n, want[n], round(v, 3)))
    return bad


def test_schedule_holds_every_kind_in_both_halves():
    kinds = {(kd, h) for _, edge, k in model.clk_edges(SCHEDULE) if edge == "rise" for kd, h in [k]}
    assert {("R", 0), ("A", 0), ("U", 0), ("M", 1), ("A", 1), ("U", 1)} <= kinds
    # the clock run of model_precise holds them too
    kinds = {(kd, h) for _, edge, k in model.clk_edges() if edge == "rise" for kd, h in [k]}
    assert {("R", 0), ("A", 0), ("U", 0), ("M", 1), ("A", 1), ("U", 1)} <= kinds


def test_every_line_follows_the_replays_logic(clock_run):
    pts = sample_points(clock_run)
    assert len(pts) == 4 * len(SCHEDULE)
    assert mismatches(clock_run) == []


def test_replay_sources_give_the_transistor_levels(clock_run):
    edges = model.clk_edges(SCHEDULE)
    timing = model.clock_timing(clock_run, VDD, edges)
    src = model.pwl_sources(VDD, edges, timing, start=model.CLK_START)
    t = vector(clock_run, "time")
    for tp, _, _, where in sample_points(clock_run):
        for n in model.PHASE_NETS:
            f = [float(x) for x in src[n].split()]
            replay = np.interp(tp, f[0::2], f[1::2]) > VDD / 2
            assert replay == (np.interp(tp, t, vector(clock_run, f"v({n})")) > VDD / 2), (n, where, tp)


def _patched(name, rule):
    real = model.outputs

    def outputs(p1e, p1, p2e, p2, r, m, h, bse):
        o = real(p1e, p1, p2e, p2, r, m, h, bse)
        o[name] = bool(rule(p1e=p1e, p1=p1, p2e=p2e, p2=p2, r=r, m=m, h=h, bse=bse))
        if name + "B" in o:
            o[name + "B"] = not o[name]
        return o
    return outputs


# one gate equation changed each: RO on R instead of !R; BR1 on M instead of !M; TA2's enable without
# !M; TM2 on !M; SWAP on !HALF
WRONG = {
    "RO": lambda p2, r, **_: p2 or r,
    "BR1": lambda p1, m, **_: p1 or m,
    "TA2": lambda p2e, bse, r, **_: p2e and not bse and not r,
    "TM2": lambda p2e, m, **_: p2e and not m,
    "SWAP": lambda h, **_: not h,
}


@pytest.mark.parametrize("name", sorted(WRONG))
def test_a_changed_gate_fails(clock_run, monkeypatch, name):
    monkeypatch.setattr(model, "outputs", _patched(name, WRONG[name]))
    bad = mismatches(clock_run)
    assert bad and {b[2] for b in bad} <= {name, name + "B"}
    # and the model's own run stops: the line's edges are not the logic's
    with pytest.raises(RuntimeError):
        model.clock_timing(clock_run, VDD, model.clk_edges(SCHEDULE))
