"""A whole conversion on transistors: tupix_afe with tupix_ctrl in ngspice's d_cosim (Icarus).

Used by the command benches conv_fast and conv_precise (signoff sets SIGNOFF_HEADER, _NETLIST, _DIR,
_TEMP, _VDD) and by `make convert` (own header at a chosen corner). Prints figures as `name = value`:
code, mu (the centre of the one-count band), t_c (readout formula with the typical constants, no trim),
err_c = |t_c - temp|, the count of each half, VINT on both sides of the mirrored half boundary, for
the precise range power_uw (average supply power of the analog front end from the first reset cycle
to done), and ngspice's own counts: accepted time points and Newton iterations a microsecond of
simulated time (one clock cycle), and the CPU seconds of the run. Exits non-zero when a simulation
or a reading fails.

Timing of the bench: CLK rises at k + 0.5 us; the controller is clocked by CKC, which the clock
block raises as phi2 ends, just after each CLK rise. rst_n rises at 9.7 us (the bias and front end
have started by then); start is held high, so RESET takes the cycles from 12.5 us, the first
conversion cycle starts at 14.5 us, and done rises at 14.5 + N + 1 us (N/2 cycles, the mirror cycle,
N/2 cycles).
"""
from __future__ import annotations

import argparse
import os
import resource
import time
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners
from .readout import load_inc

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tupix_bias", "tupix_core", "tupix_sc", "tupix_ota", "tupix_cmp", "tupix_clk"]
T_RSTN = 9.7e-6
T_RESET = 12.5e-6
T_CONV = 14.5e-6
# Step control of the whole-circuit transient: trap at reltol 1e-3 with xmu = 0.45 (a little damping of
# the trapezoidal rule's step-to-step ringing on stiff nodes, such as the controller's lines behind
# 1 kohm) and a 100 ns largest step, under ngspice's trtol of 1 with XSPICE present: VINT at the end of
# each of 19 cycles within 41 uV (0.059 % of a step) of the gear, reltol 1e-4, 20 ns run, at 1,633
# Newton iterations a microsecond against 3,989 (doc/failures.rst, "Cost of a whole conversion")
OPTIONS = "method=trap reltol=1e-3 xmu=0.45"
MAXSTEP = 100e-9
XTRTOL = 1
# The rerun when the trapezoidal run stops with 'timestep too small' (at -40 degC it does so often, 2-11 ns
# after a CLK edge, naming the QA HBTs; doc/failures.rst): gear, which damps the stiff nodes' ringing, at
# the reference's reltol with a 50 ns largest step, VINT within 3.6 uV (0.005 % of a step) of the
# reference at 3,948 iterations a microsecond
RETRY_OPTIONS = "method=gear reltol=1e-4"
RETRY_MAXSTEP = 50e-9


def n_cycles(rng: str) -> int:
    return 256 if rng == "fast" else 2048


def t_done(rng: str) -> float:
    """done rises with CKC at the end of the last cycle: the first conversion cycle starts at
    T_CONV, then N/2 cycles, the mirror cycle, N/2 cycles."""
    return T_CONV + (n_cycles(rng) + 1) * 1e-6


