"""model_precise: the real-number model with its parameters from block runs of the same corner and sample.

One ngspice run per corner and sample (one mismatch draw) simulates the front end and the integrator
that the model needs, then the model (model/tupix_model.sv, clocked by the real rtl/tupix_ctrl.sv in
Icarus) converts at every temperature and supply, and the readout gives the error after one offset
trim (precise range) and without trim (fast range).

The run's circuit is tupix_bias, tupix_core (the signed-off netlist: the extracted core in CI),
tupix_sc, tupix_ota and tupix_cmp wired as in tupix_afe with its estimated wire loads, the switch
phases from ideal sources that follow tupix_clk's logic and timing (below), and two current sources
that can push 1 uA into VBEA and VBEB. In it:

  front end   .dc over temperature, -40..125 degC in 5 degC steps, at 1.08, 1.20 and 1.32 V, for
              both HBT states (SWAP low and high): VBE_h and dVBE_h of each half; .op at 27 degC and
              the corner's supply with the 1 uA pushed in.
  integrator  a transient at -40, 27 and 125 degC of twelve cycles: reset, five cycles of the
              first half, the mirror cycle, five of the second (SCHEDULES: U is a Cu cycle, BSE =
              1, and A an alpha*Cu cycle, BSE = 0, in an order that keeps VINT within about 130 mV
              of VREF1 at that temperature, 145 mV at most); and one at 27 degC with the 1 uA pushed in, to the
              end of the first half (six cycles): 42 cycles in all. VINT at the end of each cycle
              gives the steps. The cycle after a reset or mirror cycle carries their switches'
              residue (0.7 and 3.3 mV in a U step at tt) and is left out of the fit; per run a
              least-squares fit of
                  step = c(h, bse) - lambda(bse) * (v - VREF1),   lambda(1) = lambda(0) * g_u / g_a
              (v: VINT before the step; the leak follows the capacitance that moves) gives the
              constant step of each half and kind and the leakage, and then the reset level and the
              mirror level that the following cycles see, residue included. The 1 uA moves VBE and
              dVBE by known amounts (the .op), so the change of c gives Cu/Cint (g_u) and
              alpha_eff*Cu/Cint (g_a); at each temperature the offset steps are then
                  q0_h = c(h, 0) + s_h * g_a * dVBE_h     q1_h = c(h, 1) - s_h * g_u * VBE_h
              (s_h = +1, -1), and q, lambda, VREF1, the reset and mirror levels are interpolated
              over temperature through the three points (design review C2).
  comparator  in the 27 degC transient, from 1.0 to 3.4 us, with the integrator held in its reset's
              phi2: twelve decisions, 200 ns apart, with INN at VREF1 - 6 mV rising 1 mV a decision
              (INN is VINT outside this window): v_os = the mean of INN - VREF1 at the decision that
              turns BS low and at the one before it (design review C3). The StrongARM latch resets
              every cycle, so one ramp direction is taken.

The model converts every temperature from -40 to 125 degC in 5 degC steps and 27 degC, at the
three supplies, in both ranges. Printed: err_c (precise range, largest |T - temperature| after one
offset trim at 27 degC and 1.20 V), fast_err_c (fast range, no trim, the same largest error),
the parameters at 27 degC, `cycles` (integrator cycles simulated on transistors) and cpu_s (the
CPU seconds of ngspice and Icarus).

The phases' timing (tupix_clk at the typical corner; clk_gap holds its rows at every corner):
CLK rises at the cycle's start t; the early phi2 falls at t + 0.5 ns, the late one at t + 2 ns; RST,
MIR and HALF change at t + 4 ns; both phi1 rise at t + 9 ns (a 7 ns gap), CK at t + 10.8 ns; BSE
changes at t + 35 ns (the comparator's decision, during phi1, where no switch sees it); CLK falls at
t + 500 ns: the early phi1 falls at t + 500.5 ns, the late one and CK at t + 502 ns; both phi2 rise
at t + 509 ns. Edges 0.1 ns (the clock block's drivers give 0.07-0.1 ns). The step charges depend
on the edges and their order, not on the gap's length; model_agreement (conv_fast with the real
clock block) checks the idealisation.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners
from .conv import CELLS, mu_of, tool_env
from .raw import read_raw, vector
from .readout import load_inc

ROOT = Path(__file__).resolve().parent.parent
MODEL_SV = ROOT / "model" / "tupix_model.sv"
CTRL_SV = ROOT / "rtl" / "tupix_ctrl.sv"
BENCH_SV = ROOT / "benches" / "model_conv.sv"

VDDS = (1.08, 1.2, 1.32)
T_PARAM = (-40.0, 27.0, 125.0)          # integrator transients (design review C2)
T_GRID = sorted(set([float(t) for t in range(-40, 126, 5)] + [27.0]))
I_PUSH = 1e-6                           # pushed into VBEA and VBEB for g_u and g_a

# Cycle 0 of each transient is a reset whose phi2 is held through the comparator's window; cycles
# 1..12 follow from T1, one schedule a temperature: R, five cycles of the first half, the mirror
# cycle M, five of the second. The order keeps VINT within about 145 mV of
# VREF1 (the OTA's designed range is 150 mV) with the steps of that temperature (U: +90, +78, +60
# mV and A: -53, -69, -93 mV at -40, 27, 125 degC, signs turned in the second half), and gives each
# half two A cycles in a row (for the leak) and a U after an A.
SCHEDULES = {
    -40.0: "R AUAAU M AUAAU",
    27.0: "R AUAAU M UUAAU",
    125.0: "R UUAAU M UAAUU",
}
SCHEDULES = {t: list(v.replace(" ", "")) for t, v in SCHEDULES.items()}
N_SCHED = 12
PUSH_T = 27.0                           # the pushed run takes the 27 degC schedule
PUSH_CYCLES = 6                         # and stops after the first half
T1 = 3.5e-6
CMP_T0, CMP_T1 = 1.0e-6, 3.4e-6     # comparator window: INN = VREF1 + a ramp of 1 mV a decision
CMP_PERIOD = 200e-9
CMP_SPAN = 6e-3
EDGE = 0.1e-9
MAXSTEP = 50e-9
OPTIONS = "method=gear reltol=1e-4"
# the front end's .dc steps; VBE between them is read by straight lines (VBE's curvature, about
# -(eta - 1)(k/q)/T = -0.9 uV/K^2, leaves under 3 uV in a 5 degC step: 0.005 degC)
DC_STEP = 5.0

PHASE_NETS = ["TA1", "TA2", "BA1", "BA1B", "BA2", "BA2B", "TU1", "TU2", "BU1", "BU1B", "BU2", "BU2B",
              "SWAP", "SWAPB", "RS", "RC1", "RC1B", "RO", "ROB", "TM0", "TMV", "TMVB", "TM2", "TR1",
              "BR1", "BR1B", "BR2"]


def t_cycle(k: int) -> float:
    return T1 + (k - 1) * 1e-6


def outputs(p1e, p1, p2e, p2, r, m, h, bse) -> dict:
    """tupix_clk's output logic (spice/tupix_clk.spice, its gate comments)."""
    ena = not (bse or r or m)
    enu = not ((not bse) or r or m)
    o = {
        "TA1": p1e or not ena, "TA2": p2e and ena, "BA1": p1 or not ena, "BA2": p2 and ena,
        "TU1": p1e or not enu, "TU2": p2e and enu, "BU1": p1 or not enu, "BU2": p2 and enu,
        "SWAP": h, "RS": r and p1e, "RC1": r and p1, "RO": p2 or not r,
        "TM0": not m, "TMV": p1 and m, "BR1": p1 or not m, "TR1": p1e or not m,
        "TM2": p2e and m, "BR2": p2 and m,
    }
    for n in ("BA1", "BA2", "BU1", "BU2", "RC1", "RO", "TMV", "BR1", "SWAP"):
        o[n + "B"] = not o[n]
    return o


