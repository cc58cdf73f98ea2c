"""Tests of the model bench's own parts: the phase logic, the step fit, the model's conversions, the trim."""

import numpy as np
import pytest

from tupix import model
from tupix.conv import mu_of
from tupix.readout import load_inc
from test_conv import _first_order_count


def test_phase_logic_follows_the_clock_blocks_gates():
    # a reset cycle's early phi1: SUM to VSS and Cint's plate to VREF1 (RS), the OTA's output off (RO)
    o = model.outputs(p1e=1, p1=1, p2e=0, p2=0, r=1, m=0, h=0, bse=0)
    assert o["RS"] and not o["RSB"] and not o["RO"] and o["ROB"] and o["T1"] and o["B1"] and not o["B1B"]
    # in a reset cycle neither capacitor transfers: their phi2 switches stay open
    o = model.outputs(p1e=0, p1=0, p2e=1, p2=1, r=1, m=0, h=0, bse=1)
    assert not o["TA2"] and not o["TU2"] and not o["BA2"] and not o["BU2"] and o["RO"] and not o["RS"]
    # a U cycle (BSE = 1) moves Cu in phi2; alpha*Cu floats (phi1 lines shared, off in phi2)
    o = model.outputs(p1e=0, p1=0, p2e=1, p2=1, r=0, m=0, h=0, bse=1)
    assert o["TU2"] and o["BU2"] and not o["BU2B"] and not o["TA2"] and not o["BA2"] and o["BA2B"]
    assert not o["T1"] and not o["B1"] and o["P2"] and not o["CKC"]
    # an A cycle (BSE = 0) moves alpha*Cu
    o = model.outputs(p1e=0, p1=0, p2e=1, p2=1, r=0, m=0, h=1, bse=0)
    assert o["TA2"] and o["BA2"] and not o["TU2"] and not o["BU2"] and o["SWAP"]
    # the mirror cycle: Cm's top plate to VINT in phi1, Cm and Cr to SUM in phi2
    o = model.outputs(p1e=1, p1=1, p2e=0, p2=0, r=0, m=1, h=1, bse=0)
    assert o["TMV"] and not o["TMVB"] and not o["TM0"] and o["BR1"] and o["SWAP"] and not o["SWAPB"]
    o = model.outputs(p1e=0, p1=0, p2e=1, p2=1, r=0, m=1, h=1, bse=0)
    assert o["TM2"] and o["BR2"] and not o["BR1"] and o["BR1B"] and not o["TA2"] and not o["TU2"]
    # the gap: the early and the late phases low, the controls settled
    o = model.outputs(p1e=0, p1=0, p2e=0, p2=0, r=0, m=1, h=1, bse=0)
    assert not any(o[n] for n in ("T1", "B1", "TA2", "BA2", "TU2", "BU2", "TM2", "BR2", "TMV", "BR1", "P2"))
    assert o["CKC"] and o["B1B"] and o["RO"]


# delays a cause's lines take after their CLK edge (s), for the sources' shape only
_DELAY = {"p2e-": 1.5e-9, "p2-": 3.3e-9, "ctl": 5.5e-9, "p1e+": 11.7e-9, "p1+": 13.6e-9, "bse": 40e-9,
          "p1e-": 1.6e-9, "p1-": 3.5e-9, "p2e+": 13.9e-9, "p2+": 16.1e-9}


def _timing(sched):
    keys = {(n, d, c) for n, lst in model.line_edges(model.events(model.model_edges(sched))).items()
            for _, c, d in lst}
    return {"delay": {k: _DELAY[k[2]] for k in keys},
            "edge": {(n, d): 0.2e-9 for n in model.PHASE_NETS for d in "+-"},
            "r": {(n, d): 10e3 for n in model.PHASE_NETS for d in "+-"}}


