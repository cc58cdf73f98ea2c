"""int_step: the integrator's step charges, per half, on transistors (command bench).

The switched-capacitor network, the OTA, the comparator (as VINT's load and kickback) and the clock
block run with the bias block, wired as in tupix_afe with its wire loads, the bit used forced by the
bench (tupix_clk's BS and BSB inputs; BSE = BS xor HALF) and RST, MIR and HALF driven as the
controller drives them (flip-flops on CKC's rise, tupix.model.controller). The HBT nodes are
Thevenin sources at the front end's own operating point (tupix_core at the bench temperature) with
the diode's resistance Vt/I in series: 26 kohm on the side at I, 3.3 kohm at 8I.

Each half h (s = +1 for h = 0, -1 for h = 1) runs three settings of the sources:
    S1 the front end's VBEA, VBEB;  S2 S1 + DELTA_A on VBEB alone;  S3 S1 + DELTA on both.
After the reset, ten cycles follow a fixed schedule of alpha*Cu (A, BSE = 0) and Cu (U, BSE = 1)
cycles, set before the runs as a first-order modulator would set them with the plan's nominal gains
(Cu/Cint = 0.125, alpha*Cu/Cint = 1.25) and this point's VBE and dVBE: U when the predicted VINT lies
on the side of VREF1 that a U step leaves. So VINT stays near VREF1 in S1 as in a conversion;
S2 and S3 keep S1's schedule, and their pushes walk VINT further (vint_span_mv prints how far: 0.13-
0.14 V at tt, slow_cold and fast_hot in own runs, against 0.32 V with the earlier schedule, A and U
alternating with dVBE = 0 in S2). Each step is VINT at the end of phi2 minus VINT a cycle before; steps 2..9 are used.
With the model's form
    BSE = 0:  dV = -g_a * (VBEB - VBEA) + q0_h         BSE = 1:  dV = s * g_u * VBE_h + q1_h
(VBE_h = VBEA in the first half and VBEB in the second; the Cu path moves VBEA -> VSS in the
first half and VSS -> VBEB in the second), S2 - S1 gives g_a, S3 - S1 gives g_u (incremental gains,
as the model's pushed run takes them), alpha_eff = g_a / g_u, and q0_h = dA_1 + g_a * (VBEB - VBEA),
q1_h = dU_1 - s * g_u * VBE_h from S1's mean steps. Printed per half (suffix _h0, _h1): alpha_eff,
g_u, g_a, q0_mv, q1_mv; and reset_err_mv (VINT after the reset minus its reset level VREF1; largest
magnitude of all runs), ref_residual_uv (largest |top-plate voltage| of alpha*Cu and Cu at the end
of phi1, where they are on VSS: the residual of the top-plate reference), vint_span_mv (largest
|VINT - VREF1| at the end of a used cycle, all runs).

Settling. S1 runs two more cycles after the ten, an alpha*Cu cycle (BSE = 0) and a Cu cycle
(BSE = 1), each with its phi2 held SETTLE_HOLD longer (CLK low 1 us instead of 0.5 us; the clock
block makes every phase from CLK, so the switches stay as they are in phi2 and nothing else changes).
In the held phi2 VINT settles and also drifts: the idle capacitor's floating bottom plate is
discharged by its off switches, its top plate follows, and the off top-plate switch between it and
SUM then passes a current (hundreds of microvolts a microsecond at ff, 125 degC). The final value
is therefore a straight line: fitted to VINT at every time point from 0.1 to 0.4 us after the
instant where an ordinary phi2 ends (0.5 us after CLK fell, 5 ns before the CLK rise of an ordinary
cycle), and taken back to that instant. The settling error is VINT at that instant minus the line
there; settle_uv is its largest magnitude over both cycles and both halves, settle_uv_h0 and
settle_uv_h1 that of each half. phi2_drift_uv is the line's largest slope magnitude times 0.5 us
(the drift over one ordinary phi2's length). A settling tail much slower than 0.1 us would partly
go into the line: the held phi2's VINT is kept in the run folder's s1.raw for a look.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import corners
from .model import PHASE_NETS, afe_wires, controller
from .sim import CELLS, ngspice
from .raw import read_raw, vector

ROOT = Path(__file__).resolve().parent.parent
T_C0 = 4.5e-6             # first conversion cycle: RST falls as CKC rises after the CLK rise here
N_CYC = 10
N_HELD = 2                # S1's held cycles after the ten: alpha*Cu (BSE = 0), then Cu (BSE = 1)
SETTLE_HOLD = 0.5e-6      # their phi2 held this much longer
FIT_WIN = (0.1e-6, 0.4e-6)  # the final value's line: fitted this long after an ordinary phi2's end
# the pushes: at 20 mV and 10 mV, two runs that differed only in an unused subcircuit (and VBE by under
# 1 uV) gave g_u 0.33 % apart (the steps' simulation error, a few uV a step, against 2.5 mV of difference);
# at 50 mV and 20 mV 0.04 % (own runs, ff, 1.32 V, 27 degC, schematic and extracted core)
DELTA = 0.05              # V on VBEA and VBEB (S3): g_u
# S2's push on VBEB: 10 mV moves an alpha*Cu step by 12.5 mV, twice the 50 mV push's change of a Cu step;
# at 20 mV the S2 transient of the second half at ss, 1.08 V, -40 degC found no operating point at all
# (own run, commit c670d8f on the cells of commit f648ac4; every int_step transient there needs the
# transient operating point after gmin and source stepping fail, at 10 mV that one too started)
DELTA_A = 0.01            # V on VBEB (S2): g_a
G_U0, G_A0 = 0.125, 1.25  # nominal Cu/Cint and alpha*Cu/Cint, for the schedule only
# internal nets of tupix_sc probed for the top-plate residual
TOP_NETS = ["xsc.ta", "xsc.tu"]


def schedule(half: int, va: float, vb: float) -> list:
    """BSE of conversion cycles 0..N_CYC-1 (then A, U for the held cycles): a first-order modulator
    on the nominal steps, VINT relative to VREF1 starting at 0."""
    s = 1 if half == 0 else -1
    step = {0: -G_A0 * (vb - va), 1: s * G_U0 * (va if half == 0 else vb)}
    v, out = 0.0, []
    for _ in range(N_CYC):
        bse = 1 if (v < 0) == (step[1] > 0) else 0
        out.append(bse)
        v += step[bse]
    return out + [0, 1][:N_HELD]


def starts(held: bool) -> list:
    """CLK rise times of the conversion cycles 0..N (and the one after the last), with S1's held
    cycles' phi2 SETTLE_HOLD longer."""
    n = N_CYC + (N_HELD if held else 0)
    t = [T_C0 + j * 1e-6 for j in range(N_CYC + 1)]
    for j in range(N_CYC + 1, n + 1):
        t.append(t[-1] + 1e-6 + SETTLE_HOLD)
    return t