def events(schedule):
    """(time, state) pairs: the state of the inputs of tupix_clk's logic and of CK from that time on."""
    ev = []
    st = dict(p1e=1, p1=1, p2e=0, p2=0, r=1, m=0, h=0, bse=0, ck=0)   # at t = 0: phi1 of reset cycle 0
    ev.append((0.0, dict(st)))

    def at(t, **kw):
        st.update(kw)
        ev.append((t, dict(st)))

    # cycle 0: phi1 ends, phi2 held (the loop closed through Cint) until cycle 1
    at(0.5005e-6, p1e=0)
    at(0.502e-6, p1=0)
    at(0.509e-6, p2e=1, p2=1)
    half = 0
    for k, kind in enumerate(schedule, start=1):
        t = t_cycle(k)
        if kind == "M":
            half = 1
        at(t + 0.5e-9, p2e=0)
        at(t + 2e-9, p2=0)
        at(t + 4e-9, r=int(kind == "R"), m=int(kind == "M"), h=half)
        at(t + 9e-9, p1e=1, p1=1)
        at(t + 10.8e-9, ck=1)
        at(t + 35e-9, bse=int(kind == "U"))
        at(t + 500.5e-9, p1e=0)
        at(t + 502e-9, p1=0, ck=0)
        at(t + 509e-9, p2e=1, p2=1)
    return ev