def test_phase_sources_are_ordered_in_time_for_every_schedule():
    for temp, sched in model.SCHEDULES.items():
        assert sched[0] == "R" and sched.count("M") == 1
        src = model.pwl_sources(1.2, model.model_edges(sched), _timing(sched))
        assert set(src) == set(model.PHASE_NETS)
        for net, text in src.items():
            t = np.array([float(x) for x in text.split()[0::2]])
            assert t[0] == 0.0 and np.all(np.diff(t) > 0), (temp, net)
        # TR (the late phi2) ends once in each reset cycle of the comparator's window and in each
        # scheduled cycle: the comparator holds and decides every cycle
        tr = [float(x) for x in src["P2"].split()[1::2]]
        falls = sum(1 for a, b in zip(tr, tr[1:]) if a > 0 and b == 0)
        assert falls == model.N_DECISIONS + len(sched)
        # the comparator's window lies between cycle 0 and cycle 1
        edges = model.model_edges(sched)
        assert [e for e in edges if e[1] == "rise"][model.N_DECISIONS][0] == model.t_cycle(1)


def _keys(edges, start=model.MODEL_START):
    return {(n, d, c) for n, lst in model.line_edges(model.events(edges, start)).items() for _, c, d in lst}


def test_the_clock_run_holds_every_edge_that_the_transients_replay():
    have = _keys(model.clk_edges(), model.CLK_START)
    for temp, sched in model.SCHEDULES.items():
        for window in (True, False):
            assert _keys(model.model_edges(sched, window=window)) <= have, temp
    # and both directions of every line (the drivers' two resistances)
    assert {(n, d) for n, d, _ in have} == {(n, d) for n in model.PHASE_NETS for d in "+-"}


def test_the_push_changes_in_the_gap_before_phi1():
    sched = model.SCHEDULES[27.0]
    timing = _timing(sched)
    src = [float(x) for x in model.push_source(sched, timing).split()]
    t, lv = src[0::2], src[1::2]
    assert t == sorted(t) and set(lv) <= {0.0, 1.0}
    # each change starts after the late phi2's lines have moved and ends before the early phi1
    for k, p in enumerate(model.pushed(sched), start=1):
        assert np.interp(model.t_cycle(k) + 0.3e-6, t, lv) == float(p)
    for ta, tb in zip(t[1::2], t[2::2]):
        dt = (ta - model.T1) % 1e-6
        assert _DELAY["p2-"] < dt and dt + (tb - ta) < _DELAY["p1e+"]
    with pytest.raises(RuntimeError):
        model.push_source(sched, dict(timing, delay={**timing["delay"], ("T1", "+", "p1e+"): 3.5e-9}))


def test_phase_sources_refuse_an_edge_the_clock_run_lacks():
    sched = model.SCHEDULES[27.0]
    timing = _timing(sched)
    del timing["delay"][("TM2", "+", "p2e+")]
    with pytest.raises(RuntimeError):
        model.pwl_sources(1.2, model.model_edges(sched), timing)


# one transient's parameters, the halves apart by a few % in gain (design review D4), and what the
# packets sample with and without the push (VBE_h, dVBE_h)
_P = {"g_u_h0": 0.1214, "q1_h0": -2.3e-4, "g_a_h0": 1.2310, "q0_h0": -0.9e-4,
      "g_u_h1": 0.1253, "q1_h1": -0.7e-4, "g_a_h1": 1.2420, "q0_h1": -1.8e-4, "lam_a": 6.0e-4}
_FV = {(0, False): (0.6294, 0.0551), (0, True): (0.6474, 0.0401),
       (1, False): (0.6301, 0.0549), (1, True): (0.6481, 0.0399)}


def _cycle_ends(sched, p, fv, u_rst=-1.3e-3, u_m=-4.6e-3):
    """VINT - VREF1 at the end of cycles 1..n as the model's equations give it: the reset level after
    R, the mirror about u_m in M, and the leak of a U cycle lambda(A) * g_u/g_a."""
    ratio = (p["g_u_h0"] + p["g_u_h1"]) / (p["g_a_h0"] + p["g_a_h1"])
    u, x, half = {}, 0.0, 0
    for k, kind in enumerate(sched, start=1):
        if kind == "R":
            x = u_rst
        elif kind == "M":
            half, x = 1, 2 * u_m - x
        else:
            lam = p["lam_a"] * (ratio if kind.upper() == "U" else 1.0)
            x = x + model.step_of(p, half, kind, fv) - lam * x
        u[k] = x
    return u