def mu_of(code: int, rng: str) -> float:
    """mu of a conversion from the controller's code (N1 in the precise range, 8*N1 in the fast one).
    The integrator starts at the comparator threshold, so after N cycles N1 lies in
    [(N - 1)*mu, (N - 1)*mu + 1) whatever the two halves do across the mirrored boundary: the band's
    centre gives mu = (N1 - 1/2)/(N - 1). (N1 + 1/2)/N, the plan's centring for a start at the band's
    edge, read half a count high (make model IDEAL=1; doc/failures.rst)."""
    if not 0 <= code <= 2048:
        raise ValueError(f"code {code} outside 0..2048")
    step = 1 if rng == "precise" else 8
    if code % step:
        raise ValueError(f"a {rng} code is a multiple of {step}: {code}")
    n = 2048 // step
    return (code // step - 0.5) / (n - 1)


def tool_env(run: Path) -> dict:
    """The tools' environment with a clean temporary folder of the run's own: GNU make hands its
    command-line variables (TEMP=27) to every tool, and Icarus takes TEMP as its temporary folder."""
    tmp = run / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    for k in ("TMPDIR", "TEMP", "TMP"):
        env[k] = str(tmp)
    return env


def deck(rng: str, vdd: float, header_inc: str, netlist_inc: str, tstop: float, maxstep: float,
         options: str, full: bool = True, raw: bool = False, xtrtol: int = XTRTOL) -> str:
    vh = f"{vdd}"
    t_a = T_CONV + (n_cycles(rng) // 2) * 1e-6 - 0.05e-6   # end of the last first-half cycle
    t_b = t_a + 1e-6                                       # end of the mirror cycle
    measures = "\n".join([
        f"meas tran iavg avg i(Vdd) from={T_RESET} to={t_done(rng)}",
        f"meas tran vint_a find v(VINT) at={t_a}",
        f"meas tran vint_b find v(VINT) at={t_b}",
        f"meas tran vref1 find v(xafe.VREF1) at={t_a}",
        "print iavg vint_a vint_b vref1"]) if full else ""
    if raw:
        measures += "\nwrite conv.raw v(VINT) v(BSE) v(HALF) v(MIR) v(xafe.VREF1)"
    return f"""* Tupix whole-circuit conversion, range {rng}
.include {header_inc}
.include {netlist_inc}
.include {ROOT / 'spice' / 'tupix_afe.spice'}
.options {options}

* supply straight from its source: a source resistance with only femtofarads behind it stopped the
* transient (doc/failures.rst); the supply's own sensitivity is fe_supply's
Vdd VDD 0 {vh}
* 1 MHz clock: 2 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vh} 0.5u 2n 2n 498n 1u)
Rclk clk_src CLK 1k

* the controller in Icarus, clocked by the clock block's CKC: one input vector, one output vector
.model tupix_vlog d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
.model to_ana dac_bridge(out_low=0 out_high={vh} out_undef={vdd/2} t_rise=1n t_fall=1n)
Vrstn rstn_src 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 2e-9} {vh})
Vstart start_src 0 {vh}
Vrange range_src 0 {vh if rng == 'precise' else 0}
Ain [CKC rstn_src start_src range_src BSE] [d_clk d_rstn d_start d_range d_bse] to_dig
Actl [d_clk d_rstn d_start d_range d_bse] [d_rst d_half d_mir d_done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tupix_vlog
Aout [d_rst d_half d_mir d_done] [rst_drv half_drv mir_drv done_a] to_ana
* the controller's output drivers reach the clock block's flip-flops through 1 kohm of wire
Rrst rst_drv INT_RST 1k
Rhalf half_drv HALF 1k
Rmir mir_drv MIR 1k
Rdone done_a 0 1meg

Xafe VDD 0 CLK CKC INT_RST HALF MIR BSE VBEA VBEB VINT tupix_afe
* the integrator's summing node has no DC path (capacitor plates and open switches only), so its
* operating point is undefined and the solver could not find one at slow_cold: held at the OTA's
* input level for the operating point only, released at the start of the transient
.ic v(xafe.SUM)=0

.control
set num_threads=1
set xtrtol={xtrtol}
save v(VINT) v(BSE) v(done_a) i(Vdd) v(HALF) v(MIR) v(xafe.VREF1)
tran 2n {tstop} 0 {maxstep}
{measures}
rusage all
.endc
.end
"""


def stats(text: str) -> dict:
    """ngspice's own counts (rusage all): accepted time points and Newton iterations of the
    transient."""
    keys = {"accepted timepoints": "points", "transient iterations": "iterations"}
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        key = keys.get(name.strip().lower())
        if sep and key:
            try:
                out[key] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["fast", "precise"], required=True)
    ap.add_argument("--corner", default=None, help="tt, ss or ff for an own run (make convert)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--maxstep", type=float, default=MAXSTEP)
    ap.add_argument("--options", default=OPTIONS)
    ap.add_argument("--xtrtol", type=int, default=XTRTOL)
    ap.add_argument("--seed", type=int, default=None,
                    help="own run: one mismatch draw of the kit (fixed seed)")
    ap.add_argument("--raw", action="store_true",
                    help="also write conv.raw (VINT, BSE, HALF, MIR, VREF1) for a look at the waveforms")
    ap.add_argument("--no-model", action="store_true",
                    help="fast range: skip the model's run on the same conversion (count_diff)")
    ap.add_argument("--stop-cycles", type=int, default=None,
                    help="rate run: stop after this many conversion cycles (prints counts, no code)")
    args = ap.parse_args(argv)

    env = os.environ
    if args.corner is None and "SIGNOFF_HEADER" in env:
        run = Path(env["SIGNOFF_DIR"])
        header_inc = env["SIGNOFF_HEADER"]
        netlist_inc = env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
    else:
        process = args.corner or "tt"
        vdd = args.vdd if args.vdd is not None else 1.2
        temp = args.temp if args.temp is not None else 27.0
        tag = f"_seed{args.seed}" if args.seed is not None else ""
        run = Path(args.dir or ROOT / "build" / "convert" / f"{args.range}_{process}_{vdd}_{temp}{tag}")
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(corners.header(process, vdd, temp, seed=args.seed or 1,
                                                         mismatch=args.seed is not None))
        with open(run / "cells.spice", "w") as f:
            for c in CELLS:
                f.write((ROOT / "spice" / f"{c}.spice").read_text() + "\n")
        header_inc = str(run / "header.spice")
        netlist_inc = str(run / "cells.spice")
    if args.vdd is not None:
        vdd = args.vdd
    if args.temp is not None:
        temp = args.temp

    corners.spiceinit(run)
    tenv = tool_env(run)
    iverilog = shutil.which("iverilog")
    ngspice = shutil.which("ngspice")
    if not iverilog or not ngspice:
        print("error: iverilog or ngspice not on PATH", file=sys.stderr)
        return 2
    comp = subprocess.run([iverilog, "-g2012", "-s", "ctrl_log", "-o", str(run / "ctrl.vvp"),
                           str(ROOT / "benches" / "ctrl_log.sv"), str(ROOT / "rtl" / "tupix_ctrl.sv")],
                          env=tenv, capture_output=True, text=True)
    if comp.returncode != 0:
        print(f"error: iverilog failed (exit {comp.returncode}): {comp.stderr.strip()}", file=sys.stderr)
        return 1
    if args.stop_cycles is not None:
        tstop = T_CONV - 0.5e-6 + args.stop_cycles * 1e-6
    else:
        tstop = t_done(args.range) + 0.3e-6
    n_run = round((tstop - T_CONV + 0.5e-6) / 1e-6)
    log = run / "conv.log"
    t0 = time.process_time()
    retries = 0
    tries = ((args.options, args.maxstep), (RETRY_OPTIONS, RETRY_MAXSTEP))
    for k, (options, maxstep) in enumerate(tries):
        (run / "conv.sp").write_text(deck(args.range, vdd, header_inc, netlist_inc, tstop, maxstep,
                                          options, full=args.stop_cycles is None, raw=args.raw,
                                          xtrtol=args.xtrtol))
        (run / "ctrl_log.txt").unlink(missing_ok=True)
        with open(log, "w") as f:
            proc = subprocess.run([ngspice, "-b", "conv.sp"], cwd=run, stdout=f,
                                  stderr=subprocess.STDOUT, env=tenv)
        text = log.read_text(errors="replace")
        if "Timestep too small" not in text or k == len(tries) - 1:
            break
        (run / "conv_first_try.log").write_text(text)
        retries += 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - t0
    if proc.returncode != 0 or (args.stop_cycles is None and "iavg" not in text):
        print(f"error: ngspice failed (exit {proc.returncode}); see {log}", file=sys.stderr)
        return 1
    vals = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("iavg", "vint_a", "vint_b", "vref1"):
            try:
                vals[parts[0].strip()] = float(parts[1].split()[0])
            except ValueError:
                pass
    st = stats(text)
    if "points" not in st or "iterations" not in st:
        print(f"error: ngspice printed no time-point or iteration count; see {log}", file=sys.stderr)
        return 1
    # the counts run from t = 0: the whole run is n_run conversion cycles plus 14 us of start-up
    cycles_sim = (tstop / 1e-6)
    print(f"points_per_cycle = {st['points'] / cycles_sim:.1f}")
    print(f"iterations_per_cycle = {st['iterations'] / cycles_sim:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"step_retries = {retries}")
    if retries:
        print("the first try stopped; rerun under gear at reltol 1e-4, largest step 50 ns")
    if args.stop_cycles is not None:
        print(f"rate run: {n_run} cycles from the first conversion cycle, stopped before done")
        return 0
    for k in ("iavg", "vint_a", "vint_b", "vref1"):
        if k not in vals:
            print(f"error: measure {k} missing; see {log}", file=sys.stderr)
            return 1
    ctl = run / "ctrl_log.txt"
    if not ctl.is_file() or "done" not in ctl.read_text():
        print("error: the controller wrote no code", file=sys.stderr)
        return 1
    fields = dict(kv.split("=") for kv in ctl.read_text().splitlines()[0].split()[1:])
    code = int(fields["code"])
    expect = t_done(args.range)
    t_done_s = float(fields["t_ps"]) * 1e-12
    if abs(t_done_s - expect) > 0.1e-6:
        print(f"error: done at {t_done_s:.4e} s, expected {expect:.4e} s", file=sys.stderr)
        return 1
    n_expect = n_cycles(args.range)
    cycles = int(fields["cycles_first"]) + int(fields["cycles_second"])
    if cycles != n_expect or int(fields["cycles_first"]) != n_expect // 2:
        print(f"error: {fields['cycles_first']} + {fields['cycles_second']} conversion cycles counted, "
              f"{n_expect // 2} + {n_expect // 2} expected", file=sys.stderr)
        return 1
    r = load_inc()
    mu = mu_of(code, args.range)
    t_c = float(r.temperature(mu))
    print(f"code = {code}")
    print(f"mu = {mu:.6f}")
    print(f"t_c = {t_c:.4f}")
    print(f"err_c = {abs(t_c - temp):.4f}")
    print(f"n1_first = {fields['n1_first']}")
    print(f"n1_second = {fields['n1_second']}")
    # VINT at the end of the last first-half cycle and of the mirror cycle: 2*VREF1 - VINT expected
    print(f"vint_end_first_v = {vals['vint_a']:.5f}")
    print(f"vint_mirrored_v = {vals['vint_b']:.5f}")
    print(f"mirror_err_mv = {(vals['vint_b'] - (2 * vals['vref1'] - vals['vint_a'])) * 1e3:.3f}")
    if args.range == "precise":
        print(f"power_uw = {abs(vals['iavg']) * vdd * 1e6:.4f}")
    if args.range == "fast" and not args.no_model:
        return model_agreement(run, vdd, temp, header_inc, netlist_inc, code)
    return 0


def model_agreement(run: Path, vdd: float, temp: float, header_inc: str, netlist_inc: str,
                    code: int) -> int:
    """The model on the same conversion (row model_agreement): its parameters from this corner's
    block runs, made here (tupix/model.py), the fast range at this temperature and supply."""
    from . import model
    mrun = run / "model"
    mrun.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not any(abs(vdd - v) < 1e-9 for v in model.VDDS):
            raise RuntimeError(f"the model's front-end sweep holds {model.VDDS} V, not {vdd} V")
        vdd_m = min(model.VDDS, key=lambda v: abs(v - vdd))
        fe, par = model.block_runs(mrun, vdd_m, header_inc, netlist_inc)
        keys, rows = model.table_rows(fe, par, temps=[temp], vdds=[vdd_m], ranges=(0,))
        m_code = model.run_model(mrun, rows)[0]
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"error: the model's run: {exc}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    diff = m_code // 8 - code // 8
    print(f"model_code = {m_code}")
    print(f"count_diff_signed = {diff}")
    print(f"count_diff = {abs(diff)}")
    print(f"model_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