def pwl_sources(vdd: float, schedule) -> dict:
    """PWL text of every phase net and of CK, 0.1 ns edges."""
    ev = events(schedule)
    names = PHASE_NETS + ["CK"]
    val = {}
    pts = {n: [] for n in names}
    for t, s in ev:
        o = outputs(s["p1e"], s["p1"], s["p2e"], s["p2"], s["r"], s["m"], s["h"], s["bse"])
        o["CK"] = bool(s["ck"])
        for n in names:
            v = vdd if o[n] else 0.0
            if n not in val:
                pts[n].append((0.0, v))
            elif val[n] != v:
                pts[n].append((t, val[n]))
                pts[n].append((t + EDGE, v))
            val[n] = v
    return {n: " ".join(f"{t:.6e} {v:.4g}" for t, v in p) for n, p in pts.items()}


def cmp_pwl(vdd: float):
    """The comparator window: CK pulses and INN's ramp (relative to VINT)."""
    ck, k = ["0 0"], 0
    t = CMP_T0
    while t + CMP_PERIOD <= CMP_T1:
        ck += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + CMP_PERIOD / 2:.6e} {vdd}",
               f"{t + CMP_PERIOD / 2 + EDGE:.6e} 0"]
        t += CMP_PERIOD
    ramp = f"0 {-CMP_SPAN} {CMP_T0:.6e} {-CMP_SPAN} {CMP_T1:.6e} {CMP_SPAN}"
    return " ".join(ck), ramp