def _plot(u, vref=0.52):
    """A transient's VINT and VREF1 holding u[k] + VREF1 over the end of each cycle k."""
    t, v = [0.0], [vref]
    for k in sorted(u):
        t += [model.t_cycle(k) + 0.6e-6, model.t_cycle(k + 1)]
        v += [vref + u[k], vref + u[k]]
    t, v = np.array(t), np.array(v)
    return {"plotname": "synthetic", "vectors": {"time": t, "v(vint)": v, "v(vref1)": np.full_like(v, vref)}}


@pytest.mark.parametrize("temp", sorted(model.SCHEDULES))
def test_fit_recovers_each_halfs_gains_offsets_and_leak(temp):
    sched = model.SCHEDULES[temp]
    assert sched[0] == "R" and sched.count("M") == 1
    # each half holds a Cu and an alpha*Cu cycle with and without the push after the cycle that
    # follows R or M, and one of them one or two more: nine or ten steps for nine parameters; every
    # step of one kind in a half follows a cycle of one kind (at 27 and 125 degC)
    k_m = sched.index("M")
    used = (sched[1:k_m], sched[k_m + 1:])
    for half in used:
        assert set(half[1:]) == set("UuAa")
    assert sum(len(h) - 1 for h in used) in (9, 10)
    if temp != -40.0:
        for half in used:
            before = {}
            for prev, kind in zip(half, half[1:]):
                assert before.setdefault(kind.upper(), prev.upper()) == prev.upper(), (temp, half)
    st = model.steps(_plot(_cycle_ends(sched, _P, _FV)), sched, _FV)
    assert st["resid"] < 1e-9
    for k, v in _P.items():
        assert st["p"][k] == pytest.approx(v, rel=1e-6, abs=1e-10), k
    assert st["u_rst"] == pytest.approx(-1.3e-3, abs=1e-9)
    assert st["u_m"] == pytest.approx(-4.6e-3, abs=1e-9)
    assert st["resid"] < 1e-9


def test_settling_reads_vints_move_at_the_end_of_phi2():
    # VINT still rising by 0.2 uV a ns at the end of cycle 5's phi2 (20 uV over the last 100 ns);
    # every other cycle flat
    sched = model.SCHEDULES[27.0]
    flat = _plot(_cycle_ends(sched, _P, _FV))
    assert model.settling(flat, sched) < 1e-12
    t0, v0 = flat["vectors"]["time"], flat["vectors"]["v(vint)"]
    te = model.t_cycle(6) - 5e-9
    t = np.sort(np.concatenate([t0, [te - 300e-9, te + 1e-9]]))
    v = np.interp(t, t0, v0) + np.where((t > te - 300e-9) & (t <= te + 1e-9), 200.0 * (t - te + 300e-9), 0.0)
    plot = {"plotname": "synthetic", "vectors": {"time": t, "v(vint)": v, "v(vref1)": np.full_like(v, 0.52)}}
    assert model.settling(plot, sched) == pytest.approx(20e-6, rel=1e-6)


def test_fit_without_the_push_is_refused():
    # no lower-case cycle: the gains and the offset steps cannot part
    sched = list("RAUAAUMAUAAUA")
    with pytest.raises(RuntimeError):
        model.steps(_plot(_cycle_ends(sched, _P, _FV)), sched, _FV)


def test_fit_takes_each_half_its_own_gain():
    # the first half's Cu packets 3 % short: only g_u_h0 and the ratio that it sets move
    p = dict(_P, g_u_h0=_P["g_u_h1"] * 0.97)
    sched = model.SCHEDULES[125.0]
    st = model.steps(_plot(_cycle_ends(sched, p, _FV)), sched, _FV)
    assert st["p"]["g_u_h0"] / st["p"]["g_u_h1"] == pytest.approx(0.97, rel=1e-6)
    assert st["p"]["g_a_h0"] == pytest.approx(_P["g_a_h0"], rel=1e-6)


def _par(per_v):
    """Parameters at 1.08 and 1.32 V: each transient's values from per_v(supply, temperature)."""
    per = {(v, t): per_v(v, t) for v in (1.08, 1.32) for t in model.T_PARAM}
    return {"supplies": (1.08, 1.32), "per": per, "v_os": {1.08: -0.4e-3, 1.32: -0.6e-3}}


