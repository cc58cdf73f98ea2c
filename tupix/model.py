"""model_precise: the real-number model with its parameters from block runs of the same corner and sample.

One ngspice run per corner and sample (one mismatch draw) simulates the front end and the integrator
that the model needs, then the model (model/tupix_model.sv, clocked by the real rtl/tupix_ctrl.sv in
Icarus) converts at every temperature and supply, and the readout gives the error after one offset
trim (precise range) and without trim (fast range).

The run's circuit is tupix_bias, tupix_core (the signed-off netlist: the extracted core in CI),
tupix_sc, tupix_ota and tupix_cmp wired as in tupix_afe with its estimated wire loads, the clock
block's lines replayed from a transistor run of tupix_clk (the clock replay, below), and current
sources that push 1 uA into VBEA and VBEB. In it:

  front end   .dc over temperature, -40..125 degC in 5 degC steps, at 1.08, 1.20 and 1.32 V, for
              both HBT states (SWAP low and high): VBE_h and dVBE_h of each half; the same with the
              1 uA pushed in at the integrator's supplies.
  integrator  at each supply of INT_VDDS (1.08 and 1.32 V, the ends of the supply range; design
              review D4), a transient at -40, 27 and 125 degC of 14, 13 and 13 cycles: reset, the
              first half, the mirror cycle, the second half (SCHEDULES: U is a Cu cycle, BSE = 1, A an
              alpha*Cu cycle, BSE = 0, and in u and a the 1 uA flows, switched in the gap before
              the cycle's phi1), 80 cycles in all. VINT at the end of each cycle gives the steps.
              The cycle after a reset or mirror cycle carries their switches' residue and is left
              out of the fit; per transient a least-squares fit of
                  U:  step = s_h * g_u_h * VBE_h(p) + q1_h - lambda(1) * (v - VREF1)
                  A:  step = -s_h * g_a_h * dVBE_h(p) + q0_h - lambda(0) * (v - VREF1)
                  lambda(1) = lambda(0) * g_u / g_a     (the halves' mean gains)
              (s_h = +1, -1 in the first and second half; v: VINT before the step; VBE_h, dVBE_h
              from the .dc sweeps at the transient's supply and temperature, p: with or without the
              push; the leak follows the capacitance that moves) gives each half's Cu gain g_u_h
              (Cu/Cint), alpha*Cu gain g_a_h (alpha_eff_h*Cu/Cint) and offset steps q1_h, q0_h, and
              the leakage; then the reset level and the mirror level that the following cycles
              see, residue included. Every parameter is interpolated over temperature through the
              three points (design review C2) at each supply, and between the supplies on a straight
              line: 1.20 V is not run, but read halfway between 1.08 and 1.32 V. A third run would
              cost 40 % more CPU (207 against 146 s at tt), and the line holds against it: at tt
              (own run, `--supplies 1.08,1.2,1.32`, the code of commit 9c58fe2) each half's gains
              within 0.04 % of the 1.20 V run's (g_a within 0.12 % at 125 degC), the offset steps
              within 28 uV, the reset and mirror levels within 0.4 mV; 3 of the 70 precise-range
              codes at 1.20 V one count apart (90-125 degC), err_c 0.30 against 0.35 degC. Only the
              leak at 125 degC, where the fit is weakest, differs (doc/failures.rst).
  comparator  in each 27 degC transient, between the first reset cycle (cycle 0, CLK high from
              0 to 0.5 us) and cycle 1, twelve more reset cycles of 200 ns (CLK high 100 ns) from
              1.0 to 3.4 us, with INN at VREF1 - 6 mV at the first, rising 1 mV a decision (INN is
              VINT outside this window; the other transients hold cycle 0's phi2 until cycle 1). The
              comparator holds its inputs as TR (the late
              phi2, P2) falls and decides while CKB (B1B) is low: v_os = the mean of INN - VREF1 at
              the TR fall of the decision that turns BS low and of the one before it (design review
              C3). The StrongARM latch resets every cycle, so one ramp direction is taken.

The clock replay. Before the block runs, a short ngspice run of tupix_clk itself (its netlist from
the bench's netlist when it holds the cell, otherwise spice/tupix_clk.spice) at each of the
integrator's supplies (one run each), at each transient temperature (-40, 27, 125 degC), on its
lines' loads as in tupix_afe: tupix_sc, tupix_cmp (CKB = B1B, TR = P2, TRB = CKC), tupix_core (SWAP,
SWAPB) with tupix_bias, and tupix_afe's
wire loads; SUM is held at VSS and VINT 10 mV below VREF1 by sources (the OTA's nodes: they only set
the switches' channel levels). CLK is conv's (1 MHz, 2 ns edges through 1 kohm); RST, MIR and HALF
come as tupix_ctrl gives them (flip-flops on CKC's rise behind conv's bridges, through 1 kohm); BS
and BSB from sources that change in phi1, as the comparator's decision does (BSE acts only in phi2);
the bridges' trtol of 1 is set back to ngspice's 7 (xtrtol), which moved no delay or edge by more
than 20 ps at tt for 60 % of the CPU. CLK_SCHEDULE's seven cycles (R A U M U A R) hold every kind:
reset, alpha*Cu and Cu in both halves, the mirror cycle, and the reset after the second half. Every
line's crossings of VDD/2 must be the edges that outputs() gives over that schedule, one for one,
and the lines that one cause moves must all cross before those that a later cause moves (CAUSES'
order), or the run stops. Each edge's delay from the CLK edge that caused it (the source's edge
start) is kept per line, direction and cause (the phase or control whose change moved the line:
CAUSES), its 10-90 % time per line and direction, and the charge that the line's load took over it
(a 0 V source in series) gives the load's C. The replay's source of a line is a step (SRC_EDGE) at
the measured 50 % time less ln2/ln9 of the 10-90 % time, behind a series resistance R = t_10-90 /
(ln9 * C): the driver's output resistance estimated from the measured edge and the line's load, so
that the RC edge on the same load crosses 50 % and spans 10-90 % as the transistor block did; one R
while the line is high (the driver's PMOS) and one while it is low (its NMOS). The gates inside
tupix_clk that a line also drives are in its measured edge but not in C, so R is the resistance that
the line's load sees, above the driver's own on-resistance where those gates weigh. Per line, edge
direction, supply and temperature; each transient takes its supply's and temperature's set (the
sources' points and conductances altered before it: one set of sources in the deck, so that no
other transient's edges add time points). The 27 degC transients also write the replayed lines,
whose crossings are set against the clock run's. The comparator's TR and
TRB are P2 and CKC with a source in series that holds TR high (tracking) at t = 0 and lets go within
1 ns: with TR low at the operating point its sampling caps float, and the .dc sweeps came out tens
of millivolts off in VBE at -40 degC.

The model converts every temperature from -40 to 125 degC in 5 degC steps and 27 degC, at the three
supplies, in both ranges, each conversion with the parameters of its supply and temperature.
Printed: err_c (precise range, largest |T - temperature| after one offset trim at 27 degC and 1.20
V), fast_err_c (fast range, no trim, the same largest error), the parameters at 27 degC and the
corner's supply (at 1.20 V read between the runs): alpha_eff and cu_cint (the halves' mean gains,
alpha_eff = mean g_a / mean g_u, which the chopped conversion sees) and each half's (_h0, _h1), the
offset steps, the leaks, v_os and the reset and mirror levels. Then design review G3's figures at
each run supply and at the corner's (suffix v108, v120, v132): the change against 27 degC at -40
(m40) and 125 degC, in %, of alpha_eff (alpha_drift_pct_125_v108), of each half's alpha_eff
(alpha_drift_pct_h0_125_v108), g_u (gu_drift_pct_h0_125_v108) and g_a (ga_drift_pct_h0_125_v108);
and the second half's gains against the first's at each temperature (gu_halves_pct_125_v108,
ga_halves_pct_125_v108). vint_settle_uv_125_v108 (VINT's largest move over the last 100 ns of a Cu
or alpha*Cu cycle's phi2 in the 125 degC transient at that supply; design review G3 accepts 20 uV)
and vint_settle_uv (the same over every transient), vint_span_mv (VINT's largest distance from
VREF1 at a cycle's end in the transients), int_vdd_min and int_vdd_max (the integrator's
supplies), `cycles` (scheduled integrator cycles simulated on transistors: cycle 0 and the
comparator's window not counted),
tran_us (the transients' simulated time, those included) and cpu_s (the CPU seconds of ngspice and
Icarus, the clock runs' included). Then, as information, the clock block's timing from the clock run
at 27 degC at clk_vdd (the corner's supply where it is run, else 1.08 V; clk_gap holds its rows at
every corner, measured there on the block's inner nodes, here on its output lines under their
loads), delays from
the CLK edge's start: clk_gap_ns (the smallest gap, a late phase falling to the other early phase
rising, at either CLK edge) and clk_gap_min_ns (the same over the temperatures and supplies);
clk_early_ns and clk_early_start_ns (the smallest lead of a top-plate line over its bottom-plate line, at the
phase's end and at its start); clk_hold_ns (TR falling to CKB falling: the comparator's inputs held
before its tail turns on); clk_phi1e_ns (T1 rising after CLK rises), clk_phi2e_ns (TA2 rising after
CLK falls), clk_ctl_ns (the latest line edge that RST, MIR or HALF cause after CLK rises) and
clk_ctl_window_ns (from it to T1 rising); clk_edge_min_ns and clk_edge_max_ns (the lines' 10-90 %
times), clk_rdrv_min_kohm and clk_rdrv_max_kohm (the replay's driver resistances, all runs),
clk_spread_ns (the largest spread of one delay over its repeats in the clock runs), clk_cycles
(clock-run cycles simulated, all runs); and replay_err_ns and replay_edge_err_ns (the largest
difference of a replayed line's 50 % time and 10-90 % time in the 27 degC transients from the clock
run's).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners
from .raw import read_raw, vector
from .readout import load_inc
from .sim import CELLS, ROOT, mu_of, ngspice, tool_env

MODEL_SV = ROOT / "model" / "tupix_model.sv"
CTRL_SV = ROOT / "rtl" / "tupix_ctrl.sv"
BENCH_SV = ROOT / "benches" / "model_conv.sv"
CLK_SPICE = ROOT / "spice" / "tupix_clk.spice"
AFE_SPICE = ROOT / "spice" / "tupix_afe.spice"

VDDS = (1.08, 1.2, 1.32)                # the model converts at these supplies
INT_VDDS = (1.08, 1.32)                 # the integrator and clock runs; 1.20 V lies between (linear)
T_PARAM = (-40.0, 27.0, 125.0)          # integrator transients (design review C2)
T_GRID = sorted(set([float(t) for t in range(-40, 126, 5)] + [27.0]))
I_PUSH = 1e-6                           # pushed into VBEA and VBEB in the lower-case cycles

# Cycle 0 of each transient is a reset (phi1 from t = 0), followed in the 27 degC one by the
# comparator's window of reset cycles; cycles 1.. follow from T1, one schedule a temperature: R, the
# first half, the mirror cycle M, the second half. U is a Cu cycle (BSE = 1), A an alpha*Cu cycle
# (BSE = 0); in a lower-case cycle (u, a) I_PUSH flows into VBEA and VBEB, which moves VBE by 16-20 mV
# and dVBE by -13 to -17 mV (the .dc sweeps with it), so that each half's Cu gain g_u and alpha*Cu
# gain g_a part from its offset steps. Each half holds U, A, u and a after the cycle that follows R or
# M (that cycle carries their switches' residue and gives the reset or mirror level), and the
# schedule one or two steps more for the leak: nine or ten steps for the fit's nine parameters. A
# step also carries what the cycle before it left (the switches that open as it begins, VINT's
# settling): tens of microvolts that the model's offset steps do not follow, and a gain that the push
# moves by only about 2 mV (U) would take them in. So the orders were chosen, among all of that form
# that keep VINT within about 110 mV of VREF1 for steps of +-3 % about that temperature's (U +90, +78,
# +60 mV; A -53, -69, -93 mV at -40, 27, 125 degC; the pushed ones about +2 and +15 to +25 mV; signs
# turned in the second half) and mirror levels of -9..0, -8..2 and 7..35 mV, for the smallest error
# of a half's g_u or g_a when each pair of kinds in a row adds 50 uV and each step 3 uV of noise:
# 0.19 % (13 cycles at 27 and 125 degC, where every step of a kind follows a cycle of one kind;
# 14 at -40 degC, where no order of 13 does, and 13 would leave 0.37 %).
SCHEDULES = {
    -40.0: "R AUAaua M AUAaua",
    27.0: "R AUAua M UaUAua",
    125.0: "R UAUau M UauAUa",
}
SCHEDULES = {t: list(v.replace(" ", "")) for t, v in SCHEDULES.items()}
T1 = 3.5e-6                             # CLK rises for cycle 1 (t_cycle)
CMP_T0, CMP_T1 = 1.0e-6, 3.4e-6     # comparator window: INN = VREF1 + a ramp of 1 mV a decision
CMP_PERIOD = 200e-9                 # its reset cycles, CLK high for the first half of each
CMP_SPAN = 6e-3
N_DECISIONS = 12
EDGE = 0.1e-9                       # edges of the window's INN switch-over
MAXSTEP = 50e-9
OPTIONS = "method=gear reltol=1e-4"
# the front end's .dc steps; VBE between them is read by straight lines (VBE's curvature, about
# -(eta - 1)(k/q)/T = -0.9 uV/K^2, leaves under 3 uV in a 5 degC step: 0.005 degC)
DC_STEP = 5.0
# VBE's second difference over those steps: about 0.02 mV from its curvature, 0.04-0.07 mV in the
# sweeps of the model's runs (own runs, slow_cold samples); a point off the curve by more is refused
DC_BEND = 0.5e-3

# tupix_clk's output lines that the blocks take (tupix_afe), in the order of its ports; BSE goes
# to the controller only
PHASE_NETS = ["T1", "B1", "B1B", "TA2", "BA2", "BA2B", "TU2", "BU2", "BU2B", "SWAP", "SWAPB", "RS", "RSB",
              "RO", "ROB", "TM0", "TMV", "TMVB", "TM2", "BR1", "BR1B", "BR2", "P2", "CKC"]
CLK_PORTS = ["VDD", "VSS", "CLK", "BS", "BSB", "HALF", "MIR", "RST", "CKC", "BSE", "SWAP", "SWAPB", "T1",
             "B1", "B1B", "TA2", "BA2", "BA2B", "TU2", "BU2", "BU2B", "RS", "RSB", "RO", "ROB", "TM0", "TMV",
             "TMVB", "TM2", "BR1", "BR1B", "BR2", "P2"]
SC_PORTS = ["VDD", "VSS", "VBEA", "VBEB", "SUM", "VINT", "VREF1", "T1", "B1", "B1B", "TA2", "BA2", "BA2B",
            "TU2", "BU2", "BU2B", "SWAP", "SWAPB", "RS", "RSB", "RO", "ROB", "TM0", "TMV", "TMVB", "TM2",
            "BR1", "BR1B", "BR2"]
CMP_PORTS = ["VDD", "VSS", "INP", "INN", "CKB", "TR", "TRB", "BS", "BSB"]
# what changes after a CLK edge, in tupix_clk's order: after the rise the early and the late phi2
# end, CKC (= !P2) clocks the controller, whose RST, MIR and HALF arrive in the gap ("ctl"), then
# the early and the late phi1 start, and the comparator's decision moves BSE; after the fall the
# early and the late phi1 end, then the early and the late phi2 start
RISE_CAUSES = ("p2e-", "p2-", "ctl", "p1e+", "p1+", "bse")
FALL_CAUSES = ("p1e-", "p1-", "p2e+", "p2+")
CAUSES = RISE_CAUSES + FALL_CAUSES
# the transients start in cycle 0's phi1 (CLK high, a reset); the clock run in phi2 (CLK low)
MODEL_START = dict(p1e=1, p1=1, p2e=0, p2=0, r=1, m=0, h=0, bse=0)
CLK_START = dict(p1e=0, p1=0, p2e=1, p2=1, r=1, m=0, h=0, bse=0)
# the clock run: CLK rises at CLK_T0 + k us for the kinds of CLK_SCHEDULE (HALF from M to the next
# R, as tupix_ctrl sets it); BS moves CLK_BS_AT after the rise
CLK_SCHEDULE = "RAUMUAR"
CLK_T0 = 0.5e-6
CLK_BS_AT = 50e-9
CLK_MAXSTEP = 20e-9
# the push's change: this long after the late phi2's last line edge, in this time
PUSH_AT, PUSH_EDGE = 0.5e-9, 1e-9
# the replay's sources: steps of SRC_EDGE, LEAD of the 10-90 % time before the 50 % time (an RC edge)
SRC_EDGE = 20e-12
LN9 = math.log(9.0)
LEAD = math.log(2.0) / LN9
# the charge of an edge is taken from Q_BEFORE before its 50 % time to Q_AFTER after it
Q_BEFORE, Q_AFTER = 3e-9, 8e-9


def t_cycle(k: int) -> float:
    return T1 + (k - 1) * 1e-6


def outputs(p1e, p1, p2e, p2, r, m, h, bse) -> dict:
    """tupix_clk's output logic (spice/tupix_clk.spice, its gate comments)."""
    ena = not (bse or r or m)
    enu = bool(bse) and not (r or m)
    o = {
        "T1": p1e, "B1": p1,
        "TA2": p2e and ena, "BA2": p2 and ena, "TU2": p2e and enu, "BU2": p2 and enu,
        "SWAP": h, "RS": r and p1e, "RO": p2 or not r,
        "TM0": not m, "TMV": p1 and m, "TM2": p2e and m, "BR1": p1 or not m, "BR2": p2 and m,
        "P2": p2,
    }
    o = {k: bool(v) for k, v in o.items()}
    for n in ("B1", "BA2", "BU2", "SWAP", "RS", "RO", "TMV", "BR1"):
        o[n + "B"] = not o[n]
    o["CKC"] = not o["P2"]
    return o


