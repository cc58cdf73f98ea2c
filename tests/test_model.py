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
        assert len(sched) == model.N_SCHED and sched[0] == "R" and sched.count("M") == 1
        src = model.pwl_sources(1.2, model.model_edges(sched), _timing(sched))
        assert set(src) == set(model.PHASE_NETS)
        for net, text in src.items():
            t = np.array([float(x) for x in text.split()[0::2]])
            assert t[0] == 0.0 and np.all(np.diff(t) > 0), (temp, net)
        # TR (the late phi2) ends once in each reset cycle of the comparator's window and in each
        # scheduled cycle: the comparator holds and decides every cycle
        tr = [float(x) for x in src["P2"].split()[1::2]]
        falls = sum(1 for a, b in zip(tr, tr[1:]) if a > 0 and b == 0)
        assert falls == model.N_DECISIONS + model.N_SCHED
        # the comparator's window lies between cycle 0 and cycle 1
        edges = model.model_edges(sched)
        assert [e for e in edges if e[1] == "rise"][model.N_DECISIONS][0] == model.t_cycle(1)


def test_phase_sources_refuse_an_edge_the_clock_run_lacks():
    sched = model.SCHEDULES[27.0]
    timing = _timing(sched)
    del timing["delay"][("TM2", "+", "p2e+")]
    with pytest.raises(RuntimeError):
        model.pwl_sources(1.2, model.model_edges(sched), timing)


def test_fit_recovers_steps_and_leak():
    sched = model.SCHEDULES[27.0]
    c = {(0, "A"): -0.0689, (0, "U"): 0.0785, (1, "A"): 0.0687, (1, "U"): -0.0787}
    lam_a, ratio = 5e-4, 0.1
    u, half, x = {1: 0.0006}, 0, 0.0006
    for k in range(2, len(sched) + 1):
        kind = sched[k - 1]
        if kind == "M":
            half = 1
            x = -x - 0.016
        else:
            lam = lam_a * (1.0 if kind == "A" else ratio)
            x = x + c[(half, kind)] - lam * x
        u[k] = x
    rows = model.used_steps(u, len(sched), sched)
    assert len(rows) == 8                              # ten cycles, less the two after R and M
    got, lam = model.fit_steps(rows, ratio)
    assert lam == pytest.approx(lam_a, rel=1e-6)
    for k, v in c.items():
        assert got[k] == pytest.approx(v, abs=1e-9)


def test_trim_sets_the_trim_point_to_27_degc():
    r = load_inc()
    keys = [(1, 1.2, 27.0), (1, 1.2, 125.0), (0, 1.2, 27.0)]
    codes = [956, 1180, 960]
    read, err = model.errors(keys, codes, r)
    assert err[("precise", 1.2, 27.0)] == pytest.approx(0.0, abs=1e-9)
    t125 = float(r.temperature(mu_of(1180, "precise"))) - (read[("precise", 1.2, 27.0)] - 27.0)
    assert err[("precise", 1.2, 125.0)] == pytest.approx(t125 - 125.0)
    assert err[("fast", 1.2, 27.0)] == pytest.approx(read[("fast", 1.2, 27.0)] - 27.0)


def _ideal_row(i, precise, vbe, dv, q=0.0):
    vals = [vbe, vbe, dv, dv, 10.0, 0.125, q, q, q, q, 0.0, 0.0, 0.5, 0.0, 0.5, 0.5]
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


def test_model_bench_refuses_a_garbled_table(tmp_path):
    rows = [_ideal_row(0, 1, 0.62, 0.055), "1 0 0.62 0.62 oops"]
    with pytest.raises(RuntimeError):
        model.run_model(tmp_path, rows)