def _values(v, t):
    d = {n: 0.0 for n in model.PER_T}
    d.update(g_u_h0=0.125 - 0.002 * (v - 1.08) - 1e-6 * (t - 27) ** 2, g_u_h1=0.125,
             g_a_h0=1.25, g_a_h1=1.26 + 0.01 * (v - 1.08), q1_h0=1e-4 * v, lam0=5e-4 + 1e-3 * (1.32 - v),
             vth=0.5, v_rst=0.499, v_m=0.497)
    return d


def test_parameters_between_the_supplies_lie_on_a_straight_line():
    par = _par(_values)
    assert model.param_at(par, "g_u_h0", 1.08, 125.0) == pytest.approx(0.125 - 1e-6 * 98 ** 2)
    assert model.param_at(par, "g_u_h0", 1.2, 27.0) == pytest.approx(0.125 - 0.002 * 0.12)
    assert model.param_at(par, "lam0", 1.2, 27.0) == pytest.approx(5e-4 + 1e-3 * 0.12)
    assert model.over_supply(par["v_os"], 1.2) == pytest.approx(-0.5e-3)
    assert model.param_at(par, "q1_h0", 1.32, -40.0) == pytest.approx(1.32e-4)
    with pytest.raises(RuntimeError):
        model.param_at(par, "g_u_h0", 1.0, 27.0)
    one = {"supplies": (1.08,), "per": {k: x for k, x in par["per"].items() if k[0] == 1.08}, "v_os": {1.08: 0.0}}
    with pytest.raises(RuntimeError):
        model.param_at(one, "g_u_h0", 1.2, 27.0)


def test_model_inputs_carry_each_halfs_gains_in_port_order():
    par = _par(_values)
    fe = {}
    for v in model.VDDS:
        for h in (0, 1):
            t = np.array([-40.0, 125.0])
            fe[(v, h)] = (t, np.array([0.70, 0.45]) + 0.01 * h, np.array([0.74, 0.52]) + 0.01 * (1 - h))
    x = model.inputs_at(fe, par, 1.32, 125.0)
    assert len(x) == 18
    assert x[:4] == pytest.approx([0.45, 0.52, 0.53 - 0.45, 0.46 - 0.52])
    g_u0, g_a1 = 0.125 - 0.002 * 0.24 - 1e-6 * 98 ** 2, 1.26 + 0.01 * 0.24
    assert x[4:8] == pytest.approx([g_u0, 1.25 / g_u0, 0.125, g_a1 / 0.125])
    drift = model.drift_lines(par, 1.08)
    assert drift["gu_drift_pct_h0_125_v108"] == pytest.approx((-1e-6 * 98 ** 2 / 0.125) * 100)
    assert drift["gu_drift_pct_h1_125_v108"] == pytest.approx(0.0)
    assert drift["alpha_drift_pct_h0_m40_v108"] == pytest.approx((0.125 / (0.125 - 1e-6 * 67 ** 2) - 1) * 100)
    assert drift["gu_halves_pct_27_v108"] == pytest.approx(0.0)


def test_trim_sets_the_trim_point_to_27_degc():
    r = load_inc()
    keys = [(1, 1.2, 27.0), (1, 1.2, 125.0), (0, 1.2, 27.0)]
    codes = [956, 1180, 960]
    read, err = model.errors(keys, codes, r)
    assert err[("precise", 1.2, 27.0)] == pytest.approx(0.0, abs=1e-9)
    t125 = float(r.temperature(mu_of(1180, "precise"))) - (read[("precise", 1.2, 27.0)] - 27.0)
    assert err[("precise", 1.2, 125.0)] == pytest.approx(t125 - 125.0)
    assert err[("fast", 1.2, 27.0)] == pytest.approx(read[("fast", 1.2, 27.0)] - 27.0)


def _ideal_row(i, precise, vbe, dv, q=0.0, vbe1=None, alpha0=10.0, alpha1=10.0):
    vbe1 = vbe if vbe1 is None else vbe1
    vals = [vbe, vbe1, dv, dv, 0.125, alpha0, 0.125, alpha1, q, q, q, q, 0.0, 0.0, 0.5, 0.0, 0.5, 0.5]
    return f"{i} {precise} " + " ".join(f"{x:.9e}" for x in vals)