def model_edges(schedule, window: bool = True):
    """CLK edges of a model transient, (time, 'rise', (kind, HALF)) or (time, 'fall', None): cycle 0
    (a reset in phi1 from t = 0) falls at 0.5 us, the comparator's window of reset cycles (else
    cycle 0's phi2 lasts to cycle 1), then cycles 1..12 of the schedule (HALF from the mirror cycle
    on)."""
    edges = [(0.5e-6, "fall", None)]
    for j in range(N_DECISIONS if window else 0):
        t = CMP_T0 + j * CMP_PERIOD
        edges += [(t, "rise", ("R", 0)), (t + CMP_PERIOD / 2, "fall", None)]
    half = 0
    for k, kind in enumerate(schedule, start=1):
        half = 1 if kind == "M" else (0 if kind == "R" else half)
        edges += [(t_cycle(k), "rise", (kind.upper(), half)), (t_cycle(k) + 0.5e-6, "fall", None)]
    return edges


def pushed(schedule):
    """Whether I_PUSH flows in each cycle 1..n of a schedule (a lower-case kind)."""
    return [kind.islower() for kind in schedule]


def push_source(schedule, timing) -> str:
    """PWL (0 or 1) of the push in a transient: it changes in the gap at the start of a cycle whose push
    differs from the cycle before, PUSH_AT after the latest line that the late phi2's end moves (the
    last cycle's transfer is over, its bottom plates open) and before the early phi1 starts, in
    PUSH_EDGE; the HBT nodes then settle through the cycle's phi1 (500 ns, their time constant about
    50 ns at most: plan, settling)."""
    after = max(d for (_, _, cause), d in timing["delay"].items() if cause == "p2-") + PUSH_AT
    if after + PUSH_EDGE >= timing["delay"][("T1", "+", "p1e+")]:
        raise RuntimeError(f"the push's change ({after * 1e9:.2f} ns after CLK rises) does not fit in the gap "
                           f"before phi1 ({timing['delay'][('T1', '+', 'p1e+')] * 1e9:.2f} ns)")
    pts, lv = [(0.0, 0)], 0
    for k, p in enumerate(pushed(schedule), start=1):
        if int(p) != lv:
            t = t_cycle(k) + after
            pts += [(t, lv), (t + PUSH_EDGE, int(p))]
            lv = int(p)
    return " ".join(f"{t:.9e} {v}" for t, v in pts)