def deck(vdd: float, header: str, netlist: str, options: str = OPTIONS) -> str:
    srcs = [pwl_sources(vdd, SCHEDULES[t]) for t in T_PARAM]
    ck_test, ramp = cmp_pwl(vdd)
    lines = []
    for n in PHASE_NETS + ["CK"]:
        for i, src in enumerate(srcs):
            lines.append(f"V{n}_{i} {n}_{i} 0 pwl({src[n]})")
        sel = " + ".join(f"v({n}_{i}) * v(S{i})" for i in range(len(srcs)))
        out = {"SWAP": "SWAPP", "SWAPB": "SWAPBP", "CK": "CKP"}.get(n, n)
        lines.append(f"Bsel{n} {out} 0 v = {sel}")
    phase_lines = "\n".join(lines)
    selects = "\n".join(f"Vs{i} S{i} 0 dc {int(i == 0)}" for i in range(len(srcs)))
    tstop = t_cycle(N_SCHED + 1)
    temps = " ".join(f"{t:g}" for t in T_PARAM)
    # VINT at the cycles' ends and the comparator's window are read from the raw files
    runs = []
    def select(i):
        return "\n".join(f"alter vs{j} dc={int(j == i)}" for j in range(len(T_PARAM)))
    for i, t in enumerate(T_PARAM):
        cen = 1 if t == 27.0 else 0
        runs.append(f"""option temp={t:g}
{select(i)}
alter vcen dc={cen}
tran 0.2n {tstop:.6e} 0 {MAXSTEP:.3e}
write tran{i}.raw""")
    runs.append(f"""option temp=27
{select(T_PARAM.index(PUSH_T))}
alter vcen dc=0
alter iia dc={I_PUSH:g}
alter iib dc={I_PUSH:g}
tran 0.2n {t_cycle(PUSH_CYCLES + 1):.6e} 0 {MAXSTEP:.3e}
write tran_push.raw""")
    ops = []
    for h in (0, 1):
        ops.append(f"""option temp=27
alter vswdc dc={vdd if h else 0}
alter vswbdc dc={-vdd if h else 0}
alter iia dc={I_PUSH:g}
alter iib dc={I_PUSH:g}
op
let op_push_h{h}_a = v(vbea)
let op_push_h{h}_b = v(vbeb)
print op_push_h{h}_a op_push_h{h}_b > op_push_h{h}.txt
alter iia dc=0
alter iib dc=0
alter vswdc dc=0
alter vswbdc dc=0""")
    dcs = []
    for j, v in enumerate(VDDS):
        for h in (0, 1):
            dcs.append(f"""alter vdd dc={v}
alter vswdc dc={v if h else 0}
alter vswbdc dc={-vdd if h else v - vdd:.4f}
dc temp -40 125 {DC_STEP:g}
write dc_{j}_{h}.raw""")
    return f"""* Tupix model_precise: block runs of one corner and sample ({temps} degC transients)
.include {header}
.include {netlist}
.options {options}
Vdd VDD 0 {vdd}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore VDD 0 VBP SWAP SWAPB VBEA VBEB tupix_core
* 0 or 1 uA pushed into the HBT nodes (the .op and one transient at 27 degC)
Iia 0 VBEA dc 0
Iib 0 VBEB dc 0
Xsc VDD 0 VBEA VBEB SUM VINT VREF1
+ TA1 TA2 BA1 BA1B BA2 BA2B TU1 TU2 BU1 BU1B BU2 BU2B SWAP SWAPB RS RC1 RC1B RO ROB
+ TM0 TMV TMVB TM2 TR1 BR1 BR1B BR2 tupix_sc
Xota VDD 0 0 SUM VINT VBP VBN VBPC VBNC tupix_ota
* the comparator's INN: VINT, but VREF1 plus the ramp in its window (in series, so that VINT carries
* the comparator's load); CEN = 1 in the 27 degC transient only
Vramp CRAMP 0 pwl({ramp})
Vcen CEN 0 dc 0
Bcin CMPN VINT v = v(CWIN) * v(CEN) * (v(VREF1) + v(CRAMP) - v(VINT))
Vcwin CWIN 0 pwl(0 0 {CMP_T0 - 0.2e-6:.6e} 0 {CMP_T0 - 0.2e-6 + EDGE:.6e} 1 {CMP_T1:.6e} 1 {CMP_T1 + EDGE:.6e} 0)
Xcmp VDD 0 VREF1 CMPN CK BS BSB tupix_cmp
* the comparator's BS carries the clock block's input inverter (wire loads as in tupix_afe; the
* diffusion of its transmission gate on BS is left out)
XLP1 BSL BS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLN1 BSL BS 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* switch phases and CK: ideal sources after tupix_clk's logic, one set a temperature's schedule,
* chosen by S0..S2; SWAP/SWAPB in series with a DC source that sets the HBT state for the .dc and .op
{selects}
{phase_lines}
Vswdc SWAP SWAPP dc 0
Vswbdc SWAPB SWAPBP dc 0
Vck2 CKT 0 pwl({ck_test})
Bck CK 0 v = v(CKP) + v(CKT) * v(CEN)
* tupix_afe's estimated wire loads of the nets that this run has
XCwVBP VBP 0 cparasitic c=15f
XCwVBN VBN 0 cparasitic c=15f
XCwVBPC VBPC 0 cparasitic c=10f
XCwVBNC VBNC 0 cparasitic c=10f
XCwVBEA VBEA 0 cparasitic c=8f
XCwVBEB VBEB 0 cparasitic c=8f
XCwSWAP SWAP 0 cparasitic c=12f
XCwSWAPB SWAPB 0 cparasitic c=12f
XCwVR1 VREF1 0 cparasitic c=5f
XCwSUM SUM 0 cparasitic c=3f
XCwVINT VINT 0 cparasitic c=4f
XCwCK CK 0 cparasitic c=3f
XCwBS BS 0 cparasitic c=3f
XCwBSB BSB 0 cparasitic c=2f
.control
set num_threads=1
set numdgt=10
{chr(10).join(dcs)}
alter vdd dc={vdd}
{chr(10).join(ops)}
save v(vint) v(vref1) v(cmpn) v(ck) v(bs) v(vbea) v(vbeb)
{chr(10).join(runs)}
quit 0
.endc
.end
"""


# ---- reading the run ----