def deck(vdd: float, header_inc: str, netlist_inc: str, half: int, va: float, vb: float,
         ra: float, rb: float, sched: list, held: bool = False) -> str:
    vh = f"{vdd}"
    cyc = starts(held)
    t_end = cyc[-1] + 0.2e-6
    # the controller's cycles: reset until T_C0, then conversion cycles, in one half
    rises = [0.5e-6 + k * 1e-6 for k in range(int(round((T_C0 - 0.5e-6) / 1e-6)))] + cyc
    ctl = controller(vdd, [(t, "rise", ("R" if t < T_C0 - 1e-9 else "A", half)) for t in rises])
    # CLK: 2 ns edges, high 498 ns from each rise (as pulse(0 vdd 0.5u 2n 2n 498n 1u)), low until the next
    clk = ["0 0"]
    for t in rises:
        clk += [f"{t:.9e} 0", f"{t + 2e-9:.9e} {vh}", f"{t + 500e-9:.9e} {vh}", f"{t + 502e-9:.9e} 0"]
    # forced BS: BSE_j = sched[j] for conversion cycle j; BS = BSE xor HALF; changes 20 ns after CLK rises
    pts = ["0", "0" if half == 0 else vh]
    for j in range(len(cyc) - 1):
        bse = sched[j]
        bs = bse ^ half
        t = cyc[j] + 20e-9
        lvl = vh if bs else "0"
        pts += [f"{t:.9e}", pts[-1], f"{t + 2e-9:.9e}", lvl]
    pwl = " ".join(pts)
    save_top = " ".join(f"v({n})" for n in TOP_NETS)
    # the forced BS and BSB carry tupix_afe's loads of those nets, and so do the comparator's outputs
    # (left bare, the half-1 run stopped on a too small time step at tt)
    wires = afe_wires(["VBP", "VBN", "VBPC", "VBNC", "VBEA", "VBEB", "VREF1", "SUM", "VINT", "BS", "BSB", "BSE"]
                      + PHASE_NETS) + "\n" + afe_wires(["BS", "BSB"], on={"BS": "BSCMP", "BSB": "BSCMPB"})
    return f"""* Tupix int_step, half {half}
.include {header_inc}
.include {netlist_inc}
.options method=gear reltol=1e-4
Vdd VDD 0 {vh}
Vclk clk_src 0 pwl({" ".join(clk)})
Rclk clk_src CLK 1k
* RST (reset until {T_C0 * 1e6:g} us), MIR (low) and HALF ({half}) as the controller drives them: in the
* gap after the CLK rise, as CKC rises, through 1 kohm
{ctl}
* BS forced, BSB its complement (the comparator's SR latch gives both)
Vbs bs_src 0 pwl({pwl})
Rbs bs_src BS 1k
Ebsb bsb_src 0 VDD bs_src 1
Rbsb bsb_src BSB 1k
* HBT nodes: Thevenin equivalents of the diode-connected QA and QB at this point
Vqa qa_src 0 {va}
Rqa qa_src VBEA {ra}
Vqb qb_src 0 {vb}
Rqb qb_src VBEB {rb}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xsc VDD 0 VBEA VBEB SUM VINT VREF1
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B SWAP SWAPB RS RSB RO ROB
+ TM0 TMV TMVB TM2 BR1 BR1B BR2 tupix_sc
Xota VDD 0 0 SUM VINT VBP VBN VBPC VBNC tupix_ota
* the comparator decides while B1B is low and tracks in the late phi2 (P2, CKC its complement); its
* BS drives only its wire here (BS is forced)
Xcmp VDD 0 VREF1 VINT B1B P2 CKC BSCMP BSCMPB tupix_cmp
Xclk VDD 0 CLK BS BSB HALF MIR RST CKC BSE SWAP SWAPB
+ T1 B1 B1B TA2 BA2 BA2B TU2 BU2 BU2B RS RSB RO ROB
+ TM0 TMV TMVB TM2 BR1 BR1B BR2 P2 tupix_clk
* tupix_afe's estimated wire loads
{wires}
.control
set num_threads=1
* the controller's bridges set ngspice's trtol to 1; back to its default 7, the bench's step control
* before the bridges
set xtrtol=7
save v(VINT) v(VREF1) v(BSE) v(T1) {save_top}
tran 2n {t_end:.6e} 0 10n
write step.raw
.endc
.end
"""