def clk_edges(schedule=CLK_SCHEDULE):
    """CLK edges of the clock run (HALF from the mirror cycle to the next reset)."""
    edges, half = [], 0
    for k, kind in enumerate(schedule):
        half = 1 if kind == "M" else (0 if kind == "R" else half)
        t = CLK_T0 + k * 1e-6
        edges += [(t, "rise", (kind, half)), (t + 0.5e-6, "fall", None)]
    return edges


def events(edges, start=MODEL_START):
    """(CLK edge time, cause, state): the state of the inputs of tupix_clk's logic after each cause,
    in the order in which they follow their CLK edge (RISE_CAUSES, FALL_CAUSES)."""
    st = dict(start)
    ev = [(0.0, "start", dict(st))]

    def at(t, cause, **kw):
        st.update(kw)
        ev.append((t, cause, dict(st)))

    for t, edge, kind in edges:
        if edge == "rise":
            kd, h = kind
            at(t, "p2e-", p2e=0)
            at(t, "p2-", p2=0)
            at(t, "ctl", r=int(kd == "R"), m=int(kd == "M"), h=h)
            at(t, "p1e+", p1e=1)
            at(t, "p1+", p1=1)
            at(t, "bse", bse=int(kd == "U"))
        else:
            at(t, "p1e-", p1e=0)
            at(t, "p1-", p1=0)
            at(t, "p2e+", p2e=1)
            at(t, "p2+", p2=1)
    return ev


def line_edges(ev) -> dict:
    """Every line's edges after the start: line -> [(CLK edge time, cause, '+' or '-')]."""
    out = {n: [] for n in PHASE_NETS}
    prev = outputs(**ev[0][2])
    for t, cause, st in ev[1:]:
        o = outputs(**st)
        for n in PHASE_NETS:
            if o[n] != prev[n]:
                out[n].append((t, cause, "+" if o[n] else "-"))
        prev = o
    return out


def pwl_sources(vdd: float, edges, timing, start=MODEL_START) -> dict:
    """PWL text of every line's replay source: a step of SRC_EDGE at the edge's measured 50 % time
    less LEAD of its 10-90 % time (timing: one temperature's clock_timing)."""
    o0 = outputs(**start)
    src = {}
    for n, lst in line_edges(events(edges, start)).items():
        lv = vdd if o0[n] else 0.0
        pts = [(0.0, lv)]
        for t, cause, d in lst:
            if (n, d, cause) not in timing["delay"]:
                raise RuntimeError(f"the clock run holds no {'rising' if d == '+' else 'falling'} edge of {n} "
                                   f"after {cause}, which the replay needs")
            ts = t + timing["delay"][(n, d, cause)] - LEAD * timing["edge"][(n, d)]
            if ts <= pts[-1][0] + SRC_EDGE:
                raise RuntimeError(f"the replay's {n}: an edge at {ts:.4e} s overlaps the one before")
            new = vdd if d == "+" else 0.0
            pts += [(ts, lv), (ts + SRC_EDGE, new)]
            lv = new
        src[n] = " ".join(f"{t:.9e} {v:.4g}" for t, v in pts)
    return src


def afe_wires(nets, on: dict | None = None) -> str:
    """tupix_afe's estimated wire loads of these nets (spice/tupix_afe.spice), to ground; `on` puts a
    net's load on another node of the deck (net -> node)."""
    text = AFE_SPICE.read_text()
    out = []
    for n in nets:
        m = re.search(rf"(?im)^(XCw\w+)\s+{re.escape(n)}\s+VSS\s+cparasitic\s+c=(\S+)\s*$", text)
        if not m:
            raise RuntimeError(f"tupix_afe holds no wire load on {n}")
        node = (on or {}).get(n, n)
        name = m.group(1) if node == n else f"{m.group(1)}_{node}"
        out.append(f"{name} {node} 0 cparasitic c={m.group(2)}")
    return "\n".join(out)


def subckt_ports(text: str, name: str):
    """The port list of .subckt NAME in a netlist's text (continuation lines joined), or None."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not m:
        return None
    return [p for p in m.group(1).split() if "=" not in p]


def check_ports(text: str, name: str, ports) -> None:
    got = subckt_ports(text, name)
    if got is None:
        raise RuntimeError(f"no .subckt {name} in the netlist")
    if [p.upper() for p in got] != ports:
        raise RuntimeError(f"{name}'s ports are {' '.join(got)}, the model's deck wires {' '.join(ports)}")


def clk_cell(netlist: str) -> str:
    """The include of tupix_clk: none when the bench's netlist holds it, else its schematic."""
    text = Path(netlist).read_text(errors="replace")
    if subckt_ports(text, "tupix_clk") is not None:
        check_ports(text, "tupix_clk", CLK_PORTS)
        return "* tupix_clk from the bench's netlist"
    check_ports(CLK_SPICE.read_text(), "tupix_clk", CLK_PORTS)
    return (f"* tupix_clk is not in the bench's netlist: its schematic\n.include {CLK_SPICE}")


def controller(vdd: float, edges) -> str:
    """RST, MIR and HALF as tupix_ctrl drives them for these CLK edges: flip-flops clocked by CKC's
    rise through conv's bridges, their next levels set in the phi2 before, out through 1 kohm."""
    levels = {"RST": [], "MIR": [], "HALF": []}
    for t, edge, kind in edges:
        if edge == "rise":
            kd, h = kind
            for n, on in (("RST", kd == "R"), ("MIR", kd == "M"), ("HALF", bool(h))):
                levels[n].append((t - 0.25e-6, vdd if on else 0.0))
    lines = [f".model ctl_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=0.2n fall_delay=0.2n)",
             f".model ctl_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=1n t_fall=1n)"]
    for n, pts in levels.items():
        lv = pts[0][1]
        pwl = [f"0 {lv:g}"]
        for t, v in pts[1:]:
            if v != lv:
                pwl += [f"{t:.9e} {lv:g}", f"{t + 1e-9:.9e} {v:g}"]
                lv = v
        lines += [f".model ctl_ff_{n} d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={int(pts[0][1] > 0)})",
                  f"V{n}N {n}_NEXT 0 pwl({' '.join(pwl)})",
                  f"A{n}N [{n}_NEXT] [d_{n}_next] ctl_in",
                  f"A{n}F d_{n}_next d_ckc null null d_{n} d_{n}_b ctl_ff_{n}",
                  f"A{n}O [d_{n}] [{n}_DRV] ctl_out",
                  f"R{n} {n}_DRV {n} 1k"]
    lines.append("ACKC [CKC] [d_ckc] ctl_in")
    return "\n".join(lines)