_OP = re.compile(r"^(op_\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_ops(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        m = _OP.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise RuntimeError(f"time {when:.4e} outside the run")
    return float(np.interp(when, t, v))


def front_end(run: Path):
    """VBEA, VBEB against temperature (1 degC steps) for each supply and HBT state."""
    fe = {}
    for j, v in enumerate(VDDS):
        for h in (0, 1):
            plot = read_raw(run / f"dc_{j}_{h}.raw")[0]
            temp = vector(plot, "temp-sweep")
            a, b = vector(plot, "v(vbea)"), vector(plot, "v(vbeb)")
            if (len(temp) != round(165 / DC_STEP) + 1 or abs(temp[0] + 40) > 1e-6
                    or abs(temp[-1] - 125) > 1e-6):
                raise RuntimeError(f"dc_{j}_{h}.raw: the sweep is not -40..125 degC in {DC_STEP:g} degC steps")
            fe[(v, h)] = (np.asarray(temp), np.asarray(a), np.asarray(b))
    return fe


def fe_at(fe, vdd: float, h: int, temp: float):
    t, a, b = fe[(vdd, h)]
    return float(np.interp(temp, t, a)), float(np.interp(temp, t, b))


def cycle_ends(plot, n: int, schedule):
    """VINT at the end of cycles 1..n (5 ns before the next CLK rise) less VREF1 at the end of the
    first half (its settled value: the mirror cycle's Cr draws VREF1 down by tens of millivolts, and
    it recovers over microseconds in the second half; a step is a change of VINT alone)."""
    t = vector(plot, "time")
    vint, vref = vector(plot, "v(vint)"), vector(plot, "v(vref1)")
    k_ref = min(n, schedule.index("M"))
    r0 = at(t, vref, t_cycle(k_ref + 1) - 5e-9)
    u = {k: at(t, vint, t_cycle(k + 1) - 5e-9) - r0 for k in range(1, n + 1)}
    return u, r0


def used_steps(u, last: int, schedule):
    """(half, kind, step, level before) of the cycles that the fit uses: not a reset or mirror cycle,
    nor the first cycle after one (it carries their residue: the reset's and the mirror's
    switches open as it begins), up to cycle `last`."""
    rows, half = [], 0
    for k in range(2, last + 1):
        kind, prev = schedule[k - 1], schedule[k - 2]
        if kind == "M":
            half = 1
        if kind in ("R", "M") or prev in ("R", "M"):
            continue
        rows.append((half, kind, u[k] - u[k - 1], u[k - 1]))
    return rows


def fit_steps(rows, ratio: float | None, lam_a: float | None = None):
    """step = c(h, kind) - lambda(kind) * level, with lambda(U) = lambda(A) * ratio (the leak of a
    cycle follows the capacitance that moves: Cu against alpha*Cu); lambda(A) fitted unless given."""
    keys = sorted({(h, kd) for h, kd, _, _ in rows})
    m, y = [], []
    for h, kd, d, x in rows:
        line = [1.0 if (h, kd) == key else 0.0 for key in keys]
        w = 1.0 if kd == "A" else ratio
        if lam_a is None:
            line.append(-w * x)
            y.append(d)
        else:
            y.append(d + lam_a * w * x)
        m.append(line)
    sol, *_ = np.linalg.lstsq(np.array(m), np.array(y), rcond=None)
    c = {key: float(v) for key, v in zip(keys, sol)}
    lam = float(sol[-1]) if lam_a is None else lam_a
    return c, lam


def steps(raw: Path, schedule, ratio: float, lam_a: float | None = None, last: int | None = None):
    """The fit of one transient, and the reset and mirror levels with the residue that their
    switches leave in the next cycle (design: the model's v_rst and v_m are the levels that the
    following cycles see)."""
    plot = read_raw(raw)[0]
    n = len(schedule) if last is None else last
    u, r0 = cycle_ends(plot, n, schedule)
    c, lam = fit_steps(used_steps(u, n, schedule), ratio, lam_a)
    out = {"c": c, "lam_a": lam, "vref": r0}
    if last is None:
        lam_of = {"A": lam, "U": lam * ratio}
        k_r, k_m = schedule.index("R") + 1, schedule.index("M") + 1
        x0, x1 = schedule[k_r], schedule[k_m]            # the first cycle after each
        u_rst = (u[k_r + 1] - c[(0, x0)]) / (1.0 - lam_of[x0])
        u_mir = (u[k_m + 1] - c[(1, x1)]) / (1.0 - lam_of[x1])
        out["u_rst"] = u_rst
        out["u_m"] = 0.5 * (u[k_m - 1] + u_mir)
        out["u_range"] = (min(u.values()), max(u.values()))
    return out, plot


def comparator(plot):
    """v_os from the window of the 27 degC transient."""
    t = vector(plot, "time")
    inn, vref, bs = vector(plot, "v(cmpn)"), vector(plot, "v(vref1)"), vector(plot, "v(bs)")
    ck = vector(plot, "v(ck)")
    vdd = float(np.max(ck))
    x, b = [], []
    td = CMP_T0
    while td + CMP_PERIOD <= CMP_T1 + 1e-12:
        x.append(at(t, inn, td) - at(t, vref, td))
        b.append(at(t, bs, td + CMP_PERIOD / 2 - 5e-9) > vdd / 2)
        td += CMP_PERIOD
    if not b[0]:
        raise RuntimeError(f"comparator window: BS already low at INN - VREF1 = {x[0] * 1e3:.2f} mV")
    for i in range(1, len(b)):
        if not b[i]:
            if any(b[i:]):
                raise RuntimeError("comparator window: BS turned back high on the rising ramp")
            return 0.5 * (x[i] + x[i - 1])
    raise RuntimeError(f"comparator window: BS stayed high up to INN - VREF1 = {x[-1] * 1e3:.2f} mV")


def quad(ts, ys, t):
    """The parabola through three points (design review C2: the integrator at -40, 27 and 125 degC)."""
    return float(np.polyval(np.polyfit(ts, ys, 2), t))


def parameters(run: Path, vdd: float, ops: dict):
    fe = front_end(run)
    # the leak's ratio between a Cu and an alpha*Cu cycle: Cu/(alpha*Cu) as designed; the fit of the
    # 27 degC and pushed runs then gives alpha_eff, and the ratio is taken from it
    ratio = 0.1
    for _ in range(2):
        base, plot27 = steps(run / f"tran{T_PARAM.index(27.0)}.raw", SCHEDULES[27.0], ratio)
        push, _ = steps(run / "tran_push.raw", SCHEDULES[PUSH_T], ratio, lam_a=base["lam_a"],
                        last=PUSH_CYCLES)
        # the pushed current's moves at 27 degC, the corner's supply (.dc without it, .op with it)
        a0, b0 = fe_at(fe, vdd, 0, 27.0)
        pa0, pb0 = ops["op_push_h0_a"], ops["op_push_h0_b"]
        g_u = (push["c"][(0, "U")] - base["c"][(0, "U")]) / (pa0 - a0)
        g_a = -(push["c"][(0, "A")] - base["c"][(0, "A")]) / ((pb0 - pa0) - (b0 - a0))
        ratio = g_u / g_a
    v_os = comparator(plot27)
    per_t, st = {}, {}
    for i, temp in enumerate(T_PARAM):
        s_ = steps(run / f"tran{i}.raw", SCHEDULES[temp], ratio)[0]
        st[temp] = s_
        a0, b0 = fe_at(fe, vdd, 0, temp)
        a1, b1 = fe_at(fe, vdd, 1, temp)
        per_t[temp] = {
            "q1_h0": s_["c"][(0, "U")] - g_u * a0,
            "q1_h1": s_["c"][(1, "U")] + g_u * b1,
            "q0_h0": s_["c"][(0, "A")] + g_a * (b0 - a0),
            "q0_h1": s_["c"][(1, "A")] + g_a * (b1 - a1),
            "lam0": s_["lam_a"], "lam1": s_["lam_a"] * ratio,
            "vth": s_["vref"], "v_rst": s_["vref"] + s_["u_rst"], "v_m": s_["vref"] + s_["u_m"],
        }
    return fe, {"g_u": g_u, "g_a": g_a, "v_os": v_os, "per_t": per_t, "steps": st}


def param_at(par, name, temp):
    ts = list(T_PARAM)
    return quad(ts, [par["per_t"][t][name] for t in ts], temp)


def table_rows(fe, par, temps=T_GRID, vdds=VDDS, ranges=(1, 0)):
    """One line a conversion: id, precise, then the model's inputs in tupix_model's order."""
    rows, keys = [], []
    for rng in ranges:
        for v in vdds:
            for temp in temps:
                a0, b0 = fe_at(fe, v, 0, temp)
                a1, b1 = fe_at(fe, v, 1, temp)
                vals = [a0, b1, b0 - a0, a1 - b1, par["g_a"] / par["g_u"], par["g_u"],
                        param_at(par, "q0_h0", temp), param_at(par, "q1_h0", temp),
                        param_at(par, "q0_h1", temp), param_at(par, "q1_h1", temp),
                        param_at(par, "lam0", temp), param_at(par, "lam1", temp),
                        param_at(par, "vth", temp), par["v_os"],
                        param_at(par, "v_rst", temp), param_at(par, "v_m", temp)]
                keys.append((rng, v, temp))
                rows.append(f"{len(rows)} {rng} " + " ".join(f"{x:.9e}" for x in vals))
    return keys, rows


def run_model(run: Path, rows) -> list:
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise RuntimeError("iverilog or vvp not on PATH")
    env = tool_env(run)
    (run / "model_table.txt").write_text("\n".join(rows) + "\n")
    image = run / "model_conv.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-s", "model_conv", "-o", str(image), str(MODEL_SV),
                           str(CTRL_SV), str(BENCH_SV)], capture_output=True, text=True, env=env)
    if comp.returncode != 0:
        raise RuntimeError(f"iverilog failed: {comp.stderr.strip()}")
    proc = subprocess.run([vvp, "-n", str(image), "+table=model_table.txt"], cwd=run, env=env,
                          capture_output=True, text=True)
    (run / "model_conv.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"vvp failed (exit {proc.returncode}); see {run / 'model_conv.log'}")
    codes = {}
    for line in proc.stdout.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "conv":
            codes[int(f[1])] = int(f[2])
    if "model_conv: end" not in proc.stdout:
        raise RuntimeError("the model's bench did not reach its end")
    if sorted(codes) != list(range(len(rows))):
        raise RuntimeError(f"the model converted {len(codes)} of {len(rows)} lines")
    bad = [i for i, c in codes.items() if c < 0]
    if bad:
        raise RuntimeError(f"{len(bad)} conversions ended without done")
    return [codes[i] for i in range(len(rows))]


def errors(keys, codes, readout):
    """Readings and errors: precise range after the offset trim at 27 degC and 1.20 V, fast without."""
    read = {}
    for (rng, v, temp), code in zip(keys, codes):
        r = "precise" if rng else "fast"
        read[(r, v, temp)] = float(readout.temperature(mu_of(code, r)))
    out = {}
    if ("precise", 1.2, 27.0) in read:
        trimmed = readout.trimmed(read[("precise", 1.2, 27.0)])
        for (r, v, temp), _ in list(read.items()):
            if r == "precise":
                code = codes[keys.index((1, v, temp))]
                out[(r, v, temp)] = float(trimmed.temperature(mu_of(code, r))) - temp
    for (r, v, temp), tr in read.items():
        if r == "fast":
            out[(r, v, temp)] = tr - temp
    return read, out


def ngspice(run: Path, name: str) -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise RuntimeError("ngspice not on PATH")
    log = run / (name + ".log")
    with open(log, "w") as f:
        p = subprocess.run([exe, "-b", name], cwd=run, stdout=f, stderr=subprocess.STDOUT,
                           env=tool_env(run))
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise RuntimeError(f"ngspice {name} failed (exit {p.returncode}); see {log}")
    for bad in ("Timestep too small", "simulation(s) aborted", "doAnalyses: "):
        if bad in text:
            raise RuntimeError(f"ngspice {name}: '{bad}' in {log}")
    return text


def block_runs(run: Path, vdd: float, header: str, netlist: str, options: str = OPTIONS):
    corners.spiceinit(run)
    (run / "model_blocks.sp").write_text(deck(vdd, header, netlist, options))
    ngspice(run, "model_blocks.sp")
    ops = {}
    for h in (0, 1):
        f = run / f"op_push_h{h}.txt"
        if f.is_file():
            ops.update(parse_ops(f.read_text()))
    need = [f"op_push_h{h}_{n}" for h in (0, 1) for n in "ab"]
    if any(k not in ops for k in need):
        raise RuntimeError("the pushed .op values were not printed")
    return parameters(run, vdd, ops)


def cpu_children() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def setup(args):
    """The run folder, header, netlist and supply: signoff's when it runs the bench (no corner given,
    SIGNOFF_* set), else an own run at args.name (a locked corner's name, checked by check_args)."""
    env = os.environ
    if args.corner is None and "SIGNOFF_HEADER" in env:
        return Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    name = args.name
    process, vdd, temp = corners.NAMED[name]
    base = ROOT / "build" / "model" / (name + (f"_seed{args.seed}" if args.seed is not None else ""))
    base.mkdir(parents=True, exist_ok=True)
    (base / "header.spice").write_text(corners.header(process, vdd, temp, seed=args.seed or 1,
                                                      mismatch=args.seed is not None))
    (base / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS))
    return base, str(base / "header.spice"), str(base / "cells.spice"), vdd