FE_DECK = """* Tupix int_step: front-end operating point
.include {header}
.include {netlist}
.options method=gear reltol=1e-4
Vdd VDD 0 {vdd}
Vsw SWAP 0 {sw}
Vswb SWAPB 0 {swb}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore VDD 0 VBP SWAP SWAPB VBEA VBEB tupix_core
.control
set num_threads=1
op
print v(VBEA) v(VBEB)
.endc
.end
"""


def front_end(run: Path, vdd: float, header: str, netlist: str, half: int):
    (run / "fe.sp").write_text(FE_DECK.format(header=header, netlist=netlist, vdd=vdd,
                                              sw=vdd if half else 0, swb=0 if half else vdd))
    text = ngspice(run, "fe.sp")
    vals = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() in ("v(vbea)", "v(vbeb)"):
            vals[parts[0].strip().lower()] = float(parts[1])
    if len(vals) != 2:
        raise RuntimeError("front-end operating point not printed")
    return vals["v(vbea)"], vals["v(vbeb)"]


def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise RuntimeError(f"time {when} outside the run")
    return float(np.interp(when, t, v))


def held_settle(t, vint, t_n: float):
    """Settling error and drift of a held phi2 whose ordinary end is t_n: |VINT(t_n) - line(t_n)|,
    the line fitted to VINT over t_n + FIT_WIN, and the line's |slope| times 0.5 us."""
    win = (t >= t_n + FIT_WIN[0]) & (t <= t_n + FIT_WIN[1])
    if np.count_nonzero(win) < 5:
        raise RuntimeError(f"too few time points in the held phi2 after {t_n:.3e} s")
    slope, icpt = np.polyfit(t[win] - t_n, vint[win], 1)
    return abs(at(t, vint, t_n) - icpt), abs(slope) * 0.5e-6