def clk_deck(vdd: float, header: str, netlist: str, temps=T_PARAM, options: str = OPTIONS,
             schedule: str = CLK_SCHEDULE, prefix: str = "clk") -> str:
    """tupix_clk on its lines' loads over the schedule, one transient a temperature (<prefix><i>.raw)."""
    edges = clk_edges(schedule)
    tstop = edges[-1][0] + 0.4e-6
    bs, lv = ["0 0"], 0
    for t, edge, kind in edges:
        if edge == "rise":
            kd, h = kind
            v = int(kd == "U") ^ h
            if v != lv:
                ta = t + CLK_BS_AT
                bs += [f"{ta:.9e} {lv * vdd:g}", f"{ta + 1e-9:.9e} {v * vdd:g}"]
                lv = v
    ports = " ".join("0" if p == "VSS" else (f"{p}_D" if p in PHASE_NETS else p) for p in CLK_PORTS)
    meters = "\n".join(f"Vm_{n} {n}_D {n} 0" for n in PHASE_NETS)
    sc = " ".join("0" if p == "VSS" else p for p in SC_PORTS)
    save = " ".join([f"v({n})" for n in PHASE_NETS] + [f"i(vm_{n})" for n in PHASE_NETS]
                    + ["v(xclk.p2eb)", "v(clk)"])
    # reset before each transient: the flip-flops of the bridges' side keep their state from the last
    # one otherwise (their ic holds only for the first)
    runs = "\n".join(f"reset\noption temp={t:g}\ntran 0.1n {tstop:.6e} 0 {CLK_MAXSTEP:.3e}\nwrite {prefix}{i}.raw\n"
                     "rusage all\ndestroy all" for i, t in enumerate(temps))
    return f"""* Tupix model_precise: tupix_clk on its lines' loads, the clock replay's timing ({' '.join(f'{t:g}' for t in temps)} degC)
.include {header}
.include {netlist}
{clk_cell(netlist)}
.options {options}
Vdd VDD 0 {vdd}
* CLK as in conv: 1 MHz, 2 ns edges through 1 kohm
Vclk CLKS 0 pulse(0 {vdd} {CLK_T0:.6e} 2n 2n 498n 1u)
Rclk CLKS CLK 1k
* RST, MIR and HALF as tupix_ctrl gives them: {schedule}, HALF from M to the next R
{controller(vdd, edges)}
* BS = BSE xor HALF, moved {CLK_BS_AT * 1e9:g} ns after CLK rises (in phi1, as the comparator's decision;
* BSE acts only in phi2); BSB its complement, as the comparator's SR latch gives both
Vbs BSS 0 pwl({' '.join(bs)})
Rbs BSS BS 1k
Ebsb BSBS 0 VDD BSS 1
Rbsb BSBS BSB 1k
Xclk {ports} tupix_clk
* 0 V in series with every line: the charge that its load takes over an edge
{meters}
* the lines' loads: the cells that tupix_afe hangs on them and its wire loads; SUM (the OTA's
* virtual ground) held at VSS and VINT 10 mV below VREF1, so the switches see their channel levels
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore VDD 0 VBP SWAP SWAPB VBEA VBEB tupix_core
Xsc {sc} tupix_sc
Xcmp VDD 0 VREF1 VINT B1B P2 CKC BSC BSCB tupix_cmp
Vsum SUM 0 0
Evint VINT VINTO VREF1 0 1
Vvint VINTO 0 -0.01
{afe_wires(PHASE_NETS + ['BSE', 'VBP', 'VBN', 'VBPC', 'VBNC', 'VBEA', 'VBEB', 'VREF1'])}
.control
set num_threads=1
* the bridges set ngspice's trtol to 1; back to its default 7 (the delays and edges within 20 ps of
* trtol 1 at tt, at 60 % of the CPU)
set xtrtol=7
save {save}
{runs}
quit 0
.endc
.end
"""


def crossings(t, v, level):
    """(time, '+' or '-') of every crossing of the level, by straight lines between the points."""
    s = v > level
    out = []
    for i in np.nonzero(s[1:] != s[:-1])[0]:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((float(tc), "+" if s[i + 1] else "-"))
    return out


def _level_time(t, v, i, level, step):
    """From point i, walking by step (-1 or +1), where v first passes the level (None if never)."""
    j = i
    while 0 <= j + step < len(v):
        a, b = v[j], v[j + step]
        if (a - level) * (b - level) <= 0 and a != b:
            return float(t[j] + (level - a) * (t[j + step] - t[j]) / (b - a))
        j += step
    return None