def check_args(args) -> None:
    """The checks of an own run, before any simulation (tupix/corners.py): the corner's name (ss and
    ff name slow_cold and fast_hot, as everywhere) and the seed. The model sweeps -40..125 degC at
    1.08, 1.20 and 1.32 V itself, so it takes no VDD or TEMP."""
    args.seed = corners.check_seed(args.seed)
    args.name = None
    if args.corner is None and "SIGNOFF_HEADER" in os.environ:
        return
    args.name = corners.check_corner(args.corner or "tt")
    for name, value in (("VDD", args.vdd), ("TEMP", args.temp)):
        if value not in (None, ""):
            raise corners.ArgError(f"{name} {value!r}: make model takes no {name}; the model converts "
                                   f"at every temperature from -40 to 125 degC and at 1.08, 1.20 and "
                                   f"1.32 V itself (CORNER picks the process and the block runs' point)")


def main(argv=None) -> int:
    prog = "tupix.model"
    ap = argparse.ArgumentParser(prog=prog, description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None,
                    help="own run at a named corner: tt, ss, ff, slow_cold or fast_hot (ss names "
                         "slow_cold, ff fast_hot)")
    ap.add_argument("--seed", default=None,
                    help="own run: one mismatch draw (a positive integer, fixed seed)")
    ap.add_argument("--vdd", default=None, help="refused: the model sweeps the supply itself")
    ap.add_argument("--temp", default=None, help="refused: the model sweeps the temperature itself")
    ap.add_argument("--options", default=OPTIONS, help="ngspice options of the block runs")
    ap.add_argument("--curve", default=None,
                    help="also write the error curve's data (CSV, as the run folder's curve.csv) here")
    args = ap.parse_args(argv)
    try:
        check_args(args)
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)
    try:
        run, header, netlist, vdd = setup(args)
        if args.name is not None:
            process, _, _ = corners.NAMED[args.name]
            draw = f", mismatch draw of seed {args.seed}" if args.seed is not None else ", no mismatch"
            print(f"# model at corner {args.name} (MOS {process}, passives and HBT {corners.SIDE[process]}"
                  f"{draw}): block runs at {vdd:g} V, conversions from -40 to 125 degC at 1.08, 1.2 and "
                  f"1.32 V; run folder {run}", flush=True)
        readout = load_inc()
        fe, par = block_runs(run, vdd, header, netlist, args.options)
        keys, rows = table_rows(fe, par)
        codes = run_model(run, rows)
        read, err = errors(keys, codes, readout)
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    prec = {k: e for k, e in err.items() if k[0] == "precise"}
    fast = {k: e for k, e in err.items() if k[0] == "fast"}
    worst_p = max(prec, key=lambda k: abs(prec[k]))
    worst_f = max(fast, key=lambda k: abs(fast[k]))
    # the error curve's data: in the run folder (for the datasheet) and where --curve asks
    text = "range,vdd,temp_c,reading_c,error_c\n" + "".join(
        f"{r},{v},{temp:g},{read[(r, v, temp)]:.4f},{e:.4f}\n" for (r, v, temp), e in sorted(err.items()))
    (run / "curve.csv").write_text(text)
    if args.curve:
        Path(args.curve).parent.mkdir(parents=True, exist_ok=True)
        Path(args.curve).write_text(text)
    p27 = par["per_t"][27.0]
    figures = {
        "err_c": abs(prec[worst_p]),
        "err_at_temp": worst_p[2], "err_at_vdd": worst_p[1],
        "fast_err_c": abs(fast[worst_f]),
        "fast_err_at_temp": worst_f[2], "fast_err_at_vdd": worst_f[1],
        "alpha_eff": par["g_a"] / par["g_u"], "cu_cint": par["g_u"],
        "q0_mv_h0": p27["q0_h0"] * 1e3, "q1_mv_h0": p27["q1_h0"] * 1e3,
        "q0_mv_h1": p27["q0_h1"] * 1e3, "q1_mv_h1": p27["q1_h1"] * 1e3,
        "lambda0_ppm": p27["lam0"] * 1e6, "lambda1_ppm": p27["lam1"] * 1e6,
        "v_os_mv": par["v_os"] * 1e3, "mirror_err_mv": (p27["v_m"] - p27["vth"]) * 1e3,
        "reset_err_mv": (p27["v_rst"] - p27["vth"]) * 1e3,
        "cycles": float(N_SCHED * len(T_PARAM) + PUSH_CYCLES),
        "cpu_s": cpu_children(),
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