def test_model_bench_converts_as_an_ideal_first_order_loop(tmp_path):
    rows = [_ideal_row(0, 1, 0.62, 0.055), _ideal_row(1, 0, 0.62, 0.055), _ideal_row(2, 1, 0.47, 0.072)]
    codes = model.run_model(tmp_path, rows)
    for (vbe, dv, n, step), code in zip([(0.62, 0.055, 2048, 1), (0.62, 0.055, 256, 8),
                                         (0.47, 0.072, 2048, 1)], codes):
        mu = 10 * dv / (vbe + 10 * dv)
        # ideal values: the mirrored boundary makes one conversion of N cycles, started at the
        # threshold; the comparator's "v < threshold" is the ideal loop's
        assert code // step == pytest.approx(_first_order_count(mu, n), abs=1)


def test_model_bench_takes_each_halfs_alpha(tmp_path):
    # the halves sample different VBE and have different alpha_eff: N1 follows each half's own mu;
    # the same alphas given to the other halves read 3.7 counts off
    vbe0, vbe1, dv, a0, a1 = 0.70, 0.45, 0.06, 8.0, 14.0
    rows = [_ideal_row(0, 1, vbe0, dv, vbe1=vbe1, alpha0=a0, alpha1=a1),
            _ideal_row(1, 1, vbe0, dv, vbe1=vbe1, alpha0=a1, alpha1=a0)]
    codes = model.run_model(tmp_path, rows)
    mu = lambda vbe, a: a * dv / (vbe + a * dv)
    assert codes[0] == pytest.approx(1024 * (mu(vbe0, a0) + mu(vbe1, a1)), abs=1.5)
    assert codes[1] == pytest.approx(1024 * (mu(vbe0, a1) + mu(vbe1, a0)), abs=1.5)
    assert codes[1] - codes[0] >= 2


def test_model_bench_refuses_a_garbled_table(tmp_path):
    rows = [_ideal_row(0, 1, 0.62, 0.055), "1 0 0.62 0.62 oops"]
    with pytest.raises(RuntimeError):
        model.run_model(tmp_path, rows)


def _sweeps(monkeypatch, kink=0.0):
    """front_end on synthetic sweeps, each from 125 down to -40 degC as the deck runs them, VBE
    straight lines with -0.9 uV/K^2 of curvature; kink moves one point of the pushed sweep at 1.32 V,
    SWAP high, at -40 degC."""
    t = np.arange(125.0, -40.1, -5.0)

    def fake(path):
        name = path.name
        a = 0.63 - 1.6e-3 * (t - 27) - 0.9e-6 * (t - 27) ** 2
        b = a + 0.055 * (t + 273.15) / 300.15
        if name == "dcp_v132_1.raw":
            a = np.where(t == -40.0, a - kink, a)
        return [{"plotname": "dc", "vectors": {"temp-sweep": t, "v(vbea)": a, "v(vbeb)": b}}]
    monkeypatch.setattr(model, "read_raw", fake)


def test_front_end_reads_the_downward_sweeps_in_order(monkeypatch, tmp_path):
    _sweeps(monkeypatch)
    fe = model.front_end(tmp_path)
    temp, a, _ = fe[(1.32, 1, 1)]
    assert temp[0] == -40.0 and temp[-1] == 125.0
    assert model.fe_at(fe, 1.08, 0, -40.0)[0] == pytest.approx(0.63 + 1.6e-3 * 67 - 0.9e-6 * 67 ** 2)


def test_front_end_refuses_a_point_off_the_curve(monkeypatch, tmp_path):
    # a sweep whose -40 degC point found another operating point (6.7 mV off, as one mismatch draw did)
    _sweeps(monkeypatch, kink=6.7e-3)
    with pytest.raises(RuntimeError, match="dcp_v132_1"):
        model.front_end(tmp_path)
    _sweeps(monkeypatch, kink=0.2e-3)
    model.front_end(tmp_path)