def measure_lines(plot, vdd: float, edges, start, charge: bool = True):
    """Every line's edges in a run, matched one for one to those that outputs() gives over these
    CLK edges: (line, direction, cause, CLK edge time, 50 % time, 10-90 % time or None, load C or
    None). A line whose crossings differ from the logic's stops the run."""
    t = vector(plot, "time")
    pred = line_edges(events(edges, start))
    o0 = outputs(**start)
    rows = []
    for n in PHASE_NETS:
        v = vector(plot, f"v({n})")
        if (v[0] > vdd / 2) != o0[n]:
            raise RuntimeError(f"{n} starts {'high' if v[0] > vdd / 2 else 'low'}, the replay's logic has it "
                               f"{'high' if o0[n] else 'low'}")
        cr = crossings(t, v, vdd / 2)
        got, want = [d for _, d in cr], [d for _, _, d in pred[n]]
        if got != want:
            k = next((i for i, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
            where = f"{cr[k][0] * 1e6:.4f} us" if k < len(cr) else "the run's end"
            raise RuntimeError(f"{n}: {len(got)} edges in the run, {len(want)} in the replay's logic; they "
                               f"part at edge {k + 1} ({where})")
        if charge:
            cq = np.concatenate([[0.0], np.cumsum(0.5 * (vector(plot, f'i(vm_{n})')[1:]
                                                         + vector(plot, f'i(vm_{n})')[:-1]) * np.diff(t))])
        for k, ((tc, d), (tclk, cause, _)) in enumerate(zip(cr, pred[n])):
            if not 0.0 < tc - tclk < 100e-9:
                raise RuntimeError(f"{n}: an edge at {tc * 1e6:.5f} us, {(tc - tclk) * 1e9:.2f} ns after the "
                                   f"CLK edge that the logic gives it ({cause})")
            lo_t = cr[k - 1][0] if k else float(t[0])
            hi_t = cr[k + 1][0] if k + 1 < len(cr) else float(t[-1])
            i = int(np.searchsorted(t, tc))
            lo, hi = (0.1 * vdd, 0.9 * vdd) if d == "+" else (0.9 * vdd, 0.1 * vdd)
            a, b = _level_time(t, v, i, lo, -1), _level_time(t, v, i - 1, hi, +1)
            e = b - a if a is not None and b is not None and a > lo_t and b < hi_t else None
            c = None
            if charge:
                ta = max(tc - Q_BEFORE, 0.5 * (lo_t + tc))
                tb = min(tc + Q_AFTER, 0.5 * (tc + hi_t))
                dv = float(np.interp(tb, t, v) - np.interp(ta, t, v))
                if abs(dv) > 0.9 * vdd:
                    c = float(np.interp(tb, t, cq) - np.interp(ta, t, cq)) / dv
            rows.append((n, d, cause, tclk, tc, e, c))
    # the causes follow their CLK edge in tupix_clk's order: every line that one moves crosses before
    # every line that a later one moves (an early phase's lines before the late's, the controls in
    # the gap)
    last = {}
    for n, d, cause, tclk, tc, e, c in rows:
        key = (tclk, cause)
        lo, hi = last.get(key, (tc, tc))
        last[key] = (min(lo, tc), max(hi, tc))
    for (tclk, cause), (lo, hi) in last.items():
        for (tclk2, cause2), (lo2, hi2) in last.items():
            if tclk2 == tclk and CAUSES.index(cause2) > CAUSES.index(cause) and lo2 <= hi:
                raise RuntimeError(f"after the CLK edge at {tclk * 1e6:.4f} us a line that {cause2} moves crosses "
                                   f"at {(lo2 - tclk) * 1e9:.3f} ns, before one that {cause} moves "
                                   f"({(hi - tclk) * 1e9:.3f} ns)")
    return rows


def clock_timing(plot, vdd: float, edges=None, start=CLK_START) -> dict:
    """One temperature's replay timing from the clock run: delay[(line, dir, cause)] (mean over its
    repeats), edge[(line, dir)] (mean 10-90 % time), c[(line, dir)] (mean load), r[(line, dir)] =
    edge / (ln9 * c), and spread (the largest max - min of one delay over its repeats)."""
    rows = measure_lines(plot, vdd, clk_edges() if edges is None else edges, start)
    delay, edge, cap = {}, {}, {}
    for n, d, cause, tclk, tc, e, c in rows:
        delay.setdefault((n, d, cause), []).append(tc - tclk)
        if e is not None:
            edge.setdefault((n, d), []).append(e)
        if c is not None:
            cap.setdefault((n, d), []).append(c)
    for n in PHASE_NETS:
        for d in "+-":
            if (n, d) not in edge or (n, d) not in cap:
                raise RuntimeError(f"the clock run gives no full {'rising' if d == '+' else 'falling'} edge of {n}")
    out = {"delay": {k: float(np.mean(v)) for k, v in delay.items()},
           "edge": {k: float(np.mean(v)) for k, v in edge.items()},
           "c": {k: float(np.mean(v)) for k, v in cap.items()},
           "spread": max(max(v) - min(v) for v in delay.values())}
    out["r"] = {k: out["edge"][k] / (LN9 * out["c"][k]) for k in out["edge"]}
    if min(out["c"].values()) <= 0:
        raise RuntimeError("a line's load took no charge over its edge")
    return out


def vtag(vdd: float) -> str:
    """A supply in a name: v108 for 1.08 V."""
    return f"v{round(vdd * 100):03d}"


def clock_info(timing: dict, vdd: float) -> dict:
    """The information lines of the clock run at one supply (see the module's docstring); timing:
    (supply, temperature) -> clock_timing."""
    def gap(tm):
        d = tm["delay"]
        rise = d[("T1", "+", "p1e+")] - d[("P2", "-", "p2-")]
        fall = min(d[(n, "+", "p2e+")] for n in ("TA2", "TU2", "TM2")) - d[("B1", "-", "p1-")]
        return min(rise, fall)
    d = timing[(vdd, 27.0)]["delay"]
    pairs = (("TA2", "BA2"), ("TU2", "BU2"), ("TM2", "BR2"))
    early = min([d[("B1", "-", "p1-")] - d[("T1", "-", "p1e-")]]
                + [d[(b, "-", "p2-")] - d[(a, "-", "p2e-")] for a, b in pairs])
    early_start = min([d[("B1", "+", "p1+")] - d[("T1", "+", "p1e+")]]
                      + [d[(b, "+", "p2+")] - d[(a, "+", "p2e+")] for a, b in pairs])
    ctl = max(v for (n, _, cause), v in d.items() if cause == "ctl")
    every = list(timing.values())
    return {
        "clk_vdd": vdd,
        "clk_gap_ns": gap(timing[(vdd, 27.0)]) * 1e9,
        "clk_gap_min_ns": min(gap(tm) for tm in every) * 1e9,
        "clk_early_ns": early * 1e9,
        "clk_early_start_ns": early_start * 1e9,
        "clk_hold_ns": (d[("B1B", "-", "p1+")] - d[("P2", "-", "p2-")]) * 1e9,
        "clk_phi1e_ns": d[("T1", "+", "p1e+")] * 1e9,
        "clk_phi2e_ns": d[("TA2", "+", "p2e+")] * 1e9,
        "clk_ctl_ns": ctl * 1e9,
        "clk_ctl_window_ns": (d[("T1", "+", "p1e+")] - ctl) * 1e9,
        "clk_edge_min_ns": min(timing[(vdd, 27.0)]["edge"].values()) * 1e9,
        "clk_edge_max_ns": max(timing[(vdd, 27.0)]["edge"].values()) * 1e9,
        "clk_rdrv_min_kohm": min(min(tm["r"].values()) for tm in every) * 1e-3,
        "clk_rdrv_max_kohm": max(max(tm["r"].values()) for tm in every) * 1e-3,
        "clk_spread_ns": max(tm["spread"] for tm in every) * 1e9,
        "clk_cycles": float(len(CLK_SCHEDULE) * len(timing)),
    }


def clock_runs(run: Path, supplies, header: str, netlist: str, options: str = OPTIONS):
    """The clock run at each supply (one ngspice run each), at the transient temperatures: the
    replay's timing, (supply, temperature) -> clock_timing."""
    timing = {}
    for v in supplies:
        name = f"model_clk_{vtag(v)}.sp"
        (run / name).write_text(clk_deck(v, header, netlist, T_PARAM, options, prefix=f"clk_{vtag(v)}_"))
        ngspice(run, name)
        for i, temp in enumerate(T_PARAM):
            timing[(v, temp)] = clock_timing(read_raw(run / f"clk_{vtag(v)}_{i}.raw")[0], v)
    return timing


def replay_check(plot, vdd: float, schedule, timing) -> tuple:
    """The replayed lines of a transient against the clock run: the largest difference of a 50 %
    time and of a 10-90 % time (s)."""
    err, err_e = 0.0, 0.0
    for n, d, cause, tclk, tc, e, _ in measure_lines(plot, vdd, model_edges(schedule), MODEL_START, charge=False):
        err = max(err, abs(tc - tclk - timing["delay"][(n, d, cause)]))
        if e is not None:
            err_e = max(err_e, abs(e - timing["edge"][(n, d)]))
    return err, err_e


def transients(supplies):
    """The integrator transients of a run, in its order: (supply, temperature, the comparator's window
    in it); the raw files tran_<supply>_<i>.raw, i the temperature's place in T_PARAM."""
    return [(v, t, t == 27.0) for v in supplies for t in T_PARAM]


def deck(vdd: float, header: str, netlist: str, timing: dict, options: str = OPTIONS,
         supplies=INT_VDDS) -> str:
    """The block runs' deck: the front end's .dc sweeps (at VDDS, and with the push at the run's
    supplies), then one transient a supply and temperature, each on the replay of that supply's and
    temperature's clock run (its sources' points and drivers' conductances altered before it), the
    27 degC ones with the comparator's window. vdd: the supply that the deck starts at (the first of
    supplies)."""
    sets = [(v, timing[(v, t)], SCHEDULES[t], w) for v, t, w in transients(supplies)]
    srcs = [pwl_sources(v, model_edges(sc, window=w), tm) for v, tm, sc, w in sets]
    pushes = [push_source(sc, tm) for _, tm, sc, _ in sets]

    def drive(n, v, tm):
        # the driver's conductance in mS, 1/R with R = t_10-90 / (ln9 * C) from the clock run's edge
        # and the line's load (estimated, not from the driver's size): its NMOS's while the source is
        # low (GL) and its PMOS's while high (GL + GK * VDD)
        gl = 1e3 / tm["r"][(n, "-")]
        return gl, (1e3 / tm["r"][(n, "+")] - gl) / v
    ramp = f"0 {-CMP_SPAN} {CMP_T0:.6e} {-CMP_SPAN} {CMP_T1:.6e} {CMP_SPAN}"
    lines = []
    v0, tm0 = sets[0][0], sets[0][1]
    for n in PHASE_NETS:
        gl, gk = drive(n, v0, tm0)
        out = {"SWAP": "SWAPL", "SWAPB": "SWAPBL"}.get(n, n)
        # a product, not a quotient: source stepping takes GL and GK to zero on the way to an
        # operating point
        lines += [f"Vl_{n} {n}_S 0 pwl({srcs[0][n]})",
                  f"Vgl_{n} {n}_GL 0 dc {gl:.6g}",
                  f"Vgk_{n} {n}_GK 0 dc {gk:.6g}",
                  f"B{n}_D 0 {out} i = (v({n}_S) - v({out})) * 1e-3 * (v({n}_GL) + v({n}_GK) * v({n}_S))"]
    phase_lines = "\n".join(lines)
    temps = " ".join(f"{t:g}" for t in T_PARAM)
    sc = " ".join("0" if p == "VSS" else p for p in SC_PORTS)
    check_ports(Path(netlist).read_text(errors="replace"), "tupix_sc", SC_PORTS)
    check_ports(Path(netlist).read_text(errors="replace"), "tupix_cmp", CMP_PORTS)
    kept = "v(vint) v(vref1) v(cmpn) v(p2) v(bs) v(vbea) v(vbeb)"
    line_vecs = " ".join(f"v({n})" for n in PHASE_NETS)
    # VINT at the cycles' ends and the comparator's window are read from the raw files
    runs = []
    for i, (v, t, w) in enumerate(transients(supplies)):
        name = f"{vtag(v)}_{T_PARAM.index(t)}"
        alters = []
        for n in PHASE_NETS:
            gl, gk = drive(n, v, sets[i][1])
            alters += [f"alter @vl_{n}[pwl] = [ {srcs[i][n]} ]", f"alter vgl_{n} dc={gl:.6g}",
                       f"alter vgk_{n} dc={gk:.6g}"]
        alters.append(f"alter @vpu[pwl] = [ {pushes[i]} ]")
        runs.append(f"""alter vdd dc={v}
option temp={t:g}
{chr(10).join(alters)}
alter vcen dc={int(w)}
tran 0.2n {t_cycle(len(SCHEDULES[t]) + 1):.6e} 0 {MAXSTEP:.3e}
write tran_{name}.raw {kept}""" + (f"\nwrite lines_{vtag(v)}.raw {line_vecs}" if w else "") + "\ndestroy all")
    # the .dc sweeps: SWAP and SWAPB from the first set's sources at t = 0 (SWAP low, SWAPB at its
    # supply v0), moved by the DC sources in series to the HBT state and the sweep's supply; each
    # from 125 down to -40 degC (a sweep that began at -40 degC from the last one's state found a
    # wrong operating point there in some mismatch draws with the push: doc/failures.rst)
    dcs = []
    for push, vs, name in ((0, VDDS, "dc"), (1, supplies, "dcp")):
        dcs += [f"alter iia dc={I_PUSH * push:g}", f"alter iib dc={I_PUSH * push:g}"]
        for v in vs:
            for h in (0, 1):
                dcs.append(f"""alter vdd dc={v}
alter vswdc dc={v if h else 0}
alter vswbdc dc={(-v0 if h else v - v0):.4f}
dc temp 125 -40 {-DC_STEP:g}
write {name}_{vtag(v)}_{h}.raw""")
    dcs += ["alter iia dc=0", "alter iib dc=0", "alter vswdc dc=0", "alter vswbdc dc=0"]
    return f"""* Tupix model_precise: block runs of one corner and sample ({temps} degC transients at {' and '.join(f'{v:g}' for v in supplies)} V)
.include {header}
.include {netlist}
.options {options}
Vdd VDD 0 {vdd}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore VDD 0 VBP SWAP SWAPB VBEA VBEB tupix_core
* {I_PUSH * 1e6:g} uA pushed into the HBT nodes: by Iia and Iib in the .dc sweeps with the push, by
* Bpa and Bpb in the transients' lower-case cycles (PU from push_source, 0 or 1)
Iia 0 VBEA dc 0
Iib 0 VBEB dc 0
Vpu PU 0 pwl({pushes[0]})
Bpa 0 VBEA i = {I_PUSH:g} * v(PU)
Bpb 0 VBEB i = {I_PUSH:g} * v(PU)
Xsc {sc} tupix_sc
Xota VDD 0 0 SUM VINT VBP VBN VBPC VBNC tupix_ota
* the comparator on the clock block's lines as in tupix_afe (CKB = B1B, TR = P2, TRB = CKC); its
* INN: VINT, but VREF1 plus the ramp in its window (in series, so that VINT carries the
* comparator's load); CEN = 1 in the 27 degC transients only
Vramp CRAMP 0 pwl({ramp})
Vcen CEN 0 dc 0
Bcin CMPN VINT v = v(CWIN) * v(CEN) * (v(VREF1) + v(CRAMP) - v(VINT))
Vcwin CWIN 0 pwl(0 0 {CMP_T0 - 0.2e-6:.6e} 0 {CMP_T0 - 0.2e-6 + EDGE:.6e} 1 {CMP_T1:.6e} 1 {CMP_T1 + EDGE:.6e} 0)
Xcmp VDD 0 VREF1 CMPN B1B TRC TRBC BS BSB tupix_cmp
* its TR and TRB: P2 and CKC, but tracking at t = 0, as if a phi2 had just ended, and holding from
* 1 ns on: with TR low its sampling caps float, and the .dc sweeps lost tens of millivolts of VBE
* at -40 degC to that ill-posed operating point (at the supply of the sweep or transient: VDD times
* a step from 1 to 0)
Vtrs TRS 0 pwl(0 1 1n 0)
Btrdc TRC P2 v = v(VDD) * v(TRS)
Btrbdc TRBC CKC v = -v(VDD) * v(TRS)
* BS and BSB: each carries one inverter's gate, the clock block's BSE inverter that its transmission
* gates pass them to (their diffusion, and the NAND3 input on BSE, are left out: a bistable latch
* through those gates kept the .dc from converging)
XLP1 BSL BS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLN1 BSL BS 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XLP2 BSBL BSB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLN2 BSBL BSB 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* the clock block's lines: the replay (the module's docstring), each source behind its driver's
* resistance, their points and conductances those of each transient's supply and temperature
* (altered before it); SWAP/SWAPB in series with a DC source that sets the HBT state for the .dc
* sweeps
{phase_lines}
Vswdc SWAP SWAPL dc 0
Vswbdc SWAPB SWAPBL dc 0
* tupix_afe's estimated wire loads of the nets that this run has
{afe_wires(['VBP', 'VBN', 'VBPC', 'VBNC', 'VBEA', 'VBEB', 'SWAP', 'SWAPB', 'VREF1', 'SUM', 'VINT', 'BS', 'BSB'] + [n for n in PHASE_NETS if n not in ('SWAP', 'SWAPB')])}
.control
set num_threads=1
set numdgt=10
{chr(10).join(dcs)}
save {kept} {line_vecs}
{chr(10).join(runs)}
quit 0
.endc
.end
"""


# ---- reading the run ----

def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise RuntimeError(f"time {when:.4e} outside the run")
    return float(np.interp(when, t, v))


def front_end(run: Path, supplies=INT_VDDS):
    """VBEA, VBEB against temperature for each supply and HBT state: (v, h) without the push at
    VDDS, (v, h, 1) with it at the run's supplies."""
    fe = {}
    files = [((v, h), f"dc_{vtag(v)}_{h}.raw") for v in VDDS for h in (0, 1)]
    files += [((v, h, 1), f"dcp_{vtag(v)}_{h}.raw") for v in supplies for h in (0, 1)]
    for key, name in files:
        plot = read_raw(run / name)[0]
        temp = np.asarray(vector(plot, "temp-sweep"))
        order = np.argsort(temp)
        temp = temp[order]
        a, b = np.asarray(vector(plot, "v(vbea)"))[order], np.asarray(vector(plot, "v(vbeb)"))[order]
        if (len(temp) != round(165 / DC_STEP) + 1 or abs(temp[0] + 40) > 1e-6
                or abs(temp[-1] - 125) > 1e-6 or np.any(np.abs(np.diff(temp) - DC_STEP) > 1e-6)):
            raise RuntimeError(f"{name}: the sweep is not -40..125 degC in {DC_STEP:g} degC steps")
        bent = max(float(np.max(np.abs(np.diff(a, 2)))), float(np.max(np.abs(np.diff(b, 2)))))
        if bent > DC_BEND:
            raise RuntimeError(f"{name}: VBE bends by {bent * 1e3:.2f} mV between {DC_STEP:g} degC steps "
                               f"(at most {DC_BEND * 1e3:g} mV: a point off the curve, a wrong operating point)")
        fe[key] = (temp, a, b)
    return fe


def fe_at(fe, vdd: float, h: int, temp: float, push: bool = False):
    """VBEA and VBEB at a supply of the sweeps, HBT state h (SWAP), a temperature, with or without the
    push."""
    key = (vdd, h, 1) if push else (vdd, h)
    if key not in fe:
        raise RuntimeError(f"no front-end sweep at {vdd:g} V, HBT state {h}{' with the push' if push else ''}")
    t, a, b = fe[key]
    return float(np.interp(temp, t, a)), float(np.interp(temp, t, b))


def sampled(fe, vdd: float, temp: float) -> dict:
    """What each half's packets sample: (h, push) -> (VBE_h, dVBE_h), VBE_h the HBT at I (VBEA in
    the first half, VBEB after the swap) and dVBE_h = VBE(8I) - VBE(I) as the alpha*Cu path sees it
    in the first half (VBEB - VBEA; the model's dvbe_h1 is VBEA - VBEB at SWAP high)."""
    out = {}
    for p in (False, True):
        a0, b0 = fe_at(fe, vdd, 0, temp, p)
        a1, b1 = fe_at(fe, vdd, 1, temp, p)
        out[(0, p)] = (a0, b0 - a0)
        out[(1, p)] = (b1, a1 - b1)
    return out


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
    switches open as it begins), up to cycle `last`. kind is the schedule's letter (lower case: the
    push on)."""
    rows, half = [], 0
    for k in range(2, last + 1):
        kind, prev = schedule[k - 1], schedule[k - 2]
        if kind == "M":
            half = 1
        if kind in ("R", "M") or prev in ("R", "M"):
            continue
        rows.append((half, kind, u[k] - u[k - 1], u[k - 1]))
    return rows


FIT_NAMES = ("g_u_h0", "q1_h0", "g_a_h0", "q0_h0", "g_u_h1", "q1_h1", "g_a_h1", "q0_h1", "lam_a")


def step_of(p: dict, half: int, kind: str, fv: dict) -> float:
    """The model's step of one cycle without its leak: s*g_u_h*VBE_h + q1_h (U) or
    -s*g_a_h*dVBE_h + q0_h (A), s = +1 in the first half and -1 in the second, VBE_h and dVBE_h with
    or without the push (fv: sampled())."""
    s = 1.0 if half == 0 else -1.0
    vbe, dvbe = fv[(half, kind.islower())]
    if kind.upper() == "U":
        return s * p[f"g_u_h{half}"] * vbe + p[f"q1_h{half}"]
    return -s * p[f"g_a_h{half}"] * dvbe + p[f"q0_h{half}"]


def fit_steps(rows, fv: dict, ratio: float = 0.1, rounds: int = 3):
    """Least squares of step = step_of(...) - lambda(kind) * level over the used steps of one
    transient, for each half's g_u, q1, g_a, q0 and the leak lambda(A), with lambda(U) = lambda(A) *
    g_u/g_a (the leak follows the capacitance that moves; the ratio of the halves' mean gains, from
    the round before, starting at Cu/(alpha*Cu) = 0.1). Returns (parameters, lambda(U)/lambda(A), the
    largest |residual|). A schedule that leaves a parameter undetermined is refused."""
    for _ in range(rounds):
        m, y = [], []
        for h, kd, d, x in rows:
            s = 1.0 if h == 0 else -1.0
            vbe, dvbe = fv[(h, kd.islower())]
            r = dict.fromkeys(FIT_NAMES, 0.0)
            if kd.upper() == "U":
                r[f"g_u_h{h}"], r[f"q1_h{h}"], r["lam_a"] = s * vbe, 1.0, -ratio * x
            else:
                r[f"g_a_h{h}"], r[f"q0_h{h}"], r["lam_a"] = -s * dvbe, 1.0, -x
            m.append([r[n] for n in FIT_NAMES])
            y.append(d)
        m, y = np.array(m), np.array(y)
        sol, _, rank, _ = np.linalg.lstsq(m, y, rcond=None)
        if rank < len(FIT_NAMES):
            raise RuntimeError(f"the schedule's steps determine {rank} of the fit's {len(FIT_NAMES)} parameters")
        p = {n: float(v) for n, v in zip(FIT_NAMES, sol)}
        ratio = (p["g_u_h0"] + p["g_u_h1"]) / (p["g_a_h0"] + p["g_a_h1"])
    resid = float(np.max(np.abs(y - m @ sol)))
    return p, ratio, resid


def steps(plot, schedule, fv: dict) -> dict:
    """The fit of one transient (fit_steps), then the reset and mirror levels with the residue that
    their switches leave in the next cycle (design: the model's v_rst and v_m are the levels that the
    following cycles see)."""
    n = len(schedule)
    u, r0 = cycle_ends(plot, n, schedule)
    p, ratio, resid = fit_steps(used_steps(u, n, schedule), fv)
    lam = {"A": p["lam_a"], "U": p["lam_a"] * ratio}
    k_r, k_m = schedule.index("R") + 1, schedule.index("M") + 1
    x0, x1 = schedule[k_r], schedule[k_m]            # the first cycle after each
    u_rst = (u[k_r + 1] - step_of(p, 0, x0, fv)) / (1.0 - lam[x0.upper()])
    u_mir = (u[k_m + 1] - step_of(p, 1, x1, fv)) / (1.0 - lam[x1.upper()])
    return {"p": p, "lam_a": lam["A"], "lam_u": lam["U"], "vref": r0, "u_rst": u_rst,
            "u_m": 0.5 * (u[k_m - 1] + u_mir), "resid": resid, "span": max(abs(x) for x in u.values()),
            "settle": settling(plot, schedule)}


SETTLE_T = 100e-9


def settling(plot, schedule) -> float:
    """VINT's largest move over the last SETTLE_T of a Cu or alpha*Cu cycle's phi2 (to 5 ns before the
    next CLK rise, where the steps are read): how far from settled a step is read (plan, settling:
    within 20 uV)."""
    t, vint = vector(plot, "time"), vector(plot, "v(vint)")
    moves = [abs(at(t, vint, t_cycle(k + 1) - 5e-9) - at(t, vint, t_cycle(k + 1) - 5e-9 - SETTLE_T))
             for k, kind in enumerate(schedule, start=1) if kind not in ("R", "M")]
    return max(moves)


def comparator(plot):
    """v_os from the window of a 27 degC transient: INN - VREF1 as TR (P2) falls, BS before the
    next decision."""
    t = vector(plot, "time")
    inn, vref, bs = vector(plot, "v(cmpn)"), vector(plot, "v(vref1)"), vector(plot, "v(bs)")
    tr = vector(plot, "v(p2)")
    vdd = float(np.max(tr))
    held = [tc for tc, d in crossings(t, tr, vdd / 2) if d == "-" and CMP_T0 <= tc <= CMP_T1]
    if len(held) != N_DECISIONS:
        raise RuntimeError(f"comparator window: TR fell {len(held)} times, not {N_DECISIONS}")
    x = [at(t, inn, th) - at(t, vref, th) for th in held]
    b = [at(t, bs, th + CMP_PERIOD - 10e-9) > vdd / 2 for th in held]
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


def over_supply(values: dict, vdd: float) -> float:
    """A parameter at a supply from its values at the run's supplies (supply -> value): the value
    itself at one of them, else the straight line between the two around it (1.20 V between 1.08 and
    1.32 V); outside them, refused."""
    for v, x in values.items():
        if abs(v - vdd) < 1e-9:
            return x
    lo = [v for v in values if v < vdd]
    hi = [v for v in values if v > vdd]
    if not lo or not hi:
        raise RuntimeError(f"no integrator run at or around {vdd:g} V (runs at "
                           f"{', '.join(f'{v:g}' for v in sorted(values))} V)")
    a, b = max(lo), min(hi)
    return values[a] + (values[b] - values[a]) * (vdd - a) / (b - a)


# the parameters that each transient gives (one supply and temperature), as the model takes them
PER_T = ("g_u_h0", "g_a_h0", "g_u_h1", "g_a_h1", "q0_h0", "q1_h0", "q0_h1", "q1_h1", "lam0", "lam1",
         "vth", "v_rst", "v_m")


def parameters(run: Path, fe, supplies=INT_VDDS) -> dict:
    """Every transient's fit: per[(supply, temperature)] holds PER_T (and the fit's residual and
    VINT's largest distance from VREF1); v_os[supply] from the 27 degC transient's window."""
    per, v_os, st = {}, {}, {}
    for v, temp, w in transients(supplies):
        plot = read_raw(run / f"tran_{vtag(v)}_{T_PARAM.index(temp)}.raw")[0]
        s_ = steps(plot, SCHEDULES[temp], sampled(fe, v, temp))
        st[(v, temp)] = s_
        p = s_["p"]
        per[(v, temp)] = {**{k: p[k] for k in ("g_u_h0", "g_a_h0", "g_u_h1", "g_a_h1", "q0_h0", "q1_h0",
                                                 "q0_h1", "q1_h1")},
                          "lam0": s_["lam_a"], "lam1": s_["lam_u"],
                          "vth": s_["vref"], "v_rst": s_["vref"] + s_["u_rst"], "v_m": s_["vref"] + s_["u_m"]}
        if w:
            v_os[v] = comparator(plot)
    return {"supplies": tuple(supplies), "per": per, "v_os": v_os, "steps": st}


def param_at(par, name: str, vdd: float, temp: float) -> float:
    """One parameter at a supply and temperature: the parabola through the three temperatures at each
    run supply, then over_supply between supplies."""
    ts = list(T_PARAM)
    return over_supply({v: quad(ts, [par["per"][(v, t)][name] for t in ts], temp) for v in par["supplies"]},
                       vdd)


def inputs_at(fe, par, vdd: float, temp: float) -> list:
    """The model's inputs of one conversion, in tupix_model's port order (vbe_h0 .. v_m)."""
    a0, b0 = fe_at(fe, vdd, 0, temp)
    a1, b1 = fe_at(fe, vdd, 1, temp)
    g = {n: param_at(par, n, vdd, temp) for n in PER_T}
    return [a0, b1, b0 - a0, a1 - b1,
            g["g_u_h0"], g["g_a_h0"] / g["g_u_h0"], g["g_u_h1"], g["g_a_h1"] / g["g_u_h1"],
            g["q0_h0"], g["q1_h0"], g["q0_h1"], g["q1_h1"], g["lam0"], g["lam1"],
            g["vth"], over_supply(par["v_os"], vdd), g["v_rst"], g["v_m"]]


def table_rows(fe, par, temps=T_GRID, vdds=VDDS, ranges=(1, 0)):
    """One line a conversion: id, precise, then the model's inputs in tupix_model's order."""
    rows, keys = [], []
    for rng in ranges:
        for v in vdds:
            for temp in temps:
                keys.append((rng, v, temp))
                rows.append(f"{len(rows)} {rng} " + " ".join(f"{x:.9e}" for x in inputs_at(fe, par, v, temp)))
    return keys, rows


def gains_at(par, vdd: float, temp: float) -> dict:
    """Each half's g_u, g_a and alpha_eff = g_a/g_u at a run temperature, and the conversion's
    alpha_eff (the halves' mean g_a over their mean g_u: the chopped conversion averages them)."""
    g = {n: over_supply({v: par["per"][(v, temp)][n] for v in par["supplies"]}, vdd)
         for n in ("g_u_h0", "g_a_h0", "g_u_h1", "g_a_h1")}
    return {**g, "alpha_h0": g["g_a_h0"] / g["g_u_h0"], "alpha_h1": g["g_a_h1"] / g["g_u_h1"],
            "alpha": (g["g_a_h0"] + g["g_a_h1"]) / (g["g_u_h0"] + g["g_u_h1"])}


def drift_lines(par, vdd: float) -> dict:
    """Design review G3's figures at one supply: alpha_eff and each half's alpha_eff, g_u and g_a at
    -40 and 125 degC against 27 degC, in %."""
    base = gains_at(par, vdd, 27.0)
    out = {}
    for temp, tt in ((-40.0, "m40"), (125.0, "125")):
        g = gains_at(par, vdd, temp)
        pct = lambda k: (g[k] / base[k] - 1.0) * 100.0
        out[f"alpha_drift_pct_{tt}_{vtag(vdd)}"] = pct("alpha")
        for h in (0, 1):
            out[f"alpha_drift_pct_h{h}_{tt}_{vtag(vdd)}"] = pct(f"alpha_h{h}")
            out[f"gu_drift_pct_h{h}_{tt}_{vtag(vdd)}"] = pct(f"g_u_h{h}")
            out[f"ga_drift_pct_h{h}_{tt}_{vtag(vdd)}"] = pct(f"g_a_h{h}")
    for temp, tt in ((-40.0, "m40"), (27.0, "27"), (125.0, "125")):
        g = gains_at(par, vdd, temp)
        out[f"gu_halves_pct_{tt}_{vtag(vdd)}"] = (g["g_u_h1"] / g["g_u_h0"] - 1.0) * 100.0
        out[f"ga_halves_pct_{tt}_{vtag(vdd)}"] = (g["g_a_h1"] / g["g_a_h0"] - 1.0) * 100.0
    return out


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


def block_runs(run: Path, vdd: float, header: str, netlist: str, options: str = OPTIONS,
               supplies=INT_VDDS):
    """The clock runs, then the block runs on their replay: (front end, parameters); the parameters
    hold the clock runs' information lines (at vdd when it is one of the supplies, else at the
    lowest) under 'clk'. vdd: the corner's supply; supplies: the integrator's and the clock's."""
    supplies = tuple(sorted(supplies))
    corners.spiceinit(run)
    timing = clock_runs(run, supplies, header, netlist, options)
    (run / "model_blocks.sp").write_text(deck(supplies[0], header, netlist, timing, options, supplies))
    ngspice(run, "model_blocks.sp")
    fe = front_end(run, supplies)
    par = parameters(run, fe, supplies)
    at_v = next((v for v in supplies if abs(v - vdd) < 1e-9), supplies[0])
    info = clock_info({k: tm for k, tm in timing.items() if k[0] == at_v}, at_v)
    # over all the clock runs: the smallest gap, the driver resistances, the spread, the cycles
    every = {(v, t): timing[(v, t)] for v in supplies for t in T_PARAM}
    allv = [clock_info({k: tm for k, tm in every.items() if k[0] == v}, v) for v in supplies]
    info["clk_gap_min_ns"] = min(i["clk_gap_min_ns"] for i in allv)
    info["clk_rdrv_min_kohm"] = min(i["clk_rdrv_min_kohm"] for i in allv)
    info["clk_rdrv_max_kohm"] = max(i["clk_rdrv_max_kohm"] for i in allv)
    info["clk_spread_ns"] = max(i["clk_spread_ns"] for i in allv)
    info["clk_cycles"] = sum(i["clk_cycles"] for i in allv)
    err, err_e = 0.0, 0.0
    for v in supplies:
        e, ee = replay_check(read_raw(run / f"lines_{vtag(v)}.raw")[0], v, SCHEDULES[27.0], timing[(v, 27.0)])
        err, err_e = max(err, e), max(err_e, ee)
    info["replay_err_ns"], info["replay_edge_err_ns"] = err * 1e9, err_e * 1e9
    par["clk"] = info
    par["cycles"] = sum(len(SCHEDULES[t]) for t in T_PARAM) * len(supplies)
    par["tran_us"] = sum(t_cycle(len(SCHEDULES[t]) + 1) for t in T_PARAM) * 1e6 * len(supplies)
    return fe, par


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


def check_supplies(text) -> tuple:
    """The --supplies of an own run: supplies from 1.08 to 1.32 V that hold both ends (the model
    converts at 1.08 and 1.32 V and takes no parameter beyond a run)."""
    if text in (None, ""):
        return INT_VDDS
    try:
        vs = tuple(sorted({round(float(x), 4) for x in str(text).split(",")}))
    except ValueError:
        raise corners.ArgError(f"--supplies {text!r}: supplies in V, comma-separated") from None
    if vs[0] != min(VDDS) or vs[-1] != max(VDDS) or any(not min(VDDS) <= v <= max(VDDS) for v in vs):
        raise corners.ArgError(f"--supplies {text!r}: from {min(VDDS):g} to {max(VDDS):g} V, both ends held")
    return vs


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
    ap.add_argument("--supplies", default=None,
                    help="own run: the integrator's and the clock's supplies, comma-separated, from "
                         "1.08 to 1.32 V (default 1.08,1.32; 1.08,1.2,1.32 runs 1.20 V too, to set "
                         "its interpolation against a run)")
    ap.add_argument("--curve", default=None,
                    help="also write the error curve's data (CSV, as the run folder's curve.csv) here")
    args = ap.parse_args(argv)
    try:
        check_args(args)
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)
    try:
        supplies = check_supplies(args.supplies)
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)
    try:
        run, header, netlist, vdd = setup(args)
        said = ", ".join(f"{v:g}" for v in supplies[:-1]) + f" and {supplies[-1]:g}"
        if args.name is not None:
            process, _, _ = corners.NAMED[args.name]
            draw = f", mismatch draw of seed {args.seed}" if args.seed is not None else ", no mismatch"
            print(f"# model at corner {args.name} (MOS {process}, passives and HBT {corners.SIDE[process]}"
                  f"{draw}): clock and integrator runs at {said} V (parameters between them on a straight "
                  f"line in the supply), conversions from -40 to 125 degC at 1.08, 1.2 and 1.32 V; run "
                  f"folder {run}", flush=True)
        readout = load_inc()
        fe, par = block_runs(run, vdd, header, netlist, args.options, supplies)
        keys, rows = table_rows(fe, par)
        codes = run_model(run, rows)
        read, err = errors(keys, codes, readout)
        at27 = {n: param_at(par, n, vdd, 27.0) for n in PER_T}
        g27 = gains_at(par, vdd, 27.0)
        drift = {}
        for v in sorted(set(supplies) | {vdd}):
            drift.update(drift_lines(par, v))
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
    figures = {
        "err_c": abs(prec[worst_p]),
        "err_at_temp": worst_p[2], "err_at_vdd": worst_p[1],
        "fast_err_c": abs(fast[worst_f]),
        "fast_err_at_temp": worst_f[2], "fast_err_at_vdd": worst_f[1],
        # at 27 degC and the corner's supply (between the run supplies on a straight line where it is
        # not one of them): the conversion's alpha_eff and Cu/Cint (the halves' mean gains), then each
        # half's
        "alpha_eff": g27["alpha"], "cu_cint": 0.5 * (g27["g_u_h0"] + g27["g_u_h1"]),
        "alpha_eff_h0": g27["alpha_h0"], "alpha_eff_h1": g27["alpha_h1"],
        "cu_cint_h0": g27["g_u_h0"], "cu_cint_h1": g27["g_u_h1"],
        "q0_mv_h0": at27["q0_h0"] * 1e3, "q1_mv_h0": at27["q1_h0"] * 1e3,
        "q0_mv_h1": at27["q0_h1"] * 1e3, "q1_mv_h1": at27["q1_h1"] * 1e3,
        "lambda0_ppm": at27["lam0"] * 1e6, "lambda1_ppm": at27["lam1"] * 1e6,
        "v_os_mv": over_supply(par["v_os"], vdd) * 1e3, "mirror_err_mv": (at27["v_m"] - at27["vth"]) * 1e3,
        "reset_err_mv": (at27["v_rst"] - at27["vth"]) * 1e3,
        **drift,
        # VINT's largest move over the last 100 ns of a phi2, at 125 degC at each run supply (design
        # review G3: within 20 uV), and its largest distance from VREF1 at a cycle's end over every
        # transient
        **{f"vint_settle_uv_125_{vtag(v)}": par["steps"][(v, 125.0)]["settle"] * 1e6 for v in supplies},
        "vint_settle_uv": max(x["settle"] for x in par["steps"].values()) * 1e6,
        "vint_span_mv": max(x["span"] for x in par["steps"].values()) * 1e3,
        "int_vdd_min": min(supplies), "int_vdd_max": max(supplies),
        "cycles": float(par["cycles"]),
        "tran_us": par["tran_us"],
        "cpu_s": cpu_children(),
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    for k, v in par["clk"].items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