def steps(run: Path, sched: list, held: bool = False):
    plot = read_raw(run / "step.raw")[0]
    t = vector(plot, "time")
    vint = vector(plot, "v(vint)")
    cyc = starts(held)
    ends = [c - 5e-9 for c in cyc[:N_CYC + 1]]                    # end of phi2, just before CLK rises
    v = np.array([at(t, vint, e) for e in ends])
    d = np.diff(v)                                                # d[j]: step of conversion cycle j
    use = range(2, N_CYC)
    kinds = [sched[j] for j in use]
    if kinds.count(0) < 2 or kinds.count(1) < 2:
        raise RuntimeError(f"schedule {sched} has under two cycles of a kind in cycles 2..{N_CYC - 1}")
    dA = np.mean([d[j] for j in use if sched[j] == 0])
    dU = np.mean([d[j] for j in use if sched[j] == 1])
    vref = vector(plot, "v(vref1)")
    span = max(abs(v[j] - at(t, vref, ends[j])) for j in range(1, N_CYC + 1))
    # top-plate residual: at the end of phi1 (10 ns before CLK falls) of each conversion cycle
    res = 0.0
    for net in TOP_NETS:
        vt = vector(plot, f"v({net})")
        for j in range(1, N_CYC):
            res = max(res, abs(at(t, vt, cyc[j] + 0.49e-6)))
    # settling of the held cycles: VINT where an ordinary phi2 ends minus the held tail's line there
    settle, drift = 0.0, 0.0
    if held:
        for j in range(N_CYC, N_CYC + N_HELD):
            st, dr = held_settle(t, vint, cyc[j] + 1e-6 - 5e-9)
            settle, drift = max(settle, st), max(drift, dr)
    return dA, dU, v[0], res, (settle, drift, span), plot, t


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    args = ap.parse_args(argv)
    env = os.environ
    if args.corner is None and "SIGNOFF_HEADER" in env:
        base = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
    else:
        process = args.corner or "tt"
        if process in corners.NAMED:
            process, vdd0, t0 = corners.NAMED[process]
        else:
            vdd0, t0 = {"tt": (1.2, 27.0), "ss": (1.08, -40.0), "ff": (1.32, 125.0)}[process]
        vdd = args.vdd if args.vdd is not None else vdd0
        temp = args.temp if args.temp is not None else t0
        base = ROOT / "build" / "int_step" / f"{process}_{vdd}_{temp}"
        base.mkdir(parents=True, exist_ok=True)
        (base / "header.spice").write_text(corners.header(process, vdd, temp))
        (base / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{c}.spice").read_text()
                                                    for c in CELLS))
        header, netlist = str(base / "header.spice"), str(base / "cells.spice")
    out = {}
    reset_err = 0.0
    ref_res = 0.0
    settle = [0.0, 0.0]
    drift = 0.0
    span = 0.0
    try:
        for half in (0, 1):
            run = base / f"h{half}"
            run.mkdir(parents=True, exist_ok=True)
            corners.spiceinit(run)
            va, vb = front_end(run, vdd, header, netlist, half)
            # diode resistance Vt/I: the side at I (VBE side) 26 kohm, the side at 8I 3.3 kohm
            ra, rb = (26e3, 3.3e3) if half == 0 else (3.3e3, 26e3)
            vbe = va if half == 0 else vb
            s = 1 if half == 0 else -1
            res = {}
            sched = schedule(half, va, vb)
            for name, (a, b) in {"s1": (va, vb), "s2": (va, vb + DELTA_A),
                                 "s3": (va + DELTA, vb + DELTA)}.items():
                held = name == "s1"
                (run / f"{name}.sp").write_text(deck(vdd, header, netlist, half, a, b, ra, rb, sched, held))
                ngspice(run, f"{name}.sp")
                dA, dU, v_reset, rr, st, plot, t = steps(run, sched, held)
                span = max(span, st[2])
                settle[half] = max(settle[half], st[0])
                drift = max(drift, st[1])
                (run / "step.raw").rename(run / f"{name}.raw")
                vref = vector(plot, "v(vref1)")
                reset_err = max(reset_err, abs(v_reset - at(t, vref, T_C0 - 5e-9)))
                ref_res = max(ref_res, rr)
                res[name] = (dA, dU, a, b)
            dA1, dU1, a1, b1 = res["s1"]
            dA2, dU2, _, _ = res["s2"]
            dA3, dU3, _, _ = res["s3"]
            g_a = -(dA2 - dA1) / DELTA_A
            g_u = s * (dU3 - dU1) / DELTA
            q0 = dA1 + g_a * (b1 - a1)
            q1 = dU1 - s * g_u * vbe
            out[f"alpha_eff_h{half}"] = g_a / g_u
            out[f"g_u_h{half}"] = g_u
            out[f"g_a_h{half}"] = g_a
            out[f"q0_mv_h{half}"] = q0 * 1e3
            out[f"q1_mv_h{half}"] = q1 * 1e3
    except RuntimeError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6f}")
    print(f"reset_err_mv = {reset_err * 1e3:.4f}")
    print(f"ref_residual_uv = {ref_res * 1e6:.3f}")
    for half in (0, 1):
        print(f"settle_uv_h{half} = {settle[half] * 1e6:.3f}")
    print(f"settle_uv = {max(settle) * 1e6:.3f}")
    print(f"phi2_drift_uv = {drift * 1e6:.3f}")
    print(f"vint_span_mv = {span * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
